pump, bias and filter device noise at the lock voltage
.include header.spice
.include cells.spice
.include operating_point.spice

.csparam supply={vdd}

vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vpump_en pump_en 0 {vdd}

xbias vdd 0 bias_en ibias bias
cw_ibias ibias 0 20f
vibias ibias ibias_pump 0

* code 31 at trim 7 turns every IDAC unit on and gives the longest down pulse
vc0 c0 0 {vdd}
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vf0 f0 0 {vdd}
vf1 f1 0 {vdd}
vf2 f2 0 {vdd}
vf3 f3 0 {vdd}
vf4 f4 0 {vdd}
vf5 f5 0 {vdd}
vf6 f6 0 {vdd}
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 0

* detector outputs, set for each pump state from the control block
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

xpump vdd 0 ibias_pump up upb dn dnb up upb dn dnb c0 c1 c2 f0 f1 f2 f3 f4 f5 f6
+ t0 t1 t2 t3 pump_en vctrl up1_state dn1_state up2_state dn2_state pump

* the filter node is held at the lock voltage, and the pump's noise current
* into it is read through hpump
vhold vctrl 0 dc {vlock} ac 1
hpump pump_sense 0 vhold 1

* filter alone with the preset off, its node fed through a noiseless resistor
xfilter vdd 0 filter_node preset presetb filter
vpreset preset 0 0
vpresetb presetb 0 {vdd}
vfeed feed 0 dc {vlock} ac 1
rfeed feed filter_node 1t noisy=0

.options sparse

.control
set sqrnoise
set filetype=ascii
let high = supply

* states 0 to 2: pumps idle, up and down both on (the reset pulse), down alone
let up_levels = vector(3) * 0
let up_levels[1] = high
let down_levels = vector(3) * 0
let down_levels[1] = high
let down_levels[2] = high
echo "# state current_a ibias_a" > pump_currents.txt
foreach state 0 1 2
  let level = up_levels[$state]
  alter vup dc = $&level
  let level = high - up_levels[$state]
  alter vupb dc = $&level
  let level = down_levels[$state]
  alter vdn dc = $&level
  let level = high - down_levels[$state]
  alter vdnb dc = $&level
  op
  let current = i(vhold)
  let bias = i(vibias)
  echo "$state $&current $&bias" >> pump_currents.txt
  noise v(pump_sense) vhold dec 4 1k 100meg 1
  setplot noise1
  write pump_noise_{$state}.raw
  destroy all
end

noise v(filter_node) vfeed dec 4 1k 100meg 1
setplot noise1
write filter_noise.raw
.endc
.end
