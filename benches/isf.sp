ring impulse sensitivity from charge kicks at the lock point
.include header.spice
.include cells.spice
.include operating_point.spice

.csparam supply={vdd}
.csparam kick_charge={kick_charge}
.csparam kick_count={kick_count}
.csparam kick_spacing={kick_spacing}
.csparam lock_voltage={vlock}

vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vctrl vctrl 0 {vlock}
vb0 b0 0 {band0}
vb1 b1 0 {band1}
vb2 b2 0 {band2}
vb3 b3 0 {band3}
ven osc_en 0 {vdd}

xvco vdd 0 vctrl b0 b1 b2 b3 osc_en clk_out clk_div vco

* next stages
* Only their input stages are kept, to keep the kick run short. They sit
* behind the level restore, so the rest of them cannot reach the ring nodes.
xbufn buf_in clk_out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp buf_in clk_out vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn1 clk_load1 clk_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp1 clk_load1 clk_div vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn2 clk_load2 clk_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp2 clk_load2 clk_div vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn3 clk_load3 clk_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp3 clk_load3 clk_div vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn4 clk_load4 clk_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp4 clk_load4 clk_div vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_clk_div clk_div 0 15f
cw_clk_out clk_out 0 10f

* kicks into ring1, amplitude and period set from the control block
* The same pulse source is kept in the unkicked run at zero amplitude, so both
* runs take the same breakpoints and their edges differ only by the kicks.
.param kick_width=10p
.csparam kick_width={kick_width}
ikick 0 xvco.ring1 pulse(0 0 10n 1p 1p {kick_width} 4n)
ikickp 0 xvco.pbias pulse(0 0 10n 1p 1p {kick_width} 4n)
ikickn 0 xvco.nbias pulse(0 0 10n 1p 1p {kick_width} 4n)

.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0
.options method=trap reltol=1e-4

.control
let half = supply / 2

* period at the lock point
tran 5p 12n 2n 5p
meas tran span trig v(xvco.ring1) val=$&half rise=1 targ v(xvco.ring1) val=$&half rise=9
setplot const
let period = tran1.span / 8
echo "isf_period = $&period"

* one kick every kick_spacing periods plus 1/kick_count of a period, so the
* kicks walk once across the cycle
let interval = (kick_spacing + 1 / kick_count) * period
let start = 10n + 0.3 * period
let stop = start + (kick_count + 1) * interval
let amplitude = kick_charge / (kick_width + 1p)
let step = period / 200

alter @ikick[pulse] = [ 0 0 $&start 1p 1p $&kick_width $&interval ]
tran $&step $&stop 0 $&step
wrdata isf_free.dat v(xvco.ring1) v(xvco.ring2) v(xvco.ring3) v(xvco.pbias) v(xvco.nbias)

alter @ikick[pulse] = [ 0 $&amplitude $&start 1p 1p $&kick_width $&interval ]
tran $&step $&stop 0 $&step
wrdata isf_kicked.dat v(xvco.ring1)

* the same kicks into the bias lines, where vctrl and the control devices act
alter @ikick[pulse] = [ 0 0 $&start 1p 1p $&kick_width $&interval ]
alter @ikickp[pulse] = [ 0 $&amplitude $&start 1p 1p $&kick_width $&interval ]
tran $&step $&stop 0 $&step
wrdata isf_kicked_pbias.dat v(xvco.ring1)
alter @ikickp[pulse] = [ 0 0 $&start 1p 1p $&kick_width $&interval ]
alter @ikickn[pulse] = [ 0 $&amplitude $&start 1p 1p $&kick_width $&interval ]
tran $&step $&stop 0 $&step
wrdata isf_kicked_nbias.dat v(xvco.ring1)
alter @ikickn[pulse] = [ 0 0 $&start 1p 1p $&kick_width $&interval ]
echo "isf_start = $&start"
echo "isf_interval = $&interval"
echo "isf_amplitude = $&amplitude"
echo "isf_kicks = $&kick_count"
echo "isf_width = $&kick_width"

* tuning gain of the same ring from its period 20 mV either side of the lock
let level = lock_voltage + 0.02
alter vctrl dc = $&level
tran 5p 12n 2n 5p
meas tran span trig v(xvco.ring1) val=$&half rise=1 targ v(xvco.ring1) val=$&half rise=9
let level = lock_voltage - 0.02
alter vctrl dc = $&level
tran 5p 12n 2n 5p
meas tran span trig v(xvco.ring1) val=$&half rise=1 targ v(xvco.ring1) val=$&half rise=9
setplot const
let tuning = (8 / tran6.span - 8 / tran7.span) / 0.04
echo "isf_kvco = $&tuning"
.endc
.end
