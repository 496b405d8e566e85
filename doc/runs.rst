Runs outside CI
===============

These runs were made once, each by the command shown with it (``signoff sim`` or ngspice in batch mode),
on the schematic netlists built by ``make``.
Each names the command that made it. None of them is repeated by CI.

Bulk junction at the fast, hot, low-supply crossing (first cut)
---------------------------------------------------------------

The bulk-driven pairs are most at risk of forward source-to-well current at the
fast corner, 85 C, the lowest supply and the lowest input common mode (0.3 V).
We ran the gm_cm and bulk benches there:

.. code-block:: sh

   signoff sim signoff/tobera.toml gm_cm --corner ff_hot --at vdd=1.62
   signoff sim signoff/tobera.toml bulk --corner ff_hot --at vdd=1.62

==============================  ========  ========  ====================
Figure (schematic)              Code 0    Code 31   Limit or budget
==============================  ========  ========  ====================
Gm largest over smallest,        1.32      1.26     at most 2.2
0.3 V to VDD-0.3 V
HD3 at 0.3 V peak (dBc)          -64.1     -62.2    budget -74
Enhancement 1/(1-alpha)          3.07      3.04     near 3
Bulk current per pin (nA),      9.6                 stretch 50, budget 30
0.3 V common mode, code 15
==============================  ========  ========  ====================

The Gm spread and the bulk current hold there. HD3 misses its budget, as it
does at typical (about -70 dBc). These are the first cut's figures; the resized int1
is in the section "Runs at the crossings" (ff_hot_low).

Pair B compression at the full DAC step
---------------------------------------

The first cut's figures (0.49% at tt, 0.37% at ff_hot, 0.74% at ss_cold) came from
a deck run by ngspice without signoff's start-up file, which reads 0.49% where the
same deck under signoff reads 0.59% at tt, code 18. That deck is gone: the trim
bench now measures the compression at each corner (``compression_pct``) and counts
its difference from the typical value as fo error. On this release's netlists it
read 0.51% at tt, 0.54% at ss_cold and 0.55% at ff_hot.

Runs at the crossings
---------------------

CI runs every row at tt, ss_cold and ff_hot. The specification's ranges also
cross at corners where the process, the temperature, the supply and the
passives pull against each other, so we ran each block's shortest bench and the
trim bench once at four of them. The fifth, slow and cold, is the locked ss_cold
corner and runs in CI. The dc bench was run at 0.3 V input common mode
at slow and hot, and at both ends of the input common-mode range at typical.
Every figure in this section is from the schematic netlists.

The corners are in ``benches/crossings.toml``, which includes ``signoff/tobera.toml``
and adds the four below (``make crossings`` runs the set). The runs were made with a
scratch configuration of the same corners and benches before it was folded into that
file; a rerun of the bulk bench at ff_hot_low with it gave the same figures.

====================  =======  =======  ===============  ========================
Corner                Process  VDD (V)  Temperature (C)  Resistors and capacitors
====================  =======  =======  ===============  ========================
ff_hot_low            ff       1.62     85               low
ss_cold_passives_low  ss       1.62     -40              low
ff_hot_passives_high  ff       1.98     85               high
ss_hot                ss       1.62     85               high
====================  =======  =======  ===============  ========================

The runs were made from the project's root with the commands below, never more
than two simulations at a time. Each run folder is
``build/signoff/tobera.sim.BENCH`` unless ``--out`` names another.

.. code-block:: sh

   C=ff_hot_low,ss_cold_passives_low,ff_hot_passives_high,ss_hot
   signoff sim benches/crossings.toml gm_cm --corner $C -j 1
   signoff sim benches/crossings.toml cmloop --corner $C -j 1
   signoff sim benches/crossings.toml bulk --corner $C -j 1
   signoff sim benches/crossings.toml transfer --corner $C -j 1
   signoff sim benches/crossings.toml noise --corner $C -j 1
   signoff sim benches/crossings.toml startup --corner $C -j 1
   signoff sim benches/crossings.toml trim --corner $C --samples 0 -j 1
   signoff sim benches/crossings.toml bulk --corner ss_cold_passives_low --at temp=-40 -j 1 \
       --out build/signoff/tobera.sim.bulk_cold
   signoff sim benches/crossings.toml dc --corner ss_hot --at cm=0.3 -j 1 \
       --out build/signoff/tobera.sim.dc_ss_hot
   signoff sim benches/crossings.toml dc --corner tt --at cm=0.3,1.5 -j 1 \
       --out build/signoff/tobera.sim.dc_tt_ends

