"""Transistor count tests"""

from pathlib import Path

import pytest

from lullclock import devices
from lullclock.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "lullclock__saff_1.spice"
CELL = "lullclock__saff_1"


def test_committed_flip_flop_has_25():
    print(f"counting {SCHEMATIC.name}")
    assert devices.count_transistors(SCHEMATIC, CELL) == 25


def test_command_prints_count(capsys):
    print("running the command on the committed schematic")
    assert devices.main([str(SCHEMATIC), CELL, "--netlist", str(SCHEMATIC)]) == 0
    assert "count = 25" in capsys.readouterr().out.splitlines()


def test_continuation_and_mosfet_cards(tmp_path):
    print("counting M cards and a continued X line")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(
        ".subckt cell A Y VGND VPWR\n"
        "M1 Y A VGND VGND nmos w=1 l=0.15\n"
        "XP1 Y A VPWR VPWR\n"
        "+ sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
        "C1 Y VGND 1f\n"
        ".ends\n"
    )
    assert devices.count_transistors(netlist, "cell") == 2


def test_missing_file_fails(tmp_path, capsys):
    print("counting a file that does not exist")
    with pytest.raises(SpiceError, match="no such file"):
        devices.count_transistors(tmp_path / "absent.spice", CELL)
    assert devices.main([str(tmp_path / "absent.spice"), CELL]) == 1
    assert "count =" not in capsys.readouterr().out


def test_truncated_file_fails(tmp_path):
    print("counting a schematic cut before its .ends")
    lines = SCHEMATIC.read_text().splitlines()
    cut = tmp_path / "truncated.spice"
    cut.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(SpiceError, match="no .ends"):
        devices.count_transistors(cut, CELL)


def test_binary_file_fails(tmp_path):
    print("counting a file that is not text")
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(SCHEMATIC.read_bytes()[:200] + bytes(range(128, 256)))
    with pytest.raises(SpiceError, match="not a text netlist"):
        devices.count_transistors(garbled, CELL)


def test_unreadable_line_fails(tmp_path):
    print("counting a schematic with a line of noise inside the cell")
    lines = SCHEMATIC.read_text().splitlines()
    ends = lines.index(".ends")
    garbled = tmp_path / "noise.spice"
    garbled.write_text("\n".join(lines[:ends] + ["%$#@ 0x1f 0x2e"] + lines[ends:]) + "\n")
    with pytest.raises(SpiceError, match="unreadable line"):
        devices.count_transistors(garbled, CELL)


def test_short_transistor_line_fails(tmp_path):
    print("counting a transistor with a node missing")
    netlist = tmp_path / "short.spice"
    netlist.write_text(".subckt cell A Y VGND\nXN1 Y A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    with pytest.raises(SpiceError, match="3 nodes, not 4"):
        devices.count_transistors(netlist, "cell")


def test_absent_subcircuit_fails(capsys):
    print("counting a subcircuit that the schematic does not define")
    with pytest.raises(SpiceError, match="no subcircuit lullclock__saff_2"):
        devices.count_transistors(SCHEMATIC, "lullclock__saff_2")
    assert devices.main([str(SCHEMATIC), "lullclock__saff_2"]) == 1
    assert "count =" not in capsys.readouterr().out


def test_other_ports_fail(tmp_path):
    print("checking a simulated netlist whose cell has other ports")
    other = tmp_path / "other.spice"
    other.write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\n.ends\n")
    assert devices.main([str(SCHEMATIC), CELL, "--netlist", str(other)]) == 1
