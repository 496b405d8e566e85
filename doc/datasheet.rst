Tobera-sigma datasheet
======================

Tobera-sigma is a second-order, 1-bit, continuous-time delta-sigma modulator for the
general-purpose ADC of a SKY130 microcontroller, delivered as a hard macro. It
samples at 6.4 MHz and converts a 25 kHz band (OSR 128) into a bitstream for an
external decimator. The loop filter is two Gm-C integrators built on fully
differential difference amplifiers whose input pairs are bulk-driven
pfet_01v8_lvt devices with a partially positive feedback load, so the input accepts
any common mode from 0.3 V to VDD-0.3 V. The loop time constant is trimmed once on
the tester with a 5-bit code, in a test mode that turns the two integrators into an
OTA-C low-pass.

Every figure below names its source. "Model" is the real-number SystemVerilog model
fed by block runs at the same corner, "extracted" is a run with the first integrator
as extracted from its layout (capacitance only) and every other block as its
schematic, and "schematic" is a run on schematics alone. Unless stated otherwise the
figures come from ``signoff run signoff/tobera.toml`` in ``.ci/run`` on a clean clone
of this release, at the three corners below.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - VINP, VINN
     - analog in
     - input, 0.6 V peak differential full scale, common mode 0.3 V to VDD-0.3 V.
       The pins are n-wells, so they carry junction capacitance and a small forward
       junction current at low common mode
   * - VREFP, VREFN
     - analog in
     - DAC levels, VCM + 0.3 V and VCM - 0.3 V. VREFP - VREFN sets full scale
   * - VCM
     - analog in
     - VDD/2, the common-mode target of both integrators
   * - IBIAS
     - analog in
     - 5 uA drawn out of the pin
   * - CLK
     - digital in
     - 6.4 MHz. The comparator samples on the rising edge, the logic moves on the falling edge
   * - RST_N
     - digital in
     - asynchronous reset, active low
   * - TEST
     - digital in
     - test mode for trim, synchronised inside the macro
   * - TRIM0 to TRIM4
     - digital in
     - trim code, TRIM4 is the MSB. The code is captured while RST_N is low and must be
       held until RST_N has risen
   * - BIT
     - digital out
     - bitstream, 1 means V2 positive, changes on the falling edge of CLK

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 85 C
   * - Clock
     - 6.4 MHz
   * - Bias current
     - 5 uA out of IBIAS
   * - References
     - VREFP and VREFN each behind at most 50 ohm, VCM behind at most 100 ohm
   * - Input source
     - 1 kohm on each pin in every bench

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
resistance and capacitance) and ff_hot (ff, 1.98 V, 85 C, low resistance and
capacitance).

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 14 18 14 14

   * - Figure
     - Limit
     - Worst
     - Where
     - Source
   * - DC density error, +/-0.3 V differential, 256 clocks
     - at most 0.015
     - 0.0039
     - every corner
     - extracted
   * - Power at 1.8 V, 27 C, typical
     - at most 250 uW
     - 232.3 uW
     - tt, code 15
     - extracted
   * - Start-up after a VDD ramp, common modes within 20 mV
     - at most 10 us
     - 14.1 us (missed)
     - every corner
     - extracted
   * - SNDR in 25 kHz, -6 dBFS, mid-supply common mode, after trim
     - at least 62 dB
     - 62.8 dB
     - ff_hot
     - model, noise from .noise in a DAC state
   * - Same, with the model's noise source off (project row)
     - at least 68 dB
     - 69.7 dB
     - tt
     - model, int2 linear in it; not compared with the macro on transistors
   * - SQNR of the ideal loop with the corner's k1 and k2
     -
     - 76.9 dB
     - ss_cold
     - model
   * - Model against transistors, DC density difference
     - at most 0.01
     - 0.0039 (0.0014 corrected for the window)
     - every corner
     - model and extracted
   * - Test-mode fo after trim against target
     - at most 3%
     - 1.28%
     - ff_hot, readout
     - extracted
   * - Same, 10 mismatch seeds at tt
     - at most 3%
     - 1.61%
     - seed 2, readout
     - extracted
   * - Same, at the four crossings of 1.62 and 1.98 V with -40 and 85 C (project row)
     - at most 3%
     - 9.95% (missed at five of twelve)
     - tt, 85 C, 1.62 V
     - extracted
   * - Held-code fo drift from 27 C and 1.8 V (project row)
     - at most 1%
     - 1.60% (missed)
     - ff_hot
     - extracted
   * - First-integrator Gm over input common mode, largest over smallest
     - at most 2.2
     - 1.52
     - ff_hot
     - extracted
   * - Common-mode loop phase margin, int1 (cmloop deck: int1 loaded by int2 alone, pair B at VDD/2)
     - at least 55 deg
     - 68.8 deg
     - ff_hot
     - extracted
   * - Common-mode loop phase margin, int2 (same deck)
     - at least 55 deg
     - 59.3 deg
     - ff_hot
     - schematic
   * - HD3 at -6 dBFS, mid-supply, two-state transfer (project row)
     - at most -70 dBc
     - -74.8 dBc
     - ss_cold, code 31
     - extracted, int1's static transfer alone; not compared with the macro on
       transistors
   * - Input-referred noise, 97.66 Hz to 25 kHz, pair B in a DAC state (project row)
     - at most 110 uVrms
     - 180.0 uVrms (missed)
     - ff_hot, code 0
     - extracted, .noise
   * - Input bulk current per pin, 0.3 V common mode, 85 C (stretch)
     - at most 50 nA
     - 4.28 nA
     - ff_hot
     - extracted
   * - Logic bench around the model, failed checks
     - 0
     - 0
     -
     - model
   * - Reset test in Icarus, unknown outputs
     - 0
     - 0
     - RTL and gates
     -
   * - Logic through the OpenROAD flow, violations
     - 0
     - 0
     -
     - routed layout
   * - Logic slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.77 ns and 0.25 ns
     - hold
     - routed layout

