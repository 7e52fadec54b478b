import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from radmote.measure import (MeasureError, charge_asymmetry_pct, charge_injection, charge_memory_pct, charge_to_transfer,
                             packet_charge,
                             drift_corrected_capacitance,
                             incremental_gain, spread, worst_deviation)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import packet_post  # noqa: E402


def test_charge_injection_known_answer_and_sign():
    assert charge_injection(9.69e-15, 10.36e-15) == pytest.approx(-0.335e-15, rel=1e-6, abs=0)
    assert charge_injection(10.36e-15, 9.69e-15) == pytest.approx(0.335e-15, rel=1e-6, abs=0)
    assert charge_injection(10e-15, 10e-15) == 0


def test_charge_injection_rejects_non_positive_charges():
    with pytest.raises(MeasureError):
        charge_injection(-10e-15, 10e-15)
    with pytest.raises(MeasureError):
        charge_injection(10e-15, 0.0)


def test_charge_asymmetry_is_unsigned_percent_of_mean():
    assert charge_asymmetry_pct(11e-15, 9e-15) == pytest.approx(20.0)
    assert charge_asymmetry_pct(9e-15, 11e-15) == pytest.approx(20.0)
    assert charge_asymmetry_pct(10.1e-15, 9.9e-15) == pytest.approx(2.0)


def test_drift_corrected_capacitance():
    # no drift: 100 pA for 10 us over 1 mV
    assert drift_corrected_capacitance(100e-12, 10e-6, 0.601, 0.600, 2e-6, 0.6, 0.6) == pytest.approx(1e-12, rel=1e-6, abs=0)
    # a leak pulling the output down 0.2 mV in 2 us doubles the drop over 10 us
    assert drift_corrected_capacitance(100e-12, 10e-6, 0.601, 0.599, 2e-6, 0.6, 0.5998) == pytest.approx(1e-12, rel=1e-6, abs=0)
    # a leak the other way shrinks the drop
    assert drift_corrected_capacitance(100e-12, 10e-6, 0.601, 0.6005, 2e-6, 0.6, 0.6001) == pytest.approx(1e-12, rel=1e-6, abs=0)


def test_drift_corrected_capacitance_rejects_bad_input():
    with pytest.raises(MeasureError):
        drift_corrected_capacitance(100e-12, 10e-6, 0.601, 0.600, 0.0, 0.6, 0.6)
    with pytest.raises(MeasureError):
        drift_corrected_capacitance(100e-12, 10e-6, 0.600, 0.601, 2e-6, 0.6, 0.6)


def test_worst_deviation_in_both_orders_and_signs():
    assert worst_deviation([1.0, 5.0, 2.0], 0.0) == 5.0
    assert worst_deviation([5.0, 1.0], 0.0) == 5.0
    assert worst_deviation([-7.0, 3.0], 0.0) == 7.0
    assert worst_deviation([3.0, -7.0], 0.0) == 7.0
    assert worst_deviation([1.0, 2.0], 3.0) == 2.0


def test_worst_deviation_rejects_empty_or_not_finite():
    with pytest.raises(MeasureError):
        worst_deviation([], 0.0)
    with pytest.raises(MeasureError):
        worst_deviation([1.0, math.nan], 0.0)


def test_spread_known_answer():
    assert spread([1.0, 2.0, 3.0]) == pytest.approx((2.0, 1.0, 1.0, 3.0))
    assert spread([3.0, 1.0]) == pytest.approx((2.0, math.sqrt(2), 1.0, 3.0))


def test_spread_rejects_short_or_not_finite():
    with pytest.raises(MeasureError):
        spread([1.0])
    with pytest.raises(MeasureError):
        spread([1.0, math.inf])


