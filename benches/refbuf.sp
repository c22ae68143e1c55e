refbuf testbench
.include header.spice
.include cells.spice

.options method=trap

* supplies
vsupply vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* reference pin with pad and wire
vpin pin 0 pulse(0 {vdd} 2n 500p 500p 9.5n 20n)
rpad pin in 50
cpad in 0 1p

xrefbuf vdd 0 in out refbuf

* ref inputs of both detectors
xdetector1 out vlogic vlogic 0 0 vlogic vlogic q1 sky130_fd_sc_hd__dfrtp_1
xdetector2 out vlogic vlogic 0 0 vlogic vlogic q2 sky130_fd_sc_hd__dfrtp_1
cwire out 0 20f

.tran 1p 62n 0 5p

.control
run
let supply = v(vdd)[0]
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

meas tran refbuf_delay_s trig v(in) val=$&half rise=3 targ v(out) val=$&half rise=3
meas tran refbuf_rise_s trig v(out) val=$&low rise=3 targ v(out) val=$&high rise=3
meas tran refbuf_current_a avg i(vsupply) from=21n to=61n

let refbuf_delay_ps = refbuf_delay_s*1e12
let refbuf_rise_ps = refbuf_rise_s*1e12
let refbuf_power_uw = -refbuf_current_a*supply*1e6
print refbuf_delay_ps refbuf_rise_ps refbuf_power_uw

wrdata refbuf.dat v(in) v(out)
.endc

.end
