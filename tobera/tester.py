import math
import re
import subprocess
from pathlib import Path

import numpy as np

from tobera.biquad import lowpass, phase_crossing
from tobera.trimsearch import BITS, TOP_CODE, search_code

# TESTER CONDITIONS
TEMP = 27
VDD = 1.8
CONDITIONS = f".temp {TEMP}\n.param vdd={VDD}"
STEP = 0.038                        # nominal relative fo step at code 0

# TYPICAL PART
# Means of the trim bench at tt over the nominal run and its 10 mismatch seeds, with
# int1 extracted (signoff sim signoff/tobera.toml trim --corner tt, codes 15 to 19).
TYPICAL_COMPRESSION_PCT = 0.54      # pair B of int1 at the full DAC step
TYPICAL_EXTRA_PHASE_DEG = -3.37     # at fo from the fit's delay term, negative is a lag
TYPICAL_Q = 0.88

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
