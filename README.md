# Tobera-sigma

Tobera-sigma is a second-order, 1-bit, continuous-time delta-sigma modulator for the
general-purpose ADC of a SKY130 microcontroller. It runs from a 6.4 MHz clock and
converts a 25 kHz band (OSR 128). The loop filter is two Gm-C integrators, each built
on a fully differential difference amplifier (fdda) whose input pairs are
bulk-driven pfet_01v8_lvt devices, each in its own n-well, with a partially positive
feedback load (alpha = 2/3, enhancement near 3). The input therefore accepts any
common mode from 0.3 V to VDD-0.3 V. A 5-bit code trims the loop time constant once
on the tester, in a test mode that turns the two integrators into an OTA-C low-pass.

Every block is a transistor-level schematic, the first integrator is drawn in Magic
and simulated as extracted, and the modulator converts at every corner. A
real-number SystemVerilog model, fed by block runs at each corner, gives the SNDR,
which meets its 62 dB limit at every corner with the first integrator's
source-degenerated load of unit fingers. The model takes int1's two-state transfer as
splines through its own sweep and the noise from .noise with pair B in a DAC state,
and the tails carry 9/8 of the trimmed current, which keeps the pairs' degeneration
up at ss_cold. With the trim code held from 27 C, the load would move the test-mode
fo by 4 to 6% over temperature, and a tail current that rises with temperature, from
a stage in the bias cell, brings it to 1.6% at worst, so the trim holds at every
corner (note "Design failures"). The datasheet is
`doc/datasheet.rst`.

## Block diagram

```
 VINP/VINN --> pair A  INT1   V1 --> pair A  INT2   V2 --> COMPARATOR --Q--> LOGIC --+--> BIT
              pair B  (2C1)           pair B  (2C2)        StrongARM     retime on  |
                 ^                       ^                 + SR latch   CLK fall   |
                 |                       |                                         |
               DAC1 <--------------------+--- DAC2 <-------------------------------+
   (VREFP/VREFN, or V2 in test mode)     BIAS: IBIAS x (24 + TRIM) units -> tails, degeneration, VBG
```

| Block | Source | Contents |
|---|---|---|
| fdda | `xschem/fdda.sch`, typed out by `xschem/fdda.py` | one unit: two bulk-driven pairs with split tails, a PPF load of equal unit fingers each with its own source resistor, cascoded output; the pair sources are ports |
| degen1, degen2 | `xschem/degen1.sch`, `xschem/degen2.sch` | pair degeneration, a base resistor and five legs switched by TRIM, for int1 (shared by its four units) and int2 |
| cmfb | `xschem/cmfb.sch` | bulk-driven two-pair common-mode detector with its own PPF load, driving VCMC |
| comparator | `xschem/comparator.sch` | StrongARM latch, NAND SR latch, clock buffer |
| bias | `xschem/bias.sch` | IBIAS diode, a degenerated copy of it that rises with temperature, 5-bit binary trimmed mirror from that copy, tail reference at 9/8 of the trimmed current, VBG a VGS multiplier below VCM, cascode gates |
| dac | `xschem/dac.sch` | reference and test-mode transmission gates for one integrator |
| int1, int2 | `spice/int1.spice`, `spice/int2.spice` | four fdda units (int1) or one (int2), two networks, one cmfb, MIM arrays |
| int1 layout | `layout/int1.tcl` and one file a block | int1_open drawn in Magic with the kit's generators, 278.8 um x 199.0 um |
| tobera | `spice/tobera.spice` | the modulator with estimated wire loads |
| tobera_logic | `rtl/tobera_logic.sv` | falling-edge retiming, test-mode sequence with break-before-make on the falling edge, trim register loaded while RST_N is low |
| model | `model/tobera.sv` | real-number model of the loop filter and comparator around tobera_logic, built by Verilator |

