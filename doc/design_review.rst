Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements and the plan. A second reading of the plan added three
cases (S1 to S3). Every finding below was worked by hand on the kit's model
values. The last column names the test or run that covers it now, or says
that its test comes with a later part and is on the pending list.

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
       cases for both end bands. The logic bench and its planted fault come
       with the logic (pending).
   * - R2
     - The search counts while the filter is still charging to the preset
       voltage, reads 13 % slow and ends one band too high.
     - serious
     - Preset from reset through a divider of at most 5 kohm, and a wait
       of 512 reference cycles before every search.
     - The filter bench prints the preset settling time and voltage at each
       corner. The sequencer's wait comes with the logic (pending).
   * - R3
     - The divider edge reaches the logic inside the reference flops'
       window in lock, so a binary count misreads a carry and drops lock.
     - serious
     - Gray-coded counter in the fdiv domain, two-flop synchroniser, a
       listed crossing, and fdiv declared in the flow's constraints.
     - Comes with the logic and its flow (pending).
   * - R4
     - The loop budget left out the bias and filter spread, giving 54.9
       degrees at slow and 0.99 MHz at fast.
     - serious
     - C2/C1 of at least 35 with the ring's input counted, R2 set from the
       measured oscillator gain, and a weak-inversion bias (S3).
     - The filter bench prints C2/C1 with the ring as its load, and the
       linear model prints bandwidth and phase margin from the corner's own
       benches. The corner rows are pending.
   * - R5
     - A planted swap of two fine thermometer lines cannot move DNL, since
       the IDAC units are equal.
     - serious
     - The planted slip is one IDAC unit at twice its width.
     - Comes with the trim pick on the pump bench (pending).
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
       both detectors in reset at the start. The release in the logic and a
       logic case at every divider phase are pending.
   * - S2
     - With the control voltage at its limit the ring runs 0.5 % fast, every
       window reads within 1 of 128, and lock is reported while the phase
       slips every cycle.
     - serious
     - The lock detector keeps a running difference of divider and
       reference edges across windows and reports loss when it moves by 3.
     - Comes with the logic (pending).
   * - S3
     - A strong-inversion bias gives I_CP proportional to 1/(mu R^2). On one
       fast die warming from -40 to 125 C the bandwidth reaches about
       2.7 MHz and the spur about -31 dBc, and no corner row sees it.
     - serious
     - The beta multiplier runs in weak inversion, so I_CP R2 follows
       absolute temperature alone.
     - The bias bench prints its current at -40 and 125 C. Bandwidth,
       margin and spur at both temperature ends of each corner come with the
       corner model (pending).