def test_incremental_gain_sign_and_size():
    assert incremental_gain(0.600, 0.610, 0.10, 0.04) == pytest.approx(-6.0)
    assert incremental_gain(0.610, 0.600, 0.04, 0.10) == pytest.approx(-6.0)
    assert incremental_gain(0.600, 0.610, 0.04, 0.10) == pytest.approx(6.0)
    with pytest.raises(MeasureError):
        incremental_gain(0.600, 0.6001, 0.10, 0.04)


# -Q in 1, +Q in 3, +Q after +Q in 4, -Q after +Q in 5, -Q after -Q in 6, +Q after -Q in 7,
# double -Q in 9 and double +Q in 11; Cint 1 pF
STEPS = {1: 10.4e-3, 3: -9.6e-3, 4: -9.61e-3, 5: 10.4e-3, 6: 10.42e-3, 7: -9.6e-3, 9: 20.8e-3, 11: -19.2e-3}
PACKETS = tuple(STEPS)


def deck_levels(steps=STEPS):
    levels = [0.6]
    for n in range(1, 12):
        levels.append(levels[-1] + steps.get(n, 0.0))
    return levels


def packet_log(levels, drop=1e-3):
    lines = [f"level{n} = {level}" for n, level in enumerate(levels)]
    # out drifts by 10 uV in 5 ns and packet cycles add a 20 uV step after the edge
    for n, level in enumerate(levels):
        lines += [f"before{n} = {level - 10e-6}", f"edge{n} = {level}",
                  f"latch{n} = {level + 10e-6 + 20e-6 * (n > 0)}"]
    for side, gain in (("hi", -5.0), ("lo", 5.0)):
        for n in (0, 1, 3, 9, 11):
            edge = 0.1 + gain * (levels[n] - levels[0])
            lines += [f"{side}_before{n} = {edge + 30e-6}", f"{side}_edge{n} = {edge}",
                      f"{side}_latch{n} = {edge - 30e-6 + 50e-6 * (n > 0)}"]
    lines += ["clock_rise1 = 1.501e-6", "switch_open1 = 1.581e-6", "clock_rise11 = 11.501e-6", "switch_open11 = 11.580e-6"]
    # 100 ns into the -Q transfer the bottom plate is 6 mV short and the top plate 1 mV low
    lines += ["vref_level = 0.6", "top_100 = 0.599", "bottom_100 = 0.006", "top_end = 0.6", "bottom_end = 0.0",
              "top_high = 0.6003", "top_low = 0.5725"]
    # low levels at code 0, and the ladder's 0.6 uA rising to 0.63 uA
    lines += ["lo_p_level = 0.0", "lo_n_level = 0.0", "ladder_idle = 6e-07", "ladder_max = 6.3e-07",
              "ladder_min = 4.5e-07"]
    # As the switch opens, the -Q bottom plate is 0.3 mV short of its end level and the +Q
    # top plate 0.5 mV above inm
    lines += ["open_top1 = 0.6001", "open_inm1 = 0.6001", "open_bottom1 = 0.0003",
              "open_top3 = 0.6006", "open_inm3 = 0.6001", "open_bottom3 = 0.6"]
    # 8 uA out of the pin in cycle 5 and 3 uA back in cycle 9, dipping 0.8 mV in cycle 5
    for n in PACKETS:
        lines += [f"vref_out_max{n} = {8e-6 if n == 5 else 1e-6}", f"vref_out_min{n} = {-3e-6 if n == 9 else -1e-6}",
                  f"vref_max{n} = 0.6001", f"vref_min{n} = {0.5992 if n == 5 else 0.5999}"]
    lines += ["drift0 = 0.6", "drift1 = 0.6", "ramp0 = 0.6", f"ramp1 = {0.6 - drop}"]
    lines += ["Transient iterations = 9000", "Accepted timepoints = 2000", "Rejected timepoints = 500",
              "Total iterations = 9100"]
    return "\n".join(lines) + "\n"


def run_post(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "benches/packet_post.py")], env=env,
                          capture_output=True, text=True)


