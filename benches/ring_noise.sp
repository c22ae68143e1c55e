ring device noise at bias points of the cycle
.include header.spice
.include cells.spice
.include operating_point.spice
.include ring_points.spice

vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vctrl vctrl 0 dc {vlock} ac 1
vb0 b0 0 {band0}
vb1 b1 0 {band1}
vb2 b2 0 {band2}
vb3 b3 0 {band3}
ven osc_en 0 {vdd}

xvco vdd 0 vctrl b0 b1 b2 b3 osc_en clk_out clk_div vco

* next stages, their input stages only as in the kick run
xbufn buf_in clk_out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp buf_in clk_out vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn1 clk_load1 clk_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp1 clk_load1 clk_div vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn2 clk_load2 clk_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp2 clk_load2 clk_div vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn3 clk_load3 clk_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp3 clk_load3 clk_div vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn4 clk_load4 clk_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp4 clk_load4 clk_div vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_clk_div clk_div 0 15f
cw_clk_out clk_out 0 10f

* Stage nodes and bias lines are held at their voltages at one phase of the
* free-running cycle. The noise current into each is read as a voltage
* through its hsense. The bias lines are held so that the control devices'
* noise and the tuning gain are taken where they act, and not through the
* tails, which a held stage node would let settle.
vhold1 xvco.ring1 0 0
vhold2 xvco.ring2 0 0
vhold3 xvco.ring3 0 0
vhold4 xvco.pbias 0 0
vhold5 xvco.nbias 0 0
hsense1 sense1 0 vhold1 1
hsense2 sense2 0 vhold2 1
hsense3 sense3 0 vhold3 1
hsense4 sense4 0 vhold4 1
hsense5 sense5 0 vhold5 1

* KLU returns wrong noise, so the sparse solver is kept
.options sparse

.control
set sqrnoise
set filetype=ascii

* signed current gain from vctrl into each held node, at the finer points
echo "# point gain1_a_per_v gain2_a_per_v gain3_a_per_v gain4_a_per_v gain5_a_per_v" > ring_gains.txt
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let level = gain1_{$index}
  alter vhold1 dc = $&level
  let level = gain2_{$index}
  alter vhold2 dc = $&level
  let level = gain3_{$index}
  alter vhold3 dc = $&level
  let level = gain4_{$index}
  alter vhold4 dc = $&level
  let level = gain5_{$index}
  alter vhold5 dc = $&level
  ac lin 1 1k 1k
  let gain1 = real(v(sense1))
  let gain2 = real(v(sense2))
  let gain3 = real(v(sense3))
  let gain4 = real(v(sense4))
  let gain5 = real(v(sense5))
  echo "$index $&gain1 $&gain2 $&gain3 $&gain4 $&gain5" >> ring_gains.txt
  destroy all
end

echo "# point ring1_a ring2_a ring3_a pbias_a nbias_a" > ring_currents.txt
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = hold1_{$index}
  alter vhold1 dc = $&level
  let level = hold2_{$index}
  alter vhold2 dc = $&level
  let level = hold3_{$index}
  alter vhold3 dc = $&level
  let level = hold4_{$index}
  alter vhold4 dc = $&level
  let level = hold5_{$index}
  alter vhold5 dc = $&level
  op
  let current1 = i(vhold1)
  let current2 = i(vhold2)
  let current3 = i(vhold3)
  let current4 = i(vhold4)
  let current5 = i(vhold5)
  echo "$index $&current1 $&current2 $&current3 $&current4 $&current5" >> ring_currents.txt
  destroy all
  foreach node 1 2 3 4 5
    noise v(sense{$node}) vctrl dec 4 1k 10g 1
    setplot noise1
    write ring_noise_{$node}_{$index}.raw
    destroy all
  end
end
.endc
.end
