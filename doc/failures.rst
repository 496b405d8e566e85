Design failures
===============

Each note gives what failed, its cause and the fix.

Low DC gain of the first fdda
-----------------------------

The first unit had a single output device on each side (MD in nfet_01v8_lvt at
L = 0.5 um, MU in pfet_01v8 at L = 2 um). Its .ac showed the integrator's phase
at 400 kHz at -83 degrees, a pole near 50 kHz and a DC gain of about 3.

The cause was MD. It must match MLN, whose L is kept short for the pole at
nodes X, so its output resistance is only a few megohms at 3 uA.

We cascoded both output devices (MCN and MCP, gates at VCN and VCP from the bias
cell). In the same scratch .ac run, the DC gain of a unit rose to about 39 dB.

Output common mode 40 to 55 mV high
-----------------------------------

With MDC in the cmfb at L = 0.5 um, the output common mode settled 44 to 55 mV
above VCM at typical. The cmfb diode MUC and the fdda's MU sat at different
drain voltages, and MDC's short channel made its current depend on VCMC.

We lengthened the cmfb load and MDC to L = 1 um and sized MDC to carry one fdda
output side's current at balance. In a scratch operating-point run of both
integrators the offset then fell below 1 mV at typical.

Narrow mirror units in the trim mirror
--------------------------------------

The first trim mirror used 0.5 um wide units against a 2 um wide reference
diode. The tails ran at 3.7 uA instead of 1.5 uA, because narrow pfet_01v8
devices have another threshold. Every mirror in the bias cell now uses the same
1 um by 4 um unit as the reference diode.

MLN cut off at the DAC step
---------------------------

With the degeneration first chosen (D near 3), the dc bench showed the least MLN
current of int1 at about 2 nA out of 3 uA. The undegenerated share of pair B's
step reached more than the (1-alpha)/(1+alpha) the load can pass.

We tripled the degeneration (D near 7), which also took HD3 at 0.3 V peak from
-48 to about -70 dBc, and halved the MIM unit to keep the loop coefficients. The
least MLN current then rose only to about 40 nA. That minimum falls just after
the DAC edges, where the bulk junctions of pair B couple the 0.6 V step into the
sources and drains, so the remaining dip is a transient of a few nanoseconds.
It is recorded, and the conversion row holds at typical.

Density offset at ss_cold from the degeneration switches
--------------------------------------------------------

The first full sign-off run converted at tt and ff_hot (density error 0.0039) but
not at ss_cold, where both densities sat 0.012 to 0.020 low (0.7305 and 0.2383
against 0.75 and 0.25), an offset rather than a gain error. gm_cm at ss_cold also
showed Gm spreading 2.54 to 1 over common mode at code 31, with HD3 at -53 dBc.

The degeneration legs were switched by nfets alone, on the SA2 and SB2 side. At
1.62 V and -40 C, with pair B's sources near 1 V, those nfets were nearly off, and
their resistance followed the DAC level on INBN. Pair B's Gm then differed between
the two DAC states, which is a DAC level error, so the loop converted with an
offset.

Every leg now has an lvt pfet beside its nfet, driven from TB in the bias cell,
so the switch conducts at any source voltage in the range. With it, gm_cm at
ss_cold gives 1.60 to 1 (worse code) and -70 dBc at code 31, and dc at ss_cold gives 0.0039
(``signoff sim signoff/tobera.toml gm_cm --corner ss_cold`` and the same for dc).

Load cut off at the DAC step without the standing current
---------------------------------------------------------

In the noise resize, the standing current MBM was first removed, since it adds
load current and noise without adding Gm. With the load at W = 12 um, L = 2 um the
transfer bench then gave HD3 of -18 dBc and a gain 37% low at mid-supply, code 0
(scratch run, tt, schematic). Pair B's full DAC step alone took about 80% of the
(1-alpha)/(1+alpha) range of the load, so a small input cut one MLN off.

MBM stays, at about 2.1 uA a side, with 33 kohm in its source against its noise.

HD3 of a degenerated load
-------------------------

A load with 20 to 30 kohm in the sources of MLN, MLP and MD lowered the noise, but
the transfer bench gave -46 dBc at tt (scratch runs on netlist variants, schematic).
Degenerating MLP alone gave -57 to -64 dBc. We first took this to mean that source
degeneration breaks the load's shared law. That account was wrong. The operating
point of the same kind of variant, rerun for the fourth release, shows two causes:

* MD left saturation. VCN stayed where it was while the resistors raised MD's source,
  so at code 31 MD sat at 86 mV of VDS against 91 mV of VDSAT.
* MLN, MLP and MD had fingers of 6, 4.15 and 6 um, which fall in different width
  bins of the kit model. With their sources degenerated their laws differ, and the
  load's transfer is no longer linear in the pair current.

The fourth release builds the load from equal unit fingers, each with its own source
resistor, and takes VCN from a replica of the finger's resistor (note "Noise of the
first integrator").

