import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import conv_bench  # noqa: E402
import model_bench  # noqa: E402
import ptrim_bench  # noqa: E402
from radmote.measure import MeasureError, packet_trim_error_pct  # noqa: E402


class Corner:
    """Stands in for signoff's environment: only the temperature is read."""

    def __init__(self, temperature=27.0):
        self.temperature = temperature

    def number(self, name):
        assert name == "temp"
        return self.temperature


# 10 fC packets on 1 pF: 10 mV steps
CHARGES = {"q_plus_fc": 10.0, "q_minus_fc": 10.0, "q2_plus_fc": 20.0, "q2_minus_fc": 20.0, "cint_pf": 1.0,
           "c_top_ff": 40.0}

# Thresholds 15 mV either side of vref, 1 nA
CHANNEL = {"reset_v": 0.61, "start_v": 0.62, "th_hi_v": 0.615, "th_lo_v": 0.585, "vref_v": 0.6, "iin_na": 1.0}


def trimmed(values, residue=1e-7, delay=50e-9, gain=7.0, lsb=1.4e-3):
    """The conv deck's trim measures for both comparators, each left residue below the reset level.

    Each comparator's offset puts code 16 residue below the reset level, so the search
    keeps code 16. A preamp difference is gain times the trip less the input, and the
    step after the search settles with the given time constant.
    """
    reset = values["reset_v"] - values["vref_v"]
    measures = dict(values, vdd_v=1.8, sel_off_s=52.003e-6, settling_s=52.494e-6)
    for side, threshold in (("hi", values["th_hi_v"]), ("lo", values["th_lo_v"])):
        code = 0
        for bit in range(4, -1, -1):
            difference = gain * (reset - residue + (code + (1 << bit) - 16) * lsb - reset)
            measures[f"{side}_bit{bit}"] = difference
            if difference < 0:
                code |= 1 << bit
        assert code == 16
        settled = gain * (threshold - values["vref_v"] - residue)
        measures[f"{side}_settled"] = settled
        measures[f"{side}_settling"] = settled + (measures[f"{side}_bit0"] - settled) * math.exp(-0.491e-6 / delay)
        for bit in range(5):
            measures[f"t{side[0]}{bit}_v"] = 1.8 * (code >> bit & 1)
    return measures


def test_prediction_counts_from_the_reset_level():
    # From 10 mV above the reset level the output falls 1 mV a cycle and reaches -16 mV
    # in cycle 26, then a removing packet lands every 10 cycles: 26, 36, ..., 396.
    # Taken against vref instead, the start would sit 20 mV high, above the upper trip,
    # and an adding packet first would make it 37.
    count, params, start = conv_bench.prediction(Corner(), CHARGES, trimmed(CHANNEL))
    assert count == 38
    assert start == pytest.approx(0.010, abs=1e-12)
    assert params.vth_hi == pytest.approx(0.015, abs=1e-12)
    assert params.vth_lo == pytest.approx(0.015, abs=1e-12)
    assert params.residue_hi == pytest.approx(-1e-7, rel=1e-6, abs=0)
    assert params.residue_lo == pytest.approx(1e-7, rel=1e-6, abs=0)
    assert params.delay == pytest.approx(50e-9, rel=1e-6, abs=0)


def test_prediction_scales_with_charge_and_sign():
    doubled = dict(CHARGES, q_minus_fc=20.0, q2_minus_fc=40.0)
    assert conv_bench.prediction(Corner(), doubled, trimmed(CHANNEL))[0] == 19
    negative = dict(CHANNEL, iin_na=-1.0, start_v=0.60)
    # From 10 mV below the reset level the output rises to +16 mV in cycle 26
    assert conv_bench.prediction(Corner(), CHARGES, trimmed(negative))[0] == -38


