import pathlib
import subprocess
import sys

import pytest

from radmote.measure import (MeasureError, conversion_error_pct, decode_count,
                             packet_charges, parse_values, ramp_capacitance)


def test_parse_values_keeps_numbers_and_last_value():
    text = "trim_done_us  =  4.2e-05 from= 0\nnoise line\nr0 = 0.6\nr0 = 0.61\n"
    values = parse_values(text)
    assert values == {"trim_done_us": 4.2e-05, "r0": 0.61}


def test_decode_count_positive_and_negative():
    vdd = 1.8
    bits = lambda text: [vdd if c == "1" else 0.0 for c in text]
    assert decode_count(bits("00000000000000101000"), vdd) == 40
    assert decode_count(bits("11111111111111011000"), vdd) == -40
    assert decode_count(bits("01111111111111111111"), vdd) == (1 << 19) - 1


def test_decode_code_unsigned():
    vdd = 1.62
    bits = lambda text: [vdd if c == "1" else 0.0 for c in text]
    assert decode_count(bits("10000"), vdd, signed=False) == 16
    assert decode_count(bits("01111"), vdd, signed=False) == 15
    assert decode_count(bits("10000"), vdd) == -16


def test_decode_count_rejects_a_level_between_rails():
    with pytest.raises(MeasureError):
        decode_count([0.0] * 19 + [0.9], 1.8)
    with pytest.raises(MeasureError):
        decode_count([], 1.8)


