"""Figures computed from the bench decks' printed measures."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class MeasureError(ValueError):
    """A bench result that is missing, garbled or physically impossible."""


def parse_values(text):
    """Every `name = number` line of a log. A name printed twice keeps its last value."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def need(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError("missing or not finite: " + ", ".join(missing))
    return [values[name] for name in names]


def decode_count(levels, vdd, signed=True):
    """Two's complement count (or an unsigned code) from bit levels in volts, most significant bit first."""
    if not levels:
        raise MeasureError("no count bits")
    value = 0
    for level in levels:
        if 0.3 * vdd < level < 0.7 * vdd or not -0.1 * vdd < level < 1.1 * vdd:
            raise MeasureError(f"count bit at {level:.3g} V is neither 0 nor 1")
        value = 2 * value + (level > 0.5 * vdd)
    if signed and levels[0] > 0.5 * vdd:
        value -= 1 << len(levels)
    return value


def ramp_capacitance(current, seconds, v_start, v_end):
    """Integrating capacitance from the output ramp of a known input current.

    Current into the integrating node drives the output down, so the output must
    fall for a positive current.
    """
    drop = v_start - v_end
    if current == 0 or seconds <= 0 or drop * current <= 0:
        raise MeasureError(f"ramp of {drop:.3g} V does not match a current of {current:.3g} A")
    return current * seconds / drop


def packet_charges(levels, cint, removes=3, adds=3):
    """Mean charge of the removing (-Q) and adding (+Q) packets from output samples.

    levels holds the output before the first packet and after each one, removing
    packets first. A removing packet moves the output up and an adding one down;
    both charges are returned positive.
    """
    if len(levels) != removes + adds + 1:
        raise MeasureError(f"expected {removes + adds + 1} output samples, got {len(levels)}")
    steps = [after - before for before, after in zip(levels, levels[1:])]
    up, down = steps[:removes], steps[removes:]
    if min(up) <= 0 or max(down) >= 0:
        raise MeasureError(f"packet steps have the wrong sign: {steps}")
    q_minus = cint * sum(up) / removes
    q_plus = -cint * sum(down) / adds
    return q_plus, q_minus


def packet_charge(before, after, cint, removing):
    """Charge of one packet from the output just before and after it, returned positive.

    A removing packet (-Q) moves the output up and an adding one (+Q) down.
    """
    step = after - before
    if cint <= 0 or step == 0 or (step > 0) != removing:
        raise MeasureError(f"a {'removing' if removing else 'adding'} packet stepped the output by {step:.3g} V")
    return abs(step) * cint


def charge_to_transfer(c_plate, c_top, bottom, bottom_end, top, top_end):
    """Charge still to pass the packet switch, from the plate levels at a time and at the end.

    c_plate is the moving packet capacitor and c_top all capacitance on the shared top
    plate. Charge conservation on the top plate gives c_top dv_top - c_plate dv_bottom for
    what still flows through the switch; its magnitude is returned.
    """
    if c_plate <= 0 or c_top < c_plate:
        raise MeasureError(f"plate capacitances {c_plate:.3g} F and {c_top:.3g} F do not fit")
    return abs(c_top * (top_end - top) - c_plate * (bottom_end - bottom))


def conversion_error_pct(count, current, seconds, q_plus, q_minus):
    """Error of a count against I*T/Q, with Q of the packets that the sign calls for.

    A positive current is balanced by removing packets (-Q), which count up.
    """
    if current == 0:
        raise MeasureError("no input current")
    charge = q_minus if current > 0 else q_plus
    if charge <= 0:
        raise MeasureError("packet charge must be positive")
    expected = current * seconds / charge
    return 100.0 * abs(count - expected) / abs(expected), expected


def trip_point(v_detect, slope, period):
    """Trip level of a clocked comparator seen on a ramp.

    The comparator was found tripped at v_detect, one clock period after it last
    saw the input on the other side, so the trip lies half a period of ramp back.
    """
    if period <= 0:
        raise MeasureError("clock period must be positive")
    return v_detect - 0.5 * slope * period


