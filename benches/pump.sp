pump testbench, 32 phase codes
.include header.spice
.include cells.spice
* at the default reltol the charge of a period scatters by about 1 fC (10 ps of
* offset), so the tolerance is tightened and device bypass pays for it
.options method=trap klu bypass=1 reltol=3e-4

.param trim=7
.param base=6.55n
.csparam supply={vdd}
.csparam base={base}

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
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
vclk clk_src 0 pulse({vdd} 0 0.5n 50p 50p 450p 1n)
xclk clk_src vss vss vdd vdd clk sky130_fd_sc_hd__inv_2
vdiv div_src 0 pulse({vdd} 0 5.85n 50p 50p 10n 20n)
xdiv div_src vss vss vdd vdd div sky130_fd_sc_hd__inv_1
xretimer vdd vss clk div fdiv1 fdiv2 retimer
cw_fdiv1 fdiv1 0 10f
cw_fdiv2 fdiv2 0 10f

* reference, one edge a period
* The edge of period p trails fdiv1 by the offset of the code held then: code k owns
* periods 2k+1 and 2k+2, and periods 65 to 68 hold code 16 with the edge moved
* by +50, +50, -50 and -50 ps. base is set by the calibration run so that the
* offset is seen between the detector inputs.
vref ref_src 0 pwl(0 {vdd}
+ {base+0n} {vdd} {base+0.05n} 0 {base+10n} 0 {base+10.05n} {vdd}
+ {base+20n} {vdd} {base+20.05n} 0 {base+30n} 0 {base+30.05n} {vdd}
+ {base+40n} {vdd} {base+40.05n} 0 {base+50n} 0 {base+50.05n} {vdd}
+ {base+60.03125n} {vdd} {base+60.08125n} 0 {base+70.03125n} 0 {base+70.08125n} {vdd}
+ {base+80.03125n} {vdd} {base+80.08125n} 0 {base+90.03125n} 0 {base+90.08125n} {vdd}
+ {base+100.0625n} {vdd} {base+100.1125n} 0 {base+110.0625n} 0 {base+110.1125n} {vdd}
+ {base+120.0625n} {vdd} {base+120.1125n} 0 {base+130.0625n} 0 {base+130.1125n} {vdd}
+ {base+140.09375n} {vdd} {base+140.14375n} 0 {base+150.09375n} 0 {base+150.14375n} {vdd}
+ {base+160.09375n} {vdd} {base+160.14375n} 0 {base+170.09375n} 0 {base+170.14375n} {vdd}
+ {base+180.125n} {vdd} {base+180.175n} 0 {base+190.125n} 0 {base+190.175n} {vdd}
+ {base+200.125n} {vdd} {base+200.175n} 0 {base+210.125n} 0 {base+210.175n} {vdd}
+ {base+220.15625n} {vdd} {base+220.20625n} 0 {base+230.15625n} 0 {base+230.20625n} {vdd}
+ {base+240.15625n} {vdd} {base+240.20625n} 0 {base+250.15625n} 0 {base+250.20625n} {vdd}
+ {base+260.1875n} {vdd} {base+260.2375n} 0 {base+270.1875n} 0 {base+270.2375n} {vdd}
+ {base+280.1875n} {vdd} {base+280.2375n} 0 {base+290.1875n} 0 {base+290.2375n} {vdd}
+ {base+300.21875n} {vdd} {base+300.26875n} 0 {base+310.21875n} 0 {base+310.26875n} {vdd}
+ {base+320.21875n} {vdd} {base+320.26875n} 0 {base+330.21875n} 0 {base+330.26875n} {vdd}
+ {base+340.25n} {vdd} {base+340.3n} 0 {base+350.25n} 0 {base+350.3n} {vdd}
+ {base+360.25n} {vdd} {base+360.3n} 0 {base+370.25n} 0 {base+370.3n} {vdd}
+ {base+380.28125n} {vdd} {base+380.33125n} 0 {base+390.28125n} 0 {base+390.33125n} {vdd}
+ {base+400.28125n} {vdd} {base+400.33125n} 0 {base+410.28125n} 0 {base+410.33125n} {vdd}
+ {base+420.3125n} {vdd} {base+420.3625n} 0 {base+430.3125n} 0 {base+430.3625n} {vdd}
+ {base+440.3125n} {vdd} {base+440.3625n} 0 {base+450.3125n} 0 {base+450.3625n} {vdd}
+ {base+460.34375n} {vdd} {base+460.39375n} 0 {base+470.34375n} 0 {base+470.39375n} {vdd}
+ {base+480.34375n} {vdd} {base+480.39375n} 0 {base+490.34375n} 0 {base+490.39375n} {vdd}
+ {base+500.375n} {vdd} {base+500.425n} 0 {base+510.375n} 0 {base+510.425n} {vdd}
+ {base+520.375n} {vdd} {base+520.425n} 0 {base+530.375n} 0 {base+530.425n} {vdd}
+ {base+540.40625n} {vdd} {base+540.45625n} 0 {base+550.40625n} 0 {base+550.45625n} {vdd}
+ {base+560.40625n} {vdd} {base+560.45625n} 0 {base+570.40625n} 0 {base+570.45625n} {vdd}
+ {base+580.4375n} {vdd} {base+580.4875n} 0 {base+590.4375n} 0 {base+590.4875n} {vdd}
+ {base+600.4375n} {vdd} {base+600.4875n} 0 {base+610.4375n} 0 {base+610.4875n} {vdd}
+ {base+620.46875n} {vdd} {base+620.51875n} 0 {base+630.46875n} 0 {base+630.51875n} {vdd}
+ {base+640.46875n} {vdd} {base+640.51875n} 0 {base+650.46875n} 0 {base+650.51875n} {vdd}
+ {base+660.5n} {vdd} {base+660.55n} 0 {base+670.5n} 0 {base+670.55n} {vdd}
+ {base+680.5n} {vdd} {base+680.55n} 0 {base+690.5n} 0 {base+690.55n} {vdd}
+ {base+700.53125n} {vdd} {base+700.58125n} 0 {base+710.53125n} 0 {base+710.58125n} {vdd}
+ {base+720.53125n} {vdd} {base+720.58125n} 0 {base+730.53125n} 0 {base+730.58125n} {vdd}
+ {base+740.5625n} {vdd} {base+740.6125n} 0 {base+750.5625n} 0 {base+750.6125n} {vdd}
+ {base+760.5625n} {vdd} {base+760.6125n} 0 {base+770.5625n} 0 {base+770.6125n} {vdd}
+ {base+780.59375n} {vdd} {base+780.64375n} 0 {base+790.59375n} 0 {base+790.64375n} {vdd}
+ {base+800.59375n} {vdd} {base+800.64375n} 0 {base+810.59375n} 0 {base+810.64375n} {vdd}
+ {base+820.625n} {vdd} {base+820.675n} 0 {base+830.625n} 0 {base+830.675n} {vdd}
+ {base+840.625n} {vdd} {base+840.675n} 0 {base+850.625n} 0 {base+850.675n} {vdd}
+ {base+860.65625n} {vdd} {base+860.70625n} 0 {base+870.65625n} 0 {base+870.70625n} {vdd}
+ {base+880.65625n} {vdd} {base+880.70625n} 0 {base+890.65625n} 0 {base+890.70625n} {vdd}
+ {base+900.6875n} {vdd} {base+900.7375n} 0 {base+910.6875n} 0 {base+910.7375n} {vdd}
+ {base+920.6875n} {vdd} {base+920.7375n} 0 {base+930.6875n} 0 {base+930.7375n} {vdd}
+ {base+940.71875n} {vdd} {base+940.76875n} 0 {base+950.71875n} 0 {base+950.76875n} {vdd}
+ {base+960.71875n} {vdd} {base+960.76875n} 0 {base+970.71875n} 0 {base+970.76875n} {vdd}
+ {base+980.75n} {vdd} {base+980.8n} 0 {base+990.75n} 0 {base+990.8n} {vdd}
+ {base+1000.75n} {vdd} {base+1000.8n} 0 {base+1010.75n} 0 {base+1010.8n} {vdd}
+ {base+1020.78125n} {vdd} {base+1020.83125n} 0 {base+1030.78125n} 0 {base+1030.83125n} {vdd}
+ {base+1040.78125n} {vdd} {base+1040.83125n} 0 {base+1050.78125n} 0 {base+1050.83125n} {vdd}
+ {base+1060.8125n} {vdd} {base+1060.8625n} 0 {base+1070.8125n} 0 {base+1070.8625n} {vdd}
+ {base+1080.8125n} {vdd} {base+1080.8625n} 0 {base+1090.8125n} 0 {base+1090.8625n} {vdd}
+ {base+1100.84375n} {vdd} {base+1100.89375n} 0 {base+1110.84375n} 0 {base+1110.89375n} {vdd}
+ {base+1120.84375n} {vdd} {base+1120.89375n} 0 {base+1130.84375n} 0 {base+1130.89375n} {vdd}
+ {base+1140.875n} {vdd} {base+1140.925n} 0 {base+1150.875n} 0 {base+1150.925n} {vdd}
+ {base+1160.875n} {vdd} {base+1160.925n} 0 {base+1170.875n} 0 {base+1170.925n} {vdd}
+ {base+1180.90625n} {vdd} {base+1180.95625n} 0 {base+1190.90625n} 0 {base+1190.95625n} {vdd}
+ {base+1200.90625n} {vdd} {base+1200.95625n} 0 {base+1210.90625n} 0 {base+1210.95625n} {vdd}
+ {base+1220.9375n} {vdd} {base+1220.9875n} 0 {base+1230.9375n} 0 {base+1230.9875n} {vdd}
+ {base+1240.9375n} {vdd} {base+1240.9875n} 0 {base+1250.9375n} 0 {base+1250.9875n} {vdd}
+ {base+1260.96875n} {vdd} {base+1261.01875n} 0 {base+1270.96875n} 0 {base+1271.01875n} {vdd}
+ {base+1280.96875n} {vdd} {base+1281.01875n} 0 {base+1290.96875n} 0 {base+1291.01875n} {vdd}
+ {base+1300.55n} {vdd} {base+1300.6n} 0 {base+1310.55n} 0 {base+1310.6n} {vdd}
+ {base+1320.55n} {vdd} {base+1320.6n} 0 {base+1330.55n} 0 {base+1330.6n} {vdd}
+ {base+1340.45n} {vdd} {base+1340.5n} 0 {base+1350.45n} 0 {base+1350.5n} {vdd}
+ {base+1360.45n} {vdd} {base+1360.5n} 0 {base+1370.45n} 0 {base+1370.5n} {vdd})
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

