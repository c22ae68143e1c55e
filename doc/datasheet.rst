goshift datasheet
=================

goshift is a 1.0 GHz sampling-clock PLL for one channel of a time-interleaved
ADC, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by 20 and places the
phase of its clock in 32 steps of 31.25 ps (11.25 degrees) inside the loop, so
no delay line or interpolator follows the oscillator. Each ADC channel has its
own instance on the shared reference, and the ADC's timing-skew estimator sets
each channel's phase and trim through a small register port.

Description
-----------

The loop is an integer-N charge-pump PLL with a divide ratio of 20. Two
tri-state detectors compare the buffered reference with the divider edge
(fdiv1) and with the same edge one oscillator period later (fdiv2, from a
retimer clocked by the oscillator). Four pump units of I_CP/4 are each steered
by one detector or the other as the coarse code selects, and an IDAC sources
fine·I_CP/640 into the filter for the whole reference period. The loop settles
where the pumps return the IDAC's charge, which puts fdiv1 ahead of the
reference by

::

   dt = I_DAC·T_REF/I_CP + (I_CP2/I_CP)·T_VCO

so that code = 8·coarse + fine maps onto dt in steps of T_REF/640 = 31.25 ps.
A coarse step is a quarter of the oscillator period (250 ps). A 4-bit trim
scales the IDAC's unit by -24% to +24% in steps of 3.2%, so that eight fine
steps can be made equal to one coarse step on the chip as built. The technique
follows section II of "Beamforming Transmitter IC for Far-Field Wireless
Charging" (S.-J. Hur, J.-H. Kim, M.-S. Park, H.-W. Kim and K.-Y. Lee, 2024),
here with current-steering pumps and a down-only IDAC.

The oscillator is a three-stage current-starved ring with 16 bands of switched
MIM capacitors. The band is chosen once by a search after power-up and held
under lock, because a band switch would throw the sampling phase by many
steps. The control range of the chosen band absorbs the drift from -40 to
125 C.

The logic (ctrl) starts the loop, searches the band, detects lock and loss of
lock, reruns the search when lock is lost, and walks phase and trim codes one
LSB at a time. It runs in the reference domain and counts fdiv in its own
domain through a Gray-coded counter and a two-flop synchroniser.

Block diagram
-------------

::

   ref ──► refbuf ──┬──────────► pfd1 ──► up1, dn1 ──┐
                    └──────────► pfd2 ──► up2, dn2 ──┤
                            fdiv1 ▲   ▲ fdiv2         ▼
                                  │   │             pump ◄── bias
                               retimer ◄─┐            │  ◄── coarse_t, fine_t, trim
                         fdiv3 ◄──┤      │            ▼ vctrl
                               divider ◄─┴── clk_div ── vco ◄── filter
                                                        │
                                             clk_out ───┴──► buffer ──► out (200 fF)

   ctrl (reference domain): sequencer, band search, lock detector, registers,
   code controller; fdiv3 and the detector state from taps at the pump in;
   band, codes, trim, preset,
   pump_en, pfd_en, osc_en, bias_en out

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Block
     - Contents
   * - bias
     - Beta multiplier with its pair in weak inversion and a start-up latch. It
       delivers 10 uA into the pump's mirror.
   * - pump
     - Four steering units driven by pfd1 or pfd2 per coarse bit, a follower
       that holds the dump node at vctrl, an IDAC of seven units and its 4-bit
       trim, and minimum inverters that tap the detector state for ctrl, with
       dummies on the twin lines. This block is drawn in Magic.
   * - pfd
     - Hand-written tri-state detector of static gates sized for matching,
       with a common reset delay and an enable that holds both halves in
       reset. Two instances.
   * - refbuf
     - Reference input buffer, built like the output buffer.
   * - retimer
     - Three static flip-flops on the oscillator clock. fdiv2 trails fdiv1 by
       one oscillator period and fdiv3 by two. fdiv3 clocks ctrl, so the
       logic loads no detector edge.
   * - divider
     - TSPC divide-by-2 and a self-correcting static divide-by-10.
   * - filter
     - R2 in high-poly resistor, C2 and C1 in MIM, and a preset switch to a
       vdd/2 divider that draws current only while preset is asserted.
   * - vco
     - Three current-starved stages on a low-threshold mirror, 4-bit MIM
       bands, a threshold-referenced floor current and level-restored outputs.
   * - buffer
     - Tapered inverter chain into the 200 fF sampler.
   * - ctrl
     - Synthesisable SystemVerilog: sequencer, band search, lock detector,
       register block and code controller.

