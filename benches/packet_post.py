"""Packet charges, Cint, injection and the switch-off step from the packet deck's measures."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from radmote.measure import (MeasureError, bench_values, charge_asymmetry_pct, charge_injection, charge_memory_pct,
                             charge_to_transfer, packet_charge,
                             drift_corrected_capacitance, incremental_gain, need,
                             print_run_cost, run_post, sample_figures, spread, worst_deviation)

RAMP_A, RAMP_S, DRIFT_S = 100e-12, 10e-6, 2e-6
CYCLES = 12
IDLE_CYCLES = (2, 8, 10)
PREAMP_CYCLES = (1, 3, 9, 11)

# cycle of each packet and whether it removes charge from inm
MINUS, PLUS, MINUS_DOUBLE, PLUS_DOUBLE = 1, 3, 9, 11
PLUS_AFTER_PLUS, MINUS_AFTER_PLUS, MINUS_AFTER_MINUS, PLUS_AFTER_MINUS = 4, 5, 6, 7
REMOVING = {MINUS: True, PLUS: False, PLUS_AFTER_PLUS: False, MINUS_AFTER_PLUS: True,
            MINUS_AFTER_MINUS: True, PLUS_AFTER_MINUS: False, MINUS_DOUBLE: True, PLUS_DOUBLE: False}
IDLE_STEP_V = 0.5e-3

# segments and drift window of the ptrim packet deck
SEGMENTS = (1, 2, 3)
PTRIM_DRIFT_S = 4e-6


def figures(values):
    """Packet figures, by printed name, from the packet deck's measures."""
    levels = need(values, *(f"level{n}" for n in range(CYCLES)))
    cint = drift_corrected_capacitance(RAMP_A, RAMP_S, *need(values, "ramp0", "ramp1"),
                                       DRIFT_S, *need(values, "drift0", "drift1"))

    # every packet's charge from the output before and after its cycle
    idle = worst_deviation([levels[n] - levels[n - 1] for n in IDLE_CYCLES], 0.0)
    if idle > IDLE_STEP_V:
        raise MeasureError(f"the output moved {idle * 1e3:.2f} mV in an idle cycle")
    charge = {n: packet_charge(levels[n - 1], levels[n], cint, removing) for n, removing in REMOVING.items()}
    q_minus, q_plus, q2_minus, q2_plus = (charge[n] for n in (MINUS, PLUS, MINUS_DOUBLE, PLUS_DOUBLE))
    memory = max(charge_memory_pct(q_plus, (charge[PLUS_AFTER_PLUS], charge[PLUS_AFTER_MINUS])),
                 charge_memory_pct(q_minus, (charge[MINUS_AFTER_PLUS], charge[MINUS_AFTER_MINUS])))

    # Residual at the latching edge, and the step in the 5 ns after it. The step is taken
    # against the slope of the 5 ns before, because out and the preamps are still settling.
    before = need(values, *(f"before{n}" for n in range(CYCLES)))
    edges = need(values, *(f"edge{n}" for n in range(CYCLES)))
    latches = need(values, *(f"latch{n}" for n in range(CYCLES)))
    settle = worst_deviation([edges[n] - levels[n] for n in REMOVING], 0.0)
    steps = [latch - 2 * edge + early for early, edge, latch in zip(before, edges, latches)]
    switch_off = worst_deviation([steps[n] for n in REMOVING], steps[0])
    openings = [switch - clock for clock, switch in
                (need(values, f"clock_rise{n}", f"switch_open{n}") for n in (MINUS, PLUS_DOUBLE))]
    if not all(0 < opening < 300e-9 for opening in openings):
        raise MeasureError(f"packet switch opened {openings} s after the clock edge")
    opening = max(openings)

    # Transfer of the single -Q packet 100 ns after the switch closes, and of both single
    # packets as the switch opens. The top plate's capacitance is taken from the double
    # packets, without its wiring, which matters little once the plate has settled.
    vref, top, bottom, top_end, bottom_end, top_high, top_low = need(
        values, "vref_level", "top_100", "bottom_100", "top_end", "bottom_end", "top_high", "top_low")
    # A plate swings between vref and its sign's low level, each taken in an idle cycle,
    # because a tap is still settling as the switch opens.
    lo_n, lo_p = need(values, "lo_n_level", "lo_p_level")
    for level in (lo_n, lo_p):
        if not -0.01 < level < vref / 2:
            raise MeasureError(f"low level {level:.4g} V outside the lowest 64 taps")
    swing = {MINUS: vref - lo_n, PLUS: vref - lo_p}
    end = {MINUS: lo_n, PLUS: vref}
    after_100ns = charge_to_transfer(q_minus / swing[MINUS], q2_minus / swing[MINUS], bottom, bottom_end, top, top_end)
    at_opening = []
    for n, q, q2 in ((MINUS, q_minus, q2_minus), (PLUS, q_plus, q2_plus)):
        top, inm, bottom = need(values, f"open_top{n}", f"open_inm{n}", f"open_bottom{n}")
        at_opening.append(charge_to_transfer(q / swing[n], q2 / swing[n], bottom, end[n], top, inm))
    excursion = max(top_high - vref, vref - top_low)

    # ladder current through its top unit, idle and its largest in the packet cycles
    ladder_idle, ladder_max, ladder_min = need(values, "ladder_idle", "ladder_max", "ladder_min")
    if not ladder_idle > 0:
        raise MeasureError(f"ladder current of {ladder_idle:.3g} A out of vref")

    # vref pin in every packet cycle, against its level in an idle cycle
    pin_current = worst_deviation(need(values, *(f"vref_out_{side}{n}" for n in REMOVING for side in ("max", "min"))), 0.0)
    pin_dip = worst_deviation(need(values, *(f"vref_{side}{n}" for n in REMOVING for side in ("max", "min"))), vref)

    # preamp steps referred to out with the gain between cycles 0 and 1
    preamp = preamp_in = 0.0
    for side in ("hi", "lo"):
        early0, edge0, latch0 = need(values, f"{side}_before0", f"{side}_edge0", f"{side}_latch0")
        side_steps = [latch - 2 * edge + early for early, edge, latch in
                      (need(values, f"{side}_before{n}", f"{side}_edge{n}", f"{side}_latch{n}")
                       for n in PREAMP_CYCLES)]
        step = worst_deviation(side_steps, latch0 - 2 * edge0 + early0)
        gain = incremental_gain(edges[0], edges[1], edge0, need(values, f"{side}_edge1")[0])
        preamp = max(preamp, step)
        preamp_in = max(preamp_in, step / abs(gain))

    return {
        "q_plus_fc": q_plus * 1e15,
        "q_minus_fc": q_minus * 1e15,
        "q2_plus_fc": q2_plus * 1e15,
        "q2_minus_fc": q2_minus * 1e15,
        "cint_pf": cint * 1e12,
        "c_top_ff": 0.5 * (q2_minus / swing[MINUS] + q2_plus / swing[PLUS]) * 1e15,
        "injection_fc": charge_injection(q_plus, q_minus) * 1e15,
        "injection_double_fc": charge_injection(q2_plus, q2_minus) * 1e15,
        "asymmetry_pct": charge_asymmetry_pct(q_plus, q_minus),
        "asymmetry_double_pct": charge_asymmetry_pct(q2_plus, q2_minus),
        "memory_pct": memory,
        "settle_mv": settle * 1e3,
        "transfer_open_ac": max(at_opening) * 1e18,
        "transfer_100ns_ac": after_100ns * 1e18,
        "top_excursion_mv": excursion * 1e3,
        "vref_peak_ua": pin_current * 1e6,
        "ladder_ua": ladder_idle * 1e6,
        "ladder_peak_ua": worst_deviation([ladder_max, ladder_min], 0.0) * 1e6,
        "vref_dip_mv": pin_dip * 1e3,
        "switch_open_ns": opening * 1e9,
        "switch_off_uv": switch_off * 1e6,
        "preamp_step_uv": preamp * 1e6,
        "preamp_step_in_uv": preamp_in * 1e6,
    }


