"""Slot placement of transistor fingers"""

import math
import random
from dataclasses import dataclass

from .netlist import SUPPLY_NETS


@dataclass(frozen=True)
class Finger:
    device: str
    index: int
    kind: str
    gate: str
    left: str
    right: str
    width: int

    def flipped(self):
        return Finger(self.device, self.index, self.kind, self.gate, self.right, self.left, self.width)


@dataclass(frozen=True)
class Slot:
    n: Finger = None
    p: Finger = None

    def finger(self, kind):
        return self.n if kind == "n" else self.p

    @property
    def gate(self):
        finger = self.n or self.p
        return finger.gate if finger else None


def fingers_of(circuit):
    """Split every transistor into its fingers, drain on the left"""
    result = []
    for transistor in circuit.transistors:
        for index in range(transistor.fingers):
            result.append(Finger(transistor.name, index, transistor.kind, transistor.gate,
                                 transistor.drain, transistor.source, transistor.width))
    return result


def needs_break(left, right):
    """Tell whether two neighbouring slots need an empty slot between them"""
    for kind in "np":
        a, b = left.finger(kind), right.finger(kind)
        if a and b and a.right != b.left:
            return True
    return False


def expand(units):
    """Insert the empty slots that diffusion breaks need"""
    slots = []
    for unit in units:
        if slots and needs_break(slots[-1], unit):
            slots.append(Slot())
        slots.append(unit)
    return slots


def pins(slots):
    """List each signal net's pin columns: gates at odd, contacts at even columns"""
    columns = {}

    def add(net, column):
        if net not in SUPPLY_NETS:
            columns.setdefault(net, set()).add(column)

    for index, slot in enumerate(slots):
        if slot.gate:
            add(slot.gate, 2 * index + 1)
        for kind in "np":
            finger = slot.finger(kind)
            if finger:
                add(finger.left, 2 * index)
                add(finger.right, 2 * index + 2)
    return columns


# Nets a column boundary carries before the annealer pays for crowding
CROWD_FREE = 5
CROWD_WEIGHT = 60
SLOT_WEIGHT = 100


def cost(slots):
    """Weigh width, wire length and crowding at every column boundary"""
    columns = pins(slots)
    wire = 0
    crossing = [0] * (2 * len(slots) + 1)
    for net, used in columns.items():
        if len(used) < 2:
            continue
        low, high = min(used), max(used)
        wire += high - low
        for column in range(low, high):
            crossing[column] += 1
    crowd = sum(max(0, count - CROWD_FREE) for count in crossing)
    return SLOT_WEIGHT * len(slots) + wire + CROWD_WEIGHT * crowd


def initial_units(fingers):
    """Pair n and p fingers that share a gate net, in schematic order"""
    waiting = {}
    units = []
    for finger in fingers:
        other = "p" if finger.kind == "n" else "n"
        queue = waiting.get((other, finger.gate))
        if queue:
            partner = queue.pop(0)
            index = units.index(partner)
            units[index] = Slot(n=finger, p=partner.p) if finger.kind == "n" else Slot(n=partner.n, p=finger)
        else:
            unit = Slot(n=finger) if finger.kind == "n" else Slot(p=finger)
            units.append(unit)
            waiting.setdefault((finger.kind, finger.gate), []).append(unit)
    return units


def _neighbour(units, rng):
    """Return a changed copy of the unit sequence"""
    units = list(units)
    move = rng.randrange(5)
    i = rng.randrange(len(units))
    if move == 0:
        j = rng.randrange(len(units))
        units[i], units[j] = units[j], units[i]
    elif move == 1:
        unit = units.pop(i)
        units.insert(rng.randrange(len(units) + 1), unit)
    elif move == 2:
        unit = units[i]
        kind = rng.choice([k for k in "np" if unit.finger(k)])
        finger = unit.finger(kind).flipped()
        units[i] = Slot(n=finger, p=unit.p) if kind == "n" else Slot(n=unit.n, p=finger)
    elif move == 3:
        unit = units[i]
        if unit.n and unit.p:
            units[i] = Slot(n=unit.n)
            units.insert(i + 1, Slot(p=unit.p))
    else:
        unit = units[i]
        if not (unit.n and unit.p):
            kind = "p" if unit.n else "n"
            partners = [j for j, other in enumerate(units)
                        if j != i and other.gate == unit.gate and other.finger(kind)
                        and not other.finger("n" if kind == "p" else "p")]
            if partners:
                j = rng.choice(partners)
                merged = Slot(n=unit.n or units[j].n, p=unit.p or units[j].p)
                units[i] = merged
                del units[j]
    return units


def place(circuit, seed=1, steps=40000):
    """Order fingers into slots by annealing; deterministic for a seed"""
    rng = random.Random(seed)
    units = initial_units(fingers_of(circuit))
    current = best = units
    current_cost = best_cost = cost(expand(units))
    hot, cold = 60.0, 0.5
    for step in range(steps):
        temperature = hot * (cold / hot) ** (step / steps)
        candidate = _neighbour(current, rng)
        candidate_cost = cost(expand(candidate))
        delta = candidate_cost - current_cost
        if delta <= 0 or rng.random() < math.exp(-delta / temperature):
            current, current_cost = candidate, candidate_cost
            if current_cost < best_cost:
                best, best_cost = current, current_cost
    return expand(best)


def describe(slots):
    """Return one line per slot for the build report"""
    lines = []
    for index, slot in enumerate(slots):
        parts = []
        for kind in "np":
            finger = slot.finger(kind)
            if finger:
                parts.append(f"{kind}:{finger.device}.{finger.index} {finger.left}|{finger.gate}|{finger.right}")
        lines.append(f"slot {index:2d}  " + ("  ".join(parts) if parts else "(break)"))
    return lines
