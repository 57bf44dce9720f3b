"""signoff extract in a folder of its own, used as the project root"""

import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path("signoff") / "lullclock.toml"
LIMITS = Path("signoff") / "lullclock.limits.toml"

# signoff extract says this when netgen finds the layout and schematic differ
MISMATCH = "does not match"


@dataclass(frozen=True)
class Extraction:
    outcome: str  # match, mismatch or failed
    detail: str  # the last line of signoff's output where it did not match
    netlist: Path = None


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def in_config(config, cell):
    """Whether a signoff configuration lists a cell"""
    data = tomllib.loads(config.read_text())
    listed = set(data.get("library", {}).get("cells", []))
    listed |= {entry.get("name") for entry in data.get("cell", [])}
    return cell in listed


def prepare(folder, cell, added_by, project="."):
    """Copy the project's configuration into FOLDER, listing CELL where it does not"""
    folder = Path(folder)
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    for path in (CONFIG, LIMITS):
        shutil.copyfile(Path(project) / path, folder / path)
    config = folder / CONFIG
    if not in_config(config, cell):
        with config.open("a") as stream:
            stream.write(f'\n# Added by {added_by} for this case\n[[cell]]\nname = "{cell}"\n')


def extract(folder, cells, signoff="signoff", config=CONFIG):
    """Run signoff extract on CELLS with FOLDER as the root; return one Extraction for them all

    The folder must hold the configuration, and the schematic and layout of each
    lullclock cell where the configuration names them.
    """
    folder = Path(folder)
    netlists = [folder / "build" / "extracted" / f"{cell}.spice" for cell in cells]
    for netlist in netlists:
        netlist.unlink(missing_ok=True)
    words = [signoff, "extract", Path(config).as_posix(), *cells]
    try:
        done = subprocess.run(words, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        return Extraction("failed", f"{signoff} not run: {error.strerror}")
    output = done.stdout + done.stderr
    (folder / "extract.log").write_text(f"$ {' '.join(words)}\n# exit {done.returncode}\n{output}")

    # Tell a mismatch from an extraction that did not run
    if done.returncode == 0 and all(netlist.is_file() for netlist in netlists):
        return Extraction("match", "", netlists[0])
    if done.returncode != 0 and MISMATCH in output:
        return Extraction("mismatch", last_line(output))
    return Extraction("failed", f"exit {done.returncode}: {last_line(output)}")