Common mode 115 mV low after the load resize
--------------------------------------------

With the resized load and MBM, both integrator outputs settled 115 mV below VCM at
tt in an operating point of int1 and int2 with their common-mode loops closed
(scratch deck, schematic). The cmfb's MDC was sized for the first cut's output
current. We swept MDC at the three corners and first took W = 7.9 um, L = 1 um,
which gave +1.0 mV at tt, +9.6 mV at ss_cold and -7.4 mV at ff_hot.

Start-up at ss_cold took 13 us
------------------------------

With that MDC, the startup bench at ss_cold gave 12.99 us against the 10 us limit.
The common modes settled about 11 mV above VCM while converting, and their ripple
crossed 20 mV until late in the run. MDC (L = 1 um) tracked the fdda's MD (L = 2 um)
poorly over process. The cmfb load went to L = 2 um (W = 6 and 4 um) and MDC to
W = 17 um, L = 2 um: the operating point then sat -0.7, +2.3 and -4.2 mV from VCM at
tt, ss_cold and ff_hot, and the startup bench gave 1.10 us at ss_cold. The int2
common-mode margin fell from 80 to 65 degrees at tt and reads 61 degrees at ff_hot,
above the 55 degree limit and below the 65 degree budget (listed).

Degenerated tails moved the common mode in conversion
-----------------------------------------------------

With 50 kohm under every tail (fdda and cmfb) and 25 kohm under the tail diode,
the operating point of the two integrators sat within 1 mV of VCM, but in the
startup bench both integrator common modes sat 118 mV below VCM while converting,
and the startup row found no settling time. With 100 kohm, the transfer bench gave
-57 dBc at ss_cold, code 31, because the tails lost headroom at 1.62 V. The tail
degeneration was removed, and the startup bench then settled in 1.01 us at tt.

Gm moved with the supply through VCM
------------------------------------

With VBG fixed by the first cut's replica, int1's Gm at mid-supply common mode moved
by +3.8% and -3.1% between 1.8 V and 1.62 V or 1.98 V at tt in a scratch variant of
the resized load, because the input and pair B common mode is VDD/2 while the gates
stayed put, so the pair's source-to-well voltage moved. With the common mode held at
0.9 V, the supply moved the first cut's Gm by under 0.5%. VBG now sits a VGS
multiplier below VCM (bias cell). The same operating-point run on the drawn design
gives -1.2% at 1.62 V and +0.1% at 1.98 V.

Held-code drift of the resized load
-----------------------------------

With MLN, MD and MLP all in single fingers of 12 and 8 um, the trim bench gave a
held-code fo drift of 3.9% at ss_cold and 3.4% at ff_hot, and trim_fo missed at
ss_cold (3.29%). The first cut had held near 1% only because its MLN and MLP (3 and
2 um wide) sat in different width bins of the kit model, which gave alpha a rising
temperature coefficient. The degeneration resistors' own coefficient (+0.05%/K)
leaves Gm falling with temperature. MLN and MD now use two 6 um fingers and MLP two
4 um fingers, again in different bins, and the drift fell to 0.82% at ss_cold and
0.85% at ff_hot. A source resistor under MLP gave the same effect but cost HD3
(section "HD3 of a degenerated load").

Held-code drift after extraction
--------------------------------

Once int1 was drawn and simulated extracted, the held-code fo drift at ff_hot rose
to 1.08% against the 1% row (trim bench, ``signoff sim signoff/tobera.toml trim
--corner ss_cold,ff_hot --samples 0``), with 0.84% at ss_cold. Part of it came with
the joined degeneration network, which gave 0.93% at ff_hot on the schematic, and
the rest with the extraction. Split at 1.8 V, the temperature alone moves fo by
-1.66% from 27 C to 85 C at ff and by -0.12% to -40 C at ss, so the drift is curved
and only a slope can be traded between the two ends. The supply adds +0.58% at
1.98 V and -0.72% at 1.62 V, through the common mode.

We widened MLP's fingers, which raises alpha and its rise with temperature. At
4.05 um the extracted drift read 1.04% at ff_hot and 0.87% at ss_cold; at 4.15 um
(MLP W = 8.3 um in two fingers) it reads 0.98% and 0.81%, and the enhancement rises
to 2.83 to 2.89 at tt (gm_cm). The margin at ff_hot is small. The row holds no seeds, and
the 10 seeds at ff_hot read 0.80 to 1.25% (same bench with its seeds at every
corner).

Confirming readout lost its flips on one seed
---------------------------------------------

