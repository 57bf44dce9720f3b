"""The kit's cells extracted with rc beside the lullclock cells"""

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from lullclock import kit, step
from lullclock.kit import KitError
from lullclock.sizing import REFERENCE
from lullclock.step import DRIVERS

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "kit"
INVERTER = "sky130_fd_sc_hd__inv_1"

# Stand-in for signoff extract: write the case netlist for every cell asked for, or fail
STUB_SIGNOFF = """\
#!{python}
import shutil, sys
from pathlib import Path
Path("arguments").write_text(" ".join(sys.argv[1:]))
if {fail}:
    print("FAIL  sky130_fd_sc_hd__inv_1: magic stopped")
    sys.exit(1)
Path("build/extracted").mkdir(parents=True, exist_ok=True)
for cell in sys.argv[3:]:
    shutil.copyfile("{case}", f"build/extracted/{{cell}}.spice")
    print(f"wrote build/extracted/{{cell}}.spice")
"""


def stub(tmp_path, case, fail=False):
    path = tmp_path / "signoff-stub"
    path.write_text(STUB_SIGNOFF.format(python=sys.executable, fail=fail, case=CASES / case))
    path.chmod(0o755)
    return str(path)


def project(tmp_path, text):
    """A project root whose kit configuration is TEXT"""
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "kit.toml").write_text(text)
    return root


KIT_CONFIG = f'kind = "cells"\nkit = "sky130"\n[library]\ncells = ["{INVERTER}"]\nparasitics = "rc"\n'


# The committed configuration
def test_configuration_lists_every_kit_cell_of_the_step_bench():
    listed = kit.listed(ROOT)
    print(f"signoff/kit.toml lists {', '.join(listed)}")
    assert {REFERENCE, *DRIVERS} <= set(listed)


def test_saff_energy_takes_no_kit_cell_from_signoff():
    config = tomllib.loads((ROOT / "signoff" / "lullclock.toml").read_text())
    bench = next(bench for bench in config["bench"] if bench["name"] == "saff_energy")
    print(f"saff_energy reads {bench['cell']}")
    assert "--extract-kit" in bench["command"]
    assert not [cell for cell in bench["cell"] if cell.startswith(f"{step.KIT}__")]


def test_every_listed_kit_cell_extracts_with_resistors(tmp_path):
    listed = kit.listed(ROOT)
    print(f"extracting {len(listed)} kit cells with rc")
    netlists = kit.extract(tmp_path, listed, project=ROOT)
    for cell, netlist in netlists.items():
        count = kit.resistors(netlist, cell)
        print(f"  {cell}: {count} resistors")
        assert count > 0


# Resistors
def test_resistors_counts_the_cell_alone():
    assert kit.resistors(CASES / "inv_resistance.spice", INVERTER) == 2
    assert kit.resistors(CASES / "inv_capacitance.spice", INVERTER) == 0


# Extraction with a stand-in signoff
def test_extract_copies_the_configuration_and_names_it(tmp_path):
    root = project(tmp_path, KIT_CONFIG)
    folder = tmp_path / "work"
    netlists = kit.extract(folder, [INVERTER], stub(tmp_path, "inv_resistance.spice"), root)
    print((folder / "arguments").read_text())
    assert (folder / "arguments").read_text() == f"extract signoff/kit.toml {INVERTER}"
    assert (folder / "signoff" / "kit.toml").read_text() == KIT_CONFIG
    assert netlists == {INVERTER: folder / "build" / "extracted" / f"{INVERTER}.spice"}


def test_extract_refuses_a_netlist_without_resistors(tmp_path):
    root = project(tmp_path, KIT_CONFIG)
    with pytest.raises(KitError, match="holds no resistor") as caught:
        kit.extract(tmp_path / "work", [INVERTER], stub(tmp_path, "inv_capacitance.spice"), root)
    print(caught.value)


def test_extract_refuses_a_garbled_netlist(tmp_path):
    root = project(tmp_path, KIT_CONFIG)
    with pytest.raises(KitError, match="has no .ends") as caught:
        kit.extract(tmp_path / "work", [INVERTER], stub(tmp_path, "inv_garbled.spice"), root)
    print(caught.value)


def test_extract_fails_where_signoff_fails(tmp_path):
    root = project(tmp_path, KIT_CONFIG)
    with pytest.raises(KitError, match="magic stopped") as caught:
        kit.extract(tmp_path / "work", [INVERTER], stub(tmp_path, "inv_resistance.spice", fail=True), root)
    print(caught.value)


def test_extract_fails_without_signoff(tmp_path):
    root = project(tmp_path, KIT_CONFIG)
    with pytest.raises(KitError, match="not run") as caught:
        kit.extract(tmp_path / "work", [INVERTER], str(tmp_path / "nosuchsignoff"), root)
    print(caught.value)


def test_extract_refuses_a_cell_the_configuration_does_not_list(tmp_path):
    root = project(tmp_path, KIT_CONFIG)
    with pytest.raises(KitError, match="sky130_fd_sc_hd__buf_1 not listed") as caught:
        kit.extract(tmp_path / "work", [INVERTER, "sky130_fd_sc_hd__buf_1"], stub(tmp_path, "inv_resistance.spice"),
                    root)
    print(caught.value)
    assert not (tmp_path / "work" / "arguments").exists()


@pytest.mark.parametrize("text, message", [
    (KIT_CONFIG.replace('parasitics = "rc"\n', ""), "parasitics"),
    (KIT_CONFIG.replace('"rc"', '"c"'), "parasitics"),
    (KIT_CONFIG.replace("[library]", "[library"), "not TOML"),
    ('kind = "cells"\nlibrary = "rc"\n', "parasitics"),
])
def test_listed_refuses_a_configuration_without_rc(tmp_path, text, message):
    with pytest.raises(KitError, match=message) as caught:
        kit.listed(project(tmp_path, text))
    print(caught.value)


def test_listed_refuses_a_missing_configuration(tmp_path):
    with pytest.raises(KitError, match="can't read") as caught:
        kit.listed(tmp_path)
    print(caught.value)


# The step bench's own extraction
def test_step_refuses_kit_cells_given_twice(tmp_path):
    """The kit's c netlist beside the rc extraction stops the bench before it measures"""
    words = [sys.executable, "-m", "lullclock.step", "lullclock__saff_1", REFERENCE,
             "--netlist", str(ROOT / "cells" / "lullclock__saff_1.spice"),
             "--netlist", step.pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             "--work", str(tmp_path / "step"), "--extract-kit", "--project", str(ROOT)]
    done = subprocess.run(words, capture_output=True, text=True, cwd=ROOT)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert "defined in another netlist too" in done.stderr
    assert (tmp_path / "step" / "kit" / "build" / "extracted" / f"{REFERENCE}.spice").is_file()
