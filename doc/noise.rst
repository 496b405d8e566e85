Noise of the first integrator
=============================

The noise bench (``benches/noise.sp``) runs .noise on int1 and int2 as they
convert: pair B of both integrators sits on the references through the DAC cells,
the comparator loads V2, and 1e9 H inductors hold both integrator outputs at VCM at
the operating point only. The output is V2 and the input is the differential source,
so int2's noise is referred to the modulator input through int1, as the loop sees
it. Both references sit at VCM, the mean DAC level at zero input. ``tobera/noise.py``
integrates the input-referred density from the model's first FFT bin (6.4 MHz /
2^16 = 97.66 Hz) to 25 kHz, splits it into flicker and thermal parts, gives int2's
share, names the three largest devices in the run log, and fails if any poly
resistor shows no noise. The figure is an estimate: ngspice has no periodic noise
analysis, so the DAC's switching and the noise that the bias lines put on the DAC
current are not in it.

What sets the noise
-------------------

About 90% of the first cut's noise was flicker noise of the load (MLN, MLP, MD),
referred to the input through pair A's degenerated Gm. Three things bound what the
load may be:

* The output current is exactly linear in the pair current only while MLN, MLP
  and MD follow the same exponential law. With the diode current x and the
  cross-coupled current alpha x, the two sides solve to x = A/(1+alpha) + d/(1-alpha),
  so any source degeneration or strong inversion in the load puts distortion
  straight into the transfer.
* That linear range ends where one MLN cuts off, at (1-alpha)/(1+alpha) = 0.2 of
  the load current A each way. Pair B's full DAC step alone takes most of it, so the
  standing current MBM must stay.
* Pair A's own linearity at 0.15 V a side needs D near 7, so its Gm per tail
  current stays near 0.5 /V.

The thermal part is then about 2qn A / Gm_A^2 with A fixed by the DAC step, so it
falls only as 1/Gm_A, that is as the power of int1. We estimate that 110 uV at code
0 would take five to six times int1's present power, (258/110)^2 with the units
replicated so that flicker falls too, well past the 250 uW limit.

Attempts
--------

All figures are from the schematic netlists at 27 C and 1.8 V unless a corner is
named. The scratch runs used netlist variants typed out by a short script from
the landed schematics and run with ``signoff sim`` on a scratch configuration of
the same benches (noise, transfer, and an operating-point deck of int1 with its
outputs held at VCM for Gm, headroom and temperature drift). The chosen design was
then drawn in the schematics and rerun with the project's own benches.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 33

   * - Attempt
     - Noise, code 0 (uV)
     - HD3, mid CM (dBc)
     - Gm drift at ff_hot (%)
     - Outcome
   * - First cut: load W=3/2 L=0.5, MBM, D near 7
     - 462
     - -83.4
     - -3.0
     - noise 4 times the limit
   * - 1: load W=24/16 L=4, MBM, D near 7
     - not run at code 0
     - not run
     - not run
     - 12 degrees more lag in int1's Gm at 367 kHz than the first cut, dropped for the test-mode phase
   * - 2: load W=12/8 L=2 (9 kohm under MLP), no MBM, degeneration resistors at 0.4
       of the first cut's, 100 kohm under each tail, pairs W=20 L=2, VBG from VCM
     - 88 (tt), 92 (ff_hot)
     - -18.4
     - -0.8
     - noise met, but the load cuts off at the DAC step and the gain falls 37%
   * - 3: load W=6/4 L=1 with 20 and 30 kohm in the sources, MBM with 67 kohm, D near 7,
       100 kohm under each tail, pairs W=20 L=2
     - 186
     - -46.4
     - -5.6
     - degenerated load breaks the exponential law, HD3 far over budget
   * - 4: load W=12/8 L=2, MBM with 33 or 67 kohm, D near 7, 50 or 100 kohm under
       each tail, pairs W=20 L=2, VBG from the first cut's replica or from VCM
     - 224 to 240
     - -84.5 to -87.6
     - -2.7 to -5.4
     - degenerated tails gave -57 dBc at ss_cold, code 31, and moved the
       integrator common mode 118 mV in conversion, so they were removed
   * - 5 (drawn): as 4 without tail degeneration, pairs W=10 L=1, VBG from VCM, the
       load in two fingers (6 um for MLN and MD, 4 um for MLP)
     - 258 (tt), 237 (ss_cold), 270 (ff_hot)
     - -86.2 (tt), -79.6 (ss_cold), -81.6 (ff_hot)
     - held-code fo drift 0.85 (trim bench)
     - the design of this release, benches of the project at every corner
   * - D at 0.85 of the first cut's, otherwise as 4
     - 208 (tt), 214 (ff_hot)
     - -73.2 (tt), -66.7 (ss_cold)
     - -2.9
     - HD3 over budget at ss_cold

The limit of 110 uV is missed by the drawn design (figures in the README and in
``signoff/pending``), and the analysis above shows that sizing alone cannot reach it
with alpha = 2/3, D near 7 and the power limit. Chopping int1 removes the flicker
part only, which is about half of the noise power at code 0.

With int1 drawn and extracted, its degeneration joined into one network a pair and
MLP at 4.15 um fingers, the noise bench gives 254 uVrms at tt, 233 at ss_cold and
267 at ff_hot at code 0 (``signoff run signoff/tobera.toml``). On the extracted
netlist the run log names the extraction's device numbers, so the breakdown by
device above is read from runs with ``--schematic``.
