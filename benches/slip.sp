slip check timing, two detectors a cycle apart and in lock at codes 16 and 23
.include header.spice
.include cells.spice
.include pfd.spice
.options method=trap

.param period=20n
.param vco=1n
.param first_edge=2.5n

* One detector pair with its edges, release and the pump's loads. lag is the
* delay of fdiv1 after the reference, negative for a lead. release is the
* time of en's rise from the first reference edge.
.subckt pair vdd vss ref_in fdiv3_in up1_state dn1_state up2_state dn2_state lag=0 release=0

* edges from kit inverters, as from refbuf and the retimer
vref ref_src vss pulse({vdd} 0 {first_edge} 50p 50p {period/2-50p} {period})
vfdiv1 fdiv1_src vss pulse({vdd} 0 {first_edge+lag} 50p 50p {period/2-50p} {period})
vfdiv2 fdiv2_src vss pulse({vdd} 0 {first_edge+lag+vco} 50p 50p {period/2-50p} {period})
vfdiv3 fdiv3_src vss pulse({vdd} 0 {first_edge+lag+2*vco} 50p 50p {period/2-50p} {period})
ven en_src vss pwl(0 {vdd} {first_edge+release} {vdd} {first_edge+release+50p} 0)
xrefdrive ref_src vss vss vdd vdd ref_in sky130_fd_sc_hd__inv_1
xfdiv1drive fdiv1_src vss vss vdd vdd fdiv1_in sky130_fd_sc_hd__inv_1
xfdiv2drive fdiv2_src vss vss vdd vdd fdiv2_in sky130_fd_sc_hd__inv_1
xfdiv3drive fdiv3_src vss vss vdd vdd fdiv3_in sky130_fd_sc_hd__inv_1
xendrive en_src vss vss vdd vdd en sky130_fd_sc_hd__inv_1
cref ref_in vss 5f
cfdiv1 fdiv1_in vss 5f
cfdiv2 fdiv2_in vss 5f
cfdiv3 fdiv3_in vss 5f

xpfd1 vdd vss ref_in fdiv1_in en up1 up1b dn1 dn1b pfd
xpfd2 vdd vss ref_in fdiv2_in en up2 up2b dn2 dn2b pfd

* pump loads, two steering gate inputs and wire on each line
xload1 up1 vss vss vdd vdd load1 sky130_fd_sc_hd__inv_1
xload2 up1 vss vss vdd vdd load2 sky130_fd_sc_hd__inv_1
xload3 up1b vss vss vdd vdd load3 sky130_fd_sc_hd__inv_1
xload4 up1b vss vss vdd vdd load4 sky130_fd_sc_hd__inv_1
xload5 dn1 vss vss vdd vdd load5 sky130_fd_sc_hd__inv_1
xload6 dn1 vss vss vdd vdd load6 sky130_fd_sc_hd__inv_1
xload7 dn1b vss vss vdd vdd load7 sky130_fd_sc_hd__inv_1
xload8 dn1b vss vss vdd vdd load8 sky130_fd_sc_hd__inv_1
xload9 up2 vss vss vdd vdd load9 sky130_fd_sc_hd__inv_1
xload10 up2 vss vss vdd vdd load10 sky130_fd_sc_hd__inv_1
xload11 up2b vss vss vdd vdd load11 sky130_fd_sc_hd__inv_1
xload12 up2b vss vss vdd vdd load12 sky130_fd_sc_hd__inv_1
xload13 dn2 vss vss vdd vdd load13 sky130_fd_sc_hd__inv_1
xload14 dn2 vss vss vdd vdd load14 sky130_fd_sc_hd__inv_1
xload15 dn2b vss vss vdd vdd load15 sky130_fd_sc_hd__inv_1
xload16 dn2b vss vss vdd vdd load16 sky130_fd_sc_hd__inv_1
cup1 up1 vss 5f
cup1b up1b vss 5f
cdn1 dn1 vss 5f
cdn1b dn1b vss 5f
cup2 up2 vss 5f
cup2b up2b vss 5f
cdn2 dn2 vss 5f
cdn2b dn2b vss 5f

* state taps at the pump on the complementary lines, dummies on the twins
xtap1 up1b vss vss vdd vdd up1_state sky130_fd_sc_hd__inv_1
xtap2 dn1b vss vss vdd vdd dn1_state sky130_fd_sc_hd__inv_1
xtap3 up2b vss vss vdd vdd up2_state sky130_fd_sc_hd__inv_1
xtap4 dn2b vss vss vdd vdd dn2_state sky130_fd_sc_hd__inv_1
xdummy1 up1 vss vss vdd vdd dummy1 sky130_fd_sc_hd__inv_1
xdummy2 dn1 vss vss vdd vdd dummy2 sky130_fd_sc_hd__inv_1
xdummy3 up2 vss vss vdd vdd dummy3 sky130_fd_sc_hd__inv_1
xdummy4 dn2 vss vss vdd vdd dummy4 sky130_fd_sc_hd__inv_1

* route to ctrl and one flop pin on each state output
xpin1 up1_state vss vss vdd vdd pin1 sky130_fd_sc_hd__inv_1
xpin2 dn1_state vss vss vdd vdd pin2 sky130_fd_sc_hd__inv_1
xpin3 up2_state vss vss vdd vdd pin3 sky130_fd_sc_hd__inv_1
xpin4 dn2_state vss vss vdd vdd pin4 sky130_fd_sc_hd__inv_1
cstate1 up1_state vss 10f
cstate2 dn1_state vss 10f
cstate3 up2_state vss 10f
cstate4 dn2_state vss 10f
.ends

vdd vdd 0 {vdd}
vss vss 0 0

* lock: fdiv1 leads by the code's 31.25 ps steps, released on fdiv3's falling edge
* a cycle apart: the lag that balances the pumps at coarse 2, released between fdiv1 and fdiv2
xlock16 vdd vss lock16_ref lock16_fdiv3 lock16_up1 lock16_dn1 lock16_up2 lock16_dn2 pair lag=-0.5n release={-0.5n+2*vco+period/2}
xslip16 vdd vss slip16_ref slip16_fdiv3 slip16_up1 slip16_dn1 slip16_up2 slip16_dn2 pair lag=9.5n release={9.5n+vco/2}
xlock23 vdd vss lock23_ref lock23_fdiv3 lock23_up1 lock23_dn1 lock23_up2 lock23_dn2 pair lag=-0.71875n release={-0.71875n+2*vco+period/2}
xslip23 vdd vss slip23_ref slip23_fdiv3 slip23_up1 slip23_dn1 slip23_up2 slip23_dn2 pair lag=9.28125n release={9.28125n+vco/2}

.tran 10p 46n 0 20p

.control
set wr_singlescale
set wr_vecnames
run
wrdata slip.dat
+ v(lock16_ref) v(lock16_fdiv3) v(lock16_up1) v(lock16_dn1) v(lock16_up2) v(lock16_dn2)
+ v(slip16_ref) v(slip16_fdiv3) v(slip16_up1) v(slip16_dn1) v(slip16_up2) v(slip16_dn2)
+ v(lock23_ref) v(lock23_fdiv3) v(lock23_up1) v(lock23_dn1) v(lock23_up2) v(lock23_dn2)
+ v(slip23_ref) v(slip23_fdiv3) v(slip23_up1) v(slip23_dn1) v(slip23_up2) v(slip23_dn2)
.endc

.end
