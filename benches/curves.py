import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tobera import loop, model, spectrum, tester
from tobera.biquad import fit_lowpass, read_ac
from tobera.transfer import LEVELS, read_sweep, transfer
from tobera.trimsearch import BITS, TOP_CODE

BENCHES = Path(__file__).resolve().parent
POINTS = 17                         # input common modes from 0.3 V to VDD - 0.3 V
CLOCKS = 2**16
FULL_SCALE_SAMPLE = 0.3             # bits of +/-1 scaled to the spectrum's full scale
INPUT_DBFS = tuple(range(-12, 1))
NOISE_SEED = "common_mode"


def circuit(deck, header, netlist):
    """A bench deck's title and circuit, without its control block, behind the corner's models.

    The deck's own .param vdd would override the corner's, so it is dropped.
    """
    text = (BENCHES / deck).read_text()
    title, body = text.split("\n", 1)
    body = body[:body.index(".control")]
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".param vdd="))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def shares():
    return np.linspace(0.0, 1.0, POINTS)


# GM OVER INPUT COMMON MODE
def gm_over_common_mode(run, header, netlist, code, vdd):
    lines = [".control", "set num_threads=1", f"alterparam code = {code}"]
    for index, share in enumerate(shares()):
        lines += [f"alterparam cm = {0.3 + share * (vdd - 0.6):.6f}", "alterparam vd = 0", "reset",
                  "ac lin 1 10k 10k", "let gm = abs(real(i(voutn) - i(voutp)))/2",
                  f'echo "gm{index} = $&gm"']
    deck = circuit("gm_cm.sp", header, netlist) + "\n".join(lines + [".endc", ".end"]) + "\n"
    figures = tester.read_figures(tester.simulate(run, "gm_over_cm", deck), [f"gm{k}" for k in range(POINTS)])
    return np.array([figures[f"gm{k}"] for k in range(POINTS)])


# TRANSFER OVER INPUT COMMON MODE
def transfer_over_common_mode(run, header, netlist, code, vdd):
    lines = [".control", "set num_threads=1", f"alterparam code = {code}"]
    for index, share in enumerate(shares()):
        for state, select in (("plus", 1), ("minus", 0)):
            lines += [f"alterparam cm = {0.3 + share * (vdd - 0.6):.6f}", f"alterparam state = {select}", "reset",
                      "dc vdiff -0.6 0.6 0.01", "let current = i(voutp) - i(voutn)",
                      f"wrdata {run}/transfer_{index}_{state}.txt current v(refpsrc) v(refnsrc)"]
    deck = circuit("transfer.sp", header, netlist) + "\n".join(lines + [".endc", ".end"]) + "\n"
    tester.simulate(run, "transfer_over_cm", deck)
    results = [transfer(read_sweep(run / f"transfer_{k}_plus.txt"), read_sweep(run / f"transfer_{k}_minus.txt"))
               for k in range(POINTS)]
    return np.array([result.gain_pct for result in results]), np.array([result.hd3_dbc for result in results])


# TEST MODE
def response_analysis(output):
    return (f"ac dec 40 {tester.TARGET_HZ / 8:.9e} {tester.TARGET_HZ * 8:.9e}\n"
            f"let response = {tester.RESPONSE}\nwrdata {output} response\n")


def codes_analysis(run):
    lines = []
    for code in range(TOP_CODE + 1):
        lines += [f"alter @vtr{bit}[dc] = {tester.VDD if code >> bit & 1 else 0}" for bit in range(BITS)]
        lines += [f"ac dec 40 {tester.TARGET_HZ / 4:.9e} {tester.TARGET_HZ * 4:.9e}",
                  f"let response = {tester.RESPONSE}", f"wrdata {run}/code_{code}.txt response"]
    return "\n".join(lines)


