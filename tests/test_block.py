"""Routed block census and comparison tests"""

import fnmatch
import json
import os
import re
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from lullclock import block, liberty

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "block"
PLATFORM = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hd"
KIT_LIBERTY = PLATFORM / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

LULLCLOCK_LIBERTY = CASES / "lullclock_cells.lib"
ROW_CELLS = ["lullclock__saff_1", "lullclock__inv_1", "lullclock__buf_1", "lullclock__clkbuf_1"]

SAFF = "lullclock__saff_1"
KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"
NAMES = {SAFF, KIT_FLOP, "sky130_fd_sc_hd__inv_1", "lullclock__inv_1"}
SEQUENTIAL = {SAFF, KIT_FLOP}


def census_text(*rows, end=True):
    """Census script output: a row is master, class, status and instance"""
    lines = ["OpenROAD banner", "[INFO ODB-0227] LEF file: x.lef"]
    lines += [f"{block.MARK} {' '.join(row)}" for row in rows]
    if end:
        lines.append(f"{block.MARK} end")
    return "\n".join(lines) + "\n"


def census(**counts):
    """A census of placed instances, every master of class CORE"""
    found = block.Census(Counter(counts))
    found.classes = {master: "CORE" for master in counts}
    return found


def build_database(tmp_path, case, lefs=()):
    """An OpenDB database of a case DEF on the kit's LEFs and further LEFs"""
    script = tmp_path / f"build_{case}.tcl"
    reads = [PLATFORM / "lef" / "sky130_fd_sc_hd.tlef", PLATFORM / "lef" / "sky130_fd_sc_hd_merged.lef"]
    reads += list(lefs)
    odb = tmp_path / f"{case}.odb"
    script.write_text("".join(f"read_lef {{{path}}}\n" for path in reads) +
                      f"read_def {{{CASES / (case + '.def')}}}\nwrite_db {{{odb}}}\n")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], check=True,
                   stdout=subprocess.DEVNULL, timeout=120)
    return odb


def row_cell_lefs():
    return [ROOT / "lef" / f"{cell}.lef" for cell in ROW_CELLS]


def judge(found, library=(SAFF,), minimum=23):
    faults = block.faults(found, NAMES, SEQUENTIAL, list(library), minimum)
    print(f"  faults: {faults}")
    return faults


# census output

def test_census_counts_placed_instances_per_master():
    text = census_text((SAFF, "CORE", "PLACED", "core.shift_0"), (SAFF, "CORE", "FIXED", "core.shift_1"),
                       ("sky130_fd_sc_hd__fill_1", "CORE_SPACER", "PLACED", "FILLER_0"))
    found = block.parse_census(text)
    assert found.counts == Counter({SAFF: 2, "sky130_fd_sc_hd__fill_1": 1})
    assert found.classes["sky130_fd_sc_hd__fill_1"] == "CORE_SPACER"
    assert found.unplaced == []


def test_census_lists_unplaced_instances():
    found = block.parse_census(census_text((SAFF, "CORE", "NONE", "core.shift_0"),
                                           (SAFF, "CORE", "PLACED", "core.shift_1")))
    assert found.unplaced == ["core.shift_0"]
    assert found.counts[SAFF] == 1


@pytest.mark.parametrize("text, words", [
    (census_text((SAFF, "CORE", "PLACED", "a"), end=False), "ends before"),
    (census_text((SAFF, "CORE", "PLACED")), "can't read"),
    (census_text((SAFF, "CORE", "PLACED", "a", "b")), "can't read"),
    (census_text() + f"{block.MARK} {SAFF} CORE PLACED late\n", "after its end"),
    (census_text(), "no instance"),
    ("", "ends before"),
])
def test_census_refuses_garbled_output(text, words):
    with pytest.raises(block.BlockError, match=words):
        block.parse_census(text)


def test_census_refuses_a_missing_database(tmp_path):
    with pytest.raises(block.BlockError, match="no database"):
        block.read_census(tmp_path / "absent.odb", tmp_path)


