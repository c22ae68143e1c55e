# goshift

goshift is a 1.0 GHz sampling-clock PLL for one channel of a time-interleaved
ADC, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by 20 and places the
clock's phase in 32 steps of 31.25 ps (11.25 degrees) inside the loop, so no
delay line or interpolator follows the oscillator. Each ADC channel has its
own instance on the shared reference.

The phase is set in the charge domain. Two tri-state detectors compare the
reference with the divider edge (fdiv1) and with the same edge one oscillator
period later (fdiv2, from a retimer clocked by the oscillator). Four pump units
of I_CP/4 are each steered by one detector or the other, as the coarse code
selects, and an IDAC sources fine·I_CP/640 into the filter for the whole
reference period. The loop settles where the pumps return the IDAC's charge,
which puts fdiv1 ahead of the reference by

    dt = I_DAC·T_REF/I_CP + (I_CP2/I_CP)·T_VCO

so code = 8·coarse + fine maps onto dt in steps of T_REF/640 = 31.25 ps. A
4-bit trim scales the IDAC's unit so that eight fine steps equal one coarse
step. The technique follows section II of "Beamforming Transmitter IC for
Far-Field Wireless Charging" (S.-J. Hur, J.-H. Kim, M.-S. Park, H.-W. Kim and
K.-Y. Lee, 2024), here with current-steering pumps and a down-only IDAC.

The logic (ctrl) starts the loop, searches the oscillator band, watches lock
and reruns the search when lock is lost, and walks phase and trim codes one
LSB at a time. It runs in the reference domain and counts fdiv in its own.

## Block diagram

```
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
```

## Results

