Real-number model
=================

The model is SystemVerilog with real numbers (``model/tobera.sv``), built once by
Verilator (``make model``, into ``build/model/``) and run for each corner with its
parameters as plusargs. Module ``tobera_model`` holds the real ``tobera_logic`` and a
loop filter with its comparator, ``tobera_loop``. ``tobera/model.py`` builds the
parameters, runs the binary and reads its record. Every parameter is taken from
block runs at the corner, at the code that the tester's search finds at 27 C and
1.8 V for the corner's process.

Loop equations
--------------

Each integrator is a Gm-C state U, the differential voltage across C:

* C1 dU1/dt = x1 - Gout1 V1, with V1 = U1 + x1 / (2 pi fz1 C1)
* C2 dU2/dt = x2 - Gout2 V2, with V2 = U2 + x2 / (2 pi fz2 C2)

C is the capacitance on each output and i is the differential current
(i(OUTP) - i(OUTN)), so these hold for differential V and i alike. Each current
i1(Vin + n, Vb) and i2(V1, Vb) passes its integrator's X element to give x: a pole
(a lag), dx/dt = 2 pi fp (i - x), or a zero (a lead), the resistor 1 / (2 pi fz C)
in series with C. With neither, x = i and V = U. Vb is pair B's drive:
+VREF or -VREF while the DAC selects are closed, 0 with both open, and V2 in test
mode. The current is linear in Vb between two measured curves,

* i(v, Vb) = (1 + Vb/VREF)/2 i+(v) + (1 - Vb/VREF)/2 i-(v),

where i+ and i- are the currents against the pair A input with pair B at +VREF and
at -VREF. Each is a cubic spline of knots v_k, with currents i_k and curvatures
m_k (d2i/dv2) at the knots. Between knots k and k + 1, h apart, with
a = (v_k+1 - v) / h and b = (v - v_k) / h,

* i(v) = a i_k + b i_k+1 + ((a^3 - a) m_k + (b^3 - b) m_k+1) h^2 / 6,

and beyond the end knots i follows the end segment's tangent. For int1 the knots are
the two-state transfer's own points (10 mV steps over +/-0.6 V) and the curvatures
those of the natural spline through them, zero at the end knots, which
``tobera.transfer`` builds as it does for its own ones density. So gain,
compression, offset and the bend of the transfer are in them. For int2 they are
lines from .ac, two knots at +/-VREF with no curvature. Gm1a, Gm1b, Gm2a and Gm2b,
and from them k1, k2 and Gm1b T/C1, are read from the curves at v = 0. A curve has
at most 241 knots. The model stops with an error on more, on knots that do not
increase, on a missing knot and on a value that is not finite.

The states are stepped by classical RK4 with 64 sub-steps a clock. Every event (a
sampling edge, a DAC edge, a sub-step tick) first brings the states up to its time,
so the piecewise-constant loop is solved exactly between edges. A step is cut to a
tenth of the fastest X pole's time constant.

The comparator samples V2 on the rising edge against its offset, shifted by half
its hysteresis against the last decision, and its output follows after its delay.
``tobera_logic`` retimes it on the falling edge and sets the selects. The selects
reach pair B 1 ns later (the clock-to-Q delay that tobera/loop.py assumes, not a block run),
so the DAC is NRZ and retimed half a period after sampling.

Noise enters at int1's input as a seeded sequence, held for a clock: white noise
plus flicker noise from 16 first-order sections, three a decade from 10 Hz to
1 MHz. Their levels are sized from the .noise run's thermal and flicker parts from
the first bin (97.66 Hz) to 25 kHz, with the references at VCM +/- 0.3 V and pair B
held in one DAC state, the operating point of conversion. It is an estimate from
.noise, since ngspice has no periodic noise analysis, and every SNDR figure below
rests on it.

Start and record
----------------

While RST_N is low and for three sampling edges after its release, the states
stay at their start values and the comparator repeats the start decision, so the
logic has closed the start select by the next edge, the first free one. The model
stops with an error if the DAC drive there is not the start state. Without a start
state the loop starts from zero and settles for 1024 clocks before the record.

