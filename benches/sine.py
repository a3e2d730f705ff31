"""Sine bench: the whole ADC converting a 64-sample coherent sine."""

import sys

import numpy as np

import adc_bench as adc
from measure import MeasureError, fit_sine, supply_power_mw
from measure.wave import read_codes

COUNT, CYCLES = 64, 13
AMPLITUDE = 0.6 * 10 ** (-1 / 20) / 2       # -1 dBFS, per side
FIRST = 12                                   # record sample j is taken in clock period FIRST + j


def deck(name, first, count):
    """One segment: the same sine, shifted so that its conversion WARMUP is record sample first.
    Its warm-up converts the samples that precede the segment in the record."""
    shift = (FIRST + first - adc.WARMUP) * CYCLES / COUNT     # input cycles before this run starts
    phase = (360 * shift) % 360
    frequency = CYCLES / COUNT / adc.PERIOD
    sources = [f"vinp vinp_src 0 sin({{vcm}} {AMPLITUDE:.6e} {frequency:.6e} 0 0 {phase:.4f})",
               f"vinn vinn_src 0 sin({{vcm}} {-AMPLITUDE:.6e} {frequency:.6e} 0 0 {phase:.4f})",
               "vten test_en 0 0", "vtsel test_sel 0 0"]
    lines = adc.adc_deck(f"sine: record samples {first} to {first + count - 1}", sources,
                         adc.WARMUP + count, f"{adc.CODE_VECTORS} i(vdd)")
    lines += [".control", "run", "wrdata supply.txt i(vdd)", f"linearize {adc.CODE_VECTORS}",
              f"wrdata codes.txt {adc.CODE_VECTORS}", "rusage time traniter tranpoints accept rejected",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def segment_power(name, count):
    """Supply power over the segment's counted conversions, in mW, and its duration."""
    data = np.loadtxt(adc.read_at(name, "supply.txt"), ndmin=2)
    start = adc.WARMUP * adc.PERIOD
    power = supply_power_mw(data[:, 0], -data[:, 1], adc.corner_vdd(), start, count, adc.PERIOD)
    return power, count


def main():
    try:
        adc.logic_image()
        bounds = [(part[0], len(part)) for _, part in adc.split(list(range(COUNT)))]
        decks = {f"segment{index}": deck(f"segment{index}", first, count)
                 for index, (first, count) in enumerate(bounds)}
        adc.run_all(decks)
        codes, energy = [], 0.0
        for index, (first, count) in enumerate(bounds):
            name = f"segment{index}"
            times = adc.code_times(adc.WARMUP, count)
            codes += read_codes(adc.read_at(name, "codes.txt"), times, adc.corner_vdd())
            power, periods = segment_power(name, count)
            energy += power * periods
        fit = fit_sine(codes, CYCLES)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
