* fingers as Magic writes them, for the netlist tests
.subckt first vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=8
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=8
X2 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=8
X3 y vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X4 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=0.5 as=0.1 ps=0.5 w=1 l=8
X5 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=0.5 as=0.1 ps=0.5 w=1 l=8
C0 y vss 1.5f
.ends first
.subckt second vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
xm1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xm2 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends second
