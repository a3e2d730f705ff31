"""Reads the sine bench's codes.txt and prints fit_err_lsb and enob_bits.

codes.txt holds time and the logic outputs D9..D0 and VALID on a 10 ns grid. The code of sample n
is read 120 ns after the clock rise that ends conversion n + latency, when D has long settled.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, fit_sine  # noqa: E402
from measure.wave import read_codes  # noqa: E402

PERIOD, FIRST, COUNT, CYCLES, LATENCY = 200e-9, 12, 64, 13, 6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    times = [(n + LATENCY) * PERIOD + 120e-9 for n in range(FIRST, FIRST + COUNT)]
    try:
        codes = read_codes(folder / "codes.txt", times, vdd)
        fit = fit_sine(codes, CYCLES)
    except MeasureError as error:
        print(f"Error: sine_post: {error}")
        return 1
    (folder / "codes_record.txt").write_text("\n".join(map(str, codes)) + "\n")
    print(f"fit_err_lsb = {fit.max_error:.4f}")
    print(f"enob_bits = {fit.enob:.4f}")
    print(f"sinad_db = {fit.sinad_db:.3f}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
