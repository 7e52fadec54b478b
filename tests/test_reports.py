import importlib.util
import json
from pathlib import Path

import pytest

from radmote.measure import MeasureError
from radmote.reports import corner_power_w, count, figures, route_drc_errors, violations, worst_slacks

ROOT = Path(__file__).resolve().parents[1]

POWER = """finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.86e-06   2.49e-07   1.45e-06   4.56e-06  37.9%
Total                  5.81e-06   2.58e-06   3.63e-06   1.20e-05 100.0%
                          48.3%      21.5%      30.2%
Corner: typ
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.69e-06   3.15e-07   1.84e-07   4.19e-06  38.8%
Total                  7.34e-06   3.27e-06   1.86e-07   1.08e-05 100.0%
                          68.0%      30.3%       1.7%

==========================================================================
"""


def test_figures_known_answer():
    text = "miss: start-up: high code 31\nchecks = 495\nfailures = 0\nslack = -0.25\n"
    assert figures(text, ["failures", "checks", "slack"]) == {"failures": 0, "checks": 495, "slack": -0.25}


def test_figures_missing_repeated_or_garbled_fail():
    with pytest.raises(MeasureError):
        figures("checks = 12\n", ["failures"])
    with pytest.raises(MeasureError):
        figures("failures = 0\nfailures = 3\n", ["failures"])
    with pytest.raises(MeasureError):
        figures("failures = x\n", ["failures"])
    with pytest.raises(MeasureError):
        figures("failures = nan\n", ["failures"])
    with pytest.raises(MeasureError):
        figures("failures = 3 of 4\n", ["failures"])
    with pytest.raises(MeasureError):
        figures("", ["failures"])


def test_count_rejects_negative_and_fractions():
    assert count(4.0, "nets") == 4
    with pytest.raises(MeasureError):
        count(-1.0, "nets")
    with pytest.raises(MeasureError):
        count(0.5, "nets")


def test_route_drc_errors_known_answer():
    text = json.dumps({"detailedroute__route__drc_errors__iter:0": 264, "detailedroute__route__drc_errors": 3})
    assert route_drc_errors(text) == 3


def test_route_drc_errors_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        route_drc_errors(json.dumps({"detailedroute__route__drc_errors__iter:0": 0}))
    with pytest.raises(MeasureError):
        route_drc_errors('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(MeasureError):
        route_drc_errors(json.dumps({"detailedroute__route__drc_errors": "0"}))
    with pytest.raises(MeasureError):
        route_drc_errors(json.dumps({"detailedroute__route__drc_errors": True}))
    with pytest.raises(MeasureError):
        route_drc_errors(json.dumps([0]))
    with pytest.raises(MeasureError):
        route_drc_errors("")


def test_corner_power_known_answer():
    assert corner_power_w(POWER, "typ") == pytest.approx(10.8e-6)
    assert corner_power_w(POWER, "slow") == pytest.approx(12.0e-6)


def test_corner_power_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        corner_power_w(POWER, "fast")
    with pytest.raises(MeasureError):
        corner_power_w(POWER.replace("1.08e-05", "-nan"), "typ")
    with pytest.raises(MeasureError):
        corner_power_w(POWER.replace("Total                  7.34e-06", "Sum 7.34e-06"), "typ")
    with pytest.raises(MeasureError):
        corner_power_w(POWER + POWER, "typ")
    with pytest.raises(MeasureError):
        corner_power_w("", "typ")


def test_worst_slacks_in_both_orders():
    slow = {"setup_slack_ns": 390.2, "hold_slack_ns": 0.76}
    fast = {"setup_slack_ns": 396.0, "hold_slack_ns": 0.12}
    assert worst_slacks({"slow": slow, "fast": fast}) == (390.2, 0.12)
    assert worst_slacks({"fast": fast, "slow": slow}) == (390.2, 0.12)
    slow, fast = {"setup_slack_ns": 5.0, "hold_slack_ns": -0.2}, {"setup_slack_ns": -1.0, "hold_slack_ns": 0.3}
    assert worst_slacks({"slow": slow, "fast": fast}) == (-1.0, -0.2)
    assert worst_slacks({"fast": fast, "slow": slow}) == (-1.0, -0.2)


def test_worst_slacks_needs_two_corners():
    with pytest.raises(MeasureError):
        worst_slacks({"slow": {"setup_slack_ns": 1.0, "hold_slack_ns": 1.0}})


def test_violations_add_up():
    assert violations(2, 1, 3) == 6
    assert violations(0, 0, 0) == 0
    with pytest.raises(MeasureError):
        violations(0, -1, 0)


def load_runner():
    spec = importlib.util.spec_from_file_location("run_logic", ROOT / "benches/logic/run_logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_logic_runner_fails_on_a_bench_that_does_not_build(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial $display(\"failures = 0\") endmodule\n")
    with pytest.raises(MeasureError):
        load_runner().simulate("broken", [broken], tmp_path)


def test_logic_runner_log_without_failures_fails(tmp_path):
    silent = tmp_path / "silent.sv"
    silent.write_text("module silent; initial begin $display(\"checks = 3\"); $finish; end endmodule\n")
    log = load_runner().simulate("silent", [silent], tmp_path)
    with pytest.raises(MeasureError):
        figures(log, ["failures", "checks"])
