Design failures
===============

Each entry is a failure met while the design was built, with its cause and
the fix now in the sources. Every figure here is from the schematic: from the
block's own bench run by hand with ``tclsh benches/sim.tcl`` at typical
unless a corner is named, from a ``make swap`` run of the loop where the note
says so, from a ``signoff sim`` run of the named bench, or from a scratch
copy of a bench where the note says so. Jitter figures are estimates from
device noise and simulated sensitivities, from the model.

Behavioural loop locked 1 ns off
--------------------------------

The first closed loop on behavioural blocks settled with fdiv1 lagging the
reference by 400 ps instead of leading by 594 ps. The bench model of the
pump counted its coarse units through a voltage source written with its
nodes reversed, so pfd2 drove -2 units and pfd1 drove 6. The source was
turned round and the loop then locked at the expected offset.

Behavioural oscillator started at 1e21 V
----------------------------------------

The bench model of the oscillator integrates its frequency on a 1 F
capacitor. Once the loop deck computed an operating point instead of using
initial conditions, that node had only a leak to ground, so the operating
point put 1e21 V on it and the ring never ran. The integrating current is
now enabled only for time above zero.

Filter preset settled too slowly
--------------------------------

The preset path first reached vctrl through a long-channel transmission gate
(2 um and 4 um wide, 0.5 um long). Both of its sides sit near mid-rail when
it is on, so its resistance dominated and the preset time constant was about
3.4 us against the 1.4 us planned. A minimum-length gate of 10 um and 20 um
brought it to 1.45 us.

Missed ngspice errors
---------------------

An error of a ``wrdata`` command in the loop deck went unnoticed, because
ngspice printed it at the end of its progress line rather than on a line of
its own. The run folder check now looks for an error message anywhere in a
line.

Output buffer edges too slow
----------------------------

The first output buffer ended in a 14/32 um stage fed by a 6/14 um stage, and
its rise into 200 fF was 86 ps at typical. The pull-up was too small and its
own driver too slow. The third stage's nfet was widened and the last stage
became 20/54 um, for a 56 ps rise.

Low-threshold pfet at minimum length
------------------------------------

A ``pfet_01v8_lvt`` at 0.15 um length in the output buffer stopped ngspice
with an empty netlist, because the kit has no model bin for that device below
about 0.35 um. The buffer uses the standard ``pfet_01v8``.

Oscillator slowed as its open band plates drifted
-------------------------------------------------

In the first closed loop with the transistor ring (a ``make swap`` run with
the pump still behavioural), the lead of fdiv1 fell from 595 ps to 450 ps
over 2 us and vctrl climbed 5.5 mV a microsecond. In a scratch deck, the ring
alone at a fixed 0.912 V ran at 1.0009 GHz, then 0.9995 GHz after 1 us and
0.9977 GHz after 2 us. The plate of every switched-off band capacitor floated,
and its mean voltage fell (0.69 V to 0.41 V in 2 us on the largest bit) until
its nfet switch conducted on the negative swing and added capacitance. A weak
pfet (0.5/2 um) now holds each open plate at vdd. The ring then held
0.9898 GHz within 0.02% from 20 ns to 2 us. The tuning bench had not shown the
drift, because each of its transients lasts a few tens of nanoseconds.

Regular pfet mirrors starved the ring
-------------------------------------

At 0.3 to 0.5 um length the kit's regular pfet has a threshold near 1 V, so a
mirror master needed 1.3 V of gate drive and the first ring ran at 380 MHz.
The mirrors use low-threshold pfets of 0.35 um, and the stage pfets stay at
0.15 um.

Starve devices in triode
------------------------

With a 10 to 1 mirror into the stages the starve devices stayed in triode and
the inverters set the delay. The ring tuned by only 9% either way and ran 22%
slower hot. A 5 to 1 mirror and wide minimum-length inverters let the starve
current set the delay.

Binary band capacitors lost their ratio
---------------------------------------

Band capacitors drawn as single rectangles of binary area lost their ratio
across corners, because the kit's MIM edge bias moves small capacitors most.
At slow the steps were 8.4, 7.2, 7.3 and 5.2%. Each bit is now an array of
equal unit capacitors.

Floor current followed the supply
---------------------------------

A floor nfet gated by osc_en (at vdd) moved the frequency 9% for 5% of supply
and put band 15 above 0.9 GHz at fast. The floor is now referenced to two
stacked low-threshold diodes less a dense device's gate voltage across a
resistor, which halved the supply sensitivity.

Temperature drift depended on the band
--------------------------------------

Long, wide starve devices (0.5 um) made the drift from -40 to 125 C range
from +13.6% in band 0 to -3% in band 15. Starve devices of 28/0.35 um keep
every band within 8.7%.

Detector reset skewed by gate pin
---------------------------------

A ``nand2_1`` fed straight from both flop outputs loaded them differently
depending on the other flop's state and on the pin each used, so up and dn
differed by 4.5 ps. Each flop output now reaches the reset gate through its
own inverter, into an ``o21a`` that also takes the enable.

Slow flop output tail in the detector
-------------------------------------

The complementary output's transmission gate hung on the flop output, whose
level crept to the rail over about 400 ps, so the flop set last was reset
from a lower level and fell earlier. An isolating inverter and a buffer ahead
of the split brought the residual under 1 ps.

Detector crossing gap
---------------------

The first transmission gate (0.5/1.0 um) passed rising edges faster than the
inverter branch and falling edges slower, for a 9.7 ps gap between up and upb
crossings at typical. A 0.65/0.5 um gate gives 0.5 ps at typical. The gap
grows to 8.7 ps at fast and 11.3 ps at slow and is common to up and dn.

Bias detector tripped before the core ran
-----------------------------------------

The start-up detector first watched the pfet gate, which the injection itself
pulled down, so it released the start-up before the 8 pF on the nfet gates
had charged and the core decayed to tens of nanoamps. The detector now
watches the nfet gate, a weak-inversion nfet with a capacitor from the idle
node to vdd.

Bias model bin at long channel
------------------------------

A keeper pfet of 0.42/20 um falls at slow in a model bin with a negative
Pclm, which stops the run. It is 0.5 um wide.

Bias off current
----------------

With bias_en low the low-threshold output pair leaked 1.9 nA at slow. The
node between the output pfets is grounded in shutdown.

Bias start-up rang
------------------

A 1 um long core pair (8 pF on its gates) with resistor-biased cascodes took
about 2.5 us to settle. A 0.5 um pair of the same ratio and 0.5 pF across the
cascode resistors brought it to about 0.5 us after enable.

Retimer spacing drifted with held data
--------------------------------------

The transmission gates load the shared inverted clock by an amount that
depends on the data each flop holds, so the clock edge moved from cycle to
cycle and the fdiv spacing was 2.1 ps off at slow and 125 C. A stronger first
clock inverter (1.5/3 um) keeps the spacing within 0.8 ps at every corner.

Retimer spacing under mismatch
------------------------------

Minimum-size flops gave about 4 ps of spacing spread under mismatch, mostly
from the master inverter and the slave gate. Wider devices there and a 4/8 um
output inverter bring it to 1.3 ps for 50 uW more.

Retimer load balance
--------------------

The lock counter's tap loads fdiv1 and not fdiv2, which shortened the spacing
by 4.4 ps. fdiv2 carries a 5 fF wire stub to match.

