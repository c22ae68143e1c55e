Crossings of the ranges
=======================

The sign-off corners pair slow transistors with the low supply, the hot end
and high resistors and capacitors (slow), and fast transistors with the high
supply, the cold end and low resistors and capacitors (fast). The
specification's ranges of -40 to 125 C and 1.71 to 1.89 V, with the PDK's
process and passive spreads, allow other pairings. Four of them are run once,
outside CI, each with the shortest bench of every block. The pump is
simulated from its extraction (capacitance only) and every other block from
its schematic with junction areas and estimated wire loads, with the same
cells and finger merge as the blocks bench.

The figures below are from the runs of commit 5083f5d, made with the former
detectors of kit flip-flops, fdiv1 clocking the logic and the pump runs held
at VDD/2. The crossing script now holds every pump run at the lock voltage
of its own ring run, and the crossings have not been run again with the
matched detectors, fdiv3 and the state taps. Only the row dnl_slow_cold is
judged in CI on the present design.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.71
     - -40
     - high
   * - fast_hot
     - ff
     - 1.71
     - 125
     - low
   * - slow_low_passives
     - ss
     - 1.71
     - 125
     - low
   * - fast_high_passives
     - ff
     - 1.89
     - -40
     - high

The two passive crossings keep the supply and temperature of the slow and
fast corners. Each then differs from the sign-off corner of its transistors
in the resistors and capacitors alone, so a figure that moves can be put
down to the passives.

Running
-------

The four crossings run with::

    make crossings

The target draws and extracts the pump first (``make extract``) and writes
one run folder per crossing, build/crossings/NAME. One crossing, or any
other row of the corner table in benches/corners.tcl (typical, slow and fast
included), runs with::

    tclsh benches/crossings.tcl NAME ?FOLDER? ?-blocks ring,pump?

where ``-blocks`` names some of bias, pfd, ring, filter, divider, clock and
pump. The ring also runs when clock or pump is named, because both start
from its lock point. A crossing takes 2.5 to 4 minutes with at most three
ngspice runs at once, each on one thread. The script prints every figure as
``name = value`` and then a table of the figures with the rows of the
specification that each bears on and the limit to read it against. It exits
non-zero and names the part when a simulation or a measurement fails. A
figure outside its limit does not change the exit status.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Part
     - Bench
     - Figures
     - Netlist
   * - ring
     - every band at 0.5 V, VDD/2 and VDD − 0.45 V, then two points near
       1.0 GHz in the band that the search rule picks
     - band range and overlap, lock band, its reach past 1.0 GHz inside
       the control window, control voltage and K_VCO
     - schematic
   * - bias
     - bias deck, diode loads
     - current, current at -40 and 125 C at the crossing's process and
       supply, start-up from a 1 us supply ramp
     - schematic
   * - pfd
     - detector deck, kit inverters as drivers and loads
     - reset pulse, up to dn skew, delay
     - schematic
   * - filter
     - admittance at 1 kHz and 1 GHz with the ring's input as load, preset
     - R2, C1, C2
     - schematic
   * - divider
     - each of the 32 start states forced in turn, fastest clock
     - states that fail to join the count, steps to join it, highest clock
       that divides by 20
     - schematic
   * - clock path
     - the ring tuned to 1.0 GHz in its lock band, driving the buffer into
       200 fF and the divider and retimer; the retimer's setup and hold by
       search; the reference buffer
     - buffer edges, fdiv spacing, setup, hold, capture margin at the
       crossing's temperature
     - schematic
   * - pump
     - short pump run, pump fed by the bias cell, vctrl held at the ring's
       lock point, trim 7, codes in the order of the pump bench's first pass
     - pump gain, offsets of the segment ends, the trim that they pick and
       the DNL they predict
     - extracted pump, the rest schematic
   * - model
     - the linear loop and the spur with the pump gain, K_VCO and filter of
       the same run
     - bandwidth, phase margin, spur
     - model

Two figures are read more narrowly than their rows. The capture margin is
taken at the crossing's own temperature, while the capture_margin row takes
the worst of the corner and both temperature ends. The DNL is predicted from
the eight segment ends after the trim pick, while the dnl row measures all
32 steps. The short run holds vctrl at the lock point and the pump bench at
VDD/2. The prediction reads high at fast (0.536 LSB, where the whole pump
bench of signoff/pump.toml measured 0.360) and at fast_high_passives (0.485,
where the pump bench measured 0.444), and low at slow_cold (0.253 against
0.305).

Results
-------

