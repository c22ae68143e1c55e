Design failures
===============

Each entry is a failure met while the design was built, with its cause and
the fix now in the sources. Every figure here is from the schematic: from the
block's own bench run by hand with ``tclsh benches/sim.tcl`` at typical
unless a corner is named, from a ``make swap`` run of the loop where the note
says so, or from a scratch copy of a bench where the note says so.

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
