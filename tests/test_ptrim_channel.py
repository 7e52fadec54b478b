import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import ptrim_channel_bench  # noqa: E402
from radmote.measure import MeasureError  # noqa: E402

VDD = 1.8


def channel_values(first_p, first_n, final_p, final_n, ok1=VDD, ok2=VDD, busy=(71e-6, 905e-6, 917e-6, 1751e-6)):
    """The channel deck's measures for given codes after each trim, bits most significant first."""
    values = {"vdd_v": VDD, "ok1": ok1, "ok2": ok2, "busy1_s": busy[0], "idle1_s": busy[1],
              "busy2_s": busy[2], "idle2_s": busy[3]}
    for phase, codes in (("first", (first_p, first_n)), ("final", (final_p, final_n))):
        for sign, code in zip("pn", codes):
            for bit in range(6):
                values[f"{phase}_{sign}{bit}"] = VDD if code >> bit & 1 else 0.0
    return values


def test_codes_decode_most_significant_bit_first():
    figures = ptrim_channel_bench.logic_codes(channel_values(37, 26, 19, 26))
    assert (figures["first_code_p"], figures["first_code_n"]) == (37, 26)
    assert (figures["final_code_p"], figures["final_code_n"]) == (19, 26)
    assert figures["ok1"] == 1 and figures["ok2"] == 1
    assert figures["busy1_cycles"] == pytest.approx(834)
    assert figures["busy2_cycles"] == pytest.approx(834)


def test_ok_reads_low_and_high_by_trim():
    figures = ptrim_channel_bench.logic_codes(channel_values(37, 26, 19, 26, ok1=0.0, ok2=VDD))
    assert (figures["ok1"], figures["ok2"]) == (0, 1)
    figures = ptrim_channel_bench.logic_codes(channel_values(37, 26, 19, 26, ok1=VDD, ok2=0.01))
    assert (figures["ok1"], figures["ok2"]) == (1, 0)


def test_code_difference_is_the_worse_sign_either_way():
    logic = {"final_code_p": 19, "final_code_n": 26}
    assert ptrim_channel_bench.code_difference(logic, (19, 26)) == 0
    assert ptrim_channel_bench.code_difference(logic, (21, 25)) == 2
    assert ptrim_channel_bench.code_difference(logic, (20, 29)) == 3
    assert ptrim_channel_bench.code_difference(logic, (16, 27)) == 3


def test_garbled_or_missing_measures_fail():
    values = channel_values(37, 26, 19, 26)
    del values["final_n3"]
    with pytest.raises(MeasureError):
        ptrim_channel_bench.logic_codes(values)
    with pytest.raises(MeasureError):
        ptrim_channel_bench.logic_codes(channel_values(37, 26, 19, 26, ok2=0.9))
    with pytest.raises(MeasureError):
        ptrim_channel_bench.logic_codes(channel_values(37, 26, 19, 26, busy=(905e-6, 71e-6, 917e-6, 1751e-6)))
    values = channel_values(37, 26, 19, 26)
    values["final_p5"] = 0.9
    with pytest.raises(MeasureError):
        ptrim_channel_bench.logic_codes(values)


# Mismatch samples of the ptrim bench

import ptrim_bench  # noqa: E402


def ptrim_sample(folder, sample, code_p, code_n, q_plus, q_minus, ok=1):
    log = folder / "spec" / "ptrim" / f"tt_sample_{sample}" / "command.log"
    log.parent.mkdir(parents=True)
    error = max(abs(q_plus - 10), abs(q_minus - 10)) * 10
    log.write_text(f"code_p = {code_p}\ncode_n = {code_n}\nq_plus_fc = {q_plus}\nq_minus_fc = {q_minus}\n"
                   f"q_error_pct = {error}\nptrim_ok = {ok}\n")


def test_mismatch_summary_takes_the_worst_sample_either_way(tmp_path, capsys):
    ptrim_sample(tmp_path, 1, 38, 37, 9.90, 10.05)
    ptrim_sample(tmp_path, 2, 36, 39, 10.02, 10.12, ok=0)
    ptrim_bench.mismatch(tmp_path)
    out = capsys.readouterr().out
    assert "q_error_worst_pct = 1.200" in out
    # 9.90 against 10.05 splits by 1.504 %, more than 10.02 against 10.12
    assert "asymmetry_worst_pct = 1.504" in out
    assert "ptrim_ok_samples = 1 of 2" in out
    assert "tt_sample_2: code_p = 36  code_n = 39" in out


def test_mismatch_summary_fails_without_a_figure(tmp_path):
    ptrim_sample(tmp_path, 1, 38, 37, 9.90, 10.05)
    ptrim_sample(tmp_path, 2, 36, 39, 10.02, 10.12)
    log = tmp_path / "spec" / "ptrim" / "tt_sample_2" / "command.log"
    log.write_text(log.read_text().replace("q_minus_fc = 10.12\n", ""))
    with pytest.raises(MeasureError):
        ptrim_bench.mismatch(tmp_path)
