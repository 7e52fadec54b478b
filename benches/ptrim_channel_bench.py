"""Packet-size trim on the whole channel: the logic's codes against the model's, and the charges at the logic's codes."""

import pathlib
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES.parent), str(BENCHES)]

import ptrim_bench  # noqa: E402
from radmote import spice  # noqa: E402
from radmote.measure import MeasureError, decode_count, need, run_post  # noqa: E402

PERIOD_S = 1e-6
TRIM_CYCLES = 834


def logic_codes(values):
    """Codes in use after each sign's trim, ptrim_ok after each, and how long each kept ptrim_busy high."""
    vdd = need(values, "vdd_v")[0]
    figures = {}
    for phase in ("first", "final"):
        for sign in ("p", "n"):
            levels = need(values, *(f"{phase}_{sign}{bit}" for bit in range(5, -1, -1)))
            figures[f"{phase}_code_{sign}"] = decode_count(levels, vdd, signed=False)
    for trim in (1, 2):
        ok = need(values, f"ok{trim}")[0]
        if 0.2 * vdd < ok < 0.8 * vdd:
            raise MeasureError(f"ptrim_ok after trim {trim} sits at {ok:.3f} V, neither low nor high")
        figures[f"ok{trim}"] = int(ok > 0.5 * vdd)
        start, end = need(values, f"busy{trim}_s", f"idle{trim}_s")
        if end <= start:
            raise MeasureError(f"trim {trim} ended at {end:.4g} s, before it started at {start:.4g} s")
        figures[f"busy{trim}_cycles"] = (end - start) / PERIOD_S
    return figures


def code_difference(logic, model_codes):
    """Largest difference between the logic's final codes and the model's (code_p, code_n)."""
    return max(abs(logic["final_code_p"] - model_codes[0]), abs(logic["final_code_n"] - model_codes[1]))


def main():
    environment = spice.Environment()
    fixed = ptrim_bench.fixed_codes(ptrim_bench.CODES_FILE.read_text())

    values, channel_iterations = spice.run("channel", (BENCHES / "ptrim_channel.sp").read_text(), environment,
                                           minutes=300)
    logic = logic_codes(values)
    code_p, code_n = logic["final_code_p"], logic["final_code_n"]

    # The model's trims at the same corner, from the ladder's charges at three codes
    trim = ptrim_bench.model_trim(environment, fixed)
    cint_pf = trim.charges["cint_pf"]
    model_codes = trim.negative.codes

    trimmed, trimmed_iterations = ptrim_bench.charges_at_codes(environment, "trimmed", [(code_p, code_n)],
                                                               cint_pf=cint_pf)
    q_plus, q_minus = trimmed["q_plus_fc"][0], trimmed["q_minus_fc"][0]

    print(f"q_plus_fc = {q_plus:.4f}")
    print(f"q_minus_fc = {q_minus:.4f}")
    print(f"q_error_pct = {ptrim_bench.q_error_pct(q_plus, q_minus):.4f}")
    print(f"code_p = {code_p}")
    print(f"code_n = {code_n}")
    print(f"ptrim_ok = {int(logic['ok1'] and logic['ok2'])}")
    print(f"code_diff = {code_difference(logic, model_codes)}")

    # The logic's run, beside the model's
    print(f"model_code_p = {model_codes[0]}")
    print(f"model_code_n = {model_codes[1]}")
    print(f"code_fixed_p = {fixed[0]}")
    print(f"code_fixed_n = {fixed[1]}")
    for name in ("first_code_p", "first_code_n", "busy1_cycles", "busy2_cycles"):
        print(f"{name} = {logic[name]}")
    vdd = need(values, "vdd_v")[0]
    for name in ("removing1", "adding1", "removing2", "adding2", "doubles"):
        print(f"{name}_cycles = {need(values, name)[0] / (vdd * PERIOD_S):.1f}")
    for sign, result in (("p", trim.negative), ("n", trim.positive)):
        print(f"model_n0_{sign} = {result.n0}")
        print(f"model_n1_{sign} = {result.n1}")
    print(f"cint_pf = {cint_pf:.4f}")

    iterations = dict(trim.iterations, channel=channel_iterations, trimmed=trimmed_iterations)
    for deck, count in iterations.items():
        print(f"{deck}_iterations = {count}")
    print(f"iterations = {sum(iterations.values())}")


if __name__ == "__main__":
    run_post(main)