* codes, changed 10 ns after the divider edge while the pumps are idle
vc0 c0 0 pwl(0 0 337n 0 337.05n {vdd})
vc1 c1 0 pwl(0 0 657n 0 657.05n {vdd})
vc2 c2 0 pwl(0 0 977n 0 977.05n {vdd} 1297n {vdd} 1297.05n 0)
vf0 f0 0 pwl(0 0 57n 0 57.05n {vdd} 337n {vdd} 337.05n 0 377n 0 377.05n {vdd} 657n {vdd} 657.05n 0 697n 0 697.05n {vdd} 977n {vdd} 977.05n 0 1017n 0 1017.05n {vdd} 1297n {vdd} 1297.05n 0)
vf1 f1 0 pwl(0 0 97n 0 97.05n {vdd} 337n {vdd} 337.05n 0 417n 0 417.05n {vdd} 657n {vdd} 657.05n 0 737n 0 737.05n {vdd} 977n {vdd} 977.05n 0 1057n 0 1057.05n {vdd} 1297n {vdd} 1297.05n 0)
vf2 f2 0 pwl(0 0 137n 0 137.05n {vdd} 337n {vdd} 337.05n 0 457n 0 457.05n {vdd} 657n {vdd} 657.05n 0 777n 0 777.05n {vdd} 977n {vdd} 977.05n 0 1097n 0 1097.05n {vdd} 1297n {vdd} 1297.05n 0)
vf3 f3 0 pwl(0 0 177n 0 177.05n {vdd} 337n {vdd} 337.05n 0 497n 0 497.05n {vdd} 657n {vdd} 657.05n 0 817n 0 817.05n {vdd} 977n {vdd} 977.05n 0 1137n 0 1137.05n {vdd} 1297n {vdd} 1297.05n 0)
vf4 f4 0 pwl(0 0 217n 0 217.05n {vdd} 337n {vdd} 337.05n 0 537n 0 537.05n {vdd} 657n {vdd} 657.05n 0 857n 0 857.05n {vdd} 977n {vdd} 977.05n 0 1177n 0 1177.05n {vdd} 1297n {vdd} 1297.05n 0)
vf5 f5 0 pwl(0 0 257n 0 257.05n {vdd} 337n {vdd} 337.05n 0 577n 0 577.05n {vdd} 657n {vdd} 657.05n 0 897n 0 897.05n {vdd} 977n {vdd} 977.05n 0 1217n 0 1217.05n {vdd} 1297n {vdd} 1297.05n 0)
vf6 f6 0 pwl(0 0 297n 0 297.05n {vdd} 337n {vdd} 337.05n 0 617n 0 617.05n {vdd} 657n {vdd} 657.05n 0 937n 0 937.05n {vdd} 977n {vdd} 977.05n 0 1257n 0 1257.05n {vdd} 1297n {vdd} 1297.05n 0)