The first cut of the confirming transient placed its clock edges around V2's
crossings as predicted from .ac and V2's offset at the operating point. On seed 2
at tt the flips fell outside the 7 degree slide, because the comparator's own
offset is not in that prediction, and the readout failed (``signoff sim
signoff/tobera.toml trim --corner tt --samples 10 -j 2``). We added a second
transient that centres each crossing on the first run's bracket and widens the
slide. In CI every seed passed, seed 2 through its second pass. At reltol 1e-3 the
same deck also decided wrongly with up to 6 mV on V2, so it runs at 1e-4 (note "Trim
procedure").

Logic netlist stopped with a timestep too small
-----------------------------------------------

After the trim register and the falling-edge selects went in, the kit-cell netlist
of tobera_logic stopped at 2978.75 ns in ``benches/logic_gates.sp`` with "timestep
too small" at the default gmin. Other edge rates, step limits, gear and minbreak did
not run through reliably, and gmin = 1e-15 does, so that bench sets it. The modulator
benches, which load the logic with the analog blocks, ran at their own settings.

A wider MLP in the layout disconnects int1
------------------------------------------

Widening MLP's fingers in ``layout/fdda.tcl`` without moving the device (for the
planted MLP fault) left the extracted int1 converting nothing, because the device
is placed by its centre and its gate row left its track. LVS in
``signoff/int1.toml`` catches it and no bench of ``signoff/tobera.toml`` does, so
the fault patch moves the device up with its width.

Pair headroom with fixed load resistors
---------------------------------------

With one fixed resistor under each load finger, I R grows with the tail current, 2.3
times from code 0 to code 31. Enough resistance for k = gm R of 1 at code 0 put
code 31 at -45 to -62 dBc of HD3 at mid-supply (tt, scratch variants, schematic). The
operating point at code 31 and 0.3 V input common mode showed pair A at 65 mV of
VDS against 122 mV of VDSAT, because X sat 117 mV higher.

Each finger's resistor is now split in two, and TRIM4 shorts the lower segment from
code 16 up, which holds I R within 1.6 to 1 over the codes. A tail unit sourced into
VBG (MVB, with a second part switched off by TRIM4) lifts VBG with the load's I R,
by 60 mV from code 0 to code 31 at tt, so the pair sources follow X. The load bench
then gives at least 56 mV for both pairs at code 31 at every corner.

Extra phase of the 12 um load fingers
-------------------------------------

With load fingers of W = 12 um, L = 2 um, the trim bench at tt gave an extra phase of
-14.6 degrees in the test mode against -3.4 degrees for the third release, and a
fitted fo error of 5.3% (schematic). The model bench read int1's Gm lag at fo as
8.6 degrees at tt and 9.3 at ff_hot. The degenerated load's differential conductance
is gm (1 - alpha) / (1 + k), and the fingers had three times the third release's gate
area on X. Fingers of W = 8 um, L = 1 um have a third of that area and give 3.9 degrees
at ff_hot (model bench, schematic), and their deeper weak inversion keeps k at 1.03 at
ff_hot.

Degeneration below 1 at ff_hot
------------------------------

With 57 kohm a finger at codes 0 to 15 the load bench gave k = 0.84 at ff_hot, code
0 (schematic), since gm/I falls with temperature and the resistors are at their low
corner there. The segments are now 24 and 44 um (68 kohm at codes 0 to 15), which
gives 1.03 at ff_hot and 1.33 at ss_cold.

Common-mode margin of int2 with larger MU
----------------------------------------

MU (and the cmfb diode MUC that it copies) went from W = 2 um, L = 2 um to W = 4 um,
L = 4 um against its flicker noise, which was 4% of int1's noise power at tt, code
0. The cmloop bench then gave 53.9 degrees for int2 at ff_hot, below the 55 degree
limit (schematic), since the gates of MU and MUC load VCMC, the loop's second pole.
MU and MUC are back at W = 2 um, L = 2 um, which gives 58.7 degrees there and 2%
more noise at ff_hot, code 0.

Held-code drift of the degenerated load
---------------------------------------

With the degenerated load of unit fingers (W = 8 um, L = 1 um, 24 and 44 um segments)
drawn and every other row met on the schematic, the trim bench gave a held-code fo
drift of 5.7% at ss_cold and 4.4% at ff_hot, and trim_fo read 6.4% and 4.2% against
its 3% limit (``signoff sim signoff/tobera.toml trim --corner ss_cold,ff_hot
--schematic``). fo falls by about 0.08% a kelvin at the held code.

The cause is the integrator's Gm, gm / (1 + gm R) with D near 7 for the pairs. The
pairs' gm at a fixed tail current falls as 1/T, and res_high_po rises by about
0.05% a kelvin, which together give about -0.09% a kelvin. The third release held the
drift under 1% through alpha's temperature coefficient, which came from MLP's fingers
sitting in another width bin of the kit model than MLN's. Unit fingers take that away
by design, and their source resistors damp any bin difference that is left.

The first attempts, each with the drift script that runs the trim bench's search
and its two biquad fits (scratch, schematic, ss_cold and ff_hot):