``--at cm=...`` reaches the dc bench as ``SIGNOFF_CM``, the variable that it reads,
so no other setting was needed. Each dc run printed the common mode it converted
at (``common_mode_v`` below).

Loop filter
~~~~~~~~~~~

Figures are given as code 0 / code 31. At ss_hot these are also the slow and hot
runs at 0.3 V input common mode, because gm_cm sweeps the common mode from 0.3 V to
VDD-0.3 V.

===========================  =============  ====================  ====================  =============  ===================
Figure (schematic)           ff_hot_low     ss_cold_passives_low  ff_hot_passives_high  ss_hot         Limit or budget
===========================  =============  ====================  ====================  =============  ===================
Gm largest over smallest     1.228 / 1.166  1.519 / 1.456         1.526 / 1.467         1.333 / 1.273  limit 2.2
HD3, pair A alone (dBc)      -63.2 / -60.1  -63.3 / -62.6         -83.5 / -77.0         -71.0 / -67.3  bound only
Enhancement 1/(1-alpha)      2.75 / 2.79    2.49 / 2.53           2.75 / 2.79           2.71 / 2.74    near 3
CM loop fu, int1 (MHz)       0.97 / 1.56    1.25 / 2.19           0.86 / 1.43           0.83 / 1.44
CM phase margin, int1 (deg)  72.8 / 74.9    72.2 / 72.7           73.9 / 75.3           75.0 / 75.7    limit 55, budget 65
CM loop fu, int2 (MHz)       1.56 / 2.54    1.99 / 3.52           1.38 / 2.31           1.33 / 2.33
CM phase margin, int2 (deg)  64.2 / 67.1    63.4 / 63.9           65.8 / 67.7           67.3 / 68.1    limit 55, budget 65
===========================  =============  ====================  ====================  =============  ===================

The HD3 of gm_cm drives pair A with pair B idle, a pessimistic bound. HD3 is
judged against its budget on the two-state transfer below.

Noise
~~~~~

