import importlib.util
from pathlib import Path

import numpy as np
import pytest

from radmote.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cmpcost_post", ROOT / "benches/cmpcost_post.py")
cmpcost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cmpcost)


def test_step_fit_finds_the_trip_between_the_decisions():
    dv = np.array([-2e-3, -1e-3, 1e-3, 3e-3])
    high = np.array([False, False, True, True])
    trip, wrong = cmpcost.step_fit(dv, high)
    assert trip == pytest.approx(0.0) and wrong == 0


def test_step_fit_ignores_input_order_and_counts_a_wrong_decision():
    dv = np.array([5, 3, -1, 1, -5, 4, -3, 2, -4, -2]) * 1e-3
    high = np.array([True, False, False, True, False, True, False, True, False, False])
    trip, wrong = cmpcost.step_fit(dv, high)
    assert wrong == 1
    assert trip == pytest.approx(0.0)


def test_step_fit_keeps_the_sign_of_the_trip():
    dv = np.array([4e-3, 5e-3, 7e-3, 8e-3])
    high = np.array([False, False, True, True])
    assert cmpcost.step_fit(dv, high)[0] == pytest.approx(6e-3)
    assert cmpcost.step_fit(-dv, ~high)[0] == pytest.approx(-6e-3)


def test_step_fit_needs_both_decisions():
    with pytest.raises(MeasureError):
        cmpcost.step_fit(np.array([1e-3, 2e-3]), np.array([True, True]))


def test_first_fall_takes_the_earlier_node():
    time = np.linspace(0, 10e-9, 11)
    data = {"time": time, "a": np.where(time >= 6e-9, 0.0, 1.8), "b": np.where(time >= 3e-9, 0.0, 1.8)}
    assert cmpcost.first_fall(data, ["a", "b"], 0, 10e-9) == pytest.approx(3e-9)
    assert cmpcost.first_fall(data, ["b", "a"], 0, 10e-9) == pytest.approx(3e-9)
    assert cmpcost.first_fall(data, ["a"], 0, 5e-9) is None


def test_cost_between_subtracts_the_first_print():
    text = ("cost_from = 4e-6\nTransient iterations = 1000\nAccepted timepoints = 300\n"
            "Rejected timepoints = 50\ncost_to = 9e-5\nTransient iterations = 3500\n"
            "Accepted timepoints = 800\nRejected timepoints = 120\n")
    assert cmpcost.cost_between(text) == {"Transient iterations": 2500, "Accepted timepoints": 500,
                                          "Rejected timepoints": 70}


def test_cost_between_rejects_a_missing_print():
    with pytest.raises(MeasureError):
        cmpcost.cost_between("cost_from = 4e-6\nTransient iterations = 1000\n")
    with pytest.raises(MeasureError):
        cmpcost.cost_between("no rusage here")
