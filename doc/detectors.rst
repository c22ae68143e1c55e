Phase detectors
===============

Two tri-state phase-frequency detectors share the reference. pfd1 compares
it with fdiv1 and pfd2 with fdiv2, one VCO period later, and each steers the
pump units that the coarse code gives it. A timing skew s between the two
detector paths adds s/4 to each coarse step and takes 3s/4 off the wrap, so
the two instances must match. The detector (circuits/pfd.spice) is built from
static gates with no pass transistor or keeper on the edge path.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V and ground
   * - ref
     - input
     - reference from refbuf, sets up on its rising edge
   * - fdiv
     - input
     - divider edge from the retimer, sets dn on its rising edge
   * - en
     - input
     - holds both halves in reset while low
   * - up, upb
     - output
     - up pulse and its complement, to the pump's drawn lines
   * - dn, dnb
     - output
     - dn pulse and its complement, to the pump's drawn lines

Circuit
-------

Each detector has two equal halves, up on ref and dn on fdiv, and one reset
for both. In a half the rising input edge pulls the set node low through a
two-input NAND whose other input (arm) is high only after the input has been
low since the last set. The state node q is a complex gate, q = not(hold and
set, or rst), so the set pulls it high through a series pair of pfets and the
reset clears it through a single nfet whatever the set node does. A small
inverter gives hold, the complement of q, which keeps q, disarms the half
until its input falls, and feeds the reset gate. The true line is driven from
q through two inverters and the complement line through one. The pump
switches on the true lines, and the complement lines feed only the state
taps for the logic.

From the input edge a line is reached in three stages (complement) or four
(true line). The kit flip-flop took five stages from its clock to its output,
and the former detector three or four more to its lines.

The reset is a NOR of the two hold nodes, a long-channel inverter that sets
the delay, and a NAND with en that drives rst into both halves. Within one
detector its mismatch moves the ends of up and dn together and leaves the net
up time unchanged. Between the two detectors it does not cancel. pfd1 sees
fdiv first, so its short pulse is up, while pfd2's short pulse is dn, and the
pump's fitted skew moves by about -0.27 ps for each picosecond of difference
between the two short pulses (Design review, R52). Every timed device of the
reset is therefore wide: the hold inverter (2/4 um), the NOR (2 um pfets,
1.5 um nfets), the delay inverter (1/1.1 um and 2/1.1 um) and the rst
driver's 6 um pfet. The NOR has two pfet stacks with their inputs in swapped
order, so that either half's hold reaches rst through the same circuit.

The set node must be high again well before the reset arrives. A set still
low at the reset slowed the later half's clear, and because pfd1 sees fdiv
first and pfd2 sees the reference first, the two detectors came out skewed
(see the design failure notes).

Nominal figures
---------------

The detector bench (benches/detectors.sp) drives the two detectors as the
pump bench does, the reference through one kit ``inv_8`` with 20 fF of wire
and each divider edge through its own ``inv_8`` with 10 fF. fdiv1 leads the
reference by 0.5 ns and fdiv2 trails fdiv1 by 1 ns. Each line is loaded as
at the pump, from the pump's own gates (benches/line_loads.spice). A true
line carries 30 fF of wire, the line gate of each of the four pump units
(``pump_nand2``, two of them selected) and the dummy inverter of the state
tap. A complement line carries 30 fF and the tap inverter (``pump_inv``).
The detector's offset is its net up time (up width less dn width) less the
lag of the reference behind its divider edge, each edge taken where the true
line crosses half supply. The skew s is pfd2's offset less pfd1's. The
short-pulse difference is pfd2's short dn pulse less pfd1's short up pulse.

The delay inverter was 0.85 um long when the figures of this section were
taken. It is now 1.1 um long, which widens the reset pulse to 334.6, 449.6
and 616.2 ps at fast, typical and slow (``benches/pfd.sp``, schematic,
commit 424615e) so that the narrowest pump pulse clears the drivers. The
corner runs below were not repeated with it, while the 100 draws of the next
section were.

The figures below come from the schematic at commit 1a13872, one run at each
corner of ``tclsh benches/detectors.tcl -corner CORNER -draws 0`` (skew,
short pulses, power) and of ``tclsh benches/sim.tcl pfd CORNER`` (one
detector with the same loads: reset pulse, delay from the reference to up,
crossing gap). The reset pulse is the later half's width with both inputs
together, and the crossing gap is the largest distance between a line and
its complement at half supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow (ss, 1.71 V, 125 C)
     - fast (ff, 1.89 V, -40 C)
   * - Skew s (ps)
     - -2.12
     - -2.59
     - -1.87
   * - pfd1's short up pulse (ps)
     - 369.8
     - 501.9
     - 276.9
   * - Short-pulse difference (ps)
     - -0.02
     - -0.06
     - 0.00
   * - Reset pulse, one detector (ps)
     - 376.4
     - 509.3
     - 282.7
   * - Reference to up (ps)
     - 214.8
     - 275.6
     - 165.8
   * - Crossing gap (ps)
     - 33.8
     - 44.3
     - 28.6
   * - Both detectors' power at 50 MHz (uW)
     - 154.5
     - 143.4
     - 167.5

