#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow.reports import ReportError, antenna_and_unrouted, route_drc_count, worst_slack  # noqa: E402
from tobera.kit import KitError, kit_name, kit_root  # noqa: E402

DESIGN = "tobera_logic"
CORNERS = ("slow", "fast")


def run(command, log, **environment):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env={**os.environ, **environment})
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise SystemExit(f"{' '.join(map(str, command))} exited {result.returncode}:\n" + "\n".join(tail))


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = run_dir / "orfs"
    # The stock flow writes only under WORK_HOME, never into FLOW_HOME.
    make = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={work}", f"TOBERA_ROOT={ROOT}", f"PDK_ROOT={kit_root()}", f"PDK={kit_name()}"]

    # STOCK FLOW
    run(make + ["finish"], run_dir / "flow.log")
    results = work / "results" / "sky130hd" / DESIGN / "base"
    reports = work / "reports" / "sky130hd" / DESIGN / "base"

    # VIOLATIONS
    run(["openroad", "-no_init", "-exit", ROOT / "flow" / "checks.tcl"], run_dir / "checks.log",
        ODB=str(results / "6_final.odb"))
    drc = route_drc_count((reports / "5_route_drc.rpt").read_text())
    antenna, unrouted = antenna_and_unrouted((run_dir / "checks.log").read_text())
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"unrouted_nets = {unrouted}")
    print(f"violations = {drc + antenna + unrouted}")

    # SLACK, ONE CORNER AT A TIME
    listing = run_dir / "corners.log"
    run(make + [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS], listing)
    libraries = {}
    for line in listing.read_text().splitlines():
        for corner in CORNERS:
            key = f"{corner.upper()}_LIB_FILES:"
            if line.startswith(key):
                libraries[corner] = line[len(key):].split()
    for corner in CORNERS:
        if len(libraries.get(corner, [])) != 1:
            raise SystemExit(f"{corner} corner: {libraries.get(corner)} instead of one Liberty file")
        log = run_dir / f"slack_{corner}.log"
        run(["sta", "-no_init", "-exit", ROOT / "flow" / "slack.tcl"], log,
            LIBERTY=libraries[corner][0], NETLIST=str(results / "6_final.v"),
            SPEF=str(results / "6_final.spef"), SDC=str(results / "6_final.sdc"))
        print(f"slack_{corner}_ns = {worst_slack(log.read_text()):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, KitError, OSError) as error:
        sys.exit(f"flow: {error}")
