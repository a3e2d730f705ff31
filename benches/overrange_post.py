"""Reads the overrange bench's codes.txt: each overrange sample must read at its rail.

Samples 12..25 carry +105, +105, -105, -105, +120, +120, -120, -120, +120 x3, -120 x3 % of full scale.
wrap_count counts codes on the wrong side of mid-scale (a bright pixel read dark); rail_miss_count
counts codes that are not exactly 1023 for a positive or 0 for a negative overrange.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError  # noqa: E402
from measure.wave import read_codes  # noqa: E402

PERIOD, LATENCY, FIRST = 200e-9, 6, 12
SIGNS = [+1, +1, -1, -1, +1, +1, -1, -1, +1, +1, +1, -1, -1, -1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    samples = range(FIRST, FIRST + len(SIGNS))
    try:
        codes = read_codes(folder / "codes.txt", [(n + LATENCY) * PERIOD + 120e-9 for n in samples], vdd)
    except MeasureError as error:
        print(f"Error: overrange_post: {error}")
        return 1
    wraps = sum((sign > 0) != (code >= 512) for sign, code in zip(SIGNS, codes))
    misses = sum(code != (1023 if sign > 0 else 0) for sign, code in zip(SIGNS, codes))
    print("codes: " + " ".join(map(str, codes)))
    print(f"wrap_count = {wraps}")
    print(f"rail_miss_count = {misses}")
    print(f"lowest_positive_code = {min(c for s, c in zip(SIGNS, codes) if s > 0)}")
    print(f"highest_negative_code = {max(c for s, c in zip(SIGNS, codes) if s < 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
