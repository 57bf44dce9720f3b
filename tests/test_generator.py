"""Layout generator tests"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from lullclock import row
from lullclock.layout import build, draw, place
from lullclock.layout.frame import Rect
from lullclock.layout.netlist import NetlistError, parse_circuit, read_circuit

CASES = Path(__file__).parent / "cases" / "generator"
CELLS = ("inv_min", "inv_max", "inv_2finger", "nand2_a_wide", "nand2_b_wide")

MODEL = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8_hvt"}
BULK = {"n": "VNB", "p": "VPB"}

# GDS layers of sky130A, and the unithd frame in nm
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
BOUNDARY = (235, 4)
SITE = 460
HEIGHT = 2720
GATE_LENGTH = 150
GRID = 5

BUILD = "import sys\nfrom lullclock.layout.build import build_cell\nbuild_cell(sys.argv[1], sys.argv[2])\n"


def device(kind, width=0.42, length=0.15, bulk=None, model=None, params=None):
    """Return the bulk, model and parameters of one inverter device"""
    params = params or f"w={width} l={length}"
    return f"{bulk or BULK[kind]} {model or MODEL[kind]} {params}"


def inverter(n=None, p=None, ends=True):
    lines = [".subckt inv A VGND VNB VPB VPWR Y",
             f"XN Y A VGND {n or device('n')}",
             f"XP Y A VPWR {p or device('p')}"]
    if ends:
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def refusals():
    cases = []
    for kind in "np":
        narrow = (row.FINGER_MIN - row.FINGER_STEP) / 1000
        wide = (row.FINGER_MAX[kind] + row.FINGER_STEP) / 1000
        cases += [
            (f"{kind} finger {narrow} um", {kind: device(kind, width=narrow)}, "outside"),
            (f"{kind} finger {wide} um", {kind: device(kind, width=wide)}, "outside"),
            (f"{kind} wrong bulk", {kind: device(kind, bulk=BULK["p" if kind == "n" else "n"])}, "bulk"),
            (f"{kind} length 0.18 um", {kind: device(kind, length=0.18)}, "length"),
        ]
    cases += [
        ("n model nfet_01v8_lvt", {"n": device("n", model="sky130_fd_pr__nfet_01v8_lvt")}, "nfet_01v8_lvt"),
        ("p model pfet_01v8", {"p": device("p", model="sky130_fd_pr__pfet_01v8")}, "pfet_01v8"),
        ("garbled value", {"n": device("n", params="w=0.4.2 l=0.15")}, "0.4.2"),
        ("parameter without value", {"p": device("p", params="w=0.42 l")}, "'l'"),
    ]
    return [pytest.param(devices, word, id=label) for label, devices, word in cases]


@pytest.mark.parametrize("kind", "np")
def test_reader_accepts_each_end(kind):
    for nm in (row.FINGER_MIN, row.FINGER_MAX[kind]):
        print(f"read a {kind} finger of {nm / 1000} um")
        circuit = parse_circuit(inverter(**{kind: device(kind, width=nm / 1000)}))
        widths = {transistor.kind: transistor.width for transistor in circuit.transistors}
        assert widths[kind] == nm


@pytest.mark.parametrize("devices, word", refusals())
def test_reader_refuses_device(devices, word):
    text = inverter(**devices)
    with pytest.raises(NetlistError) as caught:
        parse_circuit(text, "case.sp")
    print(f"refused: {caught.value}")
    assert word in str(caught.value)
    assert str(caught.value).startswith("case.sp:")


def test_reader_refuses_missing_ends():
    print("read a subcircuit without .ends")
    with pytest.raises(NetlistError, match="no complete .subckt") as caught:
        parse_circuit(inverter(ends=False), "case.sp")
    print(f"refused: {caught.value}")


def test_reader_refuses_two_subcircuits():
    print("read two subcircuits")
    with pytest.raises(NetlistError, match="second .subckt") as caught:
        parse_circuit(inverter() + inverter(), "case.sp")
    print(f"refused: {caught.value}")


def test_reader_refuses_missing_file(tmp_path):
    path = tmp_path / "absent.sp"
    print(f"read {path.name}")
    with pytest.raises(NetlistError, match=re.escape(str(path))) as caught:
        read_circuit(path)
    print(f"refused: {caught.value}")


def test_reader_refuses_width_off_grid():
    # Expect a refusal rather than a snap, since a snapped finger would fail LVS against the schematic
    print("read an n finger of 0.423 um, off the 5 nm grid")
    with pytest.raises(NetlistError, match="case.sp"):
        parse_circuit(inverter(n=device("n", width=0.423)), "case.sp")


def test_cases_sit_at_row_limits():
    print("check the end cases against row.py")
    for transistor in read_circuit(CASES / "inv_min.sp").transistors:
        assert transistor.width == row.FINGER_MIN, transistor.name
    for transistor in read_circuit(CASES / "inv_max.sp").transistors:
        assert transistor.width == row.FINGER_MAX[transistor.kind], (
            f"{transistor.name}: update inv_max.sp to row.FINGER_MAX")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Build every case twice in parallel processes"""
    root = tmp_path_factory.mktemp("generator")
    start = time.monotonic()

    # run each twice with different hash seeds, so that set order leaking into the layout shows
    jobs = {}
    for run in (1, 2):
        env = dict(os.environ, PYTHONHASHSEED=str(run))
        for name in CELLS:
            out = root / f"run{run}" / f"{name}.gds"
            jobs[name, run] = subprocess.Popen(
                [sys.executable, "-c", BUILD, str(CASES / f"{name}.sp"), str(out)],
                env=env, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)

    # collect the results
    results = {}
    for key, job in jobs.items():
        _, errors = job.communicate()
        results[key] = (job.returncode, errors)
    print(f"built {len(CELLS)} cases twice in {time.monotonic() - start:.1f} s")
    return root, results


