"""Figures from the logic bench's logs and the OpenROAD flow's reports."""

import json
import math
import re

from radmote.measure import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text, names):
    """The value of each `name = number` line named, which must be printed exactly once."""
    found = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
        matches = pattern.findall(text)
        if not matches:
            raise MeasureError(f"{name} is missing")
        if len(matches) > 1:
            raise MeasureError(f"{name} is printed {len(matches)} times")
        if not re.fullmatch(NUMBER, matches[0]):
            raise MeasureError(f"{name} = {matches[0]} is not a number")
        value = float(matches[0])
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {matches[0]} is not finite")
        found[name] = value
    return found


def count(value, name):
    """A figure that counts something: a whole number, not negative."""
    if value < 0 or value != int(value):
        raise MeasureError(f"{name} = {value} is no count")
    return int(value)


def route_drc_errors(metrics_text):
    """Violations left by the detailed router, from the route stage's metrics (JSON)."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"route metrics unreadable: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasureError("route metrics are not a table")
    key = "detailedroute__route__drc_errors"
    if key not in metrics or isinstance(metrics[key], bool) or not isinstance(metrics[key], (int, float)):
        raise MeasureError(f"{key} missing from the route metrics")
    return count(metrics[key], key)


def corner_power_w(report_text, corner):
    """Total power of one corner's section of the flow's report_power, in watts.

    Every section opens with `Corner: NAME` and ends with its `Total` row.
    """
    sections = re.split(r"^Corner:\s*", report_text, flags=re.MULTILINE)
    totals = []
    for section in sections[1:]:
        lines = section.splitlines()
        if not lines or lines[0].strip() != corner:
            continue
        for line in lines[1:]:
            if line.startswith("Corner:") or line.startswith("===="):
                break
            fields = line.split()
            if fields and fields[0] == "Total":
                if len(fields) < 5 or not all(re.fullmatch(NUMBER, field) for field in fields[1:5]):
                    raise MeasureError(f"garbled Total row at corner {corner}: {line.strip()}")
                totals.append(float(fields[4]))
                break
        else:
            raise MeasureError(f"no Total row at corner {corner}")
    if len(totals) != 1:
        raise MeasureError(f"{len(totals)} power sections for corner {corner}")
    if totals[0] <= 0:
        raise MeasureError(f"power of {totals[0]} W at corner {corner}")
    return totals[0]


def worst_slacks(corners):
    """Worst setup and hold slack over the corners, from {corner: {setup_slack_ns, hold_slack_ns}}."""
    if len(corners) < 2:
        raise MeasureError(f"timing at {len(corners)} corner(s), two are needed")
    setup = min(figures_of["setup_slack_ns"] for figures_of in corners.values())
    hold = min(figures_of["hold_slack_ns"] for figures_of in corners.values())
    return setup, hold


def violations(drc_errors, antenna_nets, unrouted_nets):
    """Routing DRC violations plus antenna violations plus unrouted nets."""
    return (count(drc_errors, "drc_errors") + count(antenna_nets, "antenna_nets")
            + count(unrouted_nets, "unrouted_nets"))
