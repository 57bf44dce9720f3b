"""Grid router on met1 and met2"""

import heapq
import random
from collections import defaultdict
from dataclasses import dataclass, field

from . import tech
from .netlist import SUPPLY_NETS

M1, M2 = 0, 1
LAYER_COST = {M1: 1.0, M2: 1.3}
VIA_COST = 2.0

# Negotiation: history added to a clashing node, and growth of the clash price per pass
HISTORY_STEP = 1.0
PRESSURE_GROWTH = 1.15


class RouteError(RuntimeError):
    """No legal routing on this placement"""


@dataclass
class Pin:
    net: str
    kind: str          # "gate", "n" or "p"
    column: int
    access: tuple      # grid nodes (layer, column, track) that may take its contact


@dataclass
class NetRoute:
    net: str
    edges: set = field(default_factory=set)      # pairs of nodes on one layer
    vias: set = field(default_factory=set)       # (column, track)
    contacts: set = field(default_factory=set)   # mcon nodes on pins

    def nodes(self):
        result = set()
        for a, b in self.edges:
            result |= {a, b}
        for column, track in self.vias:
            result |= {(M1, column, track), (M2, column, track)}
        result |= self.contacts
        return result


def region_nets(slots, kind):
    """Return the net of each contact column that a row's diffusion reaches"""
    nets = {}
    for index, slot in enumerate(slots):
        finger = slot.finger(kind)
        if finger:
            nets[2 * index] = finger.left
            nets[2 * index + 2] = finger.right
    return nets


def collect_pins(slots):
    """Find every pin that the router must join"""
    pins = []
    for index, slot in enumerate(slots):
        if slot.gate:
            column = 2 * index + 1
            pins.append(Pin(slot.gate, "gate", column, ((M1, column, tech.GATE_TRACK),)))
    for kind, tracks in (("n", tech.N_TRACKS), ("p", tech.P_TRACKS)):
        for column, net in sorted(region_nets(slots, kind).items()):
            if net not in SUPPLY_NETS:
                pins.append(Pin(net, kind, column, tuple((M1, column, t) for t in tracks)))
    by_net = defaultdict(list)
    for pin in pins:
        by_net[pin.net].append(pin)
    return dict(by_net)


