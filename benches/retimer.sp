retimer testbench, setup and hold of the first flop
.include header.spice
.include cells.spice
.options method=trap

.csparam supply={vdd}

vdd vdd 0 {vdd}
vdrive vlogic 0 {vdd}

* clock through the ring's level restore and clk_div stage, rising near 0.55 ns
* and every 1 ns after
vclk source 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
xrestore source 0 0 vlogic vlogic restored sky130_fd_sc_hd__inv_1
xclkp clk_in restored vlogic vlogic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclkn clk_in restored 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_clk clk_in 0 20f

* divider clock input
* The four clock gates of the divider's tspc stage stand in for the divider,
* with their channels held at the rails.
xdivclk1 vlogic clk_in vlogic vlogic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivclk2 vlogic clk_in vlogic vlogic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivclk3 0 clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdivclk4 0 clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* data through a copy of the divider's output stage
* The source is inverted by that stage, so d_in rises where d_src falls.
vdata d_src 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0 3.0n 0 3.05n {vdd} 3.8n {vdd} 3.85n 0
+ 5.2n 0 5.25n {vdd} 7.0n {vdd} 7.05n 0 7.8n 0 7.85n {vdd})
xdatap d_in d_src vlogic vlogic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdatan d_in d_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_data d_in 0 10f

xdut vdd 0 clk_in d_in fdiv1 fdiv2 fdiv3 retimer

* wires and ctrl's clock load
cw_fdiv1 fdiv1 0 10f
cw_fdiv2 fdiv2 0 10f
* ctrl's fdiv domain on fdiv3: 35 kit flop clock pins (1.79 fF each) and
* about 100 um of route
cpins_fdiv3 fdiv3 0 63f
cw_fdiv3 fdiv3 0 20f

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

.control
set wr_singlescale
set wr_vecnames
let half = supply/2

* setup and hold by binary search
* Each run holds four searches, each on its own clock edge with a settling
* edge between them. A search starts from a failing lower and a passing upper
* offset and ends within 4 ps. A pass means the output is past half supply at
* 1.1 times the clock-to-q of the first run and stays there until the next
* edge. The first run, at the upper offsets, sets that clock-to-q.
let low = vector(4)*0 - 200p
let high = vector(4)*0 + 300p
let offset = high
let result = vector(4)*0
let bracket_ok = 1
let step = 0
let tcq_rise = 0
let tcq_fall = 0
repeat 7
  let t1 = 1.5n - offset[0]
  let t2 = t1 + 50p
  let t3 = 3.5n + offset[1]
  let t4 = t3 + 50p
  let t5 = 5.5n - offset[2]
  let t6 = t5 + 50p
  let t7 = 7.5n + offset[3]
  let t8 = t7 + 50p
  alter @vdata[pwl] = [ 0 $&supply $&t1 $&supply $&t2 0 3.0n 0 3.05n $&supply $&t3 $&supply $&t4 0 $&t5 0 $&t6 $&supply 7.0n $&supply 7.05n 0 $&t7 0 $&t8 $&supply ]
  tran 2p 8.45n 0 5p
  meas tran e1 when v(clk_in)=$&half rise=2
  meas tran e3 when v(clk_in)=$&half rise=4
  meas tran e5 when v(clk_in)=$&half rise=6
  meas tran e7 when v(clk_in)=$&half rise=8
  meas tran da when v(d_in)=$&half cross=1
  meas tran db when v(d_in)=$&half cross=3
  meas tran dc when v(d_in)=$&half cross=4
  meas tran dd when v(d_in)=$&half cross=6
  if step = 0
    meas tran q_rise when v(fdiv1)=$&half rise=1 td=$&e1
    meas tran q_fall when v(fdiv1)=$&half fall=1 td=$&e5
    let tcq_rise = q_rise - e1
    let tcq_fall = q_fall - e5
  end
  let ta = e1 + 1.1*tcq_rise
  let tb = e3 + 1.1*tcq_fall
  let tc = e5 + 1.1*tcq_fall
  let td = e7 + 1.1*tcq_rise
  let te3 = e3 + 900p
  let te7 = e7 + 900p
  meas tran qa find v(fdiv1) at=$&ta
  meas tran qb max v(fdiv1) from=$&tb to=$&te3
  meas tran qc find v(fdiv1) at=$&tc
  meas tran qd min v(fdiv1) from=$&td to=$&te7
  let pass = vector(4)*0
  let pass[0] = qa gt half
  let pass[1] = qb lt half
  let pass[2] = qc lt half
  let pass[3] = qd gt half
  let measured = vector(4)*0
  let measured[0] = e1 - da
  let measured[1] = db - e3
  let measured[2] = e5 - dc
  let measured[3] = dd - e7
  let index = 0
  repeat 4
    if pass[index]
      let high[index] = offset[index]
      let result[index] = measured[index]
    else
      let low[index] = offset[index]
      if step eq 0
        let bracket_ok = 0
      end
    end
    let offset[index] = (low[index] + high[index])/2
    let index = index + 1
  end
  let step = step + 1
  destroy all
end

* A search that never failed ends near its lower offset, which hides the
* flop's own setup or hold. It is reported as a failed measure, like an
* upper offset that fails, so that the run tool stops.
let index = 0
repeat 4
  if high[index] lt -195p
    let bracket_ok = 0
  end
  let index = index + 1
end
if bracket_ok eq 0
  echo setup_hold_bracket failed
end

let retimer_setup_rise_ps = result[0]*1e12
let retimer_hold_rise_ps = result[1]*1e12
let retimer_setup_fall_ps = result[2]*1e12
let retimer_hold_fall_ps = result[3]*1e12
let retimer_tcq_rise_ps = tcq_rise*1e12
let retimer_tcq_fall_ps = tcq_fall*1e12
print retimer_setup_rise_ps retimer_hold_rise_ps retimer_setup_fall_ps retimer_hold_fall_ps
print retimer_tcq_rise_ps retimer_tcq_fall_ps
.endc
.end
