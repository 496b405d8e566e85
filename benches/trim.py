import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tobera.biquad import fit_lowpass, read_ac
from tobera.trimsearch import TOP_CODE, fo_error_percent, search_code

# The tester's target, one value for every corner and seed: fo = sqrt(k1) fs / 2 pi
# with the design's k1 of 0.13 at 6.4 MHz.
TARGET_HZ = 367.3e3
STEP = 0.038                        # nominal relative fo step at code 0
TESTER_TEMP = 27
TESTER_VDD = 1.8

BENCH = """\
.include {header}
.include {netlist}
.include spice/int1.spice
.include spice/int2.spice
.include spice/tobera.spice
{overrides}
.param code=0

* TEST MODE, DAC SELECTS HELD BY THE BENCH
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

# Phase at the target and half a step above it, for every code.
SEARCH = """\
foreach code {codes}
  alterparam code = $code
  reset
  ac lin 1 {low} {low}
  let phaselow = 180/pi*cph((v(xdut.v2p)-v(xdut.v2n))/(v(VINP)-v(VINN)))
  set phaselow = "$&phaselow"
  ac lin 1 {high} {high}
  let phasehigh = 180/pi*cph((v(xdut.v2p)-v(xdut.v2n))/(v(VINP)-v(VINN)))
  echo "phase $code $phaselow $&phasehigh"
end
"""

FIT = """\
alterparam code = {code}
reset
ac dec 40 {start} {stop}
let response = (v(xdut.v2p)-v(xdut.v2n))/(v(VINP)-v(VINN))
wrdata {output} response
"""


def simulate(run, name, header, netlist, overrides, analysis):
    deck = run / f"{name}.sp"
    deck.write_text(BENCH.format(header=header, netlist=netlist, overrides=overrides,
                                 analysis=analysis))
    # ngspice's notes go to stderr and can land inside an echoed line, so the two are kept apart.
    log = run / f"{name}.log"
    notes = run / f"{name}.stderr"
    with log.open("w") as stream, notes.open("w") as errors:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=errors)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}, see {log} and {notes}")
    return log.read_text()


def tester_phases(text, low, high):
    phases = {}
    for line in text.splitlines():
        if line.startswith("phase "):
            fields = line.split()
            if len(fields) != 4:
                raise ValueError(f"garbled line: {line}")
            phases[int(fields[1])] = {low: float(fields[2]), high: float(fields[3])}
    if sorted(phases) != list(range(TOP_CODE + 1)):
        raise ValueError(f"phases for {len(phases)} codes, expected {TOP_CODE + 1}")
    return phases


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    low, high = TARGET_HZ, TARGET_HZ * (1 + STEP / 2)

    # SIGN-ONLY SEARCH AT THE TESTER'S TEMPERATURE AND SUPPLY
    # The part is trimmed once, so the corner's process is searched at 27 C and 1.8 V
    # and the code is then held at the corner's own temperature and supply.
    tester = f".temp {TESTER_TEMP}\n.param vdd={TESTER_VDD}"
    text = simulate(run, "search", header, netlist, tester,
                    SEARCH.format(codes=" ".join(str(c) for c in range(TOP_CODE + 1)), low=low, high=high))
    phases = tester_phases(text, low, high)

    def lower(code, frequency):
        return bool(phases[code][frequency] < -90.0)

    search = search_code(lower, TARGET_HZ, STEP)
    if search.code == 0 and not lower(0, TARGET_HZ):
        print("note: fo at code 0 is already above the target")

    # BIQUAD FIT AT THE CORNER
    output = run / "fit_response.txt"
    simulate(run, "fit", header, netlist, f".param vdd={vdd}",
             FIT.format(code=search.code, start=TARGET_HZ / 4, stop=TARGET_HZ * 4, output=output))
    frequency, response = read_ac(output)
    plain = fit_lowpass(frequency, response)
    delayed = fit_lowpass(frequency, response, extra_delay=True)

    print(f"code = {search.code}")
    print(f"fo_khz = {plain.fo / 1e3:.3f}")
    print(f"q = {plain.q:.4f}")
    print(f"extra_phase_deg = {abs(delayed.extra_phase(delayed.fo)):.4f}")
    print(f"fo_error_pct = {abs(fo_error_percent(plain.fo, TARGET_HZ)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
