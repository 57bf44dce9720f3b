"""Grid router on poly, li1 and met1 with negotiated congestion"""

import heapq
import random
from collections import defaultdict
from dataclasses import dataclass, field

from .. import row
from . import tech
from .frame import LI_LEVELS, MET1_LEVELS, Rect, box, poly_clear, poly_node
from .netlist import SUPPLY_NETS

POLY, LI, MET1 = "poly", "li1", "met1"
LEVELS = {POLY: LI_LEVELS, LI: LI_LEVELS, MET1: MET1_LEVELS}
WIDTH = {POLY: tech.GATE_LENGTH, LI: tech.LI_WIDTH, MET1: tech.MET1_WIDTH}
SPACE = {POLY: tech.POLY_SPACE, LI: tech.LI_SPACE, MET1: tech.MET1_SPACE, "mcon": tech.MCON_SPACE,
         "licon": tech.CONTACT_PITCH - tech.CONTACT}

# Poly pad of a gate contact (licon.8, licon.8a), its li1 stretched along x (li.5), and
# the met1 of an mcon (m1.4, m1.5)
PAD_POLY = (tech.POLY_PAD_WIDTH, tech.POLY_PAD_HEIGHT)
PAD_LI = (tech.CONTACT + 2 * tech.LI_PAST_LICON, tech.CONTACT)
VIA_MET1 = (tech.CONTACT + 2 * tech.MET1_PAST_MCON_END, tech.CONTACT + 2 * tech.MET1_PAST_MCON)

# Cost per nm of wire, per licon and per mcon, before each net's weight
WIRE_COST = {POLY: 1.5, LI: 1.0, MET1: 0.7}
PAD_COST = 200
VIA_COST = 150
NET_FLOOR = 0.3           # fJ/fF added to every net's weight

# Columns beyond a net's outermost terminals that its wires may use
MARGIN = 3

# Negotiation: clash price at the first pass and its growth per pass, history added
# to a clashing element per pass, the price of entering any element, and the passes
# without fewer clashes before giving up
FIRST_PRESSURE = 0.3
PRESSURE_GROWTH = 1.1
HISTORY_STEP = 400.0
STEP_COST = 100.0
PATIENCE = 30
PASSES = 300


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


class Grid:
    """Nodes and shapes of the routing grid over a frame"""

    def __init__(self, frame):
        self.frame = frame
        self.columns = frame.columns
        self.nodes = []
        for layer in (POLY, LI, MET1):
            for column, x in enumerate(self.columns):
                for level in LEVELS[layer]:
                    if layer != POLY or poly_clear(poly_node(x, level), frame.diffusion):
                        self.nodes.append((layer, column, level))
        self.node_set = set(self.nodes)
        self.vias = [(column, level) for column in range(len(self.columns)) for level in MET1_LEVELS]
        self.pads = [(column, level) for column in range(len(self.columns)) for level in LI_LEVELS
                     if (POLY, column, level) in self.node_set and self.pad_legal(self.columns[column], level)]

    def pad_legal(self, x, y):
        """Keep a gate contact's licon to the diffusion (licon.14, licon.9) and its poly off it (poly.4)"""
        # Keep npc.2 to the kit's npc, which runs to its cells' sides
        side = tech.CONTACT // 2 + tech.NPC_PAST_LICON + tech.NPC_SPACE
        if not side <= x <= self.frame.width - side:
            return False
        licon = box(x, y, tech.CONTACT, tech.CONTACT)
        for kind, rect in self.frame.diffusion:
            if licon.distance(rect) < (tech.PAD_LICON_TO_DIFF if kind == "n" else tech.PAD_LICON_TO_PDIFF):
                return False
        return poly_clear(box(x, y, *PAD_POLY), self.frame.diffusion)

    def x(self, column):
        return self.columns[column]

    def column_of(self, x):
        return self.columns.index(x)

    def node_rect(self, node):
        layer, column, level = node
        return box(self.x(column), level, WIDTH[layer], WIDTH[layer])

    def edge_rect(self, edge):
        return self.node_rect(edge[0]).hull(self.node_rect(edge[1]))

    def via_rects(self, via):
        column, level = via
        x = self.x(column)
        return {MET1: box(x, level, *VIA_MET1), "mcon": box(x, level, tech.CONTACT, tech.CONTACT)}

    def pad_rects(self, pad):
        column, level = pad
        x = self.x(column)
        return {POLY: box(x, level, *PAD_POLY), LI: box(x, level, *PAD_LI),
                "licon": box(x, level, tech.CONTACT, tech.CONTACT)}

    def length(self, edge):
        (_, c0, y0), (_, c1, y1) = edge
        return abs(self.x(c1) - self.x(c0)) + abs(y1 - y0)


