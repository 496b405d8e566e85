import math
import zlib

import numpy as np
import pytest

from tobera.spectrum import FULL_SCALE, analyse, read_record

CLOCK = 6.4e6
LENGTH = 2**16
TIME = np.arange(LENGTH)


def seeded(name):
    return np.random.default_rng(zlib.crc32(name.encode()))


def tone(bin_index, amplitude, phase_deg=0.0, length=LENGTH):
    return amplitude * np.sin(2 * math.pi * bin_index * np.arange(length) / length + math.radians(phase_deg))


def expected_sndr(amplitude, sigma, band_bins, length=LENGTH):
    # White noise of variance sigma^2 spreads evenly to Nyquist, and the five
    # bins of the tone's lobe are taken from the band.
    noise = sigma**2 * (band_bins - 5) / (length / 2)
    return 10 * math.log10(amplitude**2 / 2 / noise)


# KNOWN ANSWERS
def test_coherent_tone_in_white_noise():
    # A wide band keeps the spread of the seeded noise's power near 0.1 dB.
    amplitude, sigma, band = 0.15, 0.02, 400e3
    samples = tone(53, amplitude) + seeded("coherent tone noise").normal(0.0, sigma, LENGTH)
    result = analyse(samples, band_hz=band)
    assert result.sndr_db == pytest.approx(expected_sndr(amplitude, sigma, 4096), abs=0.5)
    assert result.tone_bin == 53
    assert result.tone_hz == pytest.approx(53 * CLOCK / LENGTH)
    assert result.noise_low_hz == pytest.approx(CLOCK / LENGTH)
    assert result.noise_high_hz == pytest.approx(400e3)


def test_default_band_edges():
    result = analyse(tone(53, 0.15) + seeded("band edges").normal(0.0, 1e-3, LENGTH))
    assert result.noise_low_hz == pytest.approx(97.65625)
    assert result.noise_high_hz == pytest.approx(256 * 97.65625)
    assert result.noise_high_hz <= 25e3


def test_noise_outside_band_is_not_counted():
    inside = tone(53, 0.15) + 1e-3 * tone(200, 1.0)
    quiet = analyse(inside + 1e-4 * tone(300, 1.0))
    loud = analyse(inside + 1e-1 * tone(300, 1.0))
    assert loud.sndr_db == pytest.approx(quiet.sndr_db, abs=1e-6)
    assert quiet.sndr_db == pytest.approx(20 * math.log10(0.15 / 1e-3), abs=0.01)


def test_off_bin_tone_keeps_its_level():
    # Half a bin off, the lobe still holds the tone's power, so the level is not
    # scalloped and noise 15 dB down is read as such.
    amplitude, sigma, band = 0.15, 0.5, 400e3
    samples = tone(100.5, amplitude) + seeded("off-bin tone noise").normal(0.0, sigma, LENGTH)
    result = analyse(samples, band_hz=band, tone_hz=100.5 * CLOCK / LENGTH)
    assert result.signal_dbfs == pytest.approx(20 * math.log10(amplitude / FULL_SCALE), abs=0.1)
    assert result.sndr_db == pytest.approx(expected_sndr(amplitude, sigma, 4096), abs=0.5)


def test_off_bin_tone_leaks_past_its_lobe():
    clean = analyse(tone(100.5, 0.15), tone_hz=100.5 * CLOCK / LENGTH)
    assert 30 < clean.sndr_db < 36
    assert analyse(tone(100, 0.15) + 1e-6 * tone(150, 1.0)).sndr_db > 100


def test_full_scale_convention():
    assert analyse(tone(53, 0.3) + 1e-5 * tone(151, 1.0)).signal_dbfs == pytest.approx(0.0, abs=1e-6)
    result = analyse(tone(53, 0.15) + 1e-5 * tone(151, 1.0))
    assert result.signal_dbfs == pytest.approx(-6.0206, abs=1e-3)
    assert result.signal_peak_v == pytest.approx(0.3, rel=1e-6)


def test_factor_of_two_in_amplitude():
    low = analyse(tone(53, 0.075) + 1e-4 * tone(151, 1.0))
    high = analyse(tone(53, 0.15) + 1e-4 * tone(151, 1.0))
    assert high.signal_dbfs - low.signal_dbfs == pytest.approx(6.0206, abs=1e-3)
    assert high.sndr_db - low.sndr_db == pytest.approx(6.0206, abs=1e-3)


