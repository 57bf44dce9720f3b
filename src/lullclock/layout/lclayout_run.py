"""lclayout runs in their own virtual environment"""

import os
import platform
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import post
from .netlist import read_circuit

TECH = Path("tech") / "lclayout_sky130.py"
VENV = Path(".lclayout-venv")
VERSION = "0.0.18"

# Counts that bound a run: router iterations for each placement, and placements tried
ITERATIONS = 50
CANDIDATES = 1

# Fix Python's string hashing, since lclayout's router walks sets of net names
HASH_SEED = "0"

# Run lclayout without address randomisation: its placer and router walk sets of
# objects, which Python orders by memory address, and with randomisation on, three
# runs of one schematic gave three different layouts
NO_RANDOM_ADDRESSES = ["setarch", platform.machine(), "--addr-no-randomize"]

# lclayout takes a transistor's type from its model's first letter
MODELS = {"n": "NMOS", "p": "PMOS"}
SUPPLY = {"n": "VGND", "p": "VPWR"}

# Lines of lclayout's log that tell how far a run came
PLACED = "Cell placement:"
ROUTED = "Routing successful."
LVS_RESULT = re.compile(r"LVS result: (\w+)")
GAVE_UP = re.compile(r"Failed to route: reached maximum iterations \((\d+)\)")


class LclayoutError(ValueError):
    """An lclayout run that could not be started"""


@dataclass(frozen=True)
class Run:
    placed: bool
    routed: bool
    lvs: str            # lclayout's own LVS: SUCCESS, FAILED or none
    exit_code: int
    seconds: float
    detail: str         # the last error line of the log, or empty
    raw: Path = None    # lclayout's GDS, where it wrote one


def model_copy(schematic, source_name):
    """Write the schematic as lclayout reads it: M devices on NMOS and PMOS models, one a finger

    lclayout has no bulk pins, so the bulks join their rails and VNB and VPB leave the
    port list; left in, they become pins that the router uses as shortcuts.
    """
    circuit = read_circuit(schematic)
    ports = [port for port in circuit.ports if port not in ("VNB", "VPB")]
    lines = [f"* {circuit.name} for lclayout, written by lullclock.layout.lclayout_run from {source_name}",
             f".subckt {circuit.name} {' '.join(ports)}"]
    for transistor in circuit.transistors:
        for finger in range(transistor.fingers):
            name = f"M{transistor.name}" if transistor.fingers == 1 else f"M{transistor.name}_{finger + 1}"
            lines.append(f"{name} {transistor.drain} {transistor.gate} {transistor.source} "
                         f"{SUPPLY[transistor.kind]} {MODELS[transistor.kind]} "
                         f"w={transistor.width / 1000:.2f}u l=0.15u")
    lines.append(".ends")
    return circuit, "\n".join(lines) + "\n"


FRAME = re.compile(r'^\s*File "[^"]*/(lclayout/[^"]+)", line (\d+), in (\w+)')


def last_error(log):
    """The last error of an lclayout log: a traceback's exception and where it was raised, or an ERROR line"""
    found, frame = "", ""
    for line in log.splitlines():
        place = FRAME.match(line)
        if place:
            frame = f"{place.group(1)}:{place.group(2)} in {place.group(3)}"
        elif line.startswith(("AssertionError", "Exception", "RuntimeError", "KeyError", "ValueError")):
            found = f"{line.strip()} at {frame}" if frame else line.strip()
        elif " ERROR: " in line or " WARNING: Failed to route: " in line:
            found = line.split(": ", 1)[-1].strip()
    return found


def read_log(log, exit_code, seconds, raw):
    """Tell from lclayout's log how far a run came; a run stopped at its bound says so"""
    verdict = LVS_RESULT.search(log)
    bound = GAVE_UP.search(log)
    detail = last_error(log)
    if bound and ROUTED not in log:
        detail = f"no routing within the bound of {bound.group(1)} router iterations"
    return Run(placed=PLACED in log, routed=ROUTED in log, lvs=verdict.group(1) if verdict else "none",
               exit_code=exit_code, seconds=seconds, detail=detail,
               raw=raw if raw is not None and raw.is_file() else None)


def run_lclayout(cell, schematic, work, venv=VENV, tech=TECH, iterations=ITERATIONS, candidates=CANDIDATES,
                 say=print):
    """Run lclayout on a copy of the schematic in WORK; return the Run"""
    program = Path(venv) / "bin" / "lclayout"
    if not program.is_file():
        raise LclayoutError(f"{program}: no lclayout; run make lclayout-install")
    if not Path(tech).is_file():
        raise LclayoutError(f"{tech}: no technology file")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)

    # Write the copy with lclayout's model names, and copy the technology files beside it,
    # so that every run sees the same relative paths and the same memory layout
    _, text = model_copy(schematic, Path(schematic).name)
    copy = f"{cell}.lclayout.spice"
    (work / copy).write_text(text)
    for source in (Path(tech), Path(tech).with_suffix(".map")):
        shutil.copyfile(source, work / source.name)

    # Run lclayout, bounded by its router iterations and placement candidates, in a bare environment
    out = work / "out"
    out.mkdir(exist_ok=True)
    raw = out / f"{cell}.gds"
    raw.unlink(missing_ok=True)
    log = work / "lclayout.log"
    log.unlink(missing_ok=True)
    words = [*NO_RANDOM_ADDRESSES, str(program.resolve()), "--cell", cell, "--netlist", copy,
             "--tech", Path(tech).name, "--output-dir", "out", "--route-max-iter", str(iterations),
             "--place-max-candidates", str(candidates), "--ignore-lvs", "--log", log.name]
    environment = {"PATH": os.defpath, "PYTHONHASHSEED": HASH_SEED, "OMP_NUM_THREADS": "1"}
    say(f"lclayout: {cell}: at most {iterations} router iterations on each of at most {candidates} placements")
    start = time.monotonic()
    try:
        done = subprocess.run(words, cwd=work, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise LclayoutError(f"{words[0]} not run: {error.strerror}") from None
    seconds = time.monotonic() - start
    text = log.read_text() if log.is_file() else ""
    text += done.stdout + done.stderr
    (work / "lclayout.out").write_text(f"$ {' '.join(words)}\n# exit {done.returncode}\n{done.stdout}{done.stderr}")
    return read_log(text, done.returncode, seconds, raw)


def build_cell(cell, schematic, out_path, work, venv=VENV, tech=TECH, say=print):
    """Draw a cell with lclayout and post-process it; return the report lines"""
    found = run_lclayout(cell, schematic, work, venv, tech, say=say)
    if found.raw is None or found.exit_code != 0:
        raise LclayoutError(f"{cell}: lclayout wrote no layout (exit {found.exit_code}, "
                            f"placed {found.placed}, routed {found.routed}): {found.detail or 'no error line'}")
    if found.lvs != "SUCCESS":
        raise LclayoutError(f"{cell}: lclayout's own LVS says {found.lvs}")
    circuit = read_circuit(schematic)
    summary = post.post_process(found.raw, cell, circuit.ports, out_path)
    return [f"lclayout {VERSION} with {Path(tech).as_posix()}, at most {ITERATIONS} router iterations on each "
            f"of at most {CANDIDATES} placements, hash seed {HASH_SEED}, address randomisation off",
            f"lclayout: placed, routed, its own LVS {found.lvs}, {found.seconds:.1f} s",
            *summary]
