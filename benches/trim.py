import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tobera import tester
from tobera.biquad import fit_lowpass, read_ac
from tobera.readout import ac_extra_phase
from tobera.trimsearch import compression_fo_error_percent, compression_percent, fo_error_percent

FIT = """\
ac dec 40 {start:.9e} {stop:.9e}
let response = {response}
wrdata {output} response
"""

# Pair B of int1 on DAC1 in conversion, outputs held at VCM so that their currents
# read Gm. int2's pair B takes the same step, but its Gm enters k2 alone (Q and the
# noise shaping) and not fo, so only int1 is measured. With mismatch, this deck
# draws its own int1, not the one of the fitted test-mode deck.
COMPRESSION = """\
* pair B of int1 through DAC1 in conversion, outputs held at VCM
.include {header}
.include {netlist}
.include spice/int1.spice
.param code={code}

* BIAS AT THE HELD CODE
vdd VDD 0 {{vdd}}
vcm cmsrc 0 {{vdd/2}}
rcm cmsrc VCM 100
ccm VCM 0 20p
ibias IBIAS 0 5u
.include benches/trim_code.spice
xbias VDD 0 IBIAS VCM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTAIL VBG VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 bias

* DAC1
vrefp refpsrc 0 {{vdd/2}}
vrefn refnsrc 0 {{vdd/2}}
rrefp refpsrc VREFP 50
rrefn refnsrc VREFN 50
vsp SP 0 {{vdd}}
vspb SPB 0 0
vsn SN 0 0
vsnb SNB 0 {{vdd}}
vts TS 0 0
vtsb TSB 0 {{vdd}}
rv2p VCM V2P 1k
rv2n VCM V2N 1k
xdac VDD 0 SP SPB SN SNB TS TSB VREFP VREFN V2P V2N FBP FBN dac

* INT1
vinp inpsrc 0 {{vdd/2}}
vinn innsrc 0 {{vdd/2}}
rinp inpsrc INP 1k
rinn innsrc INN 1k
voutp OUTP 0 {{vdd/2}}
voutn OUTN 0 {{vdd/2}}
xint1 VDD 0 INP INN FBP FBN OUTP OUTN VCM VBG VTAIL VCN VCP T0 T1 T2 T3 T4 TB0 TB1 TB2 TB3 TB4 int1

.control
set num_threads=1
{analysis}
.endc
.end
"""

SMALL_SIGNAL = 0.01                 # V differential on pair B
DAC_STEP = 0.6                      # VREFP - VREFN
LEVELS = {"small": SMALL_SIGNAL, "step": DAC_STEP}
STATES = {"positive": (1, 0), "negative": (0, 1)}     # SP, SN


def compression_analysis(vdd):
    lines = []
    for level, swing in LEVELS.items():
        lines += [f"alter @vrefp[dc] = {vdd / 2 + swing / 2:.9e}",
                  f"alter @vrefn[dc] = {vdd / 2 - swing / 2:.9e}"]
        for state, (positive, negative) in STATES.items():
            lines += [f"alter @vsp[dc] = {vdd * positive}", f"alter @vspb[dc] = {vdd * (1 - positive)}",
                      f"alter @vsn[dc] = {vdd * negative}", f"alter @vsnb[dc] = {vdd * (1 - negative)}",
                      "op",
                      "let current = i(voutn)-i(voutp)",
                      f'echo "{level}_{state} = $&current"']
    return "\n".join(lines)


def fit(run, name, header, netlist, conditions, code):
    output = run / f"{name}_response.txt"
    analysis = FIT.format(start=tester.TARGET_HZ / 4, stop=tester.TARGET_HZ * 4, response=tester.RESPONSE,
                          output=output)
    tester.simulate(run, name, tester.test_mode_deck(header, netlist, conditions, code, analysis))
    frequency, response = read_ac(output)
    return fit_lowpass(frequency, response, extra_delay=True)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # SIGN-ONLY SEARCH AT THE TESTER'S TEMPERATURE AND SUPPLY
    # The part is trimmed once, so the corner's process is searched at 27 C and 1.8 V
    # and the code is then held at the corner's own temperature and supply.
    code = tester.search(run, header, netlist).code

    # BIQUAD FITS
    # The fit's delay term takes up the extra phase, so fo is sqrt(Gm1b Gm2a / C1 C2).
    corner = fit(run, "fit", header, netlist, "", code)
    if (temp, vdd) == (tester.TEMP, tester.VDD):
        at_tester = corner
    else:
        at_tester = fit(run, "fit_tester", header, netlist, tester.CONDITIONS, code)
    extra_phase = corner.extra_phase(corner.fo)

    # PAIR B COMPRESSION AT THE CORNER
    deck = COMPRESSION.format(header=header, netlist=netlist, code=code, analysis=compression_analysis(vdd))
    currents = tester.read_figures(tester.simulate(run, "compression", deck),
                                   [f"{level}_{state}" for level in LEVELS for state in STATES])
    compression = compression_percent(currents["small_positive"], currents["small_negative"],
                                      currents["step_positive"], currents["step_negative"],
                                      SMALL_SIGNAL, DAC_STEP)

    # CONFIRMING TRANSIENT AT THE CORNER
    confirmation = tester.confirm(run, header, netlist, code, vdd)
    readout = confirmation.readout

    # FO ERROR
    # The search's rounding error can fall on either side of the target, so the
    # compression term is added to its magnitude, for the fit and the readout alike.
    compression_error = abs(compression_fo_error_percent(compression, tester.TYPICAL_COMPRESSION_PCT))
    seen_phase = ac_extra_phase(confirmation.prediction.phase_deg, tester.APPLIED_HZ, corner.fo, corner.q,
                                tester.TARGET_HZ)
    fitted_error = abs(fo_error_percent(corner.fo, tester.TARGET_HZ)) + compression_error
    readout_error = abs(fo_error_percent(confirmation.fo, tester.TARGET_HZ)) + compression_error
    fo_error = max(fitted_error, readout_error)

    print(f"code = {code}")
    print(f"applied_khz = {tester.APPLIED_HZ / 1e3:.3f}")
    print(f"fo_khz = {corner.fo / 1e3:.3f}")
    print(f"q = {corner.q:.4f}")
    print(f"extra_phase_deg = {extra_phase:.4f}")
    print(f"ac_extra_phase_deg = {seen_phase:.4f}")
    print(f"extra_phase_spread_deg = {abs(seen_phase - tester.TYPICAL_EXTRA_PHASE_DEG):.4f}")
    print(f"fo_drift_pct = {abs(fo_error_percent(corner.fo, at_tester.fo)):.4f}")
    print(f"compression_pct = {compression:.4f}")
    print(f"fit_phase_deg = {tester.fitted_phase(corner):.4f}")
    print(f"ac_phase_deg = {confirmation.prediction.phase_deg:.4f}")
    print(f"v2_offset_mv = {1e3 * confirmation.prediction.offset_v:.4f}")
    print(f"readout_passes = {confirmation.passes}")
    print(f"readout_phase_deg = {readout.phase_deg:.4f}")
    print(f"readout_bound_deg = {readout.error_bound_deg:.4f}")
    print(f"readout_offset_deg = {readout.offset_deg:.4f}")
    print(f"transient_v2_phase_deg = {confirmation.v2_phase_deg:.4f}")
    print(f"readout_fo_khz = {confirmation.fo / 1e3:.3f}")
    print(f"fitted_error_pct = {fitted_error:.4f}")
    print(f"readout_error_pct = {readout_error:.4f}")
    print(f"fo_error_pct = {fo_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