def cycle_levels(values, segments):
    """Output after each cycle of the ptrim packet deck, four cycles a segment."""
    if segments not in SEGMENTS:
        raise MeasureError(f"{segments!r} segments; the deck runs 1 to 3")
    levels = need(values, *(f"level{n}" for n in range(4 * segments)))

    # the segment's own idle cycle between its packets, and the one that starts it
    idle = [levels[4 * k + 2] - levels[4 * k + 1] for k in range(segments)]
    idle += [levels[4 * k] - levels[4 * k - 1] for k in range(1, segments)]
    if worst_deviation(idle, 0.0) > IDLE_STEP_V:
        raise MeasureError(f"the output moved {worst_deviation(idle, 0.0) * 1e3:.2f} mV in an idle cycle")
    return levels


def code_charges(values, segments, cint_pf=None):
    """Q+ and Q- of each segment of the ptrim packet deck, and Cint.

    Each segment is an idle cycle, a -Q packet, an idle cycle and a +Q packet at its own
    codes. Cint comes from the deck's 100 pA step, or from an earlier run as cint_pf.
    """
    if cint_pf is None:
        cint = drift_corrected_capacitance(RAMP_A, RAMP_S, *need(values, "ramp0", "ramp1"),
                                           PTRIM_DRIFT_S, *need(values, "drift0", "drift1"))
    elif math.isfinite(cint_pf) and cint_pf > 0:
        cint = cint_pf * 1e-12
    else:
        raise MeasureError(f"Cint of {cint_pf!r} pF")
    levels = cycle_levels(values, segments)
    q_minus = [packet_charge(levels[4 * k], levels[4 * k + 1], cint, True) for k in range(segments)]
    q_plus = [packet_charge(levels[4 * k + 2], levels[4 * k + 3], cint, False) for k in range(segments)]
    return {
        "cint_pf": cint * 1e12,
        "q_plus_fc": [q * 1e15 for q in q_plus],
        "q_minus_fc": [q * 1e15 for q in q_minus],
    }