def test_prediction_takes_the_trim_residue_and_the_preamp_delay():
    # From 13.5 mV above the reset level the packets land in cycles 29, 39, ..., 399: 38.
    # A low trip 0.6 mV further out, or the output seen 0.6 us late, holds each one back
    # a cycle and the last one out of the window: 37.
    late = dict(CHANNEL, start_v=0.6235)
    assert conv_bench.prediction(Corner(), CHARGES, trimmed(late))[0] == 38
    assert conv_bench.prediction(Corner(), CHARGES, trimmed(late, residue=0.6e-3))[0] == 37
    assert conv_bench.prediction(Corner(), CHARGES, trimmed(late, delay=0.6e-6))[0] == 37

    # From 14.5 mV below it -1 nA trips in cycles 30, 40, ..., 390: -37. The same residue
    # brings the high trip 0.6 mV closer, so the packets land in 29, ..., 399: -38.
    early = dict(CHANNEL, iin_na=-1.0, start_v=0.5955)
    assert conv_bench.prediction(Corner(), CHARGES, trimmed(early))[0] == -37
    figures = conv_bench.agreement(Corner(), CHARGES, trimmed(early, residue=0.6e-3), -37)
    assert figures["model_count"] == -38
    assert figures["count_diff"] == 1
    assert figures["residue_hi_mv"] == pytest.approx(-0.6, rel=1e-6)
    assert figures["residue_lo_mv"] == pytest.approx(0.6, rel=1e-6)
    assert figures["start_mv"] == pytest.approx(-14.5, rel=1e-9)
    assert conv_bench.agreement(Corner(), CHARGES, trimmed(early), 37)["count_diff"] == 74


def test_agreement_is_the_distance_either_way():
    assert conv_bench.agreement(Corner(), CHARGES, trimmed(CHANNEL), 37)["count_diff"] == 1
    assert conv_bench.agreement(Corner(), CHARGES, trimmed(CHANNEL), 40)["count_diff"] == 2


def test_prediction_fails_on_missing_or_garbled_input():
    for name in ("reset_v", "start_v", "th_hi_v", "iin_na", "hi_bit2", "lo_settled", "sel_off_s", "tl3_v"):
        broken = trimmed(CHANNEL)
        del broken[name]
        with pytest.raises(MeasureError):
            conv_bench.prediction(Corner(), CHARGES, broken)
    for name, value in (("start_v", float("nan")), ("th4_v", 0.9), ("lo_settling", -0.2)):
        with pytest.raises(MeasureError):
            conv_bench.prediction(Corner(), CHARGES, dict(trimmed(CHANNEL), **{name: value}))
    for name in ("cint_pf", "c_top_ff"):
        with pytest.raises(MeasureError):
            conv_bench.prediction(Corner(), {k: v for k, v in CHARGES.items() if k != name}, trimmed(CHANNEL))


LEAK = {"drift_v": 9.9e-8, "drift_s": 0.99e-3}
NOISE = {"vth_hi_v": 0.0148, "vth_lo_v": 0.0150, "vref_v": 0.6, "hi_onoise_v": 1.4e-3, "hi_gain": 7.0,
         "lo_onoise_v": 2.1e-3, "lo_gain": 7.0, "ota_onoise_v": 3.1e-4}


def test_model_parameters_from_the_block_decks():
    params = model_bench.parameters(Corner(70.0), CHARGES, LEAK, NOISE)
    # an output rising 0.1 uV in 1 ms on 1 pF: 0.1 fA out of inm
    assert params.leakage == pytest.approx(-0.1e-15, rel=1e-6, abs=0)
    assert params.noise_hi == pytest.approx(200e-6, rel=1e-6, abs=0)
    assert params.noise_lo == pytest.approx(300e-6, rel=1e-6, abs=0)
    assert params.noise_ota == pytest.approx(310e-6, rel=1e-6, abs=0)
    assert params.c_top == pytest.approx(40e-15, rel=1e-6, abs=0)
    assert params.vth_hi == pytest.approx(0.0148, rel=1e-6, abs=0)
    assert params.vth_lo == pytest.approx(0.0150, rel=1e-6, abs=0)
    assert params.q_minus == pytest.approx(10e-15, rel=1e-6, abs=0)
    assert params.temperature == pytest.approx(343.15)
    falling = model_bench.parameters(Corner(), CHARGES, dict(LEAK, drift_v=-9.9e-8), NOISE)
    assert falling.leakage == pytest.approx(0.1e-15, rel=1e-6, abs=0)


