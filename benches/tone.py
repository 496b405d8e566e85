import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tobera import model, spectrum, tester
from tobera.density import clock_instants, sample
from tobera.wrdata import read_transient

DECK = Path(__file__).with_name("tone.sp")
SETTLE = 256                        # clocks before the counted record
COUNT = 4096
TONE_BIN = 5                        # 7.8125 kHz, so HD3 falls in band at 23.4 kHz
AMPLITUDE = 0.3                     # V peak differential, -6 dBFS
FULL_SCALE_SAMPLE = 0.3


def bit_record(path, vdd, start, count):
    """BIT at the count sampling edges from edge start, as +/-1."""
    time, (clock, bit) = read_transient(path, vectors=2)
    instants = clock_instants(time, clock, vdd)
    if len(instants) < start + count:
        raise ValueError(f"{len(instants)} clocks in the waveform, {start + count} needed")
    levels = sample(time, bit, instants[start:start + count]) > vdd / 2
    return 2.0 * levels - 1.0


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    frequency = TONE_BIN * spectrum.CLOCK_HZ / COUNT

    # TRIM AT THE TESTER'S TEMPERATURE AND SUPPLY
    code = tester.search(run, header, netlist).code

    # TRANSISTORS
    (run / "tone_settings.spice").write_text(
        f".param code={code}\n.param cm={vdd / 2}\n.param settle={SETTLE} count={COUNT}\n"
        f".param amplitude={AMPLITUDE} frequency={frequency}\n")
    deck = DECK.read_text()
    for name, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist), ("$SIGNOFF_DIR", str(run))):
        deck = deck.replace(name, value)
    tester.simulate(run, "tone", deck)
    levels = bit_record(run / "tone_bits.txt", vdd, SETTLE, COUNT)
    transistors = spectrum.analyse(FULL_SCALE_SAMPLE * levels, tone_hz=frequency)

    # MODEL AT THE SAME CODE, NOISE OFF
    # The transistors make no noise in a transient, so the model runs without its source.
    parameters = model.block_parameters(run, header, netlist, code, vdd)
    record = model.simulate(run, "tone_model", parameters, COUNT, amplitude=AMPLITUDE, frequency=frequency)
    modelled = spectrum.analyse(FULL_SCALE_SAMPLE * record.levels, tone_hz=frequency)

    print(f"code = {code}")
    print(f"tone_hz = {frequency:.4f}")
    print(f"signal_dbfs = {transistors.signal_dbfs:.3f}")
    print(f"sqndr_db = {transistors.sndr_db:.3f}")
    print(f"hd3_dbc = {transistors.hd3_dbc:.2f}")
    print(f"model_signal_dbfs = {modelled.signal_dbfs:.3f}")
    print(f"model_sqndr_db = {modelled.sndr_db:.3f}")
    print(f"model_hd3_dbc = {modelled.hd3_dbc:.2f}")
    print(f"hd3_difference_db = {abs(transistors.hd3_dbc - modelled.hd3_dbc):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
