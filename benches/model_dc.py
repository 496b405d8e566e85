import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dc import COUNT, VIN, convert
from tobera import model, tester
from tobera.agreement import Window, agreement, worst

INPUTS = {"positive": VIN, "negative": -VIN}


def model_window(record, dac):
    """The model's counted window, from its record of COUNT + 1 clocks."""
    if len(record.bits) < COUNT + 1:
        raise ValueError(f"model record of {len(record.bits)} clocks, {COUNT + 1} needed")
    bits = [dac] + [int(bit) for bit in record.bits[:COUNT]]
    return Window(bits=bits, v1_start=float(record.v1[0]), v1_end=float(record.v1[COUNT]))


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # TRIM, TRANSISTORS AND BLOCKS
    # The block runs need only the code, so they run in the run folder beside the dc
    # bench's two runs, which have folders of their own; each ngspice on one thread.
    code = tester.search(run, header, netlist).code
    with ThreadPoolExecutor(max_workers=2) as pool:
        converting = pool.submit(convert, run, header, netlist, vdd, code, vdd / 2)
        measuring = pool.submit(model.block_parameters, run, header, netlist, code, vdd)
        conversion = converting.result()
        parameters = measuring.result()

    # MODEL FROM THE TRANSISTORS' STATE
    # Both runs start from the transistors' V1, V2 and DAC state at the edge before
    # each counted window. The transistors make no noise in a transient, so the
    # model runs without its noise source.
    scale1 = parameters.scale1
    results = {}
    for sign, vin in INPUTS.items():
        transistors = conversion.windows[sign]
        dac = int(transistors.bits[0])
        start = (transistors.v1_start, conversion.v2_start[sign], 1 if dac else -1)
        record = model.simulate(run, f"model_{sign}", parameters, COUNT + 1, dc=vin, start=start)
        results[sign] = (model_window(record, dac), transistors)

    print(f"code = {code}")
    print(f"scale1 = {scale1:.5f}")
    for sign, (modelled, transistors) in results.items():
        print(f"density_model_{sign} = {modelled.density:.6f}")
        print(f"density_transistors_{sign} = {transistors.density:.6f}")
        print(f"corrected_model_{sign} = {modelled.corrected_density(scale1):.6f}")
        print(f"corrected_transistors_{sign} = {transistors.corrected_density(scale1):.6f}")
    differences = [agreement(modelled, transistors, scale1) for modelled, transistors in results.values()]
    print(f"density_diff = {abs(worst(result.raw for result in differences)):.6f}")
    print(f"density_diff_corrected = {abs(worst(result.corrected for result in differences)):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