def test_bit_stream_at_half_scale(cases):
    # +/-1 bits times 0.3 V from a first-order loop on a -6 dBFS sine.
    result = analyse(read_record(cases / "spectrum_tone.txt"))
    assert result.tone_bin == 11
    assert result.signal_dbfs == pytest.approx(-6.02, abs=0.05)
    assert result.signal_peak_v == pytest.approx(0.3, rel=0.01)


def test_third_harmonic():
    fundamental = tone(53, 0.15)
    for level in (1e-3, 1e-2):
        result = analyse(fundamental + 0.15 * level * tone(159, 1.0) + 1e-6 * tone(200, 1.0))
        assert result.hd3_dbc == pytest.approx(20 * math.log10(level), abs=0.01)
        assert result.sndr_db == pytest.approx(-20 * math.log10(level), abs=0.01)


def test_third_harmonic_beside_second():
    # The second harmonic must not be read as the third.
    result = analyse(tone(53, 0.15) + 1.5e-3 * tone(106, 1.0) + 1.5e-5 * tone(159, 1.0))
    assert result.hd3_dbc == pytest.approx(-80.0, abs=0.01)
    assert result.sndr_db == pytest.approx(40.0, abs=0.01)


def test_largest_bin_is_the_tone():
    small, large = tone(40, 0.05), tone(90, 0.1)
    for samples in (small + large, large + small):
        assert analyse(samples).tone_bin == 90
    assert analyse(small + tone(90, 0.01)).tone_bin == 40


# PHASE AND SIGN
def test_phase_of_sine_and_cosine():
    noise = seeded("phase noise").normal(0.0, 1e-3, LENGTH)
    assert analyse(tone(53, 0.15) + noise).phase_deg == pytest.approx(0.0, abs=0.1)
    assert analyse(tone(53, 0.15, 30.0) + noise).phase_deg == pytest.approx(30.0, abs=0.1)
    assert analyse(tone(53, 0.15, 90.0) + noise).phase_deg == pytest.approx(90.0, abs=0.1)


def test_inverted_record_reads_opposite_phase():
    samples = tone(53, 0.15, 30.0) + seeded("inverted record noise").normal(0.0, 0.01, LENGTH)
    upright, inverted = analyse(samples), analyse(-samples)
    assert inverted.sndr_db == pytest.approx(upright.sndr_db, abs=1e-9)
    assert inverted.signal_dbfs == pytest.approx(upright.signal_dbfs, abs=1e-9)
    assert inverted.phase_deg == pytest.approx(-150.0, abs=0.1)


def test_off_bin_phase():
    frequency = 100.5 * CLOCK / LENGTH
    result = analyse(tone(100.5, 0.15, -45.0), tone_hz=frequency)
    assert result.phase_deg == pytest.approx(-45.0, abs=0.1)


def test_dc_is_removed():
    samples = tone(53, 0.15) + 1e-3 * tone(200, 1.0)
    assert analyse(samples + 0.1).sndr_db == pytest.approx(analyse(samples).sndr_db, abs=0.01)


# BAD RECORDS
@pytest.mark.parametrize("samples", [None, [], np.zeros((2, 4096)), ["a"] * 4096, [0.1] * 4095 + ["x"]])
def test_missing_empty_or_garbled_record_fails(samples):
    with pytest.raises(ValueError):
        analyse(samples)


def test_non_finite_record_fails():
    samples = tone(53, 0.15)
    for bad in (math.nan, math.inf):
        broken = samples.copy()
        broken[1000] = bad
        with pytest.raises(ValueError, match="non-finite"):
            analyse(broken)


def test_short_or_uneven_record_fails():
    with pytest.raises(ValueError, match="power of 2"):
        analyse(tone(53, 0.15)[:-1])
    with pytest.raises(ValueError, match="too short"):
        analyse(tone(3, 0.15, length=2048), band_hz=25e3)


def test_tone_outside_band_fails():
    with pytest.raises(ValueError, match="lobe"):
        analyse(tone(300, 0.15), tone_hz=300 * CLOCK / LENGTH)
    with pytest.raises(ValueError, match="lobe"):
        analyse(tone(1, 0.15), tone_hz=CLOCK / LENGTH)


def test_silent_record_fails():
    with pytest.raises(ValueError):
        analyse(np.full(LENGTH, 0.3))


def test_bad_files_fail(cases):
    for name in ("spectrum_nan.txt", "spectrum_garbled.txt", "spectrum_short.txt", "spectrum_empty.txt",
                 "spectrum_absent.txt"):
        with pytest.raises((ValueError, OSError)):
            read_record(cases / name)
