"""Datasheet plots of Radmote, drawn from the runs in a results folder."""

import argparse
import importlib
import math
import pathlib
import re
import sys
from typing import NamedTuple

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FuncFormatter
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from radmote.measure import MeasureError, need, parse_values, phase_margin, read_columns, read_loop_gain

PLOTS = ("startup", "loop", "trim", "transfer", "noise", "ptrim")
FILES = {name: f"radmote_{name}.png" for name in PLOTS}

# Figure size and the corners' colours, so that a corner looks the same on every plot
SIZE_IN, DPI = (6, 4), 100
CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:gray")

# Limits and conditions of the plotted rows
RAMP_S = 1e-6
SETTLE_LIMIT_S = 20e-6
MARGIN_LIMIT_DEG = 55.0
TRIM_CORNER = "slow_cold"
TRIM_LIMIT_MV = 3.0
PERIOD_S = 1e-6
CYCLES = 400
NOISE_CURRENT_A = 1e-9
NOISE_LIMIT_A = 100e-15
NOISE_AT_S = 100e-3
NOISE_ACQUISITIONS_S = (1e-3, 3e-3, 10e-3, 30e-3, 100e-3, 300e-3)
NOISE_RECORDS, NOISE_SEED = 200, 1
LADDER_CODES = (0, 32, 63)
PACKET_TARGET_FC = 10.0
PACKET_LIMIT_PCT = 2.0

LOGS = ("run.log", "post.log", "command.log")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


class Run(NamedTuple):
    corner: str
    sample: int | None
    params: dict
    folder: pathlib.Path


# Finding runs

def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def split_run_name(name, params=()):
    """Corner, mismatch sample and parameters of a run folder named CORNER[_sample_N][_PARAM_VALUE...].

    Corner names hold underscores themselves, so only the named parameters are split off.
    """
    corner, sample, values = name, None, {}
    stripped = True
    while stripped:
        stripped = False
        match = re.search(r"_sample_(\d+)$", corner)
        if match:
            sample, corner, stripped = int(match[1]), corner[:match.start()], True
        for param in params:
            match = re.search(rf"_{re.escape(param)}_([^_]+)$", corner)
            if match:
                values[param], corner, stripped = match[1], corner[:match.start()], True
    if not corner:
        raise MeasureError(f"no corner in the run folder name {name!r}")
    return corner, sample, values


def spec_folders(results):
    """The results folder's own spec folder, or else those of its subfolders (one signoff out folder each)."""
    results = pathlib.Path(results)
    if not results.is_dir():
        raise MeasureError(f"{results}: no such results folder")
    if (results / "spec").is_dir():
        return [results / "spec"]
    found = sorted(path for path in results.glob("*/spec") if path.is_dir())
    if not found:
        raise MeasureError(f"{results}: no spec folder in it or in its subfolders")
    return found


def find_runs(results, bench, params=()):
    """Every run of a bench in the results folder."""
    runs, seen = [], {}
    folders = [folder for spec in spec_folders(results) for folder in sorted((spec / bench).glob("*"))]
    for folder in folders:
        if not folder.is_dir():
            continue
        if folder.name in seen:
            raise MeasureError(f"two runs of {bench} named {folder.name}: {seen[folder.name]} and {folder}")
        seen[folder.name] = folder
        runs.append(Run(*split_run_name(folder.name, params), folder))
    if not runs:
        raise MeasureError(f"{results}: no runs of the {bench} bench (spec/{bench}/RUN)")
    return runs


def run_values(folder):
    """The `name = number` lines of a run's logs, with the post script's or command's over the deck's."""
    values, read = {}, []
    for name in LOGS:
        path = folder / name
        if path.is_file():
            values.update(parse_values(path.read_text(errors="replace")))
            read.append(path)
    if not read:
        raise MeasureError(f"{folder}: no {', '.join(LOGS)}")
    return values, read


