"""The conv bench's window load must keep the comparator's own preamp sizes."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIZES = ("w", "l", "ad", "as", "pd", "ps")


def devices(path, subckt):
    """Device lines of one subcircuit by instance name: (nodes, model, sizes)."""
    found, inside = {}, False
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            found[words[0]] = (plain[:-1], plain[-1], {k: params.get(k) for k in SIZES}, params.get("m", "1"))
    if not found:
        raise AssertionError(f"no subcircuit {subckt} in {path}")
    return found


COMPARATOR = devices(ROOT / "cells/radmote_comparator.spice", "radmote_comparator")
LOAD = devices(ROOT / "benches/window_load.inc", "radmote_preamp_load")


def test_preamp_devices_keep_the_comparator_sizes():
    for name in ("Xbias", "Xtail", "Xpairi", "Xpairr", "XRi", "XRr", "XCi", "XCr"):
        assert LOAD[name][1] == COMPARATOR[name][1], name
        assert LOAD[name][2] == COMPARATOR[name][2], name


def test_input_pair_gate_is_the_window_input():
    # the pair's gate is on in, as the comparator's is; the reference side on th
    assert LOAD["Xpairi"][0][1] == "in" and COMPARATOR["Xpairi"][0][1] == "in"
    assert LOAD["Xpairr"][0][1] == "th"


def test_mid_scale_trim_units_match_the_dac():
    units = [d for n, d in COMPARATOR.items() if re.fullmatch(r"Xunit\d+_\d+|Xunitfix", n)]
    assert len(units) == 32  # 31 coded units and the fixed one
    for name in ("Xunit", "Xunitr"):
        assert LOAD[name][1] == units[0][1]
        assert LOAD[name][2] == units[0][2]
    # code 16: bit 4 puts 16 units into pa_i; bits 3 to 0 put 15 into pa_r, with the fixed one 16
    assert LOAD["Xunit"][3] == "16" and LOAD["Xunit"][0][0] == "pa_i"
    assert LOAD["Xunitr"][3] == "16" and LOAD["Xunitr"][0][0] == "pa_r"
