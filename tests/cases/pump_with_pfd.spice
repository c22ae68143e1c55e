* pump stub and a pfd that the netlist already holds
.subckt pump vdd vss vctrl
r1 vctrl vss 1k
.ends pump
.subckt pfd vdd vss ref fdiv en up upb dn dnb
r1 up vss 1k
.ends pfd
