"""Placer tests: the seat-fitting programme and the cost against plain reckonings"""

import random

from lullclock import row
from lullclock.layout import place
from lullclock.layout.place import Finger, Slot


def n_finger(left, gate, right, width=640, name="N"):
    return Finger(name, 0, "n", gate, left, right, width)


def p_finger(left, gate, right, width=700, name="P"):
    return Finger(name, 0, "p", gate, left, right, width)


def plain_fit_p(n_sequence, p_sequence, series):
    """fit_p as first written: every seat of every finger tries every seat to its left"""
    xs, free = place.seats(n_sequence, series)
    seats_x = sorted([(x, index) for index, x in enumerate(xs)] + [(x, None) for x in free])
    count = len(seats_x)

    def seat_cost(finger, seat):
        _, index = seat
        if index is None:
            return place.SPLIT_COST
        n = n_sequence[index]
        if n.gate == finger.gate:
            return 0
        return place.SPLIT_COST if place.split_fits(Slot(n=n, p=finger)) else place.NO_ROOM_COST

    def gap_cost(a, b, x, y):
        pitch, _ = place.junction(a, b, series)
        return 0 if y - x >= pitch else place.CRAMPED_COST

    infinite = float("inf")
    table = [[infinite] * count for _ in p_sequence]
    back = [[None] * count for _ in p_sequence]
    for s in range(count):
        table[0][s] = seat_cost(p_sequence[0], seats_x[s])
    for k in range(1, len(p_sequence)):
        for s in range(count):
            here = seat_cost(p_sequence[k], seats_x[s])
            for t in range(s):
                gap = gap_cost(p_sequence[k - 1], p_sequence[k], seats_x[t][0], seats_x[s][0])
                total = table[k - 1][t] + here + gap
                if total < table[k][s]:
                    table[k][s] = total
                    back[k][s] = t
    last = min(range(count), key=lambda s: table[-1][s])
    chosen = [last]
    for k in range(len(p_sequence) - 1, 0, -1):
        chosen.append(back[k][chosen[-1]])
    chosen.reverse()
    by_seat = dict(zip(chosen, p_sequence))
    slots = []
    for s, (x, index) in enumerate(seats_x):
        n = n_sequence[index] if index is not None else None
        p = by_seat.get(s)
        if n or p:
            slots.append(Slot(n=n, p=p))
    return slots


# One n strip of three 0.64 um gates A, B, C joined by series nodes, 420 nm apart, so
# that its five seats are the two ends and the three gates; a 0.70 um p finger
# cannot be split from a 0.64 um n gate of another net
SERIES = frozenset({"M1", "M2"})
N_ROW = [n_finger("Y", "A", "M1"), n_finger("M1", "B", "M2"), n_finger("M2", "C", "VGND")]


def test_fit_p_takes_a_cramped_seat_over_a_dearer_far_one():
    print("p fingers A, B share a contact (430 nm); B and D break (950 nm)")
    p_row = [p_finger("VPWR", "A", "P1"), p_finger("P1", "B", "VPWR"), p_finger("Q", "D", "VPWR")]
    slots = place.fit_p(N_ROW, p_row, SERIES)
    print(slots)
    assert slots == plain_fit_p(N_ROW, p_row, SERIES)

    # B under B costs nothing: its far predecessor, A on the left end seat (150), beats
    # A under A, 420 nm away (0 + 5000). D costs 150 on the right end seat, where B
    # under B is 850 nm away (150 + 5000) but B under A, 1270 nm away, has no room (10^6)
    assert [(slot.n and slot.n.gate, slot.p and slot.p.gate) for slot in slots] == [
        (None, "A"), ("A", None), ("B", "B"), ("C", None), (None, "D")]
    xs, free = place.seats(N_ROW, SERIES)
    assert xs[1] - free[0] >= place.CONTACTED and free[-1] - xs[1] < place.BREAK <= free[-1] - xs[0]