* pump into a held control voltage
vhold vctrl 0 {vdd/2}
xpump vdd vss ibias up1 up1b dn1 dn1b up2 up2b dn2 dn2b c0 c1 c2 f0 f1 f2 f3 f4 f5 f6
+ t0 t1 t2 t3 pump_en vctrl pump

.control
set noaskquit
set wr_singlescale
set wr_vecnames
let half = supply / 2
let charge = vector(32)
let applied = vector(32)
let gain_charge = vector(2)
let gain_applied = vector(2)

* calibration at code 0, where the reference should meet fdiv1
tran 20p 12n 0 100p
meas tran tfdiv when v(fdiv1)=$&half rise=1
meas tran tref when v(ref)=$&half rise=1
let start = base - (tref - tfdiv)
alterparam base = $&start
reset

tran 20p 1378n 0 100p
wrdata pump_current.dat i(vhold)
wrdata pump_edges.dat v(ref) v(fdiv1)

* charge and applied offset of every measured period
let k = 0
while k < 32
  let ts = 35n + 40n * k
  let te = ts + 20n
  meas tran q integ i(vhold) from=$&ts to=$&te
  meas tran tf when v(fdiv1)=$&half rise=1 td=$&ts
  meas tran tr when v(ref)=$&half rise=1 td=$&ts
  let charge[k] = q
  let applied[k] = tr - tf
  if k eq 0
    echo "$&k $&ts $&te" > pump_schedule.txt
  else
    echo "$&k $&ts $&te" >> pump_schedule.txt
  end
  let k = k + 1