Every figure below comes from one run of ``tclsh benches/crossings.tcl
NAME``, in build/crossings/NAME for a crossing. The typical, slow and fast
columns are the same bench at the sign-off corners and serve as the
reference. The pump's rows (pump gain, trim, DNL, and the bandwidth, phase
margin and spur that follow from the gain) come from a second run of every
column with the drawing of the pump at the time, 207.4 by 323.0 um, since redrawn; the other
rows did not change between the two runs. Ring, bias, detector, filter,
divider and clock-path figures are from the schematics. Pump figures are from the extracted pump with the bias
cell, detectors, reference buffer and retimer as schematics. Bandwidth,
phase margin and spur are from the model with the parameters of the same
run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row, limit
     - typical
     - slow
     - fast
     - slow_cold
     - fast_hot
     - slow_low_passives
     - fast_high_passives
   * - Lowest frequency of the band set (GHz)
     - range_low, at most 0.9
     - 0.572
     - 0.391
     - 0.874
     - 0.400
     - 0.710
     - 0.589
     - 0.556
   * - Highest frequency of the band set (GHz)
     - range_high, at least 1.1
     - 1.592
     - 1.212
     - 2.242
     - 1.193
     - 1.745
     - 1.384
     - 1.934
   * - Least overlap of adjacent bands (%)
     - band_overlap, at least 0.1
     - 38.2
     - 36.1
     - 40.8
     - 30.6
     - 39.7
     - 39.1
     - 35.0
   * - Reach of the searched band past 1.0 GHz (%)
     - range_low and range_high, at least 0
     - 19.0
     - 15.9
     - 12.6
     - 14.3
     - 20.3
     - 18.0
     - 17.7
   * - Lock band
     -
     - 6
     - 0
     - 15
     - 0
     - 11
     - 4
     - 7
   * - Control voltage at 1.0 GHz (V)
     - ramp_headroom, 0.5 to VDD − 0.45
     - 0.906
     - 0.829
     - 0.769
     - 0.860
     - 0.862
     - 0.847
     - 0.898
   * - K_VCO at lock (MHz/V)
     - bandwidth
     - 519
     - 528
     - 539
     - 492
     - 576
     - 539
     - 497
   * - Bias current (uA)
     - bandwidth
     - 9.92
     - 9.32
     - 10.87
     - 8.76
     - 11.58
     - 12.67
     - 8.01
   * - Bias start-up, 1 us ramp (ns)
     - lock
     - 1046
     - 1120
     - 1020
     - 1318
     - 1064
     - 1140
     - 1014
   * - Detector reset pulse (ps)
     - dnl, spur
     - 331
     - 447
     - 256
     - 460
     - 301
     - 447
     - 256
   * - R2 (kohm)
     - bandwidth, phase_margin
     - 3.66
     - 4.34
     - 3.06
     - 4.02
     - 3.30
     - 3.27
     - 4.07
   * - C2 (pF)
     - bandwidth, phase_margin
     - 167.3
     - 187.7
     - 148.0
     - 187.7
     - 148.0
     - 148.0
     - 187.7
   * - Divider start states that fail to join the count
     - count, 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Highest clock divided by 20 (GHz)
     - count, at least the highest band frequency
     - 3.375
     - 2.5
     - 3.375
     - 2.5
     - 3.375
     - 2.5
     - 3.375
   * - Buffer rise into 200 fF (ps)
     - jitter
     - 56.4
     - 67.5
     - 46.7
     - 69.8
     - 58.9
     - 67.5
     - 46.6
   * - fdiv2 after fdiv1, less the clock period (ps)
     - dnl
     - 1.5
     - 0.9
     - 1.4
     - 2.2
     - 1.0
     - 1.0
     - 1.6
   * - Capture margin at the run's temperature (ps)
     - capture_margin, at least 150
     - 439
     - 315
     - 356
     - 291
     - 418
     - 310
     - 356
   * - Pump gain (uA)
     - bandwidth
     - 103.7
     - 92.6
     - 117.1
     - 85.8
     - 129.3
     - 125.4
     - 86.2
   * - Trim picked from the segment ends
     - dnl
     - 9
     - 9
     - 9
     - 9
     - 8
     - 8
     - 9
   * - Predicted DNL after the trim (LSB)
     - dnl, under 0.5
     - 0.226
     - 0.334
     - 0.536
     - 0.253
     - 0.339
     - 0.201
     - 0.485
   * - Unity-gain frequency (MHz)
     - bandwidth, 1 to 2.5
     - 1.527
     - 1.618
     - 1.527
     - 1.313
     - 1.909
     - 1.725
     - 1.348
   * - Phase margin (deg)
     - phase_margin, at least 55
     - 65.9
     - 64.9
     - 64.9
     - 66.7
     - 64.5
     - 65.0
     - 66.6
   * - Reference spur, worst of the nine codes run (dBc)
     - spur, at most -35
     - -43.7
     - -44.8
     - -41.7
     - -46.3
     - -40.4
     - -40.1
     - -46.9

