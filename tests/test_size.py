"""Sizing loop: limits, study, choice and its failures"""

import argparse
import json
import os
import pickle
import shutil
import stat
from pathlib import Path

import optuna
import pytest

from lullclock import recheck, size, sizing, trials
from lullclock.deck import pdk_root
from lullclock.layout import build
from lullclock.pareto import front
from lullclock.schematic import schematic
from lullclock.sizes import Size, load_sizes
from lullclock.space import search_space

ROOT = Path(__file__).resolve().parent.parent
CELL = "lullclock__saff_1"
COMMITTED = ROOT / "sizes" / "chosen.toml"
FIRST = load_sizes(COMMITTED, CELL)

# Figures of a stand-in step: trial 0's, and the kit flip-flop's
BASE = {"energy_0": 78.0, "energy_50": 108.0, "energy_100": 138.0, "clk_q": 480.0, "clk_q_rise": 310.0,
        "clk_q_fall": 480.0, "setup": 20.0, "setup_rise": -4.0, "setup_fall": 20.0, "hold": 240.0,
        "hold_rise": 125.0, "hold_fall": 240.0, "d_to_q": 500.0, "skew_tolerance": 70.0, "area": 23.77,
        "sites": 19}
REFERENCE = dict(BASE, energy_50=98.0, d_to_q=463.0, skew_tolerance=372.0, area=20.02)


def distance(sizes):
    """How far a width set is from trial 0's, in finger-widths of 10 nm"""
    return sum(abs(sizes[name].width_nm - FIRST[name].width_nm) // 10
               + 10 * abs(sizes[name].fingers - FIRST[name].fingers) for name in FIRST)


# Pure functions
@pytest.mark.parametrize("reference, first, expected", [(463.0, 500.0, 500.0), (520.0, 500.0, 520.0)])
def test_delay_limit_is_the_larger(reference, first, expected):
    bounds = size.limits(dict(REFERENCE, d_to_q=reference), dict(BASE, d_to_q=first))
    print(f"kit {reference} ps, trial 0 {first} ps: limit {bounds['d_to_q']} ps")
    assert bounds["d_to_q"] == expected


@pytest.mark.parametrize("first, expected", [(71.0, 71.0), (130.0, 100.0)])
def test_skew_floor_is_the_smaller(first, expected):
    bounds = size.limits(REFERENCE, dict(BASE, skew_tolerance=first))
    print(f"trial 0 skew {first} ps: floor {bounds['skew_tolerance']} ps")
    assert bounds["skew_tolerance"] == expected


def test_constraints_just_past_each_limit():
    bounds = {"d_to_q": 500.0, "skew_tolerance": 70.0}
    at = size.constraints(dict(BASE, d_to_q=500.0, skew_tolerance=70.0), bounds)
    slow = size.constraints(dict(BASE, d_to_q=500.01, skew_tolerance=70.0), bounds)
    tight = size.constraints(dict(BASE, d_to_q=500.0, skew_tolerance=69.99), bounds)
    print(f"at the limits {at}, slow {slow}, tight {tight}")
    assert all(value <= 0 for value in at.values())
    assert slow["d_to_q"] > 0 and tight["skew_tolerance"] > 0


def frozen(number, value, constraints):
    trial = optuna.trial.create_trial(value=value, constraints=constraints, user_attrs={"figures": BASE})
    trial.number = number
    return trial


@pytest.mark.parametrize("energies", [(110.0, 105.0), (105.0, 110.0)])
def test_ranked_least_energy_first(energies):
    frozen_trials = [frozen(0, energies[0], {"d_to_q": -1.0}), frozen(1, energies[1], {"d_to_q": -1.0}),
                     frozen(2, 90.0, {"d_to_q": 0.5})]
    order = [trial.number for trial in trials.ranked(frozen_trials)]
    print(f"energies {energies}: order {order}")
    assert order == sorted((0, 1), key=lambda number: energies[number])


def test_parameters_round_trip():
    assert size.sizes_of(CELL, size.parameters(FIRST)) == FIRST


# Study
def test_two_workers_draw_different_widths(tmp_path):
    drawn = []
    for worker in (0, 1):
        study = size.load_study(CELL, tmp_path, None, 1, worker)
        drawn.append(size.suggest(study.ask(), CELL))
    (tmp_path / "again").mkdir()
    again = size.suggest(size.load_study(CELL, tmp_path / "again", None, 1, 0).ask(), CELL)
    differing = [name for name in FIRST if drawn[0][name] != drawn[1][name]]
    print(f"workers 0 and 1 differ on {len(differing)} of {len(FIRST)} devices")
    assert differing
    assert again == drawn[0]


