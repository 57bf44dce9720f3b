"""lclayout technology file, post-processing, generator file and trial decision tests

The lclayout runs themselves belong to make lclayout-trial; these tests need only
the project's environment.
"""

import importlib.machinery
import os
import re
import subprocess
import sys
import types
from pathlib import Path

import klayout.db as db
import pytest

from lullclock import cli, extract, row
from lullclock.layout import generators, lclayout_run, post, tech, trial
from refusal import check_refusal

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "lclayout"
TECH_FILE = ROOT / "tech" / "lclayout_sky130.py"
INVERTER = Path(__file__).parent / "cases" / "generator" / "inv_min.sp"
KLAYOUT_DECK = Path("sky130A") / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
MAGIC_DECK = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"

# A rule line of the kit's KLayout deck: output("li.3", "li.3 : min. li spacing : 0.17um")
DECK_RULE = re.compile(r'output\("([\w.]+)",\s*"[^"]*:\s*([\d.]+)\s*um(²?)"\)')

# Rules that the KLayout deck does not code, read from the Magic deck instead, by their names there
MAGIC_ONLY = {"licon.5c": "licon.5c", "licon.9+psdm.5a": "licon.9 + psdm.5a"}


def load_tech():
    """Load the technology file as lclayout does, as a module of its own"""
    loader = importlib.machinery.SourceFileLoader("lclayout_tech", str(TECH_FILE))
    module = types.ModuleType(loader.name)
    loader.exec_module(module)
    return module


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's rule decks can't be read"
    path = Path(root) / relative
    assert path.is_file(), f"{path}: no such rule deck"
    return path


def klayout_rules():
    """The first value of each rule in the kit's KLayout deck, nm (nm2 for areas)"""
    rules = {}
    for name, value, square in DECK_RULE.findall(kit_file(KLAYOUT_DECK).read_text()):
        scale = 1e6 if square else 1e3
        rules.setdefault(name, round(float(value) * scale))
    return rules


def magic_rule(name):
    """A rule's value in the kit's Magic deck, whose distances are in nm"""
    text = kit_file(MAGIC_DECK).read_text().replace("\\\n", " ")
    found = re.search(r"^\s*\w+ \S+ \S+\s+(\d+)\s+\w+\s+\"[^\"]*\(" + re.escape(name) + r"\)\"", text, re.MULTILINE)
    assert found, f"{name} not found in the Magic deck"
    return int(found.group(1))


# Technology file

def test_tech_loads_without_lclayout():
    module = load_tech()
    print(f"loaded {TECH_FILE.name}: gate pitch {module.unit_cell_width} nm, height {module.unit_cell_height} nm")
    assert module.unit_cell_height == row.HEIGHT == 2720
    assert module.unit_cell_width == 690 == 3 * row.SITE // 2
    assert module.transistor_offset_y == row.NDIFF_BOTTOM
    assert module.routing_grid_pitch_x * 2 == module.unit_cell_width


@pytest.mark.parametrize("name", ["difftap.3", "poly.2", "poly.8", "licon.1", "licon.11", "licon.14", "li.1",
                                  "li.3", "li.5", "li.6", "ct.2"])
def test_named_rules_match_the_kit(name):
    rules = klayout_rules()
    ours = load_tech().RULES[name]
    print(f"{name}: technology file {ours}, kit {rules.get(name)}")
    assert name in rules, f"{name} is not in the kit's KLayout deck"
    assert ours == rules[name]


def test_every_rule_value_matches_a_deck():
    rules = klayout_rules()
    ours = load_tech().RULES
    checked = 0
    for name, value in sorted(ours.items()):
        kit = rules[name] if name in rules else magic_rule(MAGIC_ONLY[name]) if name in MAGIC_ONLY else None
        assert kit is not None, f"{name} is in neither of the kit's decks"
        print(f"  {name}: {value} against {kit}")
        assert value == kit, f"{name}: {value} in the technology file, {kit} in the kit"
        checked += 1
    assert checked == len(ours)


