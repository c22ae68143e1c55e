bias operating point for the pump decks
.include header.spice
.include cells.spice
.options klu reltol=1e-6

vdd vdd 0 {vdd}
vss vss 0 0

* enabled as in the pump decks, the diode standing for the pump's mirror input
vbias_en bias_en_src 0 0
xbias_en bias_en_src vss vss vdd vdd bias_en sky130_fd_sc_hd__inv_1
xbias vdd vss bias_en ibias bias
xload ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.nodeset v(bias_en)=1.8 v(ibias)=0.9 v(xbias.vn)=0.55 v(xbias.vp)={vdd-0.6}

.control
op
let vn = v(xbias.vn)
let current = -i(vdd)
echo "bias_vn = $&vn"
echo "bias_supply_a = $&current"
.endc
.end