The trimmed codes were 15 (tt), 22 (ss_cold) and 8 (ff_hot). At those codes the
model's state peaks are 0.358 V per side on V1 and 0.921 V differential on V2
(ff_hot), and the dc bench's 0.338 V (ss_cold) and 0.821 V (ff_hot), both above the
architecture's budgets of 0.25 V and 0.5 V. The model bench gives the noise of the
trimmed code, 121.4 to 148.8 uVrms with pair B in a DAC state, which sets the SNDR,
and the noise row holds the worse of codes 0 and 31. Start-up misses its row because
int2's output common mode sits above VCM while converting (note "Design failures").

The test-mode fo row holds at the three sign-off corners with the code found at 27 C
and 1.8 V. With that code held it fails at five of the twelve crossings of 1.62 and
1.98 V with -40 and 85 C for each corner's process and passives (trim bench, int1
extracted, CI run of this release): 9.95% at tt, 85 C, 1.62 V; 3.04% at tt, 85 C, 1.98 V; 3.73% at ss_cold's
process and passives, 85 C, 1.62 V; 9.41% at ff_hot's, 85 C, 1.62 V; and 4.80% at
ff_hot's, -40 C, 1.98 V. The other seven read 0.59 to 2.74%.

The phase margins come from the cmloop deck, in which each loop is broken at its VCMC
with int1 loaded by int2 alone and pair B held at VDD/2.
In test mode the int1 loop also closes through the test gates and V2, and that
margin is not measured by the deck.

The curves and plots in the sections below come from the third release's ``make
curves`` and ``make plots`` runs and have not been rerun with the degenerated load.
The layout plot is this release's.

Input common mode
-----------------

Pair B's wells sit at VCM +/- 0.3 V while pair A's follow the input, so gain and
full scale follow the input common mode. The table gives, for the third release at
tt and its trimmed code 18, the gain of the first integrator's two-state transfer against ideal (full scale
is 0.6 V peak differential divided by that gain), the model's SNDR at -6 dBFS and the
input level at which the model's SNDR peaks, from 1 dB steps up to 0 dBFS (``make
curves``, curves bench at tt; gain from the extracted int1, SNDR from the model with
one named noise seed). The model has no clipping, so the level of
peak SNDR is an upper bound on the largest stable input.