Bench measurement slips
-----------------------

Several benches first gave wrong figures for reasons of the ngspice control
language rather than the circuit: ``>`` in a ``let`` is an output
redirection (use ``gt``); ``let`` vectors vanish after the next analysis or
``destroy all`` (carry values in ``set`` variables or the ``const`` plot); a
run variable followed by ``.dat`` is read as one name (write ``{$name}``); a
measure named like a ``.csparam`` overwrote it and left every later band at
code 0; an offset list of negative values was summed unless each value was
bracketed; and plain trapezoidal integration made sense-source currents
alternate by 1.8% until ``xmu=0.49`` was set. A mean times a length read
1.999 edges where 2 were counted. Each bench now tests its counts with a
margin and runs its measures only on edges that exist.

Pump reference mirror in triode
-------------------------------

The first cascode-bias resistor of the pump's input mirror (12 um long) left
the reference drain at 84 mV, so the down current came out 4% high. A 22 um
resistor gives 0.19 V of drain voltage.

Detector started in the wrong cycle
-----------------------------------

With the detector enable tied high in the pump bench, pfd2 came up from its
operating point reading fdiv2 as 19 ns ahead of the reference, and one pump
unit sank 25 uA for the whole period at codes 8 to 15. The bench now holds
both detectors in reset for the first 2 ns, as the loop deck does until just
before the first divider edge.

Weak dump follower
------------------

A 20 uA follower let the dump node collapse during long pulses, and the kick
on the shared mirror gate pulled the up current down by 14%. The follower has
a 120 uA tail with its own gate off the nfet mirror, and the dump node has
4 pF.

Skewed steering drivers
-----------------------

Drivers skewed for make-before-break steering shortened every coarse step by
about 10 ps, for a largest DNL of 1.05 LSB at typical. Drivers of equal speed
give 0.45 LSB.

Pump bench time step
--------------------

With a 100 ps largest step and the default tolerance, the pump gain read
87.6 uA against about 100 uA and the locked offsets scattered by 10 ps. The
bench runs with reltol=3e-4, device bypass and KLU.

Multiplied devices and mismatch
-------------------------------

A device multiplied with ``m`` alone keeps the kit's mismatch term at the size
of a single device. Every multiplied pump device also carries ``mult``.

Pump bench charge drifted between periods
-----------------------------------------

At reltol 3e-4 the charge of one code drifted by 0.5 fC (about 5 ps of
offset) over ten consecutive periods, so steps inside one coarse segment
read from 23 to 45 ps. ngspice's ``meas integ`` of the held source's current
also differed by up to 1.7 fC a period from the charge the simulator itself
integrated. The bench runs at reltol 1e-4 and integrates the current with an
F source into 1 pF, and prints the spread of one code over several periods
(``repeat_spread_ps``, 0.27 to 0.85 ps in the ``pump`` bench at the three
corners).

Pump periods read after a code change
-------------------------------------

The first period after seven IDAC units switch read about 5 ps off, and the
first after a unit moves from pfd2 to pfd1 about 4 ps off. Windows closing
2 ns after the pulses cut their tails, so the gain read 101 against 108 uA.
The second pass walks the fine code up and down alternately, a code is
repeated after a larger jump, and codes change 10 ns after the divider edge.

Reset edge coupled into the other detector's units
--------------------------------------------------

One and-or driver per switch took both detectors' lines, so pfd1's reset edge
reached the drivers of the units on pfd2, and the step from code 22 to 23 was
41 ps at typical. An ideal dump node (41.0 ps) and ideal bias lines (40.8 ps)
left it unchanged, while tying off the unused detector's inputs gave 29.7 to
32.6 ps. Each unit's detector lines now pass a gate held by its select ahead
of the drivers. The coarse steps then came out 249, 257, 263 and 231 ps, and
narrower pull-ups on the pfd2 path give 245, 251, 256 and 248 ps.

Narrow IDAC device in the planted fault
---------------------------------------

An IDAC pfet drawn at w=2 instead of w=1 (l=8) carries 1.34 times the
current, not 2, because of the narrow-width effect, and the planted fault
gave only 0.465 LSB. The planted unit is two fingers (m=2), which doubles it.

Pump bench operating point at fast
----------------------------------

After ``reset`` at fast the operating point settled with the bench's input
inverters at mid-rail and the bias cell off. The bench sets node values with
``.nodeset`` and refuses a pass that starts with more than 1 uA into vctrl.

Ring noise from its bias mirror
-------------------------------

The first jitter estimate was 25.9 ps at typical, with the ring at
-79.4 dBc/Hz at 1 MHz. One regular-threshold nfet diode, mirrored 1:5 into
the starve devices, gave 80% of the ring's noise, since its flicker is about
13 dB above a low-threshold device's of the same size. The n side now
mirrors 1:1 on low-threshold devices and the p-side branch runs at three
times its current, which gives 7.7 ps at typical for 1 mW more in the ring.
On the way, the n mirror at 1:1 alone gave 15.2 ps and low-threshold devices
alone 12.0 ps. The kit's ``res_high_po_0p35`` ignores ``m`` and ``mult``, so
the ring's resistors are repeated in parallel.

Ring bench with its real loads
------------------------------

The divider, retimer and buffer as the ring's loads cost about four times as
much a time step as the kit inverters that stood in for them, and the first
point's fixed 4 ps step alone cost about 10 s. The bench runs fewer points a
band, eight cycles a point, and sizes its first window from a guess. The
impulse-sensitivity run keeps only the loads' input stages, which sit behind
the ring's level restorers.

Oscillator gain from two runs
-----------------------------

A parabola through points from two runs 40 mV apart read 548 against
519 MHz/V at slow and 125 C. Where a temperature end is the corner's own
temperature, the corner's own slope is used.

Bias with a falling share, first cut
------------------------------------

A share of 53% falling with temperature gave 11.65 uA at typical, its output
without a cascode raised the compliance error from 0.34% to 2.4%, and its
low-threshold output leaked 1.3 nA when disabled at slow. The share was
resized, the output has a cascode on the shared gate, and the node between
the output devices is grounded in shutdown.

Band search restart
-------------------

A band search cut short by the enable bit kept running, and its late result
ended the next search on band 4 instead of 6 in the logic bench. A start now
restarts the search from any state, and the calibration case checks it.

Coarse steps spread by detector mismatch
----------------------------------------

Under mismatch at typical, sample 10 of the ``pump`` bench gave 0.73 LSB of
DNL after its trim pick, with coarse spans of 234.5, 242.6, 250.1 and
272.8 ps, while the other nine samples stayed at or under 0.41 LSB. No trim
can correct it, because the trim scales only the fine steps. Hand runs of
that sample (signoff's header with seed 10, the mismatch of a group of
devices turned off by a large ``mult``) found the cause in the detectors.
With every pump device's mismatch removed the wrap stayed at 272 ps, and
with only the detectors' kit flip-flops matched the spans became 242.5,
249.9, 258.9 and 248.6 ps and DNL 0.26 LSB. A timing skew between the two
detectors adds a quarter of itself to each coarse step and takes three
quarters off the wrap. A Monte Carlo run of the detectors alone gives a
skew of 34 ps sigma, and the kit's larger flip-flops (``dfrtp_2``,
``dfrtp_4``) give 37 and 38 ps.