Every figure below is from the `signoff run` of a whole `.ci/run` of commit
6622124 on a clean clone, the run recorded with this README. The pump is simulated from
its drawn layout, extracted by Magic (capacitance only); the other analog
blocks are schematics simulated in ngspice with the kit's models, junction
areas and estimated wire loads. Each column is one corner of
signoff/goshift.limits.toml (typical: tt, 1.8 V, 27 C; slow: ss, 1.71 V,
125 C, high resistors and capacitors; fast: ff, 1.89 V, -40 C, low resistors
and capacitors). Rows that name the ends come from the same bench's runs at
-40 and 125 C at the corner's process and supply. Every pump run holds vctrl
at the lock voltage of the band that the search holds at that corner and
temperature, from the same run's ring bench. Where a figure depends on the
code (the bandwidth and phase margin, through the pump's slope), both
extremes are printed and judged. "Goshift datasheet" (doc/datasheet.rst)
gives every row with its margin and a table of further figures, and "Phase
detectors" (doc/detectors.rst) the detector bench.

The run column names the bench and the part of it that made the figure:

| Run | What it is |
|---|---|
| blocks: ring | ring bench, every band at the corner, the bands near the chosen one at both temperature ends, the ring loaded by the divider, retimer and buffer; the lock voltage and K_VCO from two points 40 mV either side of the lock, each measured over 40 periods after 20 ns (schematic) |
| blocks: pump | pump bench at the lock voltage: the 32 codes in one transient after a first pass that picks the trim, then settled runs at the picked trim that read each code 8 ps either side of its lock lead, for its charge slope and zero of net charge, and the static current of the four units, pump fed by the bias cell; at typical each code is held two periods and the runs take chgtol=1e-15, at slow and fast it is held one period at the default tolerances and read 25 ps either side (extracted pump) |
| blocks: pump ends | settled runs of the 32 codes at -40 and 125 C, vctrl at each end's lock voltage, the trim picked at the corner's temperature held, each code held for one period at the default tolerances and read 25 ps either side of the corner's estimate of its lock lead; an end at the corner's own temperature takes the corner's runs (extracted pump) |
| blocks: filter | R2, C1 and C2 from the admittance at vctrl at 1 kHz and 1.5 MHz, vctrl held at the lock voltage, with every load that the top level puts on it: the enabled pump fed by the bias cell at code 19, and at fine codes 0 and 7, the ring's input, the preset inverter and the wire (schematics, extracted pump) |
| blocks: model | the phase-domain model in model/, with every parameter from the same run's block benches, at the least and the greatest slope, each with its code's C1 |
| blocks: pump window | the pump with its output switches held, vctrl swept from 0 to VDD with the up switch on, the down switch on and both units dumping, at -40 and 125 C (extracted pump) |
| blocks: clock path | the ring at 1.0 GHz driving the buffer into 200 fF and the divider and retimer, the retimer's setup and hold, and the refbuf, at the corner and both temperature ends (schematic) |
| loop: settling | settling run, ring and dividers behavioural (fitted to the ring bench at the corner), bias, refbuf, detectors and filter on transistors and the extracted pump, from a 0.5 ns phase error at code 19 |
| loop: transistors | every block on transistors and the extracted pump for 24 reference cycles, started in lock one LSB past the pump's offset at the loop's control voltage, figures over the last 16 |
| loop: second run | the same deck, run beside the first, started one LSB past the settling run's lock point; its step is taken from the first run's lock point (its mean lead over the last 16 cycles) |
| pump | the pump bench alone after a short ring run for the lock voltage: nominal at typical, 10 fixed-seed mismatch samples at typical, each picking its own trim, and one run at the slow corner at -40 C (extracted pump) |
| pump.toml | the pump bench of the pump's own configuration, extracted pump with the bias, detector, reference buffer, retimer, ring, divider and buffer schematics |
| logic | the RTL in Icarus, with cocotb closing its loops around the per-cycle plant model, and the transistor detectors' timing at codes 16 and 23 |
| flow | the logic through the stock OpenROAD flow on sky130hd, timed at the kit's slow and fast corners with a 5% derate (routed layout) |

| Row | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Lowest frequency of the band set (GHz) | 0.572 | 0.391 | 0.874 | at most 0.9 | blocks: ring |
| Highest frequency of the band set (GHz) | 1.592 | 1.212 | 2.242 | at least 1.1 | blocks: ring |
| Least overlap of adjacent bands (%) | 38.2 | 36.1 | 40.8 | at least 0.1 | blocks: ring |
| Cross-temperature margin (%) | 12.3 | 14.3 | 11.0 | at least 0 | blocks: ring |
| Pump slope over the codes, least and greatest (uA) | 83.65 (27), 90.41 (0) | 76.44 (2), 86.58 (0) | 87.42 (28), 98.83 (0) | | blocks: pump |
| Unity-gain frequency (MHz) | 1.445, 1.556 | 1.558, 1.749 | 1.371, 1.540 | 1.45 to 1.55 at typical, 1 to 2.5 | blocks: model |
| Unity-gain frequency at -40 C (MHz) | 1.256, 1.571 | 1.167, 1.520 | 1.371, 1.540 | 1 to 2.5 | blocks: model |
| Unity-gain frequency at 125 C (MHz) | 1.677, 1.836 | 1.557, 1.747 | 1.711, 1.817 | 1 to 2.5 | blocks: model |
| Phase margin, worse slope (deg) | 65.1 | 61.7 | 65.3 | at least 55 | blocks: model |
| Phase margin, worse end and slope (deg) | 62.8 | 61.6 | 64.2 | at least 55 | blocks: model |
| Integrated jitter, 10 kHz to 25 MHz, estimate, worse of codes 19 and 23 (ps) | 7.55 | 8.19 | 7.54 | at most 12 (stretch 9) | blocks: model |
| Reference spur, worst of 32 codes (dBc) | -44.1 | -45.4 | -41.7 | at most -35 | blocks: pump and model |
| Reference spur, worse end (dBc) | -42.9 | -45.4 | -40.6 | at most -35 | blocks: pump ends and model |
| Largest DNL after trim (LSB) | 0.159 | 0.158 | 0.178 | under 0.5 | blocks: pump |
| Largest DNL after trim at -40 C (LSB) | | 0.240 | | under 0.5 | pump |
| Largest DNL after trim, worst of 10 mismatch samples (LSB) | 0.372 (sample 6) | | | under 0.5 | pump |
| Skew of the pfd2 path behind pfd1, fitted from the coarse spans (ps) | 1.94 | 2.98 | -2.21 | -3 to 3 | blocks: pump |
| Largest DNL at -40 and 125 C, corner's trim held, worse end (LSB) | 0.230 | 0.364 | 0.232 | under 0.5 | blocks: pump ends |
| Fine span, codes 0 to 7, at -40 and 125 C, trim held (ps) | 214.6, 220.6 | 211.0, 217.6 | 216.3, 222.3 | | blocks: pump ends |
| Skew at -40 and 125 C, trim held (ps) | -5.72, 8.68 | -4.49, 2.98 | -2.21, 8.21 | | blocks: pump ends |
| Phase drift, -40 to 125 C, worst code (ps) | 21.3 | 35.5 | 17.0 | at most 62.5 | blocks: clock path, pump ends and model |
| Control window, shared by -40 and 125 C, up/down mismatch under 2% (V) | 0.302 to 1.499 | 0.285 to 1.410 | 0.326 to 1.583 | | blocks: pump window |
| Control headroom through the ramp, against that window (mV) | 485 | 540 | 383 | at least 0 | blocks: model |
| Losses of lock through the ramp | 0 | 0 | 0 | 0 | blocks: model |
| Retimer capture margin, worst of three temperatures (ps) | 437 | 293 | 356 | at least 150 | blocks: clock path |
| Lock wander, last 16 cycles (ps) | 5.64 | 2.15 | 4.46 | at most 31.25 | loop: transistors |
| Count error, last 16 cycles | 0 | 0 | 0 | 0 | loop: transistors |
| Supply power in lock (mW) | 4.96 |  |  | at most 14 at typical | loop: transistors |
| Step past the first run's lock point, and the part taken back (ps) | 38.7, 38.6 | 43.8, 44.1 | 51.9, 52.2 | a quarter of the step, and 7.81 at least | loop: second run |
| Settling, move of the last 16 cycles' mean (ps) | 1.59 | 2.14 | 0.44 | under 3.125 | loop: settling |
| Model against settling run, step response (%) | 11.3 | 9.2 | 10.1 | at most 20 | loop: settling and model |
| Logic bench, failed checks | 0 |  |  | 0 | logic |
| Outputs unknown after reset | 0 |  |  | 0 | logic |
| Worst setup slack, slow and fast (ns) | 0.750 |  |  | at least 0 | flow |
| Worst hold slack, slow and fast (ns) | 0.093 |  |  | at least 0 | flow |
| Detailed-route violations | 0 |  |  | 0 | flow |

The linear model takes the pump slope at the least and at the greatest code,
each with its code's C1, and K_VCO, R2 and C2 of the same run, with the
detector's half-period delay. R2 centres the two unity-gain frequencies on
1.50 MHz at typical (the bench prints that R2 as `r2_for_centre_kohm`). Jitter is
an estimate from device noise and simulated sensitivities: the ring's impulse
sensitivity from charge kicks in one transient, the devices' noise from
.noise at 16 bias points of the cycle with the stage nodes and bias lines
held, and R2, bias, refbuf, retimer and the detectors' own edge paths from
.noise, each shaped by the closed loop. The pump and IDAC are taken at codes
19 (the lock code) and 23 (all seven IDAC units on), and the worse estimate
is judged: a short run of the pump with both detectors at the code's locked
lead gives the states and their durations, reset included, and .noise at
each state gives the spectra.
Devices are classed by the nets they touch, so the extracted pump's devices
are classed too, and a source whose noise the switching samples is summed
with its images at multiples of the rate. K_VCO from the impulse sensitivity
is printed beside the ring bench's (0.97 to 1.03 of it). ngspice has no
periodic noise analysis and its devices are silent in transient, so no random
jitter here comes from a transient.

The detectors are hand-written static tri-state detectors sized for
matching, their reset path included. The detector bench (`make detectors`,
outside CI) ran 100 fixed-seed mismatch draws of the two detectors with the
pump's line loads and the 1.1 um reset delay inverter at typical, at commit
b0a09e4, and gave a skew of -0.43 ps mean and 3.70 ps sigma and a
difference of the two short pulses (pfd2's dn less pfd1's up) of -0.53 ps
mean and 3.68 ps sigma (schematic), against about 34 ps sigma of skew for
the former kit flip-flops. The earlier run at commit 1a13872, with the delay
inverter 0.85 um long, gave 3.67 and 3.48 ps sigma. Each of the pump's
switch pairs follows one nand of both detectors' gated lines, built as two
half-width nands with swapped inputs, so both detectors see the same
circuit. All ten of the pump bench's mismatch samples meet the DNL row, the
worst at 0.373 LSB.

The pump's charge slope is read where the loop sits. Each code is held at
its lock lead, estimated from the pump bench's first pass, and read 8 ps
either side of it, since near the lock the net charge is flatter than over
+-100 ps. At typical, where bandwidth_typical is judged, the code is held
two periods and the runs take chgtol=1e-15, which keeps a slope within
about 0.5%. Elsewhere, against bandwidth rows of 1 to 2.5 MHz, the code is
held one period at the default tolerances and read 25 ps either side, which
keeps the bench within half its minutes but leaves those slopes less
certain (see the design failure note on the loop gain). A 0.8 pF capacitor holds the down cascode's
gate against the units' switching edges, and the detectors' reset of about
450 ps at typical outlasts the 0.3 ns in which a unit's current settles
after it turns on. Even so the slope is not flat within 10 ps of the lock,
where the detectors' edges meet: at typical it runs from 83.65 uA (code 27)
to 90.41 uA (code 0), 8.1% apart, more than the 1.45 to 1.55 MHz of
bandwidth_typical allows (`make slope` runs the slope deck on its own, about
the ideal leads).

The drawn pump's own configuration, signoff/pump.toml, runs the same pump
bench around the extraction, with its DRC in both decks, LVS and its layout
fault. In the same run it ended SIGNOFF PASS: no DRC error in either deck
(density and antenna rules not run), 318 devices and 31 ports matched in
LVS, the layout fault failed LVS, and dnl_extracted read 0.151, 0.143 and
0.159, 0.143 and 0.177 LSB at typical, slow and fast. signoff/goshift.toml ended SIGNOFF
FAIL in that run on two items that are now on the pending list: 38 of its
40 rows passed, bandwidth_typical failed as listed, and the former pending
row of the skew failed because the skew now meets its row. Three of the four
faults were caught. The half-width pump unit takes bandwidth_typical to 1.251
and 1.390 MHz, but the row fails without the fault too, so signoff counts
no catch, and the fault is on the pending list with it.

One row is missed, the ring's supply ripple spur is over its limit, and the
drawn ring's own configuration is not built.
signoff/pending lists each with its reason and CI prints that list:

- bandwidth_typical reads 1.445 and 1.556 MHz at the least and greatest
  slope (codes 27 and 0) against 1.45 to 1.55 MHz. Read 8 ps either side of
  each code's lock lead, the slope spreads 8.1% over the 32 codes at
  typical, where the row allows about 7.3%, so R2, centred, leaves both ends
  0.3 to 0.4% outside. The filter's zero and pole cannot narrow the spread
  above 55 degrees of phase margin, and a flatter slope has not been tried.
- 10 mV of 50 MHz ripple on the ring's supply gives -24.2, -23.6 and
  -25.5 dBc at typical, slow and fast (`make ripple`, schematic ring),
  because the ring moves about 0.6 GHz/V with its supply. The ring needs a
  filtered supply of its own.
- The ring is not drawn yet, so signoff/vco.toml with its row
  range_high_extracted and its layout fault are not built, and every ring
  figure above is from the schematic with estimated wire loads.

The skew row, missed at slow before, reads 2.98 ps there in the blocks bench,
inside -3 to 3 ps by 0.02 ps, while the same pump deck in the pump's own
configuration reads 3.31 ps. The two netlists hold the same cells in another
order, and the figure moves by some 0.3 ps with the simulator's rounding, so
the row holds at slow by less than its own scatter. The skew also falls by
7 to 14 ps from 125 to -40 C at every corner, and the fine span moves by up
to 3% between the ends, so the trim picked at one temperature costs up to
0.364 LSB at the other (slow, -40 C), which still meets dnl_temperature.

The jitter estimate meets the stretch goal of 9 ps at every corner (8.19 ps
at slow, code 23).

The design failure notes (doc/failures.rst) record each attempt.

The run times below are from the same run, in which the benches of both
configurations shared eight cores. Every ngspice run of the benches holds
one of eight machine-wide slots while its process lives (benches/slot.tcl),
the loop bench's serial runs and the bias cell's operating points excepted,
and the blocks bench's runs take a free slot ahead of the others, since its
settled pump runs make it the longest for its minutes. Every bench took less
than half its minutes (the logic and flow times were not read in this run):

| Bench | Typical | Slow | Fast | minutes set |
|---|---|---|---|---|
| blocks | 21.7 | 18.8 | 20.2 | 50 |
| loop | 14.5 | 13.8 | 16.2 | 75 |
| pump, nominal and 10 mismatch samples, each | 3.3, and 3.4 to 15.5 | 3.5 at -40 C | | 40 |
| pump of signoff/pump.toml | 6.6 | 6.2 | 17.1 | 40 |

The planted half-width pump fault's blocks run at typical took 8.6 minutes.

The lock transient below is drawn from the loop bench's settling run at
typical in the same run, with the extracted pump and the linear model on the
same step. The tuning curves are from the ring bench (`make curves`,
schematic). The phase noise by source is drawn by `make datasheet` from the
blocks bench's noise run at typical in the same run, with the jitter of each
source (model, from device noise and simulated sensitivities, with the
extracted pump).

![lock transient at typical](doc/lock_transient.png)

![tuning curves at typical, both temperature ends](doc/tuning_curves.png)

![phase noise by source at typical](doc/phase_noise.png)

## Blocks

| Cell | Contents |
|---|---|
| bias | beta multiplier with its pair in weak inversion and a start-up latch; part of its output is a gate voltage over a high-poly resistor, which falls with temperature, so I_CP·R2 rises about 15% from -40 to 125 C; 10 uA into the pump |
| pump | four steering units of 22 uA driven by pfd1 or pfd2 per coarse bit through select gates on each true detector line, each switch pair driven from one nand of both detectors' gated lines (two half-width nands with swapped inputs) through inverters, so that the switch to vctrl makes before the dump switch breaks at the start of a pulse, a capacitor on the down cascode's gate, a follower holding the dump node at vctrl, an IDAC of seven 139 nA units and its 4-bit trim, and minimum inverters that tap the detector state for ctrl with dummies on the twin lines; drawn in Magic (layout/pump.tcl) |
| pfd | hand-written tri-state detector of static gates, three or four stages from edge to line, devices sized for matching, a common reset of about 450 ps at typical, an enable that holds both halves in reset, true outputs for the steering switches and complementary outputs for the state taps ("Phase detectors", doc/detectors.rst) |
| refbuf | reference input buffer built like the output buffer |
| retimer | three static flip-flops on the oscillator clock; fdiv2 trails fdiv1 by one period and fdiv3 by two; fdiv1 and fdiv2 carry only their detector and wire, and fdiv3 clocks ctrl |
| divider | TSPC divide-by-2 and a self-correcting static divide-by-10 |
| filter | R2 in high-poly resistor, C2 and C1 in MIM, preset switch to a vdd/2 divider that draws current only while preset |
| vco | three current-starved stages on a low-threshold 1:1 mirror, 4-bit MIM bands, a threshold-referenced floor current, level-restored outputs |
| buffer | tapered inverter chain into the 200 fF sampler |

Each block is one hand-written subcircuit in circuits/. The top level,
circuits/goshift.spice, connects them and is included by the loop decks. In
the loop decks the detectors are released by the logic's one synthesised
gate, a kit falling-edge flip-flop (sky130_fd_sc_hd__dfrtn_1) clocked by
fdiv3 with pump_en as data, and fdiv3 and the four state taps carry the
routed logic's pin and wire loads. The other controls are static levels there.

## Pump layout

The pump is the one drawn block. layout/pump.tcl places the kit's device
generators in Magic and draws its own short wires, and `make layout` runs it
in batch into build/layout/pump.gds in a few seconds. The block is
240.4 um by 321.8 um (77,355 um2).

The four steering units stand side by side in columns, with dummies at both
ends of the current-source row and the mirror references beyond them. Each
unit's gates sit in mixed n and p rows so that every detector line has one
channel, and the eight lines run on tracks of one common length with three
empty tracks between them, in the order up1b, up1, up2, up2b (and alike for
dn), so that each true line lies between its twin and its own complement.
The nets of each unit's pfd1 and pfd2 sides are routed alike. The spines and
tracks of pb, nb and ibias keep three pitches from other spines and an empty
track on each side, which brings nb's and ibias's coupling to switching nets
from 17.6 and 8.7 fF to 6.6 and 2.4 fF (extraction). The trim bank is an
interleaved array of 97 finger pairs and 3 dummy pairs, and the IDAC sources
are spread among the 100 fingers of their gate diode, with 3 dummies.
The four state taps for ctrl and their four dummies stand at the end of the
line-gate rows, where the lines end.

signoff/pump.toml checks the drawing on its own: DRC in the kit's KLayout
deck and in Magic's full rules, LVS against circuits/pump.spice,
capacitance extraction, and dnl_extracted from the pump bench with the
extracted pump and the bias, detector, reference buffer, retimer, ring,
divider and output buffer schematics (the ring sets the lock voltage at
which vctrl is held). In signoff/goshift.toml every bench that lists the pump
simulates the same extraction. The benches write parallel fingers of one
device back as one device with m before they simulate, which halves the
run time and moved the DNL by 0.001 LSB on one extraction (hand runs of
the pump bench at typical, with and without the merge).

![pump layout, drawn by layout/plot.py from build/layout/pump.gds](doc/pump_layout.png)

## Logic

ctrl is synthesisable SystemVerilog in rtl/, one module a file, with an
active-low reset. The band search waits 512 reference cycles after preset,
counts fdiv over 128 reference cycles against 128, keeps its
bracket by count (band 0 is the fastest), and sets search_fail when the
chosen band's count lies outside 107 to 154, with three retries. Lock is
declared when the running difference of divider edges and reference cycles
stays within 1 over four windows of 128, and lost when it moves by 3 from
its value at lock or from any of the last five windows' values, so a ring
0.5% fast reads as lost within five windows. While the loop runs, a
watchdog in the fdiv domain clears locked and pump_en four to five fdiv
periods after the last reference edge. Each clock domain leaves reset
through its own two-flop synchroniser, so the register port takes writes
from the third rising reference edge after rst_n rises. From the detectors'
release on, in acquisition as in lock, the slip check compares each detector
output with its twin in the other detector at the reference's falling edge
and at fdiv3's falling edge. Two detectors paired on one reference edge differ
only in the VCO period after fdiv1, whatever their error, while a cycle apart
they differ at every other instant. fdiv3's falling edge comes twelve VCO
periods after fdiv1 in every state, so it alone sees every slip, including
those at coarse 2 that fall between up1's end and dn2's start. Two reference
periods in a row with a difference at either instant reset both detectors,
which are released again on fdiv3's falling edge. The fdiv3 sample crosses
into the reference domain through a flop on the reference's rise and a second
on its fall, half a period apart, so a slip seen only there is acted on a
period sooner. fdiv is counted by a
Gray-coded counter and crosses by a two-flop synchroniser.

The logic bench checks both instants on the transistor detectors as well. It
runs two detectors of circuits/pfd.spice (schematic, tt, 27 C) from kit
inverter edges into the pump's loads and state taps, in lock and a cycle
apart at codes 16 and 23, judges the instants on their state outputs, and
replays one period of each into ctrl, where a slip must drop pfd_en and lock
must not. In the bench run of 2e06a0c, no output was active at either instant
in lock, 8.6 ns from the nearest change, and both slips differed at fdiv3's
fall 8.9 ns from the nearest change. The reference's fall saw them only
345 ps (code 16) and 127 ps (code 23) before up1 ended. The bench also models
the crossing's capture window: a reference edge within 300 ps of an fdiv3
rise reads a random mix of the count's old and new bits (fixed seed), so a
binary count fails the sweep of fdiv3 through the reference edge (the planted
fault gray_binary).

| Port | Direction | Description |
|---|---|---|
| rst_n | input | active-low reset, asserted asynchronously and released through a synchroniser in each clock domain |
| ref_clk | input | 50 MHz reference |
| fdiv3 | input | the retimer's third flop, two VCO periods after fdiv1, which clocks the fdiv domain and times pfd_en's release |
| up1, dn1, up2, dn2 | input | detector state, active high, sampled at the falls of ref_clk and fdiv3 |
| reg_addr[2:0], reg_wdata[7:0], reg_write | input | register port |
| reg_rdata[7:0] | output | read data, registered |
| band[3:0], trim[3:0] | output | oscillator band and IDAC trim |
| coarse_t[2:0], fine_t[6:0] | output | thermometer codes, changed at the reference's falling edge |
| preset, pump_en, pfd_en, osc_en, bias_en | output | analog controls; preset is high in reset |
| locked, search_fail | output | status |

Writes take effect at a rising reference edge. Unused bits and addresses
read as zero, and writes to them change nothing.

| Address | Bits | Reset | Access | Meaning |
|---|---|---|---|---|
| 0 | [4:0] | 0 | read/write | phase code, walked one LSB every 64 reference cycles |
| 1 | [3:0] | 7 | read/write | trim, walked the same way |
| 2 | [0] enable, [1] band override | 0x01 | read/write | enable low holds the loop idle with preset on; setting it again restarts from the 512-cycle wait |
| 3 | [3:0] | 0 | read/write | band used without a search while the override bit is set |
| 4 | [0] locked, [1] search_fail, [2] stopped, [4:3] failed tries | 0 | read only | status |
| 5 | [3:0] | 0 | read only | band in use |
| 6 | [4:0] | 0 | read only | code now at the pumps |
| 7 | | 0 | | unused |

`make flow` takes ctrl through the stock OpenROAD flow in $FLOW_HOME on
sky130hd into build/flow (flow/Makefile, flow/config.mk), and the `flow`
bench does the same in CI and prints its figures from the flow's reports.
The constraints (flow/ctrl.sdc) give ref_clk 20 ns and fdiv3 8 ns (up to
125 MHz), asynchronous to each other, with a 5% derate on cells and nets.
Each crossing between the two clocks (the Gray count and its synchroniser,
the watchdog's Gray toggle and armed flag, its stall flag, the detectors'
release and the slip check's fdiv3 sample) is listed in a comment and bounded
by one fdiv3 period with
`set_max_delay -ignore_clock_latency`, and has no hold check. The flow
times the routed block with the kit's ss 1.60 V 100 C Liberty as its slow
corner, the nearest view to 1.71 V and 125 C, and ff 1.95 V -40 C as its
fast one. In the run above it placed 1,652 cells on a 187.6 um square
die, with the worst setup slack (0.750 ns) on pfd_en at slow and the worst
hold slack (0.093 ns) from the reference domain's reset synchroniser to the
sequencer's timer at fast. The
routed layout's DRC and LVS were not run.

![ctrl routed by the stock OpenROAD flow, drawn by layout/plot.py from build/flow](doc/logic_layout.png)

## Running

Run the loop bench at typical and redraw its lock transient:

    make loop

Run the tests and the whole sign-off:

    make test

Each command installs the Python packages it needs (requirements.txt) first.
`make test` runs both configurations whole, the loop's and the drawn pump's,
side by side, and prints the pump's log after the loop's.
`make loop` draws and extracts the pump (`make extract`), runs the bench
outside the sign-off in build/run/loop-CORNER, and fails only when a
simulation or a measurement fails. `make blocks` does the same for the block
benches and the model (`CORNER=slow` or `fast` for the other corners),
`make pump` runs the ten mismatch samples, `make logic` the logic bench, and
`make curves` remakes the tuning-curve tables that the logic bench reads
(tests/cases/curves_CORNER.csv, from the ring bench) and their plot.
`make layout` draws the pump into build/layout, `make flow` takes the logic
through the OpenROAD flow, `make detectors` runs the two detectors
through 100 fixed-seed mismatch draws (outside the sign-off, recorded in
doc/detectors.rst), `make crossings` runs the block benches at the four
crossings of the ranges (outside the sign-off, recorded in
doc/crossings.rst), `make ripple` puts 10 mV of 50 MHz on the ring's own
supply at the three corners and prints the reference spur it gives, with the
ripple allowance beside the worse-end pump spur of the sign-off run named by
VALUES (outside the sign-off; the schematic ring gives -24.2, -23.6 and
-25.5 dBc at typical, slow and fast, over the -35 dBc limit and on the
pending list), `make slope SLOPE_CODES=0,16,31` runs the pump's charge slope
about the named codes' offsets on the extraction at vctrl = VDD/2, and
`make datasheet VALUES=... RUN_LABEL=...` redraws
the datasheet's table and plots from a sign-off run's values.csv and bench
folders. `make swap BLOCKS="vco pump"`
closes the loop with the named blocks' schematics on transistors and the
rest from the bench-only behavioural models in benches/behavioural.spice.

## Tools

The project needs `signoff`, its sign-off command, which judges the benches
against the locked limits in signoff/goshift.limits.toml and the drawn pump
against signoff/pump.limits.toml, at the typical, slow and fast corners.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. It also needs ngspice, the
sky130A PDK under $PDK_ROOT, Magic, Netgen, KLayout, Icarus Verilog, Yosys,
OpenROAD with its stock flow in $FLOW_HOME (default /opt/orfs/flow), tclsh
with tcltest, and Python 3 with NumPy, SciPy, matplotlib, pytest and
cocotb.
`.ci/run` installs the system packages, and the Makefile the Python ones.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level |
| layout/ | the pump's Magic script and the script that draws the layout plots |
| flow/ | the logic's OpenROAD flow settings, constraints and flow bench |
| benches/ | one ngspice deck a block, the loop decks, the bench script goshift.tcl with one file a concern, and the tested measurement procedures in measure.tcl |
| rtl/ | the logic, one SystemVerilog module a file |
| tb/ | the logic's cocotb bench, its reset test and their runner |
| model/ | the phase-domain model: linear loop, step response, per-cycle plant, time model, noise, spur, drift, and the plots |
| tests/ | tcltest and pytest cases, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the two configurations and the pending list |
| doc/ | the datasheet with its generated tables, the crossing runs, the bring-up record, the design review table, the design failure notes and the plots |
