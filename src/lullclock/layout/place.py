"""Two-row placement of transistor fingers"""

import math
import random
from bisect import bisect_left, bisect_right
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
    model = _Model(_distinct(finger for slot in slots for finger in (slot.n, slot.p) if finger), series, weights)
    return model.cost(model.columns(slots))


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


def reorder(sequence, rng, flip=Finger.flipped):
    """Swap, move or flip fingers of one row, or reverse or move a run of them

    FLIP turns one element round; the placer's own sequences are finger codes,
    which FLIP_CODE turns, and draw the same moves from RNG as fingers do.
    """
    sequence = list(sequence)
    move = rng.randrange(5)
    i, j = sorted((rng.randrange(len(sequence)), rng.randrange(len(sequence))))
    if move == 0:
        sequence[i], sequence[j] = sequence[j], sequence[i]
    elif move == 1:
        sequence.insert(rng.randrange(len(sequence)), sequence.pop(i))
    elif move == 2:
        sequence[i] = flip(sequence[i])
    elif move == 3:
        sequence[i:j + 1] = [flip(finger) for finger in reversed(sequence[i:j + 1])]
    else:
        run = sequence[i:j + 1]
        del sequence[i:j + 1]
        at = rng.randrange(len(sequence) + 1)
        sequence[at:at] = run
    return sequence


def flip_code(code):
    """Turn a finger code of _Model round"""
    return code ^ 1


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
    """Seat the p row in order on the n columns and free seats; return the slots

    The p fingers take seats in x order by dynamic programming: each seat costs
    nothing under an n gate of the same net, SPLIT_COST on a free seat or under a
    gate it can be split from, and NO_ROOM_COST otherwise; a p pair seated closer
    than its pitch adds CRAMPED_COST. On a tie the last finger takes the leftmost
    seat, and each finger before it the leftmost seat of least cost.
    """
    model = _Model(list(n_sequence) + list(p_sequence), series)
    seating = model.seating(list(range(0, 2 * len(n_sequence), 2)))
    return model.slots(seating.fit(list(range(2 * len(n_sequence), 2 * model.count, 2))))


def place(circuit, series, weights, seed=1, steps=(6000, 6000)):
    """Order the n row by annealing, then seat the p row on it; deterministic for a seed"""
    rng = random.Random(seed)
    fingers = fingers_of(circuit)
    model = _Model(fingers, series, weights)
    n_start = [2 * index for index, finger in enumerate(fingers) if finger.kind == "n"]
    p_start = [2 * index for index, finger in enumerate(fingers) if finger.kind == "p"]

    def change(sequence, rng):
        return reorder(sequence, rng, flip_code)

    n_best, _ = anneal(n_start, change, remembered(model.n_cost), rng, steps[0], 3000.0, 5.0)
    seating = model.seating(n_best)
    p_best, _ = anneal(p_start, change, remembered(lambda sequence: model.cost(seating.fit(sequence))),
                       rng, steps[1], 3000.0, 5.0)
    return model.slots(seating.fit(p_best))


def remembered(measure):
    """Keep what MEASURE gives for each sequence, as the annealer proposes many of them again"""
    known = {}

    def measure_once(sequence):
        key = tuple(sequence)
        value = known.get(key)
        if value is None:
            value = known[key] = measure(sequence)
        return value
    return measure_once


def _distinct(fingers):
    return list(dict.fromkeys(fingers))


