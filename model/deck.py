"""ngspice decks for command benches, put together as signoff puts together its own deck runs."""

import os
import re
import subprocess
from pathlib import Path

from .codes import RecordError

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Start-up settings of signoff's own deck runs, so that a command bench simulates as they do
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def inline(path, seen=()):
    """Text of a deck or level with its `.include $ROOT/...` lines replaced by the files' own text."""
    path = Path(path)
    if path in seen:
        raise RecordError(f"{path} includes itself")
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and match[1].startswith("$ROOT/"):
            lines.append(inline(ROOT / match[1][len("$ROOT/"):], seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(deck, environment=os.environ):
    """A whole-circuit deck with the run's header (models, corner, seed, parameters), its cells
    and the kit's standard cells ahead of the deck's own lines."""
    try:
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise RecordError(f"{missing} is not set; run the bench through signoff") from None
    kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    for path in (header, netlist, kit):
        if not Path(path).is_file():
            raise RecordError(f"{path} is missing")
    title, _, body = inline(deck).partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {kit}", body, ""])


def run(text, folder, name):
    """Runs one deck in batch in `folder`, with its log in NAME.log; fails on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RecordError(f"ngspice exited with {result.returncode}; see {log}")
    for pattern in (r"^Error", r"[Ee]rror on line", r"simulation\(s\) aborted", r"Timestep too small",
                    r"doAnalyses: .*failed"):
        match = re.search(pattern, text, re.MULTILINE)
        if match:
            raise RecordError(f"ngspice: '{match[0]}' in {log}")
    return log
