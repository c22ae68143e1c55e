goshift settling run, ring and dividers behavioural, the rest on transistors
.include header.spice
.include cells.spice
.include ring.spice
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
vbias_en bias_en 0 {vdd}
vpreset preset 0 0
vpresetb presetb 0 {vdd}
vrst_n rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* detector release on fdiv3's falling edge, the logic's own gate
xrelease fdiv3 pump_en rst_n 0 0 vdd vdd pfd_en sky130_fd_sc_hd__dfrtn_1

* blocks and wire loads as in the top level
xbias vdd 0 bias_en ibias bias
xrefbuf vdd 0 ref_pin ref_buf refbuf
xpfd1 vdd 0 ref_buf fdiv1 pfd_en up1 up1b dn1 dn1b pfd
xpfd2 vdd 0 ref_buf fdiv2 pfd_en up2 up2b dn2 dn2b pfd
xpump vdd 0 ibias up1 up1b dn1 dn1b up2 up2b dn2 dn2b c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3
+ pump_en vctrl up1_state dn1_state up2_state dn2_state pump
xfilter vdd 0 vctrl preset presetb filter
xring vdd 0 vctrl fdiv1 fdiv2 fdiv3 ring_dividers
cw_ibias ibias 0 20f
cw_ref_buf ref_buf 0 20f
cw_fdiv1 fdiv1 0 10f
cw_fdiv2 fdiv2 0 10f
cw_up1 up1 0 5f
cw_up1b up1b 0 5f
cw_dn1 dn1 0 5f
cw_dn1b dn1b 0 5f
cw_up2 up2 0 5f
cw_up2b up2b 0 5f
cw_dn2 dn2 0 5f
cw_dn2b dn2b 0 5f
cw_vctrl vctrl 0 20f

* ctrl's fdiv domain: 34 kit flop clock pins (1.79 fF each) beside the
* release flop, and about 100 um of route
cpins_fdiv3 fdiv3 0 61f
cw_fdiv3 fdiv3 0 20f
* detector state: one kit flop pin and about 100 um of route each
cstate_up1 up1_state 0 22f
cstate_dn1 dn1_state 0 22f
cstate_up2 up2_state 0 22f
cstate_dn2 dn2_state 0 22f

* filter at the lock voltage, bias core running
.ic v(vctrl)={vlock} v(xfilter.zero)={vzero}
.ic v(xbias.idle)=0 v(xbias.running)={vdd}
.nodeset v(xbias.vp)={vdd - 0.6} v(xbias.vn)=0.52

* The oscillator integrates its phase at each step's end frequency, so
* steps are held to 500 ps. Against 100 ps steps the leads then differ by a
* few picoseconds.
.save v(ref_buf) v(fdiv1) v(vctrl) v(xfilter.zero)
.tran 20p {tstop} 0 500p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata settling_edges.dat v(ref_buf) v(fdiv1)
wrdata settling_filter.dat v(vctrl) v(xfilter.zero)
.endc
.end
