#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HD = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
CELL_MODELS = [HD / "verilog/primitives.v", HD / "verilog/sky130_fd_sc_hd.v"]
VERIF = ROOT / "verif"
RTL = ROOT / "rtl/hoamod_ctrl.sv"
RESET_SAMPLES = 15   # five output bits at three sampling points


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd)
        except FileNotFoundError:
            fail(f"missing tool {command[0]}")
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        print(text[-3000:], file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def figure(text, name, log):
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if len(found) != 1:
        fail(f"no single '{name} = N' line in {log}")
    return int(found[0])


def synthesise(work):
    """Gate netlist of the RTL being judged, by the project's own Yosys script, in the run folder."""
    synth = work / "synth"
    (synth / "build/ctrl").mkdir(parents=True, exist_ok=True)
    for link, target in ((synth / "rtl", ROOT / "rtl"),
                         (synth / "build/ctrl/typical.lib", HD / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib")):
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
    run(["yosys", "-q", "-l", str(work / "synth.log"), "-s", str(ROOT / "scripts/synth.ys")],
        work / "synth.out", synth)
    netlist = synth / "build/ctrl/hoamod_ctrl.v"
    if not netlist.is_file():
        fail("Yosys wrote no gate netlist")
    return netlist


def simulate(work, name, top, sources, defines):
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-s", top, "-o", str(image), *map(str, sources)],
        work / f"{name}.compile.log", work)
    log = work / f"{name}.log"
    text = run(["vvp", "-n", str(image)], log, work)
    for line in text.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"{name}: {line}", file=sys.stderr)
    return text, log


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    netlist = synthesise(work)

    # The kit's functional cell models need a unit delay, which keeps every flop's output 1 ns after its clock edge.
    levels = {
        "rtl": ([RTL], []),
        "gate": ([*CELL_MODELS, netlist], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-DGATE_LEVEL"]),
    }
    checks = failures = unknown = 0
    for level, (design, defines) in levels.items():
        text, log = simulate(work, f"bench_{level}", "hoamod_ctrl_tb",
                             [*design, VERIF / "hoamod_ctrl_model.sv", VERIF / "hoamod_ctrl_dut.sv",
                              VERIF / "hoamod_ctrl_tb.sv"], defines)
        level_checks = figure(text, "checks", log)
        if level_checks == 0:
            fail(f"the {level} bench made no check")
        level_failures = figure(text, "failures", log)

        text, log = simulate(work, f"reset_{level}", "hoamod_ctrl_reset_tb",
                             [*design, VERIF / "hoamod_ctrl_dut.sv", VERIF / "hoamod_ctrl_reset_tb.sv"], defines)
        if figure(text, "reset_samples", log) != RESET_SAMPLES:
            fail(f"the {level} reset test did not sample {RESET_SAMPLES} output bits")
        level_unknown = figure(text, "unknown_outputs", log)

        print(f"failures_{level} = {level_failures}")
        print(f"unknown_outputs_{level} = {level_unknown}")
        checks += level_checks
        failures += level_failures
        unknown += level_unknown

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
