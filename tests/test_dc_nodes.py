import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from dc import load_finger, unit_nodes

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


# LOAD FINGER FOR THE MLN REPLICA
FINGERS = Path(__file__).parent / "cases" / "load_finger"


def test_load_finger_is_taken_from_the_fdda_not_the_cmfb():
    text = load_finger((FINGERS / "joined.spice").read_text())
    lines = text.splitlines()
    assert [line.split()[0] for line in lines] == ["xmln1a", "xrln1a", "xrsln1a", "xmsln1a"]
    assert lines[0].startswith("xmln1a X X SLN1A 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=12")
    assert "L=28.0" in lines[1] and "L=40.0" in lines[2] and "L=99.0" not in text
    assert lines[3].startswith("xmsln1a TLN1A T4 0 0") and "w=6" not in text


def test_load_finger_keeps_continuation_lines():
    text = load_finger((FINGERS / "continued.spice").read_text())
    assert "+ sa=0 sb=0 sd=0 mult=1 m=1" in text and "L=28.0\n+ mult=1 m=1" in text


def test_load_finger_that_is_no_diode_fails():
    with pytest.raises(ValueError, match="not a diode"):
        load_finger((FINGERS / "not_diode.spice").read_text())


def test_load_finger_without_its_switch_fails():
    with pytest.raises(ValueError, match="no XMSLN1A"):
        load_finger((FINGERS / "no_switch.spice").read_text())


def test_netlist_without_fdda_fails():
    with pytest.raises(ValueError, match="no fdda"):
        load_finger(".subckt cmfb A B\n.ends\n")


# COUNTED WINDOWS
def write_run(folder, bits, v1, v2, period=156.25e-9):
    """wrdata files of a clock with its rising edges at (k + 1/2) periods, BIT and states."""
    rows_bits, rows_states = [], []
    for k, (level, first, second) in enumerate(zip(bits, v1, v2)):
        for fraction, clock in ((0.0, 0.0), (0.49, 0.0), (0.51, 1.8), (0.99, 1.8)):
            time = (k + fraction) * period
            rows_bits.append(f"{time:.9e} {clock} {time:.9e} {1.8 * level}")
            rows_states.append(f"{time:.9e} {clock} {time:.9e} {first} {time:.9e} {second}")
    (folder / "dc_bits.txt").write_text("\n".join(rows_bits) + "\n")
    (folder / "dc_states.txt").write_text("\n".join(rows_states) + "\n")


def test_window_starts_one_edge_before_the_count(tmp_path):
    import dc
    from tobera.density import density_from_wrdata

    clocks = dc.SETTLE + dc.COUNT + 1
    bits = [(k * 7 // 3) % 2 for k in range(clocks)]
    v1 = [0.001 * k for k in range(clocks)]
    v2 = [-0.002 * k for k in range(clocks)]
    write_run(tmp_path, bits, v1, v2)
    window, v2_start = dc.state_window(tmp_path, 1.8)

    # Sample k is read 1 ns before the edge at (k + 1/2) periods, so it holds BIT of clock k.
    start = dc.SETTLE
    assert list(window.bits) == bits[start - 1:start + dc.COUNT]
    assert window.v1_start == pytest.approx(v1[start - 1])
    assert window.v1_end == pytest.approx(v1[start + dc.COUNT - 1])
    assert v2_start == pytest.approx(v2[start - 1])
    assert window.density == density_from_wrdata(tmp_path / "dc_bits.txt", 1.8, start, dc.COUNT)


def test_window_needs_every_clock(tmp_path):
    import dc

    clocks = dc.SETTLE + dc.COUNT - 3
    write_run(tmp_path, [0] * clocks, [0.0] * clocks, [0.0] * clocks)
    with pytest.raises(ValueError, match="clocks"):
        dc.state_window(tmp_path, 1.8)