Ports
-----

The analog macro is the subcircuit goshift (one hand-written SPICE file a
block, connected at the top level). Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - ref
     - input
     - 50 MHz CMOS reference
   * - out
     - output
     - 1.0 GHz sampling clock into the 200 fF sampler
   * - b0 to b3
     - input
     - oscillator band, from ctrl's band[3:0]; band 0 is the fastest
   * - c0 to c2
     - input
     - coarse thermometer code, from coarse_t[2:0]
   * - f0 to f6
     - input
     - fine thermometer code, from fine_t[6:0]
   * - t0 to t3
     - input
     - IDAC trim, from trim[3:0]
   * - bias_en, osc_en, pump_en, pfd_en
     - input
     - enables of the bias, the oscillator, the pumps and the detectors;
       pfd_en low holds both detectors in reset
   * - preset
     - input
     - connects the filter to its vdd/2 divider; a kit inverter inside the
       macro drives the complementary gates
   * - fdiv3
     - output
     - the retimer's third flop, to ctrl's fdiv domain
   * - up1_state, dn1_state, up2_state, dn2_state
     - output
     - detector state from the taps at the pump, to ctrl's slip check

In the loop testbenches pfd_en is released by a kit falling-edge flip-flop
(sky130_fd_sc_hd__dfrtn_1) clocked by fdiv3, and the other controls are
static levels.

The ports of the logic are listed below. Codes and the trim change at the
falling edge of the reference, when the pumps are idle.

.. list-table::
   :header-rows: 1
   :widths: 34 12 54

   * - Port
     - Direction
     - Description
   * - rst_n
     - input
     - active-low reset, asserted asynchronously and released through a
       two-flop synchroniser in each clock domain
   * - ref_clk
     - input
     - 50 MHz reference
   * - fdiv3
     - input
     - the retimer's third flop, two oscillator periods after fdiv1
   * - up1, dn1, up2, dn2
     - input
     - detector state, active high, sampled at the falls of ref_clk and
       fdiv3 from the detectors' release on
   * - reg_addr[2:0], reg_wdata[7:0], reg_write
     - input
     - register port, written at a rising reference edge
   * - reg_rdata[7:0]
     - output
     - read data, registered
   * - band[3:0], trim[3:0]
     - output
     - oscillator band and IDAC trim
   * - coarse_t[2:0], fine_t[6:0]
     - output
     - thermometer codes
   * - preset, pump_en, pfd_en, osc_en, bias_en
     - output
     - analog controls; preset is high in reset
   * - locked, search_fail
     - output
     - status

Registers
---------

Writes take effect at a rising reference edge, from the third one after
rst_n rises. Unused bits and addresses read as zero, and writes to them
change nothing.

.. list-table::
   :header-rows: 1
   :widths: 10 24 10 14 42

   * - Address
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0
     - [4:0]
     - 0
     - read/write
     - phase code, walked one LSB every 64 reference cycles
   * - 1
     - [3:0]
     - 7
     - read/write
     - trim, walked the same way
   * - 2
     - [0] enable, [1] band override
     - 0x01
     - read/write
     - enable low holds the loop idle with preset on; setting it again
       restarts from the 512-cycle wait
   * - 3
     - [3:0]
     - 0
     - read/write
     - band used without a search while the override bit is set
   * - 4
     - [0] locked, [1] search_fail, [2] stopped, [4:3] failed tries
     - 0
     - read only
     - status
   * - 5
     - [3:0]
     - 0
     - read only
     - band in use
   * - 6
     - [4:0]
     - 0
     - read only
     - code now at the pumps
   * - 7
     -
     - 0
     -
     - unused

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply vdd
     - 1.71 to 1.89 V
   * - Junction temperature
     - -40 to 125 C
   * - Reference
     - 50 MHz rail-to-rail square wave; simulated with 500 ps edges through
       50 ohm and a 1 pF pad
   * - Output load
     - 200 fF sampler
   * - Temperature drift under lock
     - -40 to 125 C and back within 1 ms, band held

