import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from dc import unit_nodes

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