def test_rules_drive_the_lclayout_tables():
    module = load_tech()
    rules = module.RULES
    assert module.min_spacing[("metal1", "metal1")] >= rules["li.3"]
    assert module.min_spacing[("pdiffusion", "poly_contact")] == rules["licon.9+psdm.5a"]
    assert module.min_spacing[("poly", "poly")] == rules["poly.2"]
    assert module.minimum_enclosure[("ndiffusion", "ndiff_contact")] == rules["licon.5c"]
    assert module.via_size["via1"] == rules["ct.1"]
    assert module.gate_extension == rules["poly.8"]


def test_layer_map_maps_metal1_to_li1_and_via1_to_mcon():
    module = load_tech()
    assert module.output_map["metal1"] == tech.LI
    assert module.output_map["via1"] == tech.MCON
    assert module.output_map["metal2"] == tech.MET1
    assert module.output_map["poly_contact"] == tech.LICON
    assert module.routing_layers.get("metal2") is None, "signals must stay off met1"


def test_garbled_layer_map_fails(tmp_path):
    garbled = tmp_path / "garbled.map"
    garbled.write_text("metal1 67\n")
    with pytest.raises(ValueError, match="garbled.map:1"):
        load_tech().read_layer_map(garbled)


def test_missing_deck_rule_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(AssertionError, match="no such rule deck"):
        klayout_rules()


# Schematic copy for lclayout

def test_copy_names_device_types_and_splits_fingers(tmp_path):
    schematic = tmp_path / "inv_2f.spice"
    schematic.write_text(".subckt inv_2f A VGND VNB VPB VPWR Y\n"
                         "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.50 l=0.15 m=2\n"
                         "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1\n.ends\n")
    _, text = lclayout_run.model_copy(schematic, "inv_2f.spice")
    print(text)
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[0] == ".subckt inv_2f A VGND VPWR Y"
    assert lines[1:4] == ["MP_1 Y A VPWR VPWR PMOS w=0.50u l=0.15u", "MP_2 Y A VPWR VPWR PMOS w=0.50u l=0.15u",
                          "MN Y A VGND VGND NMOS w=0.65u l=0.15u"]


def test_copy_refuses_a_garbled_schematic(tmp_path):
    schematic = tmp_path / "cut.spice"
    schematic.write_text(".subckt cut A VGND VNB VPB VPWR Y\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42\n")
    with pytest.raises(ValueError):
        lclayout_run.model_copy(schematic, "cut.spice")


# lclayout's log

LOG_ROUTED = ("x standalone     INFO: Cell placement:\n"
              "x standalone     INFO: Routing successful.\n"
              "x standalone     INFO: LVS result: SUCCESS\n")
LOG_BOUND = ("x standalone     INFO: Cell placement:\n"
             "x pathfinder  WARNING: Failed to route: reached maximum iterations (50)\n"
             "x standalone    ERROR: failed to create layout: Failed to create layout\n")
LOG_CRASH = ("x standalone     INFO: Cell placement:\n"
             'Traceback (most recent call last):\n'
             '  File "/venv/lib/python3.11/site-packages/lclayout/graphrouter/signal_router.py", line 430, '
             'in shortest_path\n'
             "    assert len(closest_terminal) == 1\nAssertionError\n")


def test_log_of_a_routed_run():
    found = lclayout_run.read_log(LOG_ROUTED, 0, 1.0, None)
    assert (found.placed, found.routed, found.lvs) == (True, True, "SUCCESS")


def test_log_of_a_run_at_its_bound_is_a_failure():
    found = lclayout_run.read_log(LOG_BOUND, 1, 1.0, None)
    print(f"bound: {found.detail}")
    assert (found.placed, found.routed, found.raw) == (True, False, None)
    assert found.detail == "no routing within the bound of 50 router iterations"


def test_log_of_a_crash_names_where():
    found = lclayout_run.read_log(LOG_CRASH, 1, 1.0, None)
    print(f"crash: {found.detail}")
    assert not found.routed
    assert found.detail == "AssertionError at lclayout/graphrouter/signal_router.py:430 in shortest_path"


