"""Noise, floor and dynamic range of the channel from the model, with its parameters from block decks at the corner."""

import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES.parent), str(BENCHES)]

import conv_bench  # noqa: E402
from radmote import model, spice  # noqa: E402
from radmote.measure import drift_current, input_noise, need, run_post  # noqa: E402

ACQUISITION_S = 0.1
SIGNAL_A = 1e-9
FULL_SCALE_A = 10e-9
RECORDS = 200
NOISE_SEED = 1
FLOOR_SEED = 2


def parameters(environment, charges, leak_values, noise_values):
    """Model parameters, by the datasheet's names, from the three block decks."""
    cint = need(charges, "cint_pf")[0] * 1e-12
    drift, seconds = need(leak_values, "drift_v", "drift_s")
    vth_hi, vth_lo, vref = need(noise_values, "vth_hi_v", "vth_lo_v", "vref_v")
    hi_onoise, hi_gain, lo_onoise, lo_gain, ota_onoise = need(
        noise_values, "hi_onoise_v", "hi_gain", "lo_onoise_v", "lo_gain", "ota_onoise_v")
    q2_plus, q2_minus = need(charges, "q2_plus_fc", "q2_minus_fc")

    # The two packet capacitors from the double packets over their swing; the top plate's
    # wiring and switch junctions are left out, which reads the kT/C term a few percent low.
    c_top = need(charges, "c_top_ff")[0] * 1e-15

    return model.ChannelParameters(
        period=1e-6,
        cint=cint,
        q_plus=need(charges, "q_plus_fc")[0] * 1e-15,
        q_minus=need(charges, "q_minus_fc")[0] * 1e-15,
        q2_plus=q2_plus * 1e-15,
        q2_minus=q2_minus * 1e-15,
        c_top=c_top,
        vth_hi=vth_hi,
        vth_lo=vth_lo,
        noise_hi=input_noise(hi_onoise, hi_gain),
        noise_lo=input_noise(lo_onoise, lo_gain),
        noise_ota=ota_onoise,
        leakage=drift_current(drift, seconds, cint),
        temperature=environment.number("temp") + 273.15,
    )


def main():
    environment = spice.Environment()
    charges, packet_iterations = conv_bench.packet(environment)
    leak_values, leak_iterations = spice.run("leak", (BENCHES / "model_leak.sp").read_text(), environment)
    noise_values, noise_iterations = spice.run("noise", (BENCHES / "model_noise.sp").read_text(), environment)
    params = parameters(environment, charges, leak_values, noise_values)

    # The worst of ten inputs a tenth of a count apart from 1 nA, because the quantization
    # noise at one input depends on the fraction of a count that it carries
    noise, mean_error, level = model.worst_noise(params, SIGNAL_A, ACQUISITION_S, RECORDS, NOISE_SEED)
    floor = model.floor(params, ACQUISITION_S, RECORDS, FLOOR_SEED)

    print(f"noise_fa = {noise * 1e15:.2f}")
    print(f"noise_input_na = {level * 1e9:.6f}")
    print(f"mean_error_fa = {mean_error * 1e15:.2f}")
    print(f"floor_fa = {floor * 1e15:.2f}")
    print(f"dr_db = {model.dynamic_range_db(FULL_SCALE_A, floor):.2f}")

    # Parameters; the noise figures are estimates from .noise
    print(f"period_us = {params.period * 1e6:.4f}")
    print(f"cint_pf = {params.cint * 1e12:.4f}")
    print(f"q_plus_fc = {params.q_plus * 1e15:.4f}")
    print(f"q_minus_fc = {params.q_minus * 1e15:.4f}")
    print(f"q2_plus_fc = {params.q2_plus * 1e15:.4f}")
    print(f"q2_minus_fc = {params.q2_minus * 1e15:.4f}")
    print(f"c_top_ff = {params.c_top * 1e15:.3f}")
    print(f"vth_hi_mv = {params.vth_hi * 1e3:.3f}")
    print(f"vth_lo_mv = {params.vth_lo * 1e3:.3f}")
    print(f"leakage_fa = {params.leakage * 1e15:.4g}")
    print(f"noise_hi_uv_est = {params.noise_hi * 1e6:.1f}")
    print(f"noise_lo_uv_est = {params.noise_lo * 1e6:.1f}")
    print(f"noise_ota_uv_est = {params.noise_ota * 1e6:.1f}")
    print(f"temperature_c = {params.temperature - 273.15:.2f}")

    print(f"packet_iterations = {packet_iterations}")
    print(f"leak_iterations = {leak_iterations}")
    print(f"noise_iterations = {noise_iterations}")
    print(f"iterations = {packet_iterations + leak_iterations + noise_iterations}")


if __name__ == "__main__":
    run_post(main)
