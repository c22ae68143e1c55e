.subckt retimer_flop vdd vss clk clkb d q

* master, open while clk is low
xm1 d clkb m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shortens setup
xm2 d clk m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3 mb m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for spacing under mismatch
xm4 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for spacing under mismatch

* master keeper
xm5 mkn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 m clk mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 mkp mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 m clkb mkp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while clk is high
xm9 mb clk s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast s edge, low tcq mismatch
xm10 mb clkb s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast s edge, low tcq mismatch
xm11 sb s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm12 sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slave keeper
xm13 skn sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 s clkb skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 skp sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm16 s clk skp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver
xm17 q s vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.9 ps/fF of load
xm18 q s vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends retimer_flop

.subckt retimer vdd vss clk d fdiv1 fdiv2 fdiv3

* clock buffer shared by all three flops
* The gate load of the transmission gates on clkb depends on the data held in
* each flop, which moves the clock edge from one cycle to the next. The first
* inverter is sized so that this keeps fdiv spacing within 1 ps at every corner.
xm1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3 clkp clkb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4 clkp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

xflop1 vdd vss clkp clkb d fdiv1 retimer_flop
xflop2 vdd vss clkp clkb fdiv1 fdiv2 retimer_flop
xflop3 vdd vss clkp clkb fdiv2 fdiv3 retimer_flop

* wiring
c1 clk vss 1f
c2 d vss 1f
c3 clkb vss 4f
c4 clkp vss 4f
c5 fdiv1 vss 1f
c6 fdiv2 vss 1f
c7 fdiv3 vss 1f
.ends retimer
