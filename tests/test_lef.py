"""LEF writer tests"""

import random
import sys
from pathlib import Path

import klayout.db as db
import pytest

from lullclock import cli, lef

sys.path.insert(0, str(Path(__file__).parent / "cases" / "lef"))
from cells import LOOSE_MET1, OUTPUT_NET, draw_inverter  # noqa: E402

DIRECTIONS = {"A": "INPUT", "Y": "OUTPUT"}


def nm(text):
    return round(float(text) * 1000)


def read_lef(path):
    """Parse the writer's LEF into size, site, pins and obstructions"""
    macro = {"pins": {}, "obs": {}}
    rects, layer = None, None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] == "SIZE":
            macro["size"] = (nm(words[1]), nm(words[3]))
        elif words[0] == "SITE":
            macro["site"] = words[1]
        elif words[0] == "PIN":
            pin = macro["pins"][words[1]] = {"rects": {}}
            rects = pin["rects"]
        elif words[0] in ("DIRECTION", "USE", "SHAPE"):
            pin[words[0].lower()] = words[1]
        elif words[0] == "PORT":
            pin["ports"] = pin.get("ports", 0) + 1
        elif words[0] == "OBS":
            rects = macro["obs"]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rects.setdefault(layer, []).append(tuple(nm(word) for word in words[1:5]))
    return macro


def drawn(gds, number, datatype):
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(number, datatype)
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def region(rects):
    result = db.Region()
    for rect in rects:
        result.insert(db.Box(*rect))
    return result.merged()


def test_inverter_abstract(tmp_path):
    gds = draw_inverter(tmp_path / "test_inv.gds")
    out = lef.write_lef(gds, tmp_path / "lef", DIRECTIONS)
    macro = read_lef(out)
    pins, obs = macro["pins"], macro["obs"]

    print("check size, site and pins")
    assert macro["size"] == (1380, 2720)
    assert macro["site"] == "unithd"
    assert sorted(pins) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert pins["A"]["direction"] == "INPUT" and pins["Y"]["direction"] == "OUTPUT"

    print("check the pins' metal")
    assert pins["A"]["rects"] == {"li1": [(320, 1075, 650, 1315)]}
    assert sorted(pins["Y"]["rects"]["li1"]) == sorted(OUTPUT_NET["li1"])
    assert pins["Y"]["rects"]["met1"] == OUTPUT_NET["met1"]
    assert sorted(obs) == ["li1", "met1"]

    print("check the rails and wells")
    assert pins["VGND"]["rects"] == {"met1": [(0, -240, 1380, 240)]}
    assert pins["VPWR"]["rects"] == {"met1": [(0, 2480, 1380, 2960)]}
    assert pins["VGND"]["use"] == "GROUND" and pins["VGND"]["shape"] == "ABUTMENT"
    assert pins["VPWR"]["use"] == "POWER" and pins["VPWR"]["shape"] == "ABUTMENT"
    assert pins["VPB"]["rects"] == {"nwell": [(-190, 1305, 1570, 2910)]}
    assert list(pins["VNB"]["rects"]) == ["pwell"]
    assert (0, 2635, 1380, 2805) in obs["li1"] and (0, -85, 1380, 85) in obs["li1"]

    print("check every drawn metal is under a pin or obstruction")
    for layer, number in (("li1", 67), ("met1", 68)):
        covered = [rect for pin in pins.values() for rect in pin["rects"].get(layer, [])]
        covered += obs.get(layer, [])
        metal = drawn(gds, number, 20)
        assert (metal - region(covered)).is_empty(), layer
        assert (region(covered) - metal).is_empty(), layer

    print("check the output is deterministic")
    text = out.read_text()
    assert lef.write_lef(gds, tmp_path / "lef", DIRECTIONS).read_text() == text


def test_pin_met1_in_port(tmp_path):
    gds = draw_inverter(tmp_path / "test_inv.gds")
    out = lef.write_lef(gds, tmp_path / "lef", DIRECTIONS)
    macro = read_lef(out)
    output, obs = macro["pins"]["Y"], macro["obs"]

    print("check the output's met1 is in its one PORT")
    assert output["ports"] == 1
    assert list(output["rects"]) == ["li1", "met1"]
    assert (region(OUTPUT_NET["met1"]) ^ region(output["rects"]["met1"])).is_empty()

    print("check the output's met1 is not obstructed")
    assert (region(OUTPUT_NET["met1"]) & region(obs["met1"])).is_empty()

    print("check the unconnected met1 stays in OBS")
    assert obs["met1"] == [LOOSE_MET1]
    assert all("met1" not in macro["pins"][name]["rects"] for name in ("A", "VNB", "VPB"))


def test_cli_uses_topology_directions(tmp_path):
    gds = draw_inverter(tmp_path / "lullclock__saff_1.gds", name="lullclock__saff_1", width=2760,
                        input_name="CLK", output_name="Q", stubs=("D", "Q_N"))
    print("run lullclock lef on a cell with the flip-flop's ports")
    assert cli.main(["lef", str(gds), "-o", str(tmp_path / "lef")]) == 0
    pins = read_lef(tmp_path / "lef" / "lullclock__saff_1.lef")["pins"]
    directions = {name: pins[name]["direction"] for name in ("CLK", "D", "Q", "Q_N")}
    assert directions == {"CLK": "INPUT", "D": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT"}


FAULTS = {
    "width": ({"width": 1500}, "not a multiple of the 0.460 um site"),
    "label off metal": ({"label_off_metal": True}, "label A at (0.100, 1.800) um is on no li1 shape"),
    "short": ({"short": True}, "ports A and Y are shorted"),
    "missing label": ({"drop_output_label": True}, "no label for port Y"),
    "met2": ({"met2": True}, "via at (0.810, 1.530) um; row cells route on li1 and met1 only"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_faulty_cell_fails(tmp_path, fault):
    options, message = FAULTS[fault]
    gds = draw_inverter(tmp_path / "test_inv.gds", **options)
    print(f"expect failure on {fault}")
    with pytest.raises(lef.LefError, match=message.replace("(", r"\(").replace(")", r"\)")):
        lef.write_lef(gds, tmp_path / "lef", DIRECTIONS)
    assert not (tmp_path / "lef" / "test_inv.lef").exists()


def test_unreadable_files_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(1).randbytes(4096))
    for path in (tmp_path / "missing.gds", garbled):
        with capsys.disabled():
            print(f"expect failure on {path.name}")
        assert cli.main(["lef", str(path), "-o", str(tmp_path / "lef")]) == 1
        assert path.name in capsys.readouterr().err