The complement line carries only its tap, so it runs ahead of the true line
by the crossing gap. The pump no longer switches on it, so the gap costs
nothing.

The reset pulse of the one-detector bench moved little with the matched
reset. With the former line loads in both runs, it read 280.8, 370.4 and
510.6 ps at fast, typical and slow with the detector of commit 1f996bb and
282.7, 376.4 and 509.3 ps with that of commit 9802de1 (``tclsh
benches/sim.tcl pfd CORNER``, schematic).

Each detector presents 5.7 um of gate width on its input (the set nand's
3 um nfet and 0.84 um pfet, and the arm gate), against 1.06 um on the kit
flip-flop's clock pin. The reference carries both detectors. The refbuf,
retimer, buffer and edge noise benches load each detector input with the
detector itself, its lines loaded as at the pump where the input sets them.
At typical the refbuf's delay reads 197.3 ps and its rise 65.7 ps, and the
retimer's clock to fdiv1 195.5 ps (``signoff sim signoff/goshift.toml blocks
--corner typical`` at commit c2a2f3e, schematic), against 191.9, 50.1 and
191.6 ps with the kit flip-flop's clock stage as the load (``tclsh
benches/sim.tcl refbuf typical`` and the buffer deck by hand at commit
1f996bb). The retimer's setup and hold did not move.

Mismatch
--------

The bench runs 100 fixed-seed draws of the kit's device mismatch at typical,
from the switches and models of the kit's ``tt_mm`` section and
``.option seed=N`` for draw N, with::

    make detectors

Each draw has its own run folder under build/detectors/typical and prints
its skew and its short-pulse difference. The run of seeds 1 to 100 at commit
b0a09e4, with the delay inverter 1.1 um long, ``make detectors
DETECTOR_JOBS=2`` on the schematic at typical, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean (ps)
     - Sigma (ps)
     - Largest (ps)
   * - Skew s
     - -0.43
     - 3.70
     - -8.45 (seed 27)
   * - Short-pulse difference
     - -0.53
     - 3.68
     - -11.75 (seed 18)

The earlier run of the same seeds at commit 1a13872 (the detector of 9802de1
with the pump's line loads and true-line edges, its delay inverter 0.85 um
long) gave a skew of -1.40 ps mean, 3.67 ps sigma and -9.37 ps at worst
(seed 27), and a short-pulse difference of -0.48 ps mean, 3.48 ps sigma and
-11.15 ps at worst (seed 18).

The target is 6 ps sigma of skew. The short-pulse difference enters the
pump's skew at about -0.27 ps a picosecond, so its 3.68 ps sigma adds about
1.0 ps sigma there. The former detector of 42a31fb, with four nor gates on
each complement line and each edge taken as the mean of a line and its
complement, gave -2.36 ps mean, 3.07 ps sigma and -9.98 ps at worst (seed
53) of skew. The detector of 1f996bb, with its single-stack reset and
0.42 um nfets, gave over seeds 1 to 40 in the present bench (``tclsh
benches/detectors.tcl -draws 40 -jobs 2`` on a scratch tree of commit
d0a91a6 with that detector) a skew of -1.50 ps mean, 4.62 ps sigma and
-15.10 ps at worst, and a short-pulse difference of 14.31 ps mean, 6.89 ps
sigma and 36.12 ps at worst. The same seeds of the run at 1a13872 gave 3.82
and 3.60 ps sigma, so the present bench, not the matched reset, raised the
skew's sigma over the former figure.

Area alone would have needed about 30 times the kit flip-flop's device area.
The kit's nfet mismatch grows steeply at minimum width and length (a
0.42/0.15 um nfet has 55 mV sigma against 13 mV from its area), so every
timed nfet is at least 1 um wide.

Edge noise
----------

The jitter estimate counts the detector's own edge path as a source beside
the refbuf and the retimer (benches/edge_noise.sp). One half of a detector
is held at each of its four stage nodes in turn (set, q, the inverted q and
the true line with its pump loads) at half supply, with its input high and
arm held high as it is while the set passes. .noise gives the noise current
in the held node, and the stage's current and load convert it to edge time.
Both halves of both detectors switch the pump, each detector steering half
the units at codes 19 and 23, so the four paths add one path's variance. At
typical the stages drive 0.84, 0.47, 0.65 and 1.51 mA into 12, 65, 20 and
68 fF (``tclsh benches/sim.tcl edge_noise typical refbuf retimer pfd`` at
commit 8c51a53, schematic). The detector's share of the jitter estimate is
0.002% at typical, as are the refbuf's and the retimer's 0.001% each
(``signoff sim signoff/goshift.toml blocks --corner typical`` at commit
c2a2f3e, model, an estimate from device noise and simulated sensitivities).

Devices that carried the kit detector's skew
--------------------------------------------