# Whole runs with a stand-in step
def arguments(tmp_path, trials=2, sizes_text=None):
    sizes_path = tmp_path / "chosen.toml"
    sizes_path.write_text(sizes_text if sizes_text is not None else COMMITTED.read_text())
    return argparse.Namespace(cell=CELL, trials=trials, workers=1, seed=1, work=str(tmp_path / "run"),
                              storage=None, sizes=str(sizes_path), reports=str(tmp_path / "reports"),
                              candidates=3, recheck_corners=None, recheck_workers=2, signoff="signoff",
                              project=str(ROOT))


class StandIn:
    """Stand-in step and re-check: energy grows with distance from trial 0, unless told otherwise"""

    def __init__(self, monkeypatch, later=None, rejected=()):
        self.later = later  # what trials after the first do: None, or an exception to raise
        self.rejected = set(rejected)  # trial numbers the re-check fails
        self.steps = []
        self.recheck_workers = []
        kit = sizing.Kit({name: Path("stand-in.spice") for name in (sizing.REFERENCE, *sizing.DRIVERS)})
        monkeypatch.setattr(size, "extract_kit", lambda *args: kit)
        monkeypatch.setattr(size, "measure_reference", lambda *args: dict(REFERENCE))
        monkeypatch.setattr(size, "run_step", self.step)
        monkeypatch.setattr(recheck, "recheck", self.recheck)

    def step(self, cell, sizes, folder, *args):
        self.steps.append(folder)
        if self.steps[1:] and self.later is not None:
            raise self.later
        return dict(BASE, energy_50=BASE["energy_50"] + distance(sizes))

    def recheck(self, cell, netlist, drivers, folder, workers, *args):
        self.recheck_workers.append(workers)
        number = int(Path(folder).name.split("-")[1])
        failures = ["margin.sb_rb_min = 0.85, at least 0.9"] if number in self.rejected else []
        return [recheck.Result("ss_n40C_1v60", "margin", {"sb_rb_min": 0.95}, failures)]


def test_two_trial_run_chooses_trial_0(tmp_path, monkeypatch):
    stand_in = StandIn(monkeypatch)
    args = arguments(tmp_path)
    assert size.run(args) == 0
    assert len(stand_in.steps) == 2
    assert stand_in.recheck_workers == [2], "the re-check takes its own workers, not the loop's one"
    assert load_sizes(args.sizes, CELL) == FIRST
    text = Path(args.sizes).read_text()
    print(text.splitlines()[1])
    assert "trial 0" in text.splitlines()[1] and "--trials 2" in text
    record = json.loads((Path(args.work) / size.CHOSEN).read_text())
    assert record["trial"] == 0 and record["figures"]["energy_50"] == BASE["energy_50"]
    report = (tmp_path / "reports" / "pareto_saff_1.md").read_text()
    assert "| trial 0, chosen |" in report
    assert "at tt 1.80 V 25 C, ss 1.60 V 100 C, ss 1.60 V -40 C" in report
    assert (tmp_path / "reports" / "pareto_saff_1.png").stat().st_size > 0


def test_report_names_only_the_corners_rechecked(tmp_path, monkeypatch):
    StandIn(monkeypatch)
    args = arguments(tmp_path)
    args.recheck_corners = ["ss_100C_1v60"]
    assert size.run(args) == 0
    report = (tmp_path / "reports" / "pareto_saff_1.md").read_text()
    line = next(line for line in report.splitlines() if "re-checked in turn" in line)
    print(line)
    assert "at ss 1.60 V 100 C. At each corner" in line


def test_design_failure_is_an_infeasible_trial(tmp_path, monkeypatch):
    StandIn(monkeypatch, later=sizing.DesignFailure("extract", "lullclock__saff_1 does not match"))
    args = arguments(tmp_path)
    assert size.run(args) == 0
    study = size.load_study(CELL, Path(args.work).resolve(), None, 1, 0)
    failed = study.trials[1]
    print(f"trial 1: {failed.state.name} at {failed.user_attrs['stage']}: {failed.user_attrs['message']}")
    assert failed.state.name == "FAIL"
    assert failed.user_attrs["stage"] == "extract" and "does not match" in failed.user_attrs["message"]


def test_tool_failure_stops_the_run(tmp_path, monkeypatch, capsys):
    StandIn(monkeypatch, later=sizing.ToolFailure("ngspice not found on PATH"))
    args = arguments(tmp_path)
    before = Path(args.sizes).read_text()
    assert size.run(args) == 2
    said = capsys.readouterr().out
    print(said)
    assert "ngspice not found" in said
    assert Path(args.sizes).read_text() == before
    assert not (tmp_path / "reports").exists()


