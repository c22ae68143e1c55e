refbuf and retimer device noise at the edges that reach the detectors
.include header.spice
.include cells.spice

.csparam supply={vdd}

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* refbuf with both detector reference inputs
xrefbuf vdd 0 ref_in ref_out refbuf
xdetector1 ref_out vlogic vlogic 0 0 vlogic vlogic q1 sky130_fd_sc_hd__dfrtp_1
xdetector2 ref_out vlogic vlogic 0 0 vlogic vlogic q2 sky130_fd_sc_hd__dfrtp_1
cw_ref ref_out 0 20f

* retimer with the detector fdiv inputs and ctrl's clock load
xretimer vdd 0 clk d fdiv1 fdiv2 fdiv3 retimer
vd d 0 {vdd}
xload1n load1 fdiv1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload1p load1 fdiv1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cload1 load1 0 3f
croute1 fdiv1 0 10f
xload2n load2 fdiv2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload2p load2 fdiv2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cload2 load2 0 3f
croute2 fdiv2 0 10f
* ctrl's fdiv domain on fdiv3: 35 kit flop clock pins (1.79 fF each) and
* about 100 um of route
cpins_fdiv3 fdiv3 0 63f
cw_fdiv3 fdiv3 0 20f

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
end

echo "# stage current_a capacitance_f" > edge_points.txt
foreach path r q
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
