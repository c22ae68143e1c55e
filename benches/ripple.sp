ring at its lock point with a sine on its own supply
.include header.spice
.include cells.spice
.include ripple_point.spice

.csparam supply={vdd}
.csparam lock_guess={guess}
.csparam settle={settle}
.csparam window={window}

* the loads keep a clean supply, so the edges show the ring's own pushing
vsup vdd 0 dc {vdd} sin({vdd} {ripple} {ripple_frequency})
vload vddl 0 {vdd}
vctrl vctrl 0 {vlock}
vb0 b0 0 {band0}
vb1 b1 0 {band1}
vb2 b2 0 {band2}
vb3 b3 0 {band3}
ven osc_en 0 {vdd}

xvco vdd 0 vctrl b0 b1 b2 b3 osc_en clk_out clk_div vco

* next stages and wire loads as in the ring bench
xdivider vddl 0 clk_div div_out divider
xretimer vddl 0 clk_div div_out fdiv1 fdiv2 fdiv3 retimer
xbuffer vddl 0 clk_out out buffer
csampler out 0 200f
cw_clk_div clk_div 0 15f
cw_clk_out clk_out 0 10f
cw_div_out div_out 0 10f
cw_fdiv1 fdiv1 0 12f
cw_fdiv2 fdiv2 0 12f
cpins_fdiv3 fdiv3 0 63f
cw_fdiv3 fdiv3 0 20f

.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0

.options method=trap

.control
* 200 steps a cycle, as for jitter
let step = 1 / (200 * lock_guess)
let stop = settle + window
tran $&step $&stop $&settle $&step
wrdata ripple_clk_div.dat v(clk_div)
.endc
.end