def gds(runs, name, run=1):
    root, results = runs
    code, errors = results[name, run]
    assert code == 0, f"{name}: generator failed\n{errors}"
    return root / f"run{run}" / f"{name}.gds"


class Drawn:
    """A generated GDS read back with KLayout"""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def labels(self, layer):
        index = self.layout.find_layer(*layer)
        return {shape.text.string: shape.text.position() for shape in self.cell.shapes(index).each()
                if shape.is_text()}

    def gate_port(self, channel):
        """Follow a channel's poly through its gate contacts to the li1 that carries a port label"""
        poly = self.region(POLY).interacting(db.Region(channel))
        li = self.region(LI).interacting(self.region(LICON) & poly)
        found = [name for name, point in self.labels(LI_LABEL).items()
                 if li.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count()]
        assert len(found) == 1, f"channel {channel} reaches ports {found}"
        return found[0]

    def channels(self):
        """Return each gate's channel, the diffusion under poly, by kind and left to right"""
        result = {"n": [], "p": []}
        for polygon in (self.region(DIFF) & self.region(POLY)).each():
            assert polygon.is_box(), f"channel is not a rectangle: {polygon}"
            box = polygon.bbox()
            result[kind_at(box)].append(box)
        return {kind: sorted(boxes, key=lambda box: box.left) for kind, boxes in result.items()}


def kind_at(box):
    return "n" if box.center().y < row.NWELL_Y[0] else "p"


@pytest.mark.parametrize("name", CELLS)
def test_gds_written(runs, name):
    path = gds(runs, name)
    print(f"{name}: {path.stat().st_size} bytes")
    assert Drawn(path).cell.name == read_circuit(CASES / f"{name}.sp").name


@pytest.mark.parametrize("name", CELLS)
def test_deterministic(runs, name):
    first, second = gds(runs, name, 1), gds(runs, name, 2)
    print(f"{name}: compare two runs")
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("name", CELLS)
def test_boundary(runs, name):
    boxes = list(Drawn(gds(runs, name)).region(BOUNDARY).each())
    assert len(boxes) == 1
    box = boxes[0].bbox()
    print(f"{name}: boundary {box.width() / 1000} x {box.height() / 1000} um")
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() % SITE == 0
    assert box.height() == HEIGHT


# Widths from the gate pitches: 0.475 um from each side to the outer gate, 0.43 um
# between two gates that share a contact, rounded up to 0.46 um sites
COUNTED_WIDTHS = {"inv_min": 1380, "inv_max": 1380, "inv_2finger": 1380}


@pytest.mark.parametrize("name", sorted(COUNTED_WIDTHS))
def test_width_from_gate_pitches(runs, name):
    box = Drawn(gds(runs, name)).region(BOUNDARY).bbox()
    print(f"{name}: {box.width()} nm drawn, {COUNTED_WIDTHS[name]} nm from the gate pitches")
    assert box.width() == COUNTED_WIDTHS[name]


@pytest.mark.parametrize("name", CELLS)
def test_finger_widths(runs, name):
    drawn = Drawn(gds(runs, name))
    channels = drawn.channels()
    for kind in "np":
        expected = sorted(transistor.width
                          for transistor in read_circuit(CASES / f"{name}.sp").transistors
                          if transistor.kind == kind
                          for _ in range(transistor.fingers))
        drawn_widths = sorted(box.height() for box in channels[kind])
        print(f"{name}: {kind} fingers {drawn_widths} nm, schematic {expected} nm")
        assert drawn_widths == expected
        assert all(box.width() == GATE_LENGTH for box in channels[kind])