def test_fit_p_matches_the_plain_programme_on_hand_made_rows():
    wide_gates = [p_finger("VPWR", "A", "P1"), p_finger("P1", "C", "P2"), p_finger("P2", "B", "VPWR")]
    narrow = [p_finger("VPWR", "A", "Y", width=420), p_finger("Y", "B", "VPWR", width=420),
              p_finger("VPWR", "C", "Z", width=420)]
    broken_n = [n_finger("Y", "A", "VGND", width=420), n_finger("Z", "B", "VGND", width=420),
                n_finger("VGND", "C", "Q", width=420)]
    cases = [
        ("out of order, no room under the wrong gates", N_ROW, wide_gates, SERIES),
        ("narrow fingers split anywhere: ties everywhere", N_ROW, narrow, SERIES),
        ("n strips with breaks give free seats between them", broken_n, narrow, frozenset()),
        ("one p finger", N_ROW, narrow[:1], SERIES),
        ("as many p fingers as seats but one", broken_n, narrow + wide_gates[:2], frozenset()),
    ]
    for label, n_row, p_row, series in cases:
        slots = place.fit_p(n_row, p_row, series)
        print(f"{label}: {[(slot.n and slot.n.gate, slot.p and slot.p.gate) for slot in slots]}")
        assert slots == plain_fit_p(n_row, p_row, series)


def test_fit_p_matches_the_plain_programme_on_random_rows():
    rng = random.Random(5)
    nets = ["A", "B", "M", "Y", "VGND", "VPWR"]
    for _ in range(150):
        def finger(make):
            return make(rng.choice(nets), rng.choice(nets[:4]), rng.choice(nets), width=rng.choice([420, 640, 700]))
        n_row = [finger(n_finger) for _ in range(rng.randint(1, 4))]
        p_row = [finger(p_finger) for _ in range(rng.randint(1, len(n_row) + 2))]
        series = frozenset(rng.sample(nets[:4], rng.randint(0, 2)))
        assert place.fit_p(n_row, p_row, series) == plain_fit_p(n_row, p_row, series)


def plain_cost(slots, series, weights):
    """cost() as first written, with its crowding count"""
    xs, width = place.gate_positions(slots, series)
    spans = {}
    for net, x in place.terminals(slots, xs, series):
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    wire = sum((weights.get(net, 0) + place.WIRE_FLOOR) * (high - low) for net, (low, high) in spans.items())
    crowd = 0
    for x in xs:
        crossing = sum(1 for low, high in spans.values() if low < x < high)
        crowd += max(0, crossing - place.CROWD_FREE)
    splits = sum(place.SPLIT_COST if place.split_fits(slot) else place.NO_ROOM_COST for slot in slots if slot.split)
    return place.SITE_COST * (width // row.SITE) + wire + place.CROWD_COST * crowd + splits, crowd


def test_cost_matches_the_plain_reckoning_on_random_columns():
    rng = random.Random(3)
    nets = ["N%d" % index for index in range(12)] + ["VGND", "VPWR"]
    crowded = 0
    for _ in range(150):
        def finger(make):
            return make(rng.choice(nets), rng.choice(nets), rng.choice(nets), width=rng.choice([420, 640, 700]))
        slots = [Slot(n=rng.choice([finger(n_finger), None]), p=rng.choice([finger(p_finger), None]))
                 for _ in range(rng.randint(1, 12))]
        series = frozenset(rng.sample(nets, 3))
        weights = {net: rng.uniform(0, 5) for net in nets if rng.random() < 0.8}
        expected, crowd = plain_cost(slots, series, weights)
        crowded += crowd > 0
        assert place.cost(slots, series, weights) == expected
    print(f"{crowded} of 150 placements pay for crowding")
    assert crowded


def test_cost_of_two_columns_by_hand():
    print("column 0: n and p of gate A; column 1: n of B and p of C, split")
    slots = [Slot(n=n_finger("Y", "A", "M", width=420), p=p_finger("Y", "A", "VPWR", width=420)),
             Slot(n=n_finger("M", "B", "VGND", width=420), p=p_finger("VPWR", "C", "Y", width=420))]
    weights = {"Y": 1.5}

    # Gates at 475 nm (the side rule) and 905 nm (the p pair shares a contact, 430 nm;
    # the n pair shares uncontacted diffusion, 420 nm); the p row ends 475 nm past
    # the last gate, 1380 nm: three sites, centred with no shift
    xs, width = place.gate_positions(slots, frozenset({"M"}))
    assert (xs, width) == ([475, 905], 1380)

    # Y spans its n and p contacts left of column 0 (260) and its p contact right of
    # column 1 (1120): (1.5 + 0.3) * 860 = 1548. A, B and C span nothing, M has no
    # contact, the supplies are left out. One net crosses each column, within
    # CROWD_FREE. The split column fits: 150
    assert place.cost(slots, frozenset({"M"}), weights) == 3 * place.SITE_COST + 1548.0 + place.SPLIT_COST
