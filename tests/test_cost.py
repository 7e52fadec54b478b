import os
import subprocess
import sys
from pathlib import Path

import pytest

from radmote.measure import (MeasureError, drift_current, readback_error_pct, registered_trip, step_capacitance,
                             walk_trip)

ROOT = Path(__file__).resolve().parents[1]

DOWN = {"slow_lo_s": 55.6e-6, "ref_lo_s": 56.6e-6, "ref_lo_v": 0.5889, "end_lo_s": 64.01e-6,
        "lo_s": 63.6e-6, "trip_lo_v": 0.5854}
UP = {"slow_hi_s": 64.7e-6, "ref_hi_s": 65.7e-6, "ref_hi_v": 0.6110, "end_hi_s": 73.01e-6,
      "hi_s": 72.7e-6, "trip_hi_v": 0.6145}


def trip_lo(values):
    return walk_trip(values, ("lo_s", "trip_lo_v"), "slow_lo_s", ("ref_lo_s", "ref_lo_v"), "end_lo_s", 1e-6)


def trip_hi(values):
    return walk_trip(values, ("hi_s", "trip_hi_v"), "slow_hi_s", ("ref_hi_s", "ref_hi_v"), "end_hi_s", 1e-6)


def test_walk_trip_level_and_slope_in_both_directions():
    level, slope = trip_lo(DOWN)
    assert level == 0.5854
    assert slope == pytest.approx(-500.0)
    level, slope = trip_hi(UP)
    assert level == 0.6145
    assert slope == pytest.approx(500.0)


def test_walk_trip_needs_both_bracketing_samples_in_the_stretch():
    # the earlier sample lies 1.5 periods back, so a trip 1.4 periods in is too early
    assert trip_lo(DOWN | {"lo_s": 57.15e-6, "trip_lo_v": 0.588625})[1] == pytest.approx(-500.0)
    assert trip_lo(DOWN | {"lo_s": 57.0e-6, "trip_lo_v": 0.5887}) is None
    assert trip_lo(DOWN | {"lo_s": 64.01e-6}) is not None
    assert trip_lo(DOWN | {"lo_s": 64.02e-6}) is None
    assert trip_lo({key: value for key, value in DOWN.items() if key not in ("lo_s", "trip_lo_v")}) is None


def test_walk_trip_rejects_garbled_input():
    with pytest.raises(MeasureError):
        trip_lo({key: value for key, value in DOWN.items() if key != "lo_s"})
    with pytest.raises(MeasureError):
        trip_lo(DOWN | {"trip_lo_v": float("nan")})
    for name in ("slow_lo_s", "ref_lo_s", "ref_lo_v", "end_lo_s"):
        with pytest.raises(MeasureError):
            trip_lo({key: value for key, value in DOWN.items() if key != name})
    with pytest.raises(MeasureError):
        trip_lo(DOWN | {"end_lo_s": 55.0e-6})
    with pytest.raises(MeasureError):
        trip_lo(DOWN | {"ref_lo_s": 55.0e-6})
    with pytest.raises(MeasureError):
        trip_lo(DOWN | {"ref_lo_s": 63.7e-6})


def test_step_capacitance_known_answer_and_background():
    assert step_capacitance(100e-12, 20e-6, -2e-3, 0.0, 40e-6) == pytest.approx(1e-12, rel=1e-6, abs=0)
    # 1 pA of background takes 40 uV over the 40 us drift window and 20 uV over the step
    assert step_capacitance(100e-12, 20e-6, -2.02e-3, -40e-6, 40e-6) == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert step_capacitance(100e-12, 20e-6, -1e-3, 0.0, 40e-6) == pytest.approx(2e-12, rel=1e-6, abs=0)


def test_step_capacitance_rejects_a_ramp_of_the_wrong_sign():
    with pytest.raises(MeasureError):
        step_capacitance(100e-12, 20e-6, 2e-3, 0.0, 40e-6)
    with pytest.raises(MeasureError):
        step_capacitance(100e-12, 20e-6, -2e-3, 0.0, 0.0)


def test_drift_current_sign_and_size():
    # a current into the node drives the output down
    assert drift_current(-40e-9, 40e-6, 1e-12) == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert drift_current(80e-9, 40e-6, 1e-12) == pytest.approx(-2e-15, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        drift_current(-40e-9, 40e-6, 0.0)


def test_readback_error_in_both_directions():
    assert readback_error_pct(11e-15, 10e-15) == pytest.approx(10.0)
    assert readback_error_pct(9.5e-15, 10e-15) == pytest.approx(5.0)
    assert readback_error_pct(-1e-12, -1e-12) == pytest.approx(0.0)
    assert readback_error_pct(-1e-12, 1e-12) == pytest.approx(200.0)


def test_readback_error_rejects_no_test_current_or_garbage():
    with pytest.raises(MeasureError):
        readback_error_pct(1e-15, 0.0)
    with pytest.raises(MeasureError):
        readback_error_pct(float("nan"), 1e-15)


def test_registered_trip_lies_one_period_of_ramp_back():
    # falling output at 0.5 mV a cycle, registered at 584.5 mV
    assert registered_trip(0.5845, -500.0, 1e-6) == pytest.approx(0.5850)
    # rising output at 0.5 mV a cycle, registered at 615.5 mV
    assert registered_trip(0.6155, 500.0, 1e-6) == pytest.approx(0.6150)
    with pytest.raises(MeasureError):
        registered_trip(0.6155, 500.0, 0.0)


TRIM_LOG = {"bias_95_s": 8.75e-6, "trim_done_s": 55.0e-6, "reset_v": 0.600, "vth_hi": 0.615, "vth_lo": 0.585,
            "vref_v": 0.600} | DOWN | UP
RUSAGE = "Total iterations = 40000\nTransient iterations = 39990\nAccepted timepoints = 7000\nRejected timepoints = 2200\n"


def run_trim_post(folder, values):
    (folder / "run.log").write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()) + RUSAGE)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches/trim_post.py")], env=env, capture_output=True, text=True)
    return result, dict(line.split(" = ") for line in result.stdout.splitlines())


def test_trim_post_residues(tmp_path):
    # low trip 585.9 mV and high 614.0 mV, one cycle of ramp back from where they registered
    result, figures = run_trim_post(tmp_path, TRIM_LOG)
    assert result.returncode == 0, result.stderr
    assert float(figures["residue_lo_mv"]) == pytest.approx(-0.9, abs=1e-3)
    assert float(figures["residue_hi_mv"]) == pytest.approx(-1.0, abs=1e-3)
    assert figures["within_3mv"] == "1"
    assert float(figures["cycles"]) == pytest.approx(46.2, abs=0.1)
    assert figures["iterations"] == "39990"


def test_trim_post_fails_the_sample_for_a_trip_off_the_slow_stretch(tmp_path):
    result, figures = run_trim_post(tmp_path, TRIM_LOG | {"lo_s": 56.9e-6, "trip_lo_v": 0.5887})
    assert result.returncode == 0, result.stderr
    assert figures["within_3mv"] == "0"
    assert "residue_lo_mv" not in figures
    missing = {key: value for key, value in TRIM_LOG.items() if key not in ("hi_s", "trip_hi_v")}
    assert run_trim_post(tmp_path, missing)[1]["within_3mv"] == "0"


def test_trim_post_fails_on_garbled_measures(tmp_path):
    assert run_trim_post(tmp_path, {key: value for key, value in TRIM_LOG.items() if key != "slow_hi_s"})[0].returncode == 1
    assert run_trim_post(tmp_path, TRIM_LOG | {"ref_lo_v": 0.5800})[0].returncode == 1