The attempts on record, each on the same sample:

#. The trim picked from each sample's measured steps: 0.73 LSB, since the
   error is in the coarse steps.
#. Gates on each unit's detector lines, so that one detector's reset edge
   does not reach the other's drivers: nominal DNL fell from 0.38 to
   0.21 LSB, sample 10 unchanged.
#. Narrower pull-ups on the pfd2 path to even the nominal coarse steps:
   sample 10 unchanged.
#. Eight sizings of the pump's drivers, steering switches and line buffers:
   0.58 to 0.94 LSB. The better ones only shift timing between the two
   detector paths, which would hurt samples skewed the other way, so none
   was kept.

After the detector lines were spaced three tracks apart (Design failures,
"Detector lines coupled across the detectors"), CI's run of commit 5083f5d
gave 0.276 to 0.947 LSB over the ten samples, five of them over 0.5, against
0.252 to 0.650 before. The largest steps still fall at the coarse
boundaries. The cause of the wider spread was not looked into.

Halving the flip-flops' mismatch alone gives 0.48 LSB in that sample. The
row stays open until the two detectors are matched in their own circuit,
with flip-flops and output drivers well above minimum size.

Behavioural oscillators drifted apart
-------------------------------------

The first settling run made fdiv1 and fdiv2 with two XSPICE ``d_osc``
oscillators on one control voltage. Their phases drifted apart by about
0.64 ps a cycle, so the gap between fdiv1 and fdiv2 shrank from 999 to 904 ps
over 122 cycles. With two units on each detector the loop balances where the
lead is about half the gap plus 125 ps, so the lead walked down about 0.3 ps
a cycle and the run locked 45 to 53 ps below the pump bench's offset. The
settling figure read 3.04, 4.69 and 8.26 ps at typical, slow and fast in the
``loop`` bench. fdiv2 is now fdiv1's oscillator through a digital delay of one
locked ring period, which gives 2.66, 1.24 and 1.75 ps and offsets within
7.2 ps of the pump bench. A run at code 11 with the two oscillators, where
pfd2 carries one unit, gave 2.49 ps and 18.8 ps low, which pointed to the gap
rather than to the detectors' edge coincidence at code 19.

Behavioural ring edges
----------------------

A ring model that integrates its phase on a capacitor and shapes its output
smoothly let the simulator step over the fdiv edges, for about 50 ps of
cycle-to-cycle scatter at 200 ps steps, and at 50 ps steps it cost 1.85 s a
cycle. ``d_osc`` places its edges exactly at 500 ps steps, but in ngspice 45
it ignores its delay parameters and its first rising edge starts from
mid-rail, so the detectors are released on its first falling edge. Fixed
40 ps edges made the run lock 8 ps lower than the retimer's measured 61 ps
edges, so the trial run measures the rise time first.

Settling test at the turning point
----------------------------------

At its turning point a step's undershoot passes the test of 16 cycles
against the 16 before once (the linear model does at cycle 41). The test
must hold from there to the end of the run, and a tcltest case covers it.

Transistor run started off frequency
------------------------------------

The ring in the loop runs 0.95 to 1.4 per mille fast against the ring
bench's curve at the same control voltage (1.16 per mille slow at ss, 1.71 V
and -40 C), so a transistor run started at the settling run's voltages walked
off. The trial run measures the error and the start voltages are trimmed by it.

Divider bench time
------------------

Each of the divider's 32 start states was a run of its own with
``alterparam`` and ``reset``, and ``reset`` reads the kit models again, so the
bench took 165 s. All 32 states are now forced in one transient by strong
bench device pairs on the slave nodes and released (13 s). Kit tri-state
buffers could not overdrive the flop's output inverter or its keeper.

Divider power printed as a table
--------------------------------

A node named ``supply`` shadowed the deck's ``.csparam supply``, so the
power figure was computed from a waveform and printed 5,000 rows. The node
is ``vlogic``.

Clock-path bench at fast
------------------------

The window that probes the ring's control voltage was too short for a ring
starting about 10% slow, and a vector made after ``tran`` was lost to
``destroy all``. The window is 4 ns, the vector is made before the first run,
and the last run is sized from the probed frequency.

Control voltage at the window's edge in the time model
------------------------------------------------------

Clipping only the ripple capacitor's voltage at the window's edge while C2
kept charging let the control voltage creep past the edge, and a loop held
at the edge read a headroom of exactly 0, which meets its row. Both
capacitors are clipped where a source loses compliance, and the headroom is
printed as minus the overshoot there, so a railed loop fails.

Drawn detector lines stopped the pump
-------------------------------------

The first drawing of the pump ran the eight detector lines side by side
across the four units, and each line carried 57 to 72 fF, about 20 fF of it
to its neighbours. The detector's output stage (1 um and 2 um devices) then
no longer reached the rail within a reset-width pulse (up1 peaked at
1.24 V), and the pump bench on the extraction read 0.57 uA of pump current.
With the line gates in mixed n and p rows, one channel a line and an empty
track between lines, the lines came down to 28 to 34 fF and the unit nets
to 9 to 19 fF. That still missed dnl_extracted at 0.95 LSB (``signoff sim``
of the pump bench of the pump's own configuration at typical, extracted
layout), with a pump gain read 4 to 5 times too high, because the short
pulses were still lost. Removing all drawn wiring from the extraction gave
0.18 LSB and a quarter of it 0.42 LSB, so the devices were right and the
gates too weak. The unit line gates and drivers are now twice their first
widths and the detector's output stages twice theirs, which gave 0.22 LSB
at typical and 0.39 LSB at slow on the extraction.

Narrower pfd2 pull-ups against drawn wiring
-------------------------------------------

Two pull-ups on the pfd2 side of each unit (``xup2bg`` and ``xdn2g``) were
narrower than their pfd1 twins, which took back 6 ps a coarse step against
the schematic's estimated wire loads. With the drawn wiring they made every
coarse step 16 to 29 ps short (1.01 LSB at typical on the extraction), and
equal pull-ups brought it to 0.34 LSB, so both detectors' gates are now
equal.

Layout script pitfalls
----------------------

The kit's device generators work in Magic's starting units, so a device
drawn after ``units microns`` came out 200 times too small; the script
restores the units before every generator call. A second run loaded the
old ``pump.mag`` and refused to place a cell on a copy of itself, so the
script deletes its old outputs first. Magic exits 0 after a script error,
so ``make layout`` deletes the old GDS and fails when no new one is
written. The 24-finger tail was first listed with ``concat`` over
``lrepeat`` of a two-element list and got 13 strips, which LVS caught.
Smaller DRC faults were unused gate contacts under the metal1 area rule,
via1 enclosure on two adjacent sides, MIM top-plate drops within 1.2 um of
the bottom plate, and n-wells of aligned unit columns under 1.27 um apart.

Repeated time stamps from the extracted pump
--------------------------------------------

The extracted pump made ngspice take steps under 1e-16 s, and ``wrdata``
at its default precision wrote equal time stamps, which the pump bench's
reader refused. The pump decks set ``numdgt`` to 15.

Extracted pump started with the bias cell off
---------------------------------------------

