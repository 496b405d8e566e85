import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tobera.biquad import lowpass, phase_crossing
from tobera.readout import (WIDEST_BRACKET_DEG, EdgePlan, Readout, centred_pass, clock_source, expected_crossings,
                            pause_settling, plan_edges, read_crossings, read_wrdata, readout_fo)
from tobera.trimsearch import BITS, TOP_CODE, search_code
from tobera.wrdata import read_transient

# TESTER CONDITIONS
TEMP = 27
VDD = 1.8
CONDITIONS = f".temp {TEMP}\n.param vdd={VDD}"
STEP = 0.038                        # nominal relative fo step at code 0

# TYPICAL PART
# Means of the trim bench at tt over the nominal run and its 10 mismatch seeds, with
# int1 extracted (signoff sim signoff/tobera.toml trim --corner tt, codes 15 to 17).
TYPICAL_COMPRESSION_PCT = 0.40      # pair B of int1 at the full DAC step
TYPICAL_EXTRA_PHASE_DEG = -4.58     # at fo, as a delay, from the .ac phase at APPLIED_HZ; negative is a lag
TYPICAL_Q = 0.90

# TARGET
# The loop wants sqrt(k1) fs / 2 pi with k1 = 0.13 at 6.4 MHz, which holds for pair B's
# Gm at the full DAC step, so the small-signal fo of the test mode must be higher by
# 1 / sqrt(1 - compression).
DESIGN_FO_HZ = 367.3e3
TARGET_HZ = DESIGN_FO_HZ / math.sqrt(1 - TYPICAL_COMPRESSION_PCT / 100)


def applied_frequency(target, q, extra_phase_deg):
    """Frequency at which a biquad of fo = target and the given Q crosses -90 degrees
    when a delay adds extra_phase_deg at fo (negative is a lag, as in BiquadFit)."""
    if not target > 0:
        raise ValueError(f"target {target} Hz is not positive")
    if not q > 0:
        raise ValueError(f"Q {q} is not positive")
    delay = -extra_phase_deg / (360.0 * target)
    frequency = target * np.logspace(-0.3, 0.3, 6001)
    response = lowpass(frequency, target, q, 1.0) * np.exp(-2j * math.pi * frequency * delay)
    return phase_crossing(frequency, response)


APPLIED_HZ = applied_frequency(TARGET_HZ, TYPICAL_Q, TYPICAL_EXTRA_PHASE_DEG)

# NGSPICE
FAULT = re.compile(r"^\s*error\b|failed!|aborted|timestep too small|no such (vector|variable|device)|"
                   r"not available|can't evaluate|could not find",
                   re.IGNORECASE)


def faults(text):
    return [line for line in text.splitlines() if FAULT.search(line)]


def simulate(run, name, deck):
    """Run one deck in batch mode from the project's root and return what it printed."""
    path = Path(run) / f"{name}.sp"
    path.write_text(deck)

    # ngspice's notes go to stderr and can land inside an echoed line, so the two are kept apart.
    log = path.with_suffix(".log")
    notes = path.with_suffix(".stderr")
    with log.open("w") as stream, notes.open("w") as errors:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=stream, stderr=errors)
    text = log.read_text()
    found = faults(text) + faults(notes.read_text())
    if result.returncode != 0 or found:
        raise RuntimeError(f"ngspice failed on {path} (exit {result.returncode}), see {log} and {notes}: "
                           + "; ".join(found[:3]))
    return text


FIGURE = re.compile(r"^\s*(\w+)\s*=(.*)$")


def read_figures(text, names):
    """Values of the lines 'name = number' for every name asked, each printed exactly once."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in values:
            raise ValueError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"garbled figure: {line!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"non-finite figure: {line!r}")
        values[name] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return values


# TEST-MODE BENCH
BENCH = """\
* test mode of tobera_core, DAC selects held by the bench
.include {header}
.include {netlist}
.include spice/int1.spice
.include spice/int2.spice
.include spice/tobera.spice
{conditions}
.param code={code}

