"""Layouts with an open output"""

import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from lullclock import sizing
from lullclock.layout import build
from lullclock.schematic import schematic
from lullclock.sizes import load_sizes

ROOT = Path(__file__).parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "open_output" / "cells.toml").read_text())
SIZES = ROOT / "sizes" / "chosen.toml"
LI, LABEL, MET1 = (67, 20), (67, 5), (68, 20)


def labelled_li(layout, cell, net):
    """Return the li1 shapes under a port label"""
    found = []
    for text in cell.shapes(layout.layer(*LABEL)).each():
        if text.is_text() and text.text.string == net:
            point = db.Point(text.text.x, text.text.y)
            found += [shape for shape in cell.shapes(layout.layer(*LI)).each()
                      if shape.polygon.inside(point)]
    return found


def open_output(path, net):
    """Remove the met1 that joins a net's labelled li1 to the rest; return how many shapes went"""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    strips = db.Region([shape.polygon for shape in labelled_li(layout, cell, net)])
    if strips.is_empty():
        raise AssertionError(f"no li1 under the label {net}")
    met1 = cell.shapes(layout.layer(*MET1))
    rails = [shape for shape in met1.each() if shape.bbox().width() >= cell.bbox().width()]
    doomed = [shape for shape in met1.each()
              if shape not in rails and not db.Region(shape.polygon).interacting(strips).is_empty()]
    for shape in doomed:
        met1.erase(shape)
    layout.write(str(path))
    return len(doomed)


@pytest.mark.parametrize("cell", sorted(CASES))
def test_open_output_is_refused_before_any_figure(cell, tmp_path, monkeypatch):
    """Draw the cell, cut its output, and give that layout to a loop step"""
    net = CASES[cell]["output"]
    sizes = load_sizes(SIZES, cell)
    drawn = tmp_path / "drawn.gds"
    source = tmp_path / "drawn.spice"
    source.write_text(schematic(cell, sizes))
    report = build.build_cell(source, drawn, say=lambda line: None)

    # Check the uncut layout first, so that a refusal below is the cut's
    print(f"{cell}: the drawn layout goes through a step's extraction")
    whole = tmp_path / "whole"
    extraction = sizing.extraction
    extraction.prepare(whole, cell, "the open-output test", str(ROOT))
    (whole / "cells").mkdir()
    (whole / "build" / "gds").mkdir(parents=True)
    shutil.copyfile(source, whole / "cells" / f"{cell}.spice")
    shutil.copyfile(drawn, whole / "build" / "gds" / f"{cell}.gds")
    assert extraction.extract(whole, [cell]).outcome == "match"

    # Cut the output
    removed = open_output(drawn, net)
    print(f"{cell}: removed {removed} met1 shapes of {net}")
    assert removed > 0

    def cut_layout(schematic_path, out_path, say=print):
        Path(out_path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(drawn, out_path)
        return report

    def no_figures(*args, **kwargs):
        raise AssertionError("a figure was taken from a layout with an open output")

    monkeypatch.setattr(sizing.build, "build_cell", cut_layout)
    monkeypatch.setattr(sizing, "measure", no_figures)
    with pytest.raises(sizing.DesignFailure) as failure:
        sizing.run_step(cell, sizes, tmp_path / "step", sizing.Kit({}), project=str(ROOT))
    print(f"{cell}: refused at {failure.value}")
    assert failure.value.stage == "extract"
    assert not (tmp_path / "step" / "build" / "extracted" / f"{cell}.spice").exists()


def test_open_output_needs_a_label(tmp_path):
    """A net with no label can't be cut, and says so"""
    source = tmp_path / "drawn.spice"
    cell = "lullclock__inv_1"
    source.write_text(schematic(cell, load_sizes(SIZES, cell)))
    build.build_cell(source, tmp_path / "drawn.gds", say=lambda line: None)
    with pytest.raises(AssertionError, match="no li1 under the label"):
        open_output(tmp_path / "drawn.gds", "NOSUCH")