The testbench (``model/tobera_bench.sv``) writes a header of every parameter as the
model read it, then a line a counted clock (the decision of a sampling edge as BIT
shows it after retiming, V1 and V2 at that edge, and their largest magnitudes in
the clock before it), then an end line. ``read_record`` fails on a missing end
line, a count that differs from the one asked, a garbled line or a non-finite state.

Block runs
----------

``tobera.model.block_runs`` runs four decks at the corner through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST, each from scratch.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Deck
     - What it runs
     - Model parameters
   * - ``benches/transfer.sp``
     - int1 output current over input, pair B at each DAC level, at the trimmed
       code (read by ``tobera/transfer.py``)
     - i+ and i- of int1 at mid-supply input common mode, natural cubic splines
       through the sweep's points
   * - ``benches/xpole.sp``
     - .ac of int1 and int2 as they convert, outputs held for Gm(f) and free for the
       gain, pair B driven through the references
     - C1, C2 and Gout from Gm(f) over the gain (the output admittance), Gm2a and
       Gm2b, one X pole or zero each from Gm's lags at fo and 1 MHz
   * - ``benches/decision.sp``
     - comparator on a ramp of +/-1 mV over 40 clocks each way, then 1 mV decisions,
       with its retiming flip-flops as load
     - threshold offset, hysteresis, delay
   * - ``benches/noise.sp``
     - .noise of the loop filter at the trimmed code (read by ``tobera/noise.py``)
     - white and flicker levels

The model bench holds the int1 curves to the transfer: it evaluates them as the model
does at each of the 4096 samples of the -6 dBFS sine that ``tobera.transfer`` uses,
forms the ones density p = i- / (i- - i+) of each sample and takes its HD3 as
``tobera.transfer`` does (``curve_hd3_dbc``). ``curve_hd3_error_db`` is the magnitude
of its difference from the transfer's own HD3 at the same code and common mode
(``transfer_hd3_dbc``), and the bench fails on a value that is not finite. The row
model_curve_hd3 holds it to 1 dB. On the circuit before the bias cell's change, at
ss_cold and code 24, both read -65.30 dBc, while the fifth-order polynomials fitted
over +/-0.45 V that the model took before gave -74.06 dBc from the same sweep.

The ramp resolves the threshold to 50 uV. At every corner the nominal comparator
switched on the same edges of the ramp, so the offset (0.003 mV) and hysteresis
(-0.006 mV) that the model takes are that grid's reading, not a measurement below
it. Offset from mismatch is not in the model.

The X element of each integrator is fitted to Gm's lag (negative for a lead) at fo
and at 1 MHz, fo being the trim's target for the test-mode fo (368.3 kHz,
``tobera.tester.TARGET_HZ``). It is one real pole or one real zero,
tan(lag) = 2 pi f tau, with tau fitted by least squares to the two lags: positive
tau is a pole at 1 / (2 pi tau), negative a zero at -1 / (2 pi tau). The block runs
stop on a lag that is not finite or reaches 90 degrees either way, and on a fit that
misses either lag by more than 0.4 degrees, which at fo moves the test-mode -90
degree crossing by 0.4 % (lag / 2Q), a tenth of a trim step. An element lagging or
leading less than a millidegree at 1 MHz is none. The model bench prints both lags
of both integrators (``int1_lag_fo_deg``, ``int1_lag_1mhz_deg``, ``int2_...``), tau
(``int1_x_tau_ns``) and the fit's largest error (``int1_x_residual_deg``), beside
``xpole1_mhz`` and ``xzero1_mhz``.

.. list-table:: X elements, model bench at ss_cold, code 22, int1 extracted (model)
   :header-rows: 1

   * - Integrator
     - Lag at fo (deg)
     - Lag at 1 MHz (deg)
     - Fitted element
     - Fit's largest error (deg)
   * - int1
     - 3.049
     - 8.232
     - pole at 6.91 MHz
     - 0.0006
   * - int2
     - 0.880
     - 2.556
     - pole at 22.6 MHz
     - 0.054

