"""Schematic reader for the layout generator"""

import math
from dataclasses import dataclass
from pathlib import Path

from .. import row
from ..spice import SpiceError, read_text, statements

KINDS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8_hvt": "p"}
SUPPLY_NETS = {"VPWR", "VGND"}
BULK = {"n": "VNB", "p": "VPB"}


class NetlistError(ValueError):
    """A schematic the generator can't draw"""


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: int  # finger width, nm
    fingers: int


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    transistors: tuple


def _value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{where}: can't read the value {text!r}") from None
    if not math.isfinite(value):
        raise NetlistError(f"{where}: the value {text!r} is not a finite number")
    return value


def parse_circuit(text, source="schematic"):
    """Read the one subcircuit of a generated schematic"""
    try:
        found = statements(text, source)
    except SpiceError as error:
        raise NetlistError(str(error)) from None

    name, ports, transistors, closed = None, None, [], False
    for statement in found:
        words, where = statement.words, statement.where
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{where}: a second .subckt; one cell per schematic")
            if len(words) < 3:
                raise NetlistError(f"{where}: .subckt without ports")
            name, ports = words[1], tuple(words[2:])
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(f"{where}: .ends before .subckt")
            closed = True
        elif keyword.startswith("x"):
            if name is None or closed:
                raise NetlistError(f"{where}: device outside the subcircuit")
            transistors.append(_transistor(list(words), where))
        else:
            raise NetlistError(f"{where}: unexpected statement {words[0]!r}")

    if name is None or not closed:
        raise NetlistError(f"{source}: no complete .subckt")
    if not transistors:
        raise NetlistError(f"{source}: {name} has no transistors")
    _check_nets(name, ports, transistors, source)
    return Circuit(name, ports, tuple(transistors))


def _transistor(words, where):
    if len(words) < 6:
        raise NetlistError(f"{where}: a transistor needs drain, gate, source, bulk and model")
    instance, drain, gate, source, bulk, model = words[:6]
    kind = KINDS.get(model)
    if kind is None:
        raise NetlistError(f"{where}: model {model} is not one the generator draws")
    if bulk != BULK[kind]:
        raise NetlistError(f"{where}: {instance} bulk is {bulk}, not {BULK[kind]}")
    params = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not value:
            raise NetlistError(f"{where}: can't read parameter {word!r}")
        params[key.lower()] = _value(value, where)
    if set(params) - {"w", "l", "m"} or not {"w", "l"} <= set(params):
        raise NetlistError(f"{where}: {instance} needs w and l, and may have m only")
    if round(params["l"] * 1000) != 150:
        raise NetlistError(f"{where}: {instance} length {params['l']} um; the generator draws 0.15 um")
    width = round(params["w"] * 1000)
    if abs(params["w"] * 1000 - width) > 1e-6 or width % row.FINGER_STEP:
        raise NetlistError(f"{where}: {instance} finger width {params['w']} um is not on the "
                           f"{row.FINGER_STEP / 1000} um step")
    fingers = params.get("m", 1)
    if fingers != int(fingers) or fingers < 1:
        raise NetlistError(f"{where}: {instance} m={fingers} is not a whole number")
    if not row.FINGER_MIN <= width <= row.FINGER_MAX[kind]:
        raise NetlistError(
            f"{where}: {instance} finger width {width / 1000} um is outside the row's "
            f"{row.FINGER_MIN / 1000} to {row.FINGER_MAX[kind] / 1000} um")
    return Transistor(instance[1:], kind, drain, gate, source, width, int(fingers))


def _check_nets(name, ports, transistors, source):
    used = set()
    for transistor in transistors:
        used |= {transistor.drain, transistor.gate, transistor.source}
    for port in ports:
        if port not in used and port not in ("VPB", "VNB"):
            raise NetlistError(f"{source}: port {port} of {name} reaches no transistor")
    for transistor in transistors:
        if transistor.gate in SUPPLY_NETS:
            raise NetlistError(f"{source}: {transistor.name} has its gate tied to {transistor.gate}")


def read_circuit(path):
    path = Path(path)
    try:
        text = read_text(path)
    except SpiceError as error:
        raise NetlistError(str(error)) from None
    return parse_circuit(text, str(path))