At fast the pump bench's operating point on the extracted pump settled by
gmin stepping with the bias cell off and 2.6 mA into vctrl, and the bench
stopped at its start check. The ``.nodeset`` guesses were ignored there. A
short deck (benches/bias_point.sp) now finds the bias cell's vn at the
run's corner and temperature, and the pump decks hold it by ``.ic`` during
the operating point, which starts them with 7 pA into vctrl as on the
schematic. A bias cell found off is an error.

Extracted pump simulated twice as slowly
----------------------------------------

Magic writes every finger as its own transistor, so the extracted pump had
734 transistors against 341 devices in the schematic, and one pump run took
365 s instead of 222 s. The benches write fingers that share all four nets,
model and size back as one device with ``m`` and ``mult`` before they
simulate, and drop dummies with all four terminals on one net. On one
extraction this moved the DNL from 0.1776 to 0.1787 LSB and the pump gain
from 101.148 to 101.164 uA (pump bench at typical).

Extracted pump raised the loop gain
-----------------------------------

With the drawn wiring the pump bench read a gain of 116.8 uA against
101.6 uA on the schematic, and the model put the unity-gain frequency at
typical at 1.709 MHz, outside its 1.45 to 1.55 MHz window. The input
mirror's reference device is now 4.5 um wide instead of 4 um, so every
pump, trim and IDAC current is 0.89 of before, and the same bench read
1.510 MHz (``signoff sim`` of blocks at typical, extracted pump).

Correction run started from the wrong offset at fast
----------------------------------------------------

The transistor loop run starts one LSB past the pump's locked offset, which
a short pump run measured with vctrl held at vdd/2. On the extracted pump
at fast the loop locks at 0.77 V, where the pump's offset lies 28 ps from
the one at vdd/2, so the run started with only 3 ps of error and took back
6.3 ps against the 7.8 ps needed. The short run now holds vctrl at the
loop's own lock voltage, and in CI's run of commit 82e055c the transistor
run took back 12.8, 7.59 and 8.6 ps at typical, slow and fast. Slow was
then 0.2 ps short, because the transistor loop locks 20 to 24 ps past the
short run's offset at every corner (the settling run, with the ring and
dividers behavioural, locks within 11 ps of it), so a start one LSB past
that offset leaves only 7 to 11 ps to take back. The loop bench now runs
the transistor deck twice. The first run, started as before, gives the
count, wander and power, and its mean lead over the last 16 cycles is its
lock point. The second starts one LSB past that point and gives the
correction, 31.3 ps taken back from a start 31.4 ps out at slow
(``signoff sim`` of loop at slow, extracted pump). The bench takes 4 to 5
minutes longer.

Reference watchdog cleared lock late
------------------------------------

The watchdog counted four quiet fdiv periods after its two-flop
synchroniser and the register that compares the Gray count, so locked and
pump_en fell 6.9 to 7.0 fdiv periods after the last reference edge, not
four (an Icarus run of the watchdog alone with fdiv 0.4 to 2.6 ns ahead
of the reference). It now stalls on the second quiet fdiv edge in a row,
4.9 to 5.0 periods after the last edge in the same run. Two quiet edges
in a row also occur when fdiv runs at over twice the reference, which a
band search can give at fast, so the watchdog is armed only while the loop
runs (lock_run, synchronised into the fdiv domain).

Lock loss read late from below the lock value
---------------------------------------------

The lock detector reported loss when the running difference moved by 3
from its value at lock. After an extra reference edge the difference sits
one below that value, and a ring 0.5% fast then needs 4 counts, so the
loss came 671 to 703 cycles after the ring turned fast in two of four
cases of the logic bench's slip_from_below, over the five windows (640
cycles) allowed. A first fix, a move of 3 from the lowest or highest value
held since lock, dropped lock in reference_edge_slip, where three extra
reference edges at codes 8, 16 and 24 step the difference from +1 to -2.
The rule now also counts a move of 3 from any of the last five windows'
values, and the four cases read loss after 415 to 511 cycles.

The running difference was also counted from the start of the lock windows,
not from its value at lock, so reference_edge_slip passed only when the
first window read 129. With reset synchronisers in both clock domains the
first window read 127, and the three extra reference edges of that case,
each leaving the difference one lower, reached -3 and dropped lock. The
difference now counts from its value at lock. In the case as it runs now,
the three extra edges still move it by 3 from that value (0, -1, -2, -3),
which the rule reads as lost, so the case accepts a loss that the lock rule
reads and then requires lock again at the code.

Plant dropped a divider edge on the release
-------------------------------------------

The per-cycle plant stops its phase integration at every event of the
period. When pfd_en rose exactly on fdiv1's falling edge, the segment up
to the release summed the ring's phase to exactly the edge by rounding, so
no crossing was found and the edge was never emitted (18 of 67 starting
phases in a scratch run of the plant). A segment whose phase reaches the
next edge now counts as a crossing, and tests/test_plant.py holds four
such releases. The logic bench keeps its release 300 ps after the fall,
the clock-to-output delay of the kit flip-flop that makes it.

Detector lines coupled across the detectors
-------------------------------------------

At ss, 1.71 V and -40 C the pump bench on the extracted pump gave 0.560 LSB
of DNL after trim (coarse spans 246.9, 244.4, 242.7 and 266.0 ps), against
0.250 LSB with the pump's schematic. The extraction coupled each detector
line to its twin of the other detector by 9 fF, and up1b and dn1b also to
up2 and dn2, because the channel tracks ran the eight lines with one empty
track between them. Lines of opposite sense that switch together then load
one detector more than the other. Two changes to the detectors' output
drivers (0.443 and 0.575 LSB) did not touch the cause. Three empty tracks
now follow every line, which brings the coupling to 5 fF and the pump to
207.4 by 323.0 um, and the same bench gives 0.305 LSB (``signoff sim`` of
pump at slow with temp=-40, samples 0). In a whole ``signoff run`` of
signoff/pump.toml the DNL at typical, slow and fast became 0.280, 0.294 and
0.360 LSB, against 0.277, 0.429 and 0.291 before. Spreading the metal4
spines of the lines to three pitches had left the coupling at 9 fF.

Short pump run over-predicted the DNL
-------------------------------------

The crossing script first ran its short pump run over codes 0, 7, 8 and on
to 31 in order, and predicted 0.352 LSB at typical against 0.262 from the
pump bench's own first pass, because each segment end was read just after
seven IDAC units had switched. It also lost code 0, since pump_short returns
offsets only for the codes that it is given. The script now passes code 0
and runs the codes in the order of the pump bench's first pass, which
predicts 0.263 LSB.

Short pump runs read the fine codes after a jump
------------------------------------------------

The blocks bench took the pump's offsets at a temperature end other than
the corner's from a short run that gave codes 0, 7, 8, 15, 16, 23, 24 and
31 one reference period each at the ideal lead, in that order. Every code
but 0 was read in the first period after seven IDAC units had switched, and
that period reads low. At slow, -40 C and trim 7 the short run read code 7
at 203.0 ps and code 23 at 702.0 ps, where a period that repeats the code
reads 227.0 and 725.1 ps, and at 125 C the pump bench's own first pass read
code 7 at 217.9 ps against 232.6 ps in the period after. The phase drift,
the spur at the ends and the slopes of the ramp rested on those runs, and
the drift at slow came out 54.96 ps at code 23. Each end now runs all 32
codes in two parts side by side, each code held for one period before it is
read, with the slopes of the eleven slope codes. At slow the drift fell to
32.76 ps at code 15 and the spur at -40 C rose from -47.39 to -46.27 dBc
(blocks bench, ``signoff sim`` at slow, extracted pump, commits 1f996bb and
35b75e9).