def test_ramp_capacitance_known_answer_and_sign():
    assert ramp_capacitance(100e-12, 40e-6, 0.602, 0.598) == pytest.approx(1e-12, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        ramp_capacitance(100e-12, 40e-6, 0.598, 0.602)
    with pytest.raises(MeasureError):
        ramp_capacitance(100e-12, 0.0, 0.602, 0.598)


def test_packet_charges_unequal_in_both_orders():
    cint = 1e-12
    levels = [0.600, 0.611, 0.622, 0.633, 0.624, 0.615, 0.606]
    q_plus, q_minus = packet_charges(levels, cint)
    assert q_minus == pytest.approx(11e-15, rel=1e-6, abs=0)
    assert q_plus == pytest.approx(9e-15, rel=1e-6, abs=0)
    levels = [0.600, 0.609, 0.618, 0.627, 0.616, 0.605, 0.594]
    q_plus, q_minus = packet_charges(levels, cint)
    assert q_minus == pytest.approx(9e-15, rel=1e-6, abs=0)
    assert q_plus == pytest.approx(11e-15, rel=1e-6, abs=0)


def test_packet_charges_rejects_swapped_signs_and_short_input():
    with pytest.raises(MeasureError):
        packet_charges([0.6, 0.59, 0.58, 0.57, 0.58, 0.59, 0.6], 1e-12)
    with pytest.raises(MeasureError):
        packet_charges([0.6, 0.61], 1e-12)


def test_conversion_error_uses_the_packet_of_the_right_sign():
    error, expected = conversion_error_pct(40, 1e-9, 400e-6, 12e-15, 10e-15)
    assert expected == pytest.approx(40.0)
    assert error == pytest.approx(0.0)
    error, expected = conversion_error_pct(-40, -1e-9, 400e-6, 12e-15, 10e-15)
    assert expected == pytest.approx(-400 / 12)
    assert error == pytest.approx(100 * (40 - 400 / 12) / (400 / 12))
    error, _ = conversion_error_pct(20, 1e-9, 400e-6, 10e-15, 10e-15)
    assert error == pytest.approx(50.0)


def test_conversion_error_rejects_bad_input():
    with pytest.raises(MeasureError):
        conversion_error_pct(40, 0.0, 400e-6, 10e-15, 10e-15)
    with pytest.raises(MeasureError):
        conversion_error_pct(40, 1e-9, 400e-6, 10e-15, 0.0)


def test_trip_point_steps_back_half_a_period():
    from radmote.measure import trip_point
    assert trip_point(0.585, -300.0, 1e-6) == pytest.approx(0.58515)
    assert trip_point(0.615, 300.0, 1e-6) == pytest.approx(0.61485)
    with pytest.raises(MeasureError):
        trip_point(0.6, 300.0, 0.0)


def test_trim_residues_known_answer_both_orders():
    from radmote.measure import trim_residues
    hi, lo = trim_residues(0.602, 0.619, 0.586, 0.615, 0.585, 0.6)
    assert hi == pytest.approx(0.002)
    assert lo == pytest.approx(0.001)
    hi, lo = trim_residues(0.602, 0.618, 0.585, 0.615, 0.585, 0.6)
    assert hi == pytest.approx(0.001)
    assert lo == pytest.approx(0.002)
    with pytest.raises(MeasureError):
        trim_residues(0.6, 0.62, 0.58, 0.585, 0.615, 0.6)


def test_leakage_sign_and_size():
    from radmote.measure import leakage
    assert leakage(0.6, 0.5995, 100e-6, 1e-12) == pytest.approx(5e-12, rel=1e-6, abs=0)
    assert leakage(0.6, 0.6005, 100e-6, 1e-12) == pytest.approx(-5e-12, rel=1e-6, abs=0)
    assert leakage(0.6, 0.599, 100e-6, 1e-12) == pytest.approx(10e-12, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        leakage(0.6, 0.599, 100e-6, 0.0)


def two_pole_loop(frequency, dc_gain, pole1, pole2):
    import numpy as np
    s = 1j * np.asarray(frequency) / 1.0
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_of_a_two_pole_loop():
    import numpy as np
    from radmote.measure import phase_margin
    frequency = np.logspace(0, 9, 2000)
    gain = two_pole_loop(frequency, 1e4, 100.0, 2e6)
    margin, crossover = phase_margin(frequency, gain)
    # |T| = 1 near 1 MHz, where the phase is -90 - atan(fc/2e6)
    fc = crossover
    assert abs(np.abs(two_pole_loop([fc], 1e4, 100.0, 2e6))[0] - 1) < 0.01
    assert margin == pytest.approx(90 - np.degrees(np.arctan(fc / 2e6)), abs=0.2)
    assert 6e5 < fc < 1.1e6


def test_phase_margin_sees_the_closer_second_pole():
    import numpy as np
    from radmote.measure import phase_margin
    frequency = np.logspace(0, 9, 2000)
    wide, _ = phase_margin(frequency, two_pole_loop(frequency, 1e4, 100.0, 4e6))
    narrow, _ = phase_margin(frequency, two_pole_loop(frequency, 1e4, 100.0, 5e5))
    assert wide > 70 and narrow < 45


def test_phase_margin_rejects_no_crossing_and_bad_frequencies():
    import numpy as np
    from radmote.measure import phase_margin
    with pytest.raises(MeasureError):
        phase_margin([1, 10, 100], [0.5, 0.4, 0.3])
    with pytest.raises(MeasureError):
        phase_margin([10, 1], [2, 0.5])


def test_tian_loop_gain_recovers_a_unilateral_loop():
    from radmote.measure import tian_loop_gain
    # where one injection sees an ideal source, its ratio is unbounded and the
    # combination returns the other injection's ratio
    for loop in (50.0, 3 - 4j, 0.5):
        assert tian_loop_gain(loop, 1e12) == pytest.approx(loop, rel=1e-6)
        assert tian_loop_gain(1e12, loop) == pytest.approx(loop, rel=1e-6)
    assert tian_loop_gain(10.0, 1e12) != pytest.approx(5.0, rel=0.1)


def test_read_columns_rejects_a_garbled_file(tmp_path):
    from radmote.measure import read_columns
    path = tmp_path / "loop.txt"
    path.write_text("frequency tv tv ti ti\n1 2 3 4\n")
    with pytest.raises(MeasureError):
        read_columns(path, 5)
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "missing.txt", 5)


def test_settle_time_known_answer_and_zero_when_early():
    import numpy as np
    from radmote.measure import settle_time
    time = np.linspace(0, 100e-6, 1001)
    current = 1e-6 * (1 - np.exp(-time / 10e-6))
    # within 5% once exp(-t/10us) < 0.05 (about 30 us), final value taken at 100 us
    assert settle_time(time, current, 10e-6) == pytest.approx(20e-6, abs=0.3e-6)
    assert settle_time(time, current, 50e-6) == 0.0
    slower = 1e-6 * (1 - np.exp(-time / 20e-6))
    final = 1 - np.exp(-5.0)
    expected = -20e-6 * np.log(1 - 0.95 * final) - 10e-6
    assert settle_time(time, slower, 10e-6) == pytest.approx(expected, abs=0.2e-6)


def test_settle_time_rejects_short_runs_and_zero_current():
    import numpy as np
    from radmote.measure import settle_time
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(MeasureError):
        settle_time(time, np.ones(11), 20e-6)
    with pytest.raises(MeasureError):
        settle_time(time, np.zeros(11), 1e-6)


def test_rise_level_finds_the_lowest_supply():
    from radmote.measure import rise_level
    supply = [0.0, 0.5, 1.0, 1.5, 1.6, 1.8, 1.8]
    signal = [0.0, 0.0, 0.0, 0.0, 1.6, 1.8, 1.8]
    assert rise_level(supply, signal) == pytest.approx(1.6)
    with pytest.raises(MeasureError):
        rise_level(supply, [0.0] * 7)


def test_input_noise_divides_by_gain():
    from radmote.measure import input_noise
    assert input_noise(496e-6, 7.0) == pytest.approx(70.86e-6, rel=1e-3)
    assert input_noise(496e-6, 3.5) == pytest.approx(2 * 70.86e-6, rel=1e-3)
    with pytest.raises(MeasureError):
        input_noise(496e-6, 0.0)


def test_run_post_fails_on_a_missing_log(tmp_path, monkeypatch):
    from radmote.measure import bench_values, run_post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        run_post(bench_values)
    assert stop.value.code == 1
    (tmp_path / "run.log").write_text("r0 = 0.6\n")
    assert bench_values() == {"r0": 0.6}


RUSAGE_TRAN = """Total iterations = 2251
Transient iterations = 2248
Transient timepoints = 1125
Accepted timepoints = 1125
Rejected timepoints = 7
Transient iterations for the last time point = 0
"""


def test_run_cost_reads_the_transient_counts():
    from radmote.measure import run_cost
    assert run_cost(RUSAGE_TRAN) == (2248, 1125, 7)
    # a second print (a later analysis) wins over the first
    later = RUSAGE_TRAN.replace("2248", "9000").replace("= 7", "= 70")
    assert run_cost(RUSAGE_TRAN + later) == (9000, 1125, 70)


def test_run_cost_of_a_deck_without_transient():
    from radmote.measure import run_cost
    text = "Total iterations = 340\nTransient iterations = 0\nAccepted timepoints = 0\n"
    assert run_cost(text) == (340, 0, 0)


def test_run_cost_fails_without_rusage():
    from radmote.measure import run_cost
    with pytest.raises(MeasureError):
        run_cost("Note: Simulation executed from .control section\n")
    with pytest.raises(MeasureError):
        run_cost("Total iterations = 12\nTransient iterations = 10\n")
    with pytest.raises(MeasureError):
        run_cost("Total iterations = twelve\n")


def test_tail_margin_known_answer_and_bad_input():
    from radmote.measure import tail_margin
    assert tail_margin(1.62, 1.28, 0.12) == pytest.approx(0.22)
    assert tail_margin(1.62, 1.28, 0.24) == pytest.approx(0.10)
    with pytest.raises(MeasureError):
        tail_margin(1.62, 1.70, 0.12)
    with pytest.raises(MeasureError):
        tail_margin(1.62, 1.28, -0.12)


def test_leak_mismatch_summary_picks_the_worst_of_either_sign(tmp_path):
    root = pathlib.Path(__file__).resolve().parents[1]

    def summary(currents):
        for sample, current in enumerate(currents, start=1):
            folder = tmp_path / f"spec/leak/fast_hot_sample_{sample}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "post.log").write_text(f"i_signed_pa = {current}\ni_pa = {abs(current)}\n")
        return subprocess.run([sys.executable, str(root / "benches/leak_post.py"), "--mismatch", str(tmp_path)],
                              capture_output=True, text=True)

    result = summary([0.002, -0.005, 0.001])
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if ":" not in line)
    assert float(figures["i_worst_pa"]) == pytest.approx(0.005)
    assert float(figures["i_mean_pa"]) == pytest.approx(-0.000667, abs=1e-6)
    result = summary([-0.002, 0.005, 0.001])
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if ":" not in line)
    assert float(figures["i_worst_pa"]) == pytest.approx(0.005)

    (tmp_path / "spec/leak/fast_hot_sample_2/post.log").write_text("i_pa = 0.005\n")
    assert subprocess.run([sys.executable, str(root / "benches/leak_post.py"), "--mismatch", str(tmp_path)],
                          capture_output=True, text=True).returncode != 0
    assert subprocess.run([sys.executable, str(root / "benches/leak_post.py"), "--mismatch", str(tmp_path / "none")],
                          capture_output=True, text=True).returncode != 0


