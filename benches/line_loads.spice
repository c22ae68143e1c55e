* detector line loads for the benches, as at the pump
* A true line carries its wire, the line gate of each of the four units (two
* selected, as at the lock code) and the dummy of the state tap. A complement
* line carries its wire and the state tap.

.subckt detector_true_load vdd vss line
xgate1 vdd vss line vdd gate1 pump_nand2 wn=2 wp=2.5
xgate2 vdd vss line vdd gate2 pump_nand2 wn=2 wp=2.5
xgate3 vdd vss line vss gate3 pump_nand2 wn=2 wp=2.5
xgate4 vdd vss line vss gate4 pump_nand2 wn=2 wp=2.5
xdummy vdd vss line dummy pump_inv
cw line vss 30f
.ends detector_true_load

.subckt detector_complement_load vdd vss line
xtap vdd vss line state pump_inv
cw line vss 30f
.ends detector_complement_load
