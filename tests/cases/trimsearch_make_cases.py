import math
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Test-mode crossings of 300 kHz x 1.03^code, read 2.5% above code 10's
# crossing and half a 3.8% step above that.
CROSSING = [300e3 * 1.03**code for code in range(32)]
LOW = CROSSING[10] * 1.025
HIGH = LOW * (1 + 0.038 / 2)
SLOPE = 60.0                        # degrees per neper of frequency near the crossing

NOTES = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
         "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
         "Using SPARSE 1.3 as Direct Linear Solver", "", "No. of Data Rows : 3"]


def phase(frequency, crossing):
    return -90.0 - SLOPE * math.log(frequency / crossing)


def search_lines():
    lines = ["", "Circuit: * test mode of tobera_core, DAC selects held by the bench", ""]
    for code, crossing in enumerate(CROSSING):
        lines += NOTES
        lines.append(f"phase {code} {phase(LOW, crossing):.6g} {phase(HIGH, crossing):.6g}")
    return lines + ["Note: Simulation executed from .control section "]


def write(name, lines):
    (HERE / name).write_text("\n".join(lines) + "\n")


def write_search_cases():
    lines = search_lines()
    write("trimsearch_search.log", lines)

    # A note written into an echoed line, as when both streams share one file
    index = lines.index(next(line for line in lines if line.startswith("phase 12 ")))
    garbled = list(lines)
    garbled[index] = garbled[index][:14] + "Note: Starting dynamic gmin stepping"
    write("trimsearch_search_garbled.log", garbled)

    # A run that stopped after code 20
    stop = lines.index(next(line for line in lines if line.startswith("phase 21 ")))
    write("trimsearch_search_short.log", lines[:stop])

    twice = list(lines)
    twice.insert(index + 1, lines[index])
    write("trimsearch_search_twice.log", twice)

    undefined = list(lines)
    undefined[index] = "phase 12 nan nan"
    write("trimsearch_search_nan.log", undefined)


# DC BENCH LOGS
DC_FIGURES = ["power_uw = 199.123", "v1_peak_v = 0.345012", "v2_peak_v = 0.735118", "mln_min_ua = 0.0251"]


def write_dc_cases():
    head = ["", "Circuit: * dc: +0.3 v then -0.3 v differential at mid-supply common mode",
            "", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "",
            "No. of Data Rows : 412345",
            "ppos                =  1.991230e-04 from=  7.500000e-06 to=  4.750000e-05",
            "pneg                =  1.986170e-04 from=  5.500000e-05 to=  9.500000e-05"]
    tail = ["Note: Simulation executed from .control section "]
    write("dctrim_dc.log", head + DC_FIGURES + tail)
    write("dctrim_dc_missing.log", head + DC_FIGURES[:3] + tail)

    # A failed measure keeps no value, so its echo prints an empty figure.
    failed = head + [" meas tran v1a max v1dev from=7.5e-06 to=4.75e-05 failed!", DC_FIGURES[0],
                     "v1_peak_v = ", *DC_FIGURES[2:]] + tail
    write("dctrim_dc_failed.log", failed)
    write("dctrim_dc_twice.log", head + DC_FIGURES + DC_FIGURES[1:2] + tail)


# DECKS
GOOD_DECK = """\
* divider with one measure
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let ratio = v(b)/v(a)
echo "ratio = $&ratio"
.endc
.end
"""

FAILING_DECK = """\
* divider with a measure on a node that does not exist
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 0.1n 20n
meas tran peak max v(nowhere)
echo "peak = $&peak"
.endc
.end
"""


def write_decks():
    (HERE / "dctrim_divider.sp").write_text(GOOD_DECK)
    (HERE / "dctrim_failing.sp").write_text(FAILING_DECK)


if __name__ == "__main__":
    write_search_cases()
    write_dc_cases()
    write_decks()