def run_figures(folder, *names):
    values, read = run_values(folder)
    try:
        return need(values, *names)
    except MeasureError as error:
        raise MeasureError(f"{', '.join(map(str, read))}: {error}") from None


def corner_order(corners):
    known = [corner for corner in CORNERS if corner in corners]
    return known + sorted(set(corners) - set(known))


def colour(corner):
    if corner in CORNERS:
        return COLOURS[CORNERS.index(corner)]
    return COLOURS[len(CORNERS) + sum(map(ord, corner)) % (len(COLOURS) - len(CORNERS))]


def by_corner(items):
    corners = {}
    for item in items:
        if item.corner in corners:
            raise MeasureError(f"two runs at {item.corner}: {corners[item.corner].folder} and {item.folder}")
        corners[item.corner] = item
    return {corner: corners[corner] for corner in corner_order(corners)}


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, squeeze=False)
    return figure, list(axes[:, 0])


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


# Bias start-up

class Startup(NamedTuple):
    corner: str
    folder: pathlib.Path
    time: np.ndarray
    vdd: np.ndarray
    ok: np.ndarray
    iref: np.ndarray
    ramp_end: float


def startup_waveforms(results):
    """Start-up waveforms of the runs with a 1 us supply ramp, one a corner."""
    found = []
    for run in find_runs(results, "startup", ("tramp",)):
        if run.sample is not None or "tramp" not in run.params:
            continue
        if not math.isclose(spice_number(run.params["tramp"]), RAMP_S, rel_tol=1e-6):
            continue
        (ramp_end,) = run_figures(run.folder, "ramp_end_s")
        if not math.isclose(ramp_end, RAMP_S, rel_tol=1e-6):
            raise MeasureError(f"{run.folder / 'run.log'}: ramp_end_s = {ramp_end:g} in a run named for "
                               f"a {RAMP_S * 1e6:g} us ramp")
        time, vdd, ok, iref, _, _ = read_columns(run.folder / "startup.txt", 6).T
        found.append(Startup(run.corner, run.folder, time, vdd, ok, iref, ramp_end))
    if not found:
        raise MeasureError(f"{results}: no startup run with a {RAMP_S * 1e6:g} us ramp")
    return by_corner(found)


def plot_startup(waveforms, path):
    figure, (vdd_axes, iref_axes, ok_axes) = new_figure(3)
    for corner, run in waveforms.items():
        time_us = run.time * 1e6
        vdd_axes.plot(time_us, run.vdd, color=colour(corner), label=corner)
        iref_axes.plot(time_us, run.iref * 1e6, color=colour(corner))
        ok_axes.plot(time_us, run.ok, color=colour(corner))
    # Scale iref to its settled level, because the start-up peak is tens of times larger
    settled = max(abs(run.iref[-1]) for run in waveforms.values()) * 1e6
    if settled <= 0:
        raise MeasureError("the reference current ends at zero at every corner")
    peak = max(np.max(run.iref) for run in waveforms.values()) * 1e6
    iref_axes.set_ylim(0, 3 * settled)
    if peak > 3 * settled:
        iref_axes.text(0.99, 0.9, f"peak {peak:.0f} uA off scale", transform=iref_axes.transAxes,
                       ha="right", va="top", fontsize=7)
    limit_us = (max(run.ramp_end for run in waveforms.values()) + SETTLE_LIMIT_S) * 1e6
    iref_axes.axvline(limit_us, color="k", linestyle=":",
                      label=f"settling limit, {SETTLE_LIMIT_S * 1e6:g} us after the ramp")
    vdd_axes.set_ylabel("vdd (V)")
    iref_axes.set_ylabel("iref (uA)")
    ok_axes.set_ylabel("bias_ok (V)")
    ok_axes.set_xlabel("time (us)")
    vdd_axes.legend(fontsize=7, loc="lower right")
    iref_axes.legend(fontsize=7, loc="lower right")
    vdd_axes.set_title(f"Bias start-up on a {RAMP_S * 1e6:g} us supply ramp", fontsize=10)
    return save(figure, path)


