import pytest

from radmote import spice
from radmote.measure import MeasureError


def environment(tmp_path, **extra):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
               "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", **extra}
    return spice.Environment(environ, root=tmp_path)


def test_spice_numbers_with_and_without_suffix():
    assert spice.spice_number("1n") == pytest.approx(1e-9)
    assert spice.spice_number("-1n") == pytest.approx(-1e-9)
    assert spice.spice_number("15n") == pytest.approx(15e-9)
    assert spice.spice_number("1meg") == pytest.approx(1e6)
    assert spice.spice_number("1m") == pytest.approx(1e-3)
    assert spice.spice_number("27") == 27.0
    assert spice.spice_number("2.5e-3") == pytest.approx(2.5e-3)


@pytest.mark.parametrize("text", ["", "n1", "1 n", "abc", "1x"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(MeasureError):
        spice.spice_number(text)


def test_environment_needs_every_signoff_variable(tmp_path):
    env = environment(tmp_path)
    assert env.corner == "tt"
    assert env.number("temp") == 27.0
    with pytest.raises(MeasureError):
        env.number("iin")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        environ = dict(env.environ)
        del environ[name]
        with pytest.raises(MeasureError):
            spice.Environment(environ, root=tmp_path)


def test_environment_fails_on_a_missing_header(tmp_path):
    env = environment(tmp_path)
    environ = dict(env.environ, SIGNOFF_HEADER=str(tmp_path / "gone.spice"))
    with pytest.raises(MeasureError):
        spice.Environment(environ, root=tmp_path)


def test_compose_inlines_project_includes_and_sets_root(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "logic.inc").write_text('.model m d_cosim sim_args=["$ROOT/build/ctrl.vvp"]\n')
    body = "Title line\n.param iin=1n\n.include benches/logic.inc\n.include /abs/models.spice\n.end\n"
    env = environment(tmp_path)
    deck = spice.compose(spice.override(body, {"iin": "-1n"}), env, {"iin": "-1n"})
    lines = deck.splitlines()
    assert lines[0] == "Title line"
    assert lines[1] == f".include {env.header}"
    assert lines[2] == f".include {env.netlist}"
    assert ".param iin=-1n" in lines
    assert ".param iin=1n" not in lines
    assert f'sim_args=["{tmp_path.resolve()}/build/ctrl.vvp"]' in deck
    assert ".include /abs/models.spice" in lines


def test_params_replace_a_param_of_an_included_file(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "codes.inc").write_text(".param code_p=38\n.param code_n=40\n")
    body = "Title line\n.include benches/codes.inc\nX1 a b sub cp={code_p} cn={code_n}\n.end\n"
    env = environment(tmp_path)
    lines = spice.compose(body, env, {"code_p": 5}).splitlines()
    assert ".param code_p=5" in lines
    assert ".param code_p=38" not in lines
    assert ".param code_n=40" in lines
    assert lines.index(".param code_p=5") < lines.index(".param code_n=40")
    # without params the included values stand
    lines = spice.compose(body, env).splitlines()
    assert ".param code_p=38" in lines
    assert ".param code_n=40" in lines


def test_params_replace_the_body_param_without_its_neighbours(tmp_path):
    body = "Title line\n.param iin=1n\n.param iin_step=2n\n.PARAM  Iin = 3n\n.end\n"
    lines = spice.compose(body, environment(tmp_path), {"iin": "-1n"}).splitlines()
    assert ".param iin=-1n" in lines
    assert ".param iin=1n" not in lines
    assert ".PARAM  Iin = 3n" not in lines
    assert ".param iin_step=2n" in lines


def test_compose_fails_on_a_missing_include_or_title(tmp_path):
    env = environment(tmp_path)
    with pytest.raises(MeasureError):
        spice.compose("Title\n.include benches/none.inc\n", env)
    with pytest.raises(MeasureError):
        spice.compose(".param a=1\n", env)
    with pytest.raises(MeasureError):
        spice.compose("", env)


@pytest.mark.parametrize("line", [
    "Error: no such vector out_r",
    "  error on line 12 : unknown subckt",
    "meas tran start_v failed!",
    " meas tran x when v(a)=5 rise=1 failed!",
    "Warning from checkvalid: vector b is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small; simulation(s) aborted",
    "Warning: singular matrix: check node inm",
])
def test_failed_runs_are_caught(line):
    with pytest.raises(MeasureError):
        spice.check_log(f"Circuit: title\n{line}\nrusage\n")


def test_clean_log_passes():
    text = "Circuit: title\nNote: Starting dynamic gmin stepping\ncount = 3\nTotal iterations = 10\n"
    assert spice.check_log(text) == text
