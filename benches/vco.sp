vco tuning curves for every band at the corner temperature
.include header.spice
.include cells.spice

.csparam supply={vdd}
.csparam vtop={vdd-0.45}

* loads sit on their own supply so the power figure covers the vco alone
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vctrl vctrl 0 0.9
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
ven osc_en 0 {vdd}

xvco vdd 0 vctrl b0 b1 b2 b3 osc_en clk_out clk_div vco

* output buffer input stage
xbufn buf_in clk_out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbufp buf_in clk_out vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* divider and retimer clock inputs
* four inverters stand in for the tspc clock gate and the three flop clocks, about 20 fF
xclkn1 clk_load1 clk_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp1 clk_load1 clk_div vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn2 clk_load2 clk_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp2 clk_load2 clk_div vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn3 clk_load3 clk_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp3 clk_load3 clk_div vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkn4 clk_load4 clk_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp4 clk_load4 clk_div vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring kick
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0

.options method=trap

.control
let levels = vector(7)
let levels[0] = 0.5
let levels[1] = 0.65
let levels[2] = 0.8
let levels[3] = 0.9
let levels[4] = 1.0
let levels[5] = 1.15
let levels[6] = vtop

* each window is sized from the previous point, which is always slower because
* frequency rises with vctrl, and a band starts from 85% of the band before it
let half = supply / 2
set first_guess = 0.6e9

foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let code = $band
  let level0 = (code % 2) * supply
  let level1 = (floor(code / 2) % 2) * supply
  let level2 = (floor(code / 4) % 2) * supply
  let level3 = (floor(code / 8) % 2) * supply
  alter vb0 dc=$&level0
  alter vb1 dc=$&level1
  alter vb2 dc=$&level2
  alter vb3 dc=$&level3
  set guess = $first_guess

  foreach index 0 1 2 3 4 5 6
    let position = $index
    let vc = levels[position]
    alter vctrl dc=$&vc
    let settle = 3 / $guess
    let stop = settle + 9.5 / $guess
    let step = 1 / (80 * $guess)

    * the first run has only a rough guess, so it takes a fixed fine step
    if code = 0 & position = 0
      let step = 4e-12
    end

    tran $&step $&stop $&settle $&step
    meas tran span trig v(clk_div) val=$&half rise=1 targ v(clk_div) val=$&half rise=9
    let freq = 8 / span
    echo "f_b{$band}_v{$index} = $&freq"
    wrdata vco_b{$band}_v{$index}.dat v(clk_div)
    if code = 0 & position = 0
      echo "$band $index $&vc" > vco_points.txt
    else
      echo "$band $index $&vc" >> vco_points.txt
    end

    if code = 6 & position = 3
      meas tran drain avg i(vsup)
      let power = -drain * supply * 1000
      echo "vco_power_mw = $&power"
    end

    if position = 0
      let next = 0.85 * freq
      set first_guess = $&next
    end
    set guess = $&freq
    destroy all
  end
end
.endc
.end
