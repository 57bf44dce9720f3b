"""Verilog model tests: specify values from Liberty, and Yosys reads the model"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lullclock import liberty, verilog

ROOT = Path(__file__).resolve().parents[1]
CELL = "lullclock__saff_1"
LIBRARY = ROOT / "lib" / "lullclock__tt_025C_1v80.lib"
MODEL = ROOT / "verilog" / f"{CELL}.v"
GATES = {"lullclock__inv_1": ("Y", "(~A)"), "lullclock__buf_1": ("X", "(A)"), "lullclock__clkbuf_1": ("X", "(A)")}


@pytest.fixture(scope="module")
def cell():
    return liberty.read(LIBRARY).one("cell", CELL)


def specify(text):
    return re.search(r"specify(.*?)endspecify", text, re.DOTALL).group(1)


@pytest.mark.parametrize("name", [CELL, *GATES])
def test_committed_model_is_the_generated_one(name):
    top = liberty.read(LIBRARY)
    assert (ROOT / "verilog" / f"{name}.v").read_text() == verilog.model(top.one("cell", name), top.names[0])


def test_delays_are_the_named_table_entries(cell):
    text = specify(verilog.model(cell, "case"))
    for pin in ("Q", "Q_N"):
        timing = cell.one("pin", pin).one("timing")
        rise, slew, load = verilog.entry(timing.one("cell_rise"), pin)
        fall, _, _ = verilog.entry(timing.one("cell_fall"), pin)
        print(f"{pin}: rise {rise:.3f}, fall {fall:.3f} ns at {slew} ns, {load} pF")
        assert f"(posedge CLK => ({pin} : CLK)) = ({rise:.3f}, {fall:.3f});" in text


def test_checks_are_the_largest_table_entries(cell):
    text = specify(verilog.model(cell, "case"))
    timings = {group.attributes["timing_type"]: group for group in cell.one("pin", "D").find("timing")}
    setup = max(max(row) for row in liberty.table(timings["setup_rising"].one("rise_constraint"))[1])
    hold = max(max(row) for row in liberty.table(timings["hold_rising"].one("rise_constraint"))[1])
    assert f"$setuphold(posedge CLK, posedge D, {setup:.3f}, {hold:.3f});" in text
    pulse = cell.one("pin", "CLK").one("timing")
    assert f"$width(posedge CLK, {max(liberty.table(pulse.one('rise_constraint'))[1]):.3f});" in text
    assert f"$width(negedge CLK, {max(liberty.table(pulse.one('fall_constraint'))[1]):.3f});" in text


@pytest.mark.parametrize("values, expected", [([1.0, 3.0], 3.0), ([3.0, 1.0], 3.0), ([-2.0, -1.0], -1.0)])
def test_largest_in_both_orders(values, expected):
    group = liberty.parse(f'g (t) {{ index_1 ("1, 2"); values ("{values[0]}, {values[1]}"); }}', "case")
    assert verilog.largest(group) == expected


@pytest.mark.parametrize("targets, expected", [((0.05, 0.009), (1, 1)), ((0.001, 0.0001), (0, 0))])
def test_entry_nearest_the_typical_point(monkeypatch, targets, expected):
    monkeypatch.setattr(verilog, "TYPICAL_SLEW", targets[0])
    monkeypatch.setattr(verilog, "TYPICAL_LOAD", targets[1])
    group = liberty.parse('g (t) { index_1 ("0.01, 0.06"); index_2 ("0.001, 0.01"); '
                          'values ("1, 2", "3, 4"); }', "case")
    value, slew, load = verilog.entry(group, "case")
    assert value == [[1, 2], [3, 4]][expected[0]][expected[1]]


@pytest.mark.parametrize("name", GATES)
def test_gate_delay_is_the_named_table_entries(name):
    gate = liberty.read(LIBRARY).one("cell", name)
    output, function = GATES[name]
    timing = gate.one("pin", output).one("timing")
    rise, slew, load = verilog.entry(timing.one("cell_rise"), name)
    fall, _, _ = verilog.entry(timing.one("cell_fall"), name)
    text = verilog.model(gate, "case")
    print(f"{name}: rise {rise:.3f}, fall {fall:.3f} ns at {slew} ns, {load} pF")
    assert f"(A => {output}) = ({rise:.3f}, {fall:.3f});" in specify(text)
    assert f"assign {output} = {function};" in text
    assert "setup, hold" not in text and "$setuphold" not in text


@pytest.mark.parametrize("edge", ["cell_rise", "cell_fall"])
def test_negative_gate_delay_refused(edge):
    text = LIBRARY.read_text()
    gate = liberty.parse(text, "case").one("cell", "lullclock__inv_1")
    group = gate.one("pin", "Y").one("timing").one(edge)
    (slews, loads), rows = liberty.table(group)
    i = verilog.nearest(slews, verilog.TYPICAL_SLEW)
    j = verilog.nearest(loads, verilog.TYPICAL_LOAD)
    rows[i][j] = -0.001
    group.complex["values"] = [tuple(", ".join(str(value) for value in row) for row in rows)]
    with pytest.raises(verilog.ModelError, match="negative"):
        verilog.model(gate, "case")


def test_output_without_function_refused(cell):
    text = LIBRARY.read_text().replace('function : "IQ_N";', "")
    with pytest.raises(verilog.ModelError, match="no function"):
        verilog.model(liberty.parse(text, "case").one("cell", CELL), "case")


def test_unknown_timing_type_refused():
    text = LIBRARY.read_text().replace('timing_type : "hold_rising";', 'timing_type : "recovery_rising";')
    with pytest.raises(verilog.ModelError, match="recovery_rising"):
        verilog.model(liberty.parse(text, "case").one("cell", CELL), "case")


def test_command_fails_on_a_missing_library(tmp_path, capsys):
    assert verilog.main([str(tmp_path / "absent.lib"), "--out", str(tmp_path / "out")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("name", [CELL, *GATES])
def test_yosys_reads_the_model(tmp_path, name):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH")
    model = ROOT / "verilog" / f"{name}.v"
    done = subprocess.run([yosys, "-q", "-p", f"read_verilog {model}; hierarchy -top {name}; proc; stat"],
                          capture_output=True, text=True, cwd=tmp_path)
    print(done.stdout[-400:], done.stderr[-400:])
    assert done.returncode == 0