The corner's slope run reads the drift codes the same way, and it was first
held to the pump bench's second pass within two repeat spreads. That failed
at typical, 2.55 ps against two spreads of 0.90 ps (commit 6915de6), and at
fast even with an eighth of an LSB allowed, 4.96 ps against 3.9 ps (commit
062baec), because the second pass reads each code in the first period after
a change of one unit. At fast it read code 15 4.96 ps high and code 7 3.60
ps low (blocks bench, ``signoff sim`` at typical and at fast). The settled
run is now held to the codes that the first pass repeats (0, 7, 8, 23 and
24), within the larger of two spreads and an eighth of an LSB (3.9 ps),
which a first period after seven IDAC units, 15 to 24 ps off, still
exceeds. Its difference from the second pass is printed beside it. It
held within 1.50, 1.42 and 1.71 ps at slow, typical and fast (commit
35b75e9).

Detector half cleared late
--------------------------

The first draft of the hand-written detector built its state gate as a
NAND of the set node and the hold node, so the half whose edge came second
could clear only once its own set pulse had ended, about 120 ps after the
reset. Because pfd1 sees fdiv first and pfd2 sees the reference first, the
two detectors came out 231 ps apart on the detector bench at typical. The
state gate now lets the reset win whatever the set node does, the set node
is restored by a 3 um pull-up, and the reset delay inverter is 0.5 um long.
The skew on the same bench went from -12.2 ps with the first two changes to
-1.85 ps, and the detector as built reads -2.54 ps (``tclsh
benches/detectors.tcl -draws 0``, schematic).

Complement line a stage apart
-----------------------------

Every static stage inverts, so a detector's true line and its complement
cannot have the same number of stages. One inverter against two at full
size gave 37 to 46 ps between the crossings of up and upb. A three-stage
complement path brought that to 4 ps but cost two stages, and 22 mismatch
draws gave 3.93 ps sigma. The true line now takes two stages against one
slowed complement stage (1.6/3.5 um), which cross within 5.9 ps at typical
(detector bench, schematic).

Reset width moved the pump's coarse spans
-----------------------------------------

The detector's reset width changes the short pulse that each detector
gives in lock, which is up on pfd1 and dn on pfd2, so it moves the pump's
coarse spans as a skew would, by about -0.27 ps of fitted skew a picosecond
at slow. Delay inverters of 0.25, 0.5 and 0.8 um long gave fitted skews of
+38, +0.2 and -15.4 ps in the pump bench at slow on the extracted pump
(``signoff sim`` of signoff/pump.toml on a scratch copy), with DNL of 0.371,
0.542 and 0.780 LSB. The 0.25 um inverter lowered the DNL only by letting
the trim spread the skew, so 0.5 um was kept.

Detector-line coupling was not the gain excess
----------------------------------------------

The extracted pump's slope at codes 0 and 31 read 10 to 15 % above codes 8
and 19. Grounding every signal-to-signal capacitor of the extraction left
code 0 at 110.3 uA, against 86.0 uA at code 19 (a scratch slope deck with
leads of -100, 0 and +100 ps about each code, vctrl at 0.9 V, typical).
Removing the wiring capacitance of the line-gate outputs gave 95.6 uA at
code 0, and of the lines 101.9 uA. Pulses near the reset width do not reach
full swing where a node rises slowly through a series pfet pair, such as
the nor line gates' outputs, so their width passes with a gain above one: at
up1bg a 425 ps pulse gained 13 ps against 1.4 ps for a 332 ps pulse.

Split switch drivers raised the gain near coincidence
-----------------------------------------------------

Each switch driver became two half-width gates with their inputs in
swapped order, so that both detectors see the output-side and the rail-side
device alike. That puts the active detector's line on a rail-side series
device in every unit and loads each line-gate output with two gates in two
rows. On the extracted pump the slope at codes 0 and 31 rose from 102.5 and
99.2 to 109.7 and 105.0 uA, and the pump bench's old code 0 reading from
106.3 to 117.5 uA. Tristate drivers (124.5 uA at code 0) and drivers at
twice the width (126.5 uA) were worse. Placing the up drivers beside their
line gates cut code 0 to 102.4 uA but sent the driver outputs across two
rows, and the DNL became 0.662 LSB. Wider rail-side pfets in the nor line
gates cut code 0 to 102.9 uA with a DNL of 0.567 LSB.

Static pump current read before the pulse
-----------------------------------------

The first reading of the four units' static current gave 67.7 uA, because
its window opened 0.5 ns after the earlier detector edge while the pump
current follows that edge by about 0.7 ns and rings for 0.3 ns. The window
now runs from 1.4 ns after the earlier edge to 0.3 ns after the later one
of a 2 ns pulse, which reads 87.0 and 87.5 uA for up and down at typical
(blocks bench, ``signoff sim`` at typical). Placed straight after the slope
periods, the long pulses also moved the next codes' slopes by up to 0.3 %,
so they now close the run.

Slip check armed only in lock
-----------------------------

With the detector check armed only under lock, the new acquisition cases
of the logic bench failed 12 checks: an extra reference edge before lock
left the detectors a cycle apart with no drop and no release. The check is
now armed from pfd_en's release on. A check that fired on any active output
reset the detectors 6 to 8 times when the control voltage was thrown to a
rail during acquisition, because both detectors then show long pulses, so
the check fires when an output differs from its twin in the other detector.

Device bypass accepted a false operating point
----------------------------------------------

With the hand-written detectors, the pump bench at fast started its second
pass with the bench inverters at mid-rail, the reference at 0.84 V and
3.6 mA into vctrl. Gmin stepping then finished on a point that satisfies no
inverter, 0.24 A from the supply. Which trim codes failed changed with small
edits to the deck, so extra nodesets and stronger enable devices only moved
the failure. ngspice's device bypass let stale device currents pass the
convergence test. The pump decks now run with bypass off, and every trim
probed reaches the right point. The pump bench at fast then gave 0.393 LSB
(``signoff sim`` of signoff/pump.toml at fast). Bypass off also moved single
offsets at typical by up to 1.3 ps, and the passes take about 30 % longer.

Slip at fdiv3 acted on a period late
------------------------------------

With the matched detectors, the slip at code 23 shows at fdiv3's falling
edge alone, 105 ps clear of the reference's fall. That sample crossed into
the reference domain through two flops on the reference's rise, so the
timed case dropped the detectors 7 periods into the replay, against its
bound of 6. The second flop now takes the reference's fall, which still
leaves the first half a period to settle, and the case drops them 6 periods
in at code 23 and 4 at code 16 (logic bench, typical).

Device bypass in the loop decks
-------------------------------

The settling run at fast moved the lead by 400 to 660 ps a cycle in its
second to fourth cycles after the release, where the linear loop moves it
by about 60, and the step model missed it by 206%. The filter's zero node
lost charge through periods in which the detectors asked mostly for up
current. The loop decks still ran with device bypass on. A scratch copy of that run cut to 180 ns
gave leads of 1245, 1203, 797, 134 and -324 ps at successive references
with bypass, and 1163, 1104, 1035, 969 and 910 ps without it. The loop and
settling decks now run with bypass off, as the pump decks do.

