"""Sine testbench: the whole ADC converting a 64-sample coherent sine, then overrange levels"""

import math
import sys

import numpy as np

import adc_bench as adc
from measure import MeasureError, fit_sine, supply_power_mw
from measure.wave import read_codes

COUNT, CYCLES = 64, 13
AMPLITUDE = 0.6 * 10 ** (-1 / 20) / 2       # -1 dBFS, per side
FIRST = 12                                   # record sample j is taken in clock period FIRST + j
FULL_SCALE = 0.6                             # differential peak, V

# Overrange levels in groups that stay together: +/-105 % and +/-120 % of full scale two
# conversions each, then +120 % for three and a step to -120 %. The groups are shared out over
# the sine's runs and converted after each run's last sine sample, so they take no warm-up of
# their own and fill the pipeline's latency.
OVERRANGE = [[1.05, 1.05], [-1.05, -1.05], [1.2, 1.2], [-1.2, -1.2], [1.2, 1.2, 1.2, -1.2, -1.2, -1.2]]
LEAD = 80e-9      # an overrange level changes this long before a CLK rise, while stage 1 holds


def share(groups, runs):
    """The groups dealt out in order to `runs` runs: each goes to the run in whose equal share of
    the levels its middle falls."""
    total, parts, start = sum(map(len, groups)), [[] for _ in range(runs)], 0
    for group in groups:
        parts[min(runs - 1, int((start + len(group) / 2) * runs / total))] += group
        start += len(group)
    return parts


def runs():
    """The record's (first sample, count) of each run and the overrange levels it converts after
    them, in as few runs as keep each within the corner's run length."""
    total = COUNT + sum(map(len, OVERRANGE))
    for number in range(-(-total // adc.run_count()), COUNT + 1):
        bounds = [(part[0], len(part)) for _, part in adc.split(list(range(COUNT)), number)]
        overrange = share(OVERRANGE, len(bounds))
        if all(length + len(levels) <= adc.run_count() for (_, length), levels in zip(bounds, overrange)):
            return bounds, overrange
    raise MeasureError(f"no cut of the record fits runs of {adc.run_count()} conversions")


def sources(first, count, overrange):
    """VINP and VINN: the sine, shifted so that conversion WARMUP is record sample `first`, held at
    its level once sample first + count - 1 is taken, then stepped through the overrange levels.
    The hold is a second sine source in series that starts at that time and cancels the first;
    a PWL source adds the overrange levels on top."""
    shift = (FIRST + first - adc.WARMUP) * CYCLES / COUNT     # input cycles before this run starts
    phase = (360 * shift) % 360
    frequency = CYCLES / COUNT / adc.PERIOD
    stop = (adc.WARMUP + count) * adc.PERIOD - LEAD
    stop_phase = (phase + 360 * frequency * stop) % 360
    held = AMPLITUDE * math.sin(math.radians(stop_phase))     # per side, above VCM on VINP
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        points, level = [(0.0, 0.0)], 0.0
        for k, scale in enumerate(overrange):
            edge, next_level = stop + k * adc.PERIOD, sign * (scale * FULL_SCALE / 2 - held)
            points += [(edge, level), (edge + 1e-9, next_level)]
            level = next_level
        lines += [f"vsin{side} vin{side}_sin 0 sin({{vcm}} {sign * AMPLITUDE:.6e} {frequency:.6e} 0 0 {phase:.4f})",
                  f"vhold{side} vin{side}_held vin{side}_sin sin({sign * held:.6e} {-sign * AMPLITUDE:.6e} {frequency:.6e}"
                  f" {stop:.6e} 0 {stop_phase:.4f})",
                  f"vover{side} vin{side}_src vin{side}_held pwl({adc.pwl(points)})"]
    return lines


def deck(first, count, overrange):
    """One run: WARMUP conversions of the samples that precede `first` in the record, `count`
    record samples, then the overrange levels."""
    controls = ["vten test_en 0 0", "vtsel test_sel 0 0"]
    lines = adc.adc_deck(f"sine: record samples {first} to {first + count - 1}, then {len(overrange)} overrange levels",
                         sources(first, count, overrange) + controls, adc.WARMUP + count + len(overrange),
                         f"{adc.CODE_VECTORS} i(vdd)")
    lines += [".control", "run"] + adc.clock_edge_measures() + [
              "wrdata supply.txt i(vdd)", f"linearize {adc.CODE_VECTORS}",
              f"wrdata codes.txt {adc.CODE_VECTORS}", "rusage time traniter tranpoints accept rejected",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def segment_power(name, count):
    """Supply power over the run's counted sine conversions, in mW."""
    data = np.loadtxt(adc.read_at(name, "supply.txt"), ndmin=2)
    start = adc.WARMUP * adc.PERIOD
    return supply_power_mw(data[:, 0], -data[:, 1], adc.corner_vdd(), start, count, adc.PERIOD)


def overrange_figures(scales, codes):
    """Codes of the overrange levels: wraps to the wrong side of mid-scale and misses of the rail."""
    signs = [1 if scale > 0 else -1 for scale in scales]
    print("overrange levels: " + " ".join(f"{scale:+.2f}" for scale in scales))
    print("overrange codes: " + " ".join(map(str, codes)))
    return {"wrap_count": sum((sign > 0) != (code >= 512) for sign, code in zip(signs, codes)),
            "rail_miss_count": sum(code != (1023 if sign > 0 else 0) for sign, code in zip(signs, codes)),
            "lowest_positive_code": min(c for s, c in zip(signs, codes) if s > 0),
            "highest_negative_code": max(c for s, c in zip(signs, codes) if s < 0)}


def main():
    try:
        adc.logic_image()
        bounds, overrange = runs()
        decks = {f"segment{index}": (deck(first, count, overrange[index]), adc.WARMUP + count + len(overrange[index]))
                 for index, (first, count) in enumerate(bounds)}
        logs = adc.run_all(decks)
        clock = adc.clock_edges(logs.values())

        # read each run's sine codes and power, then its overrange codes
        codes, energy, scales, over_codes = [], 0.0, [], []
        for index, (first, count) in enumerate(bounds):
            name = f"segment{index}"
            levels = overrange[index]
            times = adc.code_times(adc.WARMUP, count + len(levels))
            read = read_codes(adc.read_at(name, "codes.txt"), times, adc.corner_vdd())
            codes += read[:count]
            scales += levels
            over_codes += read[count:]
            energy += segment_power(name, count) * count
        fit = fit_sine(codes, CYCLES)
        over = overrange_figures(scales, over_codes)
    except MeasureError as error:
        print(f"Error: sine: {error}")
        return 1
    (adc.folder() / "codes_record.txt").write_text("\n".join(map(str, codes)) + "\n")
    print("codes: " + " ".join(map(str, codes)))
    print(f"fit_err_lsb = {fit.max_error:.4f}")
    print(f"enob_bits = {fit.enob:.4f}")
    print(f"sinad_db = {fit.sinad_db:.3f}")
    print(f"power_mw = {energy / COUNT:.4f}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    for key, value in over.items():
        print(f"{key} = {value}")
    for key, value in clock.items():
        print(f"{key} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
