buffer testbench
.include header.spice
.include cells.spice

.options method=trap

* supplies
vsupply vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* vco clock through a small inverter
vclock clock 0 pulse(0 {vdd} 0.2n 100p 100p 400p 1n)
xdrive clock 0 0 vdrive vdrive in sky130_fd_sc_hd__inv_1

xbuffer vdd 0 in out buffer

* adc sampler
cload out 0 200f

.tran 1p 12n 0 2p

.control
run
let supply = v(vdd)[0]
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

meas tran buffer_delay_s trig v(in) val=$&half rise=6 targ v(out) val=$&half rise=6
meas tran buffer_rise_s trig v(out) val=$&low rise=6 targ v(out) val=$&high rise=6
meas tran buffer_fall_s trig v(out) val=$&high fall=6 targ v(out) val=$&low fall=6
meas tran buffer_current_a avg i(vsupply) from=4n to=12n

let buffer_delay_ps = buffer_delay_s*1e12
let buffer_rise_ps = buffer_rise_s*1e12
let buffer_fall_ps = buffer_fall_s*1e12
let buffer_power_mw = -buffer_current_a*supply*1e3
print buffer_delay_ps buffer_rise_ps buffer_fall_ps buffer_power_mw

wrdata buffer.dat v(in) v(out)
.endc

.end