Rail-side driver inputs skewed the detector paths
-------------------------------------------------

Each steering unit had a nor driver (upon, dnoff) and a nand driver (upoff,
dnon), each taking pfd1 on its output-side input and pfd2 on its rail-side
input. For a unit on pfd2 the series node hung on the output and slowed the
nor more than the nand, so the dump switch opened before the output switch
closed. A scratch copy of the pump bench's arrangement on the schematic,
with integrators on each unit's output switches, fitted 25.1 ps of skew at
fast, and swapping the inputs gave -39.0 ps. Each pair is now driven from
one nand of the two gated lines through inverters.

Short pulses lost the charge lifted onto su
-------------------------------------------

With upon as the inverse of upoff, the dump switch turned off one stage
before the output switch turned on, and su rose about 55 mV and settled
over about 200 ps. A pulse of the reset width (270 ps at fast) ended before
that, so part of the charge went to the dump, and 17.3 ps of skew remained
(schematic, fast, scratch deck). One more inverter makes the output switch
close before the dump switch opens, which gave -2.2, -2.3, -1.6 and -3.9 ps
at fast, typical, slow and slow at -40 C in the same scratch deck.

One driver nand slowed the units on pfd2
----------------------------------------

A single nand per pair still took pfd2 on its rail-side input. With the
drawn wiring the pump bench gave -10.0 ps of skew at fast and -17.0 ps at
slow on the extraction (``signoff sim`` of pump, samples 0, commit
7590c75). Reordering the detector lines alone gave -1.5, -7.5, -12.7 and
-14.1 ps at fast, typical, slow and slow-cold (scratch deck). Each nand is
now two half-width gates with their inputs swapped, which gave +8.6 ps at
fast and +8.4 ps at typical in the pump bench (commit e6ae141).

Bias gates beside switching wires
---------------------------------

The spines and tracks of pb, nb and ibias ran beside the units' line-gate
and driver wires (up1g to pb 2.2 fF, nb and ibias 17.6 and 8.7 fF to
switching nets). The split drivers fitted +8.4 ps on the extraction against
+0.6 ps on the schematic at fast (scratch deck). Tying the dump node to
vctrl left 8.6 ps, and a reset delay inverter 0.6 um long in place of
0.5 um gave 6.7 ps. Keeping those nets three pitches from other spines with
an empty track on each side leaves 6.6 and 2.4 fF, and the pump bench gives
1.16, -0.98 and 2.68 ps at typical, slow and fast with DNL of 0.166, 0.163
and 0.260 LSB (extraction, commit f327972).

Line order left up2 beside a complement
---------------------------------------

With the detector lines in the order up1, up2, up1b, up2b, up2 alone lay
beside a complement switching the other way, and dn1 carried 3.5 fF more
than dn2. The difference at the lines came to -3.5 ps (extraction, fast,
scratch deck). Each true line now lies between its twin and its own
complement, which leaves -0.7 ps.

Slope spread left by the nand-pair drivers
------------------------------------------

The nand-pair drivers, with the output switch closing before the dump
switch opens, narrowed the extracted pump's slope at typical from 84.1 to
98.1 uA (17%) to 82.7 uA at code 16 to 89.8 uA at code 31 (9%), in the pump
bench at commit f327972. R2 was picked again for 1.50 MHz at the arithmetic
mean of the two (l = 17.77 um), and the blocks bench at typical gives 1.437
and 1.554 MHz at the least and greatest slope, so bandwidth_typical is
still missed at both ends. Codes 30 and 31 remain the highest and code 16
the lowest.

Detector edges 64 ps apart in the pump noise run
------------------------------------------------

The pump's noise is taken at the lock code from one short run of the pump
with both detectors, driven at the locked lead from the pump bench. The
reference drives both detectors through one inverter, while each divider
edge drives one, so dn1 ran 668 ps against a 604 ps lead and the period
carried -5.8 fC. The run now measures its first period and moves the
divider edges so that the leads hold at the detector inputs, which leaves
a lead of 603.6 ps and -0.49 fC (design run of the noise decks, typical,
extracted pump).

Dump follower noise folded by the state's sign
----------------------------------------------

Each pump device's noise is weighted by the sign of its state's current
before it is summed with its images at multiples of 50 MHz. The dump
follower reaches vctrl through its input's gate in every state, and its
noise rises to 8e-24 A2/Hz at 10 GHz, so the signs created images near
1 MHz (2.9e-25 A2/Hz on one device, against 2e-29 with no switching). The
follower now forms its own class with one sign, and the pump's share of
the jitter fell from 0.77 to 0.63% (design run, typical, model).

Ring gain from the impulse sensitivity 8% high
----------------------------------------------

K_VCO from the impulse sensitivity read 560 MHz/V against 519 MHz/V from
the ring bench at typical. Only the stage nodes were held in the noise and
gain runs, so the tails and bias lines settled at each point, while in the
running ring the tails swing by 0.43 to 0.52 V. The runs now hold pbias and
nbias as well and kick them for their own sensitivities, and the two
figures agree within 0.2% (blocks bench at typical, schematic ring).

Noise tests that could not fail
-------------------------------

``pytest.approx`` has a default absolute tolerance of 1e-12, far above
noise densities of 1e-20 to 1e-35 A2/Hz, so the checks on densities passed
whatever the value. Every such check now sets abs=0.

Dump follower off vctrl in the window sweep
-------------------------------------------

The first control-window deck read the dump node only with the up or the
down switch on. The follower then carries the whole dumped current of
about 87 uA, which it never carries in operation, because between pulses
both units dump and cancel, and it sat 100 mV off vctrl and gave way below
0.7 V. The deck now adds a sweep with both units dumping, which reads
135 mV at the window's 0.227 V low edge and tracks within 20 mV above
0.45 V (pump bench, typical, extracted pump).

Single reset stack lengthened pfd2's short pulse
------------------------------------------------

The detector's reset NOR had one pfet stack, with uphold at the output side
and dnhold at the rail side. pfd1's short pulse is up and pfd2's is dn, so
pfd2's later half had to charge the stack's inner node as well, and its
short dn pulse ran 14.4 ps longer than pfd1's short up pulse (detector
bench with the pump's line loads, nominal, and 13.6 ps mean over seeds 1 to
16, schematic, typical, detector of commit 1f996bb). Two stacks with their
inputs in swapped order brought the nominal difference to -0.02 ps.

Wider reset gates alone spread the short pulses further
-------------------------------------------------------

The first matched reset (two stacks of 2 um pfets, 1.5 um nfets, a 6 um rst
driver) kept the 0.42/0.5 um delay inverter and the 0.84 um hold inverter.
The short-pulse difference then spread by 7.58 ps sigma over seeds 1 to 16,
against 5.54 ps before (scratch copy of the detector bench at typical,
schematic). A 20 mV threshold shift on one device of pfd2 at a time moved
the difference by 4.23 ps for the delay inverter's nfet, 2.40 ps for the rst
driver's pfet and 1.86 ps for the hold inverter's nfet, and by less than
0.6 ps for each NOR device. The hold inverter now drove three times its
former gate, and the narrow delay nfet sets most of the pulse. The hold
inverter became 2/4 um and the delay inverter 1/0.85 and 2/0.85 um, four
times its former area, which gave 3.35 ps sigma over the same seeds. Note
that a seed draws other device values once devices are added, so these
spreads compare as samples, not draw by draw.

