pfd testbench
.include header.spice
.include cells.spice
.options method=trap

.param period=20n
.param first_edge=2.5n
.param lead=0
.param enable_time=8n

vdd vdd 0 {vdd}
vss vss 0 0

* ref and fdiv arrive from kit inverters, as from refbuf and retimer
vref ref_src 0 pulse({vdd} 0 {first_edge} 50p 50p {period/2-50p} {period})
vfdiv fdiv_src 0 pulse({vdd} 0 {first_edge-lead} 50p 50p {period/2-50p} {period})
ven en_src 0 pwl(0 {vdd} {enable_time} {vdd} {enable_time+50p} 0)
xrefdrive ref_src vss vss vdd vdd ref_in sky130_fd_sc_hd__inv_1
xfdivdrive fdiv_src vss vss vdd vdd fdiv_in sky130_fd_sc_hd__inv_1
xendrive en_src vss vss vdd vdd en sky130_fd_sc_hd__inv_1
cref ref_in 0 5f
cfdiv fdiv_in 0 5f

xpfd vdd vss ref_in fdiv_in en up upb dn dnb pfd

* each line loaded as at the pump
xload_up vdd vss up detector_true_load
xload_upb vdd vss upb detector_complement_load
xload_dn vdd vss dn detector_true_load
xload_dnb vdd vss dnb detector_complement_load

.tran 5p 27n 0 10p

.control
set wr_singlescale
set wr_vecnames
compose offsets values (-2n) (-1n) (-0.5n) (-0.2n) (-0.1n) 0 0.1n 0.2n 0.5n 1n 2n
let enabled_leak = 0
let index = 0
while index < length(offsets)
  let lead_now = offsets[index]
  alterparam lead = $&lead_now
  reset
  run

  meas tran supply find v(vdd) at=1n
  let half = supply/2

  * detector held off by en for the first edges
  meas tran up_held max v(up) from=0 to=7.5n
  meas tran dn_held max v(dn) from=0 to=7.5n
  let enabled_leak = max(enabled_leak, max(up_held, dn_held))

  * edges of the first enabled cycle
  meas tran ref_rise when v(ref_in)=$&half rise=1 from=19n
  meas tran fdiv_rise when v(fdiv_in)=$&half rise=1 from=19n
  meas tran up_rise when v(up)=$&half rise=1 from=19n
  meas tran up_fall when v(up)=$&half fall=1 from=19n
  meas tran upb_fall when v(upb)=$&half fall=1 from=19n
  meas tran upb_rise when v(upb)=$&half rise=1 from=19n
  meas tran dn_rise when v(dn)=$&half rise=1 from=19n
  meas tran dn_fall when v(dn)=$&half fall=1 from=19n
  meas tran dnb_fall when v(dnb)=$&half fall=1 from=19n
  meas tran dnb_rise when v(dnb)=$&half rise=1 from=19n

  let net_ps = 1e12*((up_fall - up_rise) - (dn_fall - dn_rise))
  let residual_ps = net_ps + 1e12*(ref_rise - fdiv_rise)
  echo "pfd_net_ps_o$&index = $&net_ps"
  echo "pfd_residual_ps_o$&index = $&residual_ps"
  if lead_now = 0
    let reset_ps = 1e12*(min(up_fall, dn_fall) - max(up_rise, dn_rise))
    let skew_ps = 1e12*((dn_rise - fdiv_rise) - (up_rise - ref_rise))
    let delay_ps = 1e12*(up_rise - ref_rise)
    let cross_ps = 1e12*max(max(abs(upb_fall - up_rise), abs(upb_rise - up_fall)), max(abs(dnb_fall - dn_rise), abs(dnb_rise - dn_fall)))
    echo "pfd_reset_ps = $&reset_ps"
    echo "pfd_skew_ps = $&skew_ps"
    echo "pfd_delay_ps = $&delay_ps"
    echo "pfd_cross_ps = $&cross_ps"
  end

  wrdata pfd_o{$&index}.dat v(ref_in) v(fdiv_in) v(up) v(upb) v(dn) v(dnb)
  if index = 0
    echo "$&index $&lead_now" > pfd_points.txt
  else
    echo "$&index $&lead_now" >> pfd_points.txt
  end
  destroy
  let index = index + 1
end

let leak_mv = 1e3*enabled_leak
echo "pfd_en_low_mv = $&leak_mv"
.endc
.end
