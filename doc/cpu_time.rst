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
     - 25.2 min (1514 s), 13 min 16 s of wall time
     - the trim search and two runs of 280 clocks, one for each sign of the input,
       side by side, each from reset with 24 settling clocks before its 256 counted
       ones, with KLU and a largest step of 5 ns (``/usr/bin/time`` around ``signoff
       sim ... dc --corner tt``, this release, this session's machine otherwise
       idle). The same 560 clocks in one run, +0.3 V and then -0.3 V, took 28 min 36 s
       (1715 s of CPU) with the 5 ns step; with the 1 ns step of the release before,
       which CI's machine did not finish within the bench's 40 minutes at tt, a
       profile of 120 clocks took 80369 Newton iterations against 56301 with 5 ns
       (ngspice's ``rusage``), so about 40 minutes alone. KLU took 323 s against 359
       s of CPU for the default Sparse 1.3 over a 176-clock deck at tt, in an earlier
       release (both run side by side on a loaded machine)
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
     - 24.3 min (1457 s), 11 min 6 s of wall time
     - the dc bench's two runs and the block runs of the model bench, all three side
       by side once the search has found the code, then two model runs of 257 clocks
       (``/usr/bin/time`` around ``signoff sim ... model_dc --corner tt``, this
       release, this session's machine otherwise idle)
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

The dc transient runs twice a corner, in dc and in model_dc. Its steps crowd at the
clock's two edges, where the comparator, the logic and the DAC switch (about 25 and
20 accepted steps a clock in the 120-clock profile); between the edges the largest
step sets them, 156 a clock at 1 ns and 31 at 5 ns. A 10 ns step took only 6% fewer
Newton iterations than 5 ns over 40 clocks, and was not taken. ngspice's device
bypass (``.options bypass=1``) took about 40% off each Newton iteration's device
load, but in a 40-clock profile at tt with a 1 ns step it moved V2 by up to 42 mV
against the run without it within the first 17 clocks, before any decision differed,
so no deck uses it. The profiles ran the deck of the release before (both signs in
one run), four settling clocks a sign. The confirming transient costs about twice
the dc bench a clock. Its reltol of 1e-4, which its comparator decisions near the
crossings need, adds about 15% (note "Trim procedure"), and the rest of the
difference has not been analysed.

The CI run of this release took 1 h 7 min 5 s of wall time on a clean clone on 8
cores, 57 min 23 s of it in the spec check and 8 min 19 s in the three faults
(``/usr/bin/time`` around ``.ci/run``), with the trim bench run 25 times: three
corners, 10 seeds and the twelve crossings of the row trim_fo_crossings. In it the
dc bench took 13.3 to 14.8 minutes a corner and model_dc 10.1 to 12.1 (read from
their files' times). Earlier CI runs took 51 min 54 s to 1 h 34 min 24 s on the
machines of their sessions; in the last of them, with both signs in one run at a
1 ns step, model_dc at tt did not finish within its 40 minutes, and CI's machine
did not finish dc at tt within them either. The differences between machines and
runs have not been traced further.