The logic is synthesised by Yosys onto sky130_fd_sc_hd at build time and simulated
in ngspice through the kit's cell netlists. The logic bench places it around the
model, Icarus runs its reset test on the RTL and on the gate netlist, and the
OpenROAD flow places and routes it (note "Modulator logic").

## Ports

| Port | Direction | Range |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VINP, VINN | analog in | common mode 0.3 V to VDD-0.3 V, 0.6 V differential full scale |
| VREFP, VREFN | analog in | VCM +/- 0.3 V, they set full scale |
| VCM | analog in | VDD/2; sources current into the VBG multiplier, 2.2 uA at code 0 and 1.0 uA at code 31 (operating point at tt, schematic, as the bias sheet gives) |
| IBIAS | analog in | 5 uA drawn out of the pin |
| CLK | digital in | 6.4 MHz |
| RST_N | digital in | asynchronous reset, low active |
| TEST | digital in | test mode (OTA-C low-pass for trim) |
| TRIM0 to TRIM4 | digital in | trim code, TRIM4 is the MSB, captured while RST_N is low and held until RST_N has risen |
| BIT | digital out | bitstream, 1 means V2 positive |

## Results

The figures below come from the run of `signoff run signoff/tobera.toml` in `.ci/run`
on a clean clone of this release: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff,
1.98 V, 85 C, low R and C). In every simulation int1 is the netlist extracted from
its layout (capacitance only) and every other block is the schematic; signoff's
table calls such a figure "schematic" because not every block is drawn. Rows without
a figure wait for parts that are not built yet and stand in `signoff/pending`.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| DC density error, +/-0.3 V, 256 clocks, typical | at most 0.015 | 0.0039 | tt | int1 extracted | met |
| DC density error, every corner | at most 0.015 | 0.0039 | every corner | int1 extracted | met |
| Power, 1.8 V, 27 C, typical | at most 250 uW | 232.3 uW | tt, code 15 | int1 extracted | met |
| Start-up to common modes within 20 mV | at most 10 us | 14.1 us | every corner | int1 extracted | missed, listed |
| int1 Gm over input common mode, largest over smallest | at most 2.2 | 1.52 | ff_hot | extracted | met |
| Common-mode loop phase margin, int1, cmloop deck (int1 loaded by int2 alone, pair B at VDD/2, not test mode) | at least 55 deg | 68.8 deg | ff_hot | extracted | met |
| Common-mode loop phase margin, int2, same deck | at least 55 deg | 59.3 deg | ff_hot | schematic | met |
| Test-mode fo after trim against target | at most 3% | 1.28% | ff_hot, readout | int1 extracted | met |
| Same, 10 mismatch seeds at typical | at most 3% | 1.61% | tt, seed 2, readout | int1 extracted | met |
| SNDR, -6 dBFS, 25 kHz | at least 62 dB | 62.8 dB | ff_hot | model, noise from .noise in a DAC state | met |
| Model against transistors, DC density | at most 0.01 | 0.0039 | every corner | model and int1 extracted | met |
| Stretch: SNDR | at least 70 dB | 62.8 dB | ff_hot | model | missed, gates nothing |
| Stretch: bulk current per pin, 85 C, 0.3 V common mode | at most 50 nA | 4.28 nA | ff_hot at 85 C | int1 extracted | met |
| Logic bench around the model, failed checks | 0 | 0 | | model | met |
| Reset test in Icarus, unknown outputs | 0 | 0 | RTL and gates | | met |
| Logic flow, routing and DRC violations | 0 | 0 | | routed | met |
| Logic slack, slow and fast, 5% derate | at least 0 ns | 0.77 and 0.25 ns | hold | routed | met |

Rows of the project's own, at the architecture's budgets:

