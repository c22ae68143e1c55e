pump testbench, every phase code at the trim picked from a first pass
.include header.spice
.include cells.spice
.include pump_trim.spice
.include pump_stimulus.spice
.include bias_point.spice
* at reltol=3e-4 the charge of a period drifts by 0.5 fC over ten periods of
* one code (5 ps of offset), at 1e-4 it holds within 0.1 fC
* Device bypass stays off. With it on, the operating point at the fast corner
* converged for some trim codes onto a false solution with the bench inverters
* at mid-rail, 3.6 mA into vctrl and 0.24 A from the supply.
.options method=trap klu bypass=0 reltol=1e-4

.param base=6.55n
.param pass=1
.csparam supply={vdd}
.csparam base={base}
.csparam trim_first={trim}

vdd vdd 0 {vdd}
vss vss 0 0

* bias cell, enabled from the start
vbias_en bias_en_src 0 0
xbias_en bias_en_src vss vss vdd vdd bias_en sky130_fd_sc_hd__inv_1
xbias vdd vss bias_en ibias bias
cw_ibias ibias 0 20f

* At the fast corner the operating point after a reset once settled with the
* bench inverters at mid-rail and the bias cell off. These guesses keep it on
* the running solution.
.nodeset v(bias_en)=1.8 v(ref_pin)=0 v(ref)=0 v(clk)=0 v(div)=0 v(ibias)=0.9 v(xbias.vn)=0.55

* Both detectors start from reset. Started from an arbitrary state, pfd2 can lock
* onto the reading in which fdiv2 leads the reference by 19 ns.
ven pfd_en 0 pwl(0 0 2n 0 2.05n {vdd})
vpump_en pump_en 0 {vdd}

* trim code
vt0 t0 0 {vdd*(trim-2*floor(trim/2))}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 t3 0 {vdd*floor(trim/8)}

* 1 GHz clock and 50 MHz divider output into the retimer
* The clock runs only for the cycles that retime the divider edges, and the
* reference falls with the first of the second pair. Idle clock cycles change
* no state and would cost most of the run time. One more cycle in the first
* period clears the flops, which the operating point may leave set.
vclk clk_src 0 pwl(0 {vdd}
+ 1.5n {vdd} 1.55n 0 2n 0 2.05n {vdd}
+ 6.5n {vdd} 6.55n 0 7n 0 7.05n {vdd}
+ 7.5n {vdd} 7.55n 0 8n 0 8.05n {vdd}
+ 9.5n {vdd} 9.55n 0 10n 0 10.05n {vdd}
+ 10.5n {vdd} 10.55n 0 11n 0 11.05n {vdd}
+ 20n {vdd}
+ 26.5n {vdd} 26.55n 0 27n 0 27.05n {vdd}
+ 27.5n {vdd} 27.55n 0 28n 0 28.05n {vdd}
+ 29.5n {vdd} 29.55n 0 30n 0 30.05n {vdd}
+ 30.5n {vdd} 30.55n 0 31n 0 31.05n {vdd}
+ 40n {vdd}) r=20n
xclk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__inv_2
vdiv div_src 0 pulse({vdd} 0 5.85n 50p 50p 3n 20n)
xdiv div_src vss vss vdd vdd div sky130_fd_sc_hd__inv_1
xretimer vdd vss clk div fdiv1 fdiv2 fdiv3 retimer
cw_fdiv1 fdiv1 0 10f
cw_fdiv2 fdiv2 0 10f
* ctrl's fdiv domain on fdiv3: 35 kit flop clock pins (1.79 fF each) and
* about 100 um of route
cpins_fdiv3 fdiv3 0 63f
cw_fdiv3 fdiv3 0 20f

* reference, its edges from pump_stimulus.spice
xrefdrive ref_src vss vss vdd vdd ref_pin sky130_fd_sc_hd__inv_2
xrefbuf vdd vss ref_pin ref refbuf
cw_ref ref 0 20f

* detectors
xpfd1 vdd vss ref fdiv1 pfd_en up1 up1b dn1 dn1b pfd
xpfd2 vdd vss ref fdiv2 pfd_en up2 up2b dn2 dn2b pfd
cw_up1 up1 0 5f
cw_up1b up1b 0 5f
cw_dn1 dn1 0 5f
cw_dn1b dn1b 0 5f
cw_up2 up2 0 5f
cw_up2b up2b 0 5f
cw_dn2 dn2 0 5f
cw_dn2b dn2b 0 5f

* pump into a held control voltage
vhold vctrl 0 {vctrl_hold}

