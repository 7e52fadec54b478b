#!/usr/bin/env python3
"""OpenROAD flow of radmote_ctrl on sky130hd, then its timing at the slow and fast corners."""

import os
import pathlib
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from radmote.measure import MeasureError, run_post
from radmote.reports import corner_power_w, count, figures, route_drc_errors, violations, worst_slacks

LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_TIMEOUT_S = 1200
TIMING_TIMEOUT_S = 120


def environment_path(name):
    value = os.environ.get(name)
    if not value or not pathlib.Path(value).is_dir():
        raise MeasureError(f"${name} is not set to a folder")
    return pathlib.Path(value)


def run(command, log, env, timeout):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, timeout=timeout,
                                    cwd=ROOT)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{command[0]} ran past {timeout} s, see {log}") from None
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} failed with exit code {result.returncode}, see {log}")
    return log.read_text()


def main():
    flow_home = environment_path("FLOW_HOME")
    pdk_root = environment_path("PDK_ROOT")
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    out.mkdir(parents=True, exist_ok=True)

    # Yosys's abc hangs with a long TMPDIR or with TERM unset
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "dumb", RADMOTE_ROOT=str(ROOT),
               NUM_CORES="2")
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}",
         "NUM_CORES=2"], out / "flow.log", env, FLOW_TIMEOUT_S)

    results = work / "results/sky130hd/radmote_ctrl/base"
    reports = work / "reports/sky130hd/radmote_ctrl/base"
    logs = work / "logs/sky130hd/radmote_ctrl/base"
    for needed in (results / "6_final.odb", results / "6_final.spef", reports / "6_finish.rpt",
                   logs / "5_2_route.json"):
        if not needed.is_file():
            raise MeasureError(f"the flow left no {needed}")

    # One corner loaded at a time
    timing = {}
    for corner, library in CORNERS.items():
        corner_env = dict(env, RADMOTE_ODB=str(results / "6_final.odb"), RADMOTE_SPEF=str(results / "6_final.spef"),
                          RADMOTE_SDC=str(ROOT / "flow/radmote_ctrl.sdc"),
                          RADMOTE_LIB=str(pdk_root / LIBRARY / library))
        names = ["setup_slack_ns", "hold_slack_ns"]
        if corner == "slow":
            corner_env["RADMOTE_LAYOUT_CHECKS"] = "1"
            names += ["antenna_nets", "unrouted_nets"]
        text = run(["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow/timing.tcl")],
                   out / f"timing_{corner}.log", corner_env, TIMING_TIMEOUT_S)
        timing[corner] = figures(text, names)

    drc = route_drc_errors((logs / "5_2_route.json").read_text())
    antenna = count(timing["slow"]["antenna_nets"], "antenna_nets")
    unrouted = count(timing["slow"]["unrouted_nets"], "unrouted_nets")
    setup, hold = worst_slacks(timing)
    power_w = corner_power_w((reports / "6_finish.rpt").read_text(), "typ")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for corner, values in timing.items():
        print(f"setup_slack_{corner}_ns = {values['setup_slack_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {values['hold_slack_ns']:.3f}")
    print(f"drc_errors = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"unrouted_nets = {unrouted}")
    print(f"violations = {violations(drc, antenna, unrouted)}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"power_uw = {power_w * 1e6:.2f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    run_post(main)