end
let k = 0
while k < 2
  let ts = 1315n + 40n * k
  let te = ts + 20n
  let shift = 50p - 100p * k
  meas tran q integ i(vhold) from=$&ts to=$&te
  meas tran tf when v(fdiv1)=$&half rise=1 td=$&ts
  meas tran tr when v(ref)=$&half rise=1 td=$&ts
  let gain_charge[k] = q
  let gain_applied[k] = tr - tf
  echo "GAIN $&ts $&te $&shift" >> pump_schedule.txt
  let k = k + 1
end

* locked offsets and steps
setplot const
let gain = (gain_charge[1] - gain_charge[0]) / (gain_applied[0] - gain_applied[1])
let locked = applied + charge / gain
let steps = vector(32)
let k = 0
while k < 31
  let steps[k] = locked[k + 1] - locked[k]
  let k = k + 1
end
* the last step wraps through one vco period
let steps[31] = locked[0] + 1n - locked[31]
let dnl = steps / 31.25p - 1
let dnl_size = abs(dnl)
let i_cp_ua = gain * 1e6
let dnl_max_lsb = vecmax(dnl_size)
let locked_ps = locked * 1e12
let applied_ps = applied * 1e12
let charge_fc = charge * 1e15
print applied_ps charge_fc locked_ps dnl > pump_codes.txt
let first_locked_ps = locked_ps[0]
print i_cp_ua dnl_max_lsb first_locked_ps
.endc
.end
