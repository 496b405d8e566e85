import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("logic_bench_script", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_passing_bench_has_no_failures(cases):
    assert logic.logic_failures((cases / "logic_bench_pass.log").read_text()) == (0, [])


def test_failed_checks_are_counted_with_their_lines(cases):
    failures, lines = logic.logic_failures((cases / "logic_bench_failed.log").read_text())
    assert failures == 2
    assert [line.split(":")[1].strip() for line in lines] == ["decode", "edge_timing"]


def test_timeout_counts_as_a_failure(cases):
    failures, lines = logic.logic_failures((cases / "logic_bench_timeout.log").read_text())
    assert failures == 1
    assert lines[0].startswith("failed: timeout:")


@pytest.mark.parametrize("name", ["logic_bench_cut.log", "logic_bench_miscounted.log", "missing.log"])
def test_cut_or_miscounted_bench_output_fails(cases, name):
    with pytest.raises((logic.BenchError, OSError)):
        logic.logic_failures((cases / name).read_text())


def test_reset_test_counts(cases):
    assert logic.reset_unknowns((cases / "logic_reset_clean.log").read_text()) == 0
    assert logic.reset_unknowns((cases / "logic_reset_unknowns.log").read_text()) == 3


@pytest.mark.parametrize("name", ["logic_reset_blind.log", "logic_reset_cut.log", "logic_reset_garbled.log",
                                  "missing.log"])
def test_blind_cut_or_garbled_reset_test_fails(cases, name):
    with pytest.raises((logic.BenchError, OSError)):
        logic.reset_unknowns((cases / name).read_text())
