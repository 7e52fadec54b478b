import importlib.util
import struct
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from radmote.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


def wrdata(path, columns):
    names = " ".join(f"c{n}" for n in range(len(columns)))
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in np.array(columns).T)
    path.write_text(f" {names}\n{rows}\n")


# Synthetic inputs

def loop_file(path, crossover):
    """Tian file of an integrator with a second pole at its crossover, so exactly 45 deg of margin.

    With tv = ti = 2T + 1 the probe formula gives back T.
    """
    frequency = np.logspace(0, 9, 361)
    pole = crossover
    gain = np.sqrt(2) * crossover / (1j * frequency) / (1 + 1j * frequency / pole)
    probe = 2 * gain + 1
    wrdata(path, [frequency, probe.real, probe.imag, probe.real, probe.imag])


def startup_run(results, corner, tramp, ramp_end):
    folder = results / "spec" / "startup" / f"{corner}_tramp_{tramp}"
    time = np.linspace(0, ramp_end + 60e-6, 200)
    vdd = np.minimum(time / ramp_end, 1) * 1.8
    iref = 1e-6 * (1 - np.exp(-time / 3e-6))
    ok = np.where(time > ramp_end + 10e-6, vdd, 0.0)
    folder.mkdir(parents=True)
    wrdata(folder / "startup.txt", [time, vdd, ok, iref, 3 * iref, 5 * iref])
    (folder / "run.log").write_text(f"ramp_end_s = {ramp_end:g}\n")
    return folder


def trim_run(results, name, text):
    write(results / "spec" / "trim" / name, "post.log", text)


# Run names

def test_run_names_split_corner_sample_and_parameters():
    assert plots.split_run_name("slow_cold_sample_3") == ("slow_cold", 3, {})
    assert plots.split_run_name("fast_hot_tramp_1u", ("tramp",)) == ("fast_hot", None, {"tramp": "1u"})
    assert plots.split_run_name("tt_iin_-1n", ("iin",)) == ("tt", None, {"iin": "-1n"})
    assert plots.split_run_name("slow_cold", ("tramp",)) == ("slow_cold", None, {})
    assert plots.spice_number("-1n") == pytest.approx(-1e-9)
    assert plots.spice_number("1meg") == pytest.approx(1e6)


# Loop

def test_loop_margin_and_crossover_from_a_known_response(tmp_path):
    for corner, crossover in (("tt", 1.6e6), ("slow_cold", 1.5e6)):
        folder = tmp_path / "spec" / "loop" / corner
        folder.mkdir(parents=True)
        loop_file(folder / "loop_mode0.txt", crossover)
    loop_file(tmp_path / "spec" / "loop" / "tt" / "loop_mode1.txt", 1.6e6)

    responses = plots.loop_responses(tmp_path)
    assert [(loop.corner, loop.mode) for loop in responses] == [
        ("tt", "integration"), ("tt", "reset"), ("slow_cold", "integration")]
    for loop in responses:
        assert loop.margin == pytest.approx(45.0, abs=0.5)
    assert responses[2].crossover == pytest.approx(1.5e6, rel=0.01)

    path = plots.plot_loop(responses, tmp_path / "loop.png")
    assert png_size(path) == (600, 400)
    assert path.stat().st_size < 60_000


def test_loop_missing_file_fails_and_names_it(tmp_path, capsys):
    (tmp_path / "spec" / "loop" / "tt").mkdir(parents=True)
    assert plots.main([str(tmp_path), "--out", str(tmp_path / "out"), "--only", "loop"]) == 1
    assert "loop_mode0.txt" in capsys.readouterr().err
    assert not (tmp_path / "out" / "radmote_loop.png").exists()


def test_loop_garbled_file_fails_and_names_it(tmp_path):
    write(tmp_path / "spec" / "loop" / "tt", "loop_mode0.txt", " frequency tv tv ti ti\n1 2 3 nan\nnot numbers\n")
    with pytest.raises(MeasureError, match="loop_mode0.txt"):
        plots.loop_responses(tmp_path)


# Start-up

def test_startup_takes_the_1us_ramp_and_draws(tmp_path, capsys):
    startup_run(tmp_path, "tt", "1u", 1e-6)
    startup_run(tmp_path, "tt", "1m", 1e-3)
    startup_run(tmp_path, "fast_hot", "1u", 1e-6)
    waveforms = plots.startup_waveforms(tmp_path)
    assert list(waveforms) == ["tt", "fast_hot"]
    assert all(run.ramp_end == 1e-6 for run in waveforms.values())

    assert plots.main([str(tmp_path), "--out", str(tmp_path), "--only", "startup"]) == 0
    assert png_size(tmp_path / "radmote_startup.png") == (600, 400)


