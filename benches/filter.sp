loop filter: admittance and preset settling
.include header.spice
.include cells.spice
.options method=trap

vsupply vdd 0 {vdd}
vpreset preset_in 0 pulse(0 {vdd} 100n 200p 200p 1 2)
vpresetb presetb_in 0 pulse({vdd} 0 100n 200p 200p 1 2)
xdrive_p preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
xdrive_pb presetb_in 0 0 vdd vdd presetb sky130_fd_sc_hd__buf_2

xdut vdd 0 vctrl preset presetb filter

* the ring's control input as load, stopped so that the preset transient stays short
xvco vdd 0 vctrl 0 0 0 0 0 clk_out clk_div vco
cclk_out clk_out 0 5f
cclk_div clk_div 0 5f

* ac probe, a weak dc path only sets the operating point
iprobe 0 vctrl dc 0 ac 1
rhold vctrl hold 1e12
vhold hold 0 {vdd/2}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 1 1k 1k
let y = 1/v(vctrl)
let omega = 2*pi*frequency
wrdata filter_low.dat real(y) imag(y) omega
ac lin 1 1g 1g
let y = 1/v(vctrl)
let omega = 2*pi*frequency
wrdata filter_high.dat real(y) imag(y) omega

alter iprobe ac = 0
alter rhold = 1e15
tran 20n 20u 0 20n uic
wrdata filter_preset.dat v(vctrl) v(xdut.zero)

* admittance at both temperature ends
alter iprobe ac = 1
alter rhold = 1e12
set temp = -40
ac lin 1 1k 1k
let y = 1/v(vctrl)
let omega = 2*pi*frequency
wrdata filter_low_cold.dat real(y) imag(y) omega
ac lin 1 1g 1g
let y = 1/v(vctrl)
let omega = 2*pi*frequency
wrdata filter_high_cold.dat real(y) imag(y) omega
set temp = 125
ac lin 1 1k 1k
let y = 1/v(vctrl)
let omega = 2*pi*frequency
wrdata filter_low_hot.dat real(y) imag(y) omega
ac lin 1 1g 1g
let y = 1/v(vctrl)
let omega = 2*pi*frequency
wrdata filter_high_hot.dat real(y) imag(y) omega
.endc
.end