# Loop gain

class Loop(NamedTuple):
    corner: str
    mode: str
    frequency: np.ndarray
    gain: np.ndarray
    margin: float
    crossover: float


def loop_responses(results):
    """Loop gain in integration and, where the run wrote it, in reset, for each corner."""
    runs = by_corner(run for run in find_runs(results, "loop") if run.sample is None)
    if not runs:
        raise MeasureError(f"{results}: no loop run without mismatch")
    responses = []
    for corner, run in runs.items():
        for mode, name in (("integration", "loop_mode0.txt"), ("reset", "loop_mode1.txt")):
            path = run.folder / name
            if mode == "reset" and not path.exists():
                continue
            frequency, gain = read_loop_gain(path)
            try:
                margin, crossover = phase_margin(frequency, gain)
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
            responses.append(Loop(corner, mode, frequency, gain, margin, crossover))
    return responses


def plot_loop(responses, path):
    figure, (gain_axes, phase_axes) = new_figure(2)
    for loop in responses:
        style = dict(color=colour(loop.corner), linestyle="-" if loop.mode == "integration" else "--")
        phase = np.degrees(np.unwrap(np.angle(loop.gain)))
        label = f"{loop.corner} {loop.mode}, {loop.margin:.1f} deg at {loop.crossover / 1e6:.2f} MHz"
        gain_axes.semilogx(loop.frequency, 20 * np.log10(np.abs(loop.gain)), label=label, **style)
        phase_axes.semilogx(loop.frequency, phase, **style)
        at_crossover = np.interp(np.log(loop.crossover), np.log(loop.frequency), phase)
        gain_axes.plot(loop.crossover, 0, "o", color=style["color"], markersize=4)
        phase_axes.plot(loop.crossover, at_crossover, "o", color=style["color"], markersize=4)
    gain_axes.axhline(0, color="k", linewidth=0.5)
    phase_axes.axhline(MARGIN_LIMIT_DEG - 180, color="k", linestyle=":",
                       label=f"{MARGIN_LIMIT_DEG:g} deg margin")
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.legend(fontsize=6, loc="lower left")
    phase_axes.legend(fontsize=6, loc="lower left")
    gain_axes.set_title("Integrator loop gain, phase margin at the marked crossover", fontsize=10)
    return save(figure, path)


# Trim residues

class Residue(NamedTuple):
    sample: int
    hi_mv: float | None
    lo_mv: float | None


def trim_residues(results, corner=TRIM_CORNER):
    """Residues of both comparators for each mismatch sample at a corner.

    A sample whose trip fell outside the walk prints no residue, only within_3mv = 0,
    and its residues are None.
    """
    table = []
    for run in find_runs(results, "trim"):
        if run.corner != corner or run.sample is None:
            continue
        values, read = run_values(run.folder)
        if "residue_hi_mv" in values or "residue_lo_mv" in values or values.get("within_3mv") != 0:
            hi, lo = run_figures(run.folder, "residue_hi_mv", "residue_lo_mv")
            table.append(Residue(run.sample, hi, lo))
        else:
            table.append(Residue(run.sample, None, None))
    if not table:
        raise MeasureError(f"{results}: no trim runs of mismatch samples at {corner}")
    return sorted(table)