* charge into vctrl, 1 mV a femtocoulomb
* The charge is integrated on a capacitor by the simulator's own method. meas
* integ of i(vhold) differs from it by up to 1.7 fC a period, and a trapezoid
* over the saved points by up to 0.4 fC, where steps restart at breakpoints.
fcharge 0 delivered vhold 1
cdelivered delivered 0 1p
rdelivered delivered 0 1e9
xpump vdd vss ibias up1 up1b dn1 dn1b up2 up2b dn2 dn2b c0 c1 c2 f0 f1 f2 f3 f4 f5 f6
+ t0 t1 t2 t3 pump_en vctrl up1_state dn1_state up2_state dn2_state pump
* detector state into ctrl: one kit flop pin and about 100 um of route each
cstate_up1 up1_state 0 22f
cstate_dn1 dn1_state 0 22f
cstate_up2 up2_state 0 22f
cstate_dn2 dn2_state 0 22f

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* the extracted pump takes steps under 1e-16 s at some breakpoints, which
* print as repeated times at the default precision
set numdgt=15
let half = supply / 2

* calibration at code 0, where the reference should meet fdiv1
tran 20p 12n 0 100p
meas tran tfdiv when v(fdiv1)=$&half rise=1
meas tran tref when v(ref)=$&half rise=1
let start = base - (tref - tfdiv)
alterparam base = $&start
reset

* first pass: the first and last code of each coarse segment, and code 17
* held for three periods for the repeatability
tran 20p $&pass1_stop 0 200p
wrdata pump_pass1.dat i(vhold) v(ref) v(fdiv1) v(delivered)

* offsets of code 0 and of the first and last code of each coarse segment
* Each window leaves out 0.6 ns around the code change, filled with the quiet
* current measured at the end of the window.
let lead = vector(16)
let charge = vector(16)
let k = 0
while k < 16
  let ts = 20n * k + 17.5n
  let te = 20n * k + 36.9n
  let qs = 20n * k + 33.5n
  let qe = 20n * k + 36.5n
  meas tran qstart find v(delivered) at=$&ts
  meas tran qstop find v(delivered) at=$&te
  meas tran quiet_start find v(delivered) at=$&qs
  meas tran quiet_stop find v(delivered) at=$&qe
  meas tran tf when v(fdiv1)=$&half rise=1 td=$&ts
  meas tran tr when v(ref)=$&half rise=1 td=$&ts
  let charge[k] = (qstop - qstart + 0.2 * (quiet_stop - quiet_start)) * 1p
  let lead[k] = tr - tf
  let k = k + 1
end
let gain = (charge[0] - charge[1]) / (lead[1] - lead[0])
let locked = lead + charge / gain
let offset = vector(8)
let offset[0] = lead[0] - charge[0] * (lead[1] - lead[0]) / (charge[1] - charge[0])
let offset[1] = locked[3]
let offset[2] = locked[6]
let offset[3] = locked[4]
let offset[4] = locked[7]
let offset[5] = locked[12]
let offset[6] = locked[15]
let offset[7] = locked[13]
print offset

* trim pick
* Fine steps scale with the trim's 3.2% a code, coarse steps do not. The
* trim whose predicted steps have the least worst dnl is kept.
let fine_sum = vector(4)
let coarse = vector(4)
let c = 0
while c < 4
  let fine_sum[c] = offset[2*c+1] - offset[2*c]
  let c = c + 1
end
let coarse[0] = offset[2] - offset[0]
let coarse[1] = offset[4] - offset[2]
let coarse[2] = offset[6] - offset[4]
let coarse[3] = offset[0] + 1n - offset[6]
let present = 1 + 0.032 * (trim_first - 7.5)
let best = 1e9
let pick = trim_first
let t = 0
while t < 16
  let scale = (1 + 0.032 * (t - 7.5)) / present
  let worst = 0
  let c = 0
  while c < 4
    let fine_error = abs(fine_sum[c] * scale / 7 / 31.25p - 1)
    let boundary_error = abs((coarse[c] - fine_sum[c] * scale) / 31.25p - 1)
    if fine_error gt worst
      let worst = fine_error
    end
    if boundary_error gt worst
      let worst = boundary_error
    end
    let c = c + 1
  end
  if worst lt best
    let best = worst
    let pick = t
  end
  let t = t + 1
end
set picked = "$&pick"
set first = "$&trim_first"

* second pass: every code at the picked trim
alterparam trim = $picked
alterparam pass = 2
reset
tran 20p $&pass2_stop 0 200p
wrdata pump_pass2.dat i(vhold) v(ref) v(fdiv1) v(delivered)
echo "trim_first = $first"
echo "trim_picked = $picked"
.endc
.end
