"""The sizing loop's own check: tolerances, records and verdicts"""

import argparse
import json
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from lullclock import check_loop, recheck, size
from lullclock.sizing import ToolFailure

ROOT = Path(__file__).resolve().parent.parent
CELL = "lullclock__saff_1"
PATCH = ROOT / "tests" / "faults" / "score_prelayout.patch"

LOOP = {"energy_50": 100.0, "clk_q": 400.0, "d_to_q": 420.0}


# Tolerances
@pytest.mark.parametrize("energy, failed", [
    (100.0 / 1.0199, False), (100.0 / 1.0201, True), (100.0 / 0.9801, False), (100.0 / 0.9799, True),
])
def test_energy_just_past_two_percent_in_both_orders(energy, failed):
    failures = check_loop.compare(LOOP, dict(LOOP, energy_50=energy))
    print(f"loop 100 fJ, fresh {energy:.4f} fJ: {failures}")
    assert bool(failures) == failed


@pytest.mark.parametrize("loop_clk_q, fresh_clk_q, failed", [
    (40.99, 40.0, False), (41.01, 40.0, True), (39.01, 40.0, False), (38.99, 40.0, True),
    (101.99, 100.0, False), (102.01, 100.0, True), (98.01, 100.0, False), (97.99, 100.0, True),
])
def test_clk_q_takes_one_ps_or_two_percent(loop_clk_q, fresh_clk_q, failed):
    failures = check_loop.compare(dict(LOOP, clk_q=loop_clk_q), dict(LOOP, clk_q=fresh_clk_q))
    print(f"loop {loop_clk_q} ps, fresh {fresh_clk_q} ps: {failures}")
    assert bool(failures) == failed


def test_mismatch_names_the_figure_and_the_fault_message():
    failures = check_loop.compare(dict(LOOP, energy_50=80.0), LOOP)
    print(failures)
    assert len(failures) == 1 and failures[0].startswith("energy_50") and check_loop.MISMATCH in failures[0]


@pytest.mark.parametrize("loop, fresh", [({"clk_q": 400.0}, LOOP), (LOOP, {"energy_50": 100.0})])
def test_missing_figure_is_no_verdict(loop, fresh):
    with pytest.raises(check_loop.CheckError) as failure:
        check_loop.compare(loop, fresh)
    print(failure.value)


# Records and printed figures
def test_record_round_trip(tmp_path):
    path = tmp_path / "chosen.json"
    path.write_text(json.dumps({"cell": CELL, "trial": 1, "run": "a run", "figures": LOOP}))
    assert check_loop.read_record(path, CELL)["figures"] == LOOP


@pytest.mark.parametrize("text, problem", [
    (None, "chose nothing"),
    ('{"cell": "lullclock__saff_1", "figures": {"energy_50": 1', "not JSON"),
    ('{"cell": "nokit__dff_1", "figures": {}}', "no figures"),
    ('{"cell": "lullclock__saff_1", "figures": {"energy_50": "100"}}', "not a number"),
])
def test_missing_or_garbled_record_fails(tmp_path, text, problem):
    path = tmp_path / "chosen.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(check_loop.CheckError) as failure:
        check_loop.read_record(path, CELL)
    print(failure.value)
    assert problem in str(failure.value)


def test_figures_read_from_the_bench_output():
    output = ("step: lullclock__saff_1 measured in 40 s\nsaff_1_energy_50 = 101.5\nsaff_1_clk_q = 4.1e+02\n"
              "dfxtp_1_energy_50 = 98.2\nsaff_1_setup = 2x\n")
    figures = check_loop.read_figures(output, CELL)
    print(figures)
    assert figures == {"energy_50": 101.5, "clk_q": 410.0}


# Whole check with stand-ins for the loop, the rebuild and the bench
def arguments(tmp_path):
    return argparse.Namespace(cell=CELL, seed=1, work=str(tmp_path / "check"), sizes=str(ROOT / "sizes" / "chosen.toml"),
                              signoff="signoff", project=str(ROOT))


def stand_in(monkeypatch, loop_code=0, record=LOOP, fresh=LOOP):
    def run(args, say):
        if loop_code == 0:
            Path(args.work).mkdir(parents=True)
            text = json.dumps({"cell": CELL, "trial": 1, "run": "stand-in", "figures": record})
            (Path(args.work) / size.CHOSEN).write_text(text)
        return loop_code
    monkeypatch.setattr(check_loop.size, "run", run)
    monkeypatch.setattr(check_loop, "rebuild", lambda *args: [])
    monkeypatch.setattr(check_loop, "measure", lambda *args: dict(fresh))


def test_equal_figures_pass(tmp_path, monkeypatch, capsys):
    stand_in(monkeypatch)
    assert check_loop.run(arguments(tmp_path)) == 0
    said = capsys.readouterr().out
    print(said)
    assert said.splitlines()[-1].startswith("check-loop: pass")


def test_schematic_figures_fail_with_the_fault_message(tmp_path, monkeypatch, capsys):
    stand_in(monkeypatch, record=dict(LOOP, energy_50=82.0, clk_q=360.0))
    assert check_loop.run(arguments(tmp_path)) == 1
    said = capsys.readouterr().out
    print(said)
    assert said.count(check_loop.MISMATCH) == 2


@pytest.mark.parametrize("code", [1, 2])
def test_loop_that_chose_nothing_fails_loudly(tmp_path, monkeypatch, capsys, code):
    stand_in(monkeypatch, loop_code=code)
    assert check_loop.run(arguments(tmp_path)) == 1
    said = capsys.readouterr().out
    print(said)
    assert "the loop chose nothing" in said and check_loop.MISMATCH not in said


def test_loop_arguments_run_two_trials_on_one_worker(tmp_path):
    args = check_loop.loop_arguments(arguments(tmp_path), tmp_path)
    print(vars(args))
    assert (args.trials, args.workers, args.candidates) == (2, 1, 2)
    assert args.recheck_corners == [check_loop.CORNER]
    assert Path(args.sizes).parent == tmp_path


def test_recheck_corner_names():
    assert [corner.name for corner in recheck.corners_named([check_loop.CORNER])] == [check_loop.CORNER]
    assert recheck.corners_named(None) == recheck.CORNERS
    with pytest.raises(ToolFailure) as failure:
        recheck.corners_named(["nokit_025C_1v80"])
    print(failure.value)


# The planted fault
def test_patch_applies_and_says_it_is_a_test_bug(tmp_path):
    assert PATCH.read_text().splitlines()[0].startswith("This is a deliberate test bug")
    shutil.copytree(ROOT / "src", tmp_path / "src")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=tmp_path,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "schematic_path, *kit.drivers" in (tmp_path / "src" / "lullclock" / "sizing.py").read_text()


def test_fault_entry_names_the_mismatch_message():
    config = tomllib.loads((ROOT / "signoff" / "lullclock.toml").read_text())
    faults = [fault for fault in config.get("fault", []) if fault.get("patch") == "tests/faults/score_prelayout.patch"]
    print(faults)
    assert len(faults) == 1
    assert faults[0]["command"] == "make check-loop" and faults[0]["says"] == check_loop.MISMATCH