def plot_trim(table, path, corner=TRIM_CORNER):
    figure, (axes,) = new_figure()
    samples = [row.sample for row in table]
    for name, marker, pick in (("cmp_hi", "^", lambda row: row.hi_mv), ("cmp_lo", "v", lambda row: row.lo_mv)):
        shown = [(row.sample, pick(row)) for row in table if pick(row) is not None]
        if shown:
            axes.plot(*zip(*shown), marker, linestyle="none", label=name)
    outside = [row.sample for row in table if row.hi_mv is None]
    if outside:
        axes.plot(outside, [1.2 * TRIM_LIMIT_MV] * len(outside), "x", color="tab:red",
                  label=f"trip outside the walk (over {TRIM_LIMIT_MV:g} mV)")
    axes.axhline(TRIM_LIMIT_MV, color="k", linestyle=":", label=f"limit, {TRIM_LIMIT_MV:g} mV")
    axes.axhline(-TRIM_LIMIT_MV, color="k", linestyle=":")
    largest = max([abs(value) for row in table for value in row[1:] if value is not None], default=0.0)
    axes.set_ylim(-max(1.4 * TRIM_LIMIT_MV, 1.1 * largest), max(1.4 * TRIM_LIMIT_MV, 1.1 * largest))
    if len(samples) <= 25:
        axes.set_xticks(samples)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("residue (mV)")
    axes.legend(fontsize=7, loc="lower right", title=corner, title_fontsize=7)
    within = sum(row.hi_mv is not None and max(abs(row.hi_mv), abs(row.lo_mv)) <= TRIM_LIMIT_MV for row in table)
    axes.set_title(f"Trim residues at {corner}, {within} of {len(table)} samples within "
                   f"{TRIM_LIMIT_MV:g} mV", fontsize=10)
    return save(figure, path)


# Packet-size trim

class PacketTrim(NamedTuple):
    corner: str
    folder: pathlib.Path
    ladder_plus: tuple
    ladder_minus: tuple
    code_p: int
    code_n: int
    q_plus: float
    q_minus: float


def packet_trims(results):
    """Charges at the ladder's codes and at the chosen codes, from each corner's ptrim run."""
    trims = []
    for run in find_runs(results, "ptrim"):
        if run.sample is not None:
            continue
        names = [f"q_{sign}{code}_fc" for sign in ("plus", "minus") for code in LADDER_CODES]
        values = run_figures(run.folder, *names, "code_p", "code_n", "q_plus_fc", "q_minus_fc")
        ladder, (code_p, code_n, q_plus, q_minus) = values[:-4], values[-4:]
        codes = (code_p, code_n)
        if any(code != int(code) or not 0 <= code <= LADDER_CODES[-1] for code in codes):
            raise MeasureError(f"{run.folder}: codes {codes} are not codes of 0 to {LADDER_CODES[-1]}")
        half = len(LADDER_CODES)
        trims.append(PacketTrim(run.corner, run.folder, tuple(ladder[:half]), tuple(ladder[half:]),
                                int(code_p), int(code_n), q_plus, q_minus))
    if not trims:
        raise MeasureError(f"{results}: no ptrim runs at a corner")
    return list(by_corner(trims).values())


def plot_ptrim(trims, path):
    figure, (axes,) = new_figure()
    for trim in trims:
        shade = colour(trim.corner)
        axes.plot(LADDER_CODES, trim.ladder_minus, "-o", color=shade, markersize=3, label=f"{trim.corner} Q-")
        axes.plot(LADDER_CODES, trim.ladder_plus, "--^", color=shade, markersize=3, label=f"{trim.corner} Q+")
        axes.plot([trim.code_n], [trim.q_minus], "s", color=shade, markerfacecolor="none", markersize=8)
        axes.plot([trim.code_p], [trim.q_plus], "D", color=shade, markerfacecolor="none", markersize=8)
    band = PACKET_TARGET_FC * PACKET_LIMIT_PCT / 100
    axes.axhspan(PACKET_TARGET_FC - band, PACKET_TARGET_FC + band, color="0.85",
                 label=f"{PACKET_TARGET_FC:g} fC within {PACKET_LIMIT_PCT:g} %")
    axes.set_xlabel("packet-size code")
    axes.set_ylabel("packet charge (fC)")
    axes.set_xlim(-2, LADDER_CODES[-1] + 2)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    worst = max(max(abs(trim.q_plus), abs(trim.q_minus)) for trim in trims)
    error = max(abs(q - PACKET_TARGET_FC) / PACKET_TARGET_FC * 100
                for trim in trims for q in (trim.q_plus, trim.q_minus))
    axes.set_title(f"Packet charge against code; trimmed packets (open marks) within {error:.2f} %",
                   fontsize=10)
    axes.set_ylim(0, 1.1 * max(worst, *(q for trim in trims for q in trim.ladder_minus + trim.ladder_plus)))
    return save(figure, path)


