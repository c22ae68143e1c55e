.subckt latch vdd vss d clk en q
xfirst d clk en vss vss vdd vdd middle sky130_fd_sc_hd__dfrtp_1
xsecond middle clk en vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
xgate q middle en vss vss vdd vdd unused sky130_fd_sc_hd__o21a_1
.ends latch