| Row | Budget | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| HD3 at -6 dBFS, mid-supply common mode, from the two-state transfer | at most -70 dBc | -74.8 dBc | ss_cold, code 31 | extracted, int1's static transfer alone | met; feeds the sndr row; not compared with the macro on transistors, so it may overstate the converter's linearity |
| SNDR with the model's noise source off | at least 68 dB | 69.7 dB | tt | model, int2 linear in it | met; the planted MLP fault fails it; not compared with the macro on transistors, so it may overstate the converter's linearity |
| Model's int1 curves against the transfer's HD3 at the trimmed code | at most 1 dB | 0.00 dB | every corner | model and extracted | met |
| Held-code fo drift, 27 C and 1.8 V to the corner | at most 1% | 1.60% | ff_hot | int1 extracted | missed, listed |
| Test-mode fo after trim at the four crossings of supply and temperature | at most 3% | 9.95% | tt, 85 C, 1.62 V | int1 extracted | missed at five of twelve, listed |
| Input-referred noise, first FFT bin to 25 kHz, pair B in a DAC state | at most 110 uVrms | 180.0 uVrms | ff_hot, code 0 | extracted, .noise estimate | missed, listed; feeds the sndr row |
| Load degeneration k = gm R, code 0 | at least 1 | 1.13 | ss_cold | int2's unit, schematic | met |
| MD headroom, code 31, VDS - VDSAT | at least 50 mV | 138.1 mV | ss_cold | int2's unit, schematic | met |
| Input pairs' headroom, code 31, VDS - VDSAT | at least 50 mV | 60.5 mV | ss_cold | int2's unit, schematic | met |
| Offset, untrimmed, 10 seeds at tt | printed only | 44.0 mV | tt, worst seed | int1 extracted | stretch row, gates nothing; 3.5 mV at best |
| int1 alone: pair A against pair B Gm, mid-supply | at most 2% | 0.0004% | tt | extracted (`signoff/int1.toml`) | met |
| int1 area | at most 0.06 mm2 | 0.0555 mm2 | | layout | met (goal in `signoff/int1.toml`) |

`signoff run signoff/int1.toml` also checks the drawn int1 alone: zero DRC errors in
Magic and KLayout, an LVS match of 374 devices and 25 ports, and its planted layout
fault caught. The note "Layout of the first integrator" gives the floorplan and the
extracted loads.

The trim bench searches the code at 27 C and 1.8 V, as the tester does, and holds
it at the corner's own temperature and supply; the dc bench runs the same search
before it converts. The codes found were 15 (tt), 22 (ss_cold) and 8 (ff_hot).
The trim bench confirms the code with one transient of the whole macro in test mode,
read through the comparator at BIT, and the trim rows take the worse of the fitted
fo error and the readout's (note "Trim procedure"). The dc bench also prints the
state peaks (at worst V1 0.338 V per side at ss_cold and V2 0.821 V differential at
ff_hot, above their budgets) and the least current of one int1 unit's MLN (its three
fingers) while converting, 0.44 uA at worst (ss_cold), against 1.34 uA at tt and
1.94 uA at ff_hot (CI run, int1 extracted). Each sign of the input runs from reset
in a run of its own and both are read over their counted windows only, so no step of
the input between the signs is in these figures; the run of both signs in one deck
at tt gave the same least load voltage (0.447 V) as the two runs, which is all that
was compared.

The transfer bench gives the gain against ideal at the ends of the input
common-mode range: +22.6 to +26.0% at 0.3 V and -17.3 to -18.3% at VDD-0.3 V,
since pair B's wells sit at VCM +/- 0.3 V while pair A's follow the input. HD3 at
-6 dBFS at 0.3 V common mode is -50.1 dBc at ff_hot, code 0, and -43.6 dBc at code
31, worse than the third release's -54.3 dBc at ff_hot at its trimmed code. The
curves at the trimmed codes have not been run for this release.

