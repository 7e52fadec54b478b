import pytest

from radmote.measure import (MeasureError, drift_current, readback_error_pct, registered_trip, step_capacitance,
                             walk_trip)

STRETCH = (62.55e-6, 88.5e-6)


def test_walk_trip_inside_the_slow_stretch():
    values = {"lo_s": 70.0e-6, "trip_lo_v": 0.585}
    assert walk_trip(values, "lo_s", "trip_lo_v", STRETCH, 1e-6) == 0.585


def test_walk_trip_outside_the_stretch_or_missing_is_none():
    early = {"lo_s": 61.0e-6, "trip_lo_v": 0.592}
    assert walk_trip(early, "lo_s", "trip_lo_v", STRETCH, 1e-6) is None
    first_cycle = {"lo_s": 63.0e-6, "trip_lo_v": 0.592}
    assert walk_trip(first_cycle, "lo_s", "trip_lo_v", STRETCH, 1e-6) is None
    late = {"lo_s": 90.0e-6, "trip_lo_v": 0.580}
    assert walk_trip(late, "lo_s", "trip_lo_v", STRETCH, 1e-6) is None
    assert walk_trip({}, "lo_s", "trip_lo_v", STRETCH, 1e-6) is None


def test_walk_trip_rejects_garbled_input():
    with pytest.raises(MeasureError):
        walk_trip({"trip_lo_v": 0.585}, "lo_s", "trip_lo_v", STRETCH, 1e-6)
    with pytest.raises(MeasureError):
        walk_trip({"lo_s": 70e-6, "trip_lo_v": float("nan")}, "lo_s", "trip_lo_v", STRETCH, 1e-6)
    with pytest.raises(MeasureError):
        walk_trip({"lo_s": 70e-6, "trip_lo_v": 0.585}, "lo_s", "trip_lo_v", (88.5e-6, 62.55e-6), 1e-6)


def test_step_capacitance_known_answer_and_background():
    assert step_capacitance(100e-12, 20e-6, -2e-3, 0.0, 40e-6) == pytest.approx(1e-12)
    # 1 pA of background takes 40 uV over the 40 us drift window and 20 uV over the step
    assert step_capacitance(100e-12, 20e-6, -2.02e-3, -40e-6, 40e-6) == pytest.approx(1e-12)
    assert step_capacitance(100e-12, 20e-6, -1e-3, 0.0, 40e-6) == pytest.approx(2e-12)


def test_step_capacitance_rejects_a_ramp_of_the_wrong_sign():
    with pytest.raises(MeasureError):
        step_capacitance(100e-12, 20e-6, 2e-3, 0.0, 40e-6)
    with pytest.raises(MeasureError):
        step_capacitance(100e-12, 20e-6, -2e-3, 0.0, 0.0)


def test_drift_current_sign_and_size():
    # a current into the node drives the output down
    assert drift_current(-40e-9, 40e-6, 1e-12) == pytest.approx(1e-15)
    assert drift_current(80e-9, 40e-6, 1e-12) == pytest.approx(-2e-15)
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