def test_census_reads_a_database_built_from_a_case_def(tmp_path):
    # Build an OpenDB database of five kit cells, one of them unplaced
    script = tmp_path / "build.tcl"
    script.write_text(f"read_lef {{{PLATFORM / 'lef' / 'sky130_fd_sc_hd.tlef'}}}\n"
                      f"read_lef {{{PLATFORM / 'lef' / 'sky130_fd_sc_hd_merged.lef'}}}\n"
                      f"read_def {{{CASES / 'tiny.def'}}}\n"
                      f"write_db {{{tmp_path / 'tiny.odb'}}}\n")
    subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], check=True,
                   stdout=subprocess.DEVNULL, timeout=120)

    found = block.read_census(tmp_path / "tiny.odb", tmp_path / "census")
    print(f"  counts {dict(found.counts)}, unplaced {found.unplaced}")
    assert found.counts == Counter({"sky130_fd_sc_hd__inv_1": 2, KIT_FLOP: 1,
                                    "sky130_fd_sc_hd__tapvpwrvgnd_1": 1})
    assert found.classes["sky130_fd_sc_hd__tapvpwrvgnd_1"] == "CORE_WELLTAP"
    assert found.unplaced == ["inverter_2"]


# judging the census

def test_a_block_of_lullclock_flip_flops_passes():
    assert judge(census(**{SAFF: 23, "sky130_fd_sc_hd__inv_1": 4})) == []


def test_one_flip_flop_short_fails():
    faults = judge(census(**{SAFF: 22}))
    assert faults == ["22 flip-flops placed, fewer than 23"]


def test_a_kit_flip_flop_fails():
    faults = judge(census(**{SAFF: 23, KIT_FLOP: 1}))
    assert len(faults) == 1 and KIT_FLOP in faults[0] and "not a lullclock cell" in faults[0]


def test_a_kit_flip_flop_fails_in_either_order_of_masters():
    # Put the kit flip-flop first, then last, in the census
    first = block.Census(Counter({KIT_FLOP: 1, SAFF: 23}), {KIT_FLOP: "CORE", SAFF: "CORE"})
    last = block.Census(Counter({SAFF: 23, KIT_FLOP: 1}), {SAFF: "CORE", KIT_FLOP: "CORE"})
    assert judge(first) == judge(last) != []


def test_a_row_cell_without_instance_fails():
    faults = judge(census(**{SAFF: 23}), library=(SAFF, "lullclock__inv_1"))
    assert faults == ["row cell lullclock__inv_1 has no instance"]


def test_no_lullclock_flip_flop_fails_twice():
    faults = judge(census(**{KIT_FLOP: 23}))
    assert len(faults) == 2
    assert any("row cell lullclock__saff_1" in fault for fault in faults)


def test_a_master_without_liberty_fails_unless_physical_only():
    found = census(**{SAFF: 23, "mystery_cell": 1, "sky130_fd_sc_hd__fill_1": 3})
    found.classes["sky130_fd_sc_hd__fill_1"] = "CORE_SPACER"
    assert judge(found) == ["mystery_cell has no Liberty cell"]


def test_an_unplaced_instance_fails():
    found = census(**{SAFF: 23})
    found.unplaced = ["core.lfsr_3"]
    assert judge(found) == ["instance core.lfsr_3 is not placed"]


def test_liberty_cells_finds_flip_flops_latches_and_state_tables():
    names, sequential = block.liberty_cells([CASES / "cells.lib"])
    assert names == {"case_dff", "case_latch", "case_state", "case_inv"}
    assert sequential == {"case_dff", "case_latch", "case_state"}


