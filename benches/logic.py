#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tobera.kit import KitError, kit_path  # noqa: E402

GATES_JSON = ROOT / "build" / "logic" / "tobera_logic.json"
RTL = ROOT / "rtl" / "tobera_logic.sv"
RESET_SAMPLES = 50


class BenchError(ValueError):
    pass


def _single(text, pattern, what):
    matches = re.findall(pattern, text, flags=re.MULTILINE)
    if len(matches) != 1:
        raise BenchError(f"{what}: {len(matches)} matching lines instead of one")
    return int(matches[0])


def logic_failures(text):
    """Failed checks of the logic bench and their lines, from its output."""
    failures = _single(text, r"^failures = (\d+)$", "failures")
    lines = re.findall(r"^failed: .*$", text, flags=re.MULTILINE)
    if len(lines) != failures:
        raise BenchError(f"{failures} failures counted but {len(lines)} failed lines printed")
    finished = re.search(r"^logic bench done$", text, flags=re.MULTILINE)
    if not finished and not any(line.startswith("failed: timeout:") for line in lines):
        raise BenchError("the logic bench stopped before its end")
    return failures, lines


def reset_unknowns(text):
    """Output bits found unknown after reset by the reset test, from its output."""
    if not re.search(r"^reset test done$", text, flags=re.MULTILINE):
        raise BenchError("the reset test stopped before its end")
    samples = _single(text, r"^samples = (\d+)$", "samples")
    if samples != RESET_SAMPLES:
        raise BenchError(f"{samples} samples instead of {RESET_SAMPLES}")
    # Every flip-flop starts unknown, so a probe that sees nothing before reset is blind.
    if _single(text, r"^power_up_unknowns = (\d+)$", "unknowns at power-up") == 0:
        raise BenchError("no output unknown at power-up, so the probe sees nothing")
    return _single(text, r"^unknowns = (\d+)$", "unknowns")


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run([str(word) for word in command], stdout=handle,
                                stderr=subprocess.STDOUT, cwd=cwd)
    text = Path(log).read_text()
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{Path(command[0]).name} exited {result.returncode}:\n{tail}")
    return text


def logic_bench(run_dir):
    sources = [ROOT / "benches" / "logic" / "logic_bench.sv", ROOT / "model" / "tobera.sv", RTL]
    # Built with the compiler's plain -O2 and no host-specific flags (see the tool notes).
    run(["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-Wno-fatal", "-Wno-WIDTHTRUNC",
         "-Wno-WIDTHEXPAND", "-Wno-ZERODLY", "--top-module", "logic_bench", "-Mdir", run_dir / "verilator",
         "-CFLAGS", "-O2", "-o", run_dir / "logic_bench", *sources], run_dir / "verilator.log", run_dir)
    text = run([run_dir / "logic_bench"], run_dir / "logic_bench.log", run_dir)
    return logic_failures(text)


def reset_test(run_dir):
    bench = ROOT / "benches" / "logic" / "reset_test.sv"
    if not GATES_JSON.exists():
        raise BenchError(f"no gate netlist {GATES_JSON.relative_to(ROOT)}: run make logic")
    if GATES_JSON.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError("the gate netlist is older than the RTL: run make logic")
    gates = run_dir / "tobera_logic_gates.v"
    kit_verilog = kit_path("libs.ref", "sky130_fd_sc_hd", "verilog")
    run(["yosys", "-q", "-p", f"read_json {GATES_JSON}; write_verilog -noattr {gates}"], run_dir / "gates.log", run_dir)

    counts = {}
    run(["iverilog", "-g2012", "-o", run_dir / "reset_rtl.vvp", bench, RTL], run_dir / "iverilog_rtl.log", run_dir)
    counts["rtl"] = reset_unknowns(run(["vvp", "-n", run_dir / "reset_rtl.vvp"], run_dir / "reset_rtl.log", run_dir))
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", run_dir / "reset_gates.vvp", bench, gates,
         kit_verilog / "primitives.v", kit_verilog / "sky130_fd_sc_hd.v"], run_dir / "iverilog_gates.log", run_dir)
    counts["gates"] = reset_unknowns(run(["vvp", "-n", run_dir / "reset_gates.vvp"], run_dir / "reset_gates.log",
                                         run_dir))
    return counts


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    failures, lines = logic_bench(run_dir)
    for line in lines:
        print(line)
    print(f"failures = {failures}")

    counts = reset_test(run_dir)
    print(f"reset_unknowns_rtl = {counts['rtl']}")
    print(f"reset_unknowns_gates = {counts['gates']}")
    print(f"reset_unknowns = {counts['rtl'] + counts['gates']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KitError, OSError) as error:
        sys.exit(f"logic: {error}")