def test_post_script_figures(tmp_path):
    # a -Q step of 10.4 mV, a +Q step of 9.6 mV, then 20.8 and 19.2 mV doubles, Cint 1 pF
    result = run_post(tmp_path, packet_log(deck_levels()))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["q_minus_fc"]) == pytest.approx(10.4, abs=1e-3)
    assert float(figures["q_plus_fc"]) == pytest.approx(9.6, abs=1e-3)
    assert float(figures["q2_minus_fc"]) == pytest.approx(20.8, abs=1e-3)
    assert float(figures["q2_plus_fc"]) == pytest.approx(19.2, abs=1e-3)
    assert float(figures["cint_pf"]) == pytest.approx(1.0, abs=1e-4)
    assert float(figures["injection_fc"]) == pytest.approx(-0.4, abs=1e-3)
    assert float(figures["asymmetry_pct"]) == pytest.approx(8.0, abs=1e-2)
    # -Q after -Q carries 0.02 mV more than -Q alone, +Q after +Q 0.01 mV more
    assert float(figures["memory_pct"]) == pytest.approx(100 * 0.02 / 10.4, abs=1e-3)
    assert float(figures["switch_off_uv"]) == pytest.approx(20.0, abs=0.01)
    assert float(figures["preamp_step_uv"]) == pytest.approx(50.0, abs=0.01)
    assert float(figures["preamp_step_in_uv"]) == pytest.approx(10.0, abs=0.01)
    assert float(figures["switch_open_ns"]) == pytest.approx(80.0)
    # Cpa = 10.4 fC / 0.6 V, C_top = 20.8 fC / 0.6 V: the falling bottom plate still owes
    # 6 mV on 17.33 fF and the top plate rises 1 mV on 34.67 fF, both drawn from inm
    assert float(figures["transfer_100ns_ac"]) == pytest.approx(138.67, abs=0.01)
    # at the opening the -Q packet owes 0.3 mV on 17.33 fF (5.2 aC) and the +Q packet
    # 0.5 mV on C_top = 19.2 fC / 0.6 V (16 aC)
    assert float(figures["transfer_open_ac"]) == pytest.approx(16.0, abs=0.01)
    assert float(figures["top_excursion_mv"]) == pytest.approx(27.5, abs=0.01)
    assert float(figures["vref_peak_ua"]) == pytest.approx(8.0, abs=1e-3)
    assert float(figures["vref_dip_mv"]) == pytest.approx(0.8, abs=1e-3)
    assert float(figures["ladder_ua"]) == pytest.approx(0.6, abs=1e-6)
    assert float(figures["ladder_peak_ua"]) == pytest.approx(0.63, abs=1e-6)
    # both plates over 0.6 V: (20.8 + 19.2) / 2 fC / 0.6 V
    assert float(figures["c_top_ff"]) == pytest.approx(33.333, abs=1e-3)
    assert figures["iterations"] == "9000"


