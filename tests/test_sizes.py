"""Sizes reader tests"""

import re
import tomllib
from pathlib import Path

import pytest

from lullclock import row
from lullclock.sizes import SizesError, load_sizes, parse_sizes

CELL = "lullclock__saff_1"
CHOSEN = Path(__file__).parents[1] / "sizes" / "chosen.toml"
DEVICE = {"n": "N1", "p": "P1"}


def widest(kind):
    """Widest finger on the width step, in nm"""
    return row.FINGER_MAX[kind] // row.FINGER_STEP * row.FINGER_STEP


def chosen_table():
    return tomllib.loads(CHOSEN.read_text())[CELL]


def sizes_text(table, cell=CELL):
    lines = [f"[{cell}]"]
    for name, entry in table.items():
        lines.append(f"{name} = {{ fingers = {entry['fingers']!r}, width = {entry['width']!r} }}")
    return "\n".join(lines) + "\n"


def with_size(name, fingers=1, width=0.42):
    table = chosen_table()
    table[name] = {"fingers": fingers, "width": width}
    return sizes_text(table)


def refused(text, *words):
    """Parse text that must fail, and check that the message names each word"""
    with pytest.raises(SizesError) as caught:
        parse_sizes(text, CELL, "case.toml")
    message = str(caught.value)
    print(f"  refused: {message}")
    for word in words:
        assert re.search(rf"\b{re.escape(word)}\b", message), f"{word!r} not named in: {message}"


def test_committed_sizes_load():
    print(f"load {CHOSEN.name}")
    sizes = load_sizes(CHOSEN, CELL)
    assert len(sizes) == 25


@pytest.mark.parametrize("kind", "np")
def test_finger_at_each_end_accepted(kind):
    name = DEVICE[kind]
    for nm in (row.FINGER_MIN, widest(kind)):
        print(f"{kind}fet {name}: {nm / 1000:.2f} um finger")
        sizes = parse_sizes(with_size(name, width=nm / 1000), CELL)
        assert sizes[name].width_nm == nm
        assert sizes[name].fingers == 1


@pytest.mark.parametrize("kind", "np")
def test_finger_past_each_end_refused(kind):
    name = DEVICE[kind]
    for nm in (row.FINGER_MIN - row.FINGER_STEP, widest(kind) + row.FINGER_STEP):
        print(f"{kind}fet {name}: {nm / 1000:.2f} um finger")
        refused(with_size(name, width=nm / 1000), f"{CELL}.{name}", "outside")


@pytest.mark.parametrize("kind", "np")
def test_width_off_step_refused(kind):
    name = DEVICE[kind]
    width = (row.FINGER_MIN + row.FINGER_STEP // 2) / 1000
    print(f"{kind}fet {name}: {width} um finger")
    refused(with_size(name, width=width), f"{CELL}.{name}", "step")


@pytest.mark.parametrize("fingers", [0, 1.5])
def test_bad_fingers_refused(fingers):
    print(f"N1 with fingers = {fingers}")
    refused(with_size("N1", fingers=fingers), f"{CELL}.N1", "fingers")


@pytest.mark.parametrize("width", [float("inf"), float("nan")])
def test_width_not_finite_refused(width):
    print(f"N1 with width = {width}")
    refused(with_size("N1", width=width), f"{CELL}.N1", "width")


def test_missing_file_refused(tmp_path):
    path = tmp_path / "absent.toml"
    print(f"load {path.name}")
    with pytest.raises(SizesError, match=re.escape(str(path))) as caught:
        load_sizes(path, CELL)
    print(f"  refused: {caught.value}")


def test_garbled_file_refused(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(f"[{CELL}\nN1 = {{ fingers = 1, width = \n")
    print(f"load {path.name}")
    with pytest.raises(SizesError, match=re.escape(str(path))) as caught:
        load_sizes(path, CELL)
    print(f"  refused: {caught.value}")
    assert "TOML" in str(caught.value)


def test_binary_file_refused(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\x00\x02\x89\xff")
    print(f"load {path.name}")
    with pytest.raises(SizesError, match=re.escape(str(path))) as caught:
        load_sizes(path, CELL)
    print(f"  refused: {caught.value}")
    assert "UTF-8" in str(caught.value)


def test_missing_device_refused():
    table = chosen_table()
    del table["N5"]
    print("sizes without N5")
    refused(sizes_text(table), "case.toml", "N5")


def test_extra_device_refused():
    table = chosen_table()
    table["N9"] = {"fingers": 1, "width": 0.42}
    print("sizes with an extra N9")
    refused(sizes_text(table), "case.toml", "N9")


def test_missing_cell_table_refused():
    print("sizes under another cell's table")
    refused(sizes_text(chosen_table(), cell="lullclock__inv_1"), "case.toml", CELL)