class _Model:
    """The fingers of one placement as small integers, for the annealer's inner loops

    Code 2 i is the i-th finger as given and code 2 i + 1 the same finger flipped,
    so that FLIP_CODE turns a code round. A column is a pair of n and p codes, -1
    where the column has no finger of that kind. Nets are numbered too; the
    terminal tables give -1 for a supply net, which terminals leave out.
    """

    def __init__(self, fingers, series, weights=None):
        weights = weights or {}
        self.series = series
        self.count = len(fingers)
        self.fingers = [twin for finger in fingers for twin in (finger, finger.flipped())]
        names = {}
        for finger in self.fingers:
            for name in (finger.gate, finger.left, finger.right):
                names.setdefault(name, len(names))
        signal = [-1 if name in SUPPLY_NETS else number for name, number in names.items()]
        self.gate = [names[finger.gate] for finger in self.fingers]
        self.gate_signal = [signal[names[finger.gate]] for finger in self.fingers]
        self.left_signal = [signal[names[finger.left]] for finger in self.fingers]
        self.right_signal = [signal[names[finger.right]] for finger in self.fingers]
        self.nets = len(names)
        self.coefficient = [weights.get(name, 0) + WIRE_FLOOR for name in names]
        joints = [[junction(a, b, series) for b in self.fingers] for a in self.fingers]
        self.pitch = [[pitch for pitch, _ in after] for after in joints]
        self.shared = [[shared for _, shared in after] for after in joints]
        self.split = [[None] * len(self.fingers) for _ in self.fingers]

    def code(self):
        """Map every finger, either way round, to a code"""
        return {finger: code for code, finger in enumerate(self.fingers)}

    def columns(self, slots):
        code = self.code()
        return [(code[slot.n] if slot.n else -1, code[slot.p] if slot.p else -1) for slot in slots]

    def slots(self, columns):
        fingers = self.fingers
        return [Slot(n=fingers[n] if n >= 0 else None, p=fingers[p] if p >= 0 else None) for n, p in columns]

    def split_cost(self, n, p):
        """Cost of an n and a p finger in one column; split fingers of one gate cost nothing"""
        value = self.split[n][p]
        if value is None:
            if self.gate[n] == self.gate[p]:
                value = 0
            else:
                value = SPLIT_COST if split_fits(Slot(n=self.fingers[n], p=self.fingers[p])) else NO_ROOM_COST
            self.split[n][p] = value
        return value

    def seating(self, n_codes):
        return _Seating(self, n_codes)

    def n_cost(self, n_codes):
        return self.cost([(n, -1) for n in n_codes])

    def cost(self, columns):
        """cost() of a list of columns, term for term and in the same order of float sums"""
        pitch, shared, split = self.pitch, self.shared, self.split
        gate, gate_signal = self.gate, self.gate_signal
        inf = math.inf
        low = [inf] * self.nets
        high = [-inf] * self.nets
        order = []
        xs = []
        n_at, n_codes, p_at, p_codes = [], [], [], []    # column indices and codes of either row
        last_n = last_p = -1
        last_n_x = last_p_x = 0
        splits = 0
        x = SIDE_TO_PAD_GATE - UNCONTACTED
        for index, (n, p) in enumerate(columns):
            x += UNCONTACTED
            if n >= 0:
                if last_n < 0:
                    if x < SIDE_TO_GATE:
                        x = SIDE_TO_GATE
                else:
                    least = last_n_x + pitch[last_n][n]
                    if x < least:
                        x = least
            if p >= 0:
                if last_p < 0:
                    if x < SIDE_TO_GATE:
                        x = SIDE_TO_GATE
                else:
                    least = last_p_x + pitch[last_p][p]
                    if x < least:
                        x = least
            xs.append(x)
            for code in (n, p):
                if code < 0:
                    continue
                net = gate_signal[code]
                if net >= 0:
                    if low[net] == inf:
                        order.append(net)
                        low[net] = high[net] = x
                    elif x < low[net]:
                        low[net] = x
                    elif x > high[net]:
                        high[net] = x
            if n >= 0:
                last_n, last_n_x = n, x
                n_at.append(index)
                n_codes.append(n)
                if p >= 0 and gate[n] != gate[p]:
                    value = split[n][p]
                    splits += value if value is not None else self.split_cost(n, p)
            if p >= 0:
                last_p, last_p_x = p, x
                p_at.append(index)
                p_codes.append(p)
        right = x + SIDE_TO_PAD_GATE
        if last_n >= 0 and last_n_x + SIDE_TO_GATE > right:
            right = last_n_x + SIDE_TO_GATE
        if last_p >= 0 and last_p_x + SIDE_TO_GATE > right:
            right = last_p_x + SIDE_TO_GATE
        sites = -(-right // row.SITE)

        # Contact columns, the n row's then the p row's, as contacts() lists them
        left_signal, right_signal = self.left_signal, self.right_signal
        half = CONTACTED // 2
        found = []
        for at, codes in ((n_at, n_codes), (p_at, p_codes)):
            if not at:
                continue
            i, a = at[0], codes[0]
            found.append((left_signal[a], xs[i] - half))
            for j, b in zip(at[1:], codes[1:]):
                if shared[a][b]:
                    found.append((right_signal[a], (xs[i] + xs[j]) // 2 // 5 * 5))
                elif pitch[a][b] == BREAK:
                    found.append((right_signal[a], xs[i] + half))
                    found.append((left_signal[b], xs[j] - half))
                i, a = j, b
            found.append((right_signal[a], xs[i] + half))
        for net, x in found:
            if net < 0:
                continue
            if low[net] == inf:
                order.append(net)
                low[net] = high[net] = x
            elif x < low[net]:
                low[net] = x
            elif x > high[net]:
                high[net] = x

        # Wire in the order nets first appear; a net crosses a column strictly inside its span
        coefficient = self.coefficient
        terms = []
        lows = []
        highs = []
        for net in order:
            a, b = low[net], high[net]
            terms.append(coefficient[net] * (b - a))
            if a < b:
                lows.append(a)
                highs.append(b)
        wire = sum(terms)
        lows.sort()
        highs.sort()
        crowd = 0
        for x in xs:
            crossing = bisect_left(lows, x) - bisect_right(highs, x)
            if crossing > CROWD_FREE:
                crowd += crossing - CROWD_FREE
        return SITE_COST * sites + wire + CROWD_COST * crowd + splits


class _Seating:
    """The seats of one n row, for fitting p rows on it as fit_p() does"""

    def __init__(self, model, n_codes):
        self.model = model
        xs, free = seats([model.fingers[code] for code in n_codes], model.series)
        seats_x = sorted([(x, index) for index, x in enumerate(xs)] + [(x, None) for x in free])
        self.x = [x for x, _ in seats_x]
        self.n = [n_codes[index] if index is not None else -1 for _, index in seats_x]

        # Seats closer to seat s than a pitch are those from far[pitch][s] on
        self.far = {}
        for pitch in {pitch for pitch_row in model.pitch for pitch in pitch_row}:
            self.far[pitch] = [bisect_right(self.x, x - pitch) for x in self.x]
        self.seat_costs = [None] * len(model.fingers)
        self.tops = {}

    def seat_cost_row(self, p):
        """Cost of the p finger of code P on every seat"""
        costs = self.seat_costs[p]
        if costs is None:
            model = self.model
            costs = self.seat_costs[p] = [SPLIT_COST if n < 0 else model.split_cost(n, p) for n in self.n]
        return costs

    def closer(self, pitch, k, spare):
        """For finger k on seat k + j, the first j' whose seat k - 1 + j' is closer than PITCH, for every j"""
        key = pitch, k, spare
        tops = self.tops.get(key)
        if tops is None:
            far = self.far[pitch]
            tops = self.tops[key] = [max(0, far[k + j] - k + 1) for j in range(spare + 1)]
        return tops

    def fit(self, p_codes):
        """Seat the p row in order; return the columns

        Finger k takes a seat k + j with 0 <= j <= spare, the number of seats left
        over, so that every finger after it has a seat. Its best predecessor is the
        cheapest of the seats at least a pitch to the left, kept as a running
        minimum, or, CRAMPED_COST dearer, of the few closer seats. The forward pass
        keeps costs only; the way back looks for the first predecessor of least
        cost, as a scan over every predecessor in x order does.
        """
        count = len(self.x)
        spare = count - len(p_codes)
        if spare < 0:
            raise ValueError(f"{len(p_codes)} p fingers for {count} seats")
        pitch_of = self.model.pitch
        seat_cost_row = self.seat_cost_row
        closer = self.closer
        inf = math.inf

        # Row k holds the least cost of seating fingers 0 to k with finger k on seat k + j
        previous = seat_cost_row(p_codes[0])[:spare + 1]
        rows = [previous]
        for k in range(1, len(p_codes)):
            table = []
            best_far = inf
            taken = 0               # previous[:taken] are in best_far
            j = 0
            for top, here in zip(closer(pitch_of[p_codes[k - 1]][p_codes[k]], k, spare),
                                 seat_cost_row(p_codes[k])[k:k + spare + 1]):
                while taken < top:
                    if previous[taken] < best_far:
                        best_far = previous[taken]
                    taken += 1
                best = best_far
                while top <= j:
                    total = previous[top] + CRAMPED_COST
                    if total < best:
                        best = total
                    top += 1
                table.append(best + here)
                j += 1
            rows.append(table)
            previous = table

        j = min(range(spare + 1), key=previous.__getitem__)
        seat_p = [-1] * count
        for k in range(len(p_codes) - 1, -1, -1):
            seat_p[k + j] = p_codes[k]
            if k:
                prior = rows[k - 1]
                top = closer(pitch_of[p_codes[k - 1]][p_codes[k]], k, spare)[j]
                best, back = inf, 0
                for t in range(j + 1):
                    total = prior[t] if t < top else prior[t] + CRAMPED_COST
                    if total < best:
                        best, back = total, t
                j = back
        return [(n, p) for n, p in zip(self.n, seat_p) if n >= 0 or p >= 0]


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