def tap_settling_pct(values, segments):
    """Largest distance of a plate from its tap level when its charge is set, in percent of its swing.

    A -Q plate is taken 1 ns before its switch opens against lo_n, and a +Q plate 1 ns
    before its cycle starts against lo_p, each tap at the end of the idle cycle between them.
    """
    if segments not in SEGMENTS:
        raise MeasureError(f"{segments!r} segments; the deck runs 1 to 3")
    vref = need(values, "vref_level")[0]
    errors = []
    for k in range(1, segments + 1):
        minus, plus, rest_n, rest_p = need(values, f"open_minus{k}", f"start_plus{k}", f"rest_n{k}", f"rest_p{k}")
        for plate, rest in ((minus, rest_n), (plus, rest_p)):
            if not -0.01 < rest < vref / 2:
                raise MeasureError(f"tap level {rest:.4g} V outside the lowest 64 taps")
            errors.append(abs(plate - rest) / (vref - rest))
    return 100.0 * max(errors)


def main():
    for name, value in figures(bench_values()).items():
        print(f"{name} = {value:.4f}")

    print_run_cost()


def mismatch(folder):
    """Q+ and Q- over the mismatch samples of a signoff sim run, read from each sample's post log."""
    rows = []
    for sample, (q_plus, q_minus) in sample_figures(folder, "packet", ("q_plus_fc", "q_minus_fc")):
        rows.append((sample, q_plus, q_minus))
        print(f"{sample}: q_plus_fc = {q_plus:.4f}  q_minus_fc = {q_minus:.4f}  "
              f"injection_fc = {(q_plus - q_minus) / 2:+.4f}")
    for name, column in (("q_plus", 1), ("q_minus", 2)):
        mean, sigma, low, high = spread(row[column] for row in rows)
        print(f"{name}_mean_fc = {mean:.4f}")
        print(f"{name}_sigma_fc = {sigma:.4f}")
        print(f"{name}_range_fc = {high - low:.4f}")
    mean, sigma, low, high = spread((row[1] - row[2]) / 2 for row in rows)
    print(f"injection_mean_fc = {mean:.4f}")
    print(f"injection_sigma_fc = {sigma:.4f}")
    print(f"asymmetry_worst_pct = {max(charge_asymmetry_pct(row[1], row[2]) for row in rows):.3f}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--mismatch"] and len(sys.argv) == 3:
        run_post(lambda: mismatch(sys.argv[2]))
    else:
        run_post(main)
