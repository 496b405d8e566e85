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
figures come from CI_RUN.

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

ROWS_TABLE

Input common mode
-----------------

Pair B's wells sit at VCM +/- 0.3 V while pair A's follow the input, so gain and
full scale follow the input common mode. The table gives, at tt and the trimmed code
18, the gain of the first integrator's two-state transfer against ideal (full scale
is 0.6 V peak differential divided by that gain), the model's SNDR at -6 dBFS and the
input level at which the model's SNDR peaks, from 1 dB steps up to 0 dBFS (``make
curves``, curves bench at tt, model). The model has no clipping, so the level of
peak SNDR is an upper bound on the largest stable input.

CM_TABLE

Offset
------

The input-referred offset is reported untrimmed. Over 10 mismatch seeds at tt its
magnitude runs from OFFSET_RANGE (offset bench, int1 extracted). A nominal part has no
offset beyond the comparator's, which the integrators divide down. The offset enters
the bitstream as a DC term and is removed by the system.

Trim procedure
--------------

The tester trims the part once, at 27 C and 1.8 V.

1. Hold RST_N low, set TRIM0 to TRIM4 and TEST high, then release RST_N.
2. Apply a 0.3 V peak differential sine at 356.56 kHz (the target fo, corrected for the
   typical Q and extra phase) at mid-supply common mode.
3. For each decision, read V2's phase through the comparator: step the sampling phase
   and find where BIT flips on V2's rising and on its falling crossing. Their midpoint,
   less 90 degrees, is V2's phase free of offset.
4. Search the code by sign alone, MSB first, from whether V2 lags more than 90 degrees.
   A sixth decision tests code c+1 at a frequency half a step above and keeps the
   nearer code.
5. Store the code and supply it on TRIM0 to TRIM4 while RST_N is low at every power-up.

The trim bench runs the same search on .ac and confirms the final code with one
transient read through the comparator at the pin BIT. The note "Trim procedure" gives
the conditions of that transient and its results.

Curves
------

.. image:: datasheet_spectrum.png
   :width: 500

Spectrum of a -6 dBFS tone, 2^18 clocks, Hann window (model at tt, code 18, noise an
estimate from .noise; ``make model-spectrum``).

.. image:: datasheet_sndr_level.png
   :width: 500

SNDR in 25 kHz against input level (model at tt; ``make model-sweep``).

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

The first integrator as drawn, 278.8 um x 167.0 um.

Limitations
-----------

LIMITS
