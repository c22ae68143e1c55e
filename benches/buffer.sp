buffer testbench, driven by the ring at 1.0 GHz with the divider and retimer on clk_div
.include header.spice
.include cells.spice
.include clock_point.spice

.options method=trap
.csparam vstart={vstart}
.csparam kvco={kvco}
.csparam supply={vdd}

* the buffer, divider and retimer have their own supplies for their power figures
vsupply vdd 0 {vdd}
vring vring 0 {vdd}
vdivider vdivider 0 {vdd}
vretimer vretimer 0 {vdd}
vlogic vlogic 0 {vdd}
vctrl vctrl 0 {vstart}
vb0 b0 0 {band0*vdd}
vb1 b1 0 {band1*vdd}
vb2 b2 0 {band2*vdd}
vb3 b3 0 {band3*vdd}

xvco vring 0 vctrl b0 b1 b2 b3 vring clk_out clk_div vco
xbuffer vdd 0 clk_out out buffer
xdiv vdivider 0 clk_div div_out divider
xretimer vretimer 0 clk_div div_out fdiv1 fdiv2 fdiv3 retimer

* wires between blocks
cw_clk_out clk_out 0 10f
cw_clk_div clk_div 0 15f
cw_div_out div_out 0 10f
cw_fdiv1 fdiv1 0 10f
cw_fdiv2 fdiv2 0 10f
* ctrl's fdiv domain on fdiv3: 35 kit flop clock pins (1.79 fF each) and
* about 100 um of route
cpins_fdiv3 fdiv3 0 63f
cw_fdiv3 fdiv3 0 20f

* adc sampler
cload out 0 200f

* fdiv inputs of the detectors, each with its dn lines loaded as at the pump
* The reference is held low, so up never rises and its lines go unloaded.
* cpin1 and cpin2 are the wiring inside each detector.
xdetector1 vlogic 0 0 fdiv1 vlogic up1 up1b dn1 dn1b pfd
xdetector2 vlogic 0 0 fdiv2 vlogic up2 up2b dn2 dn2b pfd
xload_dn1 vlogic 0 dn1 detector_true_load
xload_dn1b vlogic 0 dn1b detector_complement_load
xload_dn2 vlogic 0 dn2 detector_true_load
xload_dn2b vlogic 0 dn2b detector_complement_load
cpin1 fdiv1 0 2f
cpin2 fdiv2 0 2f

* ring kick, and the divider three ck edges before div_out rises
* The divider's half is started low so that ck is low and its slave latches hold q.
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0
.ic v(xdiv.q0)={vdd} v(xdiv.q1)={vdd} v(xdiv.q2)=0 v(xdiv.q3)=0 v(xdiv.q4)=0 v(xdiv.half)=0

.control
set wr_singlescale
set wr_vecnames
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* control voltage for 1.0 GHz
* Short runs see the frequency over two periods after the ring has settled.
* The first step takes the ring's gain at the corner, later steps the
* measured slope, until the ring is within 0.3% of the target.
let target = 1e9
let vc = vstart
let slope = kvco
let previous_vc = 0
let previous_frequency = 0
let attempt = 0
let error = 1
let frequency = 0
while attempt < 4 & error > 0.003
  alter vctrl dc=$&vc
  tran 10p 6n 2n
  meas tran span trig v(clk_div) val=$&half rise=1 targ v(clk_div) val=$&half rise=3
  let frequency = 2/span
  let error = abs(frequency/target - 1)
  if attempt > 0 & abs(frequency - previous_frequency) > 1e6
    let slope = (frequency - previous_frequency)/(vc - previous_vc)
  end
  let previous_vc = vc
  let previous_frequency = frequency
  if error > 0.003
    let vc = vc + (target - frequency)/slope
  end
  let attempt = attempt + 1
  destroy all
end

* the edges, with the divider three ck edges before div_out rises, so that
* it falls near 14.5 periods in
alter vctrl dc=$&vc
let slowest = frequency
if slowest > target
  let slowest = target
end
let stop = 14.6/(0.97*slowest) + 0.8n
tran 1p $&stop 0 5p
meas tran first_edge when v(clk_div)=$&half rise=4
meas tran span trig v(clk_div) val=$&half rise=4 targ v(clk_div) val=$&half rise=12
let period = span/8
let clock_frequency_ghz = 1e-9/period
meas tran out_edge when v(clk_out)=$&half rise=1 td=$&first_edge
meas tran out_rise when v(out)=$&half rise=1 td=$&out_edge
meas tran buffer_rise trig v(out) val=$&low rise=1 td=$&out_edge targ v(out) val=$&high rise=1 td=$&out_edge
meas tran buffer_fall trig v(out) val=$&high fall=1 td=$&out_edge targ v(out) val=$&low fall=1 td=$&out_edge
let eighth = first_edge + 8*period
meas tran buffer_current avg i(vsupply) from=$&first_edge to=$&eighth

* divider output and retimer, edges after the ring has settled
meas tran div_rise when v(div_out)=$&half rise=1 td=3n
meas tran div_fall when v(div_out)=$&half fall=1 td=3n
meas tran fdiv1_rise when v(fdiv1)=$&half rise=1 td=$&div_rise
meas tran fdiv2_rise when v(fdiv2)=$&half rise=1 td=$&fdiv1_rise
meas tran clock_before_fdiv1 when v(clk_div)=$&half rise=1 td=$&div_rise

* divider delay from the clk_div edge that launched it, folded into one period
let before_rise = div_rise - period
let before_fall = div_fall - period
meas tran clock_near_rise when v(clk_div)=$&half rise=1 td=$&before_rise
meas tran clock_near_fall when v(clk_div)=$&half rise=1 td=$&before_fall

* Divider and retimer power is averaged over the ten periods that hold the
* rising edges of div_out, fdiv1 and fdiv2, half a reference period.
meas tran divider_current avg i(vdivider) from=$&clock_near_rise to=$&clock_near_fall
meas tran retimer_current avg i(vretimer) from=$&clock_near_rise to=$&clock_near_fall

* The skew is taken to 1.0 GHz as a share of the period, because the ring's
* phases spread with its period.
let clock_skew_ps = (out_edge - first_edge)*1e12*1n/period
let buffer_delay_ps = (out_rise - out_edge)*1e12
let buffer_rise_ps = buffer_rise*1e12
let buffer_fall_ps = buffer_fall*1e12
let buffer_power_mw = -buffer_current*supply*1e3
let retimer_delay_ps = (fdiv1_rise - clock_before_fdiv1)*1e12
let fdiv_spacing_ps = (fdiv2_rise - fdiv1_rise)*1e12
let divider_rise_ps = (div_rise - clock_near_rise)*1e12
let divider_fall_ps = (div_fall - clock_near_fall)*1e12
let divider_power_uw = -divider_current*supply*1e6
let retimer_power_uw = -retimer_current*supply*1e6
let clock_period_ps = period*1e12
let clock_vctrl_v = vc
print clock_frequency_ghz clock_period_ps clock_vctrl_v clock_skew_ps
print buffer_delay_ps buffer_rise_ps buffer_fall_ps buffer_power_mw
print retimer_delay_ps fdiv_spacing_ps divider_rise_ps divider_fall_ps
print divider_power_uw retimer_power_uw
wrdata buffer.dat v(clk_div) v(clk_out) v(out) v(div_out) v(fdiv1) v(fdiv2)
.endc

.end
