Trim procedure
==============

The part is trimmed once on the tester, at 27 C and 1.8 V, in the test mode that
turns the two integrators into an OTA-C low-pass. The trim bench
(``benches/trim.py``) runs the tester's procedure on transistors for the corner's
process and then holds the code at the corner's own temperature and supply. It
has four steps: the sign-only search, the biquad fits, pair B's compression and
the confirming transient read through the comparator.
The row trim_fo holds it at the three sign-off corners, and the row
trim_fo_crossings at the four crossings of 1.62 and 1.98 V with -40 and 85 C for
each corner's process and passives, where it misses at five of the twelve (note
"Design failures", section "Held-code fo drift at the crossings of supply and
temperature").

Search
------

The tester applies one frequency to every part, ``APPLIED_HZ`` in
``tobera/tester.py``, 352.68 kHz. It is the frequency at which a biquad at the
target fo (368.04 kHz, the loop's 367.3 kHz raised for the typical compression of
pair B) with the typical Q of 0.90 and the typical extra phase of -4.58 degree
crosses -90 degrees. The typical extra phase is the one the search itself sees: the
.ac phase at the applied frequency less the phase of a biquad of the fitted fo and
Q, as a delay at fo (``ac_extra_phase_deg``). Each typical figure is the mean of the
trim bench's nominal run and its 10 mismatch seeds at tt with int1 extracted
(``signoff sim signoff/tobera.toml trim --corner tt``, codes 15 to 17): Q 0.897,
extra phase -4.575 degree (-4.17 to -5.30), compression 0.404%. That run came
before the bias cell's tail stage took its two short units. In the CI run of this
release the means over the same 11 runs are Q 0.897, -4.610 degree and 0.397%, so
the constants were kept.

In simulation the search reads V2's phase from .ac at that frequency, one operating
point a code, so each decision only asks whether the phase lags more than 90
degrees.

Five decisions, MSB first, leave up to one full step of error and end on c, the
highest code whose fo lies below the target. A sixth decision tests code c+1 at a
frequency 1.9% above the applied frequency (half the nominal step of 3.8%) and keeps
c+1 when V2 lags more than 90 degrees there, that is when its fo lies less than half
a nominal step above the target. Where the local step is the nominal one, that keeps
the nearer of c and c+1.

Fit
---

The test-mode response from a quarter to four times the target is fitted with a
biquad and a delay, on log magnitude and phase together, at the corner's own
temperature and supply and, where those differ, at the tester's. The delay takes up
the extra phase of the poles above fo, so the fitted fo stands for
sqrt(Gm1b Gm2a / C1 C2). The fitted fo error against the target has pair B's
compression error added to its magnitude (``compression_pct`` against the typical
0.40%).

Readout
-------

The tester cannot reach V2, so it reads V2's phase through the comparator. A
single sign read at the sine's peak is biased by every offset referred to V2, so
the tester finds where BIT flips on V2's rising and on its falling crossing. An
offset moves the two flips apart by equal amounts, and their midpoint, less 90
degrees, is V2's phase free of it.

The confirming transient (``benches/confirm.sp``) runs the whole ``tobera``
macro with TEST high, every block as transistors, int1 extracted and the logic
netlist of ``build/logic``. Its conditions are:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Input
     - sine at ``APPLIED_HZ``, 0.3 V peak differential at mid-supply, through
       1 kohm on each pin, zero phase at time zero
   * - Clock
     - 18 edges a sine period (6.418 MHz mean), from a PWL source through 50 ohm,
       held low from the sixth edge after reset to one period before the count
   * - Run
     - RST_N low for 100 ns, then 3 periods to settle and 8 counted periods,
       169 rising edges in all at tt (199 without the pause)
   * - Slide
     - 7 degrees over the counted periods, 1 degree a period
   * - Simulator
     - reltol 1e-4, gear, 4 ns largest step, KLU
   * - Readout
     - BIT at the pin, read 1 ns before the next rising edge

The tester places every clock edge. In each period one edge sits on the predicted
rising crossing plus the slide and one on the predicted falling crossing plus the
slide and half a step, and the 16 edges between are spread evenly. The clock period
then varies by a few percent with the offset. The half step interleaves the two
grids, so their midpoint moves in half-degree steps. The prediction comes from .ac
at the applied frequency and V2's offset at the operating point, with the DAC
selects held by the bench, and it stands for the tester's coarse pass. The
comparator's own offset is not in it, so a flip can fall outside the slide, where
its readings lie more than 2.5 degrees apart. The bench then runs a second
transient with each crossing's anchor on the middle of the first run's bracket and
the slide widened to the wider bracket plus 1 degree, still over 8 periods. A flip
whose readings lie more than 2.5 steps apart in the run that is read fails the
readout. The readout also fails when BIT does not change exactly once each way
around the circle, when readings at one phase disagree, and when the test gates
are not closed or a DAC select is closed during the counted periods.

