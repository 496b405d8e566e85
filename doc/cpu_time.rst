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
     - about 12 min with 48 settling clocks and Sparse 1.3
     - the trim search (18 s) and 608 clocks of the whole modulator, about 1.16 s a
       clock (wall time of one run alone). It now settles for 24 clocks in place of 48
       before each counted window, 560 clocks in all, and runs with KLU, which took
       323 s against 359 s of CPU for the default Sparse 1.3 over the same 176-clock
       deck at tt (both run side by side on a loaded machine)
   * - trim
     - 299 s a run at tt with KLU and the pause, 497 s before
     - search, two biquad fits, the compression op and the confirming transient at
       reltol 1e-4. The transient runs with KLU and its clock paused through most of
       the settling, 169 clocks in place of 199 (note "Trim procedure", section "CPU
       time", third release's circuit)
   * - model
     - 3 min 56 s
     - search, four block runs (about 3 min of it in the comparator's ramp) and the
       model, 3 s for 2^16 clocks with polynomial curves and about 7 s with int1's
       121-knot spline curves (timed on a shared machine, note "Real-number model")
   * - model_dc
     - about 16 min
     - the dc bench's run (about 12 min alone) plus the block runs of the model bench
       (about 4 min) and two model runs of 257 clocks; the one run at tt took 26.7 min
       of wall time on a machine with a load of four to six (22.6 min of it in the dc
       transient), read from its files' times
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
   * - load
     - not timed alone
     - operating points of int2's unit at codes 0, 15 and 31, new in this release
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

The dc transient runs twice a corner, in dc and in model_dc. A 4 ns largest step in
place of 1 ns gave the same CPU time at tt (12.3 min against about 12), so the
step control is not what sets it, and the deck keeps 1 ns. The confirming transient
costs about twice the dc bench a clock. Its reltol of 1e-4, which its comparator
decisions near the crossings need, adds about 15% (note "Trim procedure"), and the
rest of the difference has not been analysed.

The CI run of this release took 1 h 12 min 15 s of wall time on a clean clone on 8
cores, 62 min 3 s of it in the spec check and 9 min 3 s in the three faults
(``/usr/bin/time`` around ``.ci/run``), with the trim bench run 25 times: three
corners, 10 seeds and the twelve crossings of the row trim_fo_crossings. An earlier
release took 51 min 54 s on the machine of its session, 42 min 2 s of it in the spec
check and 8 min 8 s in the faults. The first CI run of the degenerated load,
before the start-up and HD3 rows were listed, took 56 min 18 s on the same machine
with the same benches (spec check 46.7 min), and the difference between the two runs
has not been traced.