* SUPPLY, REFERENCES, INPUT
vdd VDD 0 {{vdd}}
vcm cmsrc 0 {{vdd/2}}
rcm cmsrc VCM 100
ccm VCM 0 20p
vrefp refpsrc 0 {{vdd/2+0.3}}
vrefn refnsrc 0 {{vdd/2-0.3}}
rrefp refpsrc VREFP 50
rrefn refnsrc VREFN 50
ibias IBIAS 0 5u
vinp inpsrc 0 dc {{vdd/2}} ac 0.5
vinn innsrc 0 dc {{vdd/2}} ac -0.5
rinp inpsrc VINP 1k
rinn innsrc VINN 1k

* MODE AND TRIM
vclk CLK 0 0
vsp SP 0 0
vspb SPB 0 {{vdd}}
vsn SN 0 0
vsnb SNB 0 {{vdd}}
vts TS 0 {{vdd}}
vtsb TSB 0 0
.include benches/trim_code.spice
xdut VDD 0 VINP VINN VREFP VREFN VCM IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 Q SP SPB SN SNB TS TSB tobera_core

.control
set num_threads=1
{analysis}
.endc
.end
"""

RESPONSE = "(v(xdut.v2p)-v(xdut.v2n))/(v(VINP)-v(VINN))"


def test_mode_deck(header, netlist, conditions, code, analysis):
    return BENCH.format(header=header, netlist=netlist, conditions=conditions, code=code, analysis=analysis)


# SIGN-ONLY SEARCH
def search_analysis(low, high):
    """Phase at low and high for every code, one operating point a code.

    A reset re-parses the whole netlist and took about half of the search's CPU time,
    so each code is set by altering the TRIM sources of benches/trim_code.spice.
    ac lin 2 gives a single point in ngspice 45, so three points are run and the
    middle one is not used.
    """
    lines = []
    for code in range(TOP_CODE + 1):
        lines += [f"alter @vtr{bit}[dc] = {VDD if code >> bit & 1 else 0}" for bit in range(BITS)]
        lines += [f"ac lin 3 {low:.9e} {high:.9e}",
                  f"let phase = 180/pi*cph({RESPONSE})",
                  "let phaselow = phase[0]",
                  "let phasehigh = phase[2]",
                  f'echo "phase {code} $&phaselow $&phasehigh"']
    return "\n".join(lines)


def read_phases(text):
    """Phases in degrees at the low and the high search frequency, by code."""
    phases = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "phase":
            continue
        try:
            if len(fields) != 4:
                raise ValueError
            code, low, high = int(fields[1]), float(fields[2]), float(fields[3])
        except ValueError:
            raise ValueError(f"garbled phase line: {line!r}") from None
        if not (math.isfinite(low) and math.isfinite(high)):
            raise ValueError(f"non-finite phase: {line!r}")
        if code in phases:
            raise ValueError(f"two phase lines for code {code}")
        phases[code] = (low, high)
    expected = set(range(TOP_CODE + 1))
    if set(phases) != expected:
        raise ValueError(f"phase lines for codes {sorted(set(phases) - expected)} not searched, "
                         f"none for codes {sorted(expected - set(phases))}")
    return phases


def choose_code(phases, low, high):
    """The tester's sign-only search on phases read at low (the applied frequency) and high."""
    def lower(code, frequency):
        if frequency == low:
            column = 0
        elif math.isclose(frequency, high, rel_tol=1e-12):
            column = 1
        else:
            raise ValueError(f"no phase read at {frequency} Hz")
        return bool(phases[code][column] < -90.0)

    return search_code(lower, low, STEP)


def search(run, header, netlist):
    """Trim code found at the tester's temperature and supply for the corner's process."""
    low = APPLIED_HZ
    high = low * (1 + STEP / 2)
    text = simulate(run, "search", test_mode_deck(header, netlist, CONDITIONS, 0, search_analysis(low, high)))
    result = choose_code(read_phases(text), low, high)
    if result.code == 0 and not any(decision.lower for decision in result.decisions):
        print("note: fo at code 0 is already above the target")
    return result