* Without the load's resistors, the unit fingers alone drift 3.3% and -3.5%.
* MLP in fingers of another width (three of 5.33 um, or four of 4 um, resistors
  scaled) drift 3.3% and -4.3%, and 4.1% and -4.1%.
* A larger VGS multiplier for VBG (RY1 of 400 and 500 kohm) brings ff_hot to -0.8%
  but leaves ss_cold at 4.8 to 5.3%, and takes the pairs' headroom at code 31,
  ss_cold, to 12 and -8 mV. A constant shift to restore VBG's level takes the drift
  back to 7.6% and -4.5%.

The kit offers no resistor with a negative temperature coefficient that ngspice
models (res_xhigh_po loses its coefficient in ngspice), so the pair degeneration
cannot cancel it by itself. Two more variants followed.

The runs below used a scratch copy of the trim bench that keeps the code search and the
two biquad fits and leaves out the compression deck and the confirming transient
(``signoff sim`` with that bench on a scratch configuration, ``--corner
ss_cold,ff_hot --schematic --samples 0``, one folder a run). So the fo error in the
table is the fitted error alone, without the compression term and the readout. All
figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 36 18 18 20

   * - Run
     - Variant
     - Drift, ss_cold / ff_hot (%)
     - fo error, ss_cold / tt / ff_hot (%)
     - Outcome
   * - 0
     - design of the fourth release
     - 5.74 / -4.46
     - 6.41 / not run / 1.53
     - trim_fo missed at ss_cold
   * - 1
     - MLP in four fingers with 66 and 85 um segments, MLN and MD as before
     - 4.65 / -3.71
     - 6.94 / not run / 0.85
     - dropped
   * - 2
     - trimmed mirror fed from a degenerated copy of IBIAS (bias cell)
     - 2.08 / -2.94
     - 2.42 / 1.25 / 1.76
     - taken

Run 1 gives MLP a larger k than MLN, so that alpha would rise with temperature. The
enhancement reads 2.83 to 3.22 over the corners (operating point of int2's unit, codes
20 and 8). The gain in drift is small because k itself hardly moves with temperature.
The fingers sit in moderate inversion (gm/I of 20 to 28 /V), and their current rises
by 8% from -40 C to 27 C at ss, so k of MLN falls only from 0.72 to 0.69 there.
Four MLP fingers also raised the extra phase at ff_hot from -6.3 to -9.2 degrees.

