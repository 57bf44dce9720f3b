"""Two-row placement of transistor fingers"""

import math
import random
from dataclasses import dataclass, replace

from .. import row
from . import floor, tech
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
        return replace(self, left=self.right, right=self.left)

    def span(self):
        """Diffusion rows: n fingers stand on the row bottom, p fingers hang from its top"""
        if self.kind == "n":
            return row.NDIFF_BOTTOM, row.NDIFF_BOTTOM + self.width
        return row.PDIFF_TOP - self.width, row.PDIFF_TOP


@dataclass(frozen=True)
class Slot:
    """One gate column: an n finger, a p finger or both"""
    n: Finger = None
    p: Finger = None

    def finger(self, kind):
        return self.n if kind == "n" else self.p

    def with_finger(self, kind, finger):
        return replace(self, **{kind: finger})

    @property
    def split(self):
        """Tell whether the n and p gates are different nets, so that the poly is cut between them"""
        return bool(self.n and self.p and self.n.gate != self.p.gate)


def fingers_of(circuit):
    """Split every transistor into its fingers, drain on the left"""
    result = []
    for transistor in circuit.transistors:
        for index in range(transistor.fingers):
            result.append(Finger(transistor.name, index, transistor.kind, transistor.gate,
                                 transistor.drain, transistor.source, transistor.width))
    return result


# Gate pitches, nm, as the area floor counts them
CONTACTED = floor.GATE_PITCH
STEPPED = 480                 # poly.7 on the wider finger, poly.4 to the narrower one's end cap
UNCONTACTED = floor.GATE_PITCH_SHARED
DIFF_END = floor.DIFF_END
BREAK = floor.GATE_PITCH_BREAK
SIDE_TO_GATE = floor.SIDE_TO_GATE
SIDE_TO_PAD_GATE = tech.POLY_PAD_WIDTH // 2 + tech.POLY_SPACE // 2


def junction(left, right, series):
    """Least gate pitch between consecutive fingers of one row, and whether they share a contact"""
    if left.right != right.left:
        return BREAK, False
    if left.right in series and left.width == right.width:
        return UNCONTACTED, False
    return (CONTACTED if left.width == right.width else STEPPED), True