# TEST-MODE PREDICTION
@dataclass(frozen=True)
class Prediction:
    offset_v: float                 # differential V2 at the operating point, input at VCM
    phase_deg: float                # V2 against the input pins at APPLIED_HZ, from .ac
    gain: float                     # |V2 / Vin| there


def prediction_analysis():
    # ac lin 2 gives a single point in ngspice 45, so three points are run and only
    # the first one, at APPLIED_HZ, is used.
    return "\n".join(["op",
                      "let offset = v(xdut.v2p)-v(xdut.v2n)",
                      'echo "v2_offset_v = $&offset"',
                      f"ac lin 3 {APPLIED_HZ:.9e} {APPLIED_HZ * 1.01:.9e}",
                      f"let phase = 180/pi*cph({RESPONSE})",
                      f"let gain = mag({RESPONSE})",
                      "let phaseapplied = phase[0]",
                      "let gainapplied = gain[0]",
                      'echo "phase_applied_deg = $&phaseapplied"',
                      'echo "gain_applied = $&gainapplied"'])


def test_mode_prediction(run, header, netlist, conditions, code):
    """V2's offset and its response at APPLIED_HZ in the test mode, with the DAC selects held."""
    deck = test_mode_deck(header, netlist, conditions, code, prediction_analysis())
    figures = read_figures(simulate(run, "prediction", deck), ["v2_offset_v", "phase_applied_deg", "gain_applied"])
    return Prediction(offset_v=figures["v2_offset_v"], phase_deg=figures["phase_applied_deg"],
                      gain=figures["gain_applied"])


# CONFIRMING TRANSIENT
# The tester's clock runs at MULTIPLE times the applied sine, and each period places
# one edge on either crossing that .ac and the operating point predict. The
# comparator's own offset is not in that prediction, so a flip outside the slide
# gets a second pass centred on the brackets of the first, with the slide widened
# to cover them. A flip outside the second slide fails the readout.
# The clock pauses through most of the settling, where the comparator's edges cost
# most of the CPU time and nothing is read. The logic needs four falling edges after
# reset to close the test gates, and the last period before the count is clocked again
# so that the comparator's kickback on V2 is back in its steady state.
CONFIRM_DECK = Path(__file__).resolve().parent.parent / "benches" / "confirm.sp"
MULTIPLE = 18
SETTLE_PERIODS = 3
COUNTED_PERIODS = 8
START_EDGES = 6
CLOCKED_PERIODS = 1                 # of the settling, before the count
SLIDE_DEG = 7.0
SLIDE_MARGIN_DEG = 1.0              # added to the widest bracket of a first pass
AMPLITUDE = 0.3                     # V peak differential at the source
RESET_RELEASE = 101e-9              # s, from the deck


@dataclass(frozen=True)
class Confirmation:
    readout: Readout
    fo: float                       # Hz, from the readout's phase
    prediction: Prediction
    v2_phase_deg: float             # fitted to V2 over the counted periods, not seen by the tester
    plan: EdgePlan
    passes: int


def fitted_phase(fit, frequency=None):
    """Phase in degrees of a BiquadFit with its delay, at APPLIED_HZ unless given."""
    frequency = APPLIED_HZ if frequency is None else frequency
    response = lowpass(frequency, fit.fo, fit.q, fit.gain) * np.exp(-2j * math.pi * frequency * fit.delay)
    return math.degrees(np.angle(response))


def confirm_stimulus(plan, code, vdd):
    tstop = plan.times[-1] + 1.0 / (MULTIPLE * APPLIED_HZ)
    lines = [f".param code={code}",
             f".param amplitude={AMPLITUDE}",
             f".param frequency={APPLIED_HZ:.9e}",
             f".csparam tstop={tstop:.9e}",
             clock_source("vclk", "clksrc", plan, vdd)]
    return "\n".join(lines)


