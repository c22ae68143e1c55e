.subckt pump_nand2 vdd vss a b y wn=1 wp=1.25
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pump_nand2

.subckt pump_inv vdd vss a y wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pump_inv

.subckt pump_nand vdd vss a b y
xn1 y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pump_nand

.subckt pump_unit vdd vss up1 dn1 up2 dn2 sel en pb nb ncas dump vctrl

* detector select, held off while en is low
xselb vdd vss sel selb pump_inv
xs1b vdd vss en selb s1b pump_nand
xs2b vdd vss en sel s2b pump_nand
xs1 vdd vss s1b s1 pump_inv
xs2 vdd vss s2b s2 pump_inv

* detector line gates
* Each detector line passes a gate held by its select before the drivers, so
* the other detector's edges never reach a driver output. A single and-or
* stage coupled pfd1's reset edge into the drivers of the units on pfd2 and
* stretched the step from code 22 to 23 to 41 ps at typical.
* The gates and drivers are sized for the drawn wiring of 10 to 30 fF a net.
xup1g vdd vss up1 s1 up1g pump_nand2 wn=2 wp=2.5
xup2g vdd vss up2 s2 up2g pump_nand2 wn=2 wp=2.5
xdn1g vdd vss dn1 s1 dn1g pump_nand2 wn=2 wp=2.5
xdn2g vdd vss dn2 s2 dn2g pump_nand2 wn=2 wp=2.5

* switch drivers
* Each steering pair follows one nand of the two line gates through
* inverters. The nand is two half-width gates with their inputs in swapped
* order, so pfd1 and pfd2 each drive one output-side and one rail-side
* device. A single nand slowed the units on pfd2 by its rail-side input, a
* skew of -10 ps at fast and -17 ps at slow on the extraction. The switch to
* vctrl turns on before the dump switch turns off, so no gap lifts su or sd
* at the start of a pulse, whose slow settling cost a short pulse more charge
* than a long one. At the end the output switch opens one inverter before the
* dump switch closes, and su rises about 70 mV for 100 ps. That charge goes to
* the dump and is the same for every pulse, since the detector's reset
* outlasts the 0.3 ns in which a unit's current settles after it turns on.
xupx1 vdd vss up1g up2g upx pump_nand2 wn=2 wp=2.5 $ half of the former 4/5 nand
xupx2 vdd vss up2g up1g upx pump_nand2 wn=2 wp=2.5
xupon vdd vss upx upon pump_inv wn=2 wp=4 $ output switch and the dump inverter
xupoff vdd vss upon upoff pump_inv wn=2 wp=4 $ like xupon, so the dump edge trails by one stage
xdnon1 vdd vss dn1g dn2g dnon pump_nand2 wn=2 wp=2.5 $ half of the former 4/5 nand
xdnon2 vdd vss dn2g dn1g dnon pump_nand2 wn=2 wp=2.5
xdnoff vdd vss dnon dnoff pump_inv wn=2 wp=4 $ same as the up inverters

* up source and its steering pair
xpsrc su pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=5 mult=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 22 uA, area for 0.6% sigma
xpout vctrl upon su vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small drop at the top of the window
xpdump dump upoff su vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* down sink, cascode and steering pair
xnsrc nc nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 22 uA, area for 0.6% sigma
xncas sd ncas nc vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same density as the reference cascode
xnout vctrl dnon sd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xndump dump dnoff sd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pump_unit

.subckt pump_idac_unit vdd vss f pi dump vctrl
xfb vdd vss f fb pump_inv
xsrc si pi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 139 nA, about 2% sigma
xout vctrl fb si vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdump dump f si vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pump_idac_unit

.subckt pump vdd vss ibias up1 up1b dn1 dn1b up2 up2b dn2 dn2b c0 c1 c2 f0 f1 f2 f3 f4 f5 f6
+ t0 t1 t2 t3 pump_en vctrl up1_state dn1_state up2_state dn2_state

* input mirror
* ibias is the cascode gate and the resistor drops it to the mirror gate.
* Without a capacitor of its own, the units' switching moved ibias and the
* slope at code 16 read 1.5% below the one with 2 pF there.
xrcas ibias nb vss sky130_fd_pr__res_high_po_0p35 l=22 $ leaves about 0.19 V on the mirror drains
xcasref nb ibias nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref nref nb vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=2 m=2 mult=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ wider than the feeds to take back the gain that the drawn wiring adds
xcnb nb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against switching kicks
xcibias ibias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ cascode gates, kicked by every unit's sd

* pfet mirror gate
xpfeed pfeed nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfeedcas pb ibias pfeed vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdiode pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=7.92 l=2 m=2 mult=2 ad=2.3 as=2.3 pd=16.42 ps=16.42 $ 1% narrow to balance up against down
xcpb pb vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF against switching kicks

* steering units
xunit0 vdd vss up1 dn1 up2 dn2 vss pump_en pb nb ibias dump vctrl pump_unit
xunit1 vdd vss up1 dn1 up2 dn2 c0 pump_en pb nb ibias dump vctrl pump_unit
xunit2 vdd vss up1 dn1 up2 dn2 c1 pump_en pb nb ibias dump vctrl pump_unit
xunit3 vdd vss up1 dn1 up2 dn2 c2 pump_en pb nb ibias dump vctrl pump_unit

* dump follower
* the tail has its own gate so that its drain swing stays off nb
xtailfeed ntail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtaildiode ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks or sources all four units
xinp mirror vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low vt keeps the tail alive at 0.5 V
xinn dump dump tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloadp mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadn dump mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 m=4 $ holds the dump through a 1 ns burst, one 45 um square in four units

* trim reference, 111 nA per bank device
* the bank runs at low density on l = 8 devices so that a 4-device bit is a clean 3.2% step
xtfeed nt pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtdiode nt nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=40 mult=40 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bank, 95 + 4 * trim devices
xbase bbase nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=95 mult=95 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbasesw pi pump_en bbase vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbit0 b0 nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0sw pi t0 b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit1 b1 nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1sw pi t1 b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbit2 b2 nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit2sw pi t2 b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches scale with their bit
xbit3 b3 nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3sw pi t3 b3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* idac gate, pulled to vdd while the pump is off
xidiode pi pi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ each idac unit takes a hundredth
xioff pi pump_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* idac units
xidac0 vdd vss f0 pi dump vctrl pump_idac_unit
xidac1 vdd vss f1 pi dump vctrl pump_idac_unit
xidac2 vdd vss f2 pi dump vctrl pump_idac_unit
xidac3 vdd vss f3 pi dump vctrl pump_idac_unit
xidac4 vdd vss f4 pi dump vctrl pump_idac_unit
xidac5 vdd vss f5 pi dump vctrl pump_idac_unit
xidac6 vdd vss f6 pi dump vctrl pump_idac_unit

* detector state taps for the logic
* A minimum inverter on each complementary line gives the active-high state,
* and a dummy on each twin line keeps the two lines of a pair equally loaded.
xtapup1 vdd vss up1b up1_state pump_inv
xtapdn1 vdd vss dn1b dn1_state pump_inv
xtapup2 vdd vss up2b up2_state pump_inv
xtapdn2 vdd vss dn2b dn2_state pump_inv
xdummyup1 vdd vss up1 up1_dummy pump_inv
xdummydn1 vdd vss dn1 dn1_dummy pump_inv
xdummyup2 vdd vss up2 up2_dummy pump_inv
xdummydn2 vdd vss dn2 dn2_dummy pump_inv

.ends pump
