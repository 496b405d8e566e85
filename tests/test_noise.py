import math

import numpy as np
import pytest

from tobera.noise import FIRST_BIN, BAND, breakdown, integrate, leaves, read_raw, report, silent_resistors

GAIN = 4.0                          # as in noise_make_cases.py
WHITE = 200e-9
FLICKER = 20e-6
RESISTOR = 100e-9


def expected_uv(white=WHITE, flicker=FLICKER, resistor=RESISTOR):
    band = BAND - FIRST_BIN
    return 1e6 * math.sqrt((white**2 + resistor**2) * band + flicker**2 * math.log(BAND / FIRST_BIN))


# INTEGRATION
def test_white_and_flicker_integrals():
    frequency = np.logspace(1, 5, 401)
    assert integrate(frequency, np.full_like(frequency, 4e-14)) == pytest.approx(4e-14 * (BAND - FIRST_BIN),
                                                                                rel=1e-4)
    assert integrate(frequency, 1e-10 / frequency) == pytest.approx(1e-10 * math.log(BAND / FIRST_BIN),
                                                                   rel=1e-4)


def test_band_must_be_covered():
    frequency = np.logspace(np.log10(200), 5, 200)
    with pytest.raises(ValueError, match="covers"):
        integrate(frequency, np.ones_like(frequency))
    frequency = np.logspace(1, np.log10(20e3), 200)
    with pytest.raises(ValueError, match="covers"):
        integrate(frequency, np.ones_like(frequency))


# KNOWN SPECTRA
def test_known_total_and_parts(cases):
    vectors = read_raw(cases / "noise_known.txt")
    result = breakdown(vectors)
    assert result.total_uv == pytest.approx(expected_uv(), rel=2e-3)
    assert result.flicker_uv == pytest.approx(expected_uv(white=0, resistor=0), rel=2e-3)
    assert result.thermal_uv == pytest.approx(expected_uv(flicker=0), rel=2e-3)


def test_parts_are_referred_to_the_input(cases):
    # Output-referred, the white part would read GAIN times larger.
    result = breakdown(read_raw(cases / "noise_known.txt"))
    white = result.share_uv(lambda c: c.part == "id")
    assert white == pytest.approx(1e6 * WHITE * math.sqrt(BAND - FIRST_BIN), rel=2e-3)
    assert white < 1e6 * GAIN * WHITE * math.sqrt(BAND - FIRST_BIN) / 2


def test_totals_are_not_counted_twice(cases):
    names = leaves(read_raw(cases / "noise_known.txt"))
    assert sorted(part for _, part in names.values()) == ["1overf", "1overf", "id", "thermal"]
    assert not any(name.endswith("nfet_01v8_lvt") or name.endswith(".rbody") for name in names)


def test_largest_device_first(cases):
    result = breakdown(read_raw(cases / "noise_known.txt"))
    ranked = [device for device, _ in result.by_device()]
    assert ranked[0].endswith("xmln1.msky130_fd_pr__nfet_01v8_lvt")
    assert ranked[1] == "xint2.xopen.xunit1.xrab"


# BAD INPUT
def test_silent_resistor_is_found(cases):
    vectors = read_raw(cases / "noise_silent_resistor.txt")
    assert silent_resistors(vectors) == ["onoise_r.xint2.xopen.xunit1.xrab.rbody_thermal"]
    assert silent_resistors(read_raw(cases / "noise_known.txt")) == []


def test_silent_resistor_with_its_ends_joined_is_not_counted(cases):
    vectors = read_raw(cases / "noise_silent_resistor.txt")
    assert silent_resistors(vectors, ["xint2.xopen.xunit1.xrab"]) == []
    assert silent_resistors(vectors, ["xint2.xopen.xunit1.xra"]) == ["onoise_r.xint2.xopen.xunit1.xrab.rbody_thermal"]


def test_garbled_and_short_files_fail(cases):
    with pytest.raises(ValueError, match="garbled"):
        read_raw(cases / "noise_garbled.txt")
    with pytest.raises(ValueError, match="values"):
        read_raw(cases / "noise_short.txt")
    with pytest.raises(FileNotFoundError):
        read_raw(cases / "noise_missing.txt")


# BENCH REPORT
@pytest.mark.parametrize("order", [("noise_known.txt", "noise_loud.txt"), ("noise_loud.txt", "noise_known.txt")])
def test_report_picks_the_worse_code(cases, tmp_path, capsys, order):
    for code, name in zip((0, 31), order):
        (tmp_path / f"noise_code{code}.raw").write_text((cases / name).read_text())
    results = report(tmp_path, codes=(0, 31))
    printed = capsys.readouterr().out
    loud = expected_uv(white=2 * WHITE)
    assert max(r.total_uv for r in results.values()) == pytest.approx(loud, rel=2e-3)
    figure = float(printed.split("noise_uv = ")[1].split()[0])
    assert figure == pytest.approx(loud, rel=2e-3)
    assert "largest at code 0:" in printed and "largest at code 31:" in printed


def test_report_fails_on_a_silent_resistor(cases, tmp_path):
    # That file has less total noise, and must fail rather than pass as the quieter code.
    (tmp_path / "noise_code0.raw").write_text((cases / "noise_known.txt").read_text())
    (tmp_path / "noise_code31.raw").write_text((cases / "noise_silent_resistor.txt").read_text())
    with pytest.raises(ValueError, match="without noise"):
        report(tmp_path, codes=(0, 31))


def test_report_missing_code_fails(cases, tmp_path):
    (tmp_path / "noise_code0.raw").write_text((cases / "noise_known.txt").read_text())
    with pytest.raises(FileNotFoundError):
        report(tmp_path, codes=(0, 31))


def test_units_merge_into_one_device():
    from tobera.noise import Breakdown, Contribution
    result = Breakdown(5.0, (Contribution("m.xint1.xopen.xunit1.xmln1.m", "id", 1.0),
                             Contribution("m.xint1.xopen.xunit2.xmln1.m", "id", 1.0),
                             Contribution("m.xint1.xopen.xunit1.xmlp1.m", "id", 1.5)))
    assert result.by_device()[0] == ("m.xint1.xopen.xunit1.xmlp1.m", 1.5)
    assert result.by_device(merge_units=True)[0] == ("m.xint1.xopen.xunit*.xmln1.m", 2.0)
