.subckt buffer vdd vss in out

* taper of four inverters
xn1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on the vco
xp1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; fast fall sets the output rise
xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
xn4 out stage3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; sub 60 ps edges into 200 fF
xp4 out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=54 l=0.15 nf=4 ad=7.83 as=11.75 pd=55.16 ps=82.74 ; wide pfet evens rise and fall

* wiring
cin in vss 5f
cout out vss 10f

.ends