def test_check_refuses_a_garbled_liberty(tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (\"a\") { area : 1;\n")
    code = block.main(["check", str(tmp_path / "absent.odb"), "--liberty", str(garbled), "--cell", SAFF])
    err = capsys.readouterr().err
    print(f"  exit {code}: {err.strip()}")
    assert code == 1 and "ends inside a group" in err


def test_kit_sequential_list_excludes_every_kit_flip_flop_and_latch_and_nothing_else():
    # Read the patterns of block/kit_sequential.mk and the platform's own dont-use list
    text = (ROOT / "block" / "kit_sequential.mk").read_text()
    patterns = re.findall(r"(sky130_fd_sc_hd__\S+)", text)
    platform = re.findall(r"(sky130_fd_sc_hd__\S+)", (PLATFORM / "config.mk").read_text())
    names, sequential = block.liberty_cells([KIT_LIBERTY])
    print(f"  {len(patterns)} patterns, {len(sequential)} of {len(names)} kit cells hold state")

    def excluded(name, among):
        return any(fnmatch.fnmatchcase(name, pattern) for pattern in among)

    missed = sorted(name for name in sequential if not excluded(name, patterns + platform))
    caught = sorted(name for name in names - sequential if excluded(name, patterns))
    assert missed == [], f"kit cells that hold state and stay usable: {missed}"
    assert caught == [], f"kit cells without state that the list excludes: {caught}"



# every lullclock row cell in a database

def check_case(tmp_path, capsys, case, cells, flip_flops):
    """Run the check on a case database; return its exit code, output and errors"""
    odb = build_database(tmp_path, case, row_cell_lefs())
    arguments = ["check", str(odb), "--liberty", str(LULLCLOCK_LIBERTY), "--flip-flops", str(flip_flops),
                 "--work", str(tmp_path / "census")]
    for cell in cells:
        arguments += ["--cell", cell]
    code = block.main(arguments)
    out, err = capsys.readouterr()
    print(f"  {case}, cells {cells}: exit {code}\n{out}{err}")
    return code, out, err


def test_check_passes_a_database_with_every_row_cell(tmp_path, capsys):
    code, out, err = check_case(tmp_path, capsys, "every_cell", ROW_CELLS, 3)
    assert code == 0 and err == ""
    assert "each of 4 row cells is used" in out
    counts = block.read_census(tmp_path / "every_cell.odb", tmp_path / "recount").counts
    assert counts == Counter({"lullclock__saff_1": 3, "lullclock__inv_1": 2, "lullclock__buf_1": 1,
                              "lullclock__clkbuf_1": 4, "sky130_fd_sc_hd__tapvpwrvgnd_1": 1})


def test_check_fails_one_flip_flop_past_the_least(tmp_path, capsys):
    code, _, err = check_case(tmp_path, capsys, "every_cell", ROW_CELLS, 4)
    assert code == 1
    assert err.strip() == "block: 3 flip-flops placed, fewer than 4"


@pytest.mark.parametrize("cells", [ROW_CELLS, ROW_CELLS[::-1]], ids=["clock_buffer_last", "clock_buffer_first"])
def test_check_fails_a_row_cell_without_instance_in_either_order(tmp_path, capsys, cells):
    code, _, err = check_case(tmp_path, capsys, "no_clock_buffer", cells, 3)
    assert code == 1
    assert err.strip() == "block: row cell lullclock__clkbuf_1 has no instance"


# dont_touch before floorplan

KEEP_SCRIPT = ROOT / "block" / "keep_lullclock.tcl"


def openroad_script(tmp_path, name, text):
    """Run a Tcl script in OpenROAD; return its exit code and output"""
    script = tmp_path / f"{name}.tcl"
    script.write_text(text)
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120)
    print(f"  exit {done.returncode}\n{done.stdout}")
    return done.returncode, done.stdout


def keep(tmp_path, odb):
    """Source the block's PRE_FLOORPLAN_TCL on a database; return its exit code and output"""
    return openroad_script(tmp_path, "keep", f"read_db {{{odb}}}\n"
                           f"source {{{KEEP_SCRIPT}}}\n"
                           "foreach instance [[ord::get_db_block] getInsts] {\n"
                           "    puts \"kept [$instance getName] [$instance isDoNotTouch]\"\n"
                           "}\n")


