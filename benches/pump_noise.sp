pump, bias and filter device noise at the lock point
.include header.spice
.include cells.spice
.include operating_point.spice

.csparam supply={vdd}
.csparam reference_period={reference_period}
.csparam lock_stop={lock_stop}
.csparam lock_lead={lock_lead}
.csparam fdiv1_at={fdiv1_at}
.csparam fdiv2_at={fdiv2_at}
.param reference_period=20n first_edge=10n lock_stop={first_edge+2.5*reference_period}
.param fdiv1_at={first_edge-lock_lead} fdiv2_at={first_edge-lock_lead+1n}

vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vpump_en pump_en 0 {vdd}

xbias vdd 0 bias_en ibias bias
cw_ibias ibias 0 20f
vibias ibias ibias_pump 0
.nodeset v(xbias.vn)=0.55

* lock code and trim as thermometer and binary lines
.param coarse={floor(lock_code/8)} fine={lock_code-8*floor(lock_code/8)}
vc0 c0 0 {vdd*min(coarse,1)}
vc1 c1 0 {vdd*min(max(coarse-1,0),1)}
vc2 c2 0 {vdd*max(coarse-2,0)}
vf0 f0 0 {vdd*min(fine,1)}
vf1 f1 0 {vdd*min(max(fine-1,0),1)}
vf2 f2 0 {vdd*min(max(fine-2,0),1)}
vf3 f3 0 {vdd*min(max(fine-3,0),1)}
vf4 f4 0 {vdd*min(max(fine-4,0),1)}
vf5 f5 0 {vdd*min(max(fine-5,0),1)}
vf6 f6 0 {vdd*max(fine-6,0)}
vt0 t0 0 {vdd*(lock_trim-2*floor(lock_trim/2))}
vt1 t1 0 {vdd*(floor(lock_trim/2)-2*floor(lock_trim/4))}
vt2 t2 0 {vdd*(floor(lock_trim/4)-2*floor(lock_trim/8))}
vt3 t3 0 {vdd*floor(lock_trim/8)}

* reference and divider edges through kit inverters, fdiv1 at the locked
* lead and fdiv2 one clock period after it, both set at the detector inputs
vref_src ref_src 0 pulse({vdd} 0 {first_edge} 50p 50p 10n {reference_period})
vdiv1_src fdiv1_src 0 pulse({vdd} 0 {fdiv1_at} 50p 50p 10n {reference_period})
vdiv2_src fdiv2_src 0 pulse({vdd} 0 {fdiv2_at} 50p 50p 10n {reference_period})
xrefdrive ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
xdiv1drive fdiv1_src 0 0 vdd vdd fdiv1 sky130_fd_sc_hd__inv_2
xdiv2drive fdiv2_src 0 0 vdd vdd fdiv2 sky130_fd_sc_hd__inv_2
cw_ref ref 0 20f
cw_fdiv1 fdiv1 0 10f
cw_fdiv2 fdiv2 0 10f

* both detectors start from reset
ven pfd_en 0 pwl(0 0 2n 0 2.05n {vdd})
xpfd1 vdd 0 ref fdiv1 pfd_en up1 up1b dn1 dn1b pfd
xpfd2 vdd 0 ref fdiv2 pfd_en up2 up2b dn2 dn2b pfd
cw_up1 up1 0 5f
cw_up1b up1b 0 5f
cw_dn1 dn1 0 5f
cw_dn1b dn1b 0 5f
cw_up2 up2 0 5f
cw_up2b up2b 0 5f
cw_dn2 dn2 0 5f
cw_dn2b dn2b 0 5f

* Each detector line can be forced for .noise. The forcing resistors stay
* open in the transient and drop to 1 mohm for each state's bias point.
vfup1 fup1 0 0
vfup1b fup1b 0 0
vfdn1 fdn1 0 0
vfdn1b fdn1b 0 0
vfup2 fup2 0 0
vfup2b fup2b 0 0
vfdn2 fdn2 0 0
vfdn2b fdn2b 0 0
rfup1 up1 fup1 1t noisy=0
rfup1b up1b fup1b 1t noisy=0
rfdn1 dn1 fdn1 1t noisy=0
rfdn1b dn1b fdn1b 1t noisy=0
rfup2 up2 fup2 1t noisy=0
rfup2b up2b fup2b 1t noisy=0
rfdn2 dn2 fdn2 1t noisy=0
rfdn2b dn2b fdn2b 1t noisy=0

xpump vdd 0 ibias_pump up1 up1b dn1 dn1b up2 up2b dn2 dn2b c0 c1 c2 f0 f1 f2 f3 f4 f5 f6
+ t0 t1 t2 t3 pump_en vctrl up1_state dn1_state up2_state dn2_state pump
cstate_up1 up1_state 0 22f
cstate_dn1 dn1_state 0 22f
cstate_up2 up2_state 0 22f
cstate_dn2 dn2_state 0 22f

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

.options method=trap reltol=1e-4 sparse

.control
set sqrnoise
set filetype=ascii
set wr_singlescale
set wr_vecnames
set numdgt=12
let high = supply

* The reference drives both detectors and reaches them about 60 ps later
* than the divider edges. The divider edges are moved by what the first
* period shows, so that the leads hold at the detector inputs.
let half = supply / 2
tran 5p 12n 0 20p
meas tran reference_edge when v(ref)=$&half rise=1
meas tran fdiv1_edge when v(fdiv1)=$&half rise=1
meas tran fdiv2_edge when v(fdiv2)=$&half rise=1
let moved = fdiv1_at + (reference_edge - fdiv1_edge) - lock_lead
alterparam fdiv1_at = $&moved
let moved = fdiv2_at - (fdiv2_edge - reference_edge) + (1n - lock_lead)
alterparam fdiv2_at = $&moved
reset
destroy all

* detector lines over the locked periods
tran 5p $&lock_stop 0 20p
meas tran reference_edge when v(ref)=$&half rise=3
meas tran fdiv1_edge when v(fdiv1)=$&half rise=3
meas tran fdiv2_edge when v(fdiv2)=$&half rise=3
let lead = reference_edge - fdiv1_edge
let lag = fdiv2_edge - reference_edge
echo "lock_lead_applied = $&lead"
echo "lock_lag_applied = $&lag"
wrdata pump_lock.dat v(up1) v(dn1) v(up2) v(dn2) i(vhold)
echo "lock_period = $&reference_period"
destroy all

* Each state is a level of up1, dn1, up2 and dn2 (bits 0 to 3 of its index),
* forced with the complement lines. All 16 are run, the transient says which
* of them occur and for how long.
foreach line up1 up1b dn1 dn1b up2 up2b dn2 dn2b
  alter rf{$line} = 1e-3
end
echo "# state current_a ibias_a" > pump_currents.txt
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bits = $state
  foreach line up1 dn1 up2 dn2
    let level = (bits % 2) * high
    let bits = floor(bits / 2)
    alter vf{$line} dc = $&level
    let level = high - level
    alter vf{$line}b dc = $&level
  end
  op
  let current = i(vhold)
  let bias = i(vibias)
  echo "$state $&current $&bias" >> pump_currents.txt
  destroy all
  noise v(pump_sense) vhold dec 4 1k 10g 1
  setplot noise1
  write pump_noise_{$state}.raw
  destroy all
end

noise v(filter_node) vfeed dec 4 1k 100meg 1
setplot noise1
write filter_noise.raw
.endc
.end
