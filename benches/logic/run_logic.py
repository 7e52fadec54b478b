#!/usr/bin/env python3
"""Self-checking bench and reset test of radmote_ctrl in Icarus."""

import os
import pathlib
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from radmote.measure import MeasureError, run_post
from radmote.reports import count, figures

RTL = ROOT / "rtl/radmote_ctrl.sv"
BENCH = ROOT / "benches/logic"
SIMULATION_TIMEOUT_S = 300


def simulate(name, sources, out):
    """Compiles and runs one bench, and returns its log."""
    image = out / f"{name}.vvp"
    log = out / f"{name}.log"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    (out / f"{name}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise MeasureError(f"iverilog failed on {name}:\n{build.stderr}")
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=SIMULATION_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name} ran past {SIMULATION_TIMEOUT_S} s") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"vvp failed on {name} with exit code {run.returncode}, see {log}")
    return run.stdout


def main():
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    out.mkdir(parents=True, exist_ok=True)

    bench = simulate("bench", [RTL, BENCH / "radmote_channel_model.sv", BENCH / "radmote_ctrl_tb.sv"], out)
    reset = simulate("reset", [RTL, BENCH / "radmote_ctrl_reset_tb.sv"], out)
    bench_values = figures(bench, ["failures", "checks", "trim_cycles_max", "ptrim_cycles_max", "packet_trims"])
    reset_values = figures(reset, ["unknown_outputs", "samples"])
    failures = count(bench_values["failures"], "failures")
    checks = count(bench_values["checks"], "checks")
    unknown = count(reset_values["unknown_outputs"], "unknown_outputs")
    if checks == 0 or count(reset_values["samples"], "samples") == 0:
        raise MeasureError("a bench ran without checking anything")
    if count(bench_values["packet_trims"], "packet_trims") == 0:
        raise MeasureError("the bench ran no packet-size trim")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for line in bench.splitlines() + reset.splitlines():
        if line.startswith(("miss:", "unknown:")):
            print(line)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"trim_cycles = {bench_values['trim_cycles_max']:.1f}")
    print(f"ptrim_cycles = {bench_values['ptrim_cycles_max']:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    run_post(main)