def test_missing_lclayout_fails(tmp_path):
    with pytest.raises(lclayout_run.LclayoutError, match="make lclayout-install"):
        lclayout_run.run_lclayout("inv_min", INVERTER, tmp_path / "work", venv=tmp_path / "absent")


# Post-processing

def raw_layout(path, width, labels=("A", "Y"), left=0):
    """Write a small layout as lclayout leaves it: boundary, diffusion, a gate with its contact, li1, net texts"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("inv_raw")
    layer = lambda pair: layout.layer(*pair)
    cell.shapes(layer(tech.BOUNDARY)).insert(db.Box(left, 0, width, row.HEIGHT))
    cell.shapes(layer(tech.DIFF)).insert(db.Box(200, 235, 1180, 755))
    cell.shapes(layer(tech.POLY)).insert(db.Box(615, 105, 765, 1360))
    cell.shapes(layer(tech.POLY)).insert(db.Box(525, 1030, 855, 1360))
    cell.shapes(layer(tech.LICON)).insert(db.Box(605, 1110, 775, 1280))
    cell.shapes(layer(tech.LI)).insert(db.Box(525, 1030, 855, 1360))
    cell.shapes(layer(tech.LI)).insert(db.Box(950, 300, 1120, 2400))
    cell.shapes(layer(tech.LI)).insert(db.Box(0, -85, width, 85))
    cell.shapes(layer(tech.LI)).insert(db.Text("A", 690, 1195))
    positions = {"A": (690, 1195), "Y": (1035, 1360)}
    for name in labels:
        cell.shapes(layer(tech.LI_LABEL)).insert(db.Text(name, *positions[name]))
    cell.shapes(layer(tech.LI_LABEL)).insert(db.Text("VGND", width // 2, 0))
    layout.write(str(path))
    return path


def read_shapes(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    regions, texts = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        regions[key] = db.Region(cell.begin_shapes_rec(index))
        texts[key] = sorted((shape.text_string, shape.text_pos.x, shape.text_pos.y)
                            for shape in cell.shapes(index).each() if shape.is_text())

    # Keep the layout with its regions, which read from it
    return layout, regions, texts


@pytest.mark.parametrize("width, sites", [(1380, 3), (2070, 5), (2300, 5), (2301, 6), (2299, 5)])
def test_width_pads_to_whole_sites(width, sites):
    assert post.padded(width) == sites * row.SITE


def test_post_processing_pads_a_cell_to_whole_sites(tmp_path):
    raw = raw_layout(tmp_path / "raw.gds", 2070)
    out = tmp_path / "inv_raw.gds"
    summary = post.post_process(raw, "inv_raw", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), out)
    print("\n".join(summary))
    _layout, regions, texts = read_shapes(out)
    width = 5 * row.SITE
    for layer in (tech.BOUNDARY, tech.AREAID_SC, tech.NSDM, tech.PSDM, tech.HVTP):
        assert regions[layer].bbox().left == 0 and regions[layer].bbox().right == width, f"{layer} width"
    nwell = regions[tech.NWELL].bbox()
    assert (nwell.left, nwell.right, nwell.bottom, nwell.top) == (-190, width + 190, 1305, 2910)

    # Rails on li1 and met1 over the padded width, with an mcon every site from x = 0.23 um
    met1 = regions[tech.MET1].bbox()
    assert (met1.left, met1.right, met1.bottom, met1.top) == (0, width, -240, 2960)
    centres = sorted({polygon.bbox().center().x for polygon in regions[tech.MCON].each()})
    assert centres == list(range(230, width, 460))
    assert regions[tech.LI].interacting(db.Region(db.Box(width - 1, -1, width, 1))).count() == 1

    # npc around the poly contact by 0.1 um, and lclayout's texts on drawing layers gone
    npc = regions[tech.NPC].bbox()
    assert (npc.left, npc.bottom, npc.right, npc.top) == (505, 1010, 875, 1380)
    assert texts[tech.LI] == []
    assert texts[tech.LI_LABEL] == [("A", 690, 1195), ("Y", 1035, 1360)]
    assert texts[tech.MET1_LABEL] == [("VGND", 230, 0), ("VPWR", 230, 2720)]
    assert texts[tech.NWELL_LABEL] == [("VPB", 230, 2720)]
    assert texts[tech.PWELL_LABEL] == [("VNB", 230, 0)]


def test_post_processing_gives_identical_bytes(tmp_path):
    raw = raw_layout(tmp_path / "raw.gds", 2070)
    ports = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    post.post_process(raw, "inv_raw", ports, tmp_path / "first.gds")
    post.post_process(raw, "inv_raw", ports, tmp_path / "second.gds")
    assert (tmp_path / "first.gds").read_bytes() == (tmp_path / "second.gds").read_bytes()


def test_post_processing_refuses_a_missing_port_label(tmp_path):
    raw = raw_layout(tmp_path / "raw.gds", 2070, labels=("A",))
    with pytest.raises(post.PostError, match="no li1 label for Y"):
        post.post_process(raw, "inv_raw", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), tmp_path / "out.gds")


def test_post_processing_refuses_a_shifted_boundary(tmp_path):
    raw = raw_layout(tmp_path / "raw.gds", 2070, left=-5)
    with pytest.raises(post.PostError, match="not a 2720 nm row from x = 0"):
        post.post_process(raw, "inv_raw", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), tmp_path / "out.gds")


def test_post_processing_refuses_a_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a gds")
    with pytest.raises(post.PostError, match="garbled.gds"):
        post.post_process(garbled, "inv_raw", ("A",), tmp_path / "out.gds")


def test_post_processing_refuses_another_cell(tmp_path):
    raw = raw_layout(tmp_path / "raw.gds", 2070)
    with pytest.raises(post.PostError, match="no cell inv_other"):
        post.post_process(raw, "inv_other", ("A",), tmp_path / "out.gds")


# Generator file

@pytest.mark.parametrize("case, generator", [("inv_min_gdstk", "gdstk"), ("inv_min_lclayout", "lclayout")])
def test_generator_file_names_the_generator(case, generator):
    assert generators.generator_of("inv_min", CASES / f"{case}.toml") == generator


@pytest.mark.parametrize("case, words", [
    ("other_cell", "names no generator for inv_min"),
    ("unknown_generator", "'magic'"),
    ("not_a_string", "generator 1"),
    ("garbled", "not TOML"),
    ("no_table", "no [generators] table"),
    ("absent", "no generator file"),
])
def test_generator_file_refusals(case, words):
    path = CASES / f"{case}.toml"
    with pytest.raises(generators.GeneratorError) as refusal:
        generators.generator_of("inv_min", path)
    print(f"{case}: {refusal.value}")
    assert words in str(refusal.value)
    assert str(path) in str(refusal.value)


def test_committed_generator_file_names_every_cell():
    table = generators.read(ROOT / "tech" / "generators.toml")
    print(f"generators: {table}")
    for cell in ("lullclock__saff_1", "lullclock__inv_1", "lullclock__buf_1", "lullclock__clkbuf_1"):
        assert table[cell] in generators.GENERATORS


def test_generator_file_round_trip(tmp_path):
    path = tmp_path / "generators.toml"
    generators.write(path, {"b_cell": "lclayout", "a_cell": "gdstk"}, "Run on commit abc with `make x`.")
    text = path.read_text()
    assert "make lclayout-trial" in text.splitlines()[0]
    assert generators.read(path) == {"a_cell": "gdstk", "b_cell": "lclayout"}
    with pytest.raises(generators.GeneratorError):
        generators.write(path, {"a_cell": "magic"}, "run")


def run_layout(*words):
    done = subprocess.run([sys.executable, "-m", "lullclock.cli", "layout", *map(str, words)],
                          capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stderr


def test_layout_refuses_a_cell_the_file_does_not_name(tmp_path):
    print("run lullclock layout inv_min with a generator file that names another cell")
    check_refusal(*run_layout("inv_min", "--schematic", INVERTER, "-o", tmp_path / "inv_min.gds",
                              "--generators", CASES / "other_cell.toml"), "inv_min", "names no generator")
    assert not (tmp_path / "inv_min.gds").exists()


def test_layout_report_names_the_gdstk_generator(tmp_path):
    report = tmp_path / "layout_inv_min.txt"
    code = cli.main(["layout", "inv_min", "--schematic", str(INVERTER), "-o", str(tmp_path / "inv_min.gds"),
                     "--report", str(report), "--generators", str(CASES / "inv_min_gdstk.toml")])
    first = report.read_text().splitlines()[0]
    print(f"report begins: {first}")
    assert code == 0
    assert first == "# inv_min layout, drawn by the lullclock gdstk generator"


def test_layout_with_lclayout_refuses_a_missing_environment(tmp_path):
    print("run lullclock layout inv_min for lclayout without its environment")
    check_refusal(*run_layout("inv_min", "--schematic", INVERTER, "-o", tmp_path / "inv_min.gds",
                              "--generators", CASES / "inv_min_lclayout.toml", "--lclayout-venv", tmp_path / "none",
                              "--lclayout-work", tmp_path / "work"), "make lclayout-install")


# Trial decision

def result(netgen="match", digest="a" * 64, run=1):
    return trial.Result("inv", run, True, True, "SUCCESS", netgen, "", 1.0, digest)


def test_three_matches_with_identical_gds_choose_lclayout():
    assert trial.choose([result(run=1), result(run=2), result(run=3)]) == "lclayout"


@pytest.mark.parametrize("failed", [0, 1, 2])
def test_one_failed_match_chooses_gdstk(failed):
    runs = [result(run=number) for number in (1, 2, 3)]
    runs[failed] = result(netgen="mismatch", run=failed + 1)
    print(f"mismatch in run {failed + 1}")
    assert trial.choose(runs) == "gdstk"


@pytest.mark.parametrize("order", [("a", "a", "b"), ("b", "a", "a"), ("a", "b", "a")])
def test_different_gds_chooses_gdstk(order):
    runs = [result(digest=letter * 64, run=number) for number, letter in enumerate(order, 1)]
    assert trial.choose(runs) == "gdstk"


def test_two_runs_or_no_layout_choose_gdstk():
    assert trial.choose([result(run=1), result(run=2)]) == "gdstk"
    assert trial.choose([result(run=1), result(run=2), result(digest="", run=3)]) == "gdstk"
    assert trial.choose([result(netgen="failed", run=number) for number in (1, 2, 3)]) == "gdstk"


def test_report_lists_each_run_and_the_choice():
    runs = [result(run=1), result(run=2), result(netgen="mismatch", run=3)]
    text = trial.report(runs, {"inv": "gdstk"}, "Run on commit abc with `make lclayout-trial`.", 50, 1,
                        {"inv": "0123456789abcdef"})
    print(text)
    assert "| inv | 0123456789ab | 2 of 3 | yes | gdstk |" in text
    assert text.count("| inv | ") == 4
    assert "Run on commit abc" in text


@pytest.mark.parametrize("outcome", ["match", "mismatch"])
def test_a_match_or_mismatch_is_a_trial_result(outcome):
    found = extract.Extraction(outcome, "" if outcome == "match" else "port X lacks 1 nfet_01v8 source/drain")
    assert trial.matched_outcome("lullclock__buf_1", found) is found


def test_a_failed_extraction_stops_the_trial():
    """A broken signoff must not read as lclayout failing the cell"""
    found = extract.Extraction("failed", "nosuchsignoff not run: No such file or directory")
    with pytest.raises(trial.TrialError, match="signoff extract failed"):
        trial.matched_outcome("lullclock__inv_1", found)
