pump cell testbench
.include header.spice
.include cells.spice
.options method=trap reltol=1e-4 abstol=1e-13

.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u

* detector lines, each an inverter from an edge source
* pfd1 asserts up from 5 to 10 ns, dn from 15 to 20 ns and both from 25 to 35 ns
* while pfd2 stays idle
vup1 up1_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd})
vup1b up1b_src 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0)
vdn1 dn1_src 0 pwl(0 {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd})
vdn1b dn1b_src 0 pwl(0 0 15n 0 15.05n {vdd} 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 35n {vdd} 35.05n 0)
vidle idle_src 0 {vdd}
vidleb idleb_src 0 0
xdrive_up1 up1_src vss vss vdd vdd up1 sky130_fd_sc_hd__inv_1
xdrive_up1b up1b_src vss vss vdd vdd up1b sky130_fd_sc_hd__inv_1
xdrive_dn1 dn1_src vss vss vdd vdd dn1 sky130_fd_sc_hd__inv_1
xdrive_dn1b dn1b_src vss vss vdd vdd dn1b sky130_fd_sc_hd__inv_1
xdrive_up2 idle_src vss vss vdd vdd up2 sky130_fd_sc_hd__inv_1
xdrive_up2b idleb_src vss vss vdd vdd up2b sky130_fd_sc_hd__inv_1
xdrive_dn2 idle_src vss vss vdd vdd dn2 sky130_fd_sc_hd__inv_1
xdrive_dn2b idleb_src vss vss vdd vdd dn2b sky130_fd_sc_hd__inv_1
cup1 up1 0 5f
cup1b up1b 0 5f
cdn1 dn1 0 5f
cdn1b dn1b 0 5f
cup2 up2 0 5f
cup2b up2b 0 5f
cdn2 dn2 0 5f
cdn2b dn2b 0 5f

* static controls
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
* trim code 7
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 0
ven pump_en 0 {vdd}

* control voltage held, its current is the pump output
vhold vctrl 0 0.9

xpump vdd vss ibias up1 up1b dn1 dn1b up2 up2b dn2 dn2b c0 c1 c2 f0 f1 f2 f3 f4 f5 f6
+ t0 t1 t2 t3 pump_en vctrl pump

.control
set noaskquit
let high = supply
let top = supply - 0.45
let levels = vector(5)
let levels[0] = 0.5
let levels[1] = 0.7
let levels[2] = 0.9
let levels[3] = 1.1
let levels[4] = top
let up_all = vector(5)
let dn_all = vector(5)
let dump_error = vector(5)
let net = vector(5)
let units = vector(7)
let leak = vector(2)
let idle = vector(2)
let trim_ends = vector(3)

* up and down current across the window, four units
* The follower cannot hold the dump against 100 uA for long, and its input pair
* then couples the dump ramp into vctrl by about 1%. The mismatch is therefore
* taken with up and dn asserted together, which leaves the dump unloaded.
let k = 0
while k < 5
  let level = levels[k]
  alter vhold dc = level
  tran 20p 36n
  meas tran iup avg i(vhold) from=8n to=10n
  meas tran idn avg i(vhold) from=18n to=20n
  meas tran inet avg i(vhold) from=30n to=35n
  let dump_offset = abs(v(xpump.dump) - v(vctrl))
  meas tran dumpmax max dump_offset from=2n to=36n
  let up_all[k] = iup
  let dn_all[k] = -idn
  let net[k] = inet
  let dump_error[k] = dumpmax
  let k = k + 1
end

* one unit, the other three moved to the idle detector
alter vhold dc = 0.9
alter vc0 dc = high
alter vc1 dc = high
alter vc2 dc = high
tran 20p 21n
meas tran iup avg i(vhold) from=8n to=10n
meas tran idn avg i(vhold) from=18n to=20n
let up_one = iup
let dn_one = -idn
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0

let mismatch = 200 * net / (up_all + dn_all)
let i_up_ua = 1e6 * up_all[2]
let i_dn_ua = 1e6 * dn_all[2]
let i_up_unit_ua = 1e6 * up_one
let i_dn_unit_ua = 1e6 * dn_one
let mismatch_max_pct = vecmax(abs(mismatch))
let up_drift_pct = 100 * (vecmax(up_all) - vecmin(up_all)) / up_all[2]
let dn_drift_pct = 100 * (vecmax(dn_all) - vecmin(dn_all)) / dn_all[2]
let dump_error_mv = 1000 * vecmax(dump_error)
print levels up_all dn_all mismatch dump_error > pump_cell_window.txt
print i_up_ua i_dn_ua i_up_unit_ua i_dn_unit_ua mismatch_max_pct up_drift_pct dn_drift_pct dump_error_mv

* idac units one at a time, then all seven at both trim ends
op
let idle[0] = i(vhold)
let idle[1] = i(vdd)
alter vf0 dc = high
op
let units[0] = i(vhold) - idle[0]
alter vf0 dc = 0
alter vf1 dc = high
op
let units[1] = i(vhold) - idle[0]
alter vf1 dc = 0
alter vf2 dc = high
op
let units[2] = i(vhold) - idle[0]
alter vf2 dc = 0
alter vf3 dc = high
op
let units[3] = i(vhold) - idle[0]
alter vf3 dc = 0
alter vf4 dc = high
op
let units[4] = i(vhold) - idle[0]
alter vf4 dc = 0
alter vf5 dc = high
op
let units[5] = i(vhold) - idle[0]
alter vf5 dc = 0
alter vf6 dc = high
op
let units[6] = i(vhold) - idle[0]
alter vf0 dc = high
alter vf1 dc = high
alter vf2 dc = high
alter vf3 dc = high
alter vf4 dc = high
alter vf5 dc = high
op
let trim_ends[1] = (i(vhold) - idle[0]) / 7
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
op
let trim_ends[0] = (i(vhold) - idle[0]) / 7
alter vt0 dc = high
alter vt1 dc = high
alter vt2 dc = high
alter vt3 dc = high
op
let trim_ends[2] = (i(vhold) - idle[0]) / 7
let average = mean(units)
let i_idac_na = 1e9 * average
let idac_spread_pct = 100 * (vecmax(units) - vecmin(units)) / average
let i_idac_trim0_na = 1e9 * trim_ends[0]
let i_idac_trim7_na = 1e9 * trim_ends[1]
let i_idac_trim15_na = 1e9 * trim_ends[2]
let trim_range_pct = 100 * (trim_ends[2] - trim_ends[0]) / (trim_ends[2] + trim_ends[0])
let trim_step_pct = 2 * trim_range_pct / 15
let power_mw = -1000 * supply * idle[1]
print i_idac_na idac_spread_pct i_idac_trim0_na i_idac_trim7_na i_idac_trim15_na trim_range_pct trim_step_pct power_mw

* pump off, leakage into the held node
alter ven dc = 0
alter vhold dc = 0.5
op
let leak[0] = i(vhold)
alter vhold dc = top
op
let leak[1] = i(vhold)
let leak_size = abs(leak)
let i_leak_na = 1e9 * vecmax(leak_size)
print i_leak_na
.endc
.end
