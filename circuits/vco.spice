.subckt vco vdd vss vctrl b0 b1 b2 b3 osc_en clk_out clk_div

* enable
xenp osc_enb osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenn osc_enb osc_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* threshold reference
xrefsw ref_top osc_enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref ref_top ref_high vss sky130_fd_pr__res_high_po_0p35 l=20
xref1 ref_high ref_high ref_mid vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ low density, steep vgs drift
xref2 ref_mid ref_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ low density, steep vgs drift
xrefoff ref_high osc_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* floor current
* the floor sees two stacked vgs less its own, so it falls as the thresholds
* drop when hot and offsets the faster swing of the starved stages
* The floor, the tuning branch and pbias's diode run at three times the
* current of a 1:5 mirror, so the diode's flicker reaches the starved stages
* at 1:1.67. The resistors are repeated in parallel to keep their geometry.
xfloor pbias ref_high floor_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dense, so its vgs barely drifts
xrfloor floor_source vss vss sky130_fd_pr__res_high_po_0p35 l=3 $ sets floor and its slope
xrfloor_2 floor_source vss vss sky130_fd_pr__res_high_po_0p35 l=3
xrfloor_3 floor_source vss vss sky130_fd_pr__res_high_po_0p35 l=3

* tuning current
xtune pbias vctrl tune_source vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 m=3 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ wide, so the resistor sets the gain
xrtune tune_source tune_foot vss sky130_fd_pr__res_high_po_0p35 l=9 $ sets k_vco
xrtune_2 tune_source tune_foot vss sky130_fd_pr__res_high_po_0p35 l=9
xrtune_3 tune_source tune_foot vss sky130_fd_pr__res_high_po_0p35 l=9
xtuneen tune_foot osc_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias mirrors
* The n side mirrors 1:1 on low-vt devices. In a 1:5 mirror the flicker of
* a minimum-vt nfet diode set the ring's phase noise (-79 dBc/Hz at 1 MHz).
xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 m=3 ad=1.62 as=1.62 pd=11.8 ps=11.8
xpoff pbias osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpmirror nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 m=5 ad=1.62 as=1.62 pd=11.8 ps=11.8
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.35 m=5 ad=1.62 as=1.62 pd=11.8 ps=11.8
xnoff nbias osc_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cpbias pbias vss 5f
cnbias nbias vss 5f

* starved stages
* the stage inverters stay at minimum length because at 0.3 um they limit the
* delay and the ring slows when hot, which the floor cannot follow
xps1 ptail1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.6 ps=56.6 $ 5:3 mirror, short to keep tail cap low
xpi1 ring1 ring3 ptail1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ well above the starve current
xni1 ring1 ring3 ntail1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xns1 ntail1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.6 ps=56.6
cring1 ring1 vss 10f

xps2 ptail2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.6 ps=56.6
xpi2 ring2 ring1 ptail2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xni2 ring2 ring1 ntail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xns2 ntail2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.6 ps=56.6
cring2 ring2 vss 10f

xps3 ptail3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.6 ps=56.6
xpi3 ring3 ring2 ptail3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xni3 ring3 ring2 ntail3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xns3 ntail3 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.6 ps=56.6
cring3 ring3 vss 10f

* band capacitors
* unit arrays keep the bits binary when the mim edge bias moves with corner
* An open plate left floating drifts down over microseconds until its switch
* conducts on the negative swing, which slows the ring by 0.3% a microsecond.
* A weak pull-up holds every open plate at vdd.
xcap1_0_0 ring1 plate1_0 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27 $ lsb near 6% of the node
xsw1_0 plate1_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull1_0 plate1_0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds an open plate at vdd so it never swings below ground
xcap1_1_0 ring1 plate1_1 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap1_1_1 ring1 plate1_1 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xsw1_1 plate1_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull1_1 plate1_1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcap1_2_0 ring1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap1_2_1 ring1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap1_2_2 ring1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap1_2_3 ring1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xsw1_2 plate1_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull1_2 plate1_2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcap1_3_0 ring1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap1_3_1 ring1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap1_3_2 ring1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap1_3_3 ring1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap1_3_4 ring1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap1_3_5 ring1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap1_3_6 ring1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap1_3_7 ring1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xsw1_3 plate1_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpull1_3 plate1_3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xcap2_0_0 ring2 plate2_0 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xsw2_0 plate2_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull2_0 plate2_0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcap2_1_0 ring2 plate2_1 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap2_1_1 ring2 plate2_1 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xsw2_1 plate2_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull2_1 plate2_1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcap2_2_0 ring2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap2_2_1 ring2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap2_2_2 ring2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap2_2_3 ring2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xsw2_2 plate2_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull2_2 plate2_2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcap2_3_0 ring2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap2_3_1 ring2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap2_3_2 ring2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap2_3_3 ring2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap2_3_4 ring2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap2_3_5 ring2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap2_3_6 ring2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap2_3_7 ring2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xsw2_3 plate2_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpull2_3 plate2_3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

xcap3_0_0 ring3 plate3_0 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xsw3_0 plate3_0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull3_0 plate3_0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcap3_1_0 ring3 plate3_1 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap3_1_1 ring3 plate3_1 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xsw3_1 plate3_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull3_1 plate3_1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcap3_2_0 ring3 plate3_2 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap3_2_1 ring3 plate3_2 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap3_2_2 ring3 plate3_2 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap3_2_3 ring3 plate3_2 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xsw3_2 plate3_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull3_2 plate3_2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcap3_3_0 ring3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap3_3_1 ring3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap3_3_2 ring3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap3_3_3 ring3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap3_3_4 ring3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap3_3_5 ring3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap3_3_6 ring3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xcap3_3_7 ring3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.27 l=1.27
xsw3_3 plate3_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpull3_3 plate3_3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold state while disabled
xhold1 ring1 osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold2 ring2 osc_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold3 ring3 osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* level restore
* every ring node gets the same first inverter to keep the stage loads equal
xrp1 div_mid ring1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn1 div_mid ring1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrp2 spare_mid ring2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn2 spare_mid ring2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrp3 out_mid ring3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn3 out_mid ring3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdivp clk_div div_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives about 20 fF
xdivn clk_div div_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutp clk_out out_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn clk_out out_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cdiv clk_div vss 5f
cout clk_out vss 5f
.ends
