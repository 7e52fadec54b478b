"""Start-up figures of the bias block from the startup deck's waveforms."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from radmote.measure import MeasureError, need, parse_values, read_columns, rise_level, settle_time


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (ramp_end,) = need(parse_values((folder / "run.log").read_text()), "ramp_end_s")
    data = read_columns(folder / "startup.txt", 6)
    time, vdd, ok, iref, iout, isup = data.T
    settle = settle_time(time, iref, ramp_end)
    print(f"settle_us = {settle * 1e6:.3f}")
    print(f"iref_ua = {abs(iref[-1]) * 1e6:.4f}")
    print(f"bias_idd_ua = {(isup[-1] - iout[-1]) * 1e6:.3f}")
    print(f"bias_ok_vdd = {rise_level(vdd, ok):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
