bias testbench
.include header.spice
.include cells.spice

* plain trap leaves a ringing of a few percent on the sense-source currents,
* so the integrator is damped slightly with xmu
.options method=trap xmu=0.49

* supplies
vsup vdd 0 {vdd}
vcore core 0 {vdd}
vcomp comp 0 {vdd}
vramp_slow ramp_slow 0 pwl(0 0 1u {vdd})
vramp_fast ramp_fast 0 pwl(0 0 10n {vdd})

* enables
* each bias_en comes from a kit inverter on its block's own supply, so it
* rises with the ramp as the control logic would drive it
xinv1 0 0 0 ramp_slow ramp_slow en_slow sky130_fd_sc_hd__inv_1
xinv2 0 0 0 ramp_fast ramp_fast en_fast sky130_fd_sc_hd__inv_1
xinv3 0 0 0 core core en_core sky130_fd_sc_hd__inv_1
xinv4 0 0 0 comp comp en_comp sky130_fd_sc_hd__inv_1
venable enable_in 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rdrive enable_in enable_drive 1k
xinv5 enable_drive 0 0 vdd vdd en_step sky130_fd_sc_hd__inv_1

* blocks under test
xslow ramp_slow 0 en_slow out_slow bias
xfast ramp_fast 0 en_fast out_fast bias
xstep vdd 0 en_step out_step bias
xcore core 0 en_core out_core bias
xcomp comp 0 en_comp out_comp bias

* loads
* each diode stands for the pump's mirror input
vsense_slow out_slow load_slow 0
xload_slow load_slow load_slow 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_fast out_fast load_fast 0
xload_fast load_fast load_fast 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_step out_step load_step 0
xload_step load_step load_step 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_core out_core load_core 0
xload_core load_core load_core 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vout out_comp 0 0.8

.control
* power and supply rejection
op
let vnom = v(core)
let power_uw = -1e6*vnom*i(vcore)
let startup_na = 1e9*(abs(@m.xcore.xm16.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xcore.xm17.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xm19.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xm20.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xcore.xm22.msky130_fd_pr__nfet_01v8[id]))
let vlow = 0.95*vnom
let vhigh = 1.05*vnom
set vnom = $&vnom
set vlow = $&vlow
set vhigh = $&vhigh
set inom = $&i(vsense_core)
echo "power_uw = $&power_uw"
echo "startup_na = $&startup_na"

alter vcore dc = $vlow
op
set ilow = $&i(vsense_core)
alter vcore dc = $vhigh
op
let ibias_supply_pct = 100*max(abs($ilow - $inom), abs(i(vsense_core) - $inom))/$inom
echo "ibias_supply_pct = $&ibias_supply_pct"
alter vcore dc = $vnom

* output compliance
dc vout 0.5 1.1 0.01
let iout = i(vout)
let ibias_compliance_pct = 100*(vecmax(iout) - vecmin(iout))/mean(iout)
echo "ibias_compliance_pct = $&ibias_compliance_pct"
wrdata bias_compliance.txt iout

* start-up from supply ramps and from bias_en
tran 1n 4u 0 2n
let islow = i(vsense_slow)
let ifast = i(vsense_fast)
let istep = i(vsense_step)
let last = length(time) - 1
let islow_end = islow[last]
let ifast_end = ifast[last]
let istep_end = istep[last]
let outside_slow = abs(islow - islow_end) gt 0.02*islow_end
let outside_fast = abs(ifast - ifast_end) gt 0.02*ifast_end
let outside_step = (abs(istep - istep_end) gt 0.02*istep_end) * (time gt 1u)
let ibias_ua = 1e6*islow_end
let ibias_fast_ua = 1e6*ifast_end
let startup_ns = 1e9*vecmax(time*outside_slow)
let startup_fast_ns = 1e9*vecmax(time*outside_fast)
let enable_ns = 1e9*(vecmax(time*outside_step) - 1u)
let ibias_off_na = 1e9*vecmax(abs(istep)*(time lt 1u))
echo "ibias_ua = $&ibias_ua"
echo "ibias_fast_ua = $&ibias_fast_ua"
echo "startup_ns = $&startup_ns"
echo "startup_fast_ns = $&startup_fast_ns"
echo "enable_ns = $&enable_ns"
echo "ibias_off_na = $&ibias_off_na"
wrdata bias_startup.txt islow ifast istep

* temperature
* vr is the pair's resistor voltage, which should follow absolute temperature
set temp = -40
op
let ibias_cold_ua = 1e6*i(vsense_core)
set vr_cold = $&v(xcore.vr)
echo "ibias_cold_ua = $&ibias_cold_ua"
set temp = 27
op
let ibias_room_ua = 1e6*i(vsense_core)
echo "ibias_room_ua = $&ibias_room_ua"
set temp = 125
op
let ibias_hot_ua = 1e6*i(vsense_core)
let ptat_error_pct = 100*((v(xcore.vr)/$vr_cold)/(398.15/233.15) - 1)
echo "ibias_hot_ua = $&ibias_hot_ua"
echo "ptat_error_pct = $&ptat_error_pct"
.endc
.end
