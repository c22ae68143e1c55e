refbuf, retimer and detector device noise at the edges that reach the pump
.include header.spice
.include cells.spice

.csparam supply={vdd}

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* refbuf with both detectors' reference inputs, and the retimer with their
* fdiv inputs and ctrl's clock load
* The lines of these detectors go unloaded, since the held inputs are all
* that the edges see of them.
xrefbuf vdd 0 ref_in ref_out refbuf
xdetector1 vlogic 0 ref_out 0 vlogic up1 up1b dn1 dn1b pfd
xdetector2 vlogic 0 ref_out 0 vlogic up2 up2b dn2 dn2b pfd
cw_ref ref_out 0 20f
cpin_ref ref_out 0 4f

xretimer vdd 0 clk d fdiv1 fdiv2 fdiv3 retimer
vd d 0 {vdd}
xdetector3 vlogic 0 0 fdiv1 vlogic up3 up3b dn3 dn3b pfd
xdetector4 vlogic 0 0 fdiv2 vlogic up4 up4b dn4 dn4b pfd
croute1 fdiv1 0 10f
cpin1 fdiv1 0 2f
croute2 fdiv2 0 10f
cpin2 fdiv2 0 2f
* ctrl's fdiv domain on fdiv3: 35 kit flop clock pins (1.79 fF each) and
* about 100 um of route
cpins_fdiv3 fdiv3 0 63f
cw_fdiv3 fdiv3 0 20f

* one detector half from its input to its true line, lines loaded as at the pump
xdetector vlogic 0 detector_in 0 vlogic up upb dn dnb pfd
xload_up vlogic 0 up detector_true_load
xload_upb vlogic 0 upb detector_complement_load

* Every node of each edge path is held. Node k is the output of stage k.
* refbuf path to the rising reference edge
vr0 ref_in 0 dc 0 ac 0
vr1 xrefbuf.stage1 0 dc 0 ac 0
vr2 xrefbuf.stage2 0 dc 0 ac 0
vr3 xrefbuf.stage3 0 dc 0 ac 0
vr4 ref_out 0 dc 0 ac 0
hr1 sr1 0 vr1 1
hr2 sr2 0 vr2 1
hr3 sr3 0 vr3 1
hr4 sr4 0 vr4 1

* retimer path from the clock edge to the rising fdiv1 edge, with a one held
* in the master so that the slave passes a low to s
vq0 clk 0 dc 0 ac 0
vq1 xretimer.clkb 0 dc 0 ac 0
vq2 xretimer.clkp 0 dc 0 ac 0
vq3 xretimer.xflop1.s 0 dc 0 ac 0
vq4 fdiv1 0 dc 0 ac 0
vmaster xretimer.xflop1.m 0 {vdd}
hq1 sq1 0 vq1 1
hq2 sq2 0 vq2 1
hq3 sq3 0 vq3 1
hq4 sq4 0 vq4 1

* detector path from the reference edge to the rising up line
* arm is held high, as it is until the set has passed through the half.
vd0 detector_in 0 dc 0 ac 0
vd1 xdetector.xup.set 0 dc 0 ac 0
vd2 xdetector.xup.q 0 dc 0 ac 0
vd3 xdetector.xup.qb 0 dc 0 ac 0
vd4 up 0 dc 0 ac 0
varm xdetector.xup.arm 0 {vdd}
hd1 sd1 0 vd1 1
hd2 sd2 0 vd2 1
hd3 sd3 0 vd3 1
hd4 sd4 0 vd4 1

.options sparse

.control
set sqrnoise
set filetype=ascii
let half = supply / 2
let high = supply

* after the edge both paths alternate high and low from their input
foreach node 0 2 4
  alter vr{$node} dc = $&high
  alter vq{$node} dc = $&high
  alter vd{$node} dc = $&high
end

echo "# stage current_a capacitance_f" > edge_points.txt
foreach path r q d
  foreach stage 1 2 3 4
    alter v{$path}{$stage} dc = $&half
    op
    let current = i(v{$path}{$stage})
    set current = $&current
    alter @v{$path}{$stage}[acmag] = 1
    ac lin 1 1g 1g
    let capacitance = abs(imag(i(v{$path}{$stage}))) / (2 * pi * 1g)
    alter @v{$path}{$stage}[acmag] = 0
    echo "{$path}{$stage} $current $&capacitance" >> edge_points.txt
    noise v(s{$path}{$stage}) v{$path}0 dec 4 1k 100meg 1
    setplot noise1
    write edge_noise_{$path}{$stage}.raw
    destroy all
    let level = (1 - ($stage % 2)) * high
    alter v{$path}{$stage} dc = $&level
  end
end
.endc
.end
