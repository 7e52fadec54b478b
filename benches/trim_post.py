"""Trim residues and trim time from the trim deck's measures."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from radmote.measure import (print_run_cost, bench_values, MeasureError, need, registered_trip, run_post,
                             trim_residues, walk_trip)

PERIOD_S = 1e-6
LIMIT_V = 3e-3


def main():
    values = bench_values()
    bias_s, done_s = need(values, "bias_95_s", "trim_done_s")
    reset, th_hi, th_lo, vref = need(values, "reset_v", "vth_hi", "vth_lo", "vref_v")
    cycles = (done_s - bias_s) / PERIOD_S
    if cycles <= 0:
        raise MeasureError("trim ended before the bias started")

    # A trip outside its slow stretch lies more than 3 mV off its threshold
    lo = walk_trip(values, ("lo_s", "trip_lo_v"), "slow_lo_s", ("ref_lo_s", "ref_lo_v"), "end_lo_s", PERIOD_S)
    hi = walk_trip(values, ("hi_s", "trip_hi_v"), "slow_hi_s", ("ref_hi_s", "ref_hi_v"), "end_hi_s", PERIOD_S)
    print(f"vth_hi_mv = {(th_hi - vref) * 1e3:.3f}")
    print(f"vth_lo_mv = {(vref - th_lo) * 1e3:.3f}")
    if lo is None or hi is None:
        print("within_3mv = 0")
    else:
        (level_lo, down), (level_hi, up) = lo, hi
        if down >= 0 or up <= 0:
            raise MeasureError(f"the walk went the wrong way: {down:.3g} and {up:.3g} V/s")
        trip_lo = registered_trip(level_lo, down, PERIOD_S)
        trip_hi = registered_trip(level_hi, up, PERIOD_S)
        residue_hi, residue_lo = trim_residues(reset, trip_hi, trip_lo, th_hi, th_lo, vref)
        print(f"residue_hi_mv = {residue_hi * 1e3:.3f}")
        print(f"residue_lo_mv = {residue_lo * 1e3:.3f}")
        print(f"within_3mv = {int(max(abs(residue_hi), abs(residue_lo)) <= LIMIT_V)}")
    print(f"cycles = {cycles:.1f}")

    print_run_cost()


if __name__ == "__main__":
    run_post(main)
