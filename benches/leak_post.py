"""Leakage into the integrating node from the leak deck's measures."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from radmote.measure import print_run_cost, bench_values, leakage, MeasureError, need, ramp_capacitance, run_post

STEP_A, STEP_S, DRIFT_S = 100e-12, 40e-6, 100e-6
TRIM_DEADLINE_US = 60.0


def main():
    values = bench_values()
    done, p, n = need(values, "trim_done_s", "packets", "packets_n")
    if done * 1e6 > TRIM_DEADLINE_US:
        raise MeasureError(f"trim ended at {done * 1e6:.1f} us, after the settling time before the drift window")
    if p > 1e-9 or n > 1e-9:
        raise MeasureError("a packet fired during the drift or the Cint step")
    cint = ramp_capacitance(STEP_A, STEP_S, *need(values, "step0", "step1"))
    current = leakage(*need(values, "leak0", "leak1"), DRIFT_S, cint)
    print(f"cint_pf = {cint * 1e12:.4f}")
    print(f"i_signed_pa = {current * 1e12:.4g}")
    print(f"i_pa = {abs(current) * 1e12:.4g}")

    print_run_cost()


if __name__ == "__main__":
    run_post(main)
