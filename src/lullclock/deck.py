"""Deck writer"""

import os
from pathlib import Path

from .ngspice import ToolError, begin, end

KIT = "sky130_fd_sc_hd"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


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
    """Lines that load the kit's models at a process corner and set the temperature"""
    return [f".lib {root}/{MODELS} {process}", f".temp {temperature:g}"]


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