With the code found at 27 C and 1.8 V and held, the test-mode fo misses the
specification's 3% at five of the twelve crossings of 1.62 and 1.98 V with -40 and
85 C for each sign-off corner's process and passives (row trim_fo_crossings, trim
bench, int1 extracted, CI run of this release): 9.95% at tt, 85 C, 1.62 V, 3.04% at tt, 85 C, 1.98 V,
3.73% with ss_cold's process and passives at 85 C, 1.62 V, and 9.41% and 4.80% with
ff_hot's at 85 C, 1.62 V and at -40 C, 1.98 V. The pairs lose headroom and gain
output conductance at high temperature and low supply, and below the TRIM4 boundary
the load's lower segments double the loss; three attempts in the bias cell did not
bring every crossing within 3% (note "Design failures", section "Held-code fo drift
at the crossings of supply and temperature"). The crossings of `make crossings` that
pair the process with the other passives (note "Runs outside CI") were run once on
the third release's schematic and have not been rerun with the degenerated load.
Both are listed in `signoff/pending`.

### Noise

The noise bench runs .noise with the references at VCM +/- 0.3 V and pair B held in
one DAC state, as at every moment of conversion. From 97.66 Hz to 25 kHz referred to
the input it gives 165.8 uVrms at tt, 149.5 at ss_cold and 180.0 at ff_hot at code 0,
and 124.3, 109.7 and 138.2 at code 31, with int1 extracted. The model bench runs the
same deck at the trimmed code, 121.4 to 148.8 uVrms, and gives an SNDR of 62.8 to
64.7 dB, against 69.7 to 73.6 dB with its noise source off. Those are the model's
figures, with int2 linear and int1 from its static transfer; the whole macro on
transistors has not been compared with them, so they may overstate its linearity. In
the DAC state the bias cell's nfet mirrors dominated until they were made long and
wide. The estimate counts
noise on the tail bias at the full DAC step as if the state were held, while in
conversion the bit stream alternates its sign. What is left is int1's own noise, which
falls only with int1's power. The note "Noise of the first integrator" in `doc/` gives
the breakdown and the attempts.

## Use

Required tools: ngspice 45, xschem, Magic, Yosys, Verilator 5, Icarus Verilog,
OpenROAD with its flow scripts under `FLOW_HOME`, Python 3 with numpy and pytest
(matplotlib for `make plots`), the sky130A PDK under `PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a
run of `signoff` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure is on the list in `signoff/pending`.

The DC conversion at the typical corner, trim search first, then one run for each sign
of the input side by side (25.2 minutes of CPU and 13 min 16 s of wall time at tt on
this session's machine, note "CPU time of the benches"):

```sh
make dc
```

The tests:

```sh
make test
```

`make signoff` runs every row at every corner. `.ci/run` does all of this from a
clean clone; on a clean clone of this release, with an empty HOME, it took 1 h 7 min
5 s of wall time on this machine's 8 cores (the spec check 57 min 23 s, the three
faults 8 min 19 s), ended SIGNOFF PASS for `signoff/int1.toml` and SIGNOFF OPEN for
`signoff/tobera.toml`, with every open item in `signoff/pending`. The dc bench runs
its two signs of the input side by side, each from reset, with a 5 ns largest step,
so in that run it took 13 to 15 minutes a corner and model_dc 10 to 12, against
their limit of 40 (read from their files' times); in the release before, its one run
of both signs with a 1 ns largest step took about 40 minutes alone (estimated from a
120-clock profile), and CI's machine did not finish it at tt. `signoff run
--release` was not run for this release. The CI run is over the 40 minutes allowed
and the 30 aimed at; the trim bench's confirming transients (25 runs at reltol 1e-4)
take most of it (note "CPU time of the benches").

Runs outside CI, each recorded in `doc/`:

| Target | What it runs |
|---|---|
| `make crossings` | each block's shortest bench and the trim bench at four crossings of the specification's ranges |
| `make curves` | the datasheet's curves at tt, ss_cold and ff_hot, then `doc/plots.py` |
| `make model-sweep` | the model's SNDR against input level at tt |
| `make model-spectrum` | a spectrum of 2^18 clocks at tt |
| `make tone` | a -6 dBFS tone of 4096 clocks through the whole macro on transistors at ss_cold, against the model at the same code |
| `make plots` | the layout plot and the curves |