def trim_residues(reset, trip_hi, trip_lo, th_hi, th_lo, vref):
    """Threshold errors after trim, in volts: trip point less reset level less intended threshold."""
    intended_hi, intended_lo = th_hi - vref, vref - th_lo
    if intended_hi <= 0 or intended_lo <= 0:
        raise MeasureError(f"thresholds do not straddle vref: {th_lo:.4f} {vref:.4f} {th_hi:.4f}")
    return (trip_hi - reset) - intended_hi, (reset - trip_lo) - intended_lo


def trimmed_trip(tests, restore, code, threshold):
    """Trip point of a trimmed comparator against the reset level, and its preamp gain.

    tests holds the preamp difference (input side less reference side) at the decision
    of each trim bit, most significant first, with the reset level at the input and vref
    as reference. restore holds it with the final code against the comparator's own
    threshold, which lies threshold (th less vref) from vref. The search ends on the
    code of the last bit it kept, so that bit's decision saw the final code against
    vref, and the two differences give the gain and then the trip.
    """
    bits = len(tests)
    if not 0 < code < 1 << bits:
        raise MeasureError(f"trim code {code} leaves no kept bit among {bits}")
    if threshold == 0:
        raise MeasureError("threshold at vref")
    kept = tests[bits - (code & -code).bit_length()]
    gain = (restore - kept) / threshold
    if not gain > 0:
        raise MeasureError(f"preamp differences {kept:.4g} and {restore:.4g} V give a gain of {gain:.3g}")
    return restore / gain, gain


def settling_constant(before, after, final, seconds):
    """Time constant of a first-order step from before towards final, with after taken seconds into it."""
    if seconds <= 0:
        raise MeasureError("settling time must be positive")
    if before == final or not 0 < (after - final) / (before - final) < 1:
        raise MeasureError(f"{after:.4g} does not lie between {before:.4g} and its final {final:.4g}")
    return -seconds / math.log((after - final) / (before - final))


def tail_margin(vdd, tail, vdsat):
    """Drain-source voltage of a PMOS tail above its saturation voltage."""
    if vdsat <= 0 or not 0 < tail < vdd:
        raise MeasureError(f"no tail margin from vdd {vdd:.4g}, tail {tail:.4g}, vdsat {vdsat:.4g}")
    return vdd - tail - vdsat


def slope(v_start, v_end, seconds):
    if seconds <= 0:
        raise MeasureError("slope window must be positive")
    return (v_end - v_start) / seconds


def leakage(v_start, v_end, seconds, cint):
    """Current into the integrating node from the output drift, positive into the node."""
    if cint <= 0:
        raise MeasureError("capacitance must be positive")
    return -cint * slope(v_start, v_end, seconds)


def read_columns(path, columns):
    """Numeric columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    import numpy as np

    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} does not hold {columns} finite columns")
    return data


def tian_loop_gain(tv, ti):
    """Loop gain from the voltage and current injections of a Tian probe."""
    return (tv * ti - 1) / (tv + ti + 2)


def read_loop_gain(path):
    """Frequency and complex loop gain from the loop deck's wrdata file of its Tian probe."""
    data = read_columns(path, 5)
    return data[:, 0], tian_loop_gain(data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])


