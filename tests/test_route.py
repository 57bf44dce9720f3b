"""Router tests: spacing table, negotiation taken up across frames, shortening and refusal"""

import itertools
import random
from pathlib import Path

import numpy as np
import pytest

from lullclock.layout import build, floor, frame as frames, place, route
from lullclock.layout.frame import Rect
from lullclock.layout.netlist import read_circuit

CASES = Path(__file__).parent / "cases"
INVERTER = CASES / "generator" / "inv_min.sp"
NAND = CASES / "generator" / "nand2_a_wide.sp"
UNROUTABLE = CASES / "layout_bench" / "unroutable.sp"


def shapes_of(items):
    layers = np.array([route.LAYERS.index(layer) for layer, _ in items], dtype=np.int64)
    boxes = np.array([(rect.x0, rect.y0, rect.x1, rect.y1) for _, rect in items], dtype=np.int64).reshape(-1, 4)
    return layers, boxes


def pairs_of(items):
    first, second = route.near_pairs(*shapes_of(items))
    return {(min(a, b), max(a, b)) for a, b in zip(first.tolist(), second.tolist())}


def brute_pairs(items):
    """Every pair on one layer closer than its spacing, by Rect.distance"""
    return {(a, b) for a, b in itertools.combinations(range(len(items)), 2)
            if items[a][0] == items[b][0] and items[a][1].distance(items[b][1]) < route.SPACE[items[a][0]]}


@pytest.mark.parametrize("layer", route.LAYERS)
def test_spacing_limit_in_x_and_y(layer):
    space = route.SPACE[layer]
    base = Rect(0, 0, 170, 170)
    for offset, near in ((space, False), (space - 1, True)):
        for moved in (Rect(170 + offset, 0, 340 + offset, 170), Rect(0, 170 + offset, 170, 340 + offset)):
            for items in ([(layer, base), (layer, moved)], [(layer, moved), (layer, base)]):
                print(f"{layer}: {offset} nm apart, {'near' if near else 'clear'}: {pairs_of(items)}")
                assert bool(pairs_of(items)) is near


def test_spacing_limit_on_a_diagonal():
    # 0.17 um li1 spacing: 120 and 120 nm apart diagonally is 169.7 nm, 121 and 121 is 171.1 nm
    base = ("li1", Rect(0, 0, 170, 170))
    assert pairs_of([base, ("li1", Rect(290, 290, 460, 460))])
    assert not pairs_of([base, ("li1", Rect(291, 291, 461, 461))])


def test_spacing_needs_one_layer():
    assert not pairs_of([("li1", Rect(0, 0, 170, 170)), ("met1", Rect(0, 0, 170, 170))])


def test_spacing_table_against_every_pair():
    rng = random.Random(5)
    items = []
    for _ in range(400):
        x, y = rng.randrange(0, 4000, 5), rng.randrange(0, 2720, 5)
        width, height = rng.randrange(140, 600, 5), rng.randrange(140, 400, 5)
        items.append((rng.choice(route.LAYERS), Rect(x, y, x + width, y + height)))
    items.append(("met1", Rect(-1000, -240, 5000, 240)))
    print(f"{len(items)} shapes, {len(brute_pairs(items))} near pairs")
    assert pairs_of(items) == brute_pairs(items)


def placed(path, seed=2):
    circuit = read_circuit(path)
    series = floor.series_nets(circuit)
    weights = build.cell_weights(circuit)
    slots = place.place(circuit, series, weights, seed=seed, steps=(400, 400))
    return circuit, series, weights, slots


def clash_table_brute(router):
    """Element pairs that clash, from every element's shapes compared one by one"""
    grid = router.grid
    shapes = []
    for element, (kind, key) in enumerate(router.elements):
        if kind == "node":
            shapes.append((element, key[0], grid.node_rect(key)))
        else:
            rects = grid.via_rects(key) if kind == "via" else grid.pad_rects(key)
            shapes += [(element, layer, rect) for layer, rect in rects.items()]
    conflicts, always = set(), set()
    for (a, layer_a, rect_a), (b, layer_b, rect_b) in itertools.combinations(shapes, 2):
        if a != b and layer_a == layer_b and rect_a.distance(rect_b) < route.SPACE[layer_a]:
            (always if layer_a in route.CUTS else conflicts).add((min(a, b), max(a, b)))
    return conflicts, always