@pytest.mark.parametrize("rejected, chosen", [((1,), 0), ((), 1)])
def test_recheck_takes_the_first_that_passes(tmp_path, monkeypatch, rejected, chosen):
    stand_in = StandIn(monkeypatch, rejected=rejected)

    # Make trial 1 cheaper than trial 0
    def step(cell, sizes, folder, *args):
        stand_in.steps.append(folder)
        return dict(BASE, energy_50=BASE["energy_50"] - 5 * len(stand_in.steps[1:]))
    monkeypatch.setattr(size, "run_step", step)
    args = arguments(tmp_path)
    assert size.run(args) == 0
    text = Path(args.sizes).read_text()
    print(text.splitlines()[1])
    assert f"trial {chosen}" in text.splitlines()[1]


def test_no_candidate_passes_and_nothing_is_written(tmp_path, monkeypatch, capsys):
    StandIn(monkeypatch, rejected=(0, 1))
    args = arguments(tmp_path)
    before = Path(args.sizes).read_text()
    assert size.run(args) == 1
    said = capsys.readouterr().out
    print(said.splitlines()[-1])
    assert "nothing written" in said
    assert Path(args.sizes).read_text() == before


def test_garbled_sizes_file_is_refused(tmp_path, monkeypatch, capsys):
    stand_in = StandIn(monkeypatch)
    args = arguments(tmp_path, sizes_text="[lullclock__saff_1]\nP1 = { fingers = 1, width = 0.42\n")
    assert size.run(args) == 2
    said = capsys.readouterr().out
    print(said)
    assert "not valid TOML" in said
    assert not stand_in.steps


# Real tools at the step's edges
def test_design_failure_crosses_a_process_whole():
    print("a design failure pickled as a worker process returns it")
    found = pickle.loads(pickle.dumps(sizing.DesignFailure("bench", "Q = 0.9 V after edge 3")))
    assert (found.stage, found.message, str(found)) == ("bench", "Q = 0.9 V after edge 3", "bench: Q = 0.9 V after edge 3")


def test_netgen_mismatch_is_a_design_failure(tmp_path, monkeypatch):
    """Draw the committed widths, then hand that layout to a step with a wider P5"""
    drawn = tmp_path / "drawn.gds"
    schematic_path = tmp_path / "drawn.spice"
    schematic_path.write_text(schematic(CELL, FIRST))
    report = build.build_cell(schematic_path, drawn, say=lambda line: None)

    def stale_layout(schematic_path, out_path, say=print):
        Path(out_path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(drawn, out_path)
        return report
    monkeypatch.setattr(sizing.build, "build_cell", stale_layout)
    wider = dict(FIRST, P5=Size(3, 0.80))
    with pytest.raises(sizing.DesignFailure) as failure:
        sizing.run_step(CELL, wider, tmp_path / "step", sizing.Kit({}), project=str(ROOT))
    print(failure.value)
    assert failure.value.stage == "extract"


def test_missing_ngspice_is_a_tool_failure(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt lullclock__saff_1 CLK D VGND VNB VPB VPWR Q Q_N\n.ends\n")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(sizing.ToolFailure) as failure:
        sizing.measure(CELL, [netlist], tmp_path / "bench")
    print(failure.value)


def test_missing_netlist_is_a_tool_failure(tmp_path):
    with pytest.raises(sizing.ToolFailure) as failure:
        sizing.measure(CELL, [tmp_path / "absent.spice"], tmp_path / "bench")
    print(failure.value)
    assert "absent.spice" in str(failure.value)


def test_missing_signoff_is_a_tool_failure(tmp_path):
    with pytest.raises(sizing.ToolFailure) as failure:
        sizing.run_step(CELL, FIRST, tmp_path / "step", sizing.Kit({}), signoff="nosuchsignoff",
                        project=str(ROOT))
    print(failure.value)
    assert "nosuchsignoff" in str(failure.value)


# Re-check pieces
DECK = """* a deck
.param slew=50p
Vpwr vpwr 0 {vdd}
.control
tran 1n 1000.06u 0 10n
print sb_rb_min
.endc
.end
"""


def test_deck_gets_models_supply_cells_and_final_time(tmp_path):
    deck = tmp_path / "margin.sp"
    deck.write_text(DECK)
    corner = recheck.CORNERS[2]
    text = recheck.deck_text(deck, corner, ["/cells/a.spice"], pdk_root())
    print(text)
    lines = text.splitlines()
    assert lines[0] == "* a deck"
    assert f".param vdd={corner.vdd:g}" in lines and ".include /cells/a.spice" in lines
    assert lines.index(f"print {recheck.FINAL}") < lines.index(".endc")
    assert recheck.stop_time(text, deck) == pytest.approx(1000.06e-6)


def test_deck_without_endc_or_with_two_trans_is_refused(tmp_path):
    deck = tmp_path / "margin.sp"
    deck.write_text(DECK.replace(".endc\n", ""))
    with pytest.raises(sizing.ToolFailure):
        recheck.deck_text(deck, recheck.CORNERS[0], [], pdk_root())
    with pytest.raises(sizing.ToolFailure):
        recheck.stop_time(DECK.replace("tran 1n", "tran 1n 2u\ntran 1n"), deck)


@pytest.mark.parametrize("output, problem", [
    ("", "missing"),
    ("sb_rb_min = 0.9x\n", "missing"),
    ("sb_rb_min = 0.95\nsb_rb_min = 0.95\n", "twice"),
])
def test_printed_refuses_missing_garbled_and_repeated(output, problem):
    with pytest.raises(recheck.SimulationError) as failure:
        recheck.printed(output, ["sb_rb_min"])
    print(failure.value)
    assert problem in str(failure.value)


@pytest.mark.parametrize("figures, failed", [
    ({"sb_rb_min": 0.9, "q_droop": 0.1}, False),
    ({"sb_rb_min": 0.8999, "q_droop": 0.1}, True),
    ({"sb_rb_min": 0.9, "q_droop": 0.1001}, True),
    ({"q_droop": 0.05}, True),
])
def test_judge_just_past_each_limit(figures, failed):
    rows = {"margin.sb_rb_min": (0.9, None), "margin.q_droop": (None, 0.1)}
    failures = recheck.judge(figures, rows, "margin")
    print(f"{figures}: {failures}")
    assert bool(failures) == failed


def fake_ngspice(folder, output):
    """An ngspice stand-in that prints OUTPUT"""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\ncat <<'EOF'\n" + output + "EOF\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


@pytest.mark.parametrize("final, failed", [(1.00006e-3, False), (5e-4, True)])
def test_deck_that_stops_early_fails(tmp_path, monkeypatch, final, failed):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "margin.sp").write_text(DECK)
    output = f"sb_rb_min = 0.95\n{recheck.FINAL} = {final:.6e}\n"
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", output)) + os.pathsep + os.environ["PATH"])
    rows = {"margin.sb_rb_min": (0.9, None)}
    result = recheck.run_deck("margin", recheck.CORNERS[0], [], tmp_path / "run", rows, tmp_path, pdk_root())
    print(result.record())
    assert result.passed != failed


def test_spec_rows_need_every_deck(tmp_path):
    rows = recheck.spec_rows(ROOT)
    print(sorted(rows))
    assert rows["margin.sb_rb_min"] == (0.9, None)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lullclock.limits.toml").write_text(
        '[[spec]]\nname = "counter"\nfigure = "counter.errors"\nmax = 0\n')
    with pytest.raises(sizing.ToolFailure):
        recheck.spec_rows(tmp_path)


