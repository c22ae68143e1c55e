goshift closed loop, every block from cells.spice
.include header.spice
.include cells.spice
.include goshift.spice
.include loop_params.spice
* Device bypass stays off. With it on, the settling run at fast lost charge
* from the filter in periods of mostly up current, and the lead swung by
* up to 660 ps a cycle after the release.
.options method=trap klu bypass=0

vsupply vdd 0 {vdd}

* reference pin: 500 ps edges through 50 ohm and the pad
vref ref_source 0 pulse(0 {vdd} {ref_delay} 500p 500p 9.5n 20n)
rref ref_source ref_pin 50
cpad ref_pin 0 1p

* static controls from the logic
vb0 b0 0 {vdd*band0}
vb1 b1 0 {vdd*band1}
vb2 b2 0 {vdd*band2}
vb3 b3 0 {vdd*band3}
vc0 c0 0 {vdd*(coarse > 0)}
vc1 c1 0 {vdd*(coarse > 1)}
vc2 c2 0 {vdd*(coarse > 2)}
vf0 f0 0 {vdd*(fine > 0)}
vf1 f1 0 {vdd*(fine > 1)}
vf2 f2 0 {vdd*(fine > 2)}
vf3 f3 0 {vdd*(fine > 3)}
vf4 f4 0 {vdd*(fine > 4)}
vf5 f5 0 {vdd*(fine > 5)}
vf6 f6 0 {vdd*(fine > 6)}
vt0 t0 0 {vdd*trim0}
vt1 t1 0 {vdd*trim1}
vt2 t2 0 {vdd*trim2}
vt3 t3 0 {vdd*trim3}
vpump_en pump_en 0 {vdd}
vosc_en osc_en 0 {vdd}
vbias_en bias_en 0 {vdd}
vpreset preset 0 0
vrst_n rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* detector release on fdiv3's falling edge, the logic's own gate
* A trial run holds its data input low to keep the detectors in reset.
varm arm 0 {vdd*detectors_on}
xrelease fdiv3 arm rst_n 0 0 vdd vdd pfd_en sky130_fd_sc_hd__dfrtn_1

xdut vdd 0 ref_pin out b0 b1 b2 b3 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3
+ pump_en pfd_en osc_en bias_en preset fdiv3 up1_state dn1_state up2_state dn2_state goshift

* the sampler and the logic's inputs
csampler out 0 200f
* ctrl's fdiv domain: 34 kit flop clock pins (1.79 fF each) beside the
* release flop, and about 100 um of route
cpins_fdiv3 fdiv3 0 61f
cw_fdiv3 fdiv3 0 20f
* detector state: one kit flop pin and about 100 um of route each
cstate_up1 up1_state 0 22f
cstate_dn1 dn1_state 0 22f
cstate_up2 up2_state 0 22f
cstate_dn2 dn2_state 0 22f

.include loop_ic.spice

.save v(xdut.ref_buf) v(xdut.fdiv1) v(xdut.clk_div) v(xdut.vctrl) v(xdut.xfilter.zero) i(vsupply)
.tran 20p {tstop} 0 20p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata loop_edges.dat v(xdut.ref_buf) v(xdut.fdiv1) v(xdut.clk_div)
wrdata loop_supply.dat v(xdut.vctrl) i(vsupply) v(xdut.xfilter.zero)
.endc
.end