def test_startup_log_that_disagrees_with_its_name_fails(tmp_path):
    startup_run(tmp_path, "tt", "1u", 1e-3)
    with pytest.raises(MeasureError, match="run.log"):
        plots.startup_waveforms(tmp_path)


def test_runs_are_gathered_from_several_out_folders(tmp_path):
    for out, corner in (("loop_tt", "tt"), ("loop_fast_hot", "fast_hot")):
        folder = tmp_path / out / "spec" / "loop" / corner
        folder.mkdir(parents=True)
        loop_file(folder / "loop_mode0.txt", 1.6e6)
    assert [loop.corner for loop in plots.loop_responses(tmp_path)] == ["tt", "fast_hot"]

    folder = tmp_path / "again" / "spec" / "loop" / "tt"
    folder.mkdir(parents=True)
    loop_file(folder / "loop_mode0.txt", 1.6e6)
    with pytest.raises(MeasureError, match="two runs of loop named tt"):
        plots.loop_responses(tmp_path)


def test_no_runs_of_a_bench_fails(tmp_path):
    startup_run(tmp_path, "tt", "1m", 1e-3)
    with pytest.raises(MeasureError, match="1 us ramp"):
        plots.startup_waveforms(tmp_path)
    with pytest.raises(MeasureError, match="no runs of the trim bench"):
        plots.trim_residues(tmp_path)


# Trim

def test_trim_residue_table(tmp_path):
    trim_run(tmp_path, "slow_cold", "residue_hi_mv = 0.1\nresidue_lo_mv = 0.2\nwithin_3mv = 1\n")
    trim_run(tmp_path, "slow_cold_sample_2", "vth_hi_mv = 12.6\nwithin_3mv = 0\ncycles = 48.2\n")
    trim_run(tmp_path, "slow_cold_sample_1", "residue_hi_mv = -1.178\nresidue_lo_mv = 0.912\nwithin_3mv = 1\n")
    trim_run(tmp_path, "slow_cold_sample_10", "residue_hi_mv = 2.5\nresidue_lo_mv = -3.4\nwithin_3mv = 0\n")
    trim_run(tmp_path, "tt_sample_1", "residue_hi_mv = 9\nresidue_lo_mv = 9\nwithin_3mv = 0\n")

    table = plots.trim_residues(tmp_path)
    assert table == [(1, -1.178, 0.912), (2, None, None), (10, 2.5, -3.4)]
    path = plots.plot_trim(table, tmp_path / "trim.png")
    assert png_size(path) == (600, 400)


def test_trim_log_without_residues_fails_and_names_it(tmp_path):
    trim_run(tmp_path, "slow_cold_sample_1", "residue_hi_mv = -1.178\nwithin_3mv = 1\n")
    with pytest.raises(MeasureError, match=r"slow_cold_sample_1/post.log: missing or not finite: residue_lo_mv"):
        plots.trim_residues(tmp_path)


# Packet-size trim

def ptrim_run(results, name, text):
    write(results / "spec" / "ptrim" / name, "command.log", text)


LADDER = ("q_plus0_fc = 13.0\nq_plus32_fc = 10.4\nq_plus63_fc = 7.9\n"
          "q_minus0_fc = 13.1\nq_minus32_fc = 10.5\nq_minus63_fc = 8.0\n")


def test_packet_trims_by_corner(tmp_path):
    ptrim_run(tmp_path, "slow_cold", LADDER + "code_p = 55\ncode_n = 56\nq_plus_fc = 9.99\nq_minus_fc = 10.03\n")
    ptrim_run(tmp_path, "tt", LADDER + "code_p = 38\ncode_n = 37\nq_plus_fc = 9.94\nq_minus_fc = 10.02\n")
    trims = plots.packet_trims(tmp_path)
    assert [trim.corner for trim in trims] == ["tt", "slow_cold"]
    tt = trims[0]
    assert (tt.code_p, tt.code_n) == (38, 37)
    assert tt.ladder_plus == (13.0, 10.4, 7.9)
    assert tt.ladder_minus == (13.1, 10.5, 8.0)
    assert (tt.q_plus, tt.q_minus) == (9.94, 10.02)
    path = plots.plot_ptrim(trims, tmp_path / "ptrim.png")
    assert png_size(path) == (600, 400)


