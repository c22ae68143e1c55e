retimer testbench
.include header.spice
.include cells.spice
.options method=trap

* In every run one of dmain (the 50 MHz pattern) and dsweep (the setup and
* hold pattern) is zero.
.param dmain={vdd} dsweep=0
.param setup_rise=300p hold_rise=300p setup_fall=300p hold_fall=300p

* supplies
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* clock, rising at the pin near 0.545 ns and every 1 ns after
vclk clk_src 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
xclk clk_src 0 0 vdd vdd clk_in sky130_fd_sc_hd__inv_2

* data, the source is inverted by the kit inverter
vdmain d_src d_mid pulse({dmain} 0 5.85n 50p 50p 10n 20n)
vdsweep d_mid 0 pwl(
+ 0 {dsweep} {1.5n-setup_rise} {dsweep} {1.55n-setup_rise} 0
+ 3.0n 0 3.05n {dsweep} {3.5n+hold_rise} {dsweep} {3.55n+hold_rise} 0
+ {5.5n-setup_fall} 0 {5.55n-setup_fall} {dsweep}
+ 7.0n {dsweep} 7.05n 0 {7.5n+hold_fall} 0 {7.55n+hold_fall} {dsweep})
xd d_src 0 0 vdd vdd d_in sky130_fd_sc_hd__inv_1

xdut vdd_dut 0 clk_in d_in fdiv1 fdiv2 retimer

* detector fdiv inputs
* The clock input stage of the detector's kit flop (sky130_fd_sc_hd__dfrtp_1)
* stands in for the whole flop, with 3 fF for the gates behind it, to keep the
* run short. 10 fF of route is added to each.
xload1n load1 fdiv1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload1p load1 fdiv1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cload1 load1 0 3f
croute1 fdiv1 0 10f
xload2n load2 fdiv2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload2p load2 fdiv2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cload2 load2 0 3f
croute2 fdiv2 0 10f

* lock counter tap
ccount fdiv1 0 5f

.control
set wr_singlescale
set wr_vecnames

* locked pattern, three reference periods
tran 1p 58n 0 5p
let vsup = v(vdd)[0]
let half = vsup/2
meas tran t1 when v(fdiv1)=$&half rise=1 td=45.9n
meas tran t2 when v(fdiv2)=$&half rise=1 td=45.9n
meas tran tcq_rise trig v(clk_in) val=$&half td=45.9n rise=1 targ v(fdiv1) val=$&half td=45.9n rise=1
meas tran tcq_fall trig v(clk_in) val=$&half td=55.9n rise=1 targ v(fdiv1) val=$&half td=55.9n fall=1
meas tran idut avg i(vdut) from=38n to=58n
let fdiv_spacing_ps = (t2 - t1)*1e12
let retimer_clk_to_q_ps = tcq_rise*1e12
let retimer_power_uw = -idut*vsup*1e6
wrdata retimer.dat v(clk_in) v(fdiv1) v(fdiv2)

* setup and hold of the first flop
* Each run holds four binary searches, each on its own clock edge with a
* settling edge between them. A search starts from a failing lower and a passing
* upper offset and ends within 1 ps. A pass means the output is past half supply
* at 1.1 times the nominal clock-to-q and stays there until the next edge.
setplot const
let vsup = tran1.vsup
let half = tran1.half
let tcq_rise = tran1.tcq_rise
let tcq_fall = tran1.tcq_fall
let low = vector(4)*0 - 200p
let high = vector(4)*0 + 300p
let offset = high
let result = vector(4)*0
let bracket_ok = 1
let step = 0
alterparam dmain=0
alterparam dsweep=$&vsup
repeat 10
  let value = offset[0]
  alterparam setup_rise=$&value
  let value = offset[1]
  alterparam hold_rise=$&value
  let value = offset[2]
  alterparam setup_fall=$&value
  let value = offset[3]
  alterparam hold_fall=$&value
  reset
  tran 1p 8.45n 0 2p
  meas tran e1 when v(clk_in)=$&half rise=2
  meas tran e3 when v(clk_in)=$&half rise=4
  meas tran e5 when v(clk_in)=$&half rise=6
  meas tran e7 when v(clk_in)=$&half rise=8
  meas tran da when v(d_in)=$&half cross=1
  meas tran db when v(d_in)=$&half cross=3
  meas tran dc when v(d_in)=$&half cross=4
  meas tran dd when v(d_in)=$&half cross=6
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
end

setplot const
let setup_rise_ps = result[0]*1e12
let setup_fall_ps = result[2]*1e12
let hold_rise_ps = result[1]*1e12
let hold_fall_ps = result[3]*1e12
let setup_ps = setup_rise_ps
if setup_fall_ps gt setup_ps
  let setup_ps = setup_fall_ps
end
let hold_ps = hold_rise_ps
if hold_fall_ps gt hold_ps
  let hold_ps = hold_fall_ps
end
let fdiv_spacing_ps = tran1.fdiv_spacing_ps
let retimer_clk_to_q_ps = tran1.retimer_clk_to_q_ps
let retimer_power_uw = tran1.retimer_power_uw
* An upper offset that fails is reported in the form of a failed measure, so
* the run tool stops instead of printing a wrong setup or hold.
if bracket_ok eq 0
  echo setup_hold_bracket failed
end

print fdiv_spacing_ps retimer_clk_to_q_ps setup_ps hold_ps retimer_power_uw
print setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps
.endc
.end
