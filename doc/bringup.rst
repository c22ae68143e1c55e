Loop bring-up
=============

The loop was first closed on bench-only behavioural models of every block
(benches/behavioural.spice), and each block was then swapped for its
transistor circuit as it was finished, with the loop rerun after each swap.
Each row below is one run of ``make swap BLOCKS="..."`` at typical (tt,
1.8 V, 27 C), from the schematic, with code 19 and a 0.5 ns phase error at
the start. The figures are those the run printed over its last 16 reference
cycles. Later rows used later versions of the blocks, so the last row is
superseded by the ``loop`` bench in the README.

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Cycles run
     - Lock wander (ps)
     - Count error
     - Settled lead (ps)
     - Power (mW)
     - Loop run time (s)
   * - none
     - 150
     - 3.0
     - 0
     - 600.2
     - 0.02
     - 21
   * - filter, refbuf, buffer
     - 150
     - 3.1
     - 0
     - 588.9
     - 1.41
     - 94
   * - and pfd
     - 150
     - 0.2
     - 0
     - 588.4
     - 1.46
     - 772
   * - and divider, retimer, bias
     - 100
     - 4.9
     - 0
     - 598.1
     - 1.76
     - 465
   * - and vco (open band plates floating)
     - 100
     - 10.6
     - 0
     - 453.1
     - 3.20
     - 498
   * - and vco (open band plates held)
     - 100
     - 4.8
     - 0
     - 605.6
     - 3.22
     - 540
   * - every block
     - 100
     - 5.1
     - 0
     - 603.7
     - 3.71
     - 925

The run with the floating band plates settled 150 ps away from the expected
lead, which led to the oscillator fix described in the design failure notes.
The behavioural blocks stay in the bench folder for later bring-up of the
slow and fast corners.