def test_model_parameters_fail_on_missing_or_garbled_input():
    for values, name in ((LEAK, "drift_v"), (NOISE, "ota_onoise_v"), (NOISE, "vth_lo_v")):
        broken = dict(values)
        del broken[name]
        leak, noise = (broken, NOISE) if values is LEAK else (LEAK, broken)
        with pytest.raises(MeasureError):
            model_bench.parameters(Corner(), CHARGES, leak, noise)
    with pytest.raises(MeasureError):
        model_bench.parameters(Corner(), CHARGES, LEAK, dict(NOISE, hi_gain=0.0))
    with pytest.raises(MeasureError):
        model_bench.parameters(Corner(), {k: v for k, v in CHARGES.items() if k != "c_top_ff"}, LEAK, NOISE)


def test_conversion_uses_the_charge_of_the_sign():
    values = {"vdd_v": 1.8, "iin_na": 1.0, "trim_done_s": 55e-6, "supply_a": -21e-6, "tshift_s": 0.0,
              "valid_s": 500.9e-6}
    # count 38 in the bits, most significant first
    bits = format(38, "020b")
    values.update({f"bit{19 - n}": 1.8 * int(bit) for n, bit in enumerate(bits)})
    charges = {"q_plus_fc": 10.0, "q_minus_fc": 10.5}
    figures = conv_bench.conversion(values, charges)
    assert figures["count"] == 38
    assert figures["expected_count"] == pytest.approx(400e-15 / 10.5e-15)
    assert figures["error_pct"] == pytest.approx(100 * abs(38 - 400 / 10.5) / (400 / 10.5))
    assert figures["power_uw"] == pytest.approx(37.8)
    with pytest.raises(MeasureError):
        conv_bench.conversion(dict(values, trim_done_s=61e-6), charges)
    with pytest.raises(MeasureError):
        conv_bench.conversion({k: v for k, v in values.items() if k != "valid_s"}, charges)


# Packet-size trim

def ladder_charges(q0_plus, q0_minus, fixed_plus=0.0, fixed_minus=0.0):
    """Charges (fC) at codes 0, 32 and 63 of a linear ladder, with a charge that does not scale."""
    return {"cint_pf": 1.0,
            "q_plus_fc": [q0_plus * (1 - code / 160) + fixed_plus for code in (0, 32, 63)],
            "q_minus_fc": [q0_minus * (1 - code / 160) + fixed_minus for code in (0, 32, 63)]}


QUIET = dict(NOISE, hi_onoise_v=7e-9, lo_onoise_v=7e-9, ota_onoise_v=1e-9)


def test_fixed_codes_from_the_include():
    assert ptrim_bench.fixed_codes("* codes nearest 10 fC at tt\n.param code_p=27\n.param code_n=31\n") == (27, 31)
    assert ptrim_bench.fixed_codes(".PARAM code_n = 5\n.param code_p = 63\n") == (63, 5)
    assert ptrim_bench.fixed_codes(".param code_p=0 code_n=12\n") == (0, 12)


@pytest.mark.parametrize("text", [
    ".param code_p=27\n", ".param code_n=31\n", ".param code_p=64\n.param code_n=31\n",
    ".param code_p=-1\n.param code_n=31\n", ".param code_p=2x\n.param code_n=31\n",
    ".param code_p={vdd}\n.param code_n=31\n", ".param code_p=27\n.param code_n=31\n.param code_p=28\n",
    "* .param code_p=27\n.param code_n=31\n", "",
])
def test_garbled_fixed_codes_fail(text):
    with pytest.raises(MeasureError):
        ptrim_bench.fixed_codes(text)


def test_ladder_from_the_deck_charges():
    steps = ptrim_bench.ladder(ladder_charges(12.0, 11.0))
    q_plus, q_minus = steps.charges(16, 63)
    assert q_plus == pytest.approx(12e-15 * 0.9, rel=1e-9, abs=0)
    assert q_minus == pytest.approx(11e-15 * 97 / 160, rel=1e-9, abs=0)


@pytest.mark.parametrize("broken", [
    {"q_plus_fc": [12.0, 9.6]}, {"q_minus_fc": [11.0, 11.5, 9.0]}, {"q_minus_fc": None},
    {"q_plus_fc": [12.0, float("nan"), 7.3]},
])
def test_garbled_ladder_charges_fail(broken):
    with pytest.raises(MeasureError):
        ptrim_bench.ladder(dict(ladder_charges(12.0, 11.0), **broken))
    charges = ladder_charges(12.0, 11.0)
    del charges["q_plus_fc"]
    with pytest.raises(MeasureError):
        ptrim_bench.ladder(charges)