In-band input-referred noise from 97.7 Hz (the model's first FFT bin) to 25 kHz,
code 0 / code 31. In every run the post script names MLN devices of int1 as the
largest single contributors.

====================  =============  ====================  ====================  =============  ===============
Figure (schematic)    ff_hot_low     ss_cold_passives_low  ff_hot_passives_high  ss_hot         Limit or budget
====================  =============  ====================  ====================  =============  ===============
Total (uVrms)         266.7 / 206.4  194.2 / 152.2         327.4 / 244.1         289.6 / 217.3  budget 110
Flicker part (uVrms)  180.0 / 161.8  147.1 / 128.4         221.2 / 191.3         194.3 / 169.8
Thermal part (uVrms)  196.8 / 128.2  126.8 / 81.7          241.5 / 151.5         214.7 / 135.6
int2's share (uVrms)  28.5 / 11.2    16.7 / 5.5            53.2 / 16.9           43.4 / 14.3
====================  =============  ====================  ====================  =============  ===============

Two-state transfer
~~~~~~~~~~~~~~~~~~

The transfer bench solves int1's two-state transfer with pair B at each DAC level
for a -6 dBFS tone, at three input common modes. Figures are code 0 / code 31.
``hd3_dbc``, the worse code at mid-supply, read -70.62, -70.15, -77.64 and
-83.66 dBc in the order of the columns. At 0.3 V input common mode HD3 reads -35.0
to -56.7 dBc, where the budgets set no figure.

=================================  ===============  ====================  ====================  ===============  ===================
Figure (schematic)                 ff_hot_low       ss_cold_passives_low  ff_hot_passives_high  ss_hot           Limit or budget
=================================  ===============  ====================  ====================  ===============  ===================
Gain against ideal, 0.3 V (%)      +8.53 / +3.21    +26.34 / +22.95       +21.65 / +16.34       +13.18 / +8.15   aim within 10
Gain against ideal, VDD/2 (%)      +0.40 / +0.35    +0.41 / +0.21         -0.10 / -0.18         +0.09 / +0.08
Gain against ideal, VDD-0.3 V (%)  -12.87 / -11.72  -17.38 / -16.64       -18.23 / -17.84       -14.30 / -13.73  aim within 10
Gain spread (%)                    21.40            43.72                 39.88                 27.48
HD3, 0.3 V (dBc)                   -49.09 / -47.50  -56.71 / -55.50       -38.41 / -34.96       -40.82 / -37.58
HD3, VDD/2 (dBc)                   -70.62 / -71.96  -70.15 / -75.62       -82.43 / -77.64       -83.66 / -85.14  budget -70, aim -74
HD3, VDD-0.3 V (dBc)               -78.90 / -89.40  -72.82 / -75.57       -87.09 / -81.39       -98.54 / -92.53
=================================  ===============  ====================  ====================  ===============  ===================

Start-up and bulk current
~~~~~~~~~~~~~~~~~~~~~~~~~

The bulk row is specified at 85 C, so the bulk bench ran at 85 C at every corner,
ss_cold_passives_low included. At that corner's own -40 C it read 0.0028 nA with
both pins at 0.3 V and 0.022 nA with one pin at 0.15 V. The 0.15 V case has the
other pin at 0.45 V, as a -6 dBFS tone at 0.3 V common mode does. The ss_hot
column is the slow and hot run at 0.3 V input common mode.

=========================  ==========  ====================  ====================  ======  =====================
Figure (schematic)         ff_hot_low  ss_cold_passives_low  ff_hot_passives_high  ss_hot  Limit or budget
=========================  ==========  ====================  ====================  ======  =====================
Start-up settle_us (us)    0.951       1.032                 1.004                 1.048   limit 10, budget 5
Common modes in, tin (us)  1.851       1.932                 1.904                 1.948
VDD at 90%, t90 (us)       0.900       0.900                 0.900                 0.900
Bulk, pins at 0.3 V (nA)   0.99        7.27                  9.25                  6.17    stretch 50, budget 30
Bulk, pin at 0.15 V (nA)   22.8        145.3                 167.4                 119.3
=========================  ==========  ====================  ====================  ======  =====================

Trim
~~~~

The trim bench searches at 27 C and 1.8 V for the corner's process and passives,
then fits the biquad at the corner's own temperature and supply with the code held.
Nominal runs only (``--samples 0``).

=========================  ==========  ====================  ====================  ======  ===============
Figure (schematic)         ff_hot_low  ss_cold_passives_low  ff_hot_passives_high  ss_hot  Limit or budget
=========================  ==========  ====================  ====================  ======  ===============
Code found at 27 C, 1.8 V  12          8                     31                    26
Applied frequency (kHz)    364.08      364.08                364.08                364.08
fo from the fit (kHz)      365.12      378.96                352.76                358.90
Q from the fit             0.905       0.898                 0.851                 0.864
Extra phase at fo (deg)    -3.35       -2.51                 0.36                  -1.06
Extra phase spread (deg)   2.21        1.37                  1.50                  0.08    budget 0.5
Held-code fo drift (%)     3.93        0.15                  0.86                  2.53    budget 1
Pair B compression (%)     1.36        1.17                  0.24                  0.70
fo error, trim_fo (%)      1.28        3.25                  4.33                  2.63    limit 3
=========================  ==========  ====================  ====================  ======  ===============

At ff_hot_passives_high the search ended at code 31, the top of the range, with
the phase at the applied frequency still -91.8 degrees at 27 C and 1.8 V
(``build/signoff/tobera.sim.trim/spec/trim/ff_hot_passives_high/search.log``).
The test-mode fo therefore stays below its target at every code, and the trim range
does not reach this crossing.

Conversion at the ends of the common-mode range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the time of these runs the dc bench converted +0.3 V and then -0.3 V differential
in one run, 256 counted clocks each, at the given input common mode, with the code
that its own search finds; it now runs each sign from reset in a run of its own. The
gain against ideal is (density at +0.3 V minus density at -0.3 V) / 0.5, less one.
Each density carries the window error of a 256-clock count, so this gain is resolved
to a few percent only.


========================  =============  =========  =========  ====================
Figure (schematic)        ss_hot, 0.3 V  tt, 0.3 V  tt, 1.5 V  Limit or budget
========================  =============  =========  =========  ====================
Code                      26             19         19
Input common mode (V)     0.30           0.30       1.50
Density at +0.3 V         0.761719       0.808594   0.707031   ideal 0.75
Density at -0.3 V         0.238281       0.195312   0.292969   ideal 0.25
Density error             0.011719       0.058594   0.042969   limit 0.015 at VDD/2
Power (uW)                219.1          216.5      216.7      limit 250 at tt
V1 peak per side (V)      0.340          0.408      0.315      budget 0.25
V2 peak differential (V)  0.727          0.946      0.729      budget 0.5
Least MLN current (uA)    1.75           1.25       1.50
Gain against ideal (%)    +4.7           +22.7      -17.2      aim within 10
========================  =============  =========  =========  ====================

At ss_hot the conversion showed less gain at 0.3 V than the two-state transfer
there (+13.18% at code 0 and +8.15% at code 31, against +4.7% at code 26). The
conversion rows are specified at mid-supply, so the density errors at tt beside
them are not row figures, although ``signoff sim`` prints the rows as missed there.

What missed
~~~~~~~~~~~

Every bench ran and printed every figure at every crossing. These missed a limit
or a budget of the architecture (Tobera-sigma architecture, section Budgets):

- Noise misses its 110 uVrms budget at all four crossings and both codes (152 to
  327 uVrms).
- The trim_fo limit of 3% is missed at ss_cold_passives_low (3.25%) and at
  ff_hot_passives_high (4.33%), where the trim runs out of range (run folder
  ``build/signoff/tobera.sim.trim/spec/trim/ff_hot_passives_high``).
- The held-code fo drift misses its 1% budget at ff_hot_low (3.93%) and ss_hot
  (2.53%).
- The extra phase spread misses its 0.5 degree budget at ff_hot_low (2.21),
  ss_cold_passives_low (1.37) and ff_hot_passives_high (1.50 degrees).
- The int2 common-mode phase margin misses its 65 degree budget at ff_hot_low,
  code 0 (64.2) and at ss_cold_passives_low, both codes (63.4 and 63.9 degrees).
  The 55 degree limit holds everywhere.
- With one pin at 0.15 V the bulk current reaches 145, 167 and 119 nA at
  ss_cold_passives_low (at 85 C), ff_hot_passives_high and ss_hot, above the 30 nA
  budget and the 50 nA stretch limit, which are stated for both pins at 0.3 V. With
  both pins at 0.3 V it stays within 9.3 nA.
- Mid-supply HD3 meets -70 dBc everywhere, but misses the -74 dBc aim at
  ff_hot_low (-70.62 and -71.96 dBc) and at ss_cold_passives_low, code 0
  (-70.15 dBc).
- The gain against ideal misses the 10% aim at VDD-0.3 V at every crossing, and at
  0.3 V at ss_cold_passives_low, at ff_hot_passives_high and at ss_hot, code 0. In
  conversion at tt it is +22.7% at 0.3 V and -17.2% at 1.5 V, with density errors
  of 0.059 and 0.043.
- V1 and V2 exceed their swing budgets in all three dc runs.

Start-up, the Gm spread, int1's common-mode loop, power and the bulk current with
both pins at 0.3 V hold their limits and budgets at every crossing.

CPU time
~~~~~~~~

User plus system time of each command, simulators included, from the shell's
``time``, on one thread a simulation:

===================================  ===================
Command                              CPU (user + system)
===================================  ===================
gm_cm, four corners                  34 s
cmloop, four corners                 15 s
bulk, four corners                   5 s
bulk, ss_cold_passives_low at -40 C  2 s
transfer, four corners               2 min 40 s
noise, four corners                  52 s
startup, four corners                6 min 2 s
trim, four corners                   1 min 45 s
dc, ss_hot at 0.3 V                  13 min 3 s
dc, tt at 0.3 V and 1.5 V            28 min 36 s
All of the above                     53 min 53 s
===================================  ===================

Bulk current with int1 extracted
--------------------------------

Once int1 was drawn, the bulk and gm_cm benches were run again at the two crossings
where the junction matters, with int1 extracted:

.. code-block:: sh

   signoff sim benches/crossings.toml bulk gm_cm --corner ss_hot,ff_hot_low -j 2

==============================  ========  ===========
Figure                          ss_hot    ff_hot_low
==============================  ========  ===========
Pin at 0.15 V, 85 C (nA)        14.45     3.86
Mean bulk current, 85 C (nA)    0.56      0.12
gm_cm ratio                     1.349     1.227
Enhancement, code 0             2.90      2.95
==============================  ========  ===========

The same bulk run with ``--schematic`` at tt gives 150 nA into the pin at 0.15 V
against 14.4 nA extracted. The schematic's junction estimate puts two source areas
on each input device, while the drawn device shares one source between its two
fingers and has its drains outside, so the forward-biased source junction is half as
large. That accounts for a factor of about 2; the rest of the tenfold difference has
not been analysed.
