Noise of the first integrator
=============================

The noise bench (``benches/noise.sp``) runs .noise on int1 and int2 as they
convert: pair B of both integrators sits on the references through the DAC cells,
the comparator loads V2, and 1e9 H inductors hold both integrator outputs at VCM at
the operating point only. The output is V2 and the input is the differential source,
so int2's noise is referred to the modulator input through int1, as the loop sees
it. The references sit at VCM +/- 0.3 V behind 50 ohm and pair B is held in one DAC
state, the operating point of every moment of conversion. ``tobera/noise.py``
integrates the input-referred density from the model's first FFT bin (6.4 MHz /
2^16 = 97.66 Hz) to 25 kHz, splits it into flicker and thermal parts, gives int2's
share, names the three largest devices in the run log, and fails if any poly
resistor shows no noise. The figure is an estimate, since ngspice has no periodic
noise analysis. Noise on the tail bias scales pair B's current at the full step,
and .noise counts it as if the state were held, while in conversion the bit stream
alternates its sign. That part of the estimate is therefore high.

Degenerated load
----------------

The third release's load was undegenerated, and its noise was 254 to 267 uVrms at
code 0 with int1 extracted. A device breakdown of the noise bench at tt, code 0, gave
36% of the noise power to the thermal noise of MLN and MLP and 30% to their flicker
noise. The fourth release degenerates the load:

* MLN, MLP and MD are 3, 2 and 3 equal unit fingers (nfet_01v8_lvt, W = 8 um,
  L = 1 um), so alpha is exactly 2/3 and the three share one current law. The gm_cm
  bench reads an enhancement of 3.00 at every corner and both codes.
* Each finger has its own poly resistor in two segments, 24 and 44 um of
  res_high_po_0p35. From code 16 up, TRIM4 shorts the lower segment, so I R stays
  within 1.6 to 1 over the codes while k = gm R stays at least 1 at code 0.
* VCN comes from a replica of the finger's resistor at a tail unit's current, so MD's
  drain follows X. A tail unit sourced into VBG (half of it switched off by TRIM4)
  lifts VBG and the pair sources with the load's I R.
* The tails went to four times the area at the same W/L (W = 4 um, L = 8 um), and MBM
  to W = 13 um in two fingers with 60 um of resistor.

The load bench (``benches/load.sp``, in int2's unit, which keeps the schematic's
device names) prints k at code 0 and the headroom of MD and of both pairs at codes 15
and 31. The degeneration divides the load's flicker current power by (1 + k)^2 and
brings its thermal part down, but adds the resistors' own thermal noise.

