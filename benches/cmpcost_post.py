"""Decisions, kickback, decision time and run cost of the comparator cost deck."""

import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from radmote.measure import MeasureError, bench_folder, print_run_cost, read_columns, run_post

PERIOD_S = 1e-6
RISE_S = 0.5e-6
EDGE_S = 2e-9
FIRST_S, LAST_S = 4e-6, 90e-6
KICK_WINDOW_S = 50e-9
SAMPLE_DELAY_S = 0.4e-6
COLUMNS = ["time", "clk", "out", "th_hi", "th_lo", "cmp_hi", "cmp_lo", "i_win",
           "hi_setb", "hi_resetb", "lo_setb", "lo_resetb"]

# Phase bins of a cycle for the time-point profile, from the falling edge at 0
BINS = [("fall_ramp", 0, 2e-9), ("fall_after", 2e-9, 5e-9), ("fall_late", 5e-9, 50e-9),
        ("rise_ramp", 0.5e-6, 0.5e-6 + 2e-9), ("rise_after", 0.5e-6 + 2e-9, 0.5e-6 + 5e-9),
        ("rise_late", 0.5e-6 + 5e-9, 0.5e-6 + 50e-9)]


def at(data, name, t):
    return np.interp(t, data["time"], data[name])


def step_fit(dv, high):
    """Trip point of a decision sequence and the decisions that disagree with it."""
    order = np.argsort(dv)
    dv, high = dv[order], high[order]
    best = None
    for split in range(len(dv) + 1):
        errors = int(np.sum(high[:split])) + int(np.sum(~high[split:]))
        if best is None or errors < best[0]:
            best = (errors, split)
    errors, split = best
    if split == 0 or split == len(dv):
        raise MeasureError("the ramp did not cross the trip point")
    return 0.5 * (dv[split - 1] + dv[split]), errors


def first_fall(data, names, start, stop):
    """Earliest time after start at which any named node falls below mid-supply."""
    window = (data["time"] >= start) & (data["time"] <= stop)
    time = data["time"][window]
    found = []
    for name in names:
        low = np.nonzero(data[name][window] < 0.9)[0]
        if len(low):
            found.append(time[low[0]])
    return min(found) if found else None


def cost_between(text):
    """Transient iterations and time points between the two rusage prints."""
    prints = []
    for block in re.split(r"cost_(?:from|to) = ", text)[1:]:
        numbers = dict((name, int(value)) for name, value in
                       re.findall(r"^(Transient iterations|Accepted timepoints|Rejected timepoints)"
                                  r"\s*=\s*(\d+)", block, re.MULTILINE))
        prints.append(numbers)
    if len(prints) != 2 or any(len(numbers) != 3 for numbers in prints):
        raise MeasureError("expected two rusage prints in the log")
    return {name: prints[1][name] - prints[0][name] for name in prints[0]}


def main():
    folder = bench_folder()
    raw = read_columns(folder / "cmpcost.txt", len(COLUMNS))
    data = {name: raw[:, index] for index, name in enumerate(COLUMNS)}
    time = data["time"]
    vdd = float(np.max(data["clk"]))

    rises = np.arange(FIRST_S + RISE_S, LAST_S - PERIOD_S + RISE_S, PERIOD_S)
    falls = rises + RISE_S
    dv_hi = at(data, "out", rises) - at(data, "th_hi", rises)
    dv_lo = at(data, "out", rises) - at(data, "th_lo", rises)
    high_hi = at(data, "cmp_hi", rises + SAMPLE_DELAY_S) > 0.5 * vdd
    high_lo = at(data, "cmp_lo", rises + SAMPLE_DELAY_S) < 0.5 * vdd
    trip_hi, wrong_hi = step_fit(dv_hi, high_hi)
    trip_lo, wrong_lo = step_fit(dv_lo, high_lo)
    print(f"trip_hi_mv = {trip_hi * 1e3:.3f}")
    print(f"trip_lo_mv = {trip_lo * 1e3:.3f}")
    print(f"wrong_decisions = {wrong_hi + wrong_lo}")
    near = np.minimum(np.abs(dv_hi - trip_hi), np.abs(dv_lo - trip_lo))
    print(f"closest_overdrive_mv = {np.min(near) * 1e3:.3f}")

    # Decision time from clk at mid-supply to the first SR input falling
    delays = []
    for rise in rises:
        crossing = rise + EDGE_S / 2
        for side in ("hi", "lo"):
            fall = first_fall(data, [f"{side}_setb", f"{side}_resetb"], crossing, crossing + 0.4e-6)
            if fall is None:
                raise MeasureError(f"no decision of the {side} comparator after {rise * 1e6:.1f} us")
            delays.append(fall - crossing)
    print(f"decision_ns = {max(delays) * 1e9:.3f}")

    # Kickback as the peak step on the input and thresholds within 50 ns of each edge
    kicks = {"out": 0.0, "th_hi": 0.0, "th_lo": 0.0}
    for edge in np.concatenate([rises, falls]):
        window = (time >= edge) & (time <= edge + KICK_WINDOW_S)
        for name in kicks:
            base = at(data, name, edge)
            kicks[name] = max(kicks[name], float(np.max(np.abs(data[name][window] - base))))
    print(f"kick_in_mv = {kicks['out'] * 1e3:.4f}")
    print(f"kick_th_mv = {max(kicks['th_hi'], kicks['th_lo']) * 1e3:.4f}")

    window = (time >= rises[0] - RISE_S) & (time <= falls[-1])
    charge = np.trapezoid(data["i_win"][window], time[window])
    print(f"window_ua = {charge / (time[window][-1] - time[window][0]) * 1e6:.3f}")

    # Accepted time points a cycle by phase, and the smallest step in each phase
    cycles = len(rises)
    steps = np.diff(time)
    phase = np.mod(time[1:] - FIRST_S, PERIOD_S)
    counted = (time[1:] > FIRST_S) & (time[1:] <= falls[-1])
    binned = np.zeros(len(phase), dtype=bool)
    for name, start, stop in BINS:
        inside = counted & (phase >= start) & (phase < stop)
        binned |= inside
        print(f"points_{name} = {np.sum(inside) / cycles:.2f}")
        if np.any(inside):
            print(f"step_{name}_ps = {np.min(steps[inside]) * 1e12:.1f}")
    print(f"points_rest = {np.sum(counted & ~binned) / cycles:.2f}")

    text = (folder / "run.log").read_text()
    cost = cost_between(text)
    span = (LAST_S - FIRST_S) / PERIOD_S
    print(f"iterations_per_cycle = {cost['Transient iterations'] / span:.1f}")
    print(f"accepted_per_cycle = {cost['Accepted timepoints'] / span:.1f}")
    print(f"rejected_per_cycle = {cost['Rejected timepoints'] / span:.1f}")
    print_run_cost(text)


if __name__ == "__main__":
    run_post(main)
