"""Conversion error, power and model agreement of the channel, with Q and Cint from the packet deck at the same corner."""

import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES.parent), str(BENCHES)]

import packet_post  # noqa: E402
from radmote import model, spice  # noqa: E402
from radmote.measure import (MeasureError, conversion_error_pct, decode_count, need, run_post,  # noqa: E402
                             settling_constant, trim_residues, trimmed_trip)

ACQUISITION_S = 400e-6
CYCLES = 400
PERIOD_S = 1e-6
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


def trips(values):
    """Residues of both trimmed trip points and the preamps' settling time constant.

    The search keeps a bit only while the comparator still sees the reset level above
    its trip, so each trip ends up to one LSB below that level. Taken from the reset
    level, the low trip then lies up to an LSB beyond th_lo and the high one up to an
    LSB short of th_hi.
    """
    reset, th_hi, th_lo, vref, vdd, switched, settling = need(
        values, "reset_v", "th_hi_v", "th_lo_v", "vref_v", "vdd_v", "sel_off_s", "settling_s")
    trip = {}
    delays = []
    for side, threshold in (("hi", th_hi), ("lo", th_lo)):
        tests = need(values, *(f"{side}_bit{bit}" for bit in range(4, -1, -1)))
        code = decode_count(need(values, *(f"t{side[0]}{bit}_v" for bit in range(4, -1, -1))), vdd, signed=False)
        settling_level, settled = need(values, f"{side}_settling", f"{side}_settled")
        trip[side], _ = trimmed_trip(tests, settled, code, threshold - vref)
        delays.append(settling_constant(tests[-1], settling_level, settled, settling - switched))
    residue_hi, residue_lo = trim_residues(reset, reset + trip["hi"], reset + trip["lo"], th_hi, th_lo, vref)
    return residue_hi, residue_lo, sum(delays) / len(delays)


def prediction(environment, charges, values):
    """The model's count over the same cycles, from the channel's own output at the first counted edge.

    The trim sets both trip points about the integrator's reset level, so the model's
    output is taken against that level, with the window's own thresholds and the
    residues and preamp settling of the same run.
    """
    reset, start, th_hi, th_lo, vref, current = need(
        values, "reset_v", "start_v", "th_hi_v", "th_lo_v", "vref_v", "iin_na")
    residue_hi, residue_lo, delay = trips(values)
    q_plus, q_minus, q2_plus, q2_minus, cint = need(
        charges, "q_plus_fc", "q_minus_fc", "q2_plus_fc", "q2_minus_fc", "cint_pf")
    try:
        params = model.ChannelParameters(
            period=PERIOD_S,
            cint=cint * 1e-12,
            q_plus=q_plus * 1e-15,
            q_minus=q_minus * 1e-15,
            q2_plus=q2_plus * 1e-15,
            q2_minus=q2_minus * 1e-15,
            c_top=need(charges, "c_top_ff")[0] * 1e-15,
            vth_hi=th_hi - vref,
            vth_lo=vref - th_lo,
            residue_hi=residue_hi,
            residue_lo=residue_lo,
            delay=delay,
            temperature=environment.number("temp") + 273.15,
        )
    except model.ModelError as error:
        raise MeasureError(str(error)) from error
    count = model.predict_count(params, current * 1e-9, start - reset, CYCLES)
    return count, params, start - reset


def agreement(environment, charges, values, count):
    """The model's count beside the transistors' count, and what the model started from."""
    predicted, params, start = prediction(environment, charges, values)
    return {
        "model_count": predicted,
        "count_diff": abs(predicted - count),
        "start_mv": start * 1e3,
        "vth_hi_mv": params.vth_hi * 1e3,
        "vth_lo_mv": params.vth_lo * 1e3,
        "residue_hi_mv": params.residue_hi * 1e3,
        "residue_lo_mv": params.residue_lo * 1e3,
        "delay_ns": params.delay * 1e9,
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
    figures.update(agreement(environment, charges, values, figures["count"]))

    for name, value in {**charges, **figures}.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"packet_iterations = {packet_iterations}")
    print(f"channel_iterations = {channel_iterations}")
    print(f"iterations = {packet_iterations + channel_iterations}")


if __name__ == "__main__":
    run_post(main)
