import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from dc import load_diode, unit_nodes

CASES = Path(__file__).parent / "cases" / "int1_nodes"


def test_extracted_int1_gives_flat_names():
    names = unit_nodes((CASES / "extracted.spice").read_text())
    assert names == {"$UNIT1_X1": "xunit1_x1", "$UNIT1_X2": "xunit1_x2"}


def test_schematic_int1_gives_hierarchical_names():
    names = unit_nodes((CASES / "schematic.spice").read_text())
    assert names == {"$UNIT1_X1": "xunit1.x1", "$UNIT1_X2": "xunit1.x2"}


def test_extraction_without_the_labels_fails():
    with pytest.raises(ValueError, match="xunit1_X1"):
        unit_nodes((CASES / "unlabelled.spice").read_text())


def test_netlist_without_int1_fails():
    with pytest.raises(ValueError, match="no int1_open"):
        unit_nodes(".subckt int2_open A B\n.ends int2_open\n")


# LOAD DIODE FOR THE MLN REPLICA
DIODES = Path(__file__).parent / "cases" / "load_diode"


def test_load_diode_is_taken_from_the_fdda_not_the_cmfb():
    line = load_diode((DIODES / "joined.spice").read_text())
    assert line.startswith("xmln X X 0 0 sky130_fd_pr__nfet_01v8_lvt l=2 w=12 nf=2")
    assert "w=6" not in line and "8.3" not in line


def test_load_diode_keeps_continuation_lines():
    line = load_diode((DIODES / "continued.spice").read_text())
    assert "W=12 nf=2" in line and "+ sa=0 sb=0 sd=0 mult=1 m=1" in line


def test_load_that_is_no_diode_fails():
    with pytest.raises(ValueError, match="not a diode"):
        load_diode((DIODES / "not_diode.spice").read_text())


def test_netlist_without_fdda_fails():
    with pytest.raises(ValueError, match="no fdda"):
        load_diode(".subckt cmfb A B\n.ends\n")