Run 2 makes every current taken from VTAIL rise with temperature. In the bias cell,
256 units under 110 um of res_high_po_0p35 copy IBIAS and feed a 16-unit diode, which
the trimmed mirror copies in place of IBIAS's own diode. At 27 C the tails stay within
0.1% of a plain copy at tt, and the tail current still spans 2.27 to 1 from code 0 to
code 31. At tt the tail diode carries 16% less at -40 C and 1.62 V and 9% more at 85 C
and 1.98 V than at 27 C and 1.8 V. The fingers are untouched, so the enhancement stays
3.00 at every corner (operating point of int2's unit). The load, noise and transfer
benches ran on the same scratch configuration for run 0 and run 2.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at ss_cold / tt / ff_hot
     - Run 0
     - Run 2
   * - k at code 0
     - 1.33 / 1.17 / 1.03
     - 1.12 / 1.17 / 1.16
   * - MD headroom at code 31 (mV)
     - 157 / 182 / 183
     - 135 / 182 / 210
   * - Pair headroom at code 31 (mV)
     - 56 / 76 / 103
     - 61 / 76 / 99
   * - Noise at code 0 (uV)
     - 140.8 / 161.0 / 175.3
     - 138.9 / 161.0 / 176.1
   * - HD3 at mid-supply, worse code (dBc)
     - -76.4 / -81.8 / -75.0
     - -72.5 / -81.7 / -84.6

The held-code drift still misses the 1% budget, and the fo error at ss_cold is near
2.5% before the compression term. Gm of int2's unit goes as the 0.22 power of the
tail current, so the tails alone would have to rise by about 0.4%/K. The copy gives
0.27%/K below 27 C and 0.15%/K above, and twice its units moved the drift by under
0.5% in the operating-point estimate, so the rest has to come from elsewhere. An
operating-point estimate points at the load resistors. With 60% of each MLN and MD
segment and of the VCN replica in n-diffusion (res_generic_nd, whose tc1 is 1.42e-3
against 0.51e-3 for the poly), alpha rises with temperature, and Gm of int2's unit
moved by +1.4% at ss_cold and +0.9% at ff_hot (codes 20 and 8). The diffusion does
not follow the poly's resistance corners, so the enhancement at 27 C spreads to 2.8
at ss and 3.5 at ff. This variant has not been run through the trim bench.

With int1 extracted and the other blocks on the schematic, the trim bench then gave a
held-code fo drift of 2.11% at ss_cold and 2.86% at ff_hot, and trim_fo read 2.04% and
3.69% against its 3% limit (``signoff sim signoff/tobera.toml trim --corner
ss_cold,ff_hot --samples 0``). At ff_hot the readout sat 1.5% further off than the
fit, because the extra phase there lagged the typical one by 1.53 degree.

An operating point of the bias cell alone over temperature (scratch deck, schematic)
shows why the stage rises less above 27 C. MB0 carries 78 nA a unit in moderate
inversion, with gm/Id of 16.9 /V at -40 C and 12.5 /V at 85 C, so the difference of
the two gate voltages is not PTAT. The 256 MBS units carry 4.9 nA each in weak
inversion, where the kit model's subthreshold slope flattens with temperature. At 3 nA
a unit their VGS falls by 2.13 mV/K below 27 C and by 1.98 mV/K above, while MB0's
falls by 1.58 and 1.60 mV/K. Deeper weak inversion made it worse, since 1024 units
under 162 um rose by 9.3% at ff_hot in place of 10.5%. MBS's well tied to its own
source changed the rise above 27 C by under 0.1%.

The VGS of a pfet at L = 0.5 um falls faster with temperature than that of MB0's unit
at L = 4 um. At 0.6 uA in a 5 um wide device it falls by 2.0 mV/K from 27 C to 85 C,
against MB0's 1.6 mV/K, and the difference adds to the rise. MBS is now two units of
W = 5 um, L = 0.5 um under 60 um of RBS. In both stages every device stays saturated,
and MNR has the least margin, 379 and 393 mV of VDS above VDSAT at ss_cold. The tail
figures below are from the same scratch deck (schematic), at code 16 unless named.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - 256 units, 110 um
     - 2 short units, 60 um
   * - Tail current at 27 C, 1.8 V, tt (uA)
     - 3.080
     - 3.076
   * - Tail at -40 C, 1.62 V against 27 C, tt (%)
     - -16.5
     - -23.3
   * - Tail at 85 C, 1.98 V against 27 C, tt (%)
     - +9.3
     - +16.5
   * - Tail at ss_cold, code 23, against 27 C (%)
     - -17.3
     - -24.7
   * - Tail at ff_hot, code 9, against 27 C (%)
     - +10.5
     - +16.7
   * - Tail at 27 C, ss and ff against tt (%)
     - +2.3 / -2.2
     - -1.2 / +1.1
   * - Tail span from code 0 to code 31
     - 2.265
     - 2.265

The trim bench ran the short units once at ss_cold and ff_hot and once at tt (same
command, one folder a run, int1 extracted and the other blocks on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure at ss_cold / ff_hot
     - 256 units, 110 um
     - 2 short units, 60 um
   * - Trimmed code
     - 23 / 9
     - 24 / 9
   * - Held-code fo drift (%)
     - 2.11 / 2.86
     - 0.60 / 1.45
   * - Fitted fo error (%)
     - 1.56 / 2.13
     - 1.67 / 0.18
   * - Readout fo error (%)
     - 2.04 / 3.69
     - 0.51 / 1.47
   * - trim_fo (%)
     - 2.04 / 3.69
     - 1.67 / 1.47

At tt the short units trim to code 16 with trim_fo at 0.58%, against 0.61% before. The
extra phase at ff_hot now lags the typical one by 1.25 degree. The tail current at
27 C follows the process the other way than before, so ss_cold trims one code higher.
The held-code drift at ff_hot still misses the 1% budget.

Dummy resistors read as silent
------------------------------

The first model run at ss_cold with the new int1 layout stopped on "poly resistors
without noise". The eight resistors it named were the dummy bars at the ends of each
unit's resistor row, whose three terminals are all on VSS, so their thermal noise
cannot reach the output and .noise gives exactly zero. The check was meant for the
kit's resistors losing their noise, not for these. It now reads the deck's netlist,
follows the project's includes and the hierarchy, and leaves out only resistors whose
two ends are one net (``tobera/netlist.py``). Every other resistor must still show
noise.

int2 common mode after the degenerated load
-------------------------------------------

The CI run of this release missed the startup row at 13.8 us (tt and ff_hot) and
10.1 us (ss_cold) against 10 us. A startup run of 25 us at tt with the bias nodes
saved showed the bias settled within 4 us, and int1's common mode within 5 mV, but
int2's output common mode stayed 20 to 25 mV above VCM while converting, at the
bench's 20 mV bound. It is a static error, 23 mV with V2 near zero and 30 mV at the
largest V2.

An operating point of the cmloop deck at tt reads 23.8 mV for int2 and 6.5 mV for
int1 at code 16. The cmfb's MDC (W = 17 um, L = 2 um) copies its detector's load
into MUC, and was sized to track the undegenerated MD of the third release. With MDC
at W = 15 um in int2's cmfb alone the error falls to 6.8 mV, and at 19 um it rises to
37 mV. Why int1, on the same cmfb, stays near 6 mV has not been traced. The cmfb is
drawn inside int1, so the resize waits for a new layout, and the row is listed.

HD3 at ss_cold after the short tail units
-----------------------------------------

The same CI run read -65.0 dBc of HD3 at mid-supply at ss_cold, code 31 (transfer
bench, int1 extracted), against the -70 dBc budget, where the stage of 256 long units
had given -72.7 dBc. The short units take the tails about 25% below their 27 C level
at ss_cold, so the pairs' gm R and with it the degeneration D fall. The model at the
trimmed code (24) reads -76.9 dBc and its SNDR is 65.5 dB there, so the sndr row holds.
The stage's temperature coefficient is the trade between this row and trim_fo at
ff_hot, and the row is listed.

SNDR on transistors at every corner, hidden by the model's inputs
-----------------------------------------------------------------

The model bench met the sndr row at 63.4 dB or more, while the whole macro on
transistors at ss_cold converted a -6 dBFS tone with HD3 near -63 dBc. Two inputs of
the model were wrong.

* The fifth-order polynomials fitted to int1's two-state transfer over +/-0.45 V could
  not follow its bend at ss_cold. From the same sweep at code 24 they gave -74.1 dBc,
  where the transfer bench reads -65.3 dBc. The curves are now natural cubic splines
  through the sweep's own points, and the row model_curve_hd3 holds the two within
  1 dB.
* The noise bench held both references at VCM, a level the pins never have. With
  VCM +/- 0.3 V and pair B held in one DAC state, the .noise estimate rose from 142.5,
  106.5 and 141.9 uVrms to 175.5, 180.8 and 162.2 uVrms at tt, ss_cold and ff_hot
  (trimmed codes 16, 24 and 9).

With both inputs mended and the circuit unchanged, the model bench gave an SNDR of
61.94, 60.37 and 62.35 dB and an sqdr of 76.01, 65.59 and 73.76 dB
(``signoff sim signoff/tobera.toml model --corner C -j 1``, int1 extracted).

Cause. A device breakdown of the DAC-state noise deck at ss_cold, code 24 (scratch
copy with int1 on the schematic, so devices keep their names) put 85, 84, 61 and 54
uVrms in the flicker noise of the bias cell's nfet mirrors MNS, MNR, MNT and MNV
(W = 2 um, L = 4 um). Their noise moves the tail current, which scales pair B's
current at the full DAC step. With both references at VCM pair B carries no
differential current, so the bench could not see it. Without the bias cell the rest
was 107 uVrms, the balanced figure. For the distortion, op sweeps of int2's unit (one
fdda unit at int1's density, schematic names) at ss_cold, code 24 read HD3 -61.0 dBc
from pair A's differential drain current alone, and the same HD3 within 2 dB from
the current the pairs put into nodes X as from the output. So the bend is in the
pairs and not in the load or its output mirror. The bias cell's tail stage takes the
tails 25% below their 27 C level at ss_cold (1.27 against 1.68 uA at code 24), and the
pairs' degeneration D falls with them.

Attempts on int2's unit at ss_cold, code 24 (transfer HD3 from the scratch sweep,
-65.0 dBc before):

* VCN 100 mV higher or lower: -63.1 and -69.4 dBc. Lower VCN compresses MD at the
  high side, which cancels part of the pairs' bend. Not a fix.
* MBM at twice the current (W = 26 um, 30 um of RBM): -69.3 dBc for 8% more supply
  current in the deck. The least MLN finger current at the full step was 0.35 uA of
  0.84 uA, so the load's knee is not the main term.
* The pair degeneration at 1.5 times the resistance: -75.9 dBc, but Gm fell 25%,
  beyond what the trim can take back at code 24.
* The fdda's tails at 1.25 times the width (W = 5 um): -89.5 dBc at ss_cold but -70.3
  dBc at tt, code 14 and -73.3 dBc at ff_hot, because more tail current lifts nodes X
  and leaves the pairs less headroom below code 16 (VBG 50 mV higher took tt,
  code 15 from -80.7 to -90.1 dBc, and ss_cold from -65.0 to -62.8 dBc). It also
  needs int1 drawn again.
* Every VTAIL mirror at 9/8 of its current from the bias cell: -71.7 dBc at ss_cold,
  -74.3 at tt, code 15 and -77.0 at ff_hot. This is the fix taken, as MNV at 9/8 of
  MNT.

The nfet mirrors at L = 16 um and W = 2 um cut their noise the most, but MNV's drain
(VTAIL, 0.24 V at ss_cold) then sat near triode and the tails fell 5% at ss_cold. At
W = 8 um and L = 16 um, the W/L of the first cut, the tails moved less than 2% at
tt, ss_cold and ff_hot.

Fix. MNS, MNR and MNT at W = 8 um, L = 16 um and MNV at W = 9 um, L = 16 um, so the
tails and every other VTAIL mirror carry 9/8 of the trimmed current. Nothing in int1's
layout changed. The model bench then gave 63.79, 64.68 and 62.85 dB SNDR and 69.67,
73.65 and 72.15 dB sqdr at tt, ss_cold and ff_hot (codes 15, 22 and 8), with the
DAC-state noise at 121.4, 121.7 and 148.8 uVrms, and the transfer bench met
hd3_midsupply at every corner (-83.25, -74.78 and -80.26 dBc). The DAC-state .noise
counts the bias cell's noise at the full step for as long as the state is held,
while in conversion the bit stream alternates its sign, so the estimate is high for
those sources.

Held-code fo drift at the crossings of supply and temperature
-------------------------------------------------------------

The trim bench held the code found at 27 C and 1.8 V at the three sign-off corners
alone, so the drift at the crossings was not seen. Run at the four crossings of 1.62
and 1.98 V with -40 and 85 C for each sign-off corner's process and passives
(``signoff sim signoff/tobera.toml trim --corner tt,ss_cold,ff_hot --at temp=-40,85
--at vdd=1.62,1.98 -j 6``, int1 extracted, the other blocks on the schematic), it
misses the specification's 3% at five of the twelve. The row trim_fo_crossings now
runs the same in CI, where it gave the same figures. fo error is the worse of the
fit's and the readout's, each with the compression term.

.. list-table::
   :header-rows: 1
   :widths: 16 8 16 14 14 14 18

   * - Corner, code
     - Crossing
     - fo of the fit (kHz)
     - Held-code drift (%)
     - Fit error (%)
     - Readout error (%)
     - fo error (%)
   * - tt, 15
     - 85 C, 1.62 V
     - 338.48
     - -7.90
     - 9.24
     - 9.95
     - 9.95
   * - tt, 15
     - 85 C, 1.98 V
     - 358.95
     - -2.33
     - 2.54
     - 3.04
     - 3.04
   * - tt, 15
     - -40 C, 1.62 V
     - 368.60
     - +0.29
     - 1.00
     - 1.95
     - 1.95
   * - tt, 15
     - -40 C, 1.98 V
     - 377.36
     - +2.68
     - 2.60
     - 2.12
     - 2.60
   * - ss_cold, 22
     - 85 C, 1.62 V
     - 354.44
     - -3.87
     - 3.73
     - 3.04
     - 3.73
   * - ss_cold, 22
     - 85 C, 1.98 V
     - 358.68
     - -2.72
     - 2.74
     - 2.31
     - 2.74
   * - ss_cold, 22
     - -40 C, 1.62 V
     - 369.31
     - +0.16
     - 0.59
     - 0.58
     - 0.59
   * - ss_cold, 22
     - -40 C, 1.98 V
     - 371.15
     - +0.66
     - 0.90
     - 1.18
     - 1.18
   * - ff_hot, 8
     - 85 C, 1.62 V
     - 344.17
     - -8.32
     - 7.66
     - 9.41
     - 9.41
   * - ff_hot, 8
     - 85 C, 1.98 V
     - 369.39
     - -1.60
     - 0.45
     - 1.28
     - 1.28
   * - ff_hot, 8
     - -40 C, 1.62 V
     - 373.24
     - -0.58
     - 2.35
     - 1.79
     - 2.35
   * - ff_hot, 8
     - -40 C, 1.98 V
     - 385.40
     - +2.66
     - 4.80
     - 2.75
     - 4.80

At 27 C and 1.8 V the fits read 367.52 kHz at tt, 368.72 kHz with ss_cold's process
and passives and 375.41 kHz with ff_hot's, which lies 2.0% above the target. The
supply and the temperature act together: at tt, code 15 the fit moves by -2.98% from
27 C to 85 C at 1.8 V and by -1.78% from 1.8 V to 1.62 V at 27 C, and at code 16 by
-2.14% and -0.50% (scratch fits, schematic).

Cause. A proxy reads the drift fast: the small-signal Gm of int1's pair B (extracted)
and of int2's pair A with every output held at VCM, and the mean of their two changes
from 27 C and 1.8 V. It reads -7.39% at tt, code 15, -3.99% at ss_cold, code 22 and
-7.72% at ff_hot, code 8 at 85 C and 1.62 V, where the fit reads -7.90, -3.87 and
-8.32%. In int2's unit at 85 C and 1.62 V the load's gain, output current over the
pairs' drain current, moves by -0.88% at code 15 and +0.54% at code 16, while the
pairs' drain current moves by -5.42% and -4.05% (tt, schematic). The drift is in the
pairs.

The operating point at tt, code 15 (schematic) shows why. Apart from the switches, no
device leaves saturation (least VDS - VDSAT at 85 C and 1.62 V: MNV 70 mV, MCP 91 mV,
the pairs 128 mV), but the pairs' output conductance rises from 0.61 uS at 27 C and
1.8 V to 1.02 uS at 85 C and 1.62 V (0.55 and 0.74 uS at code 16), against a bulk
transconductance of 6.1 to 6.3 uS. In the load's small-signal equations the positive
feedback leaves nodes X with one finger's degenerated gm plus five fingers' gds, and
the pairs' gds shares the current with it. The pairs' VDS is VBG + VSG - X. X sits a
load VGS and I R above VSS while VBG follows VCM, and from 27 C and 1.8 V to 85 C and
1.62 V the pairs' VDS falls from 312 to 239 mV while VDSAT rises from 92 to 111 mV.
Below the TRIM4 boundary the lower segments raise the fingers' degeneration and lift
X, and at 27 C and 1.8 V the pairs have 45 mV less headroom at code 15 than at code
16, though MVBS lifts VBG by 17 mV there. Of the parts that TRIM4 switches (scratch
fits at tt, code 15, 85 C and 1.62 V, schematic, -5.40% before), the load's lower
segments shorted took the drift to -2.37%, MVBS cut off to -6.58%, and the VCN
replica's lower segment shorted to -5.33%. So the doubling is the lower segments'
work, and the rest of the drift goes with the pairs' headroom and gds.

An ideal source in series with the bias cell's VBG gives the shift that returns the
proxy to its 27 C value. At tt, code 15 / tt, code 16 / ss_cold, code 22 / ff_hot,
code 8 it is +95 / +78 / +83 / +91 mV at 85 C and 1.62 V, +55 / +61 / +70 / +40 mV at
85 C and 1.98 V, -2 / +7 / +5 / +5 mV at -40 C and 1.62 V, and below -40 / -14 / -12
/ below -40 mV at -40 C and 1.98 V. VBG would have to rise by about 1.2 mV/K more
than it does above 27 C and by 0.05 to 0.4 mV/K more below it, and follow the supply
by 0.05 to 0.12 V/V less (scratch, int1 extracted).

Attempts in the bias cell, which is not drawn, each read with the proxy over codes 13
to 18 at tt, 19 to 25 at ss_cold and 5 to 11 at ff_hot and the four crossings
(scratch, int1 extracted):

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Variant
     - Worst (%)
     - tt, 15, 85 C, 1.62 V
     - ss_cold, 22, same
     - ff_hot, 8, same
     - Least MYN current over the same codes and crossings
   * - This release
     - 8.40
     - -7.39
     - -3.99
     - -7.72
     - 0.80 uA
   * - 1. MVBS at W = 1.6 um, more VBG lift below the boundary
     - 6.99
     - -6.31
     - -3.99
     - -6.65
     - 0.49 uA
   * - 1b. MVBS at W = 2.4 um
     - 5.53
     - -4.95
     - -3.99
     - -5.40
     - 0.25 uA
   * - 2. RY1 at 200 um, VBG 44 mV higher at every code
     - 6.90
     - -6.27
     - -4.01
     - -6.35
     - 0.79 uA
   * - 3. MRS at W = 12 um, so that MYN starves as VTAIL's current rises
     - 5.10
     - -4.87
     - -3.56
     - -5.00
     - 0.14 uA

With MVBS at 2.4 um, MYN carries 53 nA at ff_hot's process, 85 C, 1.98 V and code 15
(bias cell alone, scratch). Attempt 2 takes the drift at 85 C and 1.98 V from -2.38
to -2.99% at tt, code 15: a constant lift trades the supply part against the
temperature part. Attempts 1b and 3 work through MYN's current, which falls towards
zero as the tail mirrors' current rises with temperature, so VBG rises faster at 85 C
than a constant lift. Run back with MRS and MVB both larger, so that MYN keeps its
current, the gain goes (worst 8.10%). The trim bench on attempt 3 (same command in a
scratch copy, MRS at W = 12 um) gave fo errors of 5.82%, 4.27% and 5.63% at 85 C and
1.62 V (tt, code 14; ss_cold's process, code 21; ff_hot's, code 7) and 3.80% at
ss_cold's, 85 C, 1.98 V, and 0.66 to 2.55% at the other eight, so it misses at four
crossings in place of five. MYN's current is then the difference of two mirror
currents, one of them trimmed, and VBG jumps by 42 mV at the TRIM4 boundary at tt.

Pairs of L = 2 um and W = 20 um, whose gds is half, took the fit's drift at tt, 85 C,
1.62 V from -5.40 to -3.56% at code 15 and from -2.70 to -1.37% at code 16, and the
drift at -40 C and 1.98 V from +1.50 to +0.13% and from -0.19 to -1.42% (scratch
fits, schematic). They need int1's pairs drawn again and were not carried further.

Outcome. None of the attempts brings every crossing within 3%, and none was kept. The
row trim_fo_crossings stays unmet with this release's figures (worst 9.95% at tt, 85
C, 1.62 V); the best attempt's worst was 5.82%. What the analysis asks for is a VBG
that holds the pairs' headroom over temperature and supply, with a lift that grows
faster than linearly above 27 C, or pairs of lower gds; neither is built.