Every row of the specification is checked at three corners, which pair the
process with the worse supply and temperature for it and with the kit's
resistor and MIM capacitor spread.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - typical
     - tt
     - 1.80
     - 27
     - nominal
   * - slow
     - ss
     - 1.71
     - 125
     - high
   * - fast
     - ff
     - 1.89
     - -40
     - low

Rows that name a temperature end (cold, hot) run the same bench at -40 and
125 C at the corner's process and supply. The crossings of these ranges (slow
process cold, fast process hot at low supply, and passives against
transistors) are not sign-off corners. Their block bench runs are recorded
in "Crossings of the ranges", and the DNL at the slow corner at -40 C is a
row of its own (dnl_slow_cold).

Start-up and operation
----------------------

Reset holds preset high with the bias, the oscillator, the pumps and the
detectors off, so the filter sits at vdd/2. After rst_n is released with the
enable bit set, ctrl raises bias_en and osc_en and waits 512 reference cycles
for the filter to settle at the preset voltage. It then searches the 16 bands
by counting fdiv over 128 reference cycles against 128, keeps its bracket by
count, and chooses the band whose count is nearer 128. A chosen count outside 107 to 154
means that 1.0 GHz lies beyond the band set's reach from the preset voltage.
ctrl then sets search_fail, retries three times and stops, with the number of
failed tries in the status register. With the band override bit set, the
band of address 3 is used and the search is skipped.

With a band chosen, ctrl releases preset and raises pump_en. pfd_en rises on
the next falling edge of fdiv3, so both detectors start in the same reference
cycle. locked is asserted when the running difference of divider edges and
reference cycles stays within 1 over four windows of 128 cycles. The time
from power-up to locked in the time model is given with the further figures
below. locked falls when that difference moves by 3 from its value at lock or
from its value at any of the last five windows, and the search is then run
again. A rerun may choose another band, so the ADC must treat a fall of
locked as a loss of the sampling phase.

The phase code and the trim are written at addresses 0 and 1 at any time.
ctrl walks the code at the pumps one LSB every 64 reference cycles (1.28 us),
and the loop follows each step. A write from code 31 to 0 moves the phase
back by 31 LSB, so the walk passes through every code on the way, for about
40 us. The time model walks the code from 19 to 31, to 0 and back at each
corner, and its losses of lock are given with the further figures. The reset
trim is 7. The pump bench picks the trim from its measured coarse and fine
steps, and the trim it picked at each corner is given with the further
figures. In the product the skew estimator writes the trim.

From the detectors' release on, in acquisition as in lock, ctrl compares
each detector output with its twin in the other detector at the falling
edges of the reference and of fdiv3. Two periods in a row with a difference
(the detectors a cycle apart after a runt or an extra reference edge) reset
both detectors, which are released again on fdiv3's falling edge. When the reference stops, a watchdog in the fdiv
domain clears locked and pump_en four to five fdiv periods after its last
edge.

The first closing of the loop on transistors, block by block, is recorded in
"Loop bring-up".

Electrical characteristics
--------------------------

Every figure below is from one CI sign-off run, named in the title of each
table. The pump is simulated from its drawn layout, extracted by Magic
(capacitance only). The other analog blocks are schematics simulated in
ngspice with the kit's models, junction areas and estimated wire loads. Each
corner column gives the value and, in parentheses, its margin, the distance
to the limit in the row's unit, which is negative where the row is missed.
Rows with mismatch samples give the worst sample. The status names each miss,
and "pending" marks a row on the project's open list, which is printed below
the table with its reason.