@pytest.mark.parametrize("name", CELLS)
def test_diffusion_inside_row(runs, name):
    drawn = Drawn(gds(runs, name))
    width = drawn.region(BOUNDARY).bbox().width()
    limits = {"n": (row.NDIFF_BOTTOM, row.NDIFF_TOP), "p": (row.PDIFF_BOTTOM, row.PDIFF_TOP)}
    for polygon in drawn.region(DIFF).each():
        box = polygon.bbox()
        low, high = limits[kind_at(box)]
        print(f"{name}: {kind_at(box)} diffusion y {box.bottom} to {box.top} nm, row {low} to {high} nm")
        assert low <= box.bottom and box.top <= high
        assert 0 <= box.left and box.right <= width


@pytest.mark.parametrize("name", CELLS)
def test_on_manufacturing_grid(runs, name):
    drawn = Drawn(gds(runs, name))
    print(f"{name}: check every vertex is on the {GRID} nm grid")
    for index in drawn.layout.layer_indexes():
        for shape in drawn.cell.shapes(index).each():
            points = [shape.text.trans.disp] if shape.is_text() else list(shape.polygon.each_point_hull())
            for point in points:
                assert point.x % GRID == 0 and point.y % GRID == 0, f"{shape} is off grid"


def test_shared_diffusion_in_both_orders(runs):
    orders = {}
    for name in ("nand2_a_wide", "nand2_b_wide"):
        drawn = Drawn(gds(runs, name))
        widths = {transistor.name: transistor.width for transistor in read_circuit(CASES / f"{name}.sp").transistors}

        # find each device by its gate's pin label
        for kind, boxes in drawn.channels().items():
            assert len(boxes) == 2
            for box in boxes:
                gate = drawn.gate_port(box)
                assert box.height() == widths[f"{kind.upper()}{gate}"], f"{name}: {kind}fet of {gate}"
            orders[name, kind] = [box.height() for box in boxes]
            print(f"{name}: {kind} fingers left to right {orders[name, kind]} nm")

        # check each row is one island through the shared contact
        for kind in "np":
            islands = [polygon for polygon in drawn.region(DIFF).each() if kind_at(polygon.bbox()) == kind]
            assert len(islands) == 1, f"{name}: {kind} diffusion in {len(islands)} pieces"

    # check the two cases put the wider finger on each side
    for kind in "np":
        first, second = orders["nand2_a_wide", kind], orders["nand2_b_wide", kind]
        assert first[0] != first[1]
        assert second == first[::-1], f"{kind} row: the cases don't cover both orders"


# Routed widths by seed, None where the seed does not route
SEED_WIDTHS = {1: None, 2: 1380, 3: 1840}


def attempt_by_table(circuit, seed, steps):
    """Stand in for one seed's placement and routing, and note the seeds tried"""
    TRIED.append(seed)
    width = SEED_WIDTHS[seed]
    if width is None:
        return None, [f"seed {seed}: no routing"]
    return (SimpleNamespace(width=width), None, None), [f"seed {seed}: {width} nm"]


TRIED = []


def test_generate_keeps_first_seed_that_routes(monkeypatch):
    circuit = read_circuit(CASES / "inv_min.sp")
    monkeypatch.setattr(build, "attempt", attempt_by_table)
    for seeds, tried, chosen in (((1, 2, 3), [1, 2], 2), ((3, 2, 1), [3], 3), ((2, 3), [2], 2)):
        TRIED.clear()
        frame, _, _, report = build.generate(circuit, seeds=seeds, say=lambda line: None)
        print(f"seeds {seeds}: tried {TRIED}, {report[-1]}")
        assert TRIED == tried
        assert report[-1] == f"chosen: seed {chosen}, {SEED_WIDTHS[chosen] // SITE} sites"


def test_generate_refuses_when_no_seed_routes(monkeypatch):
    circuit = read_circuit(CASES / "inv_min.sp")
    monkeypatch.setattr(build, "attempt", attempt_by_table)
    with pytest.raises(build.route.RouteError, match="no seed routes") as caught:
        build.generate(circuit, seeds=(1,), say=lambda line: None)
    print(f"refused: {caught.value}")


def finger(left, right, width=420, kind="n", gate="G"):
    return place.Finger("N", 0, kind, gate, left, right, width)


def test_junction_pitches():
    series = frozenset({"M"})
    cases = [
        ("shared contact", finger("A", "Y"), finger("Y", "B"), (430, True)),
        ("shared contact, unequal widths", finger("A", "Y"), finger("Y", "B", width=640), (480, True)),
        ("unequal widths, other order", finger("A", "Y", width=640), finger("Y", "B"), (480, True)),
        ("series node", finger("A", "M"), finger("M", "B"), (420, False)),
        ("series node, unequal widths", finger("A", "M"), finger("M", "B", width=640), (480, True)),
        ("no common net", finger("A", "Y"), finger("Z", "B"), (950, False)),
    ]
    for label, left, right, expected in cases:
        print(f"{label}: {place.junction(left, right, series)}")
        assert place.junction(left, right, series) == expected