def phase_margin(frequency, gain):
    """Phase margin and crossover of a complex loop gain at its first unity crossing.

    The phase is unwrapped from the lowest frequency and the crossing is found by
    interpolation in log frequency.
    """
    import numpy as np

    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero((magnitude[1:] <= 1) & (magnitude[:-1] > 1))[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never crosses unity")
    k = below[0]
    x = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossover = np.exp(np.log(frequency[k]) + x * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    return 180.0 + phase[k] + x * (phase[k + 1] - phase[k]), crossover


def settle_time(time, current, ramp_end, band=0.05):
    """Time from the end of the ramp until the current stays within band of its final value.

    A current that has settled before the ramp ends gives 0.
    """
    import numpy as np

    time, current = np.asarray(time, float), np.asarray(current, float)
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] <= ramp_end:
        raise MeasureError("the run must go on past the end of the ramp")
    final = current[-1]
    if final == 0:
        raise MeasureError("the final current is zero")
    outside = np.nonzero(np.abs(current - final) > band * abs(final))[0]
    if len(outside) == 0:
        return 0.0
    return max(0.0, time[outside[-1]] - ramp_end)


def rise_level(supply, signal):
    """Lowest supply at which a logic signal is high (above half the supply)."""
    import numpy as np

    supply, signal = np.asarray(supply, float), np.asarray(signal, float)
    high = (signal > 0.5 * supply) & (supply > 0.5)
    if not np.any(high):
        raise MeasureError("the signal never rose")
    return float(np.min(supply[high]))


def input_noise(output_rms, gain):
    """Input-referred rms noise from integrated output noise and the low-frequency gain."""
    if gain <= 0 or output_rms < 0:
        raise MeasureError(f"cannot refer {output_rms:.3g} V through a gain of {gain:.3g}")
    return output_rms / gain


RUSAGE = re.compile(r"^(Transient iterations|Total iterations|Accepted timepoints|Rejected timepoints)"
                    r"\s*=\s*(\d+)\s*$", re.MULTILINE)


def run_cost(text):
    """Newton iterations and time points from the last `rusage all` print of an ngspice log.

    A transient deck is charged its transient iterations, any other deck its total.
    """
    found = {}
    for name, number in RUSAGE.findall(text):
        found[name] = int(number)
    if "Total iterations" not in found:
        raise MeasureError("no rusage print in the log")
    transient = found.get("Transient iterations", 0)
    if transient > 0:
        if "Accepted timepoints" not in found or "Rejected timepoints" not in found:
            raise MeasureError("rusage print without time points")
        return transient, found["Accepted timepoints"], found["Rejected timepoints"]
    return found["Total iterations"], 0, 0


def print_run_cost(text=None):
    """Print a bench's iterations and time points, from its own log unless text is given."""
    if text is None:
        text = (bench_folder() / "run.log").read_text()
    iterations, accepted, rejected = run_cost(text)
    print(f"iterations = {iterations}")
    if accepted:
        print(f"timepoints = {accepted}")
        print(f"rejected_timepoints = {rejected}")


def bench_folder():
    """The run folder that signoff gives a post script."""
    import os
    import pathlib

    return pathlib.Path(os.environ["SIGNOFF_DIR"])


def bench_values():
    """The `name = number` lines of the deck's log in the run folder."""
    return parse_values((bench_folder() / "run.log").read_text())


def run_post(main):
    """Run a post script, turning a missing or garbled input into a non-zero exit."""
    import sys

    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"{sys.argv[0]}: {error}", file=sys.stderr)
        sys.exit(1)


def packet_trim_error_pct(q_plus, q_minus, target):
    """Worse of the two packet charges' distance from the trim's target charge, in percent of the target."""
    charges = (q_plus, q_minus, target)
    if not all(isinstance(charge, (int, float)) and not isinstance(charge, bool) and math.isfinite(charge)
               and charge > 0 for charge in charges):
        raise MeasureError(f"packet charges and target must be positive numbers: {charges!r}")
    return 100.0 * max(abs(q_plus - target), abs(q_minus - target)) / target


def charge_injection(q_plus, q_minus):
    """Charge into the integrating node per packet cycle that does not depend on the sign.

    It adds to a +Q packet and takes from a -Q packet, so it is half their difference.
    """
    if q_plus <= 0 or q_minus <= 0:
        raise MeasureError(f"packet charges must be positive: {q_plus:.3g} {q_minus:.3g}")
    return (q_plus - q_minus) / 2


def charge_asymmetry_pct(q_plus, q_minus):
    """Difference of the two packet charges against their mean, in percent, unsigned."""
    injection = charge_injection(q_plus, q_minus)
    return 100.0 * abs(2 * injection) / ((q_plus + q_minus) / 2)


