"""Phase margin in integration and reset from the loop deck's Tian probe data."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from radmote.measure import (bench_folder, bench_values, need, phase_margin, print_run_cost,
                             read_loop_gain, run_post, tail_margin)

def main():
    folder = bench_folder()
    vdd, tail, vdsat = need(bench_values(), "vdd_v", "tail_v", "tail_vdsat_v")
    print(f"tail_margin_mv = {tail_margin(vdd, tail, vdsat) * 1e3:.1f}")
    for mode in ("integration", "reset"):
        frequency, gain = read_loop_gain(folder / f"loop_mode{int(mode == 'reset')}.txt")
        margin, crossover = phase_margin(frequency, gain)
        print(f"crossover_{mode}_mhz = {crossover / 1e6:.3f}")
        print(f"pm_deg = {margin:.2f}")

    print_run_cost()


if __name__ == "__main__":
    run_post(main)
