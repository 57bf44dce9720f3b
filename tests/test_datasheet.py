"""Datasheet table tests"""

import pytest

from lullclock import datasheet, liberty

TABLE = 'g (t) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.011"); values ("1, 2", "3, 4"); }'


@pytest.mark.parametrize("slew, load, expected", [(0.01, 0.001, 1.0), (0.1, 0.011, 4.0), (0.055, 0.006, 2.5),
                                                  (0.1, 0.001, 3.0), (0.01, 0.011, 2.0)])
def test_interpolation_at_and_between_grid_points(slew, load, expected):
    assert datasheet.interpolated(liberty.parse(TABLE, "case"), slew, load) == pytest.approx(expected)


def test_committed_libraries_give_every_figure():
    text = datasheet.table("lullclock__saff_1", {"tt": "lib/lullclock__tt_025C_1v80.lib",
                                                 "ss": "lib/lullclock__ss_100C_1v60.lib"},
                           [datasheet.read_corners("signoff/lullclock.limits.toml")[name] for name in ("tt", "ss")])
    print(text)
    assert text.count("| tt |") == 11 and text.count("| ss |") == 11


def test_missing_library_fails(tmp_path, capsys):
    assert datasheet.main(["lullclock__saff_1", "--lib", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
