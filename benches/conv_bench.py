"""Conversion error and power of the channel, with Q and Cint from the packet deck at the same corner."""

import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES.parent), str(BENCHES)]

import packet_post  # noqa: E402
from radmote import spice  # noqa: E402
from radmote.measure import MeasureError, conversion_error_pct, decode_count, need, run_post  # noqa: E402

ACQUISITION_S = 400e-6
TRIM_DEADLINE_US = 60.0


def packet(environment):
    """Q+, Q-, Q2+, Q2-, Cint and the other packet figures, and the deck's iterations."""
    values, iterations = spice.run("packet", (BENCHES / "packet.sp").read_text(), environment)
    return packet_post.figures(values), iterations


def channel(environment, current):
    """The whole channel at the given input (a SPICE number); a longer supply ramp if set."""
    params = {"iin": current}
    if environment.environ.get("SIGNOFF_TRAMP"):
        params["tramp"] = environment.environ["SIGNOFF_TRAMP"]
    return spice.run("conv", (BENCHES / "conv.sp").read_text(), environment, params, minutes=600)


def conversion(values, charges):
    """Count, expected count, error and power from the channel deck and the packet figures."""
    vdd, current, trim_done, supply, shift = need(values, "vdd_v", "iin_na", "trim_done_s", "supply_a", "tshift_s")
    current *= 1e-9

    # A longer supply ramp moves every event after it by tshift
    if (trim_done - shift) * 1e6 > TRIM_DEADLINE_US:
        raise MeasureError(f"trim ended {(trim_done - shift) * 1e6:.1f} us after the 10 us ramp's schedule,"
                           " after the settling cycles began")
    need(values, "valid_s")
    count = decode_count(need(values, *(f"bit{n}" for n in range(19, -1, -1))), vdd)
    q_plus, q_minus = need(charges, "q_plus_fc", "q_minus_fc")
    error, expected = conversion_error_pct(count, current, ACQUISITION_S, q_plus * 1e-15, q_minus * 1e-15)
    return {
        "iin_na": current * 1e9,
        "trim_done_us": trim_done * 1e6,
        "count": count,
        "expected_count": expected,
        "error_pct": error,
        "power_uw": abs(supply) * vdd * 1e6,
    }


def main():
    environment = spice.Environment()
    current = environment.environ.get("SIGNOFF_IIN")
    if not current:
        raise MeasureError("SIGNOFF_IIN is not set")
    spice.spice_number(current)

    charges, packet_iterations = packet(environment)
    values, channel_iterations = channel(environment, current)
    figures = conversion(values, charges)

    for name, value in {**charges, **figures}.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"packet_iterations = {packet_iterations}")
    print(f"channel_iterations = {channel_iterations}")
    print(f"iterations = {packet_iterations + channel_iterations}")


if __name__ == "__main__":
    run_post(main)
