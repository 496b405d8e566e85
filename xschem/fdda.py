#!/usr/bin/env python3
"""Types out xschem/fdda.sch: one fdda unit with its degenerated load of unit fingers."""
import sys
from pathlib import Path

# SIZES
TAIL = dict(W=4, L=8)
PAIR = dict(W=10, L=1, nf=2)
MIRROR = dict(W=13, L=4, nf=2)
MIRROR_RESISTOR = 60.0
FINGER = dict(W=8, L=1)
FINGER_RESISTOR = 24.0
SWITCHED_RESISTOR = 44.0
SWITCH = dict(W=1, L=0.15)
OUTPUT_SOURCE = dict(W=2, L=2)
OUTPUT_PCASCODE = dict(W=4, L=1)
OUTPUT_NCASCODE = dict(W=2, L=0.5)

# Fingers a side: (name, drain, gate) with the side's own X and the other side's
LOAD = (("MLN", "X{own}", "X{own}", 3), ("MLP", "X{own}", "X{other}", 2), ("MD", "DN{own}", "X{own}", 3))

PINS = (("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INAP"), ("ipin", "INAN"), ("ipin", "INBP"),
        ("ipin", "INBN"), ("opin", "OUTP"), ("opin", "OUTN"), ("ipin", "VBG"), ("ipin", "VTAIL"),
        ("ipin", "VCN"), ("ipin", "VCP"), ("ipin", "VCMC"), ("ipin", "T4"), ("iopin", "SA1"),
        ("iopin", "SA2"), ("iopin", "SB1"), ("iopin", "SB2"))

REASONS = {
    "MTA1": "tail unit; four times the area of a W=2 L=4 unit at the same W/L cuts its flicker noise",
    "MIA1": "own n-well driven by INAP; wide for weak inversion",
    "MIB1": "drains crossed against pair A: OUT follows (INA) - (INB)",
    "MBM1": "standing current beside the pairs' share widens the load's range; RBM degenerates it",
    "MLN1A": "unit finger: MLN, MLP and MD are 3, 2 and 3 equal fingers, so alpha is 2/3 and all share one current law",
    "RLN1A": "each finger has its own source resistor, so the load's flicker and thermal current fall by the degeneration",
    "RSLN1A": "lower segment, shorted by MSLN1A from code 16 up, keeps I R near constant over the codes",
    "MSLN1A": "minimum-length switch, on from code 16 up, where it shorts the lower segment",
    "RBM1": "60 um of poly under MBM, so the mirror's flicker current is degenerated like the load's",
    "MTB1": "pair B tail, the same unit as pair A's, so Gm1b tracks Gm1a",
    "MU1": "common-mode current source, copy of the cmfb diode",
    "MCP1": "cascode raises the output resistance, so the integrator leaks less",
    "MCN1": "nfet cascode, gate at VCN from the bias cell's replica of the load finger",
}