def table_pairs(packed):
    starts, members = packed
    return {(owner, member) for owner in range(len(starts) - 1)
            for member in members[starts[owner]:starts[owner + 1]].tolist() if owner < member}


def test_clash_table_against_shapes():
    circuit, series, weights, slots = placed(NAND)
    router = route.Router(frames.make_frame(slots, series, {1: 215}), weights, circuit.ports, seed=1)
    conflicts, always = clash_table_brute(router)
    print(f"{len(router.elements)} elements, {len(conflicts)} clashing pairs, {len(always)} by cuts")
    assert table_pairs(router.closed) == conflicts
    assert table_pairs(router.always) == always


def test_negotiation_taken_up_by_the_same_frame():
    circuit, series, weights, slots = placed(NAND)
    frame = frames.make_frame(slots, series, {})
    first = route.Router(frame, weights, circuit.ports, seed=1)
    routes = first.run()
    print(f"routed in {routes.passes} passes")

    # Take it up in a new router on the same frame: every route holds, and one pass finds no clash
    second = route.Router(frames.make_frame(slots, series, {}), weights, circuit.ports, seed=1)
    second.resume(first.negotiation())
    again = second.run()
    print(f"taken up: {again.passes} passes in all")
    assert again.passes == routes.passes + 1
    assert dict(again.nodes) == dict(routes.nodes)
    assert dict(again.edges) == dict(routes.edges)


def test_negotiation_taken_up_by_a_wider_frame():
    circuit, series, weights, slots = placed(NAND)
    narrow = route.Router(frames.make_frame(slots, series, {}), weights, circuit.ports, seed=1)
    narrow.run()
    negotiation = narrow.negotiation()

    # Add room before the last column: routes left of it keep their elements, by column key
    wide_frame = frames.make_frame(slots, series, {len(slots): 430})
    wide = route.Router(wide_frame, weights, circuit.ports, seed=1)
    wide.resume(negotiation)
    carried = [route.Core.load().negotiator_laid(wide.core, index) for index in range(len(wide.nets))]
    print(f"carried {sum(carried)} of {len(carried)} routes to a frame 430 nm wider")
    assert any(carried)
    routes = wide.run()
    assert routes.passes > negotiation.passes


def test_carried_route_refused_where_it_no_longer_holds():
    circuit, series, weights, slots = placed(NAND)
    router = route.Router(frames.make_frame(slots, series, {}), weights, circuit.ports, seed=1)
    router.run()
    negotiation = router.negotiation()
    keys = negotiation.column_keys
    index = max(range(len(router.nets)), key=lambda net: len(negotiation.routes[router.nets[net]][1]))
    used, links = negotiation.routes[router.nets[index]]
    used, links = router.carry(used, keys), router.carry(links.reshape(-1), keys).reshape(-1, 2)
    print(f"carry {router.nets[index]}: {len(used)} elements, {len(links)} links")
    assert router.carried_route(index, used, links) is not None

    # Refuse an element gone, a link between nodes that are no neighbours, and a terminal not reached
    gone = used.copy()
    gone[len(gone) // 2] = -1
    assert router.carried_route(index, gone, links) is None
    apart = links.copy()
    apart[0] = (links[0][0], links[0][0])
    assert router.carried_route(index, used, apart) is None
    terminal = router.targets[router.nets[index]][-1][1]
    assert router.carried_route(index, used[~np.isin(used, terminal)], links) is None


def test_shortening_lowers_the_cost_and_keeps_it_legal():
    circuit, series, weights, slots = placed(NAND)
    router = route.Router(frames.make_frame(slots, series, {}), weights, circuit.ports, seed=3)
    router.run()
    before = router.cost()
    router.polish()
    print(f"cost before {before:.0f}, after {router.cost():.0f}")
    assert router.cost() <= before
    assert router.clashes() == 0


def test_unroutable_refused_by_count():
    circuit, series, weights, slots = placed(UNROUTABLE)
    extra = {index: 430 for index in range(len(slots) + 1)}
    router = route.Router(frames.make_frame(slots, series, extra), weights, circuit.ports, seed=2)
    with pytest.raises(route.RouteError, match="still clash after") as caught:
        router.run(patience=20)
    print(f"refused: {caught.value}")