def test_post_script_takes_each_plate_capacitance_from_its_own_swing(tmp_path):
    # lo_n at 0.15 V: Cpa = 10.4 fC / 0.45 V and C_top = 20.8 fC / 0.45 V, so the 6 mV and
    # 1 mV still owed 100 ns in are 138.67 and 46.22 aC
    text = packet_log(deck_levels()).replace("lo_n_level = 0.0", "lo_n_level = 0.15")
    text = text.replace("lo_p_level = 0.0", "lo_p_level = 0.12").replace("open_bottom1 = 0.0003", "open_bottom1 = 0.1503")
    figures = dict(line.split(" = ") for line in run_post(tmp_path, text).stdout.splitlines())
    assert float(figures["transfer_100ns_ac"]) == pytest.approx(184.89, abs=0.01)
    # each double packet over its own swing: 20.8 fC / 0.45 V and 19.2 fC / 0.48 V
    assert float(figures["c_top_ff"]) == pytest.approx(0.5 * (20.8 / 0.45 + 19.2 / 0.48), abs=1e-3)
    # at the opening the +Q top plate's 0.5 mV on C_top = 19.2 fC / 0.48 V is 20 aC, more
    # than the -Q plate's 0.3 mV on 23.1 fF
    assert float(figures["transfer_open_ac"]) == pytest.approx(20.0, abs=0.01)
    # the other way round, the -Q plate owing 1.2 mV on 23.1 fF is the worse
    text = text.replace("open_bottom1 = 0.1503", "open_bottom1 = 0.1512")
    figures = dict(line.split(" = ") for line in run_post(tmp_path, text).stdout.splitlines())
    assert float(figures["transfer_open_ac"]) == pytest.approx(10.4e-15 / 0.45 * 1.2e-3 * 1e18, abs=0.01)
    # and 1.2 mV below the tap's idle level counts the same
    text = text.replace("open_bottom1 = 0.1512", "open_bottom1 = 0.1488")
    figures = dict(line.split(" = ") for line in run_post(tmp_path, text).stdout.splitlines())
    assert float(figures["transfer_open_ac"]) == pytest.approx(10.4e-15 / 0.45 * 1.2e-3 * 1e18, abs=0.01)
    # the ladder's largest excursion may be its lowest
    text = text.replace("ladder_min = 4.5e-07", "ladder_min = -7e-07")
    figures = dict(line.split(" = ") for line in run_post(tmp_path, text).stdout.splitlines())
    assert float(figures["ladder_peak_ua"]) == pytest.approx(0.7, abs=1e-6)


def test_post_script_picks_the_worst_in_both_orders(tmp_path):
    # memory on the +Q side, larger than the -Q side's
    steps = {**STEPS, 7: -9.7e-3}
    figures = dict(line.split(" = ") for line in run_post(tmp_path, packet_log(deck_levels(steps))).stdout.splitlines())
    assert float(figures["memory_pct"]) == pytest.approx(100 * 0.1 / 9.6, abs=1e-3)
    # the pin's largest current flowing back into the source
    text = packet_log(deck_levels()).replace("vref_out_min9 = -3e-06", "vref_out_min9 = -9e-06")
    figures = dict(line.split(" = ") for line in run_post(tmp_path, text).stdout.splitlines())
    assert float(figures["vref_peak_ua"]) == pytest.approx(9.0, abs=1e-3)
    # a rise of the pin counts as well as a dip
    text = packet_log(deck_levels()).replace("vref_max3 = 0.6001", "vref_max3 = 0.6012")
    figures = dict(line.split(" = ") for line in run_post(tmp_path, text).stdout.splitlines())
    assert float(figures["vref_dip_mv"]) == pytest.approx(1.2, abs=1e-3)
    # the -Q packet owing more at the opening than the +Q one
    text = packet_log(deck_levels()).replace("open_bottom1 = 0.0003", "open_bottom1 = 0.0012")
    figures = dict(line.split(" = ") for line in run_post(tmp_path, text).stdout.splitlines())
    assert float(figures["transfer_open_ac"]) == pytest.approx(10.4e-15 / 0.6 * 1.2e-3 * 1e18, abs=0.01)