def params(values):
    return " ".join(f"{key}={value}" for key, value in values.items())


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

    def text(self, words, x, y, size=0.15):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, name, x, y, net):
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{name} lab={net}}}")

    def mos(self, name, model, size, x, y, drain, gate, source, bulk, nf=1):
        values = dict(size)
        values.setdefault("nf", nf)
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} "
                          f"L={values['L']} W={values['W']} nf={values['nf']} mult=1 model={model} spiceprefix=X}}")
        top, bottom = (source, drain) if model.startswith("pfet") else (drain, source)
        self.label(name + "t", x + 20, y - 30, top)
        self.label(name + "g", x - 20, y, gate)
        self.label(name + "e", x + 20, y + 30, bottom)
        self.label(name + "b", x + 20, y, bulk)
        if name in REASONS:
            self.text(REASONS[name], x + 40, y - 20)

    def resistor(self, name, length, x, y, plus, minus):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po_0p35.sym}} {x} {y} 0 0 {{name={name} L={length} "
                          f"model=res_high_po_0p35 spiceprefix=X mult=1}}")
        self.label(name + "p", x, y - 30, plus)
        self.label(name + "m", x, y + 30, minus)
        self.label(name + "b", x - 20, y, "VSS")
        if name in REASONS:
            self.text(REASONS[name], x + 20, y - 10)


def draw():
    sheet = Sheet()
    sheet.text("BULK-DRIVEN FDDA, ONE UNIT", -40, -260, 0.5)
    sheet.text("int1 is four units in parallel, int2 is one. Each pair's degeneration network is placed one level up",
               -40, -210, 0.3)
    sheet.text("Typed out by xschem/fdda.py. Edit the script and run it again, not this sheet", -40, -170, 0.3)
    for index, (kind, net) in enumerate(PINS):
        sheet.lines.append(f"C {{devices/{kind}.sym}} -400 {-200 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    sheet.text("PAIR TAILS", 0, -60, 0.3)
    for column, (name, drain) in enumerate((("MTA1", "SA1"), ("MTA2", "SA2"), ("MTB1", "SB1"), ("MTB2", "SB2"))):
        sheet.mos(name, "pfet_01v8", TAIL, 300 * column, 0, drain, "VTAIL", "VDD", "VDD")

    sheet.text("INPUT PAIRS", 0, 140, 0.3)
    pairs = (("MIA1", "X1", "SA1", "INAP"), ("MIA2", "X2", "SA2", "INAN"),
             ("MIB1", "X2", "SB1", "INBP"), ("MIB2", "X1", "SB2", "INBN"))
    for column, (name, drain, source, bulk) in enumerate(pairs):
        sheet.mos(name, "pfet_01v8_lvt", PAIR, 300 * column, 200, drain, "VBG", source, bulk)

    sheet.text("LOAD CURRENT MIRROR", 0, 340, 0.3)
    for column, side in enumerate(("1", "2")):
        sheet.mos(f"MBM{side}", "pfet_01v8", MIRROR, 600 * column, 400, f"X{side}", "VTAIL", f"SBM{side}", "VDD")
        sheet.resistor(f"RBM{side}", MIRROR_RESISTOR, 600 * column + 300, 400, "VDD", f"SBM{side}")

    sheet.text("DEGENERATED LOAD", 0, 540, 0.3)
    row = 0
    for side, other in (("1", "2"), ("2", "1")):
        for prefix, drain, gate, count in LOAD:
            for letter in "ABC"[:count]:
                finger = f"{prefix}{side}{letter}"
                tag = finger[1:]
                source, tap = f"S{tag}", f"T{tag}"
                x, y = 0, 600 + 200 * row
                sheet.mos(finger, "nfet_01v8_lvt", FINGER, x, y, drain.format(own=side, other=other),
                          gate.format(own=side, other=other), source, "VSS")
                sheet.resistor(f"R{tag}", FINGER_RESISTOR, x + 600, y, source, tap)
                sheet.resistor(f"RS{tag}", SWITCHED_RESISTOR, x + 1200, y, tap, "VSS")
                sheet.mos(f"MS{tag}", "nfet_01v8", SWITCH, x + 1800, y, tap, "T4", "VSS", "VSS")
                row += 1

    sheet.text("OUTPUT BRANCH", 2600, 540, 0.3)
    for column, (side, out) in enumerate((("1", "OUTP"), ("2", "OUTN"))):
        x = 2600 + 300 * column
        sheet.mos(f"MU{side}", "pfet_01v8_lvt", OUTPUT_SOURCE, x, 600, f"DP{side}", "VCMC", "VDD", "VDD")
        sheet.mos(f"MCP{side}", "pfet_01v8_lvt", OUTPUT_PCASCODE, x, 720, out, "VCP", f"DP{side}", "VDD")
        sheet.mos(f"MCN{side}", "nfet_01v8_lvt", OUTPUT_NCASCODE, x, 840, out, "VCN", f"DN{side}", "VSS")
    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("fdda.sch")
    target.write_text(draw())
