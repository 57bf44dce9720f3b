"""Grid router on poly, li1 and met1 with negotiated congestion"""

import ctypes
from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np

from .. import row
from . import _negotiate, tech
from .frame import LI_LEVELS, MET1_LEVELS, Rect, box
from .netlist import SUPPLY_NETS

POLY, LI, MET1 = "poly", "li1", "met1"
LEVELS = {POLY: LI_LEVELS, LI: LI_LEVELS, MET1: MET1_LEVELS}
WIDTH = {POLY: tech.GATE_LENGTH, LI: tech.LI_WIDTH, MET1: tech.MET1_WIDTH}
SPACE = {POLY: tech.POLY_SPACE, LI: tech.LI_SPACE, MET1: tech.MET1_SPACE, "mcon": tech.MCON_SPACE,
         "licon": tech.CONTACT_PITCH - tech.CONTACT}
CUTS = ("mcon", "licon")
LAYERS = (POLY, LI, MET1, "mcon", "licon")

# Poly pad of a gate contact (licon.8, licon.8a), its li1 stretched along x (li.5), and
# the met1 of an mcon (m1.4, m1.5)
PAD_POLY = (tech.POLY_PAD_WIDTH, tech.POLY_PAD_HEIGHT)
PAD_LI = (tech.CONTACT + 2 * tech.LI_PAST_LICON, tech.CONTACT)
VIA_MET1 = (tech.CONTACT + 2 * tech.MET1_PAST_MCON_END, tech.CONTACT + 2 * tech.MET1_PAST_MCON)
CUT = (tech.CONTACT, tech.CONTACT)

# Cost per nm of wire, per licon and per mcon, before each net's weight
WIRE_COST = {POLY: 1.5, LI: 1.0, MET1: 0.7}
PAD_COST = 200
VIA_COST = 150
NET_FLOOR = 0.3           # fJ/fF added to every net's weight

# Columns beyond a net's outermost terminals that its wires may use
MARGIN = 3

# Negotiation: clash price at the first pass and its growth per pass, history added
# to a clashing element per pass, and the price of entering any element. Cap the
# price, which grows across every frame of a placement, well short of overflow.
FIRST_PRESSURE = 0.3
PRESSURE_GROWTH = 1.03
MOST_PRESSURE = 1e30
HISTORY_STEP = 400.0
STEP_COST = 100.0

# Passes of one frame at most, and passes without fewer clashes before the frame is given up
PASSES = 3000
PATIENCE = 300

# Rounds of shortening a legal routing, each net once a round
POLISH_ROUNDS = 3


class RouteError(RuntimeError):
    """No legal routing on this placement"""


@dataclass
class Routes:
    """Each net's wiring: grid nodes, edges, mcons and gate contacts"""
    nodes: dict = field(default_factory=lambda: defaultdict(set))      # net: {(layer, column, level)}
    edges: dict = field(default_factory=lambda: defaultdict(set))      # net: {(node, node)}
    vias: dict = field(default_factory=lambda: defaultdict(set))       # net: {(column, level)}
    pads: dict = field(default_factory=lambda: defaultdict(set))       # net: {(column, level)}
    passes: int = 0


@dataclass
class Negotiation:
    """A negotiation under way, in terms that hold across frames of one placement

    Elements are coded by kind, column and level, and the columns are named by
    their keys, so that a frame with room added or taken back finds its own
    elements in it.
    """
    column_keys: list
    history: tuple            # (element codes, history costs)
    routes: dict              # net: (element codes, link code pairs)
    pressure: float
    passes: int
    random_state: int


# Kinds of element in an element code: the three node layers, then mcons and gate contacts
CODE_KINDS = {POLY: 0, LI: 1, MET1: 2, "via": 3, "pad": 4}
LEVEL_INDEX = {level: index for index, level in enumerate(LI_LEVELS)}