Before the detector was redrawn, the former detector (two ``dfrtp_1``
flip-flops, an ``o21a`` reset gate and output buffers) was run in the same
bench with one device's mismatch at a time. A private copy of the kit
flip-flop, made in the run folder, put a source in series with each
transistor's gate, set to one sigma of that device's threshold mismatch in
the kit's model, on pfd2 alone at typical. The skew moved by the amounts
below, the largest first (schematic, nominal otherwise).

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Function
     - One sigma (mV)
     - Skew moved (ps)
   * - X11, nfet
     - 0.42/0.15
     - output latch stack on the slave node
     - 55.4
     - 5.4 (up and dn flip-flops alike)
   * - X26, hvt pfet
     - 0.42/0.15
     - reset pull-up of the output latch
     - 21.9
     - 3.5 to 3.6
   * - X5, nfet
     - 0.65/0.15
     - output pull-down
     - 32.2
     - 3.3 to 3.4
   * - X17, nfet
     - 0.42/0.15
     - clock input inverter
     - 55.4
     - 2.6 to 3.4
   * - xm1, xm17, nfet
     - 0.84/0.15
     - first output buffer
     - 24.3
     - 2.3 to 2.4
   * - X19, hvt pfet
     - 1.0/0.15
     - output pull-up
     - 14.2
     - 2.1
   * - X25, hvt pfet
     - 0.42/0.15
     - slave transmission gate
     - 21.9
     - 1.7

The 56 flip-flop devices of one detector added up in quadrature to 11.8 ps
and its 32 buffer devices to 4.5 ps. The skew was carried by a few minimum
nfets at the output latch, the reset and the clock input, and by the first
buffer stage, each timed on a slow internal node. The hand-written detector
has no minimum device on a timed node.

Product benches
---------------

The pump bench runs the two detectors from their schematic around the
extracted pump (``make layout`` first). The runs below used the pump and
benches of commit e418063, before the lock voltage and the state taps, with
vctrl held at VDD/2.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``signoff sim signoff/pump.toml pump --corner typical``
     - dnl_extracted 0.279 LSB, coarse spans 251.0, 251.6, 258.1 and 239.3 ps
   * - ``signoff sim signoff/pump.toml pump --corner slow``
     - dnl_extracted 0.542 LSB (missed), coarse spans 248.5, 250.0, 251.7 and 249.9 ps, the worst step from code 15 to 16 at 14.3 ps
   * - ``signoff sim signoff/pump.toml pump --corner fast``
     - no value, the second pass started from an operating point with the reference at 0.84 V and 3.4 mA into vctrl, twice; the former detector in the same run gave 0.360
   * - ``signoff sim signoff/goshift.toml pump --corner typical --samples 10 --seed 1``
     - dnl_mismatch 0.268 to 0.513 LSB over samples 10001 to 10010, one over 0.5 (sample 10001); dnl_nominal 0.279, dnl_slow_cold 0.302
   * - ``tclsh benches/sim.tcl pfd typical``
     - pfd_reset_ps 370.4, pfd_skew_ps -0.02, pfd_delay_ps 202.4, pfd_cross_ps 5.22, pfd_en_low_mv 0.0005, residual -1.05 to 1.16 ps over leads of -2 to 2 ns

The ten samples read 0.513, 0.363, 0.336, 0.268, 0.308, 0.289, 0.368, 0.306,
0.310 and 0.306 LSB. The former detector gave 0.276 to 0.947 LSB on the same
draw, five samples over 0.5. The worst step of sample 10001 is again the one
from code 15 to 16, 16 ps short, while its coarse spans (248.7, 245.7, 257.4
and 248.1 ps) show only 2.5 ps of skew between the detectors.

The coarse spans of the pump bench follow the detector's reset pulse as well
as the skew between the detectors, since each detector's short pulse is up on
pfd1 and dn on pfd2 (Design review, R24). Hand runs of the same bench with the delay inverter's channel
changed (extracted pump, schematic detectors) gave the skew fitted from the
spans (the mean of the first three less the wrap) below.

.. list-table::
   :header-rows: 1

   * - Delay inverter length (um)
     - Reset pulse at slow (ps)
     - Slow, fitted skew (ps) and DNL (LSB)
     - Samples 10001 and 10002 at typical, fitted skew (ps) and DNL (LSB)
   * - 0.25
     - 350
     - 38.1, 0.371
     - 28.6 and 34.1, 0.347 and 0.329
   * - 0.5
     - 493
     - 0.2, 0.542
     - 2.5 and 5.1, 0.513 and 0.363
   * - 0.8
     - not run
     - -15.4, 0.780
     - sample 10001 only: 0.534

The shorter reset lowers the largest DNL only because the trim then spreads
a 30 ps skew over the steps, so the detector kept the 0.5 um channel, where
the pump's fitted skew is least. At 0.5 um the worst step of the slow corner
and of sample 10001 is the one from code 15 to 16. These runs used the
former reset path with its 0.42 um delay nfet. The matched reset has a
1/0.85 um delay inverter, chosen for the same reset pulse within 2% at the
three corners, and its length remains the knob for the pump's fitted skew.
