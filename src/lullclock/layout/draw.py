"""Cell drawing with gdstk"""

import datetime
from collections import defaultdict

import gdstk
import klayout.db as db

from .. import row
from . import tech
from .frame import Rect, box
from .route import LI, MET1, POLY


class DrawError(ValueError):
    """A routed cell whose shapes can't be drawn clean"""


# Rounds of gap filling before a net's shapes are refused
FILL_ROUNDS = 12

# Manufacturing grid, nm
GRID = 5

# Stamp every GDS with one fixed date, so that a rebuilt GDS is byte-identical
# and the committed LEF and the rebuilt-view check stay stable
GDS_TIMESTAMP = datetime.datetime(2000, 1, 1)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, rect):
        if rect.x1 <= rect.x0 or rect.y1 <= rect.y0:
            raise DrawError(f"empty box on {layer}: {rect}")
        self.cell.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def region(self, layer, region):
        for polygon in region.each():
            points = [(point.x / 1000, point.y / 1000) for point in polygon.each_point_hull()]
            self.cell.add(gdstk.Polygon(points, layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=layer[1]))


def facing_fills(rects, space):
    """Fill the gap between each two rectangles that face each other closer than SPACE"""
    fills = []
    for i, a in enumerate(rects):
        for b in rects[i + 1:]:
            if not 0 < a.distance(b) < space:
                continue
            if a.x0 < b.x1 and b.x0 < a.x1:
                low, high = sorted((a, b), key=lambda rect: rect.y0)
                fills.append(Rect(max(a.x0, b.x0), low.y1, min(a.x1, b.x1), high.y0))
            elif a.y0 < b.y1 and b.y0 < a.y1:
                left, right = sorted((a, b), key=lambda rect: rect.x0)
                fills.append(Rect(left.x1, max(a.y0, b.y0), right.x0, min(a.y1, b.y1)))
    return fills


