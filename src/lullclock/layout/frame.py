"""Fixed geometry of a placed cell: diffusion, contacts, gate columns and the routing grid"""

import math
from dataclasses import dataclass

from .. import row
from . import place, tech
from .netlist import SUPPLY_NETS

LI_LEVELS = tech.LI_LEVELS

# Met1 levels keep m1.2 to the met1 rails, with an mcon's pad too
MET1_LEVELS = tuple(y for y in LI_LEVELS if y - tech.MET1_WIDTH // 2 - tech.MET1_SPACE >= row.RAIL_MET1 // 2
                    and y + tech.MET1_WIDTH // 2 + tech.MET1_SPACE <= row.HEIGHT - row.RAIL_MET1 // 2
                    and y - tech.CONTACT // 2 - tech.MET1_PAST_MCON - tech.MET1_SPACE >= row.RAIL_MET1 // 2
                    and y + tech.CONTACT // 2 + tech.MET1_PAST_MCON + tech.MET1_SPACE <= row.HEIGHT - row.RAIL_MET1 // 2)


class FrameError(ValueError):
    """A placement that the row template can't hold"""


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def distance(self, other):
        dx = max(other.x0 - self.x1, self.x0 - other.x1, 0)
        dy = max(other.y0 - self.y1, self.y0 - other.y1, 0)
        return math.hypot(dx, dy)

    def hull(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def box(x, y, width, height):
    return Rect(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


@dataclass
class Strip:
    """The licons and li1 of one contact column"""
    kind: str
    net: str
    x: int
    licons: list
    li: Rect


@dataclass
class Gate:
    """One finger's gate: its poly leaves the diffusion and ends on a routing level"""
    net: str
    x: int
    kind: str
    level: int
    stub: Rect                 # poly over the diffusion, its end cap and its way out to the level


@dataclass
class Frame:
    """A placed cell's fixed geometry and its routing columns"""
    slots: list
    xs: list
    width: int
    diffusion: list            # (kind, Rect)
    strips: list
    gates: list
    columns: list              # routing columns, nm
    column_keys: list          # what each column holds, the same in every frame of one placement


# A wider finger's diffusion stops this far from a narrower neighbour's gate (poly.4)
NARROW_GATE_CLEAR = tech.GATE_LENGTH // 2 + tech.POLY_TO_DIFF


def diffusion_rects(slots, xs, series):
    """Draw every finger's diffusion, trimmed where a wider finger meets a narrower one"""
    rects = []
    for kind in "np":
        placed = place.row_fingers(slots, kind)
        for k, (index, finger) in enumerate(placed):
            x = xs[index]
            low, high = finger.span()
            left = x - place.DIFF_END
            right = x + place.DIFF_END
            if k > 0:
                at, before = placed[k - 1]
                pitch, shared = place.junction(before, finger, series)
                if pitch != place.BREAK:
                    middle = (xs[at] + x) // 2 // 5 * 5
                    left = middle - tech.CONTACT // 2 - tech.DIFF_PAST_CONTACT if shared else middle
                    if finger.width > before.width:
                        left = max(xs[at] + NARROW_GATE_CLEAR, middle - tech.CONTACT // 2 - tech.DIFF_PAST_CONTACT)
            if k + 1 < len(placed):
                at, after = placed[k + 1]
                pitch, shared = place.junction(finger, after, series)
                if pitch != place.BREAK:
                    middle = (x + xs[at]) // 2 // 5 * 5
                    right = middle + tech.CONTACT // 2 + tech.DIFF_PAST_CONTACT if shared else middle
                    if finger.width > after.width:
                        right = min(xs[at] - NARROW_GATE_CLEAR, middle + tech.CONTACT // 2 + tech.DIFF_PAST_CONTACT)
            rects.append((kind, Rect(left, low, right, high)))
    return rects


def licon_rows(kind, net, low, high):
    """Place the licons of one contact column along the finger"""
    bottom = low + tech.DIFF_PAST_CONTACT_END
    top = high - tech.DIFF_PAST_CONTACT_END
    if kind == "n" and net not in SUPPLY_NETS:
        bottom = max(bottom, tech.N_SIGNAL_LICON_BOTTOM)
    if kind == "p" and net not in SUPPLY_NETS:
        top = min(top, tech.P_SIGNAL_LICON_TOP)
    span = top - bottom
    if span < tech.CONTACT:
        raise FrameError(f"{kind} diffusion of {net} from {low} to {high} nm has no room for a licon")
    count = (span - tech.CONTACT) // tech.CONTACT_PITCH + 1
    used = tech.CONTACT + tech.CONTACT_PITCH * (count - 1)
    start = bottom + (span - used) // 2 // 5 * 5
    return [start + tech.CONTACT // 2 + tech.CONTACT_PITCH * k for k in range(count)]


def make_strip(contact):
    rows = licon_rows(contact.kind, contact.net, contact.low, contact.high)
    half = tech.CONTACT // 2
    low = rows[0] - half - tech.LI_PAST_LICON
    high = rows[-1] + half + tech.LI_PAST_LICON
    if contact.net == "VGND":
        low = 0
    if contact.net == "VPWR":
        high = row.HEIGHT
    return Strip(contact.kind, contact.net, contact.x, rows, Rect(contact.x - half, low, contact.x + half, high))


def poly_clear(rect, diffusion):
    """Tell whether poly off the gates keeps poly.4 to every diffusion"""
    return all(rect.distance(other) >= tech.POLY_TO_DIFF for _, other in diffusion)


def poly_node(x, y):
    return box(x, y, tech.GATE_LENGTH, tech.GATE_LENGTH)


def make_gates(slots, xs, diffusion):
    """Give every finger's gate the nearest routing level outside the diffusion"""
    gates = []
    half = tech.GATE_LENGTH // 2
    for index, slot in enumerate(slots):
        x = xs[index]
        for kind in "np":
            finger = slot.finger(kind)
            if not finger:
                continue
            low, high = finger.span()
            levels = LI_LEVELS if kind == "n" else tuple(reversed(LI_LEVELS))
            inside = (lambda y: y > high) if kind == "n" else (lambda y: y < low)
            level = next((y for y in levels if inside(y) and poly_clear(poly_node(x, y), diffusion)), None)
            if level is None:
                raise FrameError(f"the {kind} gate of {finger.gate} at x {x} nm has no way out of the diffusion")
            if kind == "n":
                stub = Rect(x - half, low - tech.POLY_END_CAP, x + half, level + half)
            else:
                stub = Rect(x - half, level - half, x + half, high + tech.POLY_END_CAP)
            gates.append(Gate(finger.gate, x, kind, level, stub))
    return gates


# Gaps between terminal columns this wide get a routing column in their middle
MIDDLE_GAP = 2 * place.CONTACTED // 2


def with_middles(columns, keys):
    """Add a routing column in the middle of each wide gap, keyed by the column on its left"""
    result, result_keys = [columns[0]], [keys[0]]
    for x, key in zip(columns[1:], keys[1:]):
        if x - result[-1] >= MIDDLE_GAP:
            result.append((result[-1] + x) // 2 // 5 * 5)
            result_keys.append(("middle", result_keys[-1]))
        result.append(x)
        result_keys.append(key)
    return result, result_keys


def make_frame(slots, series, extra=None):
    xs, width = place.gate_positions(slots, series, extra)
    diffusion = diffusion_rects(slots, xs, series)
    strips = [make_strip(contact) for contact in place.contacts(slots, xs, series)]
    gates = make_gates(slots, xs, diffusion)

    # Key each column by the gate columns and strips on it
    held = {}
    for index, x in enumerate(xs):
        held.setdefault(x, []).append(("gate", index))
    for index, strip in enumerate(strips):
        held.setdefault(strip.x, []).append(("strip", index))
    columns = sorted(held)
    columns, keys = with_middles(columns, [("held", tuple(held[x])) for x in columns])
    return Frame(slots, xs, width, diffusion, strips, gates, columns, keys)

