from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# KNOWN SPECTRA
# Output-referred densities with a gain of 4 from input to output: one MOS leaf
# white at WHITE, one MOS leaf 1/f with FLICKER at 1 Hz (both referred to the
# input), and one poly resistor white at RESISTOR, beside the totals that ngspice
# also writes.
GAIN = 4.0
WHITE = 200e-9                      # V/sqrt(Hz) at the input
FLICKER = 20e-6                     # V/sqrt(Hz) at 1 Hz at the input
RESISTOR = 100e-9
FREQUENCY = np.logspace(np.log10(97.65625), np.log10(30e3), 51)


def spectra(resistor=RESISTOR, white=WHITE):
    white = np.full_like(FREQUENCY, white)
    flicker = FLICKER / np.sqrt(FREQUENCY)
    resistor = np.full_like(FREQUENCY, resistor)
    inoise = np.sqrt(white**2 + flicker**2 + resistor**2)
    vectors = {
        "frequency": FREQUENCY,
        "inoise_spectrum": inoise,
        "onoise_spectrum": GAIN * inoise,
        "onoise.m.xint1.xopen.xunit1.xmln1.msky130_fd_pr__nfet_01v8_lvt": GAIN * np.sqrt(white**2 + flicker**2),
        "onoise.m.xint1.xopen.xunit1.xmln1.msky130_fd_pr__nfet_01v8_lvt.id": GAIN * white,
        "onoise.m.xint1.xopen.xunit1.xmln1.msky130_fd_pr__nfet_01v8_lvt.1overf": GAIN * flicker,
        "onoise_r.xint2.xopen.xunit1.xrab.rbody": GAIN * resistor,
        "onoise_r.xint2.xopen.xunit1.xrab.rbody_thermal": GAIN * resistor,
        "onoise_r.xint2.xopen.xunit1.xrab.rbody_1overf": 0 * resistor,
    }
    return vectors


def write_raw(path, vectors, points=None):
    names = list(vectors)
    count = len(FREQUENCY) if points is None else points
    lines = ["Title: * noise case", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(FREQUENCY)):
        lines.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    write_raw(HERE / "noise_known.txt", spectra())
    write_raw(HERE / "noise_silent_resistor.txt", spectra(resistor=0.0))
    write_raw(HERE / "noise_loud.txt", spectra(white=2 * WHITE))
    write_raw(HERE / "noise_short.txt", spectra(), points=len(FREQUENCY) + 1)
    text = (HERE / "noise_known.txt").read_text().splitlines()
    text[20] = text[20].replace("e-", "x-", 1)
    (HERE / "noise_garbled.txt").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