def on_grid(box, width=0):
    """Return a box grown to at least WIDTH each way and out to the manufacturing grid"""
    grow_x = max(0, width - box.width())
    grow_y = max(0, width - box.height())
    left, right = box.left - grow_x // 2, box.right + grow_x - grow_x // 2
    bottom, top = box.bottom - grow_y // 2, box.top + grow_y - grow_y // 2
    return db.Box(left // GRID * GRID, bottom // GRID * GRID, -(-right // GRID) * GRID, -(-top // GRID) * GRID)


def merged(rects, space, width):
    """Merge one net's rectangles, fill every gap narrower than SPACE and widen every neck narrower than WIDTH"""
    region = db.Region()
    for rect in rects + facing_fills(rects, space):
        region.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    region.merge()
    for _ in range(FILL_ROUNDS):
        gaps = region.space_check(space)
        necks = region.width_check(width)
        if gaps.is_empty() and necks.is_empty():
            return region
        for pair in gaps.each():
            region.insert(on_grid(pair.bbox()))
        for pair in necks.each():
            region.insert(on_grid(pair.bbox(), width))
        region.merge()
    raise DrawError(f"gaps narrower than {space} nm or necks narrower than {width} nm remain "
                    f"after {FILL_ROUNDS} rounds of filling")


def stretches(box, area):
    """List the boxes that give a small piece AREA, along x first, then along y"""
    wide = -(-area // box.height() // (2 * GRID)) * 2 * GRID
    tall = -(-area // box.width() // (2 * GRID)) * 2 * GRID
    grow_x = max(0, wide - box.width())
    grow_y = max(0, tall - box.height())
    return [
        db.Box(box.left - grow_x // 2, box.bottom, box.right + grow_x // 2, box.top),
        db.Box(box.left, box.bottom, box.right + grow_x, box.top),
        db.Box(box.left - grow_x, box.bottom, box.right, box.top),
        db.Box(box.left, box.bottom - grow_y // 2, box.right, box.top + grow_y // 2),
        db.Box(box.left, box.bottom, box.right, box.top + grow_y),
        db.Box(box.left, box.bottom - grow_y, box.right, box.top),
    ]


def with_least_area(region, area, others=None, space=0, frame=None):
    """Stretch each piece smaller than AREA, as a lone mcon's met1 is (m1.6)

    Take the first stretch that keeps SPACE to the other nets' shapes and stays
    inside the frame's width, so that a pin pad never grows into a route beside it.
    """
    others = others if others is not None else db.Region()
    result = db.Region()
    for polygon in region.each():
        result.insert(polygon)
        if polygon.area() >= area:
            continue
        for stretched in stretches(polygon.bbox(), area):
            inside = frame is None or (stretched.left >= frame.left and stretched.right <= frame.right)
            if inside and others.interacting(db.Region(stretched.enlarged(space - 1, space - 1))).is_empty():
                result.insert(stretched)
                break
        else:
            raise DrawError(f"met1 piece at {polygon.bbox()} can't reach {area} nm2 with {space} nm "
                            f"to the other nets")
    return result.merged()


def draw(name, frame, grid, routes, ports):
    """Draw a placed and routed cell; return the gdstk cell"""
    canvas = Canvas(name)
    width = frame.width

    # draw the frame
    canvas.rect(tech.BOUNDARY, Rect(0, 0, width, row.HEIGHT))
    canvas.rect(tech.AREAID_SC, Rect(0, 0, width, row.HEIGHT))
    canvas.rect(tech.NWELL, Rect(-row.NWELL_PAST_SIDE, row.NWELL_Y[0], width + row.NWELL_PAST_SIDE, row.NWELL_Y[1]))
    canvas.rect(tech.NSDM, Rect(0, row.NSDM_Y[0], width, row.NSDM_Y[1]))
    canvas.rect(tech.PSDM, Rect(0, row.PSDM_Y[0], width, row.PSDM_Y[1]))
    canvas.rect(tech.HVTP, Rect(0, row.HVTP_Y[0], width, row.HVTP_Y[1]))

    # draw the rails
    for y in (0, row.HEIGHT):
        canvas.rect(tech.LI, Rect(0, y - row.RAIL_LI // 2, width, y + row.RAIL_LI // 2))
        canvas.rect(tech.MET1, Rect(0, y - row.RAIL_MET1 // 2, width, y + row.RAIL_MET1 // 2))
        for x in range(tech.RAIL_MCON_OFFSET, width, tech.RAIL_MCON_PITCH):
            canvas.rect(tech.MCON, box(x, y, tech.CONTACT, tech.CONTACT))

    # draw the diffusion
    for _, rect in frame.diffusion:
        canvas.rect(tech.DIFF, rect)

    # collect each net's poly, li1 and met1
    shapes = {POLY: defaultdict(list), LI: defaultdict(list), MET1: defaultdict(list)}
    for strip in frame.strips:
        for y in strip.licons:
            canvas.rect(tech.LICON, box(strip.x, y, tech.CONTACT, tech.CONTACT))
        shapes[LI][strip.net].append(strip.li)
    for gate in frame.gates:
        shapes[POLY][gate.net].append(gate.stub)
    npc = []
    for net, nodes in sorted(routes.nodes.items()):
        for node in sorted(nodes):
            shapes[node[0]][net].append(grid.node_rect(node))
    for net, edges in sorted(routes.edges.items()):
        for edge in sorted(edges):
            shapes[edge[0][0]][net].append(grid.edge_rect(edge))
    for net, vias in sorted(routes.vias.items()):
        for via in sorted(vias):
            rects = grid.via_rects(via)
            canvas.rect(tech.MCON, rects["mcon"])
            shapes[MET1][net].append(rects[MET1])
    for net, pads in sorted(routes.pads.items()):
        for pad in sorted(pads):
            rects = grid.pad_rects(pad)
            canvas.rect(tech.LICON, rects["licon"])
            shapes[POLY][net].append(rects[POLY])
            shapes[LI][net].append(rects[LI])
            reach = tech.CONTACT + 2 * tech.NPC_PAST_LICON
            npc.append(box(grid.x(pad[0]), pad[1], reach, reach))
    poly, li, met1 = shapes[POLY], shapes[LI], shapes[MET1]

    # draw each net's shapes with the gaps that would break spacing filled
    for layer, by_net, space, least in ((tech.POLY, poly, tech.POLY_SPACE, tech.GATE_LENGTH),
                                        (tech.LI, li, tech.LI_SPACE, tech.LI_WIDTH)):
        for net in sorted(by_net):
            canvas.region(layer, merged(by_net[net], space, least))

    # draw met1 with each small piece stretched clear of the rails and the other nets
    nets = {net: merged(met1[net], tech.MET1_SPACE, tech.MET1_WIDTH) for net in sorted(met1)}
    rails = {net: db.Region(db.Box(0, y - row.RAIL_MET1 // 2, width, y + row.RAIL_MET1 // 2))
             for net, y in (("VGND", 0), ("VPWR", row.HEIGHT))}
    for net, region in nets.items():
        others = db.Region()
        for other, shapes in list(nets.items()) + list(rails.items()):
            if other != net:
                others += shapes
        nets[net] = with_least_area(region, tech.MET1_AREA, others, tech.MET1_SPACE, db.Box(0, 0, width, row.HEIGHT))
        canvas.region(tech.MET1, nets[net])
    canvas.region(tech.NPC, merged(npc, tech.NPC_SPACE, tech.NPC_WIDTH))

    # label the ports on their li1
    for port in ports:
        if port in ("VPWR", "VGND", "VPB", "VNB"):
            continue
        pieces = li.get(port, [])
        if not pieces:
            raise DrawError(f"port {port} has no li1 to label")
        label = max(pieces, key=lambda rect: ((rect.x1 - rect.x0) * (rect.y1 - rect.y0), rect.x0, rect.y0))
        canvas.label(tech.LI_LABEL, port, (label.x0 + label.x1) // 2 // GRID * GRID,
                     (label.y0 + label.y1) // 2 // GRID * GRID)
    canvas.label(tech.MET1_LABEL, "VGND", tech.RAIL_MCON_OFFSET, 0)
    canvas.label(tech.MET1_LABEL, "VPWR", tech.RAIL_MCON_OFFSET, row.HEIGHT)
    canvas.label(tech.NWELL_LABEL, "VPB", tech.RAIL_MCON_OFFSET, row.HEIGHT)
    canvas.label(tech.PWELL_LABEL, "VNB", tech.RAIL_MCON_OFFSET, 0)
    return canvas.cell