Second code's pump noise run left on its own
--------------------------------------------

The jitter estimate first ran the pump's noise deck for code 23 beside the
ring's noise deck, which takes about 4 s against the pump deck's 85 to 100 s,
and then ran the noise model for each code in turn, each about 50 s, almost
all of it in folding the pump's states. The noise part took 318 s at typical
(``signoff sim signoff/goshift.toml blocks --corner typical`` at commit
5b09aef, extracted pump, on a shared machine), against 112 s for code 19
alone (the noise part of commit 1f996bb run by hand on that run's inputs).
The code-23 pump deck now starts as soon as code 19's ends, and code 19's
model runs beside it. The noise part then took 212 s in the same bench at
commit c2a2f3e, and 233 s by hand on the same inputs.

Cascode gate decoupling alone left the slope spread
---------------------------------------------------

The slope deck (``make slope``) at typical on the extracted pump read 82.7 uA
at code 16 and 89.8 uA at code 31 over the eleven codes, a ratio of 1.086.
The cascode gate ibias had no capacitor, so every unit's sd edge kicked it,
and 2 pF on it in a scratch copy raised code 16 to 83.9 uA but left codes 0,
30 and 31 at 87.9 to 89.7 uA, a ratio of 1.069. A unit's current overshoots
by 15 to 35 uA when its output switch turns on and settles over about
0.3 ns, and at codes 0 and 31 the long pulse ends about one reset width,
370 ps at typical, after it starts. With the reset delay inverter at 1.0 um
in place of 0.5 um (543 ps of reset at typical) and 2 pF on ibias, the
eleven codes read 84.1 uA (code 24) to 88.4 uA (code 31), a ratio of 1.051.
The reset width then moved the pump bench's skew at typical by only 2.1 ps
for 173 ps, against 0.27 ps a picosecond before (``signoff sim`` of
signoff/pump.toml at typical, scratch copies). The drawn pump carries 0.8 pF
of MIM on ibias.

A long reset left the skew at fast outside its row
--------------------------------------------------

With the widened reset path of the detectors, a delay inverter 1.4 um long
gave 401, 546 and 749 ps of reset at fast, typical and slow, and the eleven
codes read 84.0 to 87.6 uA (1.043). The pump bench fitted 0.19 ps of skew at
typical and 0.98 ps at slow but -4.84 ps at fast. Shorter inverters moved the
two ends apart by 5.5 to 6 ps whatever their length, with about 1 ps of
scatter between nearby lengths: 1.15 um gave 4.58 and -3.51 ps at slow and
fast, 1.0 um 4.19 and -1.31 ps (``signoff sim`` of signoff/pump.toml,
scratch copies). The inverter is 1.1 um long, which gives 335, 450 and
616 ps of reset (detector bench, schematic), 3.31 ps of skew at slow and
-1.30 ps at fast, so the slow corner stays 0.3 ps outside the row. Its
eleven codes read 84.8 uA (code 23) to 88.8 uA (code 1), a ratio of 1.047,
against 84.6 uA of static current (``make slope`` at typical). The
skew falls with temperature by 4.5 to 11 ps between 125 and -40 C, which
no reset length removes, and the fast corner is the cold one.

Fine step and skew still move with temperature
----------------------------------------------

The fine step is taken as the mean step of the fine codes over the four
segments of the pump bench, divided by the trim's gain 1 + 0.032 (trim -
7.5) so that runs at different trims compare. With the 1.1 um delay inverter
it fell by 3.65% from 125 to -40 C at slow (trim 7 and 8) and by 1.83% from
27 to -40 C at typical (trim 7 at both), and the skew moved from 3.31 to
-6.72 ps and from 1.68 to -6.28 ps. From 27 to 125 C at typical it rose by
1.40% with the skew at 4.68 ps, and from -40 to 125 C at fast by 2.25% (trim
7 and 6) with the skew moving from -1.30 to 5.72 ps (``signoff sim`` of
signoff/pump.toml with ``--at temp=``, scratch copies, the typical 27 C
point from the blocks bench). With 1.4 um the same runs gave 2.42% and
1.05%, and skews of 0.98 to -2.79 ps and 0.19 to -4.34 ps. Slope decks at
vdd/2 with 1.4 um read the slope at code 0 2.4% above the static current at
slow and 125 C and 3.1% above it at -40 C, so about 0.7% of the movement at
slow is the slope's excess and the rest is the ratio of the IDAC unit to the
pump unit, which this change leaves alone. The targets of 1% on the fine
step and 2 ps on the skew are not met.

Settled end runs doubled the blocks bench in CI
-----------------------------------------------

Running the 32 codes and the eleven slope codes settled at both temperature
ends, two decks an end beside the pump bench's second pass, took the
blocks bench from 18.9 to 20.8 minutes to 38.2 to 41.8 minutes in the whole
``.ci/run`` of commit fa17630, against 50 minutes set and half of that
allowed. Each end deck took about 19 minutes there (1124 and 1177 s at
slow, ``pump_settled_m40_1_run_s`` and ``_2_run_s``), against about 6 minutes
on a machine shared with fewer runs. The extra simulations also slowed every
other bench: the loop bench took 49.4 to 56.4 minutes against 75, and the
whole run took more than 45 minutes.

Each settled period costs about 3.9 s of one core, and a code needs one
period to hold it before the one that is read, so the end runs cannot be
made much cheaper without reading unsettled periods. The benches' own waits
were shortened instead. The blocks bench runs its clock path decks and the
divider beside the pump's second pass and its noise runs beside the settled
runs, and the loop bench runs its two transistor runs side by side, the
second started one LSB past the settling run's lock point. On this machine,
with other runs sharing it, the blocks bench at typical took 7.6 minutes
where it had taken 10.3, with the same figures, and the loop bench 10.0
where it had taken 15.6 (design runs of ``tclsh benches/run.tcl`` at
typical on the trees of commits cbeedca and b0a09e4). The cores that the
benches use together are unchanged.

The whole ``.ci/run`` of commit 3f93ff0 then took 43.2 minutes, with the
blocks bench at 20.6 to 23.3 minutes and the loop bench at 25.9 to 29.1, and
that of commit 4523bbd took 45.8 minutes, with the blocks bench at fast at
25.6 minutes, over half its 50. signoff runs eight benches at a time, and
for the first 25 minutes the blocks bench at every corner, the loop bench at
every corner and two pump samples held them, with a load average of 21 to
26 on eight cores. Listing the benches in another order in the configuration
changed nothing, since signoff does not start them in that order. Crowded
cores cost CPU time as well as waiting: 16 copies of one settled pump run at
once took 273 s of CPU each, against 189 s for 8 copies and about 165 s for
one (``ngspice -b`` on copies of one run folder, this machine). Every
ngspice run of the benches now holds one of a machine-wide set of slots, one
a core, for as long as its process lives, and the loop bench's serial runs
take none, since they set the length of the whole sign-off. The first
version counted the cores with nproc, which follows the OMP_NUM_THREADS=1
that signoff sets for each bench, so the whole ``.ci/run`` of commit 412e3a1
had one slot and a load average of 4, and was stopped after 7 minutes. The
count now comes from the processors online. In the whole ``.ci/run`` of
commit e6635e4 the load average stayed at 10 to 14, the loop bench took 19.7
to 23.3 minutes and the pump samples 4.5 to 10.0, but the blocks bench was
still running at 25 minutes, and the run was stopped. Each waiting run had
waited on one slot chosen ahead, so a run of the blocks bench could wait
behind a pump run of several minutes while other slots were free (one
retimer run of 25 s took 406 s). A waiting run now tries every slot each
second. The whole ``.ci/run`` of commit 35d5d82 then took 34.7 minutes, with
the blocks bench at 22.4 to 23.6 minutes, the loop bench at 16.8 to 19.8
and the pump samples at 3.5 to 11.9.