def test_keep_sets_lullclock_inverters_and_buffers_dont_touch_and_nothing_else(tmp_path):
    code, out = keep(tmp_path, build_database(tmp_path, "every_cell", row_cell_lefs()))
    assert code == 0
    kept = dict(line.split()[1:] for line in out.splitlines() if line.startswith("kept "))
    free = {name for name, flag in kept.items() if flag == "0"}
    assert free == {"tap_0", "flop_0", "flop_1", "flop_2"}
    assert len(kept) - len(free) == 7 and set(kept.values()) == {"0", "1"}
    assert "lullclock__saff_1" not in out
    assert "keep_lullclock: lullclock__clkbuf_1 4 instances set dont_touch" in out
    assert "keep_lullclock: lullclock__buf_1 1 instances set dont_touch" in out


def test_keep_stops_on_a_loaded_row_cell_without_instance(tmp_path):
    code, out = keep(tmp_path, build_database(tmp_path, "no_clock_buffer", row_cell_lefs()))
    assert code != 0
    assert "lullclock__clkbuf_1 has no instance before floorplan" in out


def test_keep_stops_on_a_block_without_lullclock_cells(tmp_path):
    code, out = keep(tmp_path, build_database(tmp_path, "tiny"))
    assert code != 0
    assert "the block has no lullclock inverter or buffer" in out


CONNECT_SCRIPT = ROOT / "block" / "connect_lullclock.tcl"

# The platform's global connections, as in sky130hd's pdn.tcl
SUPPLY_RULES = {"VPWR": "VDD -power", "VPB": "VDD", "VGND": "VSS -ground", "VNB": "VSS"}


def connect(tmp_path, odb, pins):
    """Keep, connect the supplies of some pins after, and print each lullclock pin's net"""
    rules = "".join(f"add_global_connection -net {SUPPLY_RULES[pin].split()[0]} -inst_pattern {{.*}} "
                    f"-pin_pattern {{^{pin}$}} {' '.join(SUPPLY_RULES[pin].split()[1:])}\n" for pin in pins)
    return openroad_script(tmp_path, "connect", f"read_db {{{odb}}}\n"
                           f"source {{{KEEP_SCRIPT}}}\n"
                           f"{rules}global_connect\n"
                           f"source {{{CONNECT_SCRIPT}}}\n"
                           "foreach instance [[ord::get_db_block] getInsts] {\n"
                           "    foreach pin [$instance getITerms] {\n"
                           "        set net [$pin getNet]\n"
                           "        set name [expr {$net eq \"NULL\" ? \"none\" : [$net getName]}]\n"
                           "        puts \"pin [$instance getName] [[$pin getMTerm] getName] $name "
                           "[$instance isDoNotTouch]\"\n"
                           "    }\n"
                           "}\n")


def test_connect_reaches_the_supplies_of_kept_instances_and_keeps_them(tmp_path):
    code, out = connect(tmp_path, build_database(tmp_path, "every_cell", row_cell_lefs()), SUPPLY_RULES)
    assert code == 0
    assert "is marked do not touch and will be skipped" in out
    assert "connect_lullclock: supplies of 7 kept instances connected" in out
    pins = [line.split()[1:] for line in out.splitlines() if line.startswith("pin ")]
    supplies = [pin for pin in pins if pin[1] in SUPPLY_RULES]
    assert len(supplies) == 10 * 4 + 2
    assert all(net == SUPPLY_RULES[name].split()[0] for _, name, net, _ in supplies)
    kept = {instance for instance, _, _, flag in pins if flag == "1"}
    assert kept == {"inverter_0", "inverter_1", "buffer_0"} | {f"clock_buffer_{index}" for index in range(4)}


def test_connect_stops_on_a_supply_pin_that_no_rule_reaches(tmp_path):
    code, out = connect(tmp_path, build_database(tmp_path, "every_cell", row_cell_lefs()), ["VPWR", "VPB", "VGND"])
    assert code != 0
    assert re.search(r"connect_lullclock: \S+ pin VNB has no supply net", out)


# block configuration

def make_variable(name):
    """The value of a variable of block/config.mk, as make expands it"""
    done = subprocess.run(["make", "-s", "-f", str(ROOT / "block" / "config.mk"), "--eval",
                           f"print: ; @echo $({name})", "print"], stdout=subprocess.PIPE, text=True,
                          check=True, timeout=60)
    return done.stdout.split()


