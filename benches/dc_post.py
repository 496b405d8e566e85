import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tobera.density import dc_density_error, density_from_wrdata

SETTLE = 48
COUNT = 256
VIN = 0.3
VREF = 0.6


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    bits = run / "dc_bits.txt"

    # The wave holds SETTLE + COUNT clocks at +VIN, then the same at -VIN.
    positive = density_from_wrdata(bits, vdd, SETTLE, COUNT)
    negative = density_from_wrdata(bits, vdd, 2 * SETTLE + COUNT, COUNT)
    error = dc_density_error(positive, negative, VIN, vdd / 2 + VREF / 2, vdd / 2 - VREF / 2)

    print(f"density_pos = {positive:.6f}")
    print(f"density_neg = {negative:.6f}")
    print(f"density_error = {error.worst:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