The divider bench tries 2.5 GHz, then 4.25 GHz and 3.375 GHz, so a figure
of 2.5 GHz means that it divides at 2.5 GHz and not at 3.375 GHz. Either
lies above the highest band frequency of the same run.

Every block works at every crossing. The ring covers 0.9 to 1.1 GHz, with
the narrowest overlap (30.6%) and the least reach past 1.0 GHz (14.3%) of
the crossings at slow_cold, and its lock point stays at least 0.34 V inside
the control window. The divider joins the count from every start state
within five steps. The bias current settles within 2% by 1.32 us after a
supply ramp of 1 us. The capture margin is at least 291 ps, the
bandwidth stays between 1.31 and 1.91 MHz with at least 64.5 degrees of
margin, and the spur at most -40.1 dBc.

The passive crossings move the loop through the bias and the filter. Low
resistors and capacitors at ss raise the bias and pump current from 9.3 to
12.7 uA and 92.6 to 125.4 uA against the slow corner, because the bias sets
its current through a high-poly resistor, and lower R2 and C2 by 25% and
21%. The product I_CP·R2 then moves little and the bandwidth rises from 1.62
to 1.73 MHz. High resistors and capacitors at ff work the other way and
lower the bandwidth from 1.53 to 1.35 MHz.

DNL at slow_cold
----------------

The DNL at slow_cold was missed with the first drawing of the pump. The pump
bench run there by ``signoff sim signoff/goshift.toml pump --corner slow
--at temp=-40 --samples 0`` (extracted pump) measured 0.560 LSB after
picking trim 10, with coarse spans of 246.9, 244.4, 242.7 and 266.0 ps. The
span from code 24 round to code 0 was 16 ps long and the other three 5 ps
short, the pattern of a timing skew of about 21 ps between the two detector
paths, which no trim corrects. The same run with the pump's schematic
(``--schematic``) gave 0.250 LSB (spans 249.1, 253.6, 256.4 and 241.0 ps),
so the spread came from the drawing. The case is kept as the row
dnl_slow_cold of signoff/goshift.toml, the pump bench at the slow corner at
-40 C. Three changes were tried, each with the pump bench at slow_cold:

#. Output drivers of both detector lines twice as wide, in a scratch copy of
   circuits/pfd.spice (``tclsh benches/run.tcl pump slow_cold``): 0.443 LSB
   at slow_cold, and 0.311 and 0.345 LSB at typical and slow against 0.277
   and 0.429 in CI, but at fast the pump bench started from an operating
   point with 2.6 mA into vctrl and stopped. Not kept.
#. Output drivers and the stage before them twice as wide, the same way:
   0.575 LSB. Not kept.
#. Three empty tracks instead of one between the eight detector lines in
   every channel of the pump's layout. The extraction had coupled each line
   to the other detector's lines by 9 fF, now 5 fF. The ``signoff sim`` run
   above gave 0.305 LSB with trim 9, and ``tclsh benches/run.tcl pump
   fast_high_passives`` gave 0.444 LSB. This is the drawing now.

Loop at slow_cold
-----------------

The loop bench was run once at slow_cold by ``tclsh benches/run.tcl loop
slow_cold`` (run folder build/run/loop-slow_cold, 16 minutes), with the
settling run on behavioural ring and dividers and the two transistor runs
on every block's schematic and the extracted pump. The ring locked at
0.860 V. The settling run ended with its last 16 cycles' mean moving
0.12 ps (row loop_settling, under 3.125) and the model within 8.6% of it
(row agreement, at most 20). The first transistor run gave a lock wander of
8.15 ps (row lock, at most 31.25), no count error and 4.12 mW, and locked
23 ps short of the pump's offset at code 19. The second, started 31.5 ps
past that lock point, took back 28.1 ps (row loop_correction, at least
7.81).

Cases outside the sign-off
--------------------------

signoff sets one spread for resistors and capacitors with each corner, so
slow_low_passives and fast_high_passives can't be rows. Both met every
limit above. slow_cold (the slow corner at -40 C) and fast_hot (the fast
corner at 125 C and 1.71 V) can be rows. fast_hot met every limit and has
no row of its own.

Not run at the crossings: the cross-temperature band margin, the jitter
estimate, the phase drift and the temperature ramp, which need both
temperature ends, and the loop bench at any crossing but slow_cold.