def test_block_config_names_every_row_cell_of_the_signoff_library():
    library = tomllib.loads((ROOT / "signoff" / "lullclock.toml").read_text())["library"]["cells"]
    cells = make_variable("LULLCLOCK_CELLS")
    print(f"  signoff {library}, block {cells}")
    assert sorted(cells) == sorted(library)
    assert [Path(path).name for path in make_variable("ADDITIONAL_LEFS")] == [f"{cell}.lef" for cell in cells]
    assert [Path(path).name for path in make_variable("ADDITIONAL_GDS")] == [f"{cell}.gds" for cell in cells]
    assert make_variable("CTS_BUF_LIST") == [cell for cell in cells if cell.startswith("lullclock__clkbuf_")]


def test_wrapper_instantiates_every_row_cell_but_the_flip_flop():
    wrapper = (ROOT / "block" / "lullclock_demo.v").read_text()
    core = (ROOT / "block" / "lullclock_demo_core.v").read_text()
    masters = Counter(re.findall(r"^\s*(lullclock__\w+)\s+\w+\s*\(", wrapper, re.MULTILINE))
    print(f"  wrapper instances {dict(masters)}")
    assert set(masters) == set(make_variable("LULLCLOCK_CELLS")) - {SAFF}
    assert "lullclock__" not in core


def test_kit_buffer_list_excludes_every_kit_inverter_and_buffer_and_nothing_else():
    # Take a kit cell with one input and one output A or !A as an inverter or buffer
    text = (ROOT / "block" / "kit_buffers.mk").read_text()
    patterns = re.findall(r"(sky130_fd_sc_hd__\S+)", text)
    platform = re.findall(r"(sky130_fd_sc_hd__\S+)", (PLATFORM / "config.mk").read_text())
    buffers, others = set(), set()
    for cell in liberty.read(KIT_LIBERTY).find("cell"):
        pins = cell.find("pin")
        inputs = [pin for pin in pins if pin.attributes.get("direction") == "input"]
        outputs = [pin for pin in pins if pin.attributes.get("direction") == "output"]
        functions = [pin.attributes.get("function", "").replace("(", "").replace(")", "") for pin in outputs]
        if len(inputs) == 1 and functions in (["A"], ["!A"]):
            buffers.add(cell.names[0])
        else:
            others.add(cell.names[0])
    print(f"  {len(patterns)} patterns, {len(buffers)} of {len(buffers | others)} kit cells invert or buffer")

    def excluded(name, among):
        return any(fnmatch.fnmatchcase(name, pattern) for pattern in among)

    missed = sorted(name for name in buffers if not excluded(name, patterns + platform))
    caught = sorted(name for name in others if excluded(name, patterns))
    assert missed == [], f"kit inverters and buffers that stay usable: {missed}"
    assert caught == [], f"kit cells that the list excludes and that neither invert nor buffer: {caught}"
    assert "sky130_fd_sc_hd__clkinv_1" in buffers and "sky130_fd_sc_hd__dlygate4sd3_1" in buffers


# comparison report

POWER_OUTPUT = f"""\
{block.MARK} period 10.0000 1
{block.MARK} power
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           8.5287e-05 7.5771e-06 3.9346e-10 9.2865e-05  45.9%
Combinational        3.4100e-05 1.0465e-05 2.1626e-10 4.4564e-05  22.0%
Clock                3.0571e-05 3.4432e-05 2.6125e-11 6.5004e-05  32.1%
----------------------------------------------------------------
Total                1.4996e-04 5.2474e-05 6.3584e-10 2.0243e-04 100.0%
                          74.1%      25.9%       0.0%
{block.MARK} end
"""


def test_power_takes_the_total_column_of_each_group():
    power = block.parse_power(POWER_OUTPUT)
    assert power["Total"] == pytest.approx(2.0243e-04)
    assert power["Sequential"] == pytest.approx(9.2865e-05)
    assert power["Clock"] == pytest.approx(6.5004e-05)
    assert power["Combinational"] == pytest.approx(4.4564e-05)
    assert block.parse_period(POWER_OUTPUT) == pytest.approx(10.0)