def boxes(xs, ys, size):
    """Return x0, y0, x1, y1 columns of boxes of one size centred on XS and YS, as box() draws them"""
    width, height = size
    return np.stack([xs - width // 2, ys - height // 2, xs + width - width // 2, ys + height - height // 2], axis=1)


def distances_squared(first, second):
    """Return the squared distance between every box of FIRST and every box of SECOND"""
    dx = np.maximum(np.maximum(second[None, :, 0] - first[:, None, 2], first[:, None, 0] - second[None, :, 2]), 0)
    dy = np.maximum(np.maximum(second[None, :, 1] - first[:, None, 3], first[:, None, 1] - second[None, :, 3]), 0)
    return dx * dx + dy * dy


class Grid:
    """Nodes and shapes of the routing grid over a frame"""

    def __init__(self, frame):
        self.frame = frame
        self.columns = frame.columns
        self.column_index = {x: index for index, x in enumerate(self.columns)}
        diffusion = np.array([(rect.x0, rect.y0, rect.x1, rect.y1) for _, rect in frame.diffusion],
                             dtype=np.int64).reshape(-1, 4)
        n_diffusion = np.array([kind == "n" for kind, _ in frame.diffusion], dtype=bool)

        # Keep poly nodes poly.4 from the diffusion
        count = len(self.columns)
        columns = np.repeat(np.arange(count), len(LI_LEVELS))
        levels = np.tile(np.array(LI_LEVELS, dtype=np.int64), count)
        xs = np.array(self.columns, dtype=np.int64)[columns]
        poly = boxes(xs, levels, (tech.GATE_LENGTH, tech.GATE_LENGTH))
        clear = (distances_squared(poly, diffusion) >= tech.POLY_TO_DIFF ** 2).all(axis=1)
        poly_nodes = {(int(column), int(level)) for column, level, keep in zip(columns, levels, clear) if keep}
        self.nodes = []
        for layer in (POLY, LI, MET1):
            for column in range(count):
                for level in LEVELS[layer]:
                    if layer != POLY or (column, level) in poly_nodes:
                        self.nodes.append((layer, column, level))
        self.node_set = set(self.nodes)
        self.vias = [(column, level) for column in range(count) for level in MET1_LEVELS]

        # Keep a gate contact's licon to the diffusion (licon.14, licon.9) and its poly off it (poly.4)
        licon = boxes(xs, levels, CUT)
        pad = boxes(xs, levels, PAD_POLY)
        limit = np.where(n_diffusion, tech.PAD_LICON_TO_DIFF, tech.PAD_LICON_TO_PDIFF) ** 2
        licon_clear = (distances_squared(licon, diffusion) >= limit[None, :]).all(axis=1)
        pad_clear = (distances_squared(pad, diffusion) >= tech.POLY_TO_DIFF ** 2).all(axis=1)

        # Keep npc.2 to the kit's npc, which runs to its cells' sides
        side = tech.CONTACT // 2 + tech.NPC_PAST_LICON + tech.NPC_SPACE
        inside = (xs >= side) & (xs <= frame.width - side)
        legal = {(int(column), int(level))
                 for column, level, keep in zip(columns, levels, licon_clear & pad_clear & inside) if keep}
        self.pads = [(column, level) for column in range(count) for level in LI_LEVELS
                     if (column, level) in poly_nodes and (column, level) in legal]

    def x(self, column):
        return self.columns[column]

    def column_of(self, x):
        return self.column_index[x]

    def node_rect(self, node):
        layer, column, level = node
        return box(self.x(column), level, WIDTH[layer], WIDTH[layer])

    def edge_rect(self, edge):
        return self.node_rect(edge[0]).hull(self.node_rect(edge[1]))

    def via_rects(self, via):
        column, level = via
        x = self.x(column)
        return {MET1: box(x, level, *VIA_MET1), "mcon": box(x, level, *CUT)}

    def pad_rects(self, pad):
        column, level = pad
        x = self.x(column)
        return {POLY: box(x, level, *PAD_POLY), LI: box(x, level, *PAD_LI), "licon": box(x, level, *CUT)}


def fixed_shapes(frame):
    """Return (layer, rect, net) of every shape the router must keep clear of"""
    shapes = []
    for strip in frame.strips:
        shapes.append((LI, strip.li, strip.net))
        for y in strip.licons:
            shapes.append(("licon", box(strip.x, y, *CUT), strip.net))
    for gate in frame.gates:
        shapes.append((POLY, gate.stub, gate.net))
    for y, net in ((0, "VGND"), (row.HEIGHT, "VPWR")):
        shapes.append((LI, Rect(-1000, y - row.RAIL_LI // 2, frame.width + 1000, y + row.RAIL_LI // 2), net))
        shapes.append((MET1, Rect(-1000, y - row.RAIL_MET1 // 2, frame.width + 1000, y + row.RAIL_MET1 // 2), net))
    return shapes


def near_pairs(layers, shapes):
    """Return the index pairs of shapes on one layer closer than the layer's spacing

    LAYERS holds each shape's index into LAYERS and SHAPES its x0, y0, x1, y1.
    Shapes are swept in order of x0, so each is compared only with those that
    start before its right edge plus the spacing.
    """
    firsts, seconds = [np.zeros(0, dtype=np.int64)], [np.zeros(0, dtype=np.int64)]
    for code, layer in enumerate(LAYERS):
        chosen = np.flatnonzero(layers == code)
        order = chosen[np.argsort(shapes[chosen, 0], kind="stable")]
        sorted_shapes = shapes[order]
        space = SPACE[layer]
        count = len(order)
        ends = np.searchsorted(sorted_shapes[:, 0], sorted_shapes[:, 2] + space, side="left")
        starts = np.arange(1, count + 1)
        counts = np.maximum(ends - starts, 0)
        first = np.repeat(np.arange(count), counts)
        second = np.repeat(starts, counts) + np.arange(counts.sum()) - np.repeat(np.cumsum(counts) - counts, counts)
        a, b = sorted_shapes[first], sorted_shapes[second]
        dx = np.maximum(np.maximum(b[:, 0] - a[:, 2], a[:, 0] - b[:, 2]), 0)
        dy = np.maximum(np.maximum(b[:, 1] - a[:, 3], a[:, 1] - b[:, 3]), 0)
        near = dx * dx + dy * dy < space * space
        firsts.append(order[first[near]])
        seconds.append(order[second[near]])
    return np.concatenate(firsts), np.concatenate(seconds)


def packed(owners, members, count):
    """Pack (owner, member) pairs into a start array over COUNT owners and a member array, sorted"""
    order = np.lexsort((members, owners))
    starts = np.zeros(count + 1, dtype=np.int32)
    starts[1:] = np.cumsum(np.bincount(owners, minlength=count))
    return starts, members[order].astype(np.int32)


def both_ways(first, second, count):
    """Return each unordered element pair once in each direction"""
    keys = np.sort(np.concatenate([first * count + second, second * count + first]))
    keys = keys[np.concatenate([[True], keys[1:] != keys[:-1]])] if len(keys) else keys
    return keys // count, keys % count


class Core:
    """The negotiation core in C, negotiate.c, through ctypes"""

    library = None

    @classmethod
    def load(cls):
        if cls.library is None:
            library = ctypes.CDLL(_negotiate.__file__)
            pointer, integer, real = ctypes.c_void_p, ctypes.c_int, ctypes.c_double
            ints = np.ctypeslib.ndpointer(dtype=np.int32, flags="C_CONTIGUOUS")
            reals = np.ctypeslib.ndpointer(dtype=np.float64, flags="C_CONTIGUOUS")
            flags = np.ctypeslib.ndpointer(dtype=np.uint8, flags="C_CONTIGUOUS")
            library.negotiator_new.restype = pointer
            library.negotiator_new.argtypes = [integer, integer, ints, ints, ints, reals, reals, ints, ints, ints, ints,
                                               ints, ints, ints, flags, ints, ints, reals, ints, ints, ints, flags,
                                               real, real, integer, ctypes.c_uint64]
            library.negotiator_free.argtypes = [pointer]
            library.negotiator_history.restype = ctypes.POINTER(ctypes.c_double)
            library.negotiator_history.argtypes = [pointer]
            library.negotiator_pressure.restype = real
            library.negotiator_pressure.argtypes = [pointer]
            library.negotiator_random.restype = ctypes.c_uint64
            library.negotiator_random.argtypes = [pointer]
            for name in ("negotiator_passes", "negotiator_failed_net", "negotiator_failed_element",
                         "negotiator_refresh"):
                getattr(library, name).restype = integer
                getattr(library, name).argtypes = [pointer]
            library.negotiator_resume.argtypes = [pointer, real, ctypes.c_uint64, integer]
            library.negotiator_lay.restype = integer
            library.negotiator_lay.argtypes = [pointer, integer, ints, integer, ints, integer]
            for name in ("negotiator_laid", "negotiator_used_count", "negotiator_link_count"):
                getattr(library, name).restype = integer
                getattr(library, name).argtypes = [pointer, integer]
            library.negotiator_route.argtypes = [pointer, integer, ints, ints]
            library.negotiator_cost.restype = real
            library.negotiator_cost.argtypes = [pointer]
            library.negotiator_polish.restype = integer
            library.negotiator_polish.argtypes = [pointer, integer]
            library.negotiator_run.restype = integer
            library.negotiator_run.argtypes = [pointer, integer, integer, real, real, real, ctypes.POINTER(integer),
                                               ctypes.POINTER(integer), ctypes.POINTER(integer)]
            cls.library = library
        return cls.library


# Outcomes of negotiator_run
ROUTED, STUCK, UNREACHABLE, NO_MEMORY = 0, 1, 2, 3


class Router:
    """Negotiated-congestion router over the grid's elements: nodes, mcons and gate contacts

    The negotiation runs in C. Each element's count of nets on it and on the
    elements it clashes with is kept up to date as routes are laid and lifted,
    so that a clash is a look-up in a table built once per frame.
    """

    def __init__(self, frame, weights, ports=(), seed=1):
        self.ports = set(ports)
        self.frame = frame
        self.grid = Grid(frame)
        self.weights = weights
        self.terminals = self.find_terminals()
        self.nets = sorted(self.terminals, key=lambda net: (-self.weight(net), net))
        self.index_elements()
        self.tabulate_clashes()
        self.tabulate_moves()
        self.regions = {net: self.region(net) for net in self.nets}
        self.targets = {net: self.net_targets(net) for net in self.nets}
        self.core = None
        self.start(seed)

    def __del__(self):
        if getattr(self, "core", None):
            Core.load().negotiator_free(self.core)
            self.core = None

    def find_terminals(self):
        """Map each routed net to its strips and gates"""
        found = defaultdict(lambda: {"strips": [], "gates": []})
        for index, strip in enumerate(self.frame.strips):
            if strip.net not in SUPPLY_NETS:
                found[strip.net]["strips"].append(index)
        for index, gate in enumerate(self.frame.gates):
            found[gate.net]["gates"].append(index)
        for gate in self.frame.gates:
            if len(found[gate.net]["strips"]) + len(found[gate.net]["gates"]) < 2:
                raise RouteError(f"gate of {gate.net} at x {gate.x} nm has nothing to join")
        return {net: ends for net, ends in found.items() if len(ends["strips"]) + len(ends["gates"]) > 1}

    def covered(self, strip):
        """Grid li1 nodes that a strip covers"""
        column = self.grid.column_of(strip.x)
        return [(LI, column, level) for level in LI_LEVELS
                if strip.li.y0 <= level - tech.LI_WIDTH // 2 and level + tech.LI_WIDTH // 2 <= strip.li.y1]

    def gate_node(self, gate):
        return (POLY, self.grid.column_of(gate.x), gate.level)

    def element(self, kind, key):
        return self.index[(kind, key)]

    def weight(self, net):
        return self.weights.get(net, 0) + NET_FLOOR

    def index_elements(self):
        """Number the nodes, mcons and gate contacts, and code each by kind, column and level"""
        grid = self.grid
        self.elements = ([("node", node) for node in grid.nodes] + [("via", via) for via in grid.vias]
                         + [("pad", pad) for pad in grid.pads])
        self.index = {owner: element for element, owner in enumerate(self.elements)}
        kinds = [CODE_KINDS[node[0]] for node in grid.nodes] + [CODE_KINDS["via"]] * len(grid.vias) + \
            [CODE_KINDS["pad"]] * len(grid.pads)
        places = [node[1:] for node in grid.nodes] + grid.vias + grid.pads
        self.column = [column for column, _ in places]
        self.y = [level for _, level in places]
        self.x = [grid.x(column) for column in self.column]
        self.codes = self.code(np.array(kinds), np.array(self.column), np.array([LEVEL_INDEX[y] for y in self.y]))
        self.lookup = np.full(len(CODE_KINDS) * len(grid.columns) * len(LI_LEVELS), -1, dtype=np.int64)
        self.lookup[self.codes] = np.arange(len(self.elements))

    def code(self, kinds, columns, levels):
        return (kinds * len(self.grid.columns) + columns) * len(LI_LEVELS) + levels

    def tabulate_clashes(self):
        """Tabulate which element pairs clash and which elements each net may use"""
        grid, frame = self.grid, self.frame
        codes = {layer: code for code, layer in enumerate(LAYERS)}
        count = len(self.elements)
        xs = np.array(self.x, dtype=np.int64)
        ys = np.array(self.y, dtype=np.int64)
        node_count, via_count = len(grid.nodes), len(grid.vias)
        node_layers = np.array([node[0] for node in grid.nodes])

        # Gather every shape with its layer and element; fixed shapes have no element
        layers, shapes, owners = [], [], []
        for layer in (POLY, LI, MET1):
            chosen = np.flatnonzero(node_layers == layer)
            layers.append(np.full(len(chosen), codes[layer]))
            shapes.append(boxes(xs[chosen], ys[chosen], (WIDTH[layer], WIDTH[layer])))
            owners.append(chosen)
        for first, number, parts in ((node_count, via_count, ((MET1, VIA_MET1), ("mcon", CUT))),
                                     (node_count + via_count, len(grid.pads),
                                      ((POLY, PAD_POLY), (LI, PAD_LI), ("licon", CUT)))):
            chosen = np.arange(first, first + number)
            for layer, size in parts:
                layers.append(np.full(number, codes[layer]))
                shapes.append(boxes(xs[chosen], ys[chosen], size))
                owners.append(chosen)
        fixed = fixed_shapes(frame)
        net_codes = {net: code for code, net in enumerate(sorted({net for _, _, net in fixed} | set(self.nets)))}
        layers.append(np.array([codes[layer] for layer, _, _ in fixed], dtype=np.int64))
        shapes.append(np.array([(rect.x0, rect.y0, rect.x1, rect.y1) for _, rect, _ in fixed],
                               dtype=np.int64).reshape(-1, 4))
        owners.append(np.full(len(fixed), -1))
        layers, shapes, owners = np.concatenate(layers), np.concatenate(shapes), np.concatenate(owners)
        fixed_nets = np.full(len(owners), -1)
        fixed_nets[len(owners) - len(fixed):] = [net_codes[net] for _, _, net in fixed]

        # Sort the near pairs into those with a fixed shape and those between elements
        first, second = near_pairs(layers, shapes)
        cut = np.isin(layers[first], [codes[layer] for layer in CUTS])
        owner_a, owner_b = owners[first], owners[second]
        free = (owner_a >= 0) & (owner_b >= 0) & (owner_a != owner_b)
        one_fixed = (owner_a >= 0) ^ (owner_b >= 0)

        # Close an element beside a licon to every net, and beside another net's shape to that net
        element = np.where(owner_a >= 0, owner_a, owner_b)[one_fixed]
        fixed_net = np.where(owner_a >= 0, fixed_nets[second], fixed_nets[first])[one_fixed]
        beside_cut = cut[one_fixed]
        closed_to_all = np.zeros(count, dtype=bool)
        closed_to_all[element[beside_cut]] = True
        lowest = np.full(count, np.iinfo(np.int64).max)
        highest = np.full(count, -1)
        np.minimum.at(lowest, element, fixed_net)
        np.maximum.at(highest, element, fixed_net)
        closed_to_all |= (highest >= 0) & (lowest != highest)

        # Fix the terminals' nodes to their nets
        owned = np.full(count, -1)
        for strip in frame.strips:
            if strip.net in self.terminals:
                for node in self.covered(strip):
                    owned[self.element("node", node)] = net_codes[strip.net]
        for gate in frame.gates:
            node = self.gate_node(gate)
            if node not in grid.node_set:
                raise RouteError(f"gate terminal {node} of {gate.net} is off the grid")
            owned[self.element("node", node)] = net_codes[gate.net]

        # Tabulate the elements each net may use
        rows = []
        for net in self.nets:
            code = net_codes[net]
            rows.append(~closed_to_all & ((highest < 0) | (highest == code)) & ((owned < 0) | (owned == code)))
        self.allowed = np.array(rows, dtype=np.uint8).reshape(len(self.nets), count)

        # Tabulate clashing pairs: cuts clash with any net, other layers with other nets
        pairs = {}
        for name, chosen in (("always", free & cut), ("conflicts", free & ~cut)):
            pairs[name] = both_ways(owner_a[chosen], owner_b[chosen], count)
        owners_c, members_c = pairs["conflicts"]
        everyone = np.arange(count)
        self.closed = packed(np.concatenate([owners_c, everyone]), np.concatenate([members_c, everyone]), count)
        self.always = packed(*pairs["always"], count)

    def tabulate_moves(self):
        """Tabulate each node's moves: (node, joint or -1, wire cost of the node, cost of the joint)"""
        grid = self.grid
        count = len(grid.columns)
        layer_index = {layer: CODE_KINDS[layer] for layer in (POLY, LI, MET1)}
        table = np.full((3, count, len(LI_LEVELS)), -1, dtype=np.int64)
        for element, node in enumerate(grid.nodes):
            table[layer_index[node[0]], node[1], LEVEL_INDEX[node[2]]] = element
        joints = {"via": np.full((count, len(LI_LEVELS)), -1, dtype=np.int64),
                  "pad": np.full((count, len(LI_LEVELS)), -1, dtype=np.int64)}
        for element in range(len(grid.nodes), len(self.elements)):
            kind, (column, level) = self.elements[element]
            joints[kind][column, LEVEL_INDEX[level]] = element
        xs = np.array(grid.columns, dtype=np.float64)

        sources, targets, joint_list, wires, joint_costs = [], [], [], [], []

        def add(a, b, joint, wire, joint_cost):
            keep = (a >= 0) & (b >= 0) & (joint != -2)
            for first, second in ((a, b), (b, a)):
                sources.append(first[keep])
                targets.append(second[keep])
                joint_list.append(np.broadcast_to(joint, a.shape)[keep])
                wires.append(np.broadcast_to(wire, a.shape)[keep])
                joint_costs.append(np.broadcast_to(joint_cost, a.shape)[keep])

        # Step along a level to the next column, and along a column to the next level
        for layer, index in layer_index.items():
            cost = WIRE_COST[layer]
            length = (xs[1:] - xs[:-1])[:, None] * cost
            add(table[index, :-1, :], table[index, 1:, :], -1, np.broadcast_to(length, table[index, 1:, :].shape), 0.0)
            add(table[index, :, :-1], table[index, :, 1:], -1, float(tech.LEVEL_STEP) * cost, 0.0)

        # Change layer through an mcon or a gate contact
        for kind, lower, upper, joint_cost in (("via", LI, MET1, VIA_COST), ("pad", POLY, LI, PAD_COST)):
            joint = joints[kind]
            add(table[layer_index[lower]], table[layer_index[upper]], np.where(joint >= 0, joint, -2), 0.0,
                float(joint_cost))

        sources = np.concatenate(sources)
        order = np.argsort(sources, kind="stable")
        starts = np.zeros(len(self.elements) + 1, dtype=np.int32)
        starts[1:] = np.cumsum(np.bincount(sources, minlength=len(self.elements)))
        self.moves = (starts, np.concatenate(targets)[order].astype(np.int32),
                      np.concatenate(joint_list)[order].astype(np.int32),
                      np.concatenate(wires)[order].astype(np.float64),
                      np.concatenate(joint_costs)[order].astype(np.float64))

    def region(self, net):
        ends = self.terminals[net]
        xs = [self.frame.strips[i].x for i in ends["strips"]] + [self.frame.gates[i].x for i in ends["gates"]]
        low = max(0, self.grid.column_of(min(xs)) - MARGIN)
        high = min(len(self.grid.columns) - 1, self.grid.column_of(max(xs)) + MARGIN)
        return low, high

    def net_targets(self, net):
        """List each terminal of a net with its grid nodes, gates first, strips next and a pin last"""
        ends = self.terminals[net]
        found = []
        for index in ends["gates"]:
            found.append((("gate", index), (self.element("node", self.gate_node(self.frame.gates[index])),)))
        for index in ends["strips"]:
            found.append((("strip", index),
                          tuple(self.element("node", node) for node in self.covered(self.frame.strips[index]))))

        # Give a port with no contact strip some met1, where the block router can reach it from met2
        if net in self.ports and not ends["strips"]:
            low, high = self.regions[net]
            allowed = self.allowed[self.nets.index(net)]
            found.append((("pin", 0), tuple(element for element, node in enumerate(self.grid.nodes)
                                            if node[0] == MET1 and low <= node[1] <= high and allowed[element])))
        return found

    def start(self, seed):
        """Hand the frame's tables to the core"""
        terminals = [goals for net in self.nets for _, goals in self.targets[net]]
        terminal_start = np.zeros(len(self.nets) + 1, dtype=np.int32)
        terminal_start[1:] = np.cumsum([len(self.targets[net]) for net in self.nets])
        goal_start = np.zeros(len(terminals) + 1, dtype=np.int32)
        goal_start[1:] = np.cumsum([len(goals) for goals in terminals])
        goals = np.array([goal for found in terminals for goal in found], dtype=np.int32)
        pins = np.array([terminal[0] == "pin" for net in self.nets for terminal, _ in self.targets[net]],
                        dtype=np.uint8)
        tables = (
            *self.moves, *self.closed, *self.always,
            np.array(self.column, dtype=np.int32), np.array(self.x, dtype=np.int32), np.array(self.y, dtype=np.int32),
            np.ascontiguousarray(self.allowed.reshape(-1)),
            np.array([self.regions[net][0] for net in self.nets], dtype=np.int32),
            np.array([self.regions[net][1] for net in self.nets], dtype=np.int32),
            np.array([self.weight(net) for net in self.nets], dtype=np.float64),
            terminal_start, goal_start, goals, pins)
        library = Core.load()
        self.core = library.negotiator_new(len(self.elements), len(self.nets), *tables,
                                           STEP_COST, min(WIRE_COST.values()), tech.LEVEL_STEP, seed)
        if not self.core:
            raise MemoryError("the routing core could not allocate its tables")
        library.negotiator_resume(self.core, FIRST_PRESSURE, seed, 0)

    @property
    def passes(self):
        return Core.load().negotiator_passes(self.core)

    def history(self):
        return np.ctypeslib.as_array(Core.load().negotiator_history(self.core), shape=(len(self.elements),))

    def route_of(self, index):
        """Return a net's used elements and its links from the core"""
        library = Core.load()
        used = np.zeros(library.negotiator_used_count(self.core, index), dtype=np.int32)
        links = np.zeros(2 * library.negotiator_link_count(self.core, index), dtype=np.int32)
        library.negotiator_route(self.core, index, used, links)
        return used.tolist(), list(zip(links[0::2].tolist(), links[1::2].tolist()))

    def run(self, passes=None, patience=None):
        """Route the unsettled nets, pricing clashes higher each pass, until no element clashes

        The first pass of a fresh negotiation routes every net; later passes lift and
        route again only the nets that clash.
        """
        library = Core.load()
        number, fewest, stale = ctypes.c_int(), ctypes.c_int(), ctypes.c_int()
        outcome = library.negotiator_run(self.core, passes or PASSES, patience or PATIENCE, PRESSURE_GROWTH,
                                         MOST_PRESSURE, HISTORY_STEP, ctypes.byref(number), ctypes.byref(fewest),
                                         ctypes.byref(stale))
        if outcome == ROUTED:
            return self.result()
        if outcome == UNREACHABLE:
            net = self.nets[library.negotiator_failed_net(self.core)]
            x = self.x[library.negotiator_failed_element(self.core)]
            raise RouteError(f"{net} can't reach its terminal at x {x} nm")
        if outcome != STUCK:
            raise MemoryError("the routing core ran out of memory")
        raise RouteError(f"{library.negotiator_refresh(self.core)} elements still clash after {number.value} passes "
                         f"(fewest {fewest.value}, no fewer for {stale.value} passes)")

    def cost(self):
        """Return the weighted wire, mcon and gate-contact cost of the routes laid now"""
        return Core.load().negotiator_cost(self.core)

    def clashes(self):
        """Count the elements in use that clash now"""
        return Core.load().negotiator_refresh(self.core)

    def polish(self, rounds=POLISH_ROUNDS):
        """Shorten a legal routing: route each net again around all others at its wire cost alone

        Keep each new route where it is cheaper and clashes with nothing; return the routes.
        """
        if Core.load().negotiator_polish(self.core, rounds) < 0:
            raise MemoryError("the routing core ran out of memory")
        return self.result()

    def negotiation(self):
        """Return the negotiation under way, coded so that another frame of the placement can take it up"""
        library = Core.load()
        routes = {}
        for index, net in enumerate(self.nets):
            if not library.negotiator_laid(self.core, index):
                continue
            used, links = self.route_of(index)
            routes[net] = (self.codes[used], self.codes[np.array(links, dtype=np.int64).reshape(-1, 2)])
        history = self.history()
        kept = np.flatnonzero(history)
        return Negotiation(list(self.frame.column_keys), (self.codes[kept], history[kept].copy()), routes,
                           library.negotiator_pressure(self.core), self.passes, library.negotiator_random(self.core))

    def carry(self, codes, column_keys):
        """Map element codes of another frame of this placement to elements here, -1 where none is"""
        here = {key: index for index, key in enumerate(self.frame.column_keys)}
        columns = np.array([here.get(key, -1) for key in column_keys], dtype=np.int64)
        levels = len(LI_LEVELS)
        kinds, rest = np.divmod(codes, len(column_keys) * levels)
        old_columns, level = np.divmod(rest, levels)
        moved = columns[old_columns] if len(codes) else np.zeros(0, dtype=np.int64)
        elements = self.lookup[self.code(kinds, np.maximum(moved, 0), level)]
        return np.where(moved >= 0, elements, -1)

    def resume(self, negotiation):
        """Take up a negotiation from another frame of the same placement

        History carries over element by element. A net's route carries over only
        where every element and link exists here, the net may use each, and it
        still reaches every terminal; any other net is routed again.
        """
        library = Core.load()
        codes, costs = negotiation.history
        elements = self.carry(codes, negotiation.column_keys)
        found = elements >= 0
        self.history()[elements[found]] = costs[found]
        library.negotiator_resume(self.core, negotiation.pressure, negotiation.random_state, negotiation.passes)
        for index, net in enumerate(self.nets):
            if net not in negotiation.routes:
                continue
            used, links = negotiation.routes[net]
            route = self.carried_route(index, self.carry(used, negotiation.column_keys),
                                       self.carry(links.reshape(-1), negotiation.column_keys).reshape(-1, 2))
            if route is not None:
                used, links = route
                library.negotiator_lay(self.core, index, used, len(used), links.reshape(-1), len(links))
        library.negotiator_refresh(self.core)

    def carried_route(self, index, used, links):
        """Return a carried route's elements and links, or None where it no longer holds here"""
        if (used < 0).any() or not self.allowed[index][used].all() or (links < 0).any():
            return None
        starts, targets, joints = self.moves[:3]
        for a, b in links.tolist():
            steps = range(starts[a], starts[a + 1])
            if not any(targets[step] == b and joints[step] < 0 for step in steps):
                return None
        present = set(used.tolist())
        for terminal, goals in self.targets[self.nets[index]]:
            if terminal[0] != "pin" and not present.issuperset(goals) or present.isdisjoint(goals):
                return None
        return np.sort(used).astype(np.int32), links.astype(np.int32)

    def result(self):
        routes = Routes(passes=self.passes)
        for index, net in enumerate(self.nets):
            used, links = self.route_of(index)
            for element in used:
                kind, key = self.elements[element]
                getattr(routes, {"node": "nodes", "via": "vias", "pad": "pads"}[kind])[net].add(key)
            for a, b in links:
                routes.edges[net].add((self.elements[a][1], self.elements[b][1]))
        return routes
