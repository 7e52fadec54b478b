"""Start-up figures of the bias block from the startup deck's waveforms."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from radmote.measure import (bench_folder, bench_values, need, print_run_cost, read_columns,
                             rise_level, run_post, settle_time)


def main():
    folder = bench_folder()
    (ramp_end,) = need(bench_values(), "ramp_end_s")
    data = read_columns(folder / "startup.txt", 6)
    time, vdd, ok, iref, iout, isup = data.T
    settle = settle_time(time, iref, ramp_end)
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"iref_ua = {abs(iref[-1]) * 1e6:.4f}")
    print(f"bias_idd_ua = {(isup[-1] - iout[-1]) * 1e6:.3f}")
    print(f"bias_ok_vdd = {rise_level(vdd, ok):.3f}")

    print_run_cost()


if __name__ == "__main__":
    run_post(main)
