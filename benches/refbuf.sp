refbuf testbench
.include header.spice
.include cells.spice

.options method=trap
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* reference pin with pad and wire, one 50 MHz period
vpin pin 0 pulse(0 {vdd} 1n 500p 500p 9.5n 20n)
rpad pin in 50
cpad in 0 1p

xrefbuf vdd 0 in out refbuf
cwire out 0 20f

* ref inputs of both detectors, each with its up lines loaded as at the pump
* fdiv is held low, so dn never rises and its lines go unloaded. cpin is the
* wiring inside both detectors.
xdetector1 vlogic 0 out 0 vlogic up1 up1b dn1 dn1b pfd
xdetector2 vlogic 0 out 0 vlogic up2 up2b dn2 dn2b pfd
xload_up1 vlogic 0 up1 detector_true_load
xload_up1b vlogic 0 up1b detector_complement_load
xload_up2 vlogic 0 up2 detector_true_load
xload_up2b vlogic 0 up2b detector_complement_load
cpin out 0 4f

.control
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply
tran 1p 21.2n 0 10p

meas tran refbuf_delay_s trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran refbuf_rise_s trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
meas tran refbuf_current_a avg i(vsupply) from=0.5n to=20.5n

let refbuf_delay_ps = refbuf_delay_s*1e12
let refbuf_rise_ps = refbuf_rise_s*1e12
let refbuf_power_uw = -refbuf_current_a*supply*1e6
print refbuf_delay_ps refbuf_rise_ps refbuf_power_uw
.endc

.end
