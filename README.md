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
ngspice with the kit's models at the typical corner (tt, 1.8 V, 27 C), with
junction areas and estimated wire loads. The run column names the bench of
`signoff sim signoff/goshift.toml BENCH --corner typical` that printed it.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock wander, last 16 reference cycles | LOOP_WANDER ps | 31.25 ps | loop |
| Count error, last 16 reference cycles | LOOP_COUNT cycles | 0 | loop |
| Settled lead of fdiv1, code 19 | LOOP_OFFSET ps | | loop |
| Same, from the pump bench | PUMP_OFFSET ps | | loop |
| Supply power in lock | LOOP_POWER mW | 14 mW | loop |
| Band chosen for 1.0 GHz, control voltage, K_VCO | band BAND, VLOCK V, KVCO MHz/V | | blocks |
| Band set range inside the window | RANGE_LOW to RANGE_HIGH GHz | 0.9 to 1.1 GHz | blocks |
| I_CP | ICP uA | 100 uA | blocks |
| Largest DNL of the 32 steps, trim code 7 | DNL LSB | 0.5 LSB after trim | blocks |
| Unity-gain frequency (linear model) | BANDWIDTH MHz | 1.45 to 1.55 MHz | blocks |
| Phase margin (linear model) | MARGIN deg | 55 deg | blocks |
| Filter R2, C1, C2 at the corner | R2 kohm, C1 pF, C2 pF | C2/C1 at least 35 | blocks |
| Preset settling to 5 mV | PRESET us | 10.24 us | blocks |
| Divider start states that miss the ratio | DIVIDER of 32 | 0 | blocks |

The linear model's figures use the measured I_CP, K_VCO, R2, C1 and C2 of the
same run and the detector's half-period delay. The lock transient below is
from the `loop` run: the reference starts 0.5 ns away from lock, with the
control voltage preset to the ring bench's lock voltage.

![lock transient at typical](doc/lock_transient.png)

Jitter, spur, the temperature ramp, the slow and fast corners and the logic
are not built or not met yet. signoff/pending lists each of them with its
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
