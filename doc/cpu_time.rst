CPU time of the benches
=======================

Every figure is the CPU time of one run at the typical corner with int1 extracted
(ngspice 45, one thread), taken by ``/usr/bin/time`` around
``signoff sim signoff/tobera.toml BENCH --corner tt -j 1`` unless another source is
named.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Bench
     - CPU
     - Notes
   * - dc
     - about 12 min
     - wall time of one run alone: the trim search (18 s) and 608 clocks of the whole
       modulator, about 1.16 s a clock
   * - trim
     - 23.5 s a run, about 4 min with the 10 seeds
     - search, two biquad fits and the compression op
   * - offset
     - about 2.7 min a sample, 27 min for the 10 seeds
     - timed on the schematic before the resize; the comparator's slow ramp
       dominates and the seeds run in parallel in CI
   * - startup
     - 94 s
     - 15 us of transient
   * - transfer
     - 56 s
     - 12 DC sweeps of 121 points
   * - noise
     - 20 s
     - two .noise runs, codes 0 and 31
   * - gm_cm
     - 13 s
     - int2 added for the load's gm ratio
   * - cmloop
     - 6 s
     -
   * - bulk
     - 4 s
     -
   * - balance
     - 10 s
     - ``signoff run signoff/int1.toml --only spec``, three corners

The extraction adds about 10% to the transient benches against the schematic
(startup 94 s against 86 s) and about half to the small-signal ones.

The dc transient runs once a corner. When model_dc runs the same transient, each
corner needs two, and the deck's step control (1 ns maximum, gear, reltol 1e-3) is
the first place to save time. The confirming transient of the trim procedure is
planned at about 200 clocks, about 4 minutes a run at 1.16 s a clock, so its 10
seeds take about 40 CPU-minutes, which run in parallel in CI.