def test_split_column_needs_room():
    wide_n = finger("A", "Y", width=640)
    wide_p = finger("VPWR", "Y", width=700, kind="p", gate="H")
    narrow_n = finger("A", "Y")
    narrow_p = finger("VPWR", "Y", kind="p", gate="H")
    cases = [(wide_n, wide_p, False), (narrow_n, wide_p, True), (wide_n, narrow_p, True), (narrow_n, narrow_p, True)]
    for n, p, fits in cases:
        print(f"n {n.width} nm under p {p.width} nm: fits {place.split_fits(place.Slot(n=n, p=p))}")
        assert place.split_fits(place.Slot(n=n, p=p)) is fits


def region_of(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    return region.merged()


def test_drawing_closes_gaps_and_necks():
    print("two li1 pieces of one net 100 nm apart become one")
    gap = draw.merged([Rect(0, 0, 400, 170), Rect(500, 0, 900, 170)], 170, 170)
    assert gap.count() == 1 and gap.space_check(170).is_empty()

    print("a 55 nm neck between two poly pieces is widened to the poly width")
    neck = draw.merged([Rect(0, 0, 270, 330), Rect(215, 330, 365, 700)], 210, 150)
    assert neck.width_check(150).is_empty() and neck.space_check(210).is_empty()

    print("pieces a spacing apart stay apart")
    apart = draw.merged([Rect(0, 0, 400, 170), Rect(570, 0, 900, 170)], 170, 170)
    assert apart.count() == 2


def test_lone_mcon_met1_meets_its_area():
    pad = region_of([(0, 0, 290, 230)])
    print(f"a lone mcon's met1 is {pad.area()} nm2")
    grown = draw.with_least_area(pad, 83000)
    print(f"stretched to {grown.area()} nm2")
    assert grown.area() >= 83000 and grown.bbox().height() == 230
    wire = region_of([(0, 0, 1000, 230)])
    assert (draw.with_least_area(wire, 83000) ^ wire).is_empty()


class RoomRouter:
    """Stand in for the router: routes once 215 nm stand before column 2, and notes what it takes up"""

    frames = []

    def __init__(self, frame, weights, ports, seed):
        self.frame = frame
        self.grid = None
        self.taken_up = None
        RoomRouter.frames.append(self)

    def resume(self, negotiation):
        self.taken_up = negotiation

    def negotiation(self):
        return dict(self.frame.extra)

    def run(self, patience=None):
        if self.frame.extra.get(2, 0) >= 215:
            return SimpleNamespace(passes=len(RoomRouter.frames))
        raise build.route.RouteError("clash")

    def polish(self):
        return SimpleNamespace(passes=len(RoomRouter.frames), polished=True)


def frame_with_room(slots, series, extra):
    xs = [500 + 430 * index + sum(room for at, room in extra.items() if at <= index) for index in range(4)]
    return SimpleNamespace(xs=xs, width=-(-(xs[-1] + 500) // 460) * 460, extra=dict(extra))


def test_room_taken_back_where_spare(monkeypatch):
    monkeypatch.setattr(build.route, "Router", RoomRouter)
    monkeypatch.setattr(build.frames, "make_frame", frame_with_room)
    RoomRouter.frames = []
    report = []
    frame, _, routes = build.route_placement([None] * 4, frozenset(), {}, (), report, seed=1)
    print("\n".join(report))

    # Room everywhere first, then two columns at a time, then 2 and 3 apart
    tried = [router.frame.extra for router in RoomRouter.frames]
    assert tried[0] == {0: 215, 1: 215, 2: 215, 3: 215, 4: 215}
    assert tried[1] == {0: 0, 1: 0, 2: 215, 3: 215, 4: 215}
    assert tried[2] == {0: 0, 1: 0, 2: 0, 3: 0, 4: 215}
    assert tried[3] == {0: 0, 1: 0, 2: 0, 3: 215, 4: 215}
    assert frame.extra == {0: 0, 1: 0, 2: 215, 3: 0, 4: 0}
    assert routes.polished
    assert report[-1].endswith("kept 215 nm before column 2")

    # Check each frame after the first took up the negotiation of the narrowest routed one
    assert RoomRouter.frames[0].taken_up is None
    assert all(router.taken_up is not None for router in RoomRouter.frames[1:])
    assert RoomRouter.frames[3].taken_up == tried[1]