def test_post_script_fails_on_missing_or_garbled_measure(tmp_path):
    text = packet_log(deck_levels())
    assert run_post(tmp_path, text.replace("level3 = ", "levelx = ")).returncode != 0
    assert run_post(tmp_path, text.replace("ramp1 = ", "ramp1 = nan\nxx = ")).returncode != 0
    # a switch that opens before the clock edge
    assert run_post(tmp_path, text.replace("switch_open11 = 11.580e-6", "switch_open11 = 11.4e-6")).returncode != 0
    # an idle cycle that moved the output by 1 mV
    assert run_post(tmp_path, packet_log(deck_levels({**STEPS, 8: 1e-3}))).returncode != 0
    assert run_post(tmp_path, text.replace("top_100 = ", "top_x = ")).returncode != 0
    assert run_post(tmp_path, text.replace("open_inm3 = ", "open_inmx = ")).returncode != 0
    assert run_post(tmp_path, text.replace("vref_out_max7 = ", "vref_out_maxx = ")).returncode != 0
    for name in ("lo_p_level", "lo_n_level", "ladder_idle", "ladder_max"):
        assert run_post(tmp_path, text.replace(f"{name} = ", f"{name}x = ")).returncode != 0
    # a low level above the lowest 64 taps, and no ladder current
    assert run_post(tmp_path, text.replace("lo_n_level = 0.0", "lo_n_level = 0.4")).returncode != 0
    assert run_post(tmp_path, text.replace("ladder_idle = 6e-07", "ladder_idle = 0.0")).returncode != 0
    # packets the wrong way round
    swapped = {n: -step for n, step in STEPS.items()}
    assert run_post(tmp_path, packet_log(deck_levels(swapped))).returncode != 0
    # a packet after a packet that went the wrong way
    assert run_post(tmp_path, packet_log(deck_levels({**STEPS, 6: -10.4e-3}))).returncode != 0


def test_charge_memory_known_answers():
    assert charge_memory_pct(10e-15, [10.1e-15, 10e-15]) == pytest.approx(1.0)
    assert charge_memory_pct(10e-15, [10e-15, 9.8e-15]) == pytest.approx(2.0)
    assert charge_memory_pct(10e-15, [9.8e-15, 10.1e-15]) == pytest.approx(2.0)
    assert charge_memory_pct(20e-15, [20.1e-15]) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        charge_memory_pct(10e-15, [])
    with pytest.raises(MeasureError):
        charge_memory_pct(0.0, [10e-15])
    with pytest.raises(MeasureError):
        charge_memory_pct(10e-15, [math.nan])


def test_mismatch_summary(tmp_path):
    for sample, (q_plus, q_minus) in enumerate([(9.9, 10.1), (10.1, 10.1), (10.0, 10.4)], start=1):
        folder = tmp_path / f"spec/packet/tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"q_plus_fc = {q_plus}\nq_minus_fc = {q_minus}\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches/packet_post.py"), "--mismatch", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if ":" not in line)
    assert float(figures["q_plus_mean_fc"]) == pytest.approx(10.0)
    assert float(figures["q_minus_mean_fc"]) == pytest.approx(10.2)
    assert float(figures["q_plus_sigma_fc"]) == pytest.approx(0.1)
    assert float(figures["injection_mean_fc"]) == pytest.approx(-0.1)
    assert float(figures["asymmetry_worst_pct"]) == pytest.approx(100 * 0.4 / 10.2, abs=1e-3)

    (tmp_path / "spec/packet/tt_sample_2/post.log").write_text("q_plus_fc = 10.1\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches/packet_post.py"), "--mismatch", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_charge_to_transfer_known_answers():
    # bottom plate 6 mV short of its end on 16.7 fF, top plate settled: 0.1 fC to go
    assert charge_to_transfer(16.7e-15, 40e-15, 0.006, 0.0, 0.6, 0.6) == pytest.approx(0.1002e-15, rel=1e-6, abs=0)
    # a rising bottom plate gives the same magnitude
    assert charge_to_transfer(16.7e-15, 40e-15, 0.594, 0.6, 0.6, 0.6) == pytest.approx(0.1002e-15, rel=1e-6, abs=0)
    # the top plate 2 mV high with the bottom done: 80 aC back through the switch
    assert charge_to_transfer(16.7e-15, 40e-15, 0.0, 0.0, 0.602, 0.6) == pytest.approx(80e-18, rel=1e-6, abs=0)
    # both lagging in step cancel only by their own capacitances
    assert charge_to_transfer(16.7e-15, 40e-15, 0.006, 0.0, 0.601, 0.6) == pytest.approx(60.2e-18, rel=1e-6, abs=0)
    assert charge_to_transfer(16.7e-15, 40e-15, 0.0, 0.0, 0.6, 0.6) == 0.0