def test_packet_trim_without_a_figure_or_with_a_garbled_code_fails(tmp_path):
    ptrim_run(tmp_path, "tt", LADDER + "code_p = 38\ncode_n = 37\nq_plus_fc = 9.94\n")
    with pytest.raises(MeasureError, match="missing or not finite: q_minus_fc"):
        plots.packet_trims(tmp_path)
    ptrim_run(tmp_path, "tt", LADDER + "code_p = 64\ncode_n = 37\nq_plus_fc = 9.94\nq_minus_fc = 10.02\n")
    with pytest.raises(MeasureError, match="not codes of 0 to 63"):
        plots.packet_trims(tmp_path)
    ptrim_run(tmp_path, "tt", LADDER + "code_p = 37.5\ncode_n = 37\nq_plus_fc = 9.94\nq_minus_fc = 10.02\n")
    with pytest.raises(MeasureError, match="not codes of 0 to 63"):
        plots.packet_trims(tmp_path)


# Transfer and noise

def test_conversion_points_from_command_and_post_logs(tmp_path):
    write(tmp_path / "spec" / "conv" / "tt_iin_1n", "command.log",
          "count = 37\nexpected_count = 37.36\nq_plus_fc = 10.55\nq_minus_fc = 10.71\nerror_pct = 0.95\n")
    folder = tmp_path / "spec" / "conv" / "slow_cold_iin_-1n"
    write(folder, "run.log", "iin_na = -0.998\n")
    write(folder, "post.log", "count = -31\nexpected_count = -31.46\n")
    points = plots.conversions(tmp_path)
    assert points == [("tt", pytest.approx(1e-9), 37, 37.36), ("slow_cold", pytest.approx(-0.998e-9), -31, -31.46)]

    charge = 10e-15
    models = {corner: (lambda current: round(current * 400e-6 / charge)) for corner in ("tt", "slow_cold")}
    path = plots.plot_transfer(points, models, tmp_path / "transfer.png")
    assert png_size(path) == (600, 400)
    with pytest.raises(MeasureError, match="no channel model for slow_cold"):
        plots.plot_transfer(points, {"tt": models["tt"]}, tmp_path / "transfer.png")


def test_conversion_log_without_count_fails(tmp_path):
    write(tmp_path / "spec" / "conv" / "tt_iin_1n", "command.log", "expected_count = 37.36\n")
    with pytest.raises(MeasureError, match="command.log: missing or not finite: count"):
        plots.conversions(tmp_path)


def test_model_plots_fail_clearly_without_the_model(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "radmote.model", None)
    write(tmp_path / "spec" / "conv" / "tt_iin_1n", "command.log", "count = 37\nexpected_count = 37.36\n")
    assert plots.main([str(tmp_path), "--out", str(tmp_path), "--only", "transfer,noise"]) == 1
    err = capsys.readouterr().err
    assert "transfer: failed: radmote.model cannot be imported" in err
    assert "noise: failed: radmote.model cannot be imported" in err
    assert not list(tmp_path.glob("*.png"))


def test_model_plots_through_a_stand_in_model(tmp_path, monkeypatch):
    class Parameters:
        def __init__(self, charge):
            self.charge = charge

        @classmethod
        def from_figures(cls, figures):
            return cls(figures["q_minus_fc"] * 1e-15)

    def predict_count(parameters, current, v_start, cycles):
        return round(current * cycles * 1e-6 / parameters.charge)

    def noise_against_time(parameters, current, acquisitions, records, seed):
        return np.array([1e-14 / np.sqrt(seconds / 0.1) for seconds in acquisitions]), np.zeros(len(acquisitions))

    model = types.SimpleNamespace(ChannelParameters=Parameters, predict_count=predict_count,
                                  noise_against_time=noise_against_time)
    monkeypatch.setitem(sys.modules, "radmote.model", model)
    write(tmp_path / "spec" / "model" / "tt", "command.log", "q_minus_fc = 10\n")
    write(tmp_path / "spec" / "conv" / "tt_iin_1n", "command.log", "count = 37\nexpected_count = 37.36\n")

    assert plots.counter(model, Parameters(10e-15))(1e-9) == 40
    assert plots.main([str(tmp_path), "--out", str(tmp_path), "--only", "transfer,noise"]) == 0
    for name in ("transfer", "noise"):
        assert png_size(tmp_path / f"radmote_{name}.png") == (600, 400)


def test_noise_plot_needs_points(tmp_path):
    with pytest.raises(MeasureError):
        plots.plot_noise({}, tmp_path / "noise.png")
    with pytest.raises(MeasureError):
        plots.plot_noise({"tt": [(0.1, -1e-14)]}, tmp_path / "noise.png")
    path = plots.plot_noise({"tt": [(0.01, 3e-13), (0.1, 1e-13)]}, tmp_path / "noise.png")
    assert png_size(path) == (600, 400)


def test_unknown_plot_name_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        plots.main([str(tmp_path), "--only", "bode"])
