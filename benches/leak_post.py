"""Leakage into the integrating node from the leak deck's measures."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from radmote.measure import (print_run_cost, bench_values, drift_current, MeasureError, need, readback_error_pct,
                             run_post, sample_figures, spread, step_capacitance)

STEP_A, STEP_S, DRIFT_S = 100e-12, 7e-6, 18e-6
TRIM_DEADLINE_US = 56.0
READBACK_PCT = 10.0


def main():
    values = bench_values()
    done, p, n = need(values, "trim_done_s", "packets", "packets_n")
    if done * 1e6 > TRIM_DEADLINE_US:
        raise MeasureError(f"trim ended at {done * 1e6:.1f} us, after the settling time before the drift window")
    if p > 1e-9 or n > 1e-9:
        raise MeasureError("a packet fired during the drift or the Cint step")
    drift, ramp, test = need(values, "drift_v", "ramp_v", "itest_fa")
    cint = step_capacitance(STEP_A, STEP_S, ramp, drift, DRIFT_S)
    current = drift_current(drift, DRIFT_S, cint)
    print(f"cint_pf = {cint * 1e12:.4f}")
    print(f"drift_uv = {drift * 1e6:.5g}")
    print(f"i_signed_pa = {current * 1e12:.4g}")
    print(f"i_pa = {abs(current) * 1e12:.4g}")

    # Read-back of a known test current, outside CI
    error = None
    if test != 0:
        error = readback_error_pct(current, test * 1e-15)
        print(f"readback_pct = {error:.2f}")

    print_run_cost()
    if error is not None and error > READBACK_PCT:
        raise MeasureError(f"a test current of {test:g} fA read back {error:.1f} % off")


def mismatch(folder):
    """Leakage over the mismatch samples of a signoff sim run, read from each sample's post log."""
    currents = []
    for sample, (current,) in sample_figures(folder, "leak", ("i_signed_pa",)):
        currents.append(current)
        print(f"{sample}: i_signed_pa = {current:.4g}")
    mean, sigma, low, high = spread(currents)
    print(f"i_mean_pa = {mean:.4g}")
    print(f"i_sigma_pa = {sigma:.4g}")
    print(f"i_worst_pa = {max(abs(low), abs(high)):.4g}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--mismatch"] and len(sys.argv) == 3:
        run_post(lambda: mismatch(sys.argv[2]))
    else:
        run_post(main)