class Router:
    def __init__(self, slots, iterations=300, seed=1):
        self.columns = 2 * len(slots) + 1
        self.tracks = len(tech.TRACKS)
        self.iterations = iterations
        self.seed = seed
        self.pins = collect_pins(slots)
        self.fixed = {}
        for net, pins in self.pins.items():
            for pin in pins:
                if pin.kind == "gate":
                    self.fixed[pin.access[0]] = net

    def neighbours(self, node):
        layer, column, track = node
        if column > 0:
            yield (layer, column - 1, track), False
        if column < self.columns - 1:
            yield (layer, column + 1, track), False
        if track > 0:
            yield (layer, column, track - 1), False
        if track < self.tracks - 1:
            yield (layer, column, track + 1), False
        yield (1 - layer, column, track), True

    @staticmethod
    def beside(node):
        layer, column, track = node
        return ((layer, column - 1, track), (layer, column + 1, track))

    def blocked(self, node, net):
        """Tell whether another net's fixed gate pin owns or touches a node"""
        for other in (node, *self.beside(node)):
            owner = self.fixed.get(other)
            if owner is not None and owner != net:
                return True
        return False

    def conflicts(self, node, net):
        count = 0
        for other in (node, *self.beside(node)):
            for owner in self.owners.get(other, ()):
                if owner != net:
                    count += 1
        return count

    def via_conflicts(self, column, track, route):
        count = 0
        for other in ((column - 1, track), (column + 1, track)):
            if other in route.vias:
                return None
            count += len(self.via_owners.get(other, ()))
        return count

    def route_net(self, net, pressure):
        """Join a net's pins with shortest paths grown from a tree"""
        pins = self.pins[net]
        route = NetRoute(net)
        first = pins[0]
        tree = set()
        sources = list(first.access)
        waiting = list(pins[1:])
        while waiting:
            targets = {}
            for pin in waiting:
                for node in pin.access:
                    targets[node] = pin
            path = self.search(net, sources if not tree else list(tree), targets, route, pressure)
            if path is None:
                raise RouteError(f"net {net} can't reach its pins")
            if not tree:
                route.contacts.add(path[0])
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    route.vias.add((a[1], a[2]))
                else:
                    route.edges.add((a, b) if a < b else (b, a))
            tree |= set(path)
            for pin in list(waiting):
                hit = [node for node in pin.access if node in tree]
                if hit:
                    route.contacts.add(hit[0])
                    waiting.remove(pin)
        return route

    def search(self, net, sources, targets, route, pressure):
        distance = {}
        previous = {}
        heap = []
        for node in sources:
            distance[node] = 0.0
            heapq.heappush(heap, (0.0, node))
        while heap:
            cost, node = heapq.heappop(heap)
            if cost > distance.get(node, float("inf")):
                continue
            if node in targets:
                path = [node]
                while path[-1] in previous:
                    path.append(previous[path[-1]])
                return path[::-1]
            for other, is_via in self.neighbours(node):
                if self.blocked(other, net):
                    continue
                step = LAYER_COST[other[0]] * (1 + self.history[other])
                step *= 1 + pressure * self.conflicts(other, net)
                if is_via:
                    crowd = self.via_conflicts(node[1], node[2], route)
                    if crowd is None:
                        continue
                    step += VIA_COST * (1 + self.via_history[(node[1], node[2])]) * (1 + pressure * crowd)
                total = cost + step
                if total < distance.get(other, float("inf")):
                    distance[other] = total
                    previous[other] = node
                    heapq.heappush(heap, (total, other))
        return None

    def claim(self, route, sign):
        for node in route.nodes():
            owners = self.owners.setdefault(node, defaultdict(int))
            owners[route.net] += sign
            if owners[route.net] <= 0:
                del owners[route.net]
        for via in route.vias:
            owners = self.via_owners.setdefault(via, defaultdict(int))
            owners[route.net] += sign
            if owners[route.net] <= 0:
                del owners[route.net]

    def overused(self):
        """Return the nodes and vias where nets still clash"""
        nodes, vias = set(), set()
        for node, owners in self.owners.items():
            if not owners:
                continue
            nets = set(owners)
            for other in self.beside(node):
                nets |= set(self.owners.get(other, ()))
            if len(nets) > 1:
                nodes.add(node)
        for (column, track), owners in self.via_owners.items():
            if not owners:
                continue
            if sum(owners.values()) > 1 or any(self.via_owners.get((c, track)) for c in (column - 1, column + 1)):
                vias.add((column, track))
        return nodes, vias

    def run(self):
        """Negotiate congestion until no two nets clash"""
        nets = sorted((net for net, pins in self.pins.items() if len(pins) > 1),
                      key=lambda net: (-len(self.pins[net]), net))
        self.history = defaultdict(float)
        self.via_history = defaultdict(float)
        self.owners = {}
        self.via_owners = {}
        routes = {}
        pressure = 0.5
        rng = random.Random(self.seed)
        for iteration in range(self.iterations):
            if iteration:
                rng.shuffle(nets)
            for net in nets:
                if net in routes:
                    self.claim(routes[net], -1)
                routes[net] = self.route_net(net, pressure)
                self.claim(routes[net], +1)
            nodes, vias = self.overused()
            if not nodes and not vias:
                return routes, iteration + 1
            for node in nodes:
                self.history[node] += HISTORY_STEP
            for via in vias:
                self.via_history[via] += HISTORY_STEP
            pressure *= PRESSURE_GROWTH
        raise RouteError(f"{len(nodes)} grid nodes and {len(vias)} vias still shared after "
                         f"{self.iterations} iterations")
