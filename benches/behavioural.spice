* bench-only behavioural blocks, with the ports of the transistor cells

.model goshift_adc adc_bridge(in_low=0.85 in_high=0.95)
.model goshift_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)

.subckt bias vdd vss bias_en ibias
iref vdd ibias 10u
.ends

.subckt refbuf vdd vss in out
bout drive vss v = {vdd}*0.5*(1 + tanh(20*(v(in, vss) - {vdd}/2)))
rout drive out 500
cout out vss 20f
.ends

.subckt buffer vdd vss in out
bout drive vss v = {vdd}*0.5*(1 + tanh(20*(v(in, vss) - {vdd}/2)))
rout drive out 50
cout out vss 200f
.ends

.subckt vco vdd vss vctrl b0 b1 b2 b3 osc_en clk_out clk_div params: f0=1e9 v0=0.9 kvco=500e6
* phase in cycles, integrated on 1 F from the start of the transient
bcycles vss cycles i = (time > 0) * ({f0} + {kvco}*(v(vctrl, vss) - {v0}))
ccycles cycles vss 1
rcycles cycles vss 1e12
bout clk_out vss v = {vdd}*0.5*(1 + tanh(8*sin(6.283185307*v(cycles, vss))))
bdiv clk_div vss v = {vdd}*0.5*(1 + tanh(8*sin(6.283185307*v(cycles, vss))))
.ends

.subckt divider vdd vss clk out
aclk [clk] [clk_d] goshift_adc
adiv clk_d out_d divide_by_20
.model divide_by_20 d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=150p fall_delay=150p)
aout [out_d] [out] goshift_dac
.ends

.subckt retimer vdd vss clk d fdiv1 fdiv2 fdiv3
ain [clk d] [clk_d d_d] goshift_adc
afirst d_d clk_d null null q1 q1b flop
asecond q1 clk_d null null q2 q2b flop
athird q2 clk_d null null q3 q3b flop
.model flop d_dff(clk_delay=100p rise_delay=10p fall_delay=10p)
aout [q1 q2 q3] [fdiv1 fdiv2 fdiv3] goshift_dac
.ends

.subckt pfd vdd vss ref fdiv en up upb dn dnb
ain [ref fdiv en] [ref_d fdiv_d en_d] goshift_adc
ahigh high pullup
.model pullup d_pullup
aup high ref_d null reset up_d upb_d flop
adn high fdiv_d null reset dn_d dnb_d flop
.model flop d_dff(clk_delay=50p rise_delay=10p fall_delay=10p reset_delay=50p)
aboth [up_d dn_d] both_d and_delay
.model and_delay d_and(rise_delay=150p fall_delay=20p)
aoff en_d off_d invert
.model invert d_inverter(rise_delay=10p fall_delay=10p)
areset [both_d off_d] reset or_gate
.model or_gate d_or(rise_delay=10p fall_delay=10p)
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] goshift_dac
.ends

.subckt pump vdd vss ibias up1 up1b dn1 dn1b up2 up2b dn2 dn2b c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 pump_en vctrl
+ up1_state dn1_state up2_state dn2_state
rbias ibias vss 60k
* pfd2 drives as many of the four units as coarse bits are set
bunits units vss v = (v(c0, vss) + v(c1, vss) + v(c2, vss))/{vdd}
bpump vss vctrl i = v(pump_en, vss)/{vdd}*(25u*((4 - v(units, vss))*(v(up1, vss) - v(dn1, vss))
+ + v(units, vss)*(v(up2, vss) - v(dn2, vss)))/{vdd}
+ + 156.25n*(1 + 0.032*(8*v(t3, vss) + 4*v(t2, vss) + 2*v(t1, vss) + v(t0, vss))/{vdd} - 0.24)
+ * (v(f0, vss) + v(f1, vss) + v(f2, vss) + v(f3, vss) + v(f4, vss) + v(f5, vss) + v(f6, vss))/{vdd})
* detector state taps
bup1_state up1_state vss v = {vdd} - v(up1b, vss)
bdn1_state dn1_state vss v = {vdd} - v(dn1b, vss)
bup2_state up2_state vss v = {vdd} - v(up2b, vss)
bdn2_state dn2_state vss v = {vdd} - v(dn2b, vss)
.ends

.subckt filter vdd vss vctrl preset presetb
r2 vctrl zero 4k
c2 zero vss 165p
c1 vctrl vss 4.7p
.ends

* ring, divider and retimer in one, for the settling run
* A controlled oscillator at the divider's rate stands in for the ring and
* its dividers, and its event times are exact, so no 1 GHz node sets the time
* step. The run defines ring_first, ring_period and ring_bridge from the
* band's tuning curve and the divider's rise.
* fdiv2 is fdiv1 delayed by the locked ring period. A second oscillator from
* the same control drifted about 0.7 ps a cycle against the first, which
* moved the lock point of the detector pair.
.subckt ring_dividers vdd vss vctrl fdiv1 fdiv2 fdiv3
afirst vctrl first ring_first
asecond first second ring_period
athird second third ring_period
aout [first second third] [fdiv1 fdiv2 fdiv3] ring_bridge
* gate of the ring's tuning device
cinput vctrl vss 50f
.ends