def gate_positions(slots, series, extra=None):
    """Place every gate column as far left as the row rules let it; return the columns and the cell width

    EXTRA maps a column's index to room in nm added before it, where routing needs it.
    """
    extra = extra or {}
    xs = []
    last = {"n": None, "p": None}
    for index, slot in enumerate(slots):
        x = xs[-1] + UNCONTACTED if xs else SIDE_TO_PAD_GATE
        for kind in "np":
            finger = slot.finger(kind)
            if not finger:
                continue
            if last[kind] is None:
                x = max(x, SIDE_TO_GATE)
            else:
                before, at = last[kind]
                x = max(x, xs[at] + junction(before, finger, series)[0])
            last[kind] = (finger, index)
        xs.append(x + extra.get(index, 0))
    right = xs[-1] + SIDE_TO_PAD_GATE + extra.get(len(xs), 0)
    for kind in "np":
        if last[kind]:
            right = max(right, xs[last[kind][1]] + SIDE_TO_GATE + extra.get(len(xs), 0))
    sites = -(-right // row.SITE)
    width = sites * row.SITE
    shift = (width - right) // 2 // 5 * 5
    return [x + shift for x in xs], width


@dataclass(frozen=True)
class Contact:
    """A diffusion contact column: its net, x and the diffusion rows its licons may use"""
    kind: str
    net: str
    x: int
    low: int
    high: int


def row_fingers(slots, kind):
    """Return (index, finger) of one row in slot order"""
    return [(index, slot.finger(kind)) for index, slot in enumerate(slots) if slot.finger(kind)]


def common_span(*fingers):
    """Return the diffusion rows that every given finger covers"""
    spans = [finger.span() for finger in fingers]
    return max(low for low, _ in spans), min(high for _, high in spans)


def contacts(slots, xs, series):
    """List every contact column of both rows"""
    found = []
    half = CONTACTED // 2
    for kind in "np":
        placed = row_fingers(slots, kind)
        if not placed:
            continue
        first_index, first = placed[0]
        found.append(Contact(kind, first.left, xs[first_index] - half, *first.span()))
        for (i, a), (j, b) in zip(placed, placed[1:]):
            pitch, shared = junction(a, b, series)
            if shared:
                found.append(Contact(kind, a.right, (xs[i] + xs[j]) // 2 // 5 * 5, *common_span(a, b)))
            elif pitch == BREAK:
                found.append(Contact(kind, a.right, xs[i] + half, *a.span()))
                found.append(Contact(kind, b.left, xs[j] - half, *b.span()))
        last_index, last = placed[-1]
        found.append(Contact(kind, last.right, xs[last_index] + half, *last.span()))
    return found


def terminals(slots, xs, series):
    """List (net, x) of every gate and signal contact"""
    found = [(finger.gate, xs[index]) for index, slot in enumerate(slots) for finger in (slot.n, slot.p) if finger]
    found += [(contact.net, contact.x) for contact in contacts(slots, xs, series)]
    return [(net, x) for net, x in found if net not in SUPPLY_NETS]


def split_fits(slot):
    """Tell whether a column's n and p gates of different nets leave the diffusion a poly space apart"""
    half = tech.GATE_LENGTH // 2
    n_out = min(y for y in tech.LI_LEVELS if y - half >= slot.n.span()[1] + tech.POLY_TO_DIFF)
    p_out = max(y for y in tech.LI_LEVELS if y + half <= slot.p.span()[0] - tech.POLY_TO_DIFF)
    return p_out - n_out >= SPLIT_LEVELS * tech.LEVEL_STEP


# Level steps between the n and p gate ends of a split column: 0.51 um, the first
# multiple of the level step past a poly node's width and poly.2 (0.36 um)
SPLIT_LEVELS = 3

# Cost of a placement: width first, then weighted wire span and crowding
WIRE_FLOOR = 0.3          # fJ/fF added to every net's weight, so that every net is kept short
CROWD_FREE = 7            # nets a column boundary carries before crowding is paid
CROWD_COST = 400
SITE_COST = 20000
SPLIT_COST = 150
NO_ROOM_COST = 1_000_000
CRAMPED_COST = 5000        # a p pair seated closer than its pitch, which widens the cell


def cost(slots, series, weights):
    xs, width = gate_positions(slots, series)
    found = terminals(slots, xs, series)
    spans = {}
    for net, x in found:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    wire = sum((weights.get(net, 0) + WIRE_FLOOR) * (high - low) for net, (low, high) in spans.items())
    crowd = 0
    for x in xs:
        crossing = sum(1 for low, high in spans.values() if low < x < high)
        crowd += max(0, crossing - CROWD_FREE)
    splits = sum(SPLIT_COST if split_fits(slot) else NO_ROOM_COST for slot in slots if slot.split)
    return SITE_COST * (width // row.SITE) + wire + CROWD_COST * crowd + splits


def anneal(state, change, measure, rng, steps, hot, cold):
    """Anneal STATE under CHANGE and MEASURE; return the best state found"""
    current = best = state
    current_cost = best_cost = measure(state)
    for step in range(steps):
        temperature = hot * (cold / hot) ** (step / steps)
        candidate = change(current, rng)
        candidate_cost = measure(candidate)
        delta = candidate_cost - current_cost
        if delta <= 0 or rng.random() < math.exp(-delta / temperature):
            current, current_cost = candidate, candidate_cost
            if current_cost < best_cost:
                best, best_cost = current, current_cost
    return best, best_cost


def reorder(sequence, rng):
    """Swap, move or flip fingers of one row, or reverse or move a run of them"""
    sequence = list(sequence)
    move = rng.randrange(5)
    i, j = sorted((rng.randrange(len(sequence)), rng.randrange(len(sequence))))
    if move == 0:
        sequence[i], sequence[j] = sequence[j], sequence[i]
    elif move == 1:
        sequence.insert(rng.randrange(len(sequence)), sequence.pop(i))
    elif move == 2:
        sequence[i] = sequence[i].flipped()
    elif move == 3:
        sequence[i:j + 1] = [finger.flipped() for finger in reversed(sequence[i:j + 1])]
    else:
        run = sequence[i:j + 1]
        del sequence[i:j + 1]
        at = rng.randrange(len(sequence) + 1)
        sequence[at:at] = run
    return sequence


def n_cost(sequence, series, weights):
    return cost([Slot(n=finger) for finger in sequence], series, weights)


def seats(n_sequence, series):
    """Return the x of every n gate and of the free seats that p-only columns may take"""
    xs, _ = gate_positions([Slot(n=finger) for finger in n_sequence], series)
    free = [xs[0] - CONTACTED, xs[-1] + CONTACTED]
    for x, y in zip(xs, xs[1:]):
        if y - x >= 2 * UNCONTACTED:
            free.append((x + y) // 2 // 5 * 5)
    return xs, sorted(free)


def fit_p(n_sequence, p_sequence, series):
    """Seat the p row in order on the n columns and free seats; return the slots"""
    xs, free = seats(n_sequence, series)
    seats_x = sorted([(x, index) for index, x in enumerate(xs)] + [(x, None) for x in free])
    count = len(seats_x)

    # Seat p fingers in order by dynamic programming over seats
    def seat_cost(finger, seat):
        _, index = seat
        if index is None:
            return SPLIT_COST
        n = n_sequence[index]
        if n.gate == finger.gate:
            return 0
        return SPLIT_COST if split_fits(Slot(n=n, p=finger)) else NO_ROOM_COST

    def gap_cost(a, b, x, y):
        pitch, _ = junction(a, b, series)
        return 0 if y - x >= pitch else CRAMPED_COST

    infinite = float("inf")
    table = [[infinite] * count for _ in p_sequence]
    back = [[None] * count for _ in p_sequence]
    for s in range(count):
        table[0][s] = seat_cost(p_sequence[0], seats_x[s])
    for k in range(1, len(p_sequence)):
        for s in range(count):
            here = seat_cost(p_sequence[k], seats_x[s])
            for t in range(s):
                total = table[k - 1][t] + here + gap_cost(p_sequence[k - 1], p_sequence[k], seats_x[t][0], seats_x[s][0])
                if total < table[k][s]:
                    table[k][s] = total
                    back[k][s] = t
    last = min(range(count), key=lambda s: table[-1][s])
    chosen = [last]
    for k in range(len(p_sequence) - 1, 0, -1):
        chosen.append(back[k][chosen[-1]])
    chosen.reverse()

    # Build the columns, n gates and free seats alike
    by_seat = dict(zip(chosen, p_sequence))
    slots = []
    for s, (x, index) in enumerate(seats_x):
        n = n_sequence[index] if index is not None else None
        p = by_seat.get(s)
        if n or p:
            slots.append(Slot(n=n, p=p))
    return slots


def place(circuit, series, weights, seed=1, steps=(6000, 6000)):
    """Order the n row by annealing, then seat the p row on it; deterministic for a seed"""
    rng = random.Random(seed)
    fingers = fingers_of(circuit)
    n_start = [finger for finger in fingers if finger.kind == "n"]
    p_start = [finger for finger in fingers if finger.kind == "p"]
    n_best, _ = anneal(n_start, reorder, lambda sequence: n_cost(sequence, series, weights),
                       rng, steps[0], 3000.0, 5.0)

    def p_measure(sequence):
        return cost(fit_p(n_best, sequence, series), series, weights)

    p_best, _ = anneal(p_start, reorder, p_measure, rng, steps[1], 3000.0, 5.0)
    return fit_p(n_best, p_best, series)


def describe(slots, xs):
    """Return one line per gate column for the build report"""
    lines = []
    for index, slot in enumerate(slots):
        parts = []
        for kind in "np":
            finger = slot.finger(kind)
            if finger:
                parts.append(f"{kind}:{finger.device}.{finger.index} {finger.left}|{finger.gate}|{finger.right}")
        lines.append(f"column {index:2d} x {xs[index] / 1000:.3f}  " + "  ".join(parts))
    return lines
