"""Input-referred noise estimate of the window comparators from the cmpnoise deck."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from radmote.measure import bench_values, input_noise, need, print_run_cost, run_post


def main():
    values = bench_values()
    for side in ("hi", "lo"):
        onoise, gain = need(values, f"{side}_onoise_v", f"{side}_gain")
        print(f"noise_{side}_uv_est = {input_noise(onoise, gain) * 1e6:.1f}")

    print_run_cost()


if __name__ == "__main__":
    run_post(main)