def v2_sine(time, v2, frequency, start, stop):
    """Phase in degrees and mean of V2 from a least-squares sine over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 100:
        raise ValueError("too few V2 points in the counted periods")
    angle = 2 * math.pi * frequency * time[inside]
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    # Points are uneven in time, so each is weighted by its share of the interval.
    weight = np.gradient(time[inside])
    sine, cosine, mean = np.linalg.lstsq(basis * weight[:, None], v2[inside] * weight, rcond=None)[0]
    return math.degrees(math.atan2(cosine, sine)), float(mean)


def check_test_gates(time, gate, selects, vdd, counted_from, closed_from=None):
    """Test gates closed from closed_from (one clock before the count unless given) and both
    DAC selects open over the whole counted part of the run."""
    after = time >= counted_from - 1.0 / (MULTIPLE * APPLIED_HZ)
    if not np.any(after):
        raise ValueError("the waveform ends before the counted periods")
    closed = after if closed_from is None else time >= closed_from
    if np.any(gate[closed] < 0.9 * vdd):
        raise ValueError("the test gates are not closed through the settling and counted periods")
    for select in selects:
        if np.any(select[after] > 0.1 * vdd):
            raise ValueError("a DAC select is closed during the counted periods")


def confirm_pass(run, name, header, netlist, code, vdd, rising, falling, slide):
    """One transient with the edges planned on the given crossings: the plan, V2 and the readings."""
    plan = plan_edges(APPLIED_HZ, MULTIPLE, SETTLE_PERIODS, COUNTED_PERIODS, rising, falling, slide,
                      earliest_s=RESET_RELEASE / 5)
    plan = pause_settling(plan, APPLIED_HZ, RESET_RELEASE, START_EDGES, CLOCKED_PERIODS)
    stem = run / name
    stem.with_name(f"{name}_stimulus.spice").write_text(confirm_stimulus(plan, code, vdd))

    deck = CONFIRM_DECK.read_text().replace("$SIGNOFF_DIR/confirm", str(stem))
    for placeholder, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist)):
        deck = deck.replace(placeholder, value)
    simulate(run, name, deck)

    time, (gate, select_p, select_n, v2) = read_transient(stem.with_name(f"{name}_states.txt"), vectors=4)
    check_test_gates(time, gate, (select_p, select_n), vdd, plan.counted_from,
                     closed_from=None if plan.pause is None else plan.pause[0])
    phases, bits = read_wrdata(stem.with_name(f"{name}_bits.txt"), vdd, APPLIED_HZ, plan.counted_from,
                               plan.counted_to)
    v2_phase, _ = v2_sine(time, v2, APPLIED_HZ, plan.counted_from, plan.counted_to)
    return plan, v2_phase, phases, bits


def confirm(run, header, netlist, code, vdd):
    """The confirming transient at the corner's temperature and supply, read through BIT at the pin."""
    run = Path(run)
    prediction = test_mode_prediction(run, header, netlist, "", code)
    rising, falling = expected_crossings(prediction.phase_deg, prediction.offset_v, AMPLITUDE * prediction.gain)
    plan, v2_phase, phases, bits = confirm_pass(run, "confirm", header, netlist, code, vdd, rising, falling,
                                                SLIDE_DEG)
    passes = 1
    slide = SLIDE_DEG
    coarse = read_crossings(phases, bits, widest_bracket_deg=math.inf)
    widest = max(coarse.rising.width_deg, coarse.falling.width_deg)
    if widest > WIDEST_BRACKET_DEG:
        rising, falling, slide = centred_pass(coarse, SLIDE_DEG, COUNTED_PERIODS, SLIDE_MARGIN_DEG)
        plan, v2_phase, phases, bits = confirm_pass(run, "confirm_second", header, netlist, code, vdd,
                                                    rising, falling, slide)
        passes = 2
    readout = read_crossings(phases, bits, widest_bracket_deg=WIDEST_BRACKET_DEG * slide / SLIDE_DEG)
    fo = readout_fo(readout.phase_deg, APPLIED_HZ, TYPICAL_Q, TYPICAL_EXTRA_PHASE_DEG, TARGET_HZ)
    return Confirmation(readout=readout, fo=fo, prediction=prediction, v2_phase_deg=v2_phase, plan=plan,
                        passes=passes)
