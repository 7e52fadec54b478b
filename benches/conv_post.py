"""Conversion error and power from the conv deck's measures."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from radmote.measure import (print_run_cost, bench_values, conversion_error_pct, decode_count, MeasureError,
                             need, packet_charges, ramp_capacitance, run_post)

ACQUISITION_S = 400e-6
RAMP_A, RAMP_S = 100e-12, 40e-6
TRIM_DEADLINE_US = 60.0


def main():
    values = bench_values()
    vdd, current, trim_done, supply, shift = need(values, "vdd_v", "iin_na", "trim_done_s", "supply_a", "tshift_s")
    current *= 1e-9
    # A longer supply ramp moves every event after it by tshift
    if (trim_done - shift) * 1e6 > TRIM_DEADLINE_US:
        raise MeasureError(f"trim ended {(trim_done - shift) * 1e6:.1f} us after the 10 us ramp's schedule,"
                           " after the settling cycles began")
    need(values, "valid_s")
    count = decode_count(need(values, *(f"bit{n}" for n in range(19, -1, -1))), vdd)
    cint = ramp_capacitance(RAMP_A, RAMP_S, *need(values, "ramp0", "ramp1"))
    q_plus, q_minus = packet_charges(need(values, *(f"r{n}" for n in range(7))), cint)
    error, expected = conversion_error_pct(count, current, ACQUISITION_S, q_plus, q_minus)
    print(f"trim_done_us = {trim_done * 1e6:.2f}")
    print(f"count = {count}")
    print(f"expected_count = {expected:.3f}")
    print(f"cint_pf = {cint * 1e12:.4f}")
    print(f"q_plus_fc = {q_plus * 1e15:.4f}")
    print(f"q_minus_fc = {q_minus * 1e15:.4f}")
    print(f"error_pct = {error:.3f}")
    print(f"power_uw = {abs(supply) * vdd * 1e6:.2f}")

    print_run_cost()


if __name__ == "__main__":
    run_post(main)
