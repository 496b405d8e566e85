import pytest

from tobera.netlist import logical_lines, shorted_resistors


def test_continuations_and_comments():
    text = "* title\nX1 a b\n+ c cell l=1 ; note\n\nR2 a b 1k $ note\n"
    assert logical_lines(text) == ["x1 a b c cell l=1", "r2 a b 1k"]


def test_dummies_and_joined_ends_are_found(cases):
    # xtied's two resistors run from n1 to n1 in series, but neither has its ends on one net
    assert shorted_resistors(cases / "netlist" / "deck.sp") == ["xopen.x2", "xtied.x2", "xtop"]


def test_missing_include_fails(cases):
    with pytest.raises(ValueError, match="missing"):
        shorted_resistors(cases / "netlist" / "missing.sp")


def test_continuation_first_fails():
    with pytest.raises(ValueError, match="continuation"):
        logical_lines("+ a b\n")


def test_include_beside_the_deck(cases):
    assert shorted_resistors(cases / "netlist" / "beside.sp") == ["xtied.x2"]