def test_front_in_both_orders():
    points = [(500.0, 100.0), (480.0, 110.0), (490.0, 120.0)]
    for ordered in (points, points[::-1]):
        kept = sorted(ordered[index] for index in front(ordered))
        print(f"{ordered}: {kept}")
        assert kept == [(480.0, 110.0), (500.0, 100.0)]


def test_search_space_holds_the_committed_widths():
    space = search_space(CELL)
    assert all(FIRST[name].fingers in span.fingers and FIRST[name].width_nm in span.widths
               for name, span in space.items())


def test_study_without_limits_is_not_taken_up(tmp_path, monkeypatch, capsys):
    """A second machine on a study whose first run has not set its limits stops"""
    StandIn(monkeypatch)
    args = arguments(tmp_path)
    Path(args.work).mkdir()
    study = size.load_study(CELL, Path(args.work).resolve(), None, 1, 0)
    study.enqueue_trial(size.parameters(FIRST))
    study.ask()
    assert size.run(args) == 2
    said = capsys.readouterr().out
    print(said)
    assert "no limits yet" in said


def test_recheck_without_ngspice_is_a_tool_failure(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "margin.sp").write_text(DECK)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(sizing.ToolFailure) as failure:
        recheck.run_deck("margin", recheck.CORNERS[0], [], tmp_path / "run", {"margin.sb_rb_min": (0.9, None)},
                         tmp_path, pdk_root())
    print(failure.value)
    assert "ngspice" in str(failure.value)


def test_tool_failure_in_a_worker_process_stops_the_others(tmp_path):
    """Two spawned workers without signoff: the first to fail stops the run"""
    size.load_study(CELL, tmp_path, None, 1, 0)
    kit = sizing.Kit({name: tmp_path / "absent.spice" for name in (sizing.REFERENCE, *sizing.DRIVERS)})
    bounds = {"d_to_q": 500.0, "skew_tolerance": 70.0}
    with pytest.raises(sizing.ToolFailure) as failure:
        size.run_workers(CELL, str(tmp_path), None, 1, 4, 2, kit, bounds, "nosuchsignoff", str(ROOT))
    print(failure.value)
    assert f"exit code {size.TOOL_EXIT}" in str(failure.value)
    study = size.load_study(CELL, tmp_path, None, 1, 0)
    print(f"{len(study.trials)} trials started of 4")
    assert len(study.trials) < 4
