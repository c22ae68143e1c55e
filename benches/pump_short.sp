pump short gain testbench, a few codes with the pump fed by the bias cell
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
.include pump_options.spice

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

tran 20p $&pass1_stop 0 200p
wrdata pump_short.dat i(vhold) v(ref) v(fdiv1) v(delivered)
.endc
.end
