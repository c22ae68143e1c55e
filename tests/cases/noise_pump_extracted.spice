* excerpt of the pump as Magic extracts it, one device of each class
.subckt pump vdd vss ibias up1 up1b dn1 dn1b up2 up2b dn2 dn2b c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 pump_en vctrl up1_state dn1_state up2_state dn2_state
X1 vss nt bbase vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=8
X19 vss f2 xidac2_fb vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X20 vdd pb xunit1_su vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=2
X17 xunit0_su xunit0_upon vctrl vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X29 ibias nb vss sky130_fd_pr__res_high_po_0p35 l=22
X96 nref nb vss vss sky130_fd_pr__nfet_01v8 ad=1.305 pd=9.58 as=0.6525 ps=4.79 w=4.5 l=2
X44 pb pb vdd vdd sky130_fd_pr__pfet_01v8 ad=2.2968 pd=16.42 as=1.1484 ps=8.21 w=7.92 l=2
X80 xidac6_si f6 dump vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X336 mirror vctrl tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.5
X53 nb vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw0 b0 b1 3.12797e-15
.ends pump
