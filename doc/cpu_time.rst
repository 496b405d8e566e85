CPU time of the benches
=======================

Every figure is the CPU time of one run at the typical corner on the schematic
netlists (ngspice 45, one thread), taken by ``/usr/bin/time`` around
``signoff sim signoff/tobera.toml BENCH --corner tt -j 1`` unless another source is
named. int1 is not extracted yet, so the figures on the extracted int1 are still to
come (listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Bench
     - CPU
     - Notes
   * - dc
     - not timed alone
     - the trim search (about 20 s) and 608 clocks of the whole modulator. The three
       corners, run side by side with other jobs on 8 cores, took about 15 min of
       wall time each, about 1.5 s a clock
   * - trim
     - about 25 s a run, 4 min with the 10 seeds
     - search, two biquad fits and the compression op; timed on the netlists
       before the resize
   * - offset
     - about 2.7 min a sample, 27 min for the 10 seeds
     - the comparator's slow ramp dominates; timed on the netlists before the
       resize; the seeds run in parallel in CI
   * - startup
     - 86 s
     - 15 us of transient
   * - transfer
     - 40 s
     - 12 DC sweeps of 121 points
   * - noise
     - 13 s
     - two .noise runs, codes 0 and 31
   * - gm_cm
     - 8 s
     -
   * - cmloop
     - 3 s
     -
   * - bulk
     - 1.3 s
     -

The dc transient runs once a corner. When model_dc runs the same transient, each
corner needs two, and the deck's step control (1 ns maximum, gear, reltol 1e-3) is
the first place to save time. The confirming transient of the trim procedure is
planned at about 200 clocks, about 4 to 5 minutes a run at this cost, so its 10
seeds take about 45 CPU-minutes.