def search(reset, threshold, gain=7.0, lsb=1.4e-3, offset=0.0):
    """Preamp differences of a 5-bit search against vref and the final code's against its threshold.

    All levels are against vref. A code c puts the trip at offset + (c - 16) lsb, a
    bit is kept while the input lies above the trip, and the difference is gain times
    the trip less the input.
    """
    trip = lambda code: offset + (code - 16) * lsb
    code, tests = 0, []
    for bit in range(4, -1, -1):
        difference = gain * (trip(code | 1 << bit) - reset)
        tests.append(difference)
        if difference < 0:
            code |= 1 << bit
    return tests, gain * (threshold + trip(code) - reset), code


def test_trimmed_trip_from_the_kept_bit():
    from radmote.measure import trimmed_trip
    # Reset 0.8 mV above vref keeps code 16 (bit 4) and 0.6 mV below keeps 15 (bit 0). Both
    # leave the trip 0.8 mV below the reset level, so the high trip sits 14.2 mV above
    # it and the low one 15.8 mV below.
    for reset, code in ((0.8e-3, 16), (-0.6e-3, 15)):
        for threshold, expected in ((15e-3, 14.2e-3), (-15e-3, -15.8e-3)):
            tests, restore, found = search(reset, threshold)
            assert found == code
            trip, gain = trimmed_trip(tests, restore, code, threshold)
            assert trip == pytest.approx(expected, rel=1e-9, abs=0)
            assert gain == pytest.approx(7.0, rel=1e-9)

    # A kept bit in the middle (code 20, bit 2), with another gain and an offset, so that
    # code 20 trips at 5.9 mV against a reset level of 6.2 mV
    tests, restore, code = search(6.2e-3, -15e-3, gain=3.5, offset=0.3e-3)
    assert code == 20
    assert trimmed_trip(tests, restore, code, -15e-3) == pytest.approx((-15.3e-3, 3.5), rel=1e-9)

    # Taking the last test instead of the kept bit's would be 1.4 mV off
    tests, restore, code = search(0.8e-3, 15e-3)
    assert trimmed_trip(tests, restore, 17, 15e-3)[0] != pytest.approx(14.2e-3, abs=0.1e-3)


def test_trimmed_trip_rejects_a_bad_code_or_sign():
    from radmote.measure import trimmed_trip
    tests, restore, code = search(0.8e-3, 15e-3)
    for bad in ((tests, restore, 0, 15e-3), (tests, restore, 32, 15e-3), (tests, restore, code, 0.0),
                (tests, -restore, code, 15e-3), (tests, restore, code, -15e-3)):
        with pytest.raises(MeasureError):
            trimmed_trip(*bad)


def test_settling_constant_known_answer():
    import math
    from radmote.measure import settling_constant
    assert settling_constant(0.0, 1 - math.exp(-2), 1.0, 0.2e-6) == pytest.approx(0.1e-6, rel=1e-9, abs=0)
    assert settling_constant(-8e-3, -0.1e-3 - 7.9e-3 * math.exp(-4), -0.1e-3, 0.5e-6) == pytest.approx(
        0.125e-6, rel=1e-9, abs=0)
    for bad in ((1.0, 0.5, 0.0, 0.0), (0.0, 1.5, 1.0, 1e-7), (0.0, -0.5, 1.0, 1e-7), (1.0, 0.5, 1.0, 1e-7)):
        with pytest.raises(MeasureError):
            settling_constant(*bad)