# Transfer curve

class Conversion(NamedTuple):
    corner: str
    current: float
    count: float
    expected: float


def conversions(results):
    """Count and I*T/Q of each conversion run, from its post script's or command's log.

    The input current is the run's own iin_na where it prints one, or else the iin of
    the run folder's name.
    """
    points = []
    for run in find_runs(results, "conv", ("iin",)):
        if run.sample is not None:
            continue
        values, read = run_values(run.folder)
        if "iin_na" in values:
            (current_na,) = run_figures(run.folder, "iin_na")
            current = current_na * 1e-9
        elif "iin" in run.params:
            current = spice_number(run.params["iin"])
        else:
            raise MeasureError(f"{', '.join(map(str, read))}: no iin_na, and no iin in the run's name")
        count, expected = run_figures(run.folder, "count", "expected_count")
        points.append(Conversion(run.corner, current, count, expected))
    if not points:
        raise MeasureError(f"{results}: no conv run without mismatch")
    order = corner_order({point.corner for point in points})
    return sorted(points, key=lambda point: (order.index(point.corner), point.current))


def model_counts(model_count, currents):
    counts = []
    for current in currents:
        count = model_count(current)
        if not math.isfinite(count):
            raise MeasureError(f"the model gave a count of {count!r} at {current:.3g} A")
        counts.append(count)
    return counts


def plot_transfer(points, models, path):
    """Transistor counts against input current, with a model curve for each corner.

    models maps a corner to a callable model_count(current) -> count over 400 cycles.
    """
    corners = corner_order({point.corner for point in points})
    missing = [corner for corner in corners if corner not in models]
    if missing:
        raise MeasureError(f"no channel model for {', '.join(missing)}")
    span = 1.25 * max(abs(point.current) for point in points)
    currents = np.linspace(-span, span, 101)
    figure, (axes,) = new_figure()
    for corner in corners:
        mine = [point for point in points if point.corner == corner]
        axes.plot(currents * 1e9, model_counts(models[corner], currents), color=colour(corner),
                  label=f"{corner} model")
        axes.plot([point.current * 1e9 for point in mine], [point.count for point in mine], "o",
                  color=colour(corner), label=f"{corner} transistors")
    axes.plot([point.current * 1e9 for point in points], [point.expected for point in points], "s",
              markerfacecolor="none", color="k", markersize=8, label="I*T/Q of each run")
    axes.axhline(0, color="k", linewidth=0.5)
    axes.set_xlabel("input current (nA)")
    axes.set_ylabel(f"count over {CYCLES} cycles")
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"Transfer curve, {CYCLES} cycles of {PERIOD_S * 1e6:g} us", fontsize=10)
    return save(figure, path)


# Noise against acquisition time

def leading_digit(value):
    return round(value / 10 ** math.floor(math.log10(value) + 1e-9))


def plot_noise(curves, path):
    """Rms noise against acquisition time; curves maps a corner to (seconds, amperes) pairs."""
    if not curves or not all(curves.values()):
        raise MeasureError("no noise points to plot")
    figure, (axes,) = new_figure()
    for corner in corner_order(curves):
        seconds, noise = np.array(sorted(curves[corner]), dtype=float).T
        if np.any(seconds <= 0) or np.any(noise <= 0) or not np.all(np.isfinite(noise)):
            raise MeasureError(f"noise points at {corner} must be positive and finite")
        axes.loglog(seconds * 1e3, noise * 1e15, "o-", color=colour(corner), label=corner)
    axes.plot(NOISE_AT_S * 1e3, NOISE_LIMIT_A * 1e15, "k*", markersize=10,
              label=f"limit, {NOISE_LIMIT_A * 1e15:g} fA at {NOISE_AT_S * 1e3:g} ms")
    axes.axhline(NOISE_LIMIT_A * 1e15, color="k", linestyle=":")
    axes.axvline(NOISE_AT_S * 1e3, color="k", linestyle=":")
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    some = FuncFormatter(lambda value, _: f"{value:g}" if leading_digit(value) in (2, 5) else "")
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(plain)
        axis.set_minor_formatter(some)
    axes.set_xlabel("acquisition time (ms)")
    axes.set_ylabel("input noise (fA rms)")
    axes.legend(fontsize=7)
    axes.set_title(f"Input noise at {NOISE_CURRENT_A * 1e9:g} nA against acquisition time (model)", fontsize=10)
    return save(figure, path)


