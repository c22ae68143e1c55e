* excerpt of the ring as Magic extracts it, numbered devices on the schematic's net names
.subckt vco vdd vss vctrl b0 b1 b2 b3 osc_en clk_out clk_div
X0 nbias pbias vring vring sky130_fd_pr__pfet_01v8_lvt ad=0.812 pd=5.89 as=0.812 ps=5.89 w=5.6 l=0.35
X3 ntail1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.35
X7 vring pbias ptail2 vring sky130_fd_pr__pfet_01v8_lvt ad=2.03 pd=14.58 as=1.015 ps=7.29 w=7 l=0.35
X23 ptail2 ring1 ring2 vring sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X54 ntail1 ring3 ring1 vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X6 tune_source tune_foot vss sky130_fd_pr__res_high_po_0p35 l=9
X5 vring follow_gate vdd vss sky130_fd_pr__nfet_03v3_nvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
C0 ring1 ptail1 1.2e-15
.ends vco
