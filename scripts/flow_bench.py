#!/usr/bin/env python3
"""Stock OpenROAD flow of the control logic, then its slack and routing violations."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HD_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": HD_LIB / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": HD_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def fail(message):
    print(f"flow bench: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def worst_slack(text, kind, log):
    found = re.findall(rf"^worst slack {kind} (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", text, re.M)
    if len(found) != 1:
        fail(f"no single 'worst slack {kind}' line in {log}")
    return float(found[0])


def drc_violations(report):
    if not report.is_file():
        fail(f"missing detailed-route DRC report {report}")
    text = report.read_text(errors="replace")
    return len(re.findall(r"^\s*violation type:", text, re.M))


def antenna_violations(log):
    if not log.is_file():
        fail(f"missing antenna report {log}")
    text = log.read_text(errors="replace")
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        fail(f"no single antenna summary in {log}")
    return int(nets[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)

    # FLOW
    # ORFS runs in its own work folder, so nothing is written under FLOW_HOME.
    env = dict(os.environ, NUM_CORES="1", WORK_HOME=str(orfs))
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
         f"WORK_HOME={orfs}", "NUM_CORES=1", "finish"], work / "flow.log", env, orfs)

    results = orfs / "results/sky130hd/hoamod_ctrl/base"
    reports = orfs / "reports/sky130hd/hoamod_ctrl/base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow left no {name}")

    # TIMING
    setup = {}
    hold = {}
    for corner, lib in CORNERS.items():
        log = work / f"timing_{corner}.log"
        timing_env = dict(env, HOAMOD_ODB=str(results / "6_final.odb"), HOAMOD_LIB=str(lib),
                          HOAMOD_SDC=str(ROOT / "flow/constraint.sdc"), HOAMOD_SPEF=str(results / "6_final.spef"))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow/report.tcl")],
            log, timing_env, work)
        text = log.read_text(errors="replace")
        unconstrained = re.findall(r"^unconstrained_endpoints = (\d+)\s*$", text, re.M)
        if len(unconstrained) != 1:
            fail(f"no endpoint count in {log}")
        if int(unconstrained[0]):
            fail(f"{unconstrained[0]} unconstrained endpoints at the {corner} corner, see {log}")
        setup[corner] = worst_slack(text, "max", log)
        hold[corner] = worst_slack(text, "min", log)

    # ROUTING
    drc = drc_violations(reports / "5_route_drc.rpt")
    antennas = antenna_violations(reports / "drt_antennas.log")

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_violations = {drc + antennas}")


if __name__ == "__main__":
    main()
