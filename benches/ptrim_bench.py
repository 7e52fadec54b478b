"""Packet-size trim of both signs: the model's codes at the reference current, the charges from the packet deck."""

import pathlib
import re
import sys
from typing import NamedTuple

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(BENCHES.parent), str(BENCHES)]

import packet_post  # noqa: E402
from radmote import model, spice  # noqa: E402
from radmote.measure import (MeasureError, charge_asymmetry_pct, input_noise, need, packet_trim_error_pct,  # noqa: E402
                             run_post, sample_figures)

LADDER_CODES = (0, 32, 63)
TARGET_FC = 10.0
TRIM_SEED = 3
PERIOD_S = 1e-6
CODES_FILE = BENCHES / "packet_codes.inc"
PARAM_LINE = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE | re.MULTILINE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\S+)")


def fixed_codes(text):
    """(code_p, code_n) that every bench but the trims loads, from the packet codes include."""
    found = {}
    for line in PARAM_LINE.findall(text):
        for name, value in ASSIGNMENT.findall(line):
            name = name.lower()
            if name not in ("code_p", "code_n"):
                continue
            if name in found:
                raise MeasureError(f"{name} is set twice")
            if not value.isdigit() or int(value) > model.CODE_MAX:
                raise MeasureError(f"{name} = {value} is not a code of 0 to {model.CODE_MAX}")
            found[name] = int(value)
    missing = [name for name in ("code_p", "code_n") if name not in found]
    if missing:
        raise MeasureError("packet codes without " + ", ".join(missing))
    return found["code_p"], found["code_n"]


def charges_at_codes(environment, name, pairs, cint_pf=None):
    """Q+ and Q- (fC) at up to three (code_p, code_n) pairs from the trim's packet deck, and its iterations.

    Without cint_pf the deck first measures Cint with its 100 pA step; a later run at other
    codes takes Cint from the first.
    """
    params = {"segments": len(pairs), "cint_step": 1 if cint_pf is None else 0}
    for segment, (code_p, code_n) in enumerate(pairs, 1):
        params[f"code_p{segment}"] = code_p
        params[f"code_n{segment}"] = code_n
    values, iterations = spice.run(name, (BENCHES / "ptrim_packet.sp").read_text(), environment, params)
    return packet_post.code_charges(values, len(pairs), cint_pf=cint_pf), iterations


def ladder(charges, codes=LADDER_CODES):
    """The model's ladder from the charges (fC) that the packet deck measured at the codes."""
    try:
        return model.Ladder(codes, tuple(q * 1e-15 for q in charges["q_plus_fc"]),
                            tuple(q * 1e-15 for q in charges["q_minus_fc"]))
    except (model.ModelError, TypeError, KeyError) as error:
        raise MeasureError(f"packet charges at codes {codes}: {error}") from error


def trim_parameters(environment, steps, codes, cint_pf, noise_values):
    """The model's channel at the codes (code_p, code_n), with the thresholds and noise of the noise deck.

    The top plate holds both packet capacitors, which carry Q(0) each across Vref. Leakage
    is left at zero, because a few fA are nothing against the 4 nA reference.
    """
    vth_hi, vth_lo, vref = need(noise_values, "vth_hi_v", "vth_lo_v", "vref_v")
    hi_onoise, hi_gain, lo_onoise, lo_gain, ota_onoise = need(
        noise_values, "hi_onoise_v", "hi_gain", "lo_onoise_v", "lo_gain", "ota_onoise_v")
    q_plus, q_minus = steps.charges(0, 0)
    try:
        params = model.ChannelParameters(
            period=PERIOD_S,
            cint=cint_pf * 1e-12,
            q_plus=q_plus,
            q_minus=q_minus,
            q2_plus=2 * q_plus,
            q2_minus=2 * q_minus,
            c_top=(q_plus + q_minus) / vref,
            vth_hi=vth_hi,
            vth_lo=vth_lo,
            noise_hi=input_noise(hi_onoise, hi_gain),
            noise_lo=input_noise(lo_onoise, lo_gain),
            noise_ota=ota_onoise,
            temperature=environment.number("temp") + 273.15,
        )
        return model.at_codes(params, steps, codes)
    except model.ModelError as error:
        raise MeasureError(str(error)) from error


def model_codes(params, steps, codes, seed=TRIM_SEED):
    """The model's trims of +4 nA and then -4 nA from the codes in use; the second leaves the codes of both signs."""
    try:
        positive, negative = model.trim_both_signs(params, steps, codes, seed)
    except model.ModelError as error:
        raise MeasureError(str(error)) from error
    if positive.sign != 1 or negative.sign != -1:
        raise MeasureError(f"the references counted {positive.n0} and {negative.n0}, so they did not set "
                           "the Q- and then the Q+ code")
    return positive, negative


def q_error_pct(q_plus, q_minus):
    """Worse of Q+ and Q- (fC) from 10 fC, in percent."""
    return packet_trim_error_pct(q_plus, q_minus, TARGET_FC)


