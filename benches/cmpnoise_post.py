"""Input-referred noise estimate of the window comparators from the cmpnoise deck."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from radmote.measure import MeasureError, input_noise, need, parse_values


def main():
    values = parse_values((pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text())
    for side in ("hi", "lo"):
        onoise, gain = need(values, f"{side}_onoise_v", f"{side}_gain")
        print(f"noise_{side}_uv_est = {input_noise(onoise, gain) * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"cmpnoise_post: {error}", file=sys.stderr)
        sys.exit(1)
