"""The layout generator of each cell, as the lclayout trial chose it"""

import tomllib
from pathlib import Path

PATH = Path("tech") / "generators.toml"
GENERATORS = ("gdstk", "lclayout")


class GeneratorError(ValueError):
    """A generator file that names no usable generator for a cell"""


def read(path=PATH):
    """Read the generator file; return {cell: generator}"""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise GeneratorError(f"{path}: no generator file; make lclayout-trial writes it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise GeneratorError(f"{path}: can't read: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise GeneratorError(f"{path}: not TOML: {error}") from None
    table = data.get("generators")
    if not isinstance(table, dict):
        raise GeneratorError(f"{path}: no [generators] table")
    for cell, generator in table.items():
        if generator not in GENERATORS:
            raise GeneratorError(f"{path}: {cell} names generator {generator!r}; "
                                 f"known are {', '.join(GENERATORS)}")
    return table


def generator_of(cell, path=PATH):
    """The generator named for CELL; a cell the file does not name is an error"""
    table = read(path)
    if cell not in table:
        raise GeneratorError(f"{path}: names no generator for {cell}; run make lclayout-trial")
    return table[cell]


def write(path, choices, run):
    """Write the generator file for CHOICES {cell: generator}, naming the RUN that chose them"""
    lines = ["# Layout generator of each cell, written by `make lclayout-trial` (lullclock.layout.trial).",
             f"# {run}",
             "# Generated: rerun the trial rather than editing this file.",
             "",
             "[generators]"]
    for cell in sorted(choices):
        if choices[cell] not in GENERATORS:
            raise GeneratorError(f"{cell}: unknown generator {choices[cell]!r}")
        lines.append(f'{cell} = "{choices[cell]}"')
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
