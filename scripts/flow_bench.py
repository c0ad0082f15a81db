#!/usr/bin/env python3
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
CONFIG = ROOT / "flow/config.mk"
NUMBER = r"-?[0-9]+(?:\.[0-9]*)?(?:e[-+]?[0-9]+)?"


def fail(message):
    print(f"flow bench: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd)
        except FileNotFoundError:
            fail(f"missing tool {command[0]}")
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def read(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text(errors="replace")


def single(pattern, text, what, log):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        fail(f"no single {what} in {log}")
    return found[0]


def timing_figures(log):
    """Worst setup and hold slack and antenna violations from one corner's report."""
    text = read(log)
    checked = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not checked:
        fail(f"no check_setup report in {log}")
    if checked.group(1).strip():
        fail(f"check_setup is not clean, see {log}")
    setup = float(single(rf"^worst slack max ({NUMBER})\s*$", text, "setup slack", log))
    hold = float(single(rf"^worst slack min ({NUMBER})\s*$", text, "hold slack", log))
    antennas = int(single(r"Found (\d+) net violations", text, "antenna summary", log))
    return setup, hold, antennas


def drc_violations(log, report):
    listed = len(re.findall(r"^\s*violation type:", read(report), re.M))
    found = re.findall(r"Number of violations = (\d+)", read(log))
    if not found:
        fail(f"no violation count in {log}")
    return max(int(found[-1]), listed)


def corner_libraries():
    libraries = dict(re.findall(r"^export (SLOW|FAST)_LIB_FILES = \$\(HOAMOD_HD_LIB\)/(\S+)\s*$",
                                CONFIG.read_text(), re.M))
    if set(libraries) != {"SLOW", "FAST"}:
        fail(f"no slow and fast Liberty in {CONFIG}")
    return {corner.lower(): HD_LIB / name for corner, name in libraries.items()}


def main():
    corners = corner_libraries()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)

    # FLOW
    # ORFS runs in its own work folder, so nothing is written under FLOW_HOME.
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), NUM_CORES="1", WORK_HOME=str(orfs))
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={orfs}", "NUM_CORES=1", "finish", "drc"], work / "flow.log", env, orfs)

    results = orfs / "results/sky130hd/hoamod_ctrl/base"
    reports = orfs / "reports/sky130hd/hoamod_ctrl/base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow left no {name}")

    # TIMING
    setup = {}
    hold = {}
    antennas = {}
    for corner, lib in corners.items():
        log = work / f"timing_{corner}.log"
        timing_env = dict(env, HOAMOD_ODB=str(results / "6_final.odb"), HOAMOD_LIB=str(lib),
                          HOAMOD_SDC=str(ROOT / "flow/constraint.sdc"), HOAMOD_SPEF=str(results / "6_final.spef"))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow/report.tcl")],
            log, timing_env, work)
        setup[corner], hold[corner], antennas[corner] = timing_figures(log)

    # ROUTING
    logs = orfs / "logs/sky130hd/hoamod_ctrl/base"
    drc = drc_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    antenna = max(antennas.values())
    gds_drc = int(single(r"^(\d+)\s*$", read(reports / "6_drc_count.rpt"), "KLayout DRC count",
                         reports / "6_drc_count.rpt"))

    for corner in corners:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"gds_drc_violations = {gds_drc}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_violations = {drc + antenna}")


if __name__ == "__main__":
    main()