.. list-table::
   :header-rows: 1

   * - Input common mode
     - Gain against ideal
     - Full scale, peak differential
     - SNDR at -6 dBFS
     - Peak SNDR
   * - 0.3 V
     - +25.1%
     - 0.48 V
     - 58.1 dB
     - 58.2 dB at -7 dBFS
   * - 0.9 V (mid-supply)
     - -0.1%
     - 0.60 V
     - 60.3 dB
     - 63.7 dB at -1 dBFS
   * - 1.5 V (VDD-0.3 V)
     - -17.7%
     - 0.73 V
     - 60.3 dB
     - 63.8 dB at 0 dBFS

HD3 at -6 dBFS through the two-state transfer is -60.7 dBc at 0.3 V common mode at
tt and -54.3 dBc at ff_hot, against -76.1 dBc (ss_cold) to -93.7 dBc (ff_hot) at
mid-supply (curves bench, extracted, trimmed code of each corner). At 0.3 V common mode a -6 dBFS tone on the nominal full scale is -4 dBFS
of the actual one, so inputs there should stay 2 dB below the mid-supply levels.

Offset
------

The input-referred offset is reported untrimmed. Over 10 mismatch seeds at tt its
magnitude runs from 3.7 mV to 43.6 mV (offset bench, int1 extracted, CI run of this
release). A nominal part has no
offset beyond the comparator's, which the integrators divide down. The offset enters
the bitstream as a DC term and is removed by the system.

Trim procedure
--------------

The tester trims the part once, at 27 C and 1.8 V.

1. Hold RST_N low, set TRIM0 to TRIM4 and TEST high, then release RST_N.
2. Apply a 0.3 V peak differential sine at 352.68 kHz (the target fo, corrected for the
   typical Q and extra phase) at mid-supply common mode.
3. For each decision, read V2's phase through the comparator: step the sampling phase
   and find where BIT flips on V2's rising and on its falling crossing. Their midpoint,
   less 90 degrees, is V2's phase free of offset.
4. Search the code by sign alone, MSB first, from whether V2 lags more than 90 degrees.
   A sixth decision tests code c+1 at a frequency 1.9% above the applied frequency
   (half the nominal step of 3.8%) and keeps c+1 when V2 lags more than 90 degrees
   there.
5. Store the code and supply it on TRIM0 to TRIM4 while RST_N is low at every power-up.

The trim bench runs the same search on .ac and confirms the final code with one
transient read through the comparator at the pin BIT. The note "Trim procedure" gives
the conditions of that transient and its results.

Curves
------

.. image:: datasheet_spectrum.png
   :width: 500

Spectrum of a -6 dBFS tone, 2^18 clocks, Hann window (model at tt, code 18, noise an
estimate from .noise; ``make model-spectrum``). Its SNDR is 58.9 dB from 24.4 Hz to
25 kHz and HD3 is -79.9 dBc.

.. image:: datasheet_sndr_level.png
   :width: 500

SNDR in 25 kHz against input level (model at tt, code 18, one named seed; ``make
model-sweep``). It peaks at 61.6 dB at -5 dBFS.

.. image:: datasheet_common_mode.png
   :width: 500

Gm of the first integrator's input pair over input common mode, against its median,
and HD3 of a -6 dBFS tone through the two-state transfer (extracted, trimmed code of
each corner; ``make curves``).

.. image:: datasheet_test_mode.png
   :width: 700

Test-mode response V2/Vin at the trimmed code of each corner, and fo over codes at 27 C
and 1.8 V (extracted; ``make curves``).

.. image:: int1_layout.png
   :width: 600

The first integrator as drawn, 278.8 um x 199.0 um.

Limitations
-----------

* The SNDR rests on a noise estimate from .noise in a DAC state, since ngspice has no
  periodic noise analysis. It counts the tail bias's noise at the full DAC step, as if
  the state were held.
* The test-mode fo misses its 3% at five of the twelve crossings of supply and
  temperature, by up to 9.95% at 85 C and 1.62 V (section "Electrical
  characteristics").
* The model has no clipping, int2 is linear in it, and mismatch is not in it. At
  0 dBFS the model's loop overloads (SNDR 49.9 dB at tt, ``make model-sweep``).
* The state peaks exceed the architecture's swing budgets (above).
* Gain and full scale follow the input common mode (section "Input common mode").
* The offset is not trimmed (section Offset).

Every open item is listed in ``signoff/pending``.
