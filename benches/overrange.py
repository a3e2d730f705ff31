"""Overrange bench: inputs beyond full scale read at the rails, never wrapped."""

import sys

import adc_bench as adc
from measure import MeasureError
from measure.wave import read_codes

FULL_SCALE = 0.6   # differential peak, V
# +105 %, -105 %, +120 %, -120 % two conversions each, then +120 % for three and a step to -120 %
PATTERN = [1.05, 1.05, -1.05, -1.05, 1.2, 1.2, -1.2, -1.2, 1.2, 1.2, 1.2, -1.2, -1.2, -1.2]


def deck():
    """The whole ADC converting the pattern after WARMUP conversions of its first level; levels
    change 80 ns before each CLK rise, while stage 1 is not sampling."""
    levels = [scale * FULL_SCALE for scale in [PATTERN[0]] * adc.WARMUP + PATTERN]
    sources = adc.input_sources(levels, 80e-9) + ["vten test_en 0 0", "vtsel test_sel 0 0"]
    lines = adc.adc_deck("overrange: +/-105 % and +/-120 % of full scale", sources, len(levels), adc.CODE_VECTORS)
    lines += [".control", "run", f"linearize {adc.CODE_VECTORS}", f"wrdata codes.txt {adc.CODE_VECTORS}",
              "rusage time traniter tranpoints accept rejected", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    try:
        adc.logic_image()
        adc.run_all({"overrange": deck()})
        times = adc.code_times(adc.WARMUP, len(PATTERN))
        codes = read_codes(adc.read_at("overrange", "codes.txt"), times, adc.corner_vdd())
    except MeasureError as error:
        print(f"Error: overrange: {error}")
        return 1
    signs = [1 if scale > 0 else -1 for scale in PATTERN]
    wraps = sum((sign > 0) != (code >= 512) for sign, code in zip(signs, codes))
    misses = sum(code != (1023 if sign > 0 else 0) for sign, code in zip(signs, codes))
    print("codes: " + " ".join(map(str, codes)))
    print(f"wrap_count = {wraps}")
    print(f"rail_miss_count = {misses}")
    print(f"lowest_positive_code = {min(c for s, c in zip(signs, codes) if s > 0)}")
    print(f"highest_negative_code = {max(c for s, c in zip(signs, codes) if s < 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
