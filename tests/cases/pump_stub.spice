* pump stub for the netlist tests
.subckt pump vdd vss vctrl
r1 vctrl vss 1k
.ends pump