def test_trim_parameters_at_the_codes():
    steps = ptrim_bench.ladder(ladder_charges(12.0, 11.0))
    params = ptrim_bench.trim_parameters(Corner(70.0), steps, (32, 16), 1.05, NOISE)
    assert params.q_plus == pytest.approx(9.6e-15, rel=1e-9, abs=0)
    assert params.q_minus == pytest.approx(9.9e-15, rel=1e-9, abs=0)
    assert params.c_top == pytest.approx(23e-15 / 0.6, rel=1e-9, abs=0)
    assert params.cint == pytest.approx(1.05e-12, rel=1e-9, abs=0)
    assert params.noise_lo == pytest.approx(300e-6, rel=1e-6, abs=0)
    assert params.noise_ota == pytest.approx(310e-6, rel=1e-6, abs=0)
    assert params.leakage == 0.0
    assert params.temperature == pytest.approx(343.15)
    for name in ("vth_hi_v", "hi_gain", "ota_onoise_v"):
        broken = dict(NOISE)
        del broken[name]
        with pytest.raises(MeasureError):
            ptrim_bench.trim_parameters(Corner(), steps, (32, 16), 1.05, broken)
    with pytest.raises(MeasureError):
        ptrim_bench.trim_parameters(Corner(), steps, (32, 16), 1.05, dict(NOISE, vth_lo_v=-0.02))
    with pytest.raises(MeasureError):
        ptrim_bench.trim_parameters(Corner(), steps, (64, 16), 1.05, NOISE)


def test_model_codes_of_both_signs():
    # Q- of 12.5 fC counts 128 at +4 nA and sets code_n to 32. Q+ of 1600/110 fC counts -110
    # at -4 nA and sets code_p to 50, where 0.61 fC that does not scale leaves 1600/157 fC,
    # so the second count is -157 and code_p goes up to 51.
    scaling = (1600 / 110 - 1600 / 157) / (50 / 160)
    charges = ladder_charges(scaling, 12.5, fixed_plus=1600 / 110 - scaling)
    steps = ptrim_bench.ladder(charges)
    params = ptrim_bench.trim_parameters(Corner(), steps, (10, 40), 1.0, QUIET)
    positive, negative = ptrim_bench.model_codes(params, steps, (10, 40))
    assert (positive.n0, positive.n1, positive.codes) == (128, 160, (10, 32))
    assert (negative.n0, negative.n1, negative.codes) == (-110, -157, (51, 32))
    assert positive.ok and negative.ok

    # The same charges on the other signs set the other codes
    swapped = ptrim_bench.ladder(dict(charges, q_plus_fc=charges["q_minus_fc"], q_minus_fc=charges["q_plus_fc"]))
    positive, negative = ptrim_bench.model_codes(params, swapped, (10, 40))
    assert (positive.n0, positive.codes) == (110, (10, 51))
    assert (negative.n0, negative.codes) == (-128, (32, 51))


def test_q_error_is_the_worse_sign():
    assert ptrim_bench.q_error_pct(10.1, 9.97) == pytest.approx(1.0, rel=1e-9)
    assert ptrim_bench.q_error_pct(9.97, 10.1) == pytest.approx(1.0, rel=1e-9)
    assert ptrim_bench.q_error_pct(9.8, 10.05) == pytest.approx(2.0, rel=1e-9)
    assert ptrim_bench.q_error_pct(10.05, 9.8) == pytest.approx(2.0, rel=1e-9)
    assert packet_trim_error_pct(20.0, 10.0, 10.0) == pytest.approx(100.0, rel=1e-9)
    assert packet_trim_error_pct(5e-15, 4e-15, 5e-15) == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("q_plus, q_minus", [
    (float("nan"), 10.0), (10.0, None), ("10.0", 10.0), (0.0, 10.0), (10.0, -10.0), (True, 10.0),
    (10.0, float("inf")),
])
def test_garbled_q_error_fails(q_plus, q_minus):
    with pytest.raises(MeasureError):
        ptrim_bench.q_error_pct(q_plus, q_minus)
    with pytest.raises(MeasureError):
        ptrim_bench.q_error_pct(q_minus, q_plus)
