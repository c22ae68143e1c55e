divider testbench, every start state and the fastest clock
.include header.spice
.include cells.spice

.param start0=1 start1=1 start2=1 start3=1 start4=0
.csparam supply={vdd}

vdd vdd 0 {vdd}
vdrive vlogic 0 {vdd}

* clock through the ring's level restore and clk_div stage, rising near 0.25 ns
vclk source 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
xrestore source 0 0 vlogic vlogic restored sky130_fd_sc_hd__inv_1
xclkp clk_in restored vlogic vlogic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclkn clk_in restored 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_clk clk_in 0 20f

xdiv vdd 0 clk_in out divider

* retimer data input, the first flop's transmission gate into its master node
xgaten out 0 master 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgatep out vlogic master vlogic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cmaster master 0 3f
cw_out out 0 10f

* start state
* half is started low so that ck is low and every slave latch holds its preset q.
.ic v(xdiv.q0)={start0*vdd} v(xdiv.q1)={start1*vdd} v(xdiv.q2)={start2*vdd}
+ v(xdiv.q3)={start3*vdd} v(xdiv.q4)={start4*vdd} v(xdiv.half)=0

* state forcing
* From 1.5 ns on, every ck period of 2 ns is a slot that forces the next of
* the 32 states while ck is low, releases it, and lets one ck edge move the
* state. Slot i forces state i with q0 as its highest bit, 0.1 to 0.6 ns into
* the slot. Each slave latch's inner node s, which only its keeper holds
* while ck is low, is pulled to the inverse of its bit by a stacked pair.
vstate0 state0 0 pulse({vdd} 0 1.55n 20p 20p {32n-20p} 64n)
vstate1 state1 0 pulse({vdd} 0 1.55n 20p 20p {16n-20p} 32n)
vstate2 state2 0 pulse({vdd} 0 1.55n 20p 20p {8n-20p} 16n)
vstate3 state3 0 pulse({vdd} 0 1.55n 20p 20p {4n-20p} 8n)
vstate4 state4 0 pulse({vdd} 0 1.55n 20p 20p {2n-20p} 4n)
vwindow window 0 pulse(0 {vdd} 1.6n 20p 20p 0.48n 2n)
vrelease release 0 pulse({vdd} 0 1.6n 20p 20p 0.48n 2n)
xforce0n xdiv.xf0.s window down0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xforce0m down0 state0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xforce0p xdiv.xf0.s release up0 vlogic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xforce0q up0 state0 vlogic vlogic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xforce1n xdiv.xf1.s window down1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xforce1m down1 state1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xforce1p xdiv.xf1.s release up1 vlogic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xforce1q up1 state1 vlogic vlogic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xforce2n xdiv.xf2.s window down2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xforce2m down2 state2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xforce2p xdiv.xf2.s release up2 vlogic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xforce2q up2 state2 vlogic vlogic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xforce3n xdiv.xf3.s window down3 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xforce3m down3 state3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xforce3p xdiv.xf3.s release up3 vlogic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xforce3q up3 state3 vlogic vlogic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xforce4n xdiv.xf4.s window down4 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xforce4m down4 state4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xforce4p xdiv.xf4.s release up4 vlogic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xforce4q up4 state4 vlogic vlogic sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.options method=trap

.control
set wr_singlescale
set wr_vecnames
let threshold = supply/2

tran 2p 65.5n 0 20p

* Each line holds the state forced in a slot, the q levels just before its
* ck edge and the q levels after it.
echo state q0 q1 q2 q3 q4 next0 next1 next2 next3 next4 > divider_states.txt
let slot = 0
while slot < 32
  let forced = 1.5n + 2n*slot + 0.75n
  let moved = forced + 1.05n
  meas tran a0 find v(xdiv.q0) at=$&forced
  meas tran a1 find v(xdiv.q1) at=$&forced
  meas tran a2 find v(xdiv.q2) at=$&forced
  meas tran a3 find v(xdiv.q3) at=$&forced
  meas tran a4 find v(xdiv.q4) at=$&forced
  meas tran b0 find v(xdiv.q0) at=$&moved
  meas tran b1 find v(xdiv.q1) at=$&moved
  meas tran b2 find v(xdiv.q2) at=$&moved
  meas tran b3 find v(xdiv.q3) at=$&moved
  meas tran b4 find v(xdiv.q4) at=$&moved
  echo $&slot $&a0 $&a1 $&a2 $&a3 $&a4 $&b0 $&b1 $&b2 $&b3 $&b4 >> divider_states.txt
  let slot = slot + 1
end
wrdata divider_states.dat v(clk_in) v(xdiv.ck) v(xdiv.q0) v(xdiv.q1) v(xdiv.q2) v(xdiv.q3) v(xdiv.q4)
destroy all

* fastest clock that still divides by 20
* The search starts one ck edge before q4 rises, so that two out edges fit in
* 25 clk periods. The forcing pairs stay off, but their drains still load
* every s node, so the figure errs low.
alter @vwindow[pulse] = [ 0 $&supply 1 20p 20p 0.48n 2n ]
alter @vrelease[pulse] = [ $&supply 0 1 20p 20p 0.48n 2n ]
let low = 0
let high_frequency = 6e9
let frequency = 2.5e9
repeat 3
  let clock = 1/frequency
  let delay = clock/5
  let edge = clock/20
  let width = 0.45*clock
  alter @vclk[pulse] = [ 0 $&supply $&delay $&edge $&edge $&width $&clock ]
  let step = clock/40
  let stop = clock*25
  tran $&step $&stop
  let high = v(out) gt threshold
  let points = length(high)
  let rising = high[1,points-1]*(1 - high[0,points-2])
  let edges = mean(rising)*length(rising)
  let good = 0
  if edges > 1.5
    meas tran first_period trig v(out) val=$&threshold rise=1 targ v(out) val=$&threshold rise=2
    if abs(first_period/clock - 20) < 0.5
      let good = 1
    end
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