The readout's fo follows from V2's phase by inverting the biquad's phase at the
applied frequency, with the typical extra phase scaled as a delay and taken out
first, at the typical Q:

::

    tan(-phi) = x / (Q (1 - x^2)),  x = f / fo

so one degree moves fo by about 1/(2Q) rad, 1.0% at Q = 0.90. The readout's error
has the same compression term added as the fit's, and ``fo_error_pct`` (the trim
rows' figure) is the worse of the two.

In a scratch run of the deck at reltol 1e-3 (tt, code 18) the comparator's
decisions near the crossings were wrong with up to 6 mV on V2, which is more than
a degree at this amplitude, and the flips were not monotonic. The deck therefore runs at 1e-4, where BIT flipped once each way in
every run below.

The clock pauses through most of the settling. Six edges after reset let the logic
close the test gates (four falling edges are needed), and the clock then rests low
until one sine period before the count, so the comparator's kickback on V2 is back in
its steady state when the readings start. The bench fails a run whose test gates are
not closed from the pause on. In the tt run the biquad's transient had died away 2.5
periods after the start, leaving about 1 mV of V2 off a fitted sine, as in the counted
periods.

Results
-------

The figures below come from the CI run of ``signoff run signoff/tobera.toml`` on a
clean clone of this release, with int1 extracted (capacitance only) and every other
block on its schematic. Phases are V2's against the input at the applied frequency,
in degrees.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - code
     - 16
     - 24
     - 9
   * - fitted fo (kHz)
     - 370.14
     - 372.40
     - 367.54
   * - Q
     - 0.892
     - 0.897
     - 0.923
   * - extra phase at fo, fit
     - -4.39
     - -4.74
     - -5.44
   * - extra phase at fo, .ac
     - -4.93
     - -5.08
     - -5.83
   * - held-code fo drift (%)
     - 0.00
     - 0.60
     - 1.45
   * - phase of the fit
     - -89.26
     - -88.91
     - -90.86
   * - phase from .ac
     - -89.79
     - -89.28
     - -91.23
   * - phase of V2 in the transient
     - -90.10
     - -89.90
     - -91.49
   * - readout phase
     - -90.04
     - -90.03
     - -91.48
   * - readout fo (kHz)
     - 367.88
     - 367.92
     - 362.76
   * - fitted error (%)
     - 0.58
     - 1.67
     - 0.18
   * - readout error (%)
     - 0.05
     - 0.51
     - 1.47
   * - ``fo_error_pct``
     - 0.58
     - 1.67
     - 1.47


The phase of V2 in the transient is a least-squares sine fitted to V2 over the
counted periods, which the tester does not see. The readout lies within 0.14
degree of it at every corner, against a bound of 0.5 degree from its brackets. At
every corner BIT flipped once each way in a single pass, V2's offset at the operating
point was below 1 uV and the readout's offset reads 0.25 degree, the half step of the
interleaved grids. At ff_hot the readout is 1.3% further off than the fit, because
the extra phase there lags the typical one by 1.25 degree (``extra_phase_spread_deg``).

The 10 mismatch seeds at tt come from the same CI run. Every readout passed in one
pass, and the readout removed offsets of up to 11.2 degree on each crossing (seed 2,
49 mV at the operating point) while staying within 0.14 degree of the transient's V2.
The worst ``fo_error_pct`` over the seeds is 1.97% (seed 4, from the readout), and
the worst fitted error 1.93% (seed 7).

.. list-table::
   :header-rows: 1
   :widths: 8 8 12 12 8 13 13 13 13

   * - Seed
     - Code
     - V2 offset, op (mV)
     - Readout offset (deg)
     - Passes
     - V2 phase (deg)
     - Readout phase (deg)
     - Fitted error (%)
     - Readout error (%)
   * - 1
     - 17
     - -17.9
     - -3.2
     - 1
     - -88.82
     - -88.75
     - 1.11
     - 1.27
   * - 2
     - 17
     - -49.4
     - -11.2
     - 1
     - -89.09
     - -89.04
     - 0.76
     - 0.95
   * - 3
     - 16
     - 8.8
     - -0.9
     - 1
     - -89.52
     - -89.50
     - 1.18
     - 0.51
   * - 4
     - 15
     - -22.8
     - -5.3
     - 1
     - -91.98
     - -91.85
     - 1.21
     - 1.97
   * - 5
     - 17
     - -7.1
     - -0.2
     - 1
     - -88.29
     - -88.32
     - 1.88
     - 1.67
   * - 6
     - 16
     - 15.7
     - 5.4
     - 1
     - -88.99
     - -88.99
     - 1.67
     - 1.04
   * - 7
     - 16
     - -1.6
     - -1.1
     - 1
     - -88.81
     - -88.80
     - 1.93
     - 1.19
   * - 8
     - 17
     - -20.6
     - -1.8
     - 1
     - -89.94
     - -89.89
     - 0.05
     - 0.13
   * - 9
     - 17
     - -30.4
     - -6.8
     - 1
     - -88.96
     - -88.90
     - 0.97
     - 1.12
   * - 10
     - 16
     - -27.2
     - -6.0
     - 1
     - -89.61
     - -89.55
     - 0.81
     - 0.47