On the schematic at tt, code 0, the noise bench gives 157 uVrms, and the breakdown by
device puts 17% of the power in the load's thermal noise, 13% in its flicker noise,
23% in the load's resistors, 6% in RBM, 14% in the tails, 7% in MBM and 6% in the
pair degeneration (``signoff sim signoff/tobera.toml noise --corner tt --schematic``,
summed from the noise plot's leaves). At the trimmed codes the model bench gave 107, 99
and 132 uVrms and an SNDR of 65.0, 65.7 and 63.7 dB at tt, ss_cold and ff_hot with
12 um fingers, and with the 8 um fingers of the design 118 and 144 uVrms and 64.7 and
63.4 dB at tt and ff_hot (model bench, schematic, before the tail stage of the bias
cell). No single device dominates any more, so the noise now falls only with int1's
power, as in the analysis below.

On the extracted int1 the bench's log names its largest contributors by the
extraction's instance numbers. With both references at VCM and the tail stage of the
bias cell in place, the two largest at tt, code 0 were the base resistors of the two
pair degeneration networks (xint1.xopen.x428 between SA1 and SA2 and x21 between SB1
and SB2, each a 76.5 um bar, 29.1 uV each), read from the resistors' lengths and nets
in the extracted netlist.

The DAC state and the bias mirrors
----------------------------------

Until this release the bench held both references at VCM, where pair B carries no
differential current. In a DAC state the same deck read 175.5, 180.8 and 162.2
uVrms at the trimmed codes of tt, ss_cold and ff_hot (16, 24 and 9) against 142.5,
106.5 and 141.9 uVrms with both references at VCM. A breakdown at ss_cold, code 24,
on a scratch copy of the deck with int1 on the schematic put 85, 84, 61 and 54
uVrms in the flicker noise of the bias cell's nfet mirrors MNS, MNR, MNT and MNV,
then W = 2 um and L = 4 um. Their noise moves the tail current and with it pair B's
current at the full step. Without the bias cell's share the rest was 107 uVrms,
as before.

Those four mirrors are now W = 8 um, L = 16 um (MNV W = 9 um, for the tails' extra
eighth, note "Design failures"). In the same scratch deck their share fell to 56
uVrms at ss_cold, with the thermal noise of MNS and MNR (20 uVrms each) and the
flicker noise of the shaping stage's short MBS units (18 uVrms) the largest left.

.. list-table:: Noise bench in the DAC state, ``signoff sim signoff/tobera.toml noise --corner C -j 1`` (int1 extracted, .noise estimate, uVrms)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - noise bench, code 0 (row: at most 110)
     - 165.8
     - 149.5
     - 180.0
   * - noise bench, code 31
     - 124.3
     - 109.7
     - 138.2
   * - model bench, trimmed code (15, 22, 8)
     - 121.4
     - 121.7
     - 148.8

The model's SNDR is 63.8, 64.7 and 62.8 dB at these corners. The noise row of 110
uVrms is still missed at code 0.

What set the noise of the third release
---------------------------------------

About 90% of the first cut's noise was flicker noise of the load (MLN, MLP, MD),
referred to the input through pair A's degenerated Gm. Three things bound what the
load may be:

* The output current is exactly linear in the pair current only while MLN, MLP
  and MD follow the same law. With the diode current x and the
  cross-coupled current alpha x, the two sides solve to x = A/(1+alpha) + d/(1-alpha),
  so any difference between their laws (width bins, or a source resistor under one
  and not the others) puts distortion straight into the transfer.
* That linear range ends where one MLN cuts off, at (1-alpha)/(1+alpha) = 0.2 of
  the load current A each way. Pair B's full DAC step alone takes most of it, so the
  standing current MBM must stay.
* Pair A's own linearity at 0.15 V a side needs D near 7, so its Gm per tail
  current stays near 0.5 /V.

The thermal part is then about 2qn A / Gm_A^2 with A fixed by the DAC step, so it
falls only as 1/Gm_A, that is as the power of int1. We estimate that 110 uV at code
0 would take five to six times int1's present power, (258/110)^2 with the units
replicated so that flicker falls too, well past the 250 uW limit.

Attempts of the second release
------------------------------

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
     - HD3 far over budget; the fourth release found the causes in MD's headroom and
       the fingers' width bins (note "Design failures", section "HD3 of a degenerated load")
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

Attempts of the fourth release
------------------------------

The runs below are scratch variants typed out by a script from the landed schematics
and run with ``signoff sim`` at tt on the schematic, unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Variant
     - Noise, code 0 / 31 (uV)
     - HD3 mid CM, code 0 / 31 (dBc)
     - Outcome
   * - Unit fingers W = 4 um, L = 2 um, 60 kohm a finger, VCN as before
     - 187 / 118
     - -84.4 / -45.4
     - MD at 86 mV of VDS against 91 mV of VDSAT at code 31
   * - Same, VCN raised by 90 mV
     - 187 / 118
     - -108.6 / -54.0
     - pair A at 65 mV of VDS against 122 mV of VDSAT at code 31, 0.3 V input
   * - W = 8 um, L = 2 um, 44 kohm, VCN raised
     - 185 / 113
     - -81.4 / -76.7
     - k = 0.7 at code 0, below the budget
   * - Same with 70 kohm at codes 0 to 15 and 50 kohm above (TRIM4)
     - 175 / 114
     - -87.2 / -69.2
     - code 31 over budget without the VBG lift, -76.1 with 60 mV of lift
   * - W = 12 um, L = 2 um, 28 and 40 um segments, lift, tails and MU at four times the area
     - 149 / 102
     - -100.2 / -91.7
     - trim bench: extra phase -14.6 degrees, fitted fo error 5.3% at tt
   * - W = 8 um, L = 1 um, 24 and 44 um segments (the design)
     - 157 / 116
     - -95.8 / -81.8
     - 136 to 172 uV at code 0 over the corners; headroom and k budgets met at code 31

The limit of 110 uV is missed by the design of the fourth release at code 0 at every
corner (136 to 172 uVrms on the schematic), and met only near code 31. What the loop
needs is the noise at the trimmed code, which the model bench takes from .noise.

The limit of 110 uV is missed by the third release's drawn design (figures in the README and in
``signoff/pending``), and the analysis above shows that sizing alone cannot reach it
with alpha = 2/3, D near 7 and the power limit. Chopping int1 removes the flicker
part only, which is about half of the noise power at code 0.

With int1 drawn and extracted, its degeneration joined into one network a pair and
MLP at 4.15 um fingers, the noise bench gives 254 uVrms at tt, 233 at ss_cold and
267 at ff_hot at code 0 (``signoff run signoff/tobera.toml``). On the extracted
netlist the run log names the extraction's device numbers, so the breakdown by
device above is read from runs with ``--schematic``.
