.subckt filter vdd vss vctrl preset presetb

* zero resistor r2 and integrating capacitor c2
xr2 vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=17.90 $ unity gain at typical centred on 1.50 MHz between the least and greatest pump slope at the lock leads (83.7 and 90.4 uA), with 511 MHz/V
* 92 plates of 30 x 30 um, 165 pF
xc2 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=92
* ripple capacitor c1; the other loads on vctrl are counted by the filter bench
xc1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=33 l=68

* preset divider to vdd/2
* 2 x 7.5 kohm gives 3.75 kohm thevenin, under 5 kohm with the gate
xpreset_top top presetb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrtop top mid vss sky130_fd_pr__res_high_po w=0.69 l=14.5
xrbottom mid bottom vss sky130_fd_pr__res_high_po w=0.69 l=14.5
xpreset_bottom bottom preset vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate to vctrl, wide because both sides sit at mid-rail when on
* off, it leaks only what the open divider lets through
xgate_n mid preset vctrl vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xgate_p mid presetb vctrl vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wiring
cwire_vctrl vctrl vss 20f
cwire_zero zero vss 50f
.ends
