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

* each drawn line carries its wire, a gate of each of the four pump units
* (nand on the true line, nor on the complement, two units selected) and a
* state inverter or its dummy
.subckt nand_load vdd vss line
xn1 out1 line mid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 mid1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 out1 line vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58
xn2 out2 line mid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 mid2 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out2 line vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58
xn3 out3 line mid3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 mid3 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 out3 line vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58
xq3 out3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58
xn4 out4 line mid4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 mid4 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 out4 line vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58
xq4 out4 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58
cw line vss 30f
xsn state line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp state line vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends nand_load

.subckt nor_load vdd vss line
xp1 out1 line mid1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1 mid1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn1 out1 line vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out2 line mid2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2 mid2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2 out2 line vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 out3 line mid3 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3 mid3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3 out3 line vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 out3 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 out4 line mid4 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4 mid4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn4 out4 line vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 out4 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw line vss 30f
xsn state line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp state line vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends nor_load

xload_up1 vdd vss up1 nand_load
xload_up1b vdd vss up1b nor_load
xload_dn1 vdd vss dn1 nand_load
xload_dn1b vdd vss dn1b nor_load
xload_up2 vdd vss up2 nand_load
xload_up2b vdd vss up2b nor_load
xload_dn2 vdd vss dn2 nand_load
xload_dn2b vdd vss dn2b nor_load

.tran 1p {first_edge+2*period} 0 2p

.control
set noaskquit
set wr_singlescale
set wr_vecnames
run
wrdata detectors.dat v(ref) v(fdiv1) v(fdiv2) v(up1) v(up1b) v(dn1) v(dn1b) v(up2) v(up2b) v(dn2) v(dn2b)

* both detectors' supply over the last period, at the 50 MHz reference
meas tran supply find v(vdd_detectors) at=1n
let ending = tran1.time[length(tran1.time)-1]
let starting = ending - period
meas tran charge integ i(vdd_detectors) from=$&starting to=$&ending
let power_uw = -1e6*supply*charge/20e-9
echo "detectors_power_uw = $&power_uw"
.endc
.end
