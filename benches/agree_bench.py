"""Model count against the transistor count over the same 400 cycles of the conv deck at 1 nA."""

import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES.parent), str(BENCHES)]

import conv_bench  # noqa: E402
from radmote import model, spice  # noqa: E402
from radmote.measure import need, run_post  # noqa: E402

CURRENT = "1n"
CYCLES = 400


def prediction(environment, charges, values):
    """The model's count from the channel's own output at the first counted edge.

    The trim sets both trip points about the integrator's reset level, so the model's
    output is taken against that level and its thresholds are the window's own.
    """
    reset, start, th_hi, th_lo, vref, current = need(
        values, "reset_v", "start_v", "th_hi_v", "th_lo_v", "vref_v", "iin_na")
    q2_plus, q2_minus = need(charges, "q2_plus_fc", "q2_minus_fc")
    params = model.ChannelParameters(
        period=1e-6,
        cint=need(charges, "cint_pf")[0] * 1e-12,
        q_plus=need(charges, "q_plus_fc")[0] * 1e-15,
        q_minus=need(charges, "q_minus_fc")[0] * 1e-15,
        q2_plus=q2_plus * 1e-15,
        q2_minus=q2_minus * 1e-15,
        c_top=0.5 * (q2_plus + q2_minus) * 1e-15 / vref,
        vth_hi=th_hi - vref,
        vth_lo=vref - th_lo,
        temperature=environment.number("temp") + 273.15,
    )
    count = model.predict_count(params, current * 1e-9, start - reset, CYCLES)
    return count, params, start - reset


def main():
    environment = spice.Environment()
    charges, packet_iterations = conv_bench.packet(environment)
    values, channel_iterations = conv_bench.channel(environment, CURRENT)
    figures = conv_bench.conversion(values, charges)
    predicted, params, start = prediction(environment, charges, values)

    print(f"count = {figures['count']}")
    print(f"model_count = {predicted}")
    print(f"count_diff = {abs(predicted - figures['count'])}")
    print(f"error_pct = {figures['error_pct']:.4f}")
    print(f"start_mv = {start * 1e3:.3f}")
    print(f"cint_pf = {params.cint * 1e12:.4f}")
    print(f"q_plus_fc = {params.q_plus * 1e15:.4f}")
    print(f"q_minus_fc = {params.q_minus * 1e15:.4f}")
    print(f"vth_hi_mv = {params.vth_hi * 1e3:.3f}")
    print(f"vth_lo_mv = {params.vth_lo * 1e3:.3f}")
    print(f"packet_iterations = {packet_iterations}")
    print(f"channel_iterations = {channel_iterations}")
    print(f"iterations = {packet_iterations + channel_iterations}")


if __name__ == "__main__":
    run_post(main)