At ff_hot int2's lag grows less than in proportion to frequency between fo and
1 MHz, so the single pole misses it by 0.21 degrees there, within the tolerance.

Results
-------

The model bench (``benches/model.py``) runs the search, the block runs, and then the
model for 2^16 counted clocks after 1024 settling clocks, at -6 dBFS with the tone
on bin 53 (5.176 kHz), mid-supply common mode. ``tobera.spectrum.analyse`` gives
the figures (Hann window, band from the first bin to 25 kHz). The flicker noise in
the first bins of a single record moves the SNDR by about 1 dB from seed to seed,
so sndr_db is the noise and distortion power averaged over four fixed seeds.
sqdr_db is the model with its noise source off, sqnr_db the ideal loop of the same
k1 and k2. In every run int1 is the extracted layout and the other blocks are
schematics.

.. list-table:: Model bench, ``signoff sim signoff/tobera.toml model --corner C -j 1`` on this release (model, noise an estimate from .noise in a DAC state)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Trim code
     - 15
     - 22
     - 8
   * - sndr_db, four seeds (row: at least 62)
     - 63.79
     - 64.68
     - 62.85
   * - sndr_db, worst seed
     - 63.32
     - 63.82
     - 62.32
   * - sqdr_db, noise off (row: at least 68)
     - 69.67
     - 73.65
     - 72.15
   * - sqnr_db, ideal loop
     - 78.52
     - 76.93
     - 77.49
   * - HD3, noise off (dBc)
     - -70.7
     - -76.1
     - -74.5
   * - HD3 of the two-state transfer (dBc)
     - -71.9
     - -74.5
     - -77.0
   * - HD3 of the model's int1 curves (dBc, row: within 1 dB of the transfer's)
     - -71.9
     - -74.5
     - -77.0
   * - V1 peak, per side (V)
     - 0.342
     - 0.340
     - 0.358
   * - V2 peak, differential (V)
     - 0.854
     - 0.834
     - 0.921
   * - Noise from .noise, first bin to 25 kHz (uVrms)
     - 121.4
     - 121.7
     - 148.8
   * - k1, k2
     - 0.156, 0.508
     - 0.152, 0.502
     - 0.156, 0.509
   * - Gm1b T/C1
     - 0.306
     - 0.304
     - 0.307
   * - C1, C2 per side (pF)
     - 8.36, 1.27
     - 9.35, 1.43
     - 7.42, 1.12
   * - Gm1a (uA/V), Gout1 (nS)
     - 16.3, 80.2
     - 18.2, 64.9
     - 14.5, 105.6
   * - X poles, int1 and int2 (MHz)
     - 5.48, 18.7
     - 6.91, 22.6
     - 5.57, 10.5
   * - Comparator delay at 1 mV (ns)
     - 0.68
     - 1.78
     - 0.44

sqdr_db and the noise-off HD3 are the model's, with int2 linear in it, and the
transfer's HD3 is int1's static transfer alone. The whole macro on transistors has
not been compared with them, so they may overstate the converter's linearity.

The same bench on the circuit before the bias cell's change, with the spline curves
and the DAC-state noise already in place, gave 61.94, 60.37 and 62.35 dB of SNDR and
76.01, 65.59 and 73.76 dB of sqdr at tt, ss_cold and ff_hot (codes 16, 24 and 9,
noise 175.5, 180.8 and 162.2 uVrms), so the sndr row missed at tt and ss_cold (note
"Design failures"). The model itself takes about 7 s for 2^16 clocks with int1's
121-knot curves.

Limits of the model
-------------------

* The states have no clipping. int2's output swings 0.83 to 0.92 V differential
  against the 0.5 V budget, and the model does not show what the transistors do
  past the linear range.
* int2's curves are linear and its offset is left out.
* The comparator's delay is a constant (well inside T/2), and metastability is not
  modelled.
