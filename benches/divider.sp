divider testbench
.include header.spice
.include cells.spice

.param period=1n
.param start0=0 start1=0 start2=0 start3=0 start4=0

vdd vdd 0 {vdd}
vdrive supply 0 {vdd}

* clock through a kit inverter
vclk source 0 pulse({vdd} 0 {period/5} {period/20} {period/20} {period*0.45} {period})
xdrive source 0 0 supply supply clk_in sky130_fd_sc_hd__inv_4

xdiv vdd 0 clk_in out divider

* retimer d pin stand-in, about 3 fF of flop input gates
xload1 0 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 vdd out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start state
* half is started low so that ck is low and every slave latch holds its preset q.
.ic v(xdiv.q0)={start0*vdd} v(xdiv.q1)={start1*vdd} v(xdiv.q2)={start2*vdd}
+ v(xdiv.q3)={start3*vdd} v(xdiv.q4)={start4*vdd} v(xdiv.half)=0

.options method=trap

.control
set wr_singlescale
set wr_vecnames

* vectors kept across runs
setplot const
let threshold = 0.9
let vsupply = 1.8
let clock_reference = 1n
let divider_bad_states = 0
let ratio = 0
let good = 0
let trial = 0
let low = 1e9
let high_frequency = 6e9
let frequency = 2.5e9
let clock = 1/frequency
let step = clock/50
let stop = clock*45
let divider_ratio_2g5 = 0

* ratio, delay and power at 1 GHz
tran 5p 31n
let vsupply = v(vdd)[0]
let threshold = vsupply/2
meas tran clk_span trig v(clk_in) val=$&threshold rise=4 targ v(clk_in) val=$&threshold rise=24
let clk_period = clk_span/20
meas tran out_period trig v(out) val=$&threshold rise=1 targ v(out) val=$&threshold rise=2
let clock_reference = clk_period
let divider_ratio = out_period/clk_period
print divider_ratio
meas tran first_clk when v(clk_in)=$&threshold rise=1
meas tran first_out when v(out)=$&threshold rise=1
let cycles = floor((first_out - first_clk)/clk_period)
let divider_delay_ps = (first_out - first_clk - cycles*clk_period)*1e12
print divider_delay_ps
meas tran supply_current avg i(vdd) from=10n to=30n
let divider_power_uw = -supply_current*vsupply*1e6
print divider_power_uw
wrdata divider_1g.dat v(out) v(clk_in)
destroy all

* every start state of the divide-by-10
echo q0q1q2q3q4 > divider_states.txt
foreach s0 0 1
  foreach s1 0 1
    foreach s2 0 1
      foreach s3 0 1
        foreach s4 0 1
          alterparam start0=$s0
          alterparam start1=$s1
          alterparam start2=$s2
          alterparam start3=$s3
          alterparam start4=$s4
          reset
          tran 20p 52n
          wrdata divider_s{$s0}{$s1}{$s2}{$s3}{$s4}.dat v(out) v(clk_in)
          echo {$s0}{$s1}{$s2}{$s3}{$s4} >> divider_states.txt

          * settled period from the first two like edges after 20 ns
          * Edges are counted first and meas runs only when two exist, because a failed meas stops the flow.
          let high = v(out) gt threshold
          let points = length(high)
          let late = time gt 20n
          let rising = high[1,points-1]*(1 - high[0,points-2])*late[1,points-1]
          let falling = high[0,points-2]*(1 - high[1,points-1])*late[1,points-1]
          let rises = mean(rising)*length(rising)
          let falls = mean(falling)*length(falling)
          let ratio = 0
          if rises > 1.5
            meas tran settled_period trig v(out) val=$&threshold td=20n rise=1 targ v(out) val=$&threshold td=20n rise=2
            let ratio = settled_period/clock_reference
          else
            if falls > 1.5
              meas tran settled_period trig v(out) val=$&threshold td=20n fall=1 targ v(out) val=$&threshold td=20n fall=2
              let ratio = settled_period/clock_reference
            end
          end
          if abs(ratio - 20) > 0.5
            let divider_bad_states = divider_bad_states + 1
            echo state {$s0}{$s1}{$s2}{$s3}{$s4} settles to ratio $&ratio
          end
          destroy all
        end
      end
    end
  end
end
print divider_bad_states

* fastest clock that still divides by 20
* The search starts one ck edge before q4 rises, so that three out edges fit in 45 clk periods.
alterparam start0=1
alterparam start1=1
alterparam start2=1
alterparam start3=1
alterparam start4=0
repeat 5
  let trial = trial + 1
  let clock = 1/frequency
  alterparam period=$&clock
  reset
  let step = clock/50
  let stop = clock*45
  tran $&step $&stop
  let high = v(out) gt threshold
  let points = length(high)
  let rising = high[1,points-1]*(1 - high[0,points-2])
  let edges = mean(rising)*length(rising)
  let good = 0
  if edges > 2.5
    meas tran first_period trig v(out) val=$&threshold rise=1 targ v(out) val=$&threshold rise=2
    meas tran second_period trig v(out) val=$&threshold rise=2 targ v(out) val=$&threshold rise=3
    if abs(first_period/clock - 20) < 0.5
      if abs(second_period/clock - 20) < 0.5
        let good = 1
      end
    end
  end
  if trial = 1
    if good = 1
      let divider_ratio_2g5 = second_period/clock
    end
    print divider_ratio_2g5
    wrdata divider_2g5.dat v(out) v(clk_in)
  end
  echo clock $&frequency Hz divides $&good
  if good = 1
    let low = frequency
  else
    let high_frequency = frequency
  end
  destroy all
  let frequency = (low + high_frequency)/2
end
let divider_fmax_ghz = low/1e9
print divider_fmax_ghz
.endc

.end