@pytest.mark.parametrize("text, words", [
    (POWER_OUTPUT.replace(f"{block.MARK} end\n", ""), "ended before"),
    (POWER_OUTPUT.replace("Total                1.4996e-04", "Sum                  1.4996e-04"), "0 Total rows"),
    (POWER_OUTPUT.replace("Clock                3.0571e-05", "Clocks               3.0571e-05"), "0 Clock rows"),
    (POWER_OUTPUT.replace("2.0243e-04", "-nan"), "can't read total power"),
    (POWER_OUTPUT.replace("Total                1.4996e-04 5.2474e-05 6.3584e-10 2.0243e-04 100.0%",
                          "Total                1.4996e-04 5.2474e-05\nTotal 1 2 3 4"), "2 Total rows"),
])
def test_power_refuses_garbled_reports(text, words):
    with pytest.raises(block.BlockError, match=words):
        block.parse_power(text)


@pytest.mark.parametrize("line, words", [
    (f"{block.MARK} period 10.0000 2", "2 clocks"),
    (f"{block.MARK} period ten 1", "can't read the clock period"),
    (f"{block.MARK} period inf 1", "can't read the clock period"),
    ("", "no clock period"),
])
def test_period_refuses_other_clocks_and_garbled_lines(line, words):
    with pytest.raises(block.BlockError, match=words):
        block.parse_period(line + "\n")


def test_metrics_refuse_missing_and_garbled_reports(tmp_path):
    with pytest.raises(block.BlockError, match="no flow report"):
        block.read_metrics(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"finish__timing__setup__ws\": ")
    with pytest.raises(block.BlockError, match="can't read"):
        block.read_metrics(garbled)
    with pytest.raises(block.BlockError, match="has no"):
        block.metric({}, "finish__timing__setup__ws", garbled)
    with pytest.raises(block.BlockError, match="not a number"):
        block.metric({"finish__timing__setup__ws": "N/A"}, "finish__timing__setup__ws", garbled)
    with pytest.raises(block.BlockError, match="not a number"):
        block.metric({"finish__timing__setup__ws": float("nan")}, "finish__timing__setup__ws", garbled)


def test_report_puts_each_run_in_its_own_column():
    runs = [block.Run("lullclock_demo", "lullclock_demo", Path("a"), []),
            block.Run("kit flip-flops", "lullclock_demo_core", Path("b"), [])]
    names = [name for name, *_ in block.METRICS] + ["hold_buffers"]
    names += [f"power_{group.lower()}" for group in block.POWER_GROUPS]
    found = {"lullclock_demo": {name: 1.0 for name in names},
             "kit flip-flops": {name: 2.0 for name in names}}
    found["lullclock_demo"]["setup_slack"] = 6.712
    found["kit flip-flops"]["setup_slack"] = 6.757
    lines = block.report(runs, found, 0.1, 10.0, "abc1234")
    print("\n".join(lines))
    assert "| worst setup slack at tt (ns) | 6.712 | 6.757 |" in lines
    assert "| power at tt, total (uW) | 1.00 | 2.00 |" in lines
    assert "abc1234" in lines[2]
    assert "| flip-flops | 1 | 2 |" in lines


def test_figures_need_every_metric(tmp_path):
    run = block.Run("lullclock_demo", "lullclock_demo", tmp_path, [])
    logs = run.logs("6_report.json").parent
    logs.mkdir(parents=True)
    metrics = {key: 1.0 for _, key, _, _ in block.METRICS}
    del metrics["finish__timing__hold__ws"]
    (logs / "6_report.json").write_text(json.dumps(metrics))
    with pytest.raises(block.BlockError, match="finish__timing__hold__ws"):
        block.figures(run, 0.1, tmp_path / "power")


def test_census_refuses_a_garbled_database(tmp_path):
    garbled = tmp_path / "garbled.odb"
    garbled.write_text("not an OpenDB database\n")
    with pytest.raises(block.BlockError, match="openroad failed: .*(ERROR|Error)") as refused:
        block.read_census(garbled, tmp_path / "census")
    print(f"  refused: {refused.value}")
