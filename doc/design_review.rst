Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements and the plan. A second reading of the plan added three
cases (S1 to S3). Those findings were worked by hand on the kit's model
values. The first transistor loop was reviewed at its landing (R9 to R21),
from whole sign-off runs, bench runs at two crossings of the ranges and the
README's commands on a clean clone, and by reading the updated plan. The
built specification was reviewed at its landing (R22 to R39), and the plan
for the work beyond it once more (R40 to R46). The matched detectors and
the pump's drivers were reviewed at their landing (R47 to R57), and the
plan's changes for the pump and the ring's supply once more (R58 to R60).
R61 came from a later measurement of the loop where it sits in lock.
Findings that later work on the drawn ring, the seamless wrap and power-down
covers say so. The last column names the test or run that covers each
finding now, or says that it is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A three-probe binary band search keeps the nearer of its last two
       probes, so with 1.0 GHz between bands 3 and 4 it keeps band 3 at -7 %
       and loses lock on a 10 % drift. Band 0 is never counted.
     - serious
     - The search keeps the bracket (the fastest band still slow and the
       slowest band already fast), counts any side not yet counted, and
       picks the nearer one.
     - ``measure::bracket_band`` applies the rule to the ring bench's
       tuning curves in the ``blocks`` and ``loop`` benches, with tcltest
       cases for both end bands, and the cross-temperature margin. The logic
       bench's band cases and its planted farther-band fault.
   * - R2
     - The search counts while the filter is still charging to the preset
       voltage, reads 13 % slow and ends one band too high.
     - serious
     - Preset from reset through a divider of at most 5 kohm, and a wait
       of 512 reference cycles before every search.
     - The filter bench prints the preset settling time and voltage at each
       corner. The logic bench's case preset_wait fails with the wait
       removed.
   * - R3
     - The divider edge reaches the logic inside the reference flops'
       window in lock, so a binary count misreads a carry and drops lock.
     - serious
     - Gray-coded counter in the fdiv domain, two-flop synchroniser, a
       listed crossing, and fdiv declared in the flow's constraints.
     - The logic bench's case fdiv_in_reference_window sweeps the edge
       through the reference edge in 1 ps steps. The flow's constraints
       (flow/ctrl.sdc) declare fdiv1 as a clock of 125 MHz and bound each
       crossing between it and the reference by one fdiv1 period, and the
       ``flow`` bench times the routed logic at its slow and fast corners.
   * - R4
     - The loop budget left out the bias and filter spread, giving 54.9
       degrees at slow and 0.99 MHz at fast.
     - serious
     - C2/C1 of at least 35 with the ring's input counted, R2 set from the
       measured oscillator gain, and a weak-inversion bias (S3).
     - The filter bench prints C2/C1 with the ring as its load, and the
       linear model prints bandwidth and phase margin from the corner's own
       benches, at the corner and both temperature ends.
   * - R5
     - A planted swap of two fine thermometer lines cannot move DNL, since
       the IDAC units are equal.
     - serious
     - The planted slip is one IDAC unit at twice its width.
     - The planted IDAC unit at twice its width fails the pump bench's
       nominal DNL row (``dnl_nominal``).
   * - R6
     - The benches as planned would exceed a bench's time limit, and a loop
       started from an operating point cannot start in lock.
     - serious
     - All 32 codes in one pump transient, the loop started at the ring
       bench's lock voltage with the divider and retimer from initial
       conditions and a 0.5 ns phase error, and a time budget a bench.
     - Every bench prints its run time. The loop's first divider edge is
       found by a 45 ns free run, and the reference is placed 0.5 ns off
       lock from it.
   * - R7
     - A plain Johnson divide-by-10 can lock at another ratio, and the lock
       detector would still report lock.
     - minor
     - A self-correcting divide-by-10.
     - The divider bench starts from every state and prints the states that
       miss the ratio.
   * - R8
     - Numbers in the plan disagreed (bandwidth, window top, band step,
       trim span, divider range, DNL budget).
     - minor
     - Each number was corrected in the plan.
     - The rows and benches that hold each of them.
   * - R9
     - Inside one coarse segment the pump bench's steps scattered from 23 to
       45 ps, and at slow pfd1's reset edge met fdiv2 at codes 16 to 19, so
       dnl read 1.15 LSB and the gain, taken at code 16, read 88.6 uA.
     - serious
     - The bench runs at reltol 1e-4, integrates the charge in the
       simulator and walks its codes so that no period follows a large
       change. The gain is taken at code 0. Each unit's detector lines pass
       a gate held by its select, so one detector's reset edge no longer
       reaches the other's drivers.
     - The ``pump`` bench prints ``repeat_spread_ps`` (one code over
       several periods) and ``dnl_lsb`` after the trim pick at every corner
       and at ten mismatch samples.
   * - R10
     - The pump bench took its current from an ideal source, so bandwidth
       and margin never saw the bias cell, and at ss and -40 C the bandwidth
       was estimated near 1.05 MHz.
     - serious
     - Every pump in every bench is fed by the bias cell. Part of the bias
       is a gate voltage over a high-poly resistor, which falls with
       temperature, so I_CP R2 rises about 15% from -40 to 125 C instead of
       60%.
     - The ``blocks`` bench prints bandwidth, phase margin and spur at both
       temperature ends of each corner, each with its own row.
   * - R11
     - Whole CI runs timed out: the loop bench ran past 30 minutes, the
       pump samples past 10 and ``blocks`` reached 21 to 25 of its 30.
     - serious
     - The loop is the specification's two-run replacement (a settling run
       with the ring and dividers behavioural, then 24 reference cycles on
       transistors from lock). The pump bench and the divider bench were
       made cheaper, the temperature ends run only the bands and codes that
       their figures need, and each bench's ``minutes`` is at least twice
       its run in CI.
     - Every bench prints the run time of each of its simulations, and the
       README records the run times of CI's own run.
   * - R12
     - The ring bench loaded its outputs with kit inverters standing in for
       the next stages.
     - minor
     - The ring drives the divider, retimer and buffer subcircuits, with
       200 fF on the buffer.
     - The ring bench in ``blocks`` and ``loop``.
   * - R13
     - The retimer's capture of the divider output was never measured at
       the temperature ends.
     - minor
     - None needed: the measured capture window at the retimer's input is
       about -28 to +51 ps around the clock edge at typical, far narrower
       than the estimate.
     - ``capture_margin_ps`` in ``blocks`` at the corner and both
       temperature ends, with its own row of at least 150 ps.
   * - R14
     - The loop used 3.7 of its 14 mW while the ring's noise was not known.
     - minor
     - The jitter estimate found the ring's bias mirror dominant, and the
       ring now spends 1 mW more in a low-threshold 1:1 mirror.
     - ``jitter_ps`` in ``blocks`` with the share of each source.
   * - R15
     - With band 0 the fastest, a bracket kept by band code keeps the
       farthest pair, so at fast the search ends on band 8 and fails.
     - serious
     - The search keeps its bracket by count.
     - The logic bench's cases every_band_fast, every_band_slow and
       only_band0_fast, and the planted farther-band fault.
   * - R16
     - A stopped reference leaves locked asserted while vctrl falls to the
       window's floor.
     - serious
     - A watchdog in the fdiv domain clears locked and pump_en after four
       fdiv periods without a reference edge. Its threshold allows for the
       synchroniser's own delay, and it is armed only while the loop runs,
       because a band search can run fdiv at over twice the reference.
     - The logic bench's case reference_stops, which allows five reference
       periods from the last edge (the first design took seven).
   * - R17
     - A runt reference edge under lock puts the detectors a cycle apart,
       and the loop settles there with the count moved by 1.
     - serious
     - The logic samples the four detector outputs mid-period and, after
       two periods with one still active, resets both detectors and
       releases them again on fdiv1's falling edge.
     - The logic bench's case reference_edge_slip at codes 8, 16 and 24.
   * - R18
     - The wrap from code 31 to 0, walked one LSB at a time, sweeps the
       sampling phase through every code for about 40 us.
     - minor
     - None within the specification. A one-cycle modulus change of the
       divider would make the wrap one step.
     - The logic bench's case code_walk records the walk.
   * - R19
     - A band whose count passes the search but which cannot reach 1.0 GHz
       leaves the loop at a rail with neither locked nor search_fail.
     - minor
     - A lock not reached within 16 windows counts as a failed try.
     - The logic bench's case lock_timeout.
   * - R20
     - The README's main command ran the loop and then failed, because
       ``signoff sim`` exits non-zero for a row without a figure, and a new
       machine would lack the Python packages.
     - serious
     - ``make loop`` installs its packages and runs the loop bench through
       ``benches/run.tcl`` outside the sign-off, so it fails only when a
       simulation or a measurement fails. ``make test`` installs its own
       packages too.
     - Both commands run on a clean clone at the end of each change.
   * - R21
     - At ss, 1.71 V and -40 C the loop ended its 100 cycles still moving
       1.5 ps a cycle, 65 ps short of the pump bench's offset, while the
       16-cycle spread passed.
     - serious
     - The settling run lasts until the mean of the last 16 cycles moves
       less than a tenth of an LSB from the 16 before, and prints that
       figure and its offset against the pump bench.
     - ``settle_move_ps`` in the ``loop`` bench with its own row, and a
       hand run of the loop bench at that crossing, recorded in "Crossings
       of the ranges".
   * - S1
     - With the pumps off the two detectors free-run and can settle one
       reference cycle apart. The loop then holds zero net charge with the
       wrong offset, the count is right and lock is reported, but the spur
       is about -16 dBc.
     - serious
     - Both detectors are held in reset while their enable is low
       (``pfd`` has an ``en`` input), and the logic releases them together
       on fdiv1's falling edge.
     - The pump bench met the case: with the enable tied high, pfd2 came up
       reading fdiv2 19 ns ahead, and one unit sank 25 uA for the whole
       period at codes 8 to 15. The pump bench and the loop deck now hold
       both detectors in reset at the start. The logic releases them on
       fdiv1's falling edge (case release_every_divider_phase), and that
       release is a kit flip-flop in the loop decks.
   * - S2
     - With the control voltage at its limit the ring runs 0.5 % fast, every
       window reads within 1 of 128, and lock is reported while the phase
       slips every cycle.
     - serious
     - The lock detector keeps a running difference of divider and
       reference edges across windows and reports loss when it moves by 3
       from its value at lock, or from any of the last five windows' values.
       The second test catches a slip that starts one below the value at
       lock, which the first takes up to seven windows to see.
     - The logic bench's cases control_limit and slip_from_below (a ring
       0.5 % fast after an extra reference edge, at four points of the
       window).
   * - S3
     - A strong-inversion bias gives I_CP proportional to 1/(mu R^2). On one
       fast die warming from -40 to 125 C the bandwidth reaches about
       2.7 MHz and the spur about -31 dBc, and no corner row sees it.
     - serious
     - The beta multiplier runs in weak inversion, so I_CP R2 follows
       absolute temperature alone.
     - The bias bench prints its current at -40 and 125 C, and ``blocks``
       prints bandwidth, margin and spur at both temperature ends of each
       corner (R10).
   * - R22
     - The pump gain is read between two code 0 periods at +-50 ps, inside
       the reset overlap. About each code's own offset the extracted pump's
       slope is 88.5 uA at code 8 and 100.9 uA at code 0, so R2 picked from
       the bench's 103.7 uA puts code 19 at 1.33 MHz.
     - serious
     - The pump bench reads the slope about each code's own offset at the
       lock voltage and prints its extremes; the model judges bandwidth and
       margin at both; R2 is picked for 1.50 MHz at typical from them.
     - ``slope_CC_ua`` at all 32 codes, read 8 ps either side of each
       code's lock lead, and their extremes in ``blocks``, with
       ``bandwidth_mhz`` and ``phase_margin_deg`` judged at both extremes,
       and the cold and hot rows likewise. The slope is not flat, so
       bandwidth_typical is on the pending list (R61).
   * - R23
     - Every pump figure holds vctrl at VDD/2. At fast with the loop's
       0.769 V the extracted pump's DNL is 0.531 LSB against 0.360.
     - serious
     - Every pump run holds vctrl at the lock voltage of the band held at
       that corner and temperature, from the same run's ring bench, and a
       run given none fails.
     - The dnl rows, dnl_extracted, phase_drift and the spur rows, all
       now at the lock voltage; the pump bench alone runs a short ring
       sequence for it. A pump run given no lock voltage fails (tcltest in
       pump.test).
   * - R24
     - A fixed skew of 14 to 27 ps between the two detector paths spends
       0.28 to 0.36 LSB of DNL before any mismatch.
     - serious
     - The c8 stub on fdiv2 goes, the switch drivers take both detectors'
       lines alike, and the pump bench fits the skew from the four coarse
       spans.
     - ``skew_ps`` and its row at the three corners, and the dnl rows.
       Each switch pair now follows one nand of both detectors' gated
       lines, built as two half-width nands with swapped inputs, through
       inverters that close the output switch before the dump switch
       opens. The pump bench on the extraction gives 1.16, -0.98 and
       2.68 ps at typical, slow and fast (``signoff sim`` of pump,
       samples 0, commit f327972, and the same in the whole ``.ci/run`` of
       commit 077d221).
   * - R25
     - The kit flip-flops give a detector skew of 34 ps sigma, and five of
       ten mismatch samples miss DNL.
     - serious
     - A hand-written detector of static gates sized for matching, after
       the devices that carry the skew were found one at a time.
     - dnl_mismatch over its ten samples, and ``make detectors``:
       100 draws at typical gave 3.07 ps sigma and a mean of -2.36 ps
       (schematic). "Phase detectors" lists the devices that carried the
       kit flip-flops' skew. In the whole ``.ci/run`` of commit 077d221 the
       ten samples read 0.158 to 0.456 LSB.
   * - R26
     - fdiv1 clocks about 35 of ctrl's flops through 100 um of route, and
       ctrl's detector inputs load the pump's switch lines. No bench has
       these loads.
     - serious
     - ctrl's fdiv domain runs on the retimer's third flop (fdiv3), and the
       detector state reaches ctrl through minimum inverters at the pump
       with dummies on the twin lines.
     - The skew row and the dnl rows, with fdiv3 and the four state
       outputs loaded in the loop decks as the routed logic loads them.
   * - R27
     - At slow the search picks band 0, and with 15 fF more a ring node the
       ring tops out at 0.970 GHz.
     - serious
     - The band set is re-centred on the drawn ring's extraction.
     - Later work on the drawn ring. Not built here, and range_high still
       rests on the schematic with estimated wire loads.
   * - R28
     - Open band plates swing from 1.0 to 2.4 V at fast, past the supply.
     - serious
     - Open plates held near VDD/2 through long devices.
     - Later work on the drawn ring. Not built here.
   * - R29
     - The slip check samples only at the reference's falling edge, which
       misses coarse 2 with the detectors a cycle apart, and runs only in
       lock.
     - serious
     - The detector state is sampled at two instants from the release on.
     - The logic bench's cases acquisition_edge_slip (an extra and a
       missing reference edge during acquisition at codes 16 and 20) and
       timed_detectors.
   * - R30
     - Icarus updates every Gray bit in one step, so a binary count passes
       the case named for R3.
     - serious
     - The logic bench models the capture window with a random mix of old
       and new bits from a fixed seed.
     - The logic bench's case fdiv_in_reference_window, and the planted
       fault gray_binary, which it catches.
   * - R31
     - Two quiet fdiv edges stall the watchdog, a gap of three periods.
     - minor
     - State the rule as built or count three quiet edges.
     - Later work on the logic. Not built here.
   * - R32
     - ``stalled`` reaches reg_rdata without a synchroniser.
     - minor
     - Status built from reference-domain signals.
     - Later work on the logic. Not built here.
   * - R33
     - Sequencer encodings 6 and 7 have no exit but enable or reset.
     - minor
     - Unused states return to idle.
     - Later work on the logic. Not built here.
   * - R34
     - Disabled, preset keeps the 15 kohm divider drawing 120 uA and the
       bias and ring keep running.
     - minor
     - Disabled means leakage and the register port's clock alone.
     - Later work on power-down. Not built here.
   * - R35
     - The flow times slow at 100 C only, while the kit's cold slow view is
       23 to 25 % slower.
     - minor
     - Time both slow views.
     - Later work on the flow. Not built here.
   * - R36
     - The ring moves about 0.5 GHz/V with its supply, and no bench puts
       ripple on it.
     - minor
     - A supply-ripple run, and a filtered ring supply if it misses.
     - ``make ripple`` (outside the sign-off) puts 10 mV of 50 MHz on the
       ring's own supply with vctrl held at the lock point. On the tree of
       74c16e8 the schematic ring gives -24.2, -23.6 and -25.5 dBc at typical, slow and fast,
       over the -35 dBc limit, and is on the pending list. The filtered
       ring supply is later work on the drawn ring and not built here.
   * - R37
     - The jitter estimate takes the pump's noise at code 31 with the lines
       tied, a fixed reset width, and misses the IDAC in the extracted names.
     - minor
     - Each taken from the same run.
     - The jitter rows. The pump's noise comes from a run of the pump at
       the lock code with both detectors at the locked lead, which also
       gives the reset width. Devices are classed by the nets they touch,
       tested on extracted names, band-limited sources are summed with their
       images, and K_VCO from the impulse sensitivity is printed beside the
       ring bench's (0.998 of it at typical, blocks bench on the schematic
       ring in the CI run of 74c16e8).
   * - R38
     - The control window of 0.5 V to VDD - 0.45 V is assumed.
     - minor
     - The pump bench sweeps vctrl for the window with up/down mismatch
       under 2 %.
     - The pump bench prints the window at its corner and the blocks bench
       at -40 and 125 C, and ramp_headroom is judged against the window
       that both ends share. At typical it reads 0.30 to 1.50 V against the
       plan's 0.5 to 1.35 V (blocks bench in the CI run of 74c16e8,
       extracted pump).
   * - R39
     - ``make flow`` needs this machine's PYTHON_EXE.
     - minor
     - The Makefile finds KLayout's Python itself.
     - Later work. Not built here.
   * - R40
     - R2 picked from the lock code's slope alone leaves codes 0 and 31
       13 to 16 % faster.
     - serious
     - Merged into R22.
     - As R22.
   * - R41
     - A divide-by-2/3 prescaler under a divide-by-10 cannot divide by 19.
     - serious
     - The counter counts 9 once with one divide-by-3 cycle.
     - Later work on the seamless wrap. Not built here.
   * - R42
     - A schematic target for band 0 cannot place the drawn ring.
     - serious
     - Re-centre on the extraction and widen the span.
     - Later work on the drawn ring. Not built here.
   * - R43
     - With ctrl on fdiv3, the reference's falling edge and fdiv3's falling
       edge both miss dn2 at code 23.
     - serious
     - Instants chosen from the detector outputs' own timing at every code.
     - The logic bench's case timed_detectors: the transistor
       detectors in lock and a cycle apart at codes 16 and 23. In the logic
       bench run of commit 49a1751, fdiv3's falling edge saw both slips 818
       and 599 ps from the nearest change, and the reference's fall saw the
       slip at code 16 alone (115 ps), so the finding holds for the
       reference's fall at code 23. The detectors dropped 4 and 6 periods
       into the replay.
   * - R44
     - 34 to 8 ps sigma by area alone needs about 18 times the area, and
       the trim's step leaves up to 3.5 ps more.
     - serious
     - A target of 6 ps sigma, reached by fewer and faster stages as well
       as area.
     - ``make detectors`` (3.07 ps sigma over 100 draws) and
       dnl_mismatch.
   * - R45
     - Disabled still needs the register port's clock.
     - minor
     - Leakage and the port's clock.
     - Later work on power-down. Not built here.
   * - R46
     - Re-centred bands put the fast ring near 2.6 GHz.
     - minor
     - The divider row says so.
     - Later work on the drawn ring. Not built here.
   * - R47
     - The pump's slope spreads 6.4 % over the codes on the extraction
       (codes 0, 30 and 31 highest), so no R2 meets bandwidth_typical.
     - serious
     - A flat slope on the extraction, iterated with a short slope deck at
       codes 0, 16 and 31, then R2 picked again.
     - ``make slope`` (outside the sign-off) and the slope at the 32 codes
       in the blocks bench. A 0.8 pF capacitor on the cascode gate and a
       longer reset (delay inverter 1.1 um) brought the eleven codes then
       read, by chords over +-100 ps, to within 1.049 of each other at
       typical (blocks bench in the CI run of fa17630, extracted pump). Read
       8 ps either side of each code's lock lead the 32 codes spread 8.1%,
       and bandwidth_typical is on the pending list (R61).
   * - R48
     - The refbuf, buffer and edge-noise benches load the detector inputs
       with the former kit flip-flop's clock stage.
     - serious
     - One instance of the detector as the load, and the detector's edge
       path as a jitter source of its own.
     - capture_margin, phase_drift and the jitter rows. The detector's own
       edge source is printed among the jitter sources.
   * - R49
     - The ring's ripple allowance is set alone, while the ripple spur and
       the pump's spur add in amplitude at 50 MHz.
     - serious
     - The allowance printed as the amplitude sum with the worst code's
       spur at the worse end, with the static phase shift beside it.
     - ``make ripple VALUES=...`` (outside the sign-off) prints the
       allowance and the shift from a sign-off run's worse-end spur, with
       tests of the arithmetic: 1.66, 1.82 and 1.50 mV at typical, slow and
       fast with the spurs of the CI run of fa17630 (schematic ring). The filtered ring supply is later work on
       the drawn ring and not built here.
   * - R50
     - The comment claims make before break at both edges of a pulse, but
       the output switch opens one inverter before the dump switch closes.
     - minor
     - Make before break at both edges, or the comment corrected.
     - The comment now says what the switches do. The fixed charge that su
       takes at the end of a pulse is the same at every code because the
       reset outlasts the units' settling, which the slope at the eleven
       codes then read showed (chords over +-100 ps, CI run of fa17630).
   * - R51
     - The detector bench loads lines that the pump no longer has and
       takes each edge as the mean of a line and its complement.
     - minor
     - The product's loads and the true-line edge.
     - ``make detectors``: 100 draws at commit b0a09e4 with the pump's line
       gates and taps, true-line edges and the 1.1 um delay inverter
       (schematic), skew -0.43 ps mean and 3.70 ps sigma.
   * - R52
     - Reset-path mismatch is left out of the detector's skew (8 draws gave
       10.7 ps mean and 5.45 ps sigma of short-pulse difference).
     - minor
     - Larger reset devices, and the short-pulse difference printed for
       every draw.
     - ``make detectors`` prints it for every draw: -0.53 ps mean and
       3.68 ps sigma over 100 draws at commit b0a09e4 (schematic), with a
       reset NOR of two swapped stacks. dnl_mismatch.
   * - R53
     - The loop figures at the temperature ends take the slope at two
       codes.
     - minor
     - The eleven codes at each end.
     - The settled runs at -40 and 125 C read the slope at all 32 codes,
       and bandwidth and phase margin at both ends are judged at the least
       and greatest of them.
   * - R54
     - The jitter is estimated at code 19 alone.
     - minor
     - The worse of codes 19 and 23.
     - The jitter rows: the blocks bench estimates both and judges the
       worse.
   * - R55
     - The README calls R2's pick a geometric mean.
     - minor
     - The arithmetic mean, as the bench takes it.
     - The README and the filter's comment, which now name the centring of
       the two ends' unity-gain frequencies on 1.50 MHz that the bench
       prints (``r2_for_centre_kohm``).
   * - R56
     - The trim picked at one temperature does not hold at the other: at
       slow and -40 C, with trim 7 held, the wrap step reads 1.53 LSB.
     - serious
     - The fine step and the skew independent of temperature, and a row
       that judges the 32 steps at both ends with the trim held.
     - dnl_temperature at the three corners: 0.236, 0.260 and
       0.249 LSB (blocks bench in the CI run of fa17630, extracted
       pump). The targets of 1 % on the fine step and 2 ps on the skew are
       not met: from 125 to -40 C at slow the fine step moves -3.65 % and
       the skew from 3.31 to -6.72 ps (pump bench of signoff/pump.toml at
       the two temperatures, extracted pump, commit 424615e), and the skew
       row at slow reads 2.98 ps in the blocks bench against 3.31 ps for the
       same deck in signoff/pump.toml (CI run of 6622124), inside the row
       by less than that scatter.
   * - R57
     - The short pump runs at the temperature ends read each fine code in
       the first period after a jump, about 21 ps low at slow and -40 C.
     - serious
     - Each code held one period before it is read, and the settled run
       compared with the pump bench.
     - phase_drift and the spur at the ends. The blocks bench fails where
       the settled run at the corner's temperature differs from the pump
       bench's repeated readings by more than its bound
       (short_run_agreement_ps).
   * - R58
     - A follower's drop takes the ring's tuning reserve at 1.71 V.
     - serious
     - A tuning branch on vdd, or a designed ring supply with the bands
       re-centred to it.
     - Later work on the drawn ring. Not built here.
   * - R59
     - The ring supply's rejection is three terms, and the capacitor
       carries most of it.
     - serious
     - The rejection budgeted as gate RC, C_gd feedthrough and drain
       conductance, and the ripple applied ahead of the filter.
     - Later work on the drawn ring. Not built here.
   * - R60
     - Plus or minus 1.5 % of tracking does not close dnl_temperature.
     - serious
     - The targets of R56.
     - dnl_temperature, as R56.
   * - R61
     - R2 came from a chord slope, a short-window K_VCO and C1 without the
       pump, so the loop's bandwidth read high.
     - not serious
     - Slope at each code's lock lead, steady K_VCO, C1 with every load, R2
       centred.
     - bandwidth_typical, pending.