class ModelTrim(NamedTuple):
    charges: dict
    steps: model.Ladder
    params: model.ChannelParameters
    positive: model.PacketTrim
    negative: model.PacketTrim
    iterations: dict


def model_trim(environment, fixed):
    """The ladder's charges, the model's trims of both signs from the fixed codes, and the decks' iterations."""
    charges, ladder_iterations = charges_at_codes(environment, "ladder", [(code, code) for code in LADDER_CODES])
    noise_values, noise_iterations = spice.run("noise", (BENCHES / "model_noise.sp").read_text(), environment)
    steps = ladder(charges)
    params = trim_parameters(environment, steps, fixed, need(charges, "cint_pf")[0], noise_values)
    positive, negative = model_codes(params, steps, fixed)
    return ModelTrim(charges, steps, params, positive, negative,
                     {"ladder": ladder_iterations, "noise": noise_iterations})


def main():
    environment = spice.Environment()
    fixed = fixed_codes(CODES_FILE.read_text())
    trim = model_trim(environment, fixed)
    params, positive, negative = trim.params, trim.positive, trim.negative
    cint_pf = trim.charges["cint_pf"]
    code_p, code_n = negative.codes

    trimmed, trimmed_iterations = charges_at_codes(environment, "trimmed", [(code_p, code_n)], cint_pf=cint_pf)
    q_plus, q_minus = trimmed["q_plus_fc"][0], trimmed["q_minus_fc"][0]
    q_plus_ladder, q_minus_ladder = trim.steps.charges(code_p, code_n)

    print(f"q_plus_fc = {q_plus:.4f}")
    print(f"q_minus_fc = {q_minus:.4f}")
    print(f"q_error_pct = {q_error_pct(q_plus, q_minus):.4f}")
    print(f"code_p = {code_p}")
    print(f"code_n = {code_n}")
    print(f"ptrim_ok = {int(positive.ok and negative.ok)}")

    # What the trim started from and counted with
    for code, charge_plus, charge_minus in zip(LADDER_CODES, trim.charges["q_plus_fc"], trim.charges["q_minus_fc"]):
        print(f"q_plus{code}_fc = {charge_plus:.4f}")
        print(f"q_minus{code}_fc = {charge_minus:.4f}")
    print(f"cint_pf = {cint_pf:.4f}")
    print(f"code_fixed_p = {fixed[0]}")
    print(f"code_fixed_n = {fixed[1]}")
    print(f"q_plus_ladder_fc = {q_plus_ladder * 1e15:.4f}")
    print(f"q_minus_ladder_fc = {q_minus_ladder * 1e15:.4f}")

    # The model's counts; the negative reference sets code_p, the positive one code_n
    for sign, result in (("p", negative), ("n", positive)):
        print(f"n0_{sign} = {result.n0}")
        print(f"n1_{sign} = {result.n1}")
        print(f"ok_{sign} = {int(result.ok)}")
        print(f"cycles_{sign} = {result.cycles}")
    print(f"doubles = {positive.doubles + negative.doubles}")
    print(f"vth_hi_mv = {params.vth_hi * 1e3:.3f}")
    print(f"vth_lo_mv = {params.vth_lo * 1e3:.3f}")
    print(f"noise_hi_uv_est = {params.noise_hi * 1e6:.1f}")
    print(f"noise_lo_uv_est = {params.noise_lo * 1e6:.1f}")
    print(f"noise_ota_uv_est = {params.noise_ota * 1e6:.1f}")

    iterations = dict(trim.iterations, trimmed=trimmed_iterations)
    for deck, count in iterations.items():
        print(f"{deck}_iterations = {count}")
    print(f"iterations = {sum(iterations.values())}")


def mismatch(folder):
    """Codes and trimmed charges over the mismatch samples of a signoff sim run of this bench."""
    names = ("code_p", "code_n", "q_plus_fc", "q_minus_fc", "q_error_pct", "ptrim_ok")
    rows = sample_figures(folder, "ptrim", names, log="command.log")
    for sample, (code_p, code_n, q_plus, q_minus, error, ok) in rows:
        print(f"{sample}: code_p = {code_p:.0f}  code_n = {code_n:.0f}  q_plus_fc = {q_plus:.4f}  "
              f"q_minus_fc = {q_minus:.4f}  q_error_pct = {error:.3f}  ptrim_ok = {ok:.0f}")
    print(f"q_error_worst_pct = {max(row[1][4] for row in rows):.3f}")
    print(f"asymmetry_worst_pct = {max(charge_asymmetry_pct(row[1][2], row[1][3]) for row in rows):.3f}")
    print(f"ptrim_ok_samples = {sum(row[1][5] == 1 for row in rows)} of {len(rows)}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--mismatch"] and len(sys.argv) == 3:
        run_post(lambda: mismatch(sys.argv[2]))
    else:
        run_post(main)