Half-width pump fault stopped at the window check
-------------------------------------------------

With the slope flat, the planted half-width pump unit took the blocks
bench's bandwidth at typical to 1.288 and 1.359 MHz, outside 1.45 to
1.55 MHz, but the same run then measured the control window at -40 C and
found 3.31% of up/down mismatch at the preset voltage, so the bench stopped
with an error before its last rows (``.ci/run`` of commit fa17630, fault
pump_half_width). signoff counts a run that gives no value as no catch.
A pump whose mismatch at the preset voltage is already over 2% has no window
about it, which is a finding and not a failed simulation. The window run now
says so and returns no window, the time model is then not run, and the bench
measures the rest, so ramp_headroom and ramp_unlocks fail for want of a
value while every other row is judged. A design run of the fault at typical
(``tclsh benches/run.tcl blocks typical`` on a scratch copy with the window
handling of commit cbeedca and the fault's patch) found no window
at -40 C (3.31%) nor at 125 C (2.34%), printed the same bandwidths and ran to
its end.

Loop gain read above the lock
-----------------------------

R2 had been picked for 1.50 MHz at typical from three figures that each read
the loop gain high. The pump slope was a chord from -100 to +100 ps about
each of eleven codes' ideal leads, and near the lock the net charge is
flatter than that chord (code 15 read 84.9 uA 8 ps either side of its lock
lead against 86.8 uA by the chord). The ring's gain came from points
measured two nanoseconds after each start over five periods, and the
segment through 1.0 GHz joined a coarse point to a lock point, which gave
518.8 MHz/V against 510.8 MHz/V in steady state. C1 was read at 1 GHz and
vdd/2 with only the ring's input on vctrl, 4.591 pF against 4.854 pF with
the pump, bias cell, preset inverter and wire at the lock voltage and
1.5 MHz. The bench now reads each of the 32 codes 8 ps either side of its
lock lead, the ring's two lock points after 20 ns over 40 periods, and the
filter with every load on vctrl.

Two effects of the bench were larger than the slope's own spread. With
ngspice's default chgtol of 10 fC no device charge limits the time step, and
the charge of a period scattered by 27 aC from one lead to the next, some 3%
of a slope read over 16 ps. At chgtol=1e-15 it scatters by 4 to 6 aC for 1.75
times the CPU time (scans of 21 leads at code 15, typical, against 6.7 aC
with a 5 ps largest step). The first periods after a change of one unit
also settle from about 0.16 fC, so with one period held before the
readings a slope read up to 3.3% off (code 13 at 82.93 uA, against 84.52 uA
with two periods held and 85.8 uA from a scan held four).

Both cost time. With two periods held and chgtol=1e-15 at every corner and
end, the blocks bench took 25.7 to 26.9 minutes in a whole ``.ci/run`` of
commit ee2b8cb, over half its 50, and its runs, given free slots first,
held back the pump benches beside it to 23.3 to 26.7 minutes of their 40
(the run was stopped). Only the settled runs at typical's own temperature,
which bandwidth_typical judges, now hold two periods at chgtol=1e-15. The
clock path decks, which had waited minutes behind the settled runs for
slots, now run beside the pump bench's first pass. With slow, fast and every
temperature end holding one period at the default tolerances and reading
8 ps either side, the whole ``.ci/run`` of commit e25fc89 (stopped before its
last pump samples and the faults) took the blocks bench to 19.7 to
21.0 minutes, but those slopes scattered from 67.0 to 88.8 uA over the codes
at slow and from 67.8 to 112.1 uA at fast, and bandwidth_cold at slow read
1.010 MHz. Those runs now read 25 ps either side, for the same periods.

Measured this way, the slope at typical runs from 83.65 uA (code 27) to
90.41 uA (code 0) and the unity-gain frequency from 1.433 to 1.543 MHz
(design run of the blocks bench at typical on the tree of commit aeaeef0).
Their ratio of 1.077 exceeds the 1.069 of 1.45 to 1.55 MHz, so no R2 puts
both ends inside. Holding three periods gave 90.64 uA at code 0 and 83.55 uA
at code 27 (the corner's four settled runs, scratch copies), so the spread
is not the bench's settling. Scans of 17 leads over +-20 ps at codes 0, 17,
18, 23, 25 and 27, held four periods, gave chords of 15 ps about the zero
within 0.5 uA of the bench's readings, while a parabola over the whole
+-20 ps gives 89.5 uA at code 0, so the high codes carry a feature of the
charge within about 10 ps of their lock lead.

Attempts at the row:

1. R2 lengthened from 17.72 to 17.90 um (4.402 kohm at 1.5 MHz), which
   centres the two ends on 1.50 MHz: 1.445 and 1.556 MHz, each 0.3 to 0.4%
   outside (design run of the blocks bench at typical with the new R2).
2. The filter's shape. The bandwidth spread is the slope spread to the power
   1/n, n being the loop gain's log slope at crossing (1.06 now). Taking 8.1%
   of slope spread to the row's 6.9% needs n of about 1.18, which leaves
   less than 55 degrees of phase margin for any place of the zero and of
   the C1 pole (loop model, with the sampling delay).

A flatter slope over the codes would take a change to the pump or the
detectors where their edges meet within about 10 ps of the lock, and was
not tried. bandwidth_typical stays on the pending list with the figures of
the last whole run.

First pass read below the settled runs
--------------------------------------

The blocks bench compares the settled runs at the corner's temperature with
the codes that the pump bench's first pass reads more than once, and fails
where they differ by more than an eighth of an LSB. With every code now
reached one unit at a time and held two periods, the settled run at slow
read code 24 4.18 ps above the first pass (design run of the blocks bench
at slow), whose repeats of codes 7, 8, 23 and 24 are second periods after
jumps of six and seven IDAC units. The comparison now takes the codes that
the first pass reads settled, code 0 from its opening pair and code 17
three periods after a change of one unit (2.18 ps at slow). The trim of
every settled run is still checked against the deck's own pick.

Bias operating points queued behind the settled runs
----------------------------------------------------

Each pump run starts with an operating point of the bias cell, a run of a
few seconds that held a slot like any other. With the settled runs of three
blocks benches holding every slot, each of them waited minutes for one, and
the benches started their later parts up to eight minutes late (design
runs of the blocks bench at the three corners beside the loop bench). The
operating point now takes no slot.
