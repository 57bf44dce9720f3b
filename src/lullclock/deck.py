"""Deck writer"""

import os
from pathlib import Path

from .ngspice import ToolError, begin, end

KIT = "sky130_fd_sc_hd"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
QUOTES = "\"'"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    for part in (MODELS, KIT_NETLIST):
        if not (Path(root) / part).is_file():
            raise ToolError(f"PDK_ROOT={root} has no {part}")
    return root


def kit_netlist(root):
    return f"{root}/{KIT_NETLIST}"


def models(root, process, temperature):
    """Lines that load the kit's models at a process corner and set the temperature

    Write out the corner's section of the combined library, its includes by full
    path, in place of a .lib line: ngspice took about 10 s to load `.lib` of that
    file and under 1 s for the same section's lines.
    """
    library = Path(root) / MODELS
    try:
        text = library.read_text()
    except OSError as error:
        raise ToolError(f"can't read {library}: {error.strerror}") from None
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".lib"] and words[1:] == [process]:
            inside = True
        elif words[:1] == [".endl"] and inside:
            return [f"* {MODELS} section {process}", *lines, f".temp {temperature:g}"]
        elif inside and words[:1] == [".include"] and len(words) == 2:
            lines.append(f".include {(library.parent / words[1].strip(QUOTES)).as_posix()}")
        elif inside and words[:1] in ([".lib"], [".include"]):
            raise ToolError(f"{library}: section {process} has a line the bench can't write out: {line.strip()}")
        elif inside and words and not words[0].startswith("*"):
            lines.append(line.strip())
    raise ToolError(f"{library} has no complete section {process}")


def number(value):
    """A value as ngspice reads it, to 0.1 fs on a 100 ns bench"""
    return f"{value:.9g}"


def instance(name, subcircuit, nodes):
    """Instance line of a subcircuit with its ports on the named nodes"""
    missing = [port for port in subcircuit.ports if port not in nodes]
    if missing:
        raise ValueError(f"{subcircuit.name} has ports {' '.join(missing)} that the bench does not drive")
    return f"x{name} " + " ".join(nodes[port] for port in subcircuit.ports) + f" {subcircuit.name}"


def pulse(low, high, delay, rise, fall, width, period):
    return " ".join(number(value) for value in (low, high, delay, rise, fall, width, period))


def open_block(name):
    """Control lines that open an analysis's block and print its final time"""
    return [f'echo "{begin(name)}"', f"let {name}_final_time = time[length(time) - 1]",
            f"print {name}_final_time"]


def close_block(name):
    return [f'echo "{end(name)}"']
