"""Command line tests"""

import subprocess
import sys
from pathlib import Path

from lullclock import cli
from lullclock.layout import build, route
from refusal import check_refusal

CELL = "lullclock__saff_1"
CHOSEN = Path(__file__).parents[1] / "sizes" / "chosen.toml"
INVERTER = Path(__file__).parent / "cases" / "generator" / "inv_min.sp"


def run(*argv):
    """Run lullclock in its own process and return its exit code and stderr"""
    words = [str(word) for word in argv]
    print(f"run lullclock {' '.join(words)}")
    done = subprocess.run([sys.executable, "-m", "lullclock.cli", *words], capture_output=True, text=True)
    return done.returncode, done.stderr


def test_unknown_cell(tmp_path):
    out = tmp_path / "nosuch.spice"
    check_refusal(*run("schematic", "nosuch", "--sizes", CHOSEN, "-o", out), "nosuch")
    assert not out.exists()


def test_missing_schematic(tmp_path):
    schematic = tmp_path / "absent.spice"
    check_refusal(*run("layout", CELL, "--schematic", schematic, "-o", tmp_path / "absent.gds"), str(schematic))


def test_garbled_sizes(tmp_path):
    sizes = tmp_path / "garbled.toml"
    sizes.write_text(f"[{CELL}\nN1 = {{ fingers = 1, width = \n")
    check_refusal(*run("schematic", CELL, "--sizes", sizes, "-o", tmp_path / "garbled.spice"), str(sizes))


def test_routing_failure(tmp_path, monkeypatch, capsys):
    def fail(circuit, **options):
        room = build.ROOMS * build.ROOM_STEP
        raise route.RouteError(f"{circuit.name}: no seed routes with {room} nm before every column")

    # fail the router at once instead of routing
    monkeypatch.setattr(build, "generate", fail)
    chosen = tmp_path / "generators.toml"
    chosen.write_text('[generators]\ninv_min = "gdstk"\n')
    code = cli.main(["layout", "inv_min", "--schematic", str(INVERTER), "-o", str(tmp_path / "inv_min.gds"),
                     "--generators", str(chosen)])
    stderr = capsys.readouterr().err
    print("run lullclock layout inv_min with a router that fails")
    check_refusal(code, stderr, "inv_min", "no seed routes")
