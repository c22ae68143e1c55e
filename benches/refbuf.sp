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

* ref inputs of both detectors
* The clock input stage of the detector's kit flop (sky130_fd_sc_hd__dfrtp_1)
* stands in for each flop, with 3 fF for the gates behind it and 2 fF of
* detector wiring.
xload1n load1 out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload1p load1 out vlogic vlogic sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cload1 load1 0 3f
xload2n load2 out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload2p load2 out vlogic vlogic sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cload2 load2 0 3f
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
