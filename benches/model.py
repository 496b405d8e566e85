import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tobera import loop, model, spectrum, tester

CLOCKS = 2**16
AMPLITUDE = 0.3                     # V peak differential, -6 dBFS
FULL_SCALE_SAMPLE = 0.3             # bits of +/-1 scaled to the spectrum's full scale
NOISE_SEED = "sweep"
NOISE_SEEDS = ("tone_first", "tone_second", "tone_third", "tone_fourth")
SWEEP_DBFS = tuple(range(-80, 1, 5))
LONG_CLOCKS = 2**18


def tone(parameters, name, run, frequency, common_mode, noise_seed=None, amplitude=AMPLITUDE, clocks=CLOCKS):
    record = model.simulate(run, name, parameters, clocks, amplitude=amplitude, frequency=frequency,
                            noise_seed=noise_seed, common_mode=common_mode)
    return record, spectrum.analyse(FULL_SCALE_SAMPLE * record.levels, tone_hz=frequency)


def sweep(run, parameters, vdd):
    """SNDR, with and without the noise source, against input level; a table in the run folder."""
    frequency = loop.tone_bin(CLOCKS) * loop.CLOCK / CLOCKS
    lines = ["# input_dbfs signal_dbfs sndr_db sqdr_db v1_peak_v v2_peak_v (model, noise from .noise)"]
    for level in SWEEP_DBFS:
        amplitude = 2 * FULL_SCALE_SAMPLE * 10**(level / 20)
        name = f"sweep_{-level}"
        record, noisy = tone(parameters, name, run, frequency, vdd / 2, NOISE_SEED, amplitude)
        _, quiet = tone(parameters, name + "_quiet", run, frequency, vdd / 2, None, amplitude)
        lines.append(f"{level} {noisy.signal_dbfs:.3f} {noisy.sndr_db:.3f} {quiet.sndr_db:.3f} "
                     f"{record.v1_peak_v:.4f} {record.v2_peak_v:.4f}")
        print(f"sndr_db_{-level}dbfs = {noisy.sndr_db:.3f}")
        print(f"sqdr_db_{-level}dbfs = {quiet.sndr_db:.3f}")
    (run / "sndr_sweep.txt").write_text("\n".join(lines) + "\n")


def long_spectrum(run, parameters, vdd):
    """A record of 2^18 clocks at -6 dBFS, its Hann spectrum a table in the run folder."""
    frequency = loop.tone_bin(LONG_CLOCKS) * loop.CLOCK / LONG_CLOCKS
    record, result = tone(parameters, "long", run, frequency, vdd / 2, NOISE_SEED, clocks=LONG_CLOCKS)
    window = spectrum.hann(LONG_CLOCKS)
    samples = FULL_SCALE_SAMPLE * record.levels
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window))**2
    full_scale = LONG_CLOCKS * np.sum(window**2) * FULL_SCALE_SAMPLE**2 / 4
    lines = [f"# Hann window, {LONG_CLOCKS} clocks, tone {frequency:.3f} Hz at -6 dBFS, "
             f"dBFS a bin against a 0.6 V peak differential sine (model, noise from .noise)",
             "# frequency_hz dbfs"]
    for index, value in enumerate(power):
        lines.append(f"{index * loop.CLOCK / LONG_CLOCKS:.3f} {10 * math.log10(max(value / full_scale, 1e-30)):.2f}")
    (run / "spectrum.txt").write_text("\n".join(lines) + "\n")
    print(f"long_sndr_db = {result.sndr_db:.3f}")
    print(f"long_hd3_dbc = {result.hd3_dbc:.2f}")
    print(f"long_tone_hz = {frequency:.3f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the model at the corner, from block runs at the trimmed code")
    parser.add_argument("mode", nargs="?", choices=("sndr", "sweep", "spectrum"), default="sndr")
    mode = parser.parse_args(arguments).mode
    run = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # TRIM AT THE TESTER'S TEMPERATURE AND SUPPLY
    code = tester.search(run, header, netlist).code

    # BLOCK RUNS AT THE CORNER WITH THE CODE HELD
    blocks = model.block_runs(run, header, netlist, code, vdd)
    parameters = blocks.parameters
    if mode == "sweep":
        print(f"code = {code}")
        sweep(run, parameters, vdd)
        return 0
    if mode == "spectrum":
        print(f"code = {code}")
        long_spectrum(run, parameters, vdd)
        return 0

    # MODEL, IDEAL LOOP AND QUIET MODEL
    # A coherent odd bin near 5 kHz. The flicker noise in the first few bins of one
    # record moves its SNDR by about 1 dB from seed to seed, so the noise and
    # distortion power is averaged over four seeds. The ideal loop has the same k1
    # and k2 and no circuit error; the quiet model is the model with its noise source off.
    frequency = loop.tone_bin(CLOCKS) * loop.CLOCK / CLOCKS
    runs = [tone(parameters, f"model_{seed}", run, frequency, vdd / 2, seed) for seed in NOISE_SEEDS]
    shares = [10**(-result.sndr_db / 10) for _, result in runs]
    sndr = -10 * math.log10(sum(shares) / len(shares))
    noisy = runs[0][1]
    _, quiet = tone(parameters, "model_quiet", run, frequency, vdd / 2)
    _, ideal = tone(model.ideal_like(parameters), "model_ideal", run, frequency, vdd / 2)

    print(f"code = {code}")
    print(f"tone_hz = {frequency:.3f}")
    print(f"signal_dbfs = {noisy.signal_dbfs:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sndr_db_least = {min(result.sndr_db for _, result in runs):.3f}")
    print(f"sqdr_db = {quiet.sndr_db:.3f}")
    print(f"sqnr_db = {ideal.sndr_db:.3f}")
    print(f"hd3_dbc = {quiet.hd3_dbc:.2f}")
    print(f"v1_peak_v = {max(result[0].v1_peak_v for result in runs):.4f}")
    print(f"v2_peak_v = {max(result[0].v2_peak_v for result in runs):.4f}")
    print(f"noise_uv = {blocks.noise_uv:.2f}")
    print(f"flicker_uv = {blocks.flicker_uv:.2f}")
    print(f"thermal_uv = {blocks.thermal_uv:.2f}")
    print(f"transfer_gain_pct = {blocks.gain_pct:.3f}")
    print(f"transfer_hd3_dbc = {blocks.hd3_dbc:.2f}")
    curve_error = blocks.curve_hd3_error_db     # raises on a non-finite HD3
    print(f"curve_hd3_dbc = {blocks.curve_hd3_dbc:.2f}")
    print(f"curve_hd3_error_db = {curve_error:.2f}")
    print(f"gm1a_ac_us = {1e6 * blocks.gm1a_ac:.4f}")
    # Gm's lags (negative for a lead) and the X pole or zero fitted to them
    print(f"x_fo_khz = {model.X_LAG_HZ[0] / 1e3:.3f}")
    for name, element in (("int1", blocks.int1_x), ("int2", blocks.int2_x)):
        for figure, value in element.figures(name).items():
            print(f"{figure} = {value:.6g}")
    for name, value in parameters.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