* The DAC edge delay is 1 ns, and the rising and falling edges are alike.
* The .noise run holds pair B in one DAC state with the references at VCM +/- 0.3 V.
  Noise that scales pair B's current (the tail bias) then counts at the full step for
  as long as the state is held, while in conversion the bit stream alternates its
  sign, so that part of the estimate is high.

Runs outside CI
---------------

``make model-sweep`` runs the bench's search and block runs at tt and then the
model from -80 to 0 dBFS in 5 dB steps, with and without noise, and writes
``build/model/sndr_sweep.txt``. ``make model-spectrum`` runs a record of 2^18 clocks
at -6 dBFS and writes the spectrum a bin to ``build/model/spectrum.txt``.

.. list-table:: SNDR against input level at tt, code 18, noise seed "sweep" (model, noise an estimate from .noise)
   :header-rows: 1

   * - Input (dBFS)
     - SNDR (dB)
     - SQDR, noise off (dB)
     - V2 peak (V)
   * - -80
     - -11.1
     - 7.9
     - 0.65
   * - -75
     - -7.3
     - 11.0
     - 0.65
   * - -70
     - -2.9
     - 14.0
     - 0.65
   * - -65
     - 2.0
     - 20.4
     - 0.65
   * - -60
     - 7.0
     - 24.3
     - 0.65
   * - -55
     - 12.0
     - 28.2
     - 0.65
   * - -50
     - 17.0
     - 30.6
     - 0.65
   * - -45
     - 22.0
     - 39.0
     - 0.65
   * - -40
     - 26.9
     - 43.5
     - 0.65
   * - -35
     - 31.9
     - 51.0
     - 0.66
   * - -30
     - 37.0
     - 54.6
     - 0.65
   * - -25
     - 42.0
     - 60.2
     - 0.67
   * - -20
     - 47.1
     - 65.7
     - 0.67
   * - -15
     - 52.0
     - 71.7
     - 0.70
   * - -10
     - 56.9
     - 72.2
     - 0.76
   * - -5
     - 61.6
     - 73.4
     - 0.90
   * - 0
     - 49.9
     - 50.2
     - 6.91

SNDR peaks at 61.6 dB at -5 dBFS, and 0 dBFS overloads the loop (V2 reaches 6.9 V
in the model, which has no clipping, and SNDR falls to 49.9 dB). The SNDR crosses
0 dB near -67 dBFS, so the dynamic range is about 67 dB.

The spectrum of 2^18 clocks at tt (code 18, noise seed "sweep", tone on bin 213 at
5.200 kHz) gave 58.9 dB SNDR and -79.9 dBc HD3. Its band starts at the first bin, 24.4 Hz,
four times lower than the 97.66 Hz that the .noise estimate and the sndr row use, so
it holds more flicker noise and reads 1.4 dB below the bench's figure.

Model fault
-----------

``tests/faults/mlp_finger_width.patch`` draws MLP1 and MLP2 of the fdda with 5 um
fingers instead of 4.15 um, in the schematic and in the layout alike.

In a copy of the tree with the patch applied (``make netlists layout``), the model
bench at tt gave the following, beside the clean tree's run.

.. list-table:: Model bench at tt, int1 extracted (model)
   :header-rows: 1

   * - Figure
     - Clean
     - MLP at 5 um
   * - Trim code
     - 18
     - 2
   * - Two-state transfer HD3 at -6 dBFS (dBc)
     - -84.2
     - -57.8
   * - sqdr_db (proposed row: at least 68)
     - 75.13
     - 57.01
   * - sndr_db (integer noise seeds 1 to 4, before the seeds were named)
     - 59.90
     - 55.02
   * - Gout1 (nS)
     - 69.0
     - 35.2
   * - X pole of int1 (MHz)
     - 8.37
     - 3.49

The trim takes back the load's larger enhancement (code 2 in place of 18), so k1
stays at 0.157, but not the bend of the transfer, which fails the proposed sqdr row
by 11 dB. The fault was run at tt only. With 4.5 um fingers the transfer's HD3 was
-72.3 dBc (a transfer deck at code 18, int1 extracted), too small a step for the row.
The layout device must move up with its width, or the drawn int1 loses its
connections and converts nothing.