def sample_figures(folder, bench, names, log="post.log"):
    """Figures of each mismatch sample of a signoff sim run, from the samples' post logs.

    A command bench prints its figures into command.log instead. Returns (sample name,
    values in the order of names) in the order of the samples' seeds.
    """
    import pathlib
    logs = sorted(pathlib.Path(folder).glob(f"spec/{bench}/*_sample_*/{log}"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) < 2:
        raise MeasureError(f"fewer than two sample logs of {bench} under {folder}")
    return [(log.parent.name, need(parse_values(log.read_text()), *names)) for log in logs]


def charge_memory_pct(alone, following):
    """Largest change of a packet's charge with the packet before it, in percent.

    alone is the charge of the packet after an idle cycle, following the charges of the
    same packet straight after other packets.
    """
    following = list(following)
    if not alone > 0 or not following or not all(math.isfinite(charge) and charge > 0 for charge in following):
        raise MeasureError(f"packet charges must be positive: {alone!r} {following!r}")
    return 100.0 * worst_deviation(following, alone) / alone


def drift_corrected_capacitance(current, seconds, ramp_start, ramp_end, idle_seconds, idle_start, idle_end):
    """Integrating capacitance from a current step, less the output drift measured before it.

    The drift comes from leakage into the node, which also flows during the ramp.
    """
    if idle_seconds <= 0:
        raise MeasureError("drift window must be positive")
    drift = (idle_end - idle_start) * seconds / idle_seconds
    return ramp_capacitance(current, seconds, ramp_start, ramp_end - drift)


def worst_deviation(values, reference):
    """Largest distance of any value from a reference, for steps compared with a quiet cycle."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values + [reference]):
        raise MeasureError("no finite values to compare")
    return max(abs(value - reference) for value in values)


def spread(values):
    """Mean, sample standard deviation, lowest and highest of a set of samples."""
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"need at least two finite samples, got {values}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def incremental_gain(in_start, in_end, out_start, out_end, least_step=1e-3):
    """Gain between two operating points, from the change of output over the change of input."""
    if abs(in_end - in_start) < least_step:
        raise MeasureError(f"input step of {in_end - in_start:.3g} is too small for a gain")
    return (out_end - out_start) / (in_end - in_start)


def walk_trip(values, trip, start, reference, end, period):
    """Level and slope of a walk at a comparator trip found on its slow stretch.

    trip and reference name the (time, level) measures of the trip as the logic registered
    it and of a point on the slow ramp before it, from which the slope is taken; start and
    end name the times at which the slow stretch began and ended. The clock samples that
    bracket the trip lie one and a half periods and half a period before it registers, so
    both must fall in the stretch, and the trip must register before the stretch ends.
    Returns (level, slope), or None for a trip outside the stretch or none at all.
    """
    begin, stop = need(values, start, end)
    reference_time, reference_level = need(values, *reference)
    if not begin < stop or reference_time < begin:
        raise MeasureError(f"walk stretch {begin:.4g} to {stop:.4g} s with a reference at {reference_time:.4g} s")
    time_name, level_name = trip
    if time_name not in values and level_name not in values:
        return None
    time, level = need(values, time_name, level_name)
    if not begin + 1.5 * period <= time <= stop:
        return None
    if time <= reference_time:
        raise MeasureError(f"the slope reference at {reference_time:.4g} s is not before the trip at {time:.4g} s")
    return level, (level - reference_level) / (time - reference_time)


def step_capacitance(current, seconds, ramp, drift, drift_seconds):
    """Integrating capacitance from the output ramp of a current step, less the background drift.

    ramp is the output change over the step's window and drift the change over the
    drift window before it. A positive current drives the output down.
    """
    if drift_seconds <= 0:
        raise MeasureError("drift window must be positive")
    return ramp_capacitance(current, seconds, 0.0, ramp - drift * seconds / drift_seconds)


def drift_current(drift, seconds, cint):
    """Current into the integrating node from the output change over a window, positive into the node."""
    return leakage(0.0, drift, seconds, cint)


def readback_error_pct(measured, known):
    """Error of a measured current against a known test current, in percent of the known one."""
    if known == 0 or not math.isfinite(measured):
        raise MeasureError(f"cannot compare {measured:.3g} with a test current of {known:.3g}")
    return 100.0 * abs(measured - known) / abs(known)


def registered_trip(v_registered, slope, period):
    """Trip level of a clocked comparator on a ramp, from the output level when the logic registered the trip.

    The logic registers a decision half a period after the comparator made it, and the
    comparator last saw the input on the other side one period before that, so the trip
    lies one period of ramp back.
    """
    if period <= 0:
        raise MeasureError("clock period must be positive")
    return v_registered - slope * period
