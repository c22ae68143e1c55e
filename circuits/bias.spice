.subckt bias vdd vss bias_en ibias

* weak-inversion pair
xm1 n1 vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ w/l 100 keeps it in weak inversion
xm2 n2 vn vr vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=80 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ k = 8
xr1 vr vss vss sky130_fd_pr__res_high_po w=0.35 l=26.4 $ same type as the loop filter resistor

* cascodes
* xr2 and xr3 bias the cascode gates from the branch current. The caps across
* them stop the cascode poles from ringing the loop after start-up.
xm3 vn vnc n1 vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4 vpc vnc n2 vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ wider to give xm2 more drain voltage
xr2 vnc vn vss sky130_fd_pr__res_high_po w=0.35 l=80 $ about 0.2 v across at 2.5 ua
xc1 vnc vn sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xm5 p1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt leaves headroom for the output
xm6 p2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7 vnc vpc p1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8 vp vpc p2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr3 vp vpc vss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 0.15 v across at 2.5 ua
xc2 vp vpc sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* output mirror
xm9 po vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 m=2 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 1.5 times the 2.5 ua branch
xm10 ibias vpc po vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 m=4 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 1.5 times xm8

* share falling with temperature
* Nearly two thirds of the output is a gate voltage over a resistor of the
* same type as r1, and falls as the threshold drops when hot. The pump current
* times r2 then rises by about 15% from -40 to 125 c instead of 60%, and the
* loop bandwidth moves less between the temperature ends.
xm24 ctat_g vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 ua into the sensing device
xm25 ctat_g ctat_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near weak inversion for a steep vgs drift
xm26 ctat_d ctat_g ctat_s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr4 ctat_s vss vss sky130_fd_pr__res_high_po w=0.35 l=95 $ sets the share, about 6.25 ua
xm27 ctat_d ctat_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 m=2 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ same density as xm9
xm28 po2 ctat_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=2 m=2 ad=3.625 as=3.625 pd=25.58 ps=25.58
xm31 ibias vpc po2 vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=1 m=4 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ shares the cascode bias of xm10
xm29 ctat_g bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm30 ctat_d bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm32 po2 bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm15, against the lvt leak

* shutdown
* po is grounded while disabled because the lvt output pair alone leaks
* about 2 na into ibias at the slow corner.
xm11 bias_enb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 bias_enb bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm13 vp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage when enabled
xm14 vn bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long for low leakage when enabled
xm15 po bias_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* start-up
* idle stays high, and xm22 pulls vp down, until xm16 sees the pair gate rise.
* The latch then holds idle low with no static current. The caps put it in
* the idle state during a supply ramp, and xm19 rearms it while disabled.
xm16 idle vn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of xm1, beats the keeper
xm17 running idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm18 running idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm19 idle bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm20 hold running vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak keeper, about 0.3 ua
xm21 idle running hold vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ w=0.42 bin fails at ss
xm22 vp idle inject vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long to hold the kick near 13 ua
xm23 inject bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3 vdd idle sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xc4 running vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* wiring
c1 vp vss 10f
c2 vn vss 10f
c3 vpc vss 5f
c4 idle vss 5f
c5 bias_en vss 2f
c6 ibias vss 5f
c7 ctat_g vss 5f
c8 ctat_s vss 5f
c9 ctat_d vss 5f
c10 po2 vss 2f
.ends