Readout against fit
-------------------

In the third release's CI run the readout and the fit disagreed by 0.85% at tt,
0.30% at ss_cold and 1.58% at ff_hot. The readout itself is not the cause, since it reads the transient's V2
within 0.08 degree. The difference is made of four parts, which add up to it
within 0.2% at each corner (the rest is each corner's Q against the typical 0.88):

* The biquad with a delay does not reproduce the phase at the applied frequency.
  .ac lags the fitted model there by 0.52 degree at tt and ff_hot and 0.66 at
  ss_cold, which the fit's residual (0.011 at tt) allows.
* The 0.3 V sine lags more than small signal. The test-mode core alone in a
  transient (DAC selects held, comparator not clocked, int1 extracted, scratch
  run at tt, code 18) lagged 0.22 degree more at 0.3 V than at 0.03 V, and 0.03 V
  matched .ac within 0.02 degree. In the macro the transient lags .ac by 0.30 at
  tt, 0.28 at ss_cold and 0.33 at ff_hot.
* The readout takes the typical extra phase (-3.37 degree then) out, but each corner
  has its own (``extra_phase_spread_deg``: 0.14, 1.33 and 0.97 degree). At ff_hot
  that alone moves the readout 1% low, and at ss_cold 1.3% high.
* The quantization of the brackets, at most 0.08 degree in these runs.

The first part was also a bias in the search, which reads the .ac phase against
-90 degrees while the applied frequency came from the fitted model's delay term
(-3.37 degree then). At tt it landed the code about 0.5% high in fitted fo. The
typical extra phase is now taken from the .ac phase at the applied frequency (see
Search), which removes that bias by construction. The figures of this section come from
the third release's CI run, before that change. In this release's run the readout and
the fit differ by 0.61%, 1.22% and 1.30% in fo at tt, ss_cold and ff_hot.

CPU time
--------

Before the changes below, the trim bench at tt took 497 s of CPU (``/usr/bin/time``
around ``signoff sim signoff/tobera.toml trim --corner tt --samples 0 -j 1``, one
thread, int1 extracted), about 470 s of it in the confirming transient over its 199
clocks. The three corners took 1428 s of CPU together in an earlier run, and the run
of the 10 seeds 5774 s for 11 runs (the nominal one included). Seed 2's rerun with its
second pass took 927 s, so a second pass added about 7.5 min to a run.

The confirming deck of that tt run was then run alone in ngspice with signoff's
start-up settings, and its decisions were compared edge by edge:

.. list-table::
   :header-rows: 1
   :widths: 46 14 40

   * - Deck
     - CPU (s)
     - Against the deck as it was
   * - as it was: reltol 1e-4, 4 ns, Sparse 1.3
     - 422
     - the same run
   * - KLU
     - 281
     - same steps, every decision, V2 within 1 uV
   * - KLU, clock paused in the settling
     - 226
     - every counted decision, V2 within 4 uV at the counted edges
   * - KLU, reltol 1e-3
     - 160
     - V2 within 7 uV, but 2 of 198 decisions wrong, at +6.0 and +1.1 mV on V2
   * - KLU, reltol 1e-3, 1 ns largest step
     - 247
     - 3 decisions wrong, at +6.0, +1.1 and +0.8 mV
   * - KLU, reltol 1e-3, trtol 1
     - 240
     - every decision, V2 within 5 uV

At reltol 1e-3, V2 itself is right and the comparator's regeneration is not, so a
smaller step does not help, while a tighter truncation tolerance does. The trtol 1
deck decided rightly on this one case only, with 5 edges within 5 mV of a crossing,
and saves 15% against 1e-4, so the deck stays at 1e-4.

With KLU and the pause, the trim bench at tt took 299 s of CPU (same command) and
printed the same figures as before (code 18, readout phase -89.858 degree, bound 0.5,
fo_error_pct 0.9991). All 144 counted decisions equal the earlier run's, and V2 at
the counted edges is within 9 uV. The other corners, the seeds and a second pass
were not rerun.
