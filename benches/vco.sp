ring oscillator tuning points from a plan of temperature, band and control voltage
.include header.spice
.include cells.spice
.include vco_plan.spice

.csparam supply={vdd}

* the next stages sit on their own supply so the power figure covers the ring alone
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
vctrl vctrl 0 0.9
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
ven osc_en 0 {vdd}

xvco vdd 0 vctrl b0 b1 b2 b3 osc_en clk_out clk_div vco

* next stages
xdivider vddl 0 clk_div div_out divider
xretimer vddl 0 clk_div div_out fdiv1 fdiv2 fdiv3 retimer
xbuffer vddl 0 clk_out out buffer
csampler out 0 200f

* wire loads as on the top level, with a detector input on each fdiv
cw_clk_div clk_div 0 15f
cw_clk_out clk_out 0 10f
cw_div_out div_out 0 10f
cw_fdiv1 fdiv1 0 12f
cw_fdiv2 fdiv2 0 12f
* ctrl's fdiv domain on fdiv3: 35 kit flop clock pins (1.79 fF each) and
* about 100 um of route
cpins_fdiv3 fdiv3 0 63f
cw_fdiv3 fdiv3 0 20f

* ring kick
.ic v(xvco.ring1)=0 v(xvco.ring2)={vdd} v(xvco.ring3)=0

.options method=trap

.control
let half = supply / 2
let index = 1
let last_temp = -999
let last_band = -1
let band_first = 0
let guess = 0

while index le $#plan_band
  set point = $&index
  let band = $plan_band[$point]
  let vc = $plan_vctrl[$point]
  let temperature = $plan_temp[$point]

  * a new temperature starts from the plan's guess, or from none with a fine
  * step that costs as much as ten points
  let fresh = 0
  if temperature ne last_temp
    set temp = $&temperature
    let fresh = 1
  end
  if band ne last_band
    let level0 = (band % 2) * supply
    let level1 = (floor(band / 2) % 2) * supply
    let level2 = (floor(band / 4) % 2) * supply
    let level3 = (floor(band / 8) % 2) * supply
    alter vb0 dc=$&level0
    alter vb1 dc=$&level1
    alter vb2 dc=$&level2
    alter vb3 dc=$&level3
    if fresh = 0
      let guess = 0.85 * band_first
    end
  end
  alter vctrl dc=$&vc

  * frequency rises with vctrl and falls with band, so each window sized from
  * the point before is long enough, and its step fine enough for 45 a cycle
  if fresh = 1 & plan_first_guess gt 0
    let settle = 3 / (0.8 * plan_first_guess)
    let stop = settle + 8 / (0.8 * plan_first_guess)
    let step = 1 / (65 * plan_first_guess)
    let pace = plan_first_guess
  end
  if fresh = 1 & plan_first_guess le 0
    let settle = 3 / 0.6e9
    let stop = settle + 6.5 / 0.6e9
    let step = 4e-12
    let pace = 0.6e9
  end
  if fresh = 0
    let settle = 2 / guess
    let stop = settle + 6 / guess
    let step = 1 / (55 * guess)
    let pace = guess
  end

  * A short window starts while the first periods after the kick still
  * differ by 0.5% and holds a few of the ring's alternating long and short
  * periods, so a gain taken from two such points can be 2% off. A steady
  * plan waits its own settle, spans its count of periods with two spare,
  * and keeps one step for every point.
  if plan_periods gt 0
    let settle = plan_settle
    let stop = settle + (plan_periods + 2) / pace
    let step = 1 / (plan_steps * plan_first_guess)
  end
  tran $&step $&stop $&settle $&step
  meas tran span trig v(clk_div) val=$&half rise=1 targ v(clk_div) val=$&half rise=6
  let freq = 5 / span
  echo "point_{$point} = $&freq"
  wrdata vco_p{$point}.dat v(clk_div)

  if index = plan_power_point
    meas tran drain avg i(vsup)
    let power = -drain * supply * 1000
    echo "vco_power_mw = $&power"
  end

  if band ne last_band
    let band_first = freq
  end
  let guess = freq
  let last_band = band
  let last_temp = temperature
  let index = index + 1
  destroy all
end
.endc
.end
