pump control window, up and down currents into a swept control voltage
.include header.spice
.include cells.spice
.include pump_trim.spice
.include bias_point.spice
.options klu bypass=0 reltol=1e-4

.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* bias cell, enabled
vbias_en bias_en_src 0 0
xbias_en bias_en_src vss vss vdd vdd bias_en sky130_fd_sc_hd__inv_1
xbias vdd vss bias_en ibias bias
cw_ibias ibias 0 20f
.nodeset v(bias_en)=1.8 v(ibias)=0.9

* every unit on pfd1 and every IDAC unit into the dump node, so that vctrl
* sees the four steering units alone
vpump_en pump_en 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0

vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 t3 0 {vdd*floor(trim/8)}

* detector lines held, up first
vup1 up1 0 {vdd}
vup1b up1b 0 0
vdn1 dn1 0 0
vdn1b dn1b 0 {vdd}
vup2 up2 0 0
vup2b up2b 0 {vdd}
vdn2 dn2 0 0
vdn2b dn2b 0 {vdd}

vhold vctrl 0 {vctrl_hold}
xpump vdd vss ibias up1 up1b dn1 dn1b up2 up2b dn2 dn2b c0 c1 c2 f0 f1 f2 f3 f4 f5 f6
+ t0 t1 t2 t3 pump_en vctrl up1_state dn1_state up2_state dn2_state pump

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=9
let stop = supply

* up switch on, down units into the dump node
dc vhold 0 $&stop 10m
wrdata window_up.dat i(vhold)

* down switch on, up units into the dump node
alter vup1 dc = 0
alter vup1b dc = $&supply
alter vdn1 dc = $&supply
alter vdn1b dc = 0
dc vhold 0 $&stop 10m
wrdata window_down.dat i(vhold)

* both into the dump node, as between pulses, for the follower's tracking
alter vdn1 dc = 0
alter vdn1b dc = $&supply
dc vhold 0 $&stop 10m
wrdata window_idle.dat i(vhold) v(xpump.dump)
.endc
.end