# Channel model

def channel_model():
    """The channel model module, or a clear error while it is not built."""
    try:
        return importlib.import_module("radmote.model")
    except ModuleNotFoundError as error:
        if error.name != "radmote.model":
            raise
        raise MeasureError("radmote.model cannot be imported, and the transfer and noise plots need it") from None


def model_parameters(model, results):
    """Channel parameters for each corner from the figures of the model bench's runs."""
    parameters = {}
    for corner, run in by_corner(run for run in find_runs(results, "model") if run.sample is None).items():
        values, read = run_values(run.folder)
        try:
            parameters[corner] = model.ChannelParameters.from_figures(values)
        except ValueError as error:
            raise MeasureError(f"{', '.join(map(str, read))}: {error}") from None
    return parameters


def counter(model, parameters, v_start=0.0):
    return lambda current: model.predict_count(parameters, current, v_start, CYCLES)


def noise_points(model, parameters):
    noise, _ = model.noise_against_time(parameters, NOISE_CURRENT_A, NOISE_ACQUISITIONS_S, NOISE_RECORDS, NOISE_SEED)
    return list(zip(NOISE_ACQUISITIONS_S, noise))


# Command line

def draw(name, results, out):
    path = out / FILES[name]
    if name == "startup":
        waveforms = startup_waveforms(results)
        return plot_startup(waveforms, path), f"{len(waveforms)} corners"
    if name == "loop":
        responses = loop_responses(results)
        worst = min(responses, key=lambda loop: loop.margin)
        summary = f"least margin {worst.margin:.1f} deg ({worst.corner} {worst.mode})"
        return plot_loop(responses, path), summary
    if name == "trim":
        table = trim_residues(results)
        return plot_trim(table, path), f"{len(table)} samples at {TRIM_CORNER}"
    if name == "ptrim":
        trims = packet_trims(results)
        return plot_ptrim(trims, path), f"{len(trims)} corners"
    points = conversions(results) if name == "transfer" else None
    model = channel_model()
    parameters = model_parameters(model, results)
    if name == "transfer":
        models = {corner: counter(model, parameters[corner]) for corner in parameters}
        return plot_transfer(points, models, path), f"{len(points)} conversion runs"
    curves = {corner: noise_points(model, parameters[corner]) for corner in parameters}
    return plot_noise(curves, path), f"{len(curves)} corners"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a results folder.")
    parser.add_argument("results", type=pathlib.Path, help="folder holding the runs (spec/BENCH/RUN)")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"), help="folder for the PNG files")
    parser.add_argument("--only", default=",".join(PLOTS), help="comma-separated plots: " + ",".join(PLOTS))
    args = parser.parse_args(argv)
    names = [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = [name for name in names if name not in PLOTS]
    if unknown or not names:
        parser.error(f"unknown plot {', '.join(unknown) or '(none given)'}; choose from {', '.join(PLOTS)}")
    args.out.mkdir(parents=True, exist_ok=True)

    # Draw what can be drawn, then fail for the rest
    failed = 0
    for name in names:
        try:
            path, summary = draw(name, args.results, args.out)
        except (MeasureError, OSError) as error:
            print(f"{name}: failed: {error}", file=sys.stderr)
            failed += 1
        else:
            print(f"{name}: {path} ({summary})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
