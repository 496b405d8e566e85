import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
SIZE = (5.0, 3.2)
DPI = 110


def table(path):
    data = np.loadtxt(path, comments="#", ndmin=2)
    if not data.size or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: no data or a non-finite value")
    return data


def corner_folders(curves):
    folders = {corner: Path(curves) / corner for corner in CORNERS}
    missing = [str(folder) for folder in folders.values() if not folder.is_dir()]
    if missing:
        raise FileNotFoundError(f"no curves run in {', '.join(missing)}")
    return folders


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# GM AND HD3 OVER INPUT COMMON MODE
def common_mode(folders, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    for corner, folder in folders.items():
        data = table(folder / "curves_common_mode.txt")
        top.plot(data[:, 0], data[:, 1] / np.median(data[:, 1]), STYLE[corner], label=corner)
        bottom.plot(data[:, 0], data[:, 3], STYLE[corner], label=corner)
    top.set_ylabel("Gm1a / median")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.set_ylabel("HD3 at -6 dBFS (dBc)")
    bottom.set_xlabel("input common mode (V)")
    bottom.grid(alpha=0.3)
    save(figure, out / "datasheet_common_mode.png")


# TEST-MODE RESPONSE AND FO OVER CODES
def test_mode(folders, out):
    figure, (magnitude, phase, codes_axis) = plt.subplots(1, 3, figsize=(9.6, 3.2))
    for corner, folder in folders.items():
        response = table(folder / "curves_response.txt")
        magnitude.semilogx(response[:, 0] / 1e3, response[:, 1], STYLE[corner], label=corner)
        phase.semilogx(response[:, 0] / 1e3, response[:, 2], STYLE[corner], label=corner)
        codes = table(folder / "curves_codes.txt")
        codes_axis.plot(codes[:, 0], codes[:, 1] / 1e3, STYLE[corner], marker=".", label=corner)
    magnitude.set_ylabel("V2 / Vin (dB)")
    phase.axhline(-90, color="grey", linewidth=0.8)
    phase.set_ylabel("V2 / Vin phase (deg)")
    for axis in (magnitude, phase):
        axis.set_xlabel("frequency (kHz)")
        axis.grid(alpha=0.3, which="both")
    magnitude.legend(fontsize=8)
    codes_axis.set_xlabel("trim code")
    codes_axis.set_ylabel("fo at 27 C, 1.8 V (kHz)")
    codes_axis.grid(alpha=0.3)
    save(figure, out / "datasheet_test_mode.png")


# MODEL SPECTRUM AND SNDR OVER LEVEL
def spectrum(path, out):
    # The table is normalised to the window's noise bandwidth; shifting by the Hann
    # window's 1.76 dB puts a coherent tone's bin at its own level in dBFS.
    data = table(path)
    data = data[data[:, 0] > 0]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(data[:, 0] / 1e3, data[:, 1] + 10 * np.log10(1.5), linewidth=0.6)
    axis.axvline(25, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS, Hann window")
    axis.grid(alpha=0.3, which="both")
    save(figure, out / "datasheet_spectrum.png")


def levels(path, out):
    data = table(path)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(data[:, 0], data[:, 1], marker=".")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 25 kHz (dB)")
    axis.grid(alpha=0.3)
    save(figure, out / "datasheet_sndr_level.png")


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--curves", help="run folder of the curves bench, one folder a corner")
    parser.add_argument("--spectrum", help="model spectrum table: frequency (Hz), dBFS")
    parser.add_argument("--levels", help="model table: input level (dBFS), SNDR (dB)")
    parser.add_argument("--out", default=str(Path(__file__).parent))
    options = parser.parse_args(arguments)
    out = Path(options.out)
    if options.curves:
        folders = corner_folders(options.curves)
        common_mode(folders, out)
        test_mode(folders, out)
    if options.spectrum:
        spectrum(options.spectrum, out)
    if options.levels:
        levels(options.levels, out)


if __name__ == "__main__":
    main()
