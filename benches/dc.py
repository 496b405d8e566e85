import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tobera import tester
from tobera.agreement import Window
from tobera.density import clock_instants, dc_density_error, density_from_wrdata, sample
from tobera.wrdata import read_transient

DECK = Path(__file__).with_name("dc.sp")
REPLICA = Path(__file__).with_name("mln_replica.sp")
FIGURES = ("power_uw", "v1_peak_v", "v2_peak_v", "x_min_v")
SETTLE = 24                         # clocks from reset before the counted window
COUNT = 256
VIN = 0.3
VREF = 0.6
SIGNS = {"positive": 1, "negative": -1}   # run folder and sign of the input


def unit_nodes(netlist):
    """Names of unit 1's load nodes inside int1_open: flat where int1 is extracted."""
    flat = re.search(r"^\.subckt\s+int1_open\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if flat is None:
        raise ValueError("the netlist has no int1_open")
    names = {}
    for node in ("X1", "X2"):
        extracted = f"xunit1_{node}"
        if re.search(rf"\s{extracted}\s", flat.group(0), re.I):
            names[f"$UNIT1_{node}"] = extracted.lower()
        elif re.search(r"^xunit1\s", flat.group(0), re.M | re.I):
            names[f"$UNIT1_{node}"] = f"xunit1.{node.lower()}"
        else:
            raise ValueError(f"int1_open has neither {extracted} nor an instance xunit1")
    return names


FINGER_CHAIN = ("XMLN1A", "XRLN1A", "XRSLN1A", "XMSLN1A")   # finger, its two resistor segments, the switch


def load_finger(netlist):
    """MLN1's first finger of the fdda schematic with its source resistors and switch, diode from X to ground.

    The lines are copied as the schematic sizes them, with X1 as X, VSS as ground and
    T4 left as a node for the replica to drive.
    """
    cell = re.search(r"^\.subckt\s+fdda\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if cell is None:
        raise ValueError("the netlist has no fdda")
    lines = []
    for name in FINGER_CHAIN:
        device = re.search(rf"^{name}\s+(.*?)(?=^[^+])", cell.group(0), re.M | re.S | re.I)
        if device is None:
            raise ValueError(f"the fdda has no {name}")
        lines.append(f"{name.lower()} {device.group(1).strip()}")
    finger = lines[0].split()
    if not (finger[1] == finger[2] == "X1" and finger[4] == "VSS"):
        raise ValueError(f"{FINGER_CHAIN[0]} is not a diode on X1: {' '.join(finger[:5])}")
    text = "\n".join(lines) + "\n"
    text = re.sub(r"\bX1\b", "X", text)
    return re.sub(r"\bVSS\b", "0", text)


@dataclass(frozen=True)
class Conversion:
    code: int
    common_mode: float
    figures: dict
    positive: float                 # ones density with +VIN
    negative: float
    windows: dict                   # agreement.Window by sign, for the model_dc bench
    v2_start: dict                  # differential V2 at each window's first edge


def state_window(run, vdd):
    """The counted window as DAC states and V1, and V2, from the first edge before it.

    BIT, read just before a sampling edge, is the decision of the edge before,
    which the DAC holds for the next period, so the state at edge SETTLE - 1 starts
    the window and the decisions counted by the dc row follow it.
    """
    time, (clock, bit) = read_transient(run / "dc_bits.txt", vectors=2)
    instants = clock_instants(time, clock, vdd)
    state_time, (_, v1, v2) = read_transient(run / "dc_states.txt", vectors=3)
    edges = instants[SETTLE - 1:SETTLE + COUNT]
    if len(edges) != COUNT + 1:
        raise ValueError(f"{len(instants)} clocks in the waveform, {SETTLE + COUNT} needed")
    levels = sample(time, bit, edges) > vdd / 2
    v1_edges = sample(state_time, v1, edges[[0, -1]])
    window = Window(bits=levels.astype(int), v1_start=float(v1_edges[0]), v1_end=float(v1_edges[1]))
    return window, float(sample(state_time, v2, edges[:1])[0])


def convert_sign(folder, header, netlist, vdd, code, common_mode, sign):
    """The dc deck for one sign of the input, in its own folder: figures, density, window."""
    folder.mkdir(exist_ok=True)
    (folder / "dc_code.spice").write_text(f".param code={code}\n.param cm={common_mode}\n"
                                          f".param settle={SETTLE} count={COUNT}\n"
                                          f".param sign={SIGNS[sign]}\n")
    deck = DECK.read_text()
    places = {"$SIGNOFF_HEADER": header, "$SIGNOFF_NETLIST": netlist, "$SIGNOFF_DIR": str(folder.resolve())}
    places.update(unit_nodes(Path(netlist).read_text()))
    for name, value in places.items():
        deck = deck.replace(name, value)
    figures = tester.read_figures(tester.simulate(folder, "dc", deck), FIGURES)
    density = density_from_wrdata(folder / "dc_bits.txt", vdd, SETTLE, COUNT)
    window, v2_start = state_window(folder, vdd)
    if window.density != density:
        raise ValueError(f"{sign} window reads density {window.density}, the dc count {density}")
    return figures, density, window, v2_start


def convert(run, header, netlist, vdd, code, common_mode):
    """Both signs at the corner with the code held, side by side, and the least MLN current."""
    with ThreadPoolExecutor(max_workers=len(SIGNS)) as pool:
        futures = {sign: pool.submit(convert_sign, run / sign, header, netlist, vdd, code, common_mode, sign)
                   for sign in SIGNS}
        results = {sign: future.result() for sign, future in futures.items()}

    # WORST OF THE TWO WINDOWS
    figures = {
        "power_uw": max(result[0]["power_uw"] for result in results.values()),
        "v1_peak_v": max(result[0]["v1_peak_v"] for result in results.values()),
        "v2_peak_v": max(result[0]["v2_peak_v"] for result in results.values()),
        "x_min_v": min(result[0]["x_min_v"] for result in results.values()),
    }

    # LEAST MLN CURRENT
    (run / "mln_replica.spice").write_text(f".param vx={figures['x_min_v']}\n.param code={code}\n")
    (run / "mln_device.spice").write_text(load_finger(Path(netlist).read_text()))
    replica = REPLICA.read_text().replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_DIR", str(run))
    figures.update(tester.read_figures(tester.simulate(run, "mln_replica", replica), ("mln_min_ua",)))

    return Conversion(code=code, common_mode=common_mode, figures=figures,
                      positive=results["positive"][1], negative=results["negative"][1],
                      windows={sign: result[2] for sign, result in results.items()},
                      v2_start={sign: result[3] for sign, result in results.items()})


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # TRIM AT THE TESTER'S TEMPERATURE AND SUPPLY
    code = tester.search(run, header, netlist).code

    # CONVERSION AT THE CORNER WITH THE CODE HELD
    # The input common mode is mid-supply unless a run outside CI sets it (--at cm=0.3).
    common_mode = float(os.environ.get("SIGNOFF_CM", vdd / 2))
    conversion = convert(run, header, netlist, vdd, code, common_mode)
    error = dc_density_error(conversion.positive, conversion.negative, VIN, vdd / 2 + VREF / 2,
                             vdd / 2 - VREF / 2)

    print(f"code = {code}")
    print(f"common_mode_v = {common_mode:.4f}")
    for name in FIGURES + ("mln_min_ua",):
        print(f"{name} = {conversion.figures[name]:.6g}")
    print(f"density_pos = {conversion.positive:.6f}")
    print(f"density_neg = {conversion.negative:.6f}")
    print(f"density_error = {error.worst:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