def test_charge_to_transfer_rejects_impossible_capacitances():
    with pytest.raises(MeasureError):
        charge_to_transfer(0.0, 40e-15, 0.006, 0.0, 0.6, 0.6)
    with pytest.raises(MeasureError):
        charge_to_transfer(16.7e-15, 10e-15, 0.006, 0.0, 0.6, 0.6)


def test_packet_charge_known_answers_and_signs():
    assert packet_charge(0.600, 0.6104, 1e-12, removing=True) == pytest.approx(10.4e-15, rel=1e-6, abs=0)
    assert packet_charge(0.6104, 0.6008, 1e-12, removing=False) == pytest.approx(9.6e-15, rel=1e-6, abs=0)
    assert packet_charge(0.600, 0.6104, 2e-12, removing=True) == pytest.approx(20.8e-15, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        packet_charge(0.600, 0.6104, 1e-12, removing=False)
    with pytest.raises(MeasureError):
        packet_charge(0.6104, 0.600, 1e-12, removing=True)
    with pytest.raises(MeasureError):
        packet_charge(0.600, 0.600, 1e-12, removing=True)
    with pytest.raises(MeasureError):
        packet_charge(0.600, 0.6104, 0.0, removing=True)


# ptrim packet deck: -Q and +Q of three segments, at codes 0, 32 and 63, on 1 pF
MINUS_MV = (12.0, 10.8, 9.6)
PLUS_MV = (11.9, 10.7, 9.5)


def segment_values(minus=MINUS_MV, plus=PLUS_MV, drop=1e-3):
    """Levels after each cycle of the ptrim packet deck, with the Cint step's measures."""
    values = {"drift0": 0.6, "drift1": 0.6, "ramp0": 0.6, "ramp1": 0.6 - drop}
    level = 0.5990
    for k, (up, down) in enumerate(zip(minus, plus)):
        values[f"level{4 * k}"] = level
        level += up * 1e-3
        values[f"level{4 * k + 1}"] = level
        values[f"level{4 * k + 2}"] = level
        level -= down * 1e-3
        values[f"level{4 * k + 3}"] = level
    return values


def test_code_charges_known_answers():
    charges = packet_post.code_charges(segment_values(), 3)
    assert charges["cint_pf"] == pytest.approx(1.0, rel=1e-6)
    assert charges["q_minus_fc"] == pytest.approx(list(MINUS_MV), abs=1e-6)
    assert charges["q_plus_fc"] == pytest.approx(list(PLUS_MV), abs=1e-6)
    # half the step's drop is twice Cint and twice each charge
    charges = packet_post.code_charges(segment_values(drop=0.5e-3), 3)
    assert charges["cint_pf"] == pytest.approx(2.0, rel=1e-6)
    assert charges["q_minus_fc"][2] == pytest.approx(19.2, abs=1e-6)
    # a leak pulling the output down 0.4 mV over the 4 us drift window is 1 mV of a 2 mV ramp
    values = segment_values(drop=2e-3) | {"drift1": 0.5996}
    assert packet_post.code_charges(values, 3)["cint_pf"] == pytest.approx(1.0, rel=1e-6)


def test_code_charges_with_cint_from_an_earlier_run():
    values = segment_values()
    for name in ("drift0", "drift1", "ramp0", "ramp1"):
        del values[name]
    charges = packet_post.code_charges(values, 3, cint_pf=1.5)
    assert charges["cint_pf"] == 1.5
    assert charges["q_plus_fc"] == pytest.approx([1.5 * q for q in PLUS_MV], abs=1e-6)
    assert charges["q_minus_fc"] == pytest.approx([1.5 * q for q in MINUS_MV], abs=1e-6)
    with pytest.raises(MeasureError):
        packet_post.code_charges(values, 3)
    for cint in (0.0, -1.0, math.nan):
        with pytest.raises(MeasureError):
            packet_post.code_charges(values, 3, cint_pf=cint)


def test_code_charges_reads_only_the_segments_run():
    values = segment_values(MINUS_MV[:1], PLUS_MV[:1])
    charges = packet_post.code_charges(values, 1)
    assert charges["q_minus_fc"] == pytest.approx([12.0], abs=1e-6)
    assert charges["q_plus_fc"] == pytest.approx([11.9], abs=1e-6)
    with pytest.raises(MeasureError):
        packet_post.code_charges(values, 2)
    for segments in (0, 4):
        with pytest.raises(MeasureError):
            packet_post.code_charges(segment_values(), segments)


def test_code_charges_fail_on_a_swapped_sign_or_a_missing_measure():
    # a -Q packet in segment 2 that moved the output down
    with pytest.raises(MeasureError):
        packet_post.code_charges(segment_values((12.0, -10.8, 9.6)), 3)
    # a +Q packet that moved it up
    with pytest.raises(MeasureError):
        packet_post.code_charges(segment_values(plus=(11.9, 10.7, -9.5)), 3)
    for name in ("level5", "level11", "ramp1", "drift0"):
        values = segment_values()
        del values[name]
        with pytest.raises(MeasureError):
            packet_post.code_charges(values, 3)
    values = segment_values()
    values["level7"] = math.nan
    with pytest.raises(MeasureError):
        packet_post.code_charges(values, 3)


def test_code_charges_fail_when_an_idle_cycle_moves_the_output():
    # 1 mV in the idle cycle between the packets of segment 2
    values = segment_values()
    values["level6"] += 1e-3
    values["level7"] += 1e-3
    with pytest.raises(MeasureError):
        packet_post.code_charges(values, 3)
    # and in the idle cycle that starts segment 3
    values = segment_values()
    for n in range(8, 12):
        values[f"level{n}"] -= 1e-3
    with pytest.raises(MeasureError):
        packet_post.code_charges(values, 3)


def tap_values(segments=3):
    # taps at codes 0, 32 and 63 of a 0.6 V ladder of 160 units
    values = {"vref_level": 0.6}
    for k, tap in zip(range(1, segments + 1), (0.0, 0.12, 0.23625)):
        values |= {f"rest_n{k}": tap, f"rest_p{k}": tap, f"open_minus{k}": tap, f"start_plus{k}": tap}
    return values


def test_tap_settling_known_answers_in_both_orders():
    assert packet_post.tap_settling_pct(tap_values(), 3) == 0.0
    # the -Q plate of segment 3 is 0.36375 mV above its tap: 0.1 % of its swing
    values = tap_values()
    values["open_minus3"] += 0.36375e-3
    assert packet_post.tap_settling_pct(values, 3) == pytest.approx(0.1, rel=1e-6)
    # a +Q plate 0.96 mV below its tap at code 32 is worse, 0.2 %
    values["start_plus2"] -= 0.96e-3
    assert packet_post.tap_settling_pct(values, 3) == pytest.approx(0.2, rel=1e-6)
    # the worse one first, above its tap at code 0
    values = tap_values()
    values["start_plus1"] += 1.2e-3
    values["open_minus3"] -= 0.36375e-3
    assert packet_post.tap_settling_pct(values, 3) == pytest.approx(0.2, rel=1e-6)


def test_tap_settling_fails_on_a_missing_or_impossible_level():
    values = tap_values()
    del values["rest_n2"]
    with pytest.raises(MeasureError):
        packet_post.tap_settling_pct(values, 3)
    assert packet_post.tap_settling_pct(values, 1) == 0.0
    values = tap_values()
    values["rest_p3"] = 0.55
    with pytest.raises(MeasureError):
        packet_post.tap_settling_pct(values, 3)
    with pytest.raises(MeasureError):
        packet_post.tap_settling_pct(tap_values(), 4)