# MODEL OVER INPUT COMMON MODE
def model_over_common_mode(run, header, netlist, code, vdd):
    """Gain, SNDR at -6 dBFS and the level of peak SNDR at each of the transfer's common modes."""
    frequency = loop.tone_bin(CLOCKS) * loop.CLOCK / CLOCKS
    rows = []
    for level, share in zip(LEVELS, (0.0, 0.5, 1.0)):
        blocks = model.block_runs(run, header, netlist, code, vdd, common_mode=level)
        common_mode = 0.3 + share * (vdd - 0.6)
        sndr = {}
        for dbfs in INPUT_DBFS:
            amplitude = 2 * FULL_SCALE_SAMPLE * 10**(dbfs / 20)
            record = model.simulate(run, f"model_{level}_{-dbfs}", blocks.parameters, CLOCKS, amplitude=amplitude,
                                    frequency=frequency, noise_seed=NOISE_SEED, common_mode=common_mode)
            sndr[dbfs] = spectrum.analyse(FULL_SCALE_SAMPLE * record.levels, tone_hz=frequency).sndr_db
        peak = max(sndr, key=sndr.get)
        rows.append([common_mode, blocks.gain_pct, sndr[-6], peak, sndr[peak]])
    return np.array(rows)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = tester.search(run, header, netlist).code
    common_modes = 0.3 + shares() * (vdd - 0.6)

    gm = gm_over_common_mode(run, header, netlist, code, vdd)
    gain, hd3 = transfer_over_common_mode(run, header, netlist, code, vdd)
    np.savetxt(run / "curves_common_mode.txt", np.column_stack([common_modes, 1e6 * gm, gain, hd3]),
               header="cm_v gm_us gain_pct hd3_dbc", fmt="%.6g")

    modelled = model_over_common_mode(run, header, netlist, code, vdd)
    np.savetxt(run / "curves_model.txt", modelled,
               header="cm_v gain_pct sndr_6dbfs_db peak_dbfs peak_sndr_db (model, noise from .noise)", fmt="%.6g")

    # Test-mode response at the corner, code held from the tester's conditions
    output = run / "response.txt"
    tester.simulate(run, "response", tester.test_mode_deck(header, netlist, "", code, response_analysis(output)))
    frequency, response = read_ac(output)
    fit = fit_lowpass(frequency, response, extra_delay=True)
    np.savetxt(run / "curves_response.txt",
               np.column_stack([frequency, 20 * np.log10(np.abs(response)), np.degrees(np.unwrap(np.angle(response)))]),
               header=f"frequency_hz magnitude_db phase_deg (fit fo {fit.fo:.1f} Hz, Q {fit.q:.4f})", fmt="%.6g")

    # fo over codes at the tester's temperature and supply
    tester.simulate(run, "codes", tester.test_mode_deck(header, netlist, tester.CONDITIONS, 0, codes_analysis(run)))
    fits = [fit_lowpass(*read_ac(run / f"code_{k}.txt"), extra_delay=True) for k in range(TOP_CODE + 1)]
    np.savetxt(run / "curves_codes.txt", np.array([[k, item.fo, item.q] for k, item in enumerate(fits)]),
               header="code fo_hz q", fmt="%.6g")

    print(f"code = {code}")
    print(f"gm_ratio = {gm.max() / gm.min():.4f}")
    print(f"gain_low_pct = {gain[0]:.3f}")
    print(f"gain_high_pct = {gain[-1]:.3f}")
    print(f"hd3_worst_dbc = {hd3.max():.2f}")
    for level, row in zip(LEVELS, modelled):
        print(f"model_gain_pct_{level} = {row[1]:.3f}")
        print(f"model_sndr_db_{level} = {row[2]:.2f}")
        print(f"model_peak_dbfs_{level} = {row[3]:.0f}")
        print(f"model_peak_sndr_db_{level} = {row[4]:.2f}")
    print(f"fo_khz = {fit.fo / 1e3:.3f}")
    print(f"q = {fit.q:.4f}")
    print(f"fo_code0_khz = {fits[0].fo / 1e3:.3f}")
    print(f"fo_code31_khz = {fits[-1].fo / 1e3:.3f}")
    print(f"trim_range = {fits[-1].fo / fits[0].fo:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