def fixed_shapes(frame):
    """Return (layer, rect, net) of every shape the router must keep clear of"""
    shapes = []
    for strip in frame.strips:
        shapes.append((LI, strip.li, strip.net))
        for y in strip.licons:
            shapes.append(("licon", box(strip.x, y, tech.CONTACT, tech.CONTACT), strip.net))
    for gate in frame.gates:
        shapes.append((POLY, gate.stub, gate.net))
    for y, net in ((0, "VGND"), (row.HEIGHT, "VPWR")):
        shapes.append((LI, Rect(-1000, y - row.RAIL_LI // 2, frame.width + 1000, y + row.RAIL_LI // 2), net))
        shapes.append((MET1, Rect(-1000, y - row.RAIL_MET1 // 2, frame.width + 1000, y + row.RAIL_MET1 // 2), net))
    return shapes


def near_pairs(items, reach):
    """Yield index pairs of items (layer, rect, ...) on one layer closer than the layer's spacing"""
    buckets = defaultdict(list)
    for index, item in enumerate(items):
        rect = item[1]
        for bx in range((rect.x0 - reach) // reach, (rect.x1 + reach) // reach + 1):
            buckets[(item[0], bx)].append(index)
    seen = set()
    for indices in buckets.values():
        for i in range(len(indices)):
            for j in range(i + 1, len(indices)):
                a, b = indices[i], indices[j]
                key = (min(a, b), max(a, b))
                if key in seen:
                    continue
                seen.add(key)
                if items[a][1].distance(items[b][1]) < SPACE[items[a][0]]:
                    yield key


class Router:
    """Negotiated-congestion router over the grid's elements: nodes, mcons and gate contacts"""

    def __init__(self, frame, weights, ports=(), seed=1):
        self.ports = set(ports)
        self.rng = random.Random(seed)
        self.clashing = []
        self.frame = frame
        self.grid = Grid(frame)
        self.weights = weights
        self.terminals = self.find_terminals()
        self.elements = []           # (kind, key)
        self.index = {}
        self.forbidden = defaultdict(set)       # element: nets that may not use it
        self.owned = {}                         # element: the net a terminal fixes it to
        self.conflicts = defaultdict(set)       # element: elements another net may not use with it
        self.always = defaultdict(set)          # element: elements no net may use with it (ct.2, licon.2)
        self.build()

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

    def build(self):
        grid, frame = self.grid, self.frame
        items = []
        for node in grid.nodes:
            items.append((node[0], grid.node_rect(node), ("node", node)))
        for via in grid.vias:
            for layer, rect in grid.via_rects(via).items():
                items.append((layer, rect, ("via", via)))
        for pad in grid.pads:
            for layer, rect in grid.pad_rects(pad).items():
                items.append((layer, rect, ("pad", pad)))
        terminal_nodes = {self.gate_node(gate): gate.net for gate in frame.gates}
        for number, (layer, rect, net) in enumerate(fixed_shapes(frame)):
            items.append((layer, rect, ("fixed", (number, net))))
        for _, _, owner in items:
            if owner not in self.index:
                self.index[owner] = len(self.elements)
                self.elements.append(owner)

        # Record which element pairs clash, and which elements a fixed shape closes to other nets
        for a, b in near_pairs(items, 400):
            layer = items[a][0]
            ea, eb = self.index[items[a][2]], self.index[items[b][2]]
            if ea == eb:
                continue
            kind_a, kind_b = items[a][2][0], items[b][2][0]
            if kind_a == "fixed" and kind_b == "fixed":
                continue
            if kind_a == "fixed" or kind_b == "fixed":
                fixed, other = (items[a][2], eb) if kind_a == "fixed" else (items[b][2], ea)
                if layer == "licon":
                    self.forbidden[other] |= set(self.terminals)
                else:
                    self.forbidden[other] |= {net for net in self.terminals if net != fixed[1][1]}
                continue
            if layer in ("mcon", "licon"):
                self.always[ea].add(eb)
                self.always[eb].add(ea)
                continue
            self.conflicts[ea].add(eb)
            self.conflicts[eb].add(ea)

        # Fix the terminals' nodes to their nets
        for strip in frame.strips:
            if strip.net in self.terminals:
                for node in self.covered(strip):
                    self.owned[self.element("node", node)] = strip.net
        for node, net in terminal_nodes.items():
            if node not in grid.node_set:
                raise RouteError(f"gate terminal {node} of {net} is off the grid")
            self.owned[self.element("node", node)] = net

        self.regions = {net: self.region(net) for net in self.terminals}

    def region(self, net):
        ends = self.terminals[net]
        xs = [self.frame.strips[i].x for i in ends["strips"]] + [self.frame.gates[i].x for i in ends["gates"]]
        low = max(0, self.grid.column_of(min(xs)) - MARGIN)
        high = min(len(self.grid.columns) - 1, self.grid.column_of(max(xs)) + MARGIN)
        return low, high

    def usable(self, element, net):
        if net in self.forbidden.get(element, ()):
            return False
        owner = self.owned.get(element)
        return owner is None or owner == net

    def clash(self, element, net, users):
        """Count the other nets that use the element or one that clashes with it"""
        others = set()
        for other in (element, *self.conflicts.get(element, ())):
            others |= users.get(other, set())
        others.discard(net)
        count = len(others)
        for other in self.always.get(element, ()):
            count += len(users.get(other, ()))
        return count

    def weight(self, net):
        return self.weights.get(net, 0) + NET_FLOOR

    def price(self, element, net, users, pressure, history, base):
        return (base + STEP_COST + history[element]) * (1 + pressure * self.clash(element, net, users))

    def targets(self, net):
        """Map each terminal of a net to its grid nodes"""
        ends = self.terminals[net]
        found = {}
        for index in ends["strips"]:
            found[("strip", index)] = {self.element("node", node) for node in self.covered(self.frame.strips[index])}
        for index in ends["gates"]:
            found[("gate", index)] = {self.element("node", self.gate_node(self.frame.gates[index]))}

        # Give a port with no contact strip some met1, where the block router can reach it from met2
        if net in self.ports and not ends["strips"]:
            low, high = self.regions[net]
            found[("pin", 0)] = {element for node in self.grid.nodes
                                 if node[0] == MET1 and low <= node[1] <= high
                                 and self.usable(element := self.element("node", node), net)}
        return found

    def route_net(self, net, users, pressure, history):
        """Grow one net's tree from its first terminal, one terminal at a time"""
        low, high = self.regions[net]
        targets = self.targets(net)
        order = sorted(targets, key=lambda terminal: (terminal[0] == "pin", terminal))
        tree = set(targets[order[0]])
        links, vias, pads = set(), set(), set()
        for terminal in order[1:]:
            goals = targets[terminal]
            if not goals & tree:
                path = self.search(net, tree, goals, users, pressure, history, low, high)
                if path is None:
                    self.clashing = [self.where(sorted(goals)[0])]
                    return None
                nodes, path_links, path_vias, path_pads = path
                tree |= nodes
                links |= path_links
                vias |= path_vias
                pads |= path_pads
            if terminal[0] != "pin":
                tree |= goals
        return tree | vias | pads, links, vias, pads

    def search(self, net, sources, goals, users, pressure, history, low, high):
        """Find the cheapest path from the tree to a goal node, by Dijkstra over nodes"""
        scale = self.weight(net)
        best = {node: 0.0 for node in sources}
        back = {}
        queue = [(0.0, node) for node in sorted(sources)]
        heapq.heapify(queue)
        while queue:
            cost, element = heapq.heappop(queue)
            if cost > best.get(element, float("inf")):
                continue
            if element in goals:
                return self.trace(element, back, sources)
            for neighbour, joint, length, layer in self.moves(element, low, high):
                if not self.usable(neighbour, net) or (joint is not None and not self.usable(joint, net)):
                    continue
                step = self.price(neighbour, net, users, pressure, history, length * WIRE_COST[layer] * scale)
                if joint is not None:
                    kind = self.elements[joint][0]
                    step += self.price(joint, net, users, pressure, history,
                                       (VIA_COST if kind == "via" else PAD_COST) * scale)
                total = cost + step
                if total < best.get(neighbour, float("inf")):
                    best[neighbour] = total
                    back[neighbour] = (element, joint)
                    heapq.heappush(queue, (total, neighbour))
        return None

    def moves(self, element, low, high):
        """Yield (node, joint or None, length, layer) of each grid step from a node"""
        grid = self.grid
        layer, column, level = self.elements[element][1]
        levels = LEVELS[layer]
        at = levels.index(level)
        for step in (-1, 1):
            other = column + step
            if low <= other <= high and (layer, other, level) in grid.node_set:
                yield self.element("node", (layer, other, level)), None, abs(grid.x(other) - grid.x(column)), layer
            if 0 <= at + step < len(levels) and (layer, column, levels[at + step]) in grid.node_set:
                yield self.element("node", (layer, column, levels[at + step])), None, tech.LEVEL_STEP, layer
        if layer != POLY and level in MET1_LEVELS and ("via", (column, level)) in self.index:
            other_layer = MET1 if layer == LI else LI
            yield self.element("node", (other_layer, column, level)), self.element("via", (column, level)), 0, other_layer
        if layer != MET1 and ("pad", (column, level)) in self.index:
            other_layer = LI if layer == POLY else POLY
            yield self.element("node", (other_layer, column, level)), self.element("pad", (column, level)), 0, other_layer

    def trace(self, end, back, sources):
        nodes, links, vias, pads = {end}, set(), set(), set()
        element = end
        while element not in sources:
            previous, joint = back[element]
            if joint is None:
                links.add((previous, element))
            elif self.elements[joint][0] == "via":
                vias.add(joint)
            else:
                pads.add(joint)
            nodes.add(previous)
            element = previous
        return nodes, links, vias, pads

    def run(self, passes=PASSES, patience=PATIENCE):
        """Route every net, pricing clashes higher each pass, until no element clashes"""
        history = defaultdict(float)
        pressure = FIRST_PRESSURE
        nets = sorted(self.terminals, key=lambda net: (-self.weight(net), net))
        found = {}
        users = defaultdict(set)
        fewest, stale = None, 0
        for number in range(1, passes + 1):
            if number > 1:
                self.rng.shuffle(nets)
            for net in nets:
                if net in found:
                    for element in found[net][0]:
                        users[element].discard(net)
                result = self.route_net(net, users, pressure, history)
                if result is None:
                    raise RouteError(f"{net} can't reach its terminal at x {self.clashing[0]} nm")
                found[net] = result
                for element in result[0]:
                    users[element].add(net)
            clashes = self.clashes(found, users)
            if not clashes:
                return self.result(found, number)
            for element in clashes:
                history[element] += HISTORY_STEP
            pressure *= PRESSURE_GROWTH
            if fewest is None or len(clashes) < fewest:
                fewest, stale = len(clashes), 0
            else:
                stale += 1
                if stale >= patience:
                    break
        self.clashing = [self.where(element) for element in sorted(clashes)]
        raise RouteError(f"{len(clashes)} elements still clash after {number} passes "
                         f"(fewest {fewest}, no fewer for {stale} passes)")

    def where(self, element):
        """Return the x of an element"""
        kind, key = self.elements[element]
        return self.grid.x(key[1] if kind == "node" else key[0])

    def clashes(self, found, users):
        bad = set()
        for net, (used, _, _, _) in found.items():
            for element in used:
                if self.clash(element, net, users):
                    bad.add(element)
        return bad

    def result(self, found, passes):
        routes = Routes(passes=passes)
        for net, (used, links, vias, pads) in found.items():
            for element in used:
                kind, key = self.elements[element]
                if kind == "node":
                    routes.nodes[net].add(key)
            for a, b in links:
                routes.edges[net].add((self.elements[a][1], self.elements[b][1]))
            for via in vias:
                routes.vias[net].add(self.elements[via][1])
            for pad in pads:
                routes.pads[net].add(self.elements[pad][1])
        return routes
