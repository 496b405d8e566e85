import math
from dataclasses import dataclass

import numpy as np

from tobera.wrdata import read_columns

CLOCK_HZ = 6.4e6
BAND_HZ = 25e3
FULL_SCALE = 0.3                    # sample amplitude of a 0.6 V peak differential input
LOBE = 2                            # Hann main lobe, bins either side of the tone
MINIMUM_BAND_BINS = 16


@dataclass(frozen=True)
class Spectrum:
    sndr_db: float
    tone_hz: float
    tone_bin: int
    signal_dbfs: float
    signal_peak_v: float            # differential at the input, 2 x the sample amplitude
    phase_deg: float                # against a sine at the first sample
    hd3_dbc: float
    noise_low_hz: float             # first and last bin counted as in band
    noise_high_hz: float
    bins: int                       # record length


def hann(length):
    """Periodic Hann window."""
    return 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(length) / length)


def _record(samples):
    if samples is None:
        raise ValueError("no record")
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("record is not numeric") from None
    if record.ndim != 1:
        raise ValueError(f"record has {record.ndim} dimensions, not 1")
    if record.size == 0:
        raise ValueError("record is empty")
    if not np.all(np.isfinite(record)):
        raise ValueError("record holds non-finite samples")
    if record.size & (record.size - 1):
        raise ValueError(f"record of {record.size} samples is not a power of 2")
    return record


def _lobe(power, center):
    return power[center - LOBE:center + LOBE + 1].sum()


def _folded(bin_index, length):
    bin_index %= length
    return min(bin_index, length - bin_index)


def analyse(samples, clock_hz=CLOCK_HZ, band_hz=BAND_HZ, tone_hz=None):
    """Spectrum of one tone in a record taken once a clock.

    The samples are in volts on the scale of the bit stream times FULL_SCALE, so
    +1/-1 bits times 0.3 V stand for the DAC's 0.6 V peak differential full scale and
    a tone of 0.3 V amplitude in the samples is 0 dBFS (a 0.6 V peak differential
    input). The record's mean is removed and a periodic Hann window applied. The
    band runs from the first bin above DC to the last bin at or below band_hz. The
    signal is the tone bin and LOBE bins either side (the window's main lobe), which
    holds the whole tone when it is coherent and all but -33 dBc of it when it lies
    half a bin off, so a record whose SNDR matters must hold a coherent tone.
    Without tone_hz the tone is the largest bin in band. Every other bin in band,
    harmonics included, counts as noise and distortion. HD3 is the lobe at three
    times the tone bin, folded about Nyquist, against the tone. The phase is that
    of a sine at tone_hz fitted under the same window, in degrees from the first
    sample, so inverted bits read 180 degrees apart.
    """
    record = _record(samples)
    length = record.size
    if not clock_hz > 0 or not band_hz > 0:
        raise ValueError(f"clock {clock_hz} Hz and band {band_hz} Hz must be positive")
    resolution = clock_hz / length
    band_bins = int(math.floor(band_hz / resolution + 1e-9))
    if band_bins < MINIMUM_BAND_BINS:
        raise ValueError(f"record of {length} samples is too short: {band_bins} bins in band, "
                         f"at least {MINIMUM_BAND_BINS} needed")
    if band_bins >= length // 2:
        raise ValueError(f"band {band_hz} Hz reaches Nyquist at {clock_hz} Hz")

    window = hann(length)
    centered = record - record.mean()
    power = np.abs(np.fft.rfft(centered * window))**2

    # TONE
    if tone_hz is None:
        tone_bin = 1 + int(np.argmax(power[1:band_bins + 1]))
    else:
        if not (math.isfinite(tone_hz) and tone_hz > 0):
            raise ValueError(f"tone {tone_hz} Hz is not a positive frequency")
        tone_bin = int(round(tone_hz / resolution))
    if not 1 + LOBE <= tone_bin <= band_bins - LOBE:
        raise ValueError(f"tone bin {tone_bin} has its lobe outside the band, bins 1 to {band_bins}")
    frequency = tone_bin * resolution if tone_hz is None else float(tone_hz)
    tone = _lobe(power, tone_bin)
    if not tone > 0:
        raise ValueError("no tone in the record")

    # NOISE AND DISTORTION
    noise = power[1:band_bins + 1].sum() - tone
    if not noise > 0:
        raise ValueError("no noise in band")

    harmonic_bin = _folded(3 * tone_bin, length)
    if abs(harmonic_bin - tone_bin) <= 2 * LOBE or harmonic_bin <= LOBE or harmonic_bin + LOBE > length // 2:
        raise ValueError(f"third harmonic at bin {harmonic_bin} is not apart from the tone and DC")
    harmonic = _lobe(power, harmonic_bin)

    # AMPLITUDE AND PHASE
    # One-sided power of a sine of amplitude A under the window is N sum(w^2) A^2 / 4.
    amplitude = math.sqrt(4 * tone / (length * np.sum(window**2)))
    phase = 2 * math.pi * frequency / clock_hz * np.arange(length)
    basis = np.stack([np.sin(phase), np.cos(phase), np.ones(length)], axis=1)
    weighted = basis * window[:, None]
    sine, cosine, _ = np.linalg.lstsq(weighted, record * window, rcond=None)[0]

    return Spectrum(
        sndr_db=10 * math.log10(tone / noise),
        tone_hz=frequency,
        tone_bin=tone_bin,
        signal_dbfs=20 * math.log10(amplitude / FULL_SCALE),
        signal_peak_v=2 * amplitude,
        phase_deg=math.degrees(math.atan2(cosine, sine)),
        hd3_dbc=10 * math.log10(harmonic / tone) if harmonic > 0 else -math.inf,
        noise_low_hz=resolution,
        noise_high_hz=band_bins * resolution,
        bins=length,
    )


def read_record(path):
    """Samples from a text file of one number a line."""
    return _record(read_columns(path, 1)[:, 0])
