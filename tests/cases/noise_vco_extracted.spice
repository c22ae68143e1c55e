* ring devices in the flat form of a Magic extraction, numbered devices on the schematic's net names
.subckt vco vdd vss vctrl b0 b1 b2 b3 osc_en clk_out clk_div
X0 ptail1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=8.12 pd=56.6 as=8.12 ps=56.6 w=28 l=0.35
X1 ring1 ring3 ptail1 vdd sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.6 as=4.64 ps=32.6 w=16 l=0.15
X2 ring2 ring1 ntail2 vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.6 as=2.32 ps=16.6 w=8 l=0.15
X3 ntail3 nbias vss vss sky130_fd_pr__nfet_01v8_lvt ad=8.12 pd=56.6 as=8.12 ps=56.6 w=28 l=0.35
X4 pbias vctrl tune_source vss sky130_fd_pr__nfet_01v8_lvt ad=3.48 pd=24.6 as=3.48 ps=24.6 w=12 l=0.5
X5 plate1_3 b3 vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.6 as=2.32 ps=16.6 w=8 l=0.15
X6 tune_source tune_foot vss sky130_fd_pr__res_high_po_0p35 l=9
Cw0 ring1 ptail1 1.2e-15
.ends vco
