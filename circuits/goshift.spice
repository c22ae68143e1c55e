.subckt goshift vdd vss ref out b0 b1 b2 b3 c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3
+ pump_en pfd_en osc_en bias_en preset fdiv3 up1_state dn1_state up2_state dn2_state

xbias vdd vss bias_en ibias bias
xrefbuf vdd vss ref ref_buf refbuf
xpfd1 vdd vss ref_buf fdiv1 pfd_en up1 up1b dn1 dn1b pfd
xpfd2 vdd vss ref_buf fdiv2 pfd_en up2 up2b dn2 dn2b pfd
xpump vdd vss ibias up1 up1b dn1 dn1b up2 up2b dn2 dn2b c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3
+ pump_en vctrl up1_state dn1_state up2_state dn2_state pump
xpreset_inverter preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1
xfilter vdd vss vctrl preset presetb filter
xvco vdd vss vctrl b0 b1 b2 b3 osc_en clk_out clk_div vco
xdivider vdd vss clk_div div_out divider
xretimer vdd vss clk_div div_out fdiv1 fdiv2 fdiv3 retimer
xbuffer vdd vss clk_out out buffer

* estimated wire loads between blocks
cw_ibias ibias vss 20f
cw_ref_buf ref_buf vss 20f
cw_fdiv1 fdiv1 vss 10f
cw_fdiv2 fdiv2 vss 10f
cw_up1 up1 vss 5f
cw_up1b up1b vss 5f
cw_dn1 dn1 vss 5f
cw_dn1b dn1b vss 5f
cw_up2 up2 vss 5f
cw_up2b up2b vss 5f
cw_dn2 dn2 vss 5f
cw_dn2b dn2b vss 5f
cw_vctrl vctrl vss 20f
cw_clk_div clk_div vss 15f
cw_clk_out clk_out vss 10f
cw_div_out div_out vss 10f
.ends
