"""Step time: medians, table and refusals"""

import os

import pytest

from lullclock import bench_step

RUNS = [{"layout": 1.0, "extract": 3.0, "bench": 20.0},
        {"layout": 2.0, "extract": 2.0, "bench": 30.0},
        {"layout": 1.5, "extract": 4.0, "bench": 10.0}]


@pytest.mark.parametrize("order", ["as run", "reversed"])
def test_medians_take_each_stage_and_the_whole_step(order):
    runs = RUNS if order == "as run" else RUNS[::-1]
    found = bench_step.median_row(runs)
    print(f"{order}: {found}")
    assert found == {"layout": 1.5, "extract": 3.0, "bench": 20.0, "step": 24.0}


def test_table_has_a_row_a_run_and_the_medians():
    lines = bench_step.table(RUNS)
    print("\n".join(lines))
    assert lines[0] == "| run | layout | extract | bench | step |"
    assert lines[2] == "| 1 | 1.0 | 3.0 | 20.0 | 24.0 |"
    assert lines[-1] == "| median | 1.5 | 3.0 | 20.0 | 24.0 |"


def test_missing_sizes_fail_before_the_process_is_pinned(tmp_path, capsys):
    cores = os.sched_getaffinity(0)
    code = bench_step.main(["--sizes", str(tmp_path / "absent.toml"), "--work", str(tmp_path / "work")])
    out = capsys.readouterr().out
    print(out)
    assert code == 1 and "FAIL" in out
    assert os.sched_getaffinity(0) == cores


@pytest.mark.parametrize("words", [["--runs", "0"], ["--core", "100000"]], ids=["no runs", "core not given"])
def test_options_refused(tmp_path, words):
    with pytest.raises(SystemExit) as caught:
        bench_step.main([*words, "--work", str(tmp_path)])
    assert caught.value.code == 2
