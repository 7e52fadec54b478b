import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import conv_bench  # noqa: E402
import model_bench  # noqa: E402
from radmote.measure import MeasureError  # noqa: E402


class Corner:
    """Stands in for signoff's environment: only the temperature is read."""

    def __init__(self, temperature=27.0):
        self.temperature = temperature

    def number(self, name):
        assert name == "temp"
        return self.temperature


# 10 fC packets on 1 pF: 10 mV steps
CHARGES = {"q_plus_fc": 10.0, "q_minus_fc": 10.0, "q2_plus_fc": 20.0, "q2_minus_fc": 20.0, "cint_pf": 1.0}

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
    with pytest.raises(MeasureError):
        conv_bench.prediction(Corner(), {k: v for k, v in CHARGES.items() if k != "cint_pf"}, trimmed(CHANNEL))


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
    assert params.c_top == pytest.approx(20e-15 / 0.6, rel=1e-6, abs=0)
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
