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

* each drawn line carries its wire, a gate of each of the four pump units
* (nand on the true line, nor on the complement, two units selected) and a
* state inverter or its dummy
.subckt nand_load vdd vss line
xn1 out1 line mid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 mid1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 out1 line vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58
xn2 out2 line mid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 mid2 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out2 line vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58
xn3 out3 line mid3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 mid3 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 out3 line vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58
xq3 out3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58
xn4 out4 line mid4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 mid4 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4 out4 line vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58
xq4 out4 vss vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=6.58 ps=6.58
cw line vss 30f
xsn state line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp state line vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends nand_load

.subckt nor_load vdd vss line
xp1 out1 line mid1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm1 mid1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn1 out1 line vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out2 line mid2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2 mid2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2 out2 line vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 out3 line mid3 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm3 mid3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3 out3 line vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 out3 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 out4 line mid4 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4 mid4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn4 out4 line vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 out4 vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw line vss 30f
xsn state line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp state line vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends nor_load

xload_up vdd vss up nand_load
xload_upb vdd vss upb nor_load
xload_dn vdd vss dn nand_load
xload_dnb vdd vss dnb nor_load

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
