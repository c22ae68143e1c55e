loop filter: admittance at the lock voltage with every load on vctrl, and preset settling
.include header.spice
.include cells.spice
.include filter_params.spice
.include bias_point.spice
.options method=trap klu bypass=0

.csparam supply={vdd}
.csparam vlock_cold={vlock_cold}
.csparam vlock_hot={vlock_hot}
.csparam temp_cold={temp_cold}
.csparam temp_hot={temp_hot}
.csparam ends={ends}

vsupply vdd 0 {vdd}

* bias cell, enabled
vbias_en bias_en_src 0 0
xbias_en bias_en_src 0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_1
xbias vdd 0 bias_en ibias bias
cw_ibias ibias 0 20f
.nodeset v(bias_en)=1.8 v(ibias)=0.9

* pump enabled at the code, detector lines idle
vpump_en pump_en 0 {vdd}
vc0 c0 0 {vdd*(coarse > 0)}
vc1 c1 0 {vdd*(coarse > 1)}
vc2 c2 0 {vdd*(coarse > 2)}
vf0 f0 0 {vdd*(fine > 0)}
vf1 f1 0 {vdd*(fine > 1)}
vf2 f2 0 {vdd*(fine > 2)}
vf3 f3 0 {vdd*(fine > 3)}
vf4 f4 0 {vdd*(fine > 4)}
vf5 f5 0 {vdd*(fine > 5)}
vf6 f6 0 {vdd*(fine > 6)}
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 t3 0 {vdd*floor(trim/8)}
vup1 up1 0 0
vup1b up1b 0 {vdd}
vdn1 dn1 0 0
vdn1b dn1b 0 {vdd}
vup2 up2 0 0
vup2b up2b 0 {vdd}
vdn2 dn2 0 0
vdn2b dn2b 0 {vdd}
xpump vdd 0 ibias up1 up1b dn1 dn1b up2 up2b dn2 dn2b c0 c1 c2 f0 f1 f2 f3 f4 f5 f6
+ t0 t1 t2 t3 pump_en vctrl up1_state dn1_state up2_state dn2_state pump
cstate_up1 up1_state 0 22f
cstate_dn1 dn1_state 0 22f
cstate_up2 up2_state 0 22f
cstate_dn2 dn2_state 0 22f

* filter, preset low, presetb from the top level's inverter
vpreset preset_in 0 pulse(0 {vdd} 100n 200p 200p 1 2)
xdrive_p preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
xpreset_inverter preset 0 0 vdd vdd presetb sky130_fd_sc_hd__inv_1
xdut vdd 0 vctrl preset presetb filter
cw_vctrl vctrl 0 20f

* The ring is enabled for the admittance but sits at its DC point, since an
* AC analysis needs one. Its tuning input is biased as in a running ring.
vosc_en osc_en 0 {vdd}
xvco vdd 0 vctrl 0 0 0 0 osc_en clk_out clk_div vco
cclk_out clk_out 0 5f
cclk_div clk_div 0 5f

* ac probe
* The IDAC's current would pull vctrl off any weak resistive hold, so vctrl is
* held at DC through an inductor that is open at the measured frequencies.
* Its admittance is taken off the readings.
iprobe 0 vctrl dc 0 ac 1
lhold vctrl hold {hold_inductance}
vhold hold 0 {vlock}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=10

* lock code, total capacitance at 1 kHz and the branches at the loop's
* unity-gain frequency; a linear sweep of two points gives one in ngspice
op
wrdata filter_op.dat v(vctrl) v(xpump.dump) i(lhold)
ac lin 3 1k 1.5meg
let y = 1/v(vctrl)
let omega = 2*pi*frequency
wrdata filter_ac.dat real(y) imag(y) omega

* every IDAC unit off, then on
alter vf0 dc = 0
alter vf1 dc = 0
alter vf2 dc = 0
alter vf3 dc = 0
alter vf4 dc = 0
alter vf5 dc = 0
alter vf6 dc = 0
op
wrdata filter_op_fine0.dat v(vctrl) v(xpump.dump) i(lhold)
ac lin 3 1k 1.5meg
let y = 1/v(vctrl)
let omega = 2*pi*frequency
wrdata filter_ac_fine0.dat real(y) imag(y) omega
alter vf0 dc = $&supply
alter vf1 dc = $&supply
alter vf2 dc = $&supply
alter vf3 dc = $&supply
alter vf4 dc = $&supply
alter vf5 dc = $&supply
alter vf6 dc = $&supply
op
wrdata filter_op_fine7.dat v(vctrl) v(xpump.dump) i(lhold)
ac lin 3 1k 1.5meg
let y = 1/v(vctrl)
let omega = 2*pi*frequency
wrdata filter_ac_fine7.dat real(y) imag(y) omega

* preset from an empty filter, as in the product: pump off, bias cell on
* The ring is stopped so that the run stays short. The hold, at 0 V for the
* operating point, passes well under a nanoampere in 20 us.
reset
alter iprobe ac = 0
alter vpump_en dc = 0
alter vosc_en dc = 0
alter vhold dc = 0
tran 20n 20u 0 20n
wrdata filter_preset.dat v(vctrl) v(xdut.zero)

* lock code at both temperature ends, each at its own lock voltage
* reset puts back every source that the runs above altered
if ends > 0
  reset
  set temp = $&temp_cold
  alter vhold dc = $&vlock_cold
  op
  wrdata filter_op_cold.dat v(vctrl) v(xpump.dump) i(lhold)
  ac lin 3 1k 1.5meg
  let y = 1/v(vctrl)
  let omega = 2*pi*frequency
  wrdata filter_ac_cold.dat real(y) imag(y) omega
  set temp = $&temp_hot
  alter vhold dc = $&vlock_hot
  op
  wrdata filter_op_hot.dat v(vctrl) v(xpump.dump) i(lhold)
  ac lin 3 1k 1.5meg
  let y = 1/v(vctrl)
  let omega = 2*pi*frequency
  wrdata filter_ac_hot.dat real(y) imag(y) omega
end
.endc
.end
