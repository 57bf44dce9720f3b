"""Cell drawing with gdstk"""

import math

import gdstk

from .. import row
from . import tech
from .netlist import SUPPLY_NETS
from .route import M1, M2


class DrawError(ValueError):
    """A placement that the row can't hold"""


# Manufacturing grid, nm
GRID = 5


def snap(value):
    """Round nm to the manufacturing grid"""
    # Round halves up in both signs, not to even as round() does, so that
    # snap(x - 2.5) is always x rounded down to the grid
    return math.floor(value / GRID + 0.5) * GRID


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + size - half, y + size - half)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))


class Frame:
    """Column and track positions of one cell"""

    def __init__(self, slots):
        self.slots = slots
        span = 2 * tech.EDGE + 2 * tech.COLUMN * len(slots)
        sites = -(-span // row.SITE)
        self.width = sites * row.SITE
        self.x0 = tech.EDGE + snap((self.width - span) / 2 - 2.5)

    def x(self, column):
        return self.x0 + tech.COLUMN * column


def finger_range(finger):
    if finger.kind == "n":
        return row.NDIFF_TOP - finger.width, row.NDIFF_TOP
    return row.PDIFF_BOTTOM, row.PDIFF_BOTTOM + finger.width


def contact_regions(slots, kind):
    """Describe each contact column of a row: net, licon x offset and diffusion span"""
    regions = {}
    for column in range(0, 2 * len(slots) + 1, 2):
        index = column // 2
        left = slots[index - 1].finger(kind) if index > 0 else None
        right = slots[index].finger(kind) if index < len(slots) else None
        if left and right:
            low_l, high_l = finger_range(left)
            low_r, high_r = finger_range(right)
            regions[column] = (left.right, 0, max(low_l, low_r), min(high_l, high_r))
        elif right:
            regions[column] = (right.left, tech.END_CONTACT_SHIFT, *finger_range(right))
        elif left:
            regions[column] = (left.right, -tech.END_CONTACT_SHIFT, *finger_range(left))
    return regions


def licon_rows(kind, net, low, high):
    """Place the licons of one contact column along the finger"""
    bottom = low + tech.DIFF_PAST_CONTACT_END
    top = high - tech.DIFF_PAST_CONTACT_END
    if kind == "n" and net not in SUPPLY_NETS:
        bottom = max(bottom, tech.N_SIGNAL_LICON_BOTTOM)
    if kind == "p":
        bottom = max(bottom, tech.P_LICON_BOTTOM)
        if net not in SUPPLY_NETS:
            top = min(top, tech.P_SIGNAL_LICON_TOP)
    span = top - bottom
    if span < tech.CONTACT:
        raise DrawError(f"{kind} diffusion of {net} from {low} to {high} nm has no room for a licon")
    count = (span - tech.CONTACT) // tech.CONTACT_PITCH + 1
    used = tech.CONTACT + tech.CONTACT_PITCH * (count - 1)
    start = bottom + snap((span - used) / 2 - 2.5)
    return [start + tech.CONTACT // 2 + tech.CONTACT_PITCH * k for k in range(count)]


def draw(name, slots, routes, pins, ports):
    """Draw a placed and routed cell; return the gdstk cell and its width"""
    frame = Frame(slots)
    canvas = Canvas(name)
    width = frame.width
    half = tech.CONTACT // 2

    # draw the frame
    canvas.box(tech.BOUNDARY, 0, 0, width, row.HEIGHT)
    canvas.box(tech.AREAID_SC, 0, 0, width, row.HEIGHT)
    canvas.box(tech.NWELL, -row.NWELL_PAST_SIDE, row.NWELL_Y[0], width + row.NWELL_PAST_SIDE, row.NWELL_Y[1])
    canvas.box(tech.NSDM, 0, row.NSDM_Y[0], width, row.NSDM_Y[1])
    canvas.box(tech.PSDM, 0, row.PSDM_Y[0], width, row.PSDM_Y[1])
    canvas.box(tech.HVTP, 0, row.HVTP_Y[0], width, row.HVTP_Y[1])

    # draw the rails
    for y in (0, row.HEIGHT):
        canvas.box(tech.LI, 0, y - row.RAIL_LI // 2, width, y + row.RAIL_LI // 2)
        canvas.box(tech.MET1, 0, y - row.RAIL_MET1 // 2, width, y + row.RAIL_MET1 // 2)
        for x in range(tech.RAIL_MCON_OFFSET, width, tech.RAIL_MCON_PITCH):
            canvas.square(tech.MCON, x, y, tech.CONTACT)

    # draw the fingers
    for index, slot in enumerate(slots):
        gate_x = frame.x(2 * index + 1)
        for kind in "np":
            finger = slot.finger(kind)
            if finger:
                low, high = finger_range(finger)
                canvas.box(tech.DIFF, gate_x - tech.DIFF_PAST_GATE_CORE, low,
                           gate_x + tech.DIFF_PAST_GATE_CORE, high)

    # draw the gates
    pad_low = tech.GATE_CONTACT_Y - tech.POLY_PAD_HEIGHT // 2
    pad_high = tech.GATE_CONTACT_Y + tech.POLY_PAD_HEIGHT // 2
    gates = []
    for index, slot in enumerate(slots):
        if not slot.gate:
            continue
        gate_x = frame.x(2 * index + 1)
        gates.append(gate_x)
        low = finger_range(slot.n)[0] - tech.POLY_END_CAP if slot.n else pad_low
        high = finger_range(slot.p)[1] + tech.POLY_END_CAP if slot.p else pad_high
        canvas.box(tech.POLY, gate_x - tech.GATE_LENGTH // 2, low, gate_x + tech.GATE_LENGTH // 2, high)
        canvas.box(tech.POLY, gate_x - tech.POLY_PAD_WIDTH // 2, pad_low, gate_x + tech.POLY_PAD_WIDTH // 2, pad_high)
        canvas.square(tech.LICON, gate_x, tech.GATE_CONTACT_Y, tech.CONTACT)
        canvas.box(tech.LI, gate_x - half, pad_low, gate_x + half, pad_high)
    if gates:
        reach = half + tech.NPC_PAST_LICON
        canvas.box(tech.NPC, gates[0] - reach, tech.GATE_CONTACT_Y - reach,
                   gates[-1] + reach, tech.GATE_CONTACT_Y + reach)

    # collect the contacts each route takes
    taken = {}
    for route in routes.values():
        for layer, column, track in route.contacts:
            taken.setdefault(column, []).append(tech.TRACKS[track])

    # draw the diffusion contacts
    routed_nets = {net for net, net_pins in pins.items() if len(net_pins) > 1} | set(ports)
    for kind in "np":
        for column, (net, shift, low, high) in contact_regions(slots, kind).items():
            x = frame.x(column)
            licon_x = x + shift
            canvas.box(tech.DIFF, licon_x - half - tech.DIFF_PAST_CONTACT, low,
                       licon_x + half + tech.DIFF_PAST_CONTACT, high)
            if net not in SUPPLY_NETS and net not in routed_nets:
                continue
            rows = licon_rows(kind, net, low, high)
            for y in rows:
                canvas.square(tech.LICON, licon_x, y, tech.CONTACT)
            strip_low = rows[0] - half - tech.LI_PAST_LICON
            strip_high = rows[-1] + half + tech.LI_PAST_LICON
            tracks = [y for y in taken.get(column, []) if (y < tech.GATE_CONTACT_Y) == (kind == "n")]
            for y in tracks:
                strip_low = min(strip_low, y - half)
                strip_high = max(strip_high, y + half)
            if net == "VGND":
                strip_low = 0
            if net == "VPWR":
                strip_high = row.HEIGHT
            canvas.box(tech.LI, min(x, licon_x) - half, strip_low, max(x, licon_x) + half, strip_high)

    # draw the routes
    for route in routes.values():
        for (layer, column, track), (_, column_2, track_2) in route.edges:
            x0, x1 = sorted((frame.x(column), frame.x(column_2)))
            y0, y1 = sorted((tech.TRACKS[track], tech.TRACKS[track_2]))
            canvas.box(tech.MET1 if layer == M1 else tech.MET2,
                       x0 - tech.PAD_X, y0 - tech.PAD_Y, x1 + tech.PAD_X, y1 + tech.PAD_Y)
        for layer, column, track in route.nodes():
            x, y = frame.x(column), tech.TRACKS[track]
            canvas.box(tech.MET1 if layer == M1 else tech.MET2,
                       x - tech.PAD_X, y - tech.PAD_Y, x + tech.PAD_X, y + tech.PAD_Y)
        for column, track in route.vias:
            canvas.square(tech.VIA, frame.x(column), tech.TRACKS[track], tech.VIA_SIZE)
        for layer, column, track in route.contacts:
            canvas.square(tech.MCON, frame.x(column), tech.TRACKS[track], tech.CONTACT)

    # label the ports
    for port in ports:
        if port in ("VPWR", "VGND", "VPB", "VNB"):
            continue
        pin = pins[port][0]
        x = frame.x(pin.column)
        if pin.kind == "gate":
            y = tech.GATE_CONTACT_Y
        else:
            region = contact_regions(slots, pin.kind)[pin.column]
            y = licon_rows(pin.kind, port, region[2], region[3])[0]
            x += region[1]
        canvas.label(tech.LI_LABEL, port, x, y)
    canvas.label(tech.MET1_LABEL, "VGND", tech.RAIL_MCON_OFFSET, 0)
    canvas.label(tech.MET1_LABEL, "VPWR", tech.RAIL_MCON_OFFSET, row.HEIGHT)
    canvas.label(tech.NWELL_LABEL, "VPB", tech.RAIL_MCON_OFFSET, row.HEIGHT)
    canvas.label(tech.PWELL_LABEL, "VNB", tech.RAIL_MCON_OFFSET, 0)
    return canvas.cell, width
