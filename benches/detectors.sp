detector pair testbench, skew between the two detector paths
.include header.spice
.include cells.spice
.options method=trap

.param period=6n
.param first_edge=4n
.param spacing=1n
.param lead=0.5n
.csparam period={period}

vdd vdd 0 {vdd}
vdd_detectors vdd_detectors 0 {vdd}
vss vss 0 0

* ref and fdiv arrive from kit inverters, as from refbuf and retimer
* fdiv1 leads the reference by lead and fdiv2 trails fdiv1 by one VCO period
vref ref_src 0 pulse({vdd} 0 {first_edge} 50p 50p {period/2-50p} {period})
vfdiv1 fdiv1_src 0 pulse({vdd} 0 {first_edge-lead} 50p 50p {period/2-50p} {period})
vfdiv2 fdiv2_src 0 pulse({vdd} 0 {first_edge-lead+spacing} 50p 50p {period/2-50p} {period})
ven en_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
xrefdrive ref_src vss vss vdd vdd ref sky130_fd_sc_hd__inv_8
xfdiv1drive fdiv1_src vss vss vdd vdd fdiv1 sky130_fd_sc_hd__inv_8
xfdiv2drive fdiv2_src vss vss vdd vdd fdiv2 sky130_fd_sc_hd__inv_8
xendrive en_src vss vss vdd vdd en sky130_fd_sc_hd__inv_1
cw_ref ref 0 20f
cw_fdiv1 fdiv1 0 10f
cw_fdiv2 fdiv2 0 10f

xpfd1 vdd_detectors vss ref fdiv1 en up1 up1b dn1 dn1b pfd
xpfd2 vdd_detectors vss ref fdiv2 en up2 up2b dn2 dn2b pfd

* each line loaded as at the pump
xload_up1 vdd vss up1 detector_true_load
xload_up1b vdd vss up1b detector_complement_load
xload_dn1 vdd vss dn1 detector_true_load
xload_dn1b vdd vss dn1b detector_complement_load
xload_up2 vdd vss up2 detector_true_load
xload_up2b vdd vss up2b detector_complement_load
xload_dn2 vdd vss dn2 detector_true_load
xload_dn2b vdd vss dn2b detector_complement_load

.tran 1p {first_edge+2*period} 0 2p

.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
wrdata detectors.dat v(ref) v(fdiv1) v(fdiv2) v(up1) v(dn1) v(up2) v(dn2)

* both detectors' supply over the last period, at the 50 MHz reference
meas tran supply find v(vdd_detectors) at=1n
let ending = tran1.time[length(tran1.time)-1]
let starting = ending - period
meas tran charge integ i(vdd_detectors) from=$&starting to=$&ending
let power_uw = -1e6*supply*charge/20e-9
echo "detectors_power_uw = $&power_uw"
.endc
.end
