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

so code = 8·coarse + fine maps onto dt in steps of T_REF/640 = 31.25 ps. The
technique follows section II of "Beamforming Transmitter IC for Far-Field
Wireless Charging" (S.-J. Hur, J.-H. Kim, M.-S. Park, H.-W. Kim and K.-Y. Lee,
2024), here with current-steering pumps and a down-only IDAC.

## Block diagram

```
ref ──► refbuf ──┬──────────► pfd1 ──► up1, dn1 ──┐
                 └──────────► pfd2 ──► up2, dn2 ──┤
                         fdiv1 ▲   ▲ fdiv2         ▼
                               │   │             pump ◄── bias
                            retimer ◄─┐            │  ◄── coarse_t, fine_t, trim
                               ▲      │            ▼ vctrl
                            divider ◄─┴── clk_div ── vco ◄── filter
                                                     │
                                          clk_out ───┴──► buffer ──► out (200 fF)
```

## Results

Every figure below is from the schematic (no block is drawn yet), simulated in
ngspice with the kit's models, junction areas and estimated wire loads. Each
column is one corner of signoff/goshift.limits.toml (typical: tt, 1.8 V, 27 C;
slow: ss, 1.71 V, 125 C, high resistors and capacitors; fast: ff, 1.89 V,
-40 C, low resistors and capacitors). The run column names the bench that
printed the figure, in `signoff sim signoff/goshift.toml BENCH --corner
CORNER` and again, with the same values, in the `signoff run` of CI. The run
times are those of CI, where about six benches share eight cores. The loop
figures come from the whole transistor deck, started at code 19 (coarse 2,
fine 3, trim 7) with a 0.5 ns phase error and run for 100 reference cycles.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Lock wander, last 16 reference cycles (ps) | 14.8 | 18.7 | 9.1 | 31.25 | loop |
| Count error, last 16 reference cycles | 0 | 0 | 0 | 0 | loop |
| Settled lead of fdiv1 at code 19 (ps) | 603.0 | 633.8 | 617.3 | | loop |
| Same lead from the pump bench (ps) | 599.4 | 610.8 | 603.7 | | loop |
| Supply power in lock (mW) | 3.72 | 3.25 | 4.22 | 14 at typical | loop |
| Bench run time (min) | 18.0 | 17.9 | 20.4 | | loop |
| Band chosen for 1.0 GHz by the bracket rule | 6 | 0 | 15 | | blocks |
| Control voltage for 1.0 GHz in that band (V) | 0.933 | 0.841 | 0.810 | | blocks |
| K_VCO there (MHz/V) | 510 | 519 | 555 | | blocks |
| Band set inside the window (GHz) | 0.56 to 1.58 | 0.39 to 1.21 | 0.85 to 2.21 | 0.9 to 1.1 covered | blocks |
| I_CP from the pump bench (uA) | 101.5 | 88.6 | 98.4 | | blocks |
| Largest DNL of the 32 steps, trim 7 (LSB) | 0.45 | 1.15 | 0.39 | 0.5 after trim | blocks |
| Same under mismatch, 10 samples (LSB) | 0.34 to 0.65 | | | 0.5 after trim | pump |
| Unity-gain frequency, linear model (MHz) | 1.50 | 1.56 | 1.36 | 1.45 to 1.55 typical, 1 to 2.5 | blocks |
| Phase margin, linear model (deg) | 66.1 | 65.2 | 64.9 | 55 | blocks |
| C2/C1 with the ring as load | 36.6 | 36.7 | 36.5 | | blocks |
| Preset settling to 5 mV (us) | 7.0 | 9.3 | 5.2 | | blocks |
| Divider start states that miss the ratio | 0 of 32 | 0 of 32 | 0 of 32 | | blocks |
| Bench run time (min) | 10.1 | 10.3 | 11.0 | | blocks |

The linear model takes the measured I_CP, K_VCO, R2, C1 and C2 of the same
run and the detector's half-period delay. R2 (3.74 kohm at typical) was set
from the typical K_VCO and I_CP for 1.50 MHz. The slow I_CP reads low because
its gain periods at code 16 fall where pfd1's reset edge meets fdiv2, which
also sets the slow DNL, and the trim is not yet picked from the measured
steps.

The lock transient below is from the typical `loop` run of CI. The reference
starts 0.5 ns away from lock, with the control voltage preset to the ring
bench's lock voltage, and the detectors are held in reset until just before
the first divider edge.

![lock transient at typical](doc/lock_transient.png)

Jitter, spur, the cross-temperature margin, phase drift, the temperature
ramp, the model's agreement with the transistors and the logic are not built
yet, and DNL is missed at slow. signoff/pending lists each of them with its
reason, and CI prints that list.

## Blocks

| Cell | Contents |
|---|---|
| bias | beta multiplier with its pair in weak inversion, so I_CP·R2 follows absolute temperature, with a start-up latch; 10 uA into the pump |
| pump | four steering units of 25 uA driven by pfd1 or pfd2 per coarse bit, a follower holding the dump node at vctrl, an IDAC of seven 156 nA units and its 4-bit trim |
| pfd | tri-state detector from kit flip-flops with an enable that holds both in reset; complementary outputs for the steering switches |
| refbuf | reference input buffer built like the output buffer |
| retimer | three static flip-flops on the oscillator clock; fdiv2 trails fdiv1 by one period |
| divider | TSPC divide-by-2 and a self-correcting static divide-by-10 |
| filter | R2 in high-poly resistor, C2 and C1 in MIM, preset switch to a vdd/2 divider that draws current only while preset |
| vco | three current-starved stages, 4-bit MIM bands, a threshold-referenced floor current, level-restored outputs |
| buffer | tapered inverter chain into the 200 fF sampler |

Each block is one hand-written subcircuit in circuits/. The top level,
circuits/goshift.spice, connects them and is included by the loop deck. The
control inputs (band, coarse, fine, trim, enables, preset) come from logic
that is not built yet, so the benches drive them as static levels.

## Running

Run the transistor loop at typical and redraw its lock transient:

    make loop

Run the tests and the whole sign-off:

    make test

`make blocks` runs the block benches and the linear model at one corner
(`CORNER=slow` or `fast` for the others), and `make swap BLOCKS="vco pump"`
closes the loop with the named blocks on transistors and the rest from the
bench-only behavioural models in benches/behavioural.spice.

## Tools

The project needs `signoff`, its sign-off command, which judges the benches
against the locked limits in signoff/goshift.limits.toml at the typical, slow
and fast corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list. It also needs
ngspice, the sky130A PDK under $PDK_ROOT, tclsh with tcltest, and Python 3
with NumPy, SciPy, matplotlib and pytest. `.ci/run` installs the packages.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the top level |
| benches/ | one ngspice deck a block, the loop deck, the bench script goshift.tcl and its measurement procedures |
| model/ | the phase-domain model (the linear loop so far) and the plots |
| tests/ | tcltest cases for the measurements, pytest cases for the model, and their inputs in tests/cases/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the design review table, the design failure notes and the plots |
