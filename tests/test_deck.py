"""Deck writer tests: the kit's models written out by section"""

import pytest

from lullclock.deck import MODELS, models, pdk_root
from lullclock.ngspice import ToolError

SECTIONS = """\
* a library of two sections
.lib tt
.param corner_factor=1
.include "continuous/models_tt.spice"
.endl tt

.lib ss
* the slow corner
.param corner_factor=2
.include continuous/models_ss.spice
.endl ss
"""


def library(tmp_path, text):
    path = tmp_path / MODELS
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


@pytest.mark.parametrize("process, other", [("tt", "ss"), ("ss", "tt")])
def test_models_write_out_one_section(tmp_path, process, other):
    root = library(tmp_path, SECTIONS)
    lines = models(root, process, 100)
    print("\n".join(lines))
    folder = (root / MODELS).parent.as_posix()
    assert f".include {folder}/continuous/models_{process}.spice" in lines
    assert not any(f"models_{other}" in line for line in lines)
    assert lines[-1] == ".temp 100"
    assert "* the slow corner" not in lines


def test_models_of_the_kit_load_its_fet_models():
    lines = models(pdk_root(), "sf", 25)
    print("\n".join(lines))
    assert any(line.endswith("continuous/parameters_fet_sf.spice") for line in lines)
    assert not any(line.startswith(".lib") for line in lines)


@pytest.mark.parametrize("text, message", [
    (SECTIONS, "has no complete section ff"),
    (SECTIONS.replace(".endl ss", ""), "has no complete section ss"),
    (SECTIONS.replace(".param corner_factor=2", ".lib other.spice ss"), "a line the bench can't write out"),
], ids=["missing section", "unclosed section", "nested library"])
def test_models_refuse(tmp_path, text, message):
    root = library(tmp_path, text)
    process = "ff" if "ff" in message else "ss"
    with pytest.raises(ToolError, match=message):
        models(root, process, 25)


def test_models_refuse_a_missing_library(tmp_path):
    with pytest.raises(ToolError, match="can't read"):
        models(tmp_path, "tt", 25)