The run column names the bench and its part, then what was simulated:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Run
     - What it is
   * - blocks: ring
     - ring bench, every band at the corner and the bands near the chosen one
       at both temperature ends, the ring loaded by the divider, retimer and
       buffer, the lock voltage and K_VCO from two points 40 mV apart, each
       measured over 40 periods after 20 ns
   * - blocks: pump
     - pump bench, the 32 codes in one transient after a first pass that
       picks the trim, then settled runs that read each code 8 ps either side
       of its lock lead, held two periods at typical, and one period and
       read 25 ps either side at slow and fast, pump fed by the bias cell
   * - blocks: pump ends
     - the 32 codes at -40 and 125 C with the trim picked at the corner's
       temperature held, each code held for one period and read 25 ps
       either side of the corner's estimate of its lock lead
   * - blocks: filter
     - the admittance at vctrl at 1 kHz and 1.5 MHz, held at the lock
       voltage, with the pump, bias cell, ring input, preset inverter and
       wire on it
   * - blocks: model
     - the phase-domain model, with every parameter from the same run's block
       benches
   * - blocks: noise
     - the ring's impulse sensitivity from charge kicks in one transient, and
       .noise of every block at its bias points
   * - blocks: clock path
     - the ring at 1.0 GHz driving the buffer into 200 fF and the divider and
       retimer, with the retimer's setup and hold and the refbuf, at the
       corner and both temperature ends
   * - blocks: time model
     - the per-reference-cycle model of the loop under its logic: start-up,
       search, lock, code walks and temperature ramps
   * - loop: settling
     - settling run from a 0.5 ns phase error at code 19, ring and dividers
       behavioural (fitted to the ring bench at the corner), the rest on
       transistors
   * - loop: transistors
     - every block on transistors for 24 reference cycles, started in lock,
       figures over the last 16
   * - loop: second transistor run
     - the same deck, run beside the first, started one LSB past the settling
       run's lock point, its step taken from the first run's lock point (its
       mean lead over the last 16 cycles), for the correction
   * - pump
     - the pump bench alone, 10 fixed-seed mismatch samples at typical, each
       picking its own trim
   * - pump.toml: pump
     - the pump bench of the drawn pump's own configuration, with the bias,
       detector, reference buffer and retimer schematics
   * - logic
     - the RTL in Icarus, with cocotb closing its loops around the
       per-cycle plant model
   * - flow
     - the kit's stock OpenROAD flow on sky130hd at its slow and fast corners
       with a 5% derate

The table below and the further figures are from the whole ``.ci/run`` of
commit 35d5d82 on a clean clone, with the matched detectors and every pump
run at the lock voltage.

.. include:: datasheet_rows.rst

Jitter and phase noise are estimates from device noise and simulated
sensitivities. ngspice has no periodic noise analysis and its devices are
silent in transient, so no random jitter here comes from a transient. The
pump and IDAC noise is taken at codes 19 (the lock code) and 23 (all seven
IDAC units on), each from .noise at each state of a short run of the pump
with both detectors at the code's locked lead, weighted by the states'
durations in that run, and every source that the switching samples is summed
with its images at multiples of its rate. The worse of the two codes is
judged. The refbuf, the retimer and one detector half each give an edge
noise from .noise with their stage nodes held at mid-rail, converted to time
by the stage's current and load. The detector's counts once for its four
halves, since each detector steers half the units at these codes. The
ramp_headroom row is judged against the control window that the pump's
sweeps at -40 and 125 C share, where the up/down mismatch stays under 2%. The
linear model takes the pump slope at the least and at the greatest code, each
read 8 ps either side of the code's lock lead and taken with its code's C1,
and K_VCO, R2 and C2 of the same run, with the detector's half-period delay.
R2 centres the two unity-gain frequencies at typical on 1.50 MHz. The slope
spreads 8.1% over the codes at typical, so both lie 0.3 to 0.4% outside the
1.45 to 1.55 MHz of bandwidth_typical, which is on the pending list.

The ring has no filtered supply yet. With 10 mV of 50 MHz ripple on its
supply and vctrl held at the lock point, the ring bench gives a reference
spur of -24.2, -23.6 and -25.5 dBc at typical, slow and fast (``make
ripple`` on the tree of fa17630, schematic ring, outside the sign-off). The spur grows in
proportion to the ripple. It adds in amplitude to the pump's own reference
spur, so with the worse-end pump spurs of the CI run of fa17630 (-42.4,
-44.8 and -40.2 dBc, each at 125 C) the two together stay at or under
-35 dBc only while the supply carries at most 1.66, 1.82 and 1.50 mV at
50 MHz, and ripple of 10 mV in step with the reference shifts the locked
phase by up to 19.6, 21.0 and 16.9 ps (``make ripple VALUES=...`` with that
run's values.csv, on the tree of fa17630, schematic ring, outside the
sign-off). This miss is on the pending list.

Further figures that the same run's benches print, and that no row holds,
are listed below.

.. include:: datasheet_characteristics.rst

Plots
-----

.. figure:: tuning_curves.png

   Tuning curves of every band at -40 C and 125 C at typical (tt, 1.8 V),
   from the ring bench on the schematic (benches/curves.tcl, by
   ``make curves``). A rerun of the bench at commit 91ed792 wrote the
   committed table exactly, and the bands near the chosen one, which the CI
   run of commit 82e055c measured at both ends, agree with it within 0.03%.

.. figure:: lock_transient.png

   Lock transient at typical from a 0.5 ns phase error at code 19, the loop
   bench's settling run (ring and dividers behavioural, the other blocks'
   schematics and the extracted pump on transistors) with the linear model
   on the same step, from the loop bench in the whole ``.ci/run`` of commit
   35d5d82 (``python3 -m model.plots lock`` on its folder).

.. figure:: phase_noise.png

   Phase noise at the output by source at typical, each source labelled with
   its rms jitter from 10 kHz to 25 MHz. This is an estimate from device noise
   and simulated sensitivities (model), from the blocks bench's noise run,
   with the extracted pump. The run is named in the plot's title.

.. figure:: spur_codes.png

   Reference spur of each phase code at each corner, from the pump bench's
   current waveform of every code (extracted pump) through the measured
   filter and the ring's gain (model). The codes with seven fine units are
   the worst, because the spur follows the IDAC's current, whose charge the
   pumps return as a short pulse each period.

.. figure:: phase_steps.png

   DNL of the 32 circular phase steps after trim at each corner (blocks
   bench), and of the pump bench's ten mismatch samples at typical (grey),
   with the extracted pump. The right axis gives the step in ps. The largest
   steps of the samples fall at coarse boundaries, where the timing skew
   between the two detectors adds to the step and no trim corrects it.

.. figure:: temperature_ramp.png

   Temperature ramps from -40 C to 125 C and back, and from 125 C to -40 C and
   back, each in 1 ms with the band held, from the time model (model) with the
   ring's curves at both ends, the pump gains and the filter of each corner's
   blocks bench. The shaded band is the control voltage's range within each
   reference period, the dotted lines are the edges of each corner's measured
   control window (the part that the pump's sweeps at -40 and 125 C share),
   and the legend gives the least headroom of each ramp.

Layout
------

.. figure:: pump_layout.png

   The pump, drawn in Magic from the kit's device generators by
   layout/pump.tcl, 240.4 um by 321.8 um, plotted from its GDS by
   layout/plot.py.

The four steering units stand side by side in columns, with dummies at both
ends of the current-source row and the mirror references beyond them. Each
detector line runs on a track of one common length, with three empty tracks
to the next, and each true line lies between its twin and its own
complement. The nets of each unit's pfd1 and pfd2 sides are routed alike,
and the bias spines keep clear of switching wires. The trim bank and the
IDAC sources are interleaved arrays with dummies at their ends.
In the whole ``.ci/run`` of commit 35d5d82 the drawn pump had no DRC error
in the kit's KLayout deck or in Magic's full rules (density and antenna rules
were not run), and matched its schematic in LVS (318 devices and 31 ports).

.. figure:: logic_layout.png

   The logic (ctrl) routed by the kit's stock OpenROAD flow on sky130hd
   (the flow bench in the whole ``.ci/run`` of commit 077d221, routed
   layout), 1,652 cells on a 187.6 um square die, drawn by layout/plot.py. Its slack and route
   violations are the rows setup_slack, hold_slack and route_violations
   above, from the same flow in the CI run. The routed layout's DRC and LVS
   were not run.
