"""LEF abstract writer"""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import row
from .layout import tech
from .topology import SUPPLIES, TopologyError, template

# GDS layers of the generated cells
LAYERS = {
    "boundary": tech.BOUNDARY,
    "nwell": tech.NWELL,
    "li1": tech.LI,
    "mcon": tech.MCON,
    "met1": tech.MET1,
    "via": tech.VIA,
    "met2": tech.MET2,
    "li1_label": tech.LI_LABEL,
    "met1_label": tech.MET1_LABEL,
    "nwell_label": tech.NWELL_LABEL,
    "pwell_label": tech.PWELL_LABEL,
}
METALS = ("li1", "met1")
CUTS = {"mcon": ("li1", "met1")}

# Layers a row cell may not draw: the kit's hd cells route on li1 and met1 only
REFUSED = ("via", "met2")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")

# Rail bands in nm, centred on the cell's bottom and top edges
RAIL_CENTRE = {"VGND": 0, "VPWR": row.HEIGHT}
MET1_RAIL_HALF = row.RAIL_MET1 // 2
LI1_RAIL_HALF = row.RAIL_LI // 2

# Top of the VNB pwell rectangle, as in the kit's hd cells
PWELL_TOP = 1015

HEADER = """\
VERSION 5.7 ;
  NOWIREEXTENSIONATPIN ON ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
"""


class LefError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    path: Path
    width: int
    regions: dict
    labels: dict


@dataclass
class Net:
    shapes: dict = field(default_factory=lambda: {layer: db.Region() for layer in METALS})


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    shape: str
    ports: dict


def um(nm):
    sign = "-" if nm < 0 else ""
    return f"{sign}{abs(nm) // 1000}.{abs(nm) % 1000:03d}"


def where(point):
    return f"({um(point.x)}, {um(point.y)}) um"


def covers(region, point):
    return any(polygon.inside(point) for polygon in region.each())


def rail_box(width, rail, half):
    centre = RAIL_CENTRE[rail]
    return db.Box(0, centre - half, width, centre + half)


def rectangles(cell, layer, region):
    """Decompose a region into rectangles, sorted top down"""
    rects = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"{cell.name}: {layer} shape at {where(piece.bbox().p1)} "
                               f"is not rectilinear")
            rects.append(piece.bbox())
    return sorted(rects, key=lambda box: (-box.top, box.left, -box.bottom, box.right))


def read_cell(path):
    """Read a one-cell GDS into regions and labels in nm"""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such file")

    # Read the file
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise LefError(f"{path}: expected one top cell, found {names}")
    top = tops[0]

    # Collect shapes and labels, scaled to nm
    scale = db.ICplxTrans(layout.dbu * 1000)
    regions, labels = {}, {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if name.endswith("_label"):
            texts = db.Texts() if index is None else db.Texts(top.begin_shapes_rec(index))
            labels[name] = [(text.string, text.position()) for text in texts.transformed(scale).each()]
        else:
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            regions[name] = region.transformed(scale).merged()

    # Refuse routing above met1
    for name in REFUSED:
        if not regions[name].is_empty():
            raise LefError(f"{top.name}: {name} at {where(regions[name].bbox().p1)}; "
                           f"row cells route on li1 and met1 only")

    # Check the boundary box against the row template
    boundary = regions["boundary"]
    if boundary.is_empty():
        raise LefError(f"{top.name}: no boundary box on layer 235/4")
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{top.name}: the boundary on layer 235/4 is not a single box")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{top.name}: the boundary box starts at {where(box.p1)}, not at the origin")
    if box.height() != row.HEIGHT:
        raise LefError(f"{top.name}: height {um(box.height())} um is not the row's {um(row.HEIGHT)} um")
    if box.width() % row.SITE:
        raise LefError(f"{top.name}: width {um(box.width())} um is not a multiple of the "
                       f"{um(row.SITE)} um site")

    return Cell(top.name, path, box.width(), regions, labels)


def check_sides(cell):
    """Refuse metal past the cell's sides or an inner wire ending on one"""
    inside = db.Region(db.Box(0, -row.HEIGHT, cell.width, 2 * row.HEIGHT))
    bands = {"li1": LI1_RAIL_HALF, "met1": MET1_RAIL_HALF}
    for layer in METALS:
        outside = cell.regions[layer] - inside
        if not outside.is_empty():
            raise LefError(f"{cell.name}: {layer} reaches past the cell's side at "
                           f"{where(outside.bbox().p1)}")
        inner = cell.regions[layer]
        if layer in bands:
            for rail in RAIL_CENTRE:
                inner = inner - db.Region(rail_box(cell.width, rail, bands[layer]))
        for polygon in inner.each():
            box = polygon.bbox()
            if box.left <= 0 or box.right >= cell.width:
                side = "left" if box.left <= 0 else "right"
                raise LefError(f"{cell.name}: {layer} wire at {where(box.p1)} ends on the "
                               f"cell's {side} side")


def find_nets(cell):
    """Join li1 and met1 through mcon into nets"""
    nodes = [(layer, polygon) for layer in METALS for polygon in cell.regions[layer].each()]
    parent = list(range(len(nodes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # Join the metals that each cut overlaps
    for cut, pair in CUTS.items():
        for shape in cell.regions[cut].each():
            cut_region = db.Region(shape)
            joined = []
            for index, (layer, polygon) in enumerate(nodes):
                if layer not in pair or not polygon.bbox().overlaps(shape.bbox()):
                    continue
                if not (db.Region(polygon) & cut_region).is_empty():
                    joined.append(index)
            for index in joined[1:]:
                parent[root(index)] = root(joined[0])

    # Gather each net's shapes
    nets, net_of = {}, {}
    for index, (layer, polygon) in enumerate(nodes):
        net = nets.setdefault(root(index), Net())
        net.shapes[layer].insert(polygon)
        net_of[index] = root(index)
    return nodes, net_of, nets


def net_at(nodes, net_of, layer, point):
    for index, (node_layer, polygon) in enumerate(nodes):
        if node_layer == layer and polygon.inside(point):
            return net_of[index]
    return None


def supply_pins(cell, nodes, net_of):
    """Check the rails and labels and return the supply pins with the rail nets"""
    width = cell.width
    pins, rail_nets = [], {}

    # Find each rail and its net
    for rail, use in (("VGND", "GROUND"), ("VPWR", "POWER")):
        box = rail_box(width, rail, MET1_RAIL_HALF)
        if not (db.Region(box) - cell.regions["met1"]).is_empty():
            raise LefError(f"{cell.name}: no full-width met1 {rail} rail from "
                           f"y {um(box.bottom)} to {um(box.top)} um")
        rail_nets[rail] = net_at(nodes, net_of, "met1", box.center())
        pins.append(Pin(rail, "INOUT", use, "ABUTMENT", {"met1": [box]}))
    if rail_nets["VGND"] == rail_nets["VPWR"]:
        raise LefError(f"{cell.name}: VGND and VPWR are shorted")

    # Check the supply labels that are drawn
    for name, point in cell.labels["met1_label"]:
        if name in rail_nets and net_at(nodes, net_of, "met1", point) != rail_nets[name]:
            raise LefError(f"{cell.name}: label {name} at {where(point)} is not on the {name} rail")
    for name, point in cell.labels["nwell_label"]:
        if name == "VPB" and not covers(cell.regions["nwell"], point):
            raise LefError(f"{cell.name}: label VPB at {where(point)} is not on the nwell")
    for name, point in cell.labels["pwell_label"]:
        if name == "VNB" and covers(cell.regions["nwell"], point):
            raise LefError(f"{cell.name}: label VNB at {where(point)} is on the nwell")

    # Take the wells
    if cell.regions["nwell"].is_empty():
        raise LefError(f"{cell.name}: no nwell on layer 64/20")
    pins.append(Pin("VPB", "INOUT", "POWER", None,
                    {"nwell": rectangles(cell, "nwell", cell.regions["nwell"])}))
    pins.append(Pin("VNB", "INOUT", "GROUND", None, {"pwell": [db.Box(0, 0, width, PWELL_TOP)]}))
    return pins, rail_nets


def signal_pins(cell, nodes, net_of, nets, rail_nets, directions):
    """Find each signal port's net from its labels and return its pin"""
    labels = {}
    for name, point in cell.labels["li1_label"]:
        if name in directions:
            labels.setdefault(name, []).append(point)
        elif name not in SUPPLIES:
            print(f"lef: {cell.name}: label {name} is not a port, ignored")

    # Place each port on one net
    port_nets = {}
    for name in sorted(directions):
        if name not in labels:
            raise LefError(f"{cell.name}: no label for port {name} on layer 67/5")
        found = set()
        for point in labels[name]:
            net = net_at(nodes, net_of, "li1", point)
            if net is None:
                raise LefError(f"{cell.name}: label {name} at {where(point)} is on no li1 shape")
            found.add(net)
        if len(found) > 1:
            raise LefError(f"{cell.name}: the labels of port {name} sit on {len(found)} "
                           f"separate nets")
        port_nets[name] = found.pop()

    # Refuse shorts between ports and with the rails
    owners = {net: rail for rail, net in rail_nets.items()}
    for name, net in port_nets.items():
        if net in owners:
            raise LefError(f"{cell.name}: ports {owners[net]} and {name} are shorted")
        owners[net] = name

    # Take each port's own metal into its pin
    pins = []
    for name, net in port_nets.items():
        ports = {layer: rectangles(cell, layer, nets[net].shapes[layer]) for layer in METALS}
        pins.append(Pin(name, directions[name], "SIGNAL", None,
                        {layer: rects for layer, rects in ports.items() if rects}))
    return pins


def abstract(cell, directions):
    """Return the pins and obstructions of a cell"""
    for name, direction in directions.items():
        if name in SUPPLIES:
            raise LefError(f"{cell.name}: {name} is a supply; name signal ports only")
        if direction not in DIRECTIONS:
            raise LefError(f"{cell.name}: port {name} has direction {direction!r}, "
                           f"not one of {', '.join(DIRECTIONS)}")
    check_sides(cell)
    nodes, net_of, nets = find_nets(cell)
    pins, rail_nets = supply_pins(cell, nodes, net_of)
    signals = signal_pins(cell, nodes, net_of, nets, rail_nets, directions)
    pins = sorted(pins + signals, key=lambda pin: pin.name)

    # Obstruct all metal outside the pins
    obstructions = {layer: cell.regions[layer].dup() for layer in METALS}
    for pin in pins:
        for layer, rects in pin.ports.items():
            if layer in obstructions:
                for box in rects:
                    obstructions[layer] -= db.Region(box)
    obstructions = {layer: rectangles(cell, layer, region) for layer, region in obstructions.items()}
    return pins, obstructions


def rect_line(box):
    return f"        RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def lef_text(cell, pins, obstructions):
    lines = [
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {um(cell.width)} BY {um(row.HEIGHT)} ;",
        "  SYMMETRY X Y R90 ;",
        "  SITE unithd ;",
    ]
    for pin in pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.shape:
            lines.append(f"    SHAPE {pin.shape} ;")
        lines.append("    PORT")
        for layer, rects in pin.ports.items():
            lines.append(f"      LAYER {layer} ;")
            lines += [rect_line(box) for box in rects]
        lines += ["    END", f"  END {pin.name}"]
    if any(obstructions.values()):
        lines.append("  OBS")
        for layer, rects in obstructions.items():
            if rects:
                lines.append(f"      LAYER {layer} ;")
                lines += [rect_line(box) for box in rects]
        lines.append("  END")
    lines += [f"END {cell.name}", "END LIBRARY"]
    return HEADER + "\n".join(lines) + "\n"


def directions_of(cell_name):
    """Return the port directions of a cell from its topology template"""
    try:
        topology = template(cell_name)
    except TopologyError:
        raise LefError(f"{cell_name}: no topology template, so its port directions are unknown") from None
    directions = {name: "INPUT" for name in topology.inputs}
    directions.update({name: "OUTPUT" for name in topology.outputs})
    return directions


def write_lef(gds, out_dir, directions=None):
    """Write OUT_DIR/CELL.lef from a cell's GDS and return its path

    directions maps each signal port to INPUT, OUTPUT or INOUT. Without it
    the directions come from the cell's topology template.
    """
    cell = read_cell(gds)
    if directions is None:
        directions = directions_of(cell.name)
    pins, obstructions = abstract(cell, directions)
    out = Path(out_dir) / f"{cell.name}.lef"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(lef_text(cell, pins, obstructions))
    count = sum(len(rects) for rects in obstructions.values())
    print(f"lef: wrote {out} ({len(pins)} pins, {count} obstruction rectangles)")
    return out


def main(args):
    for gds in args.gds:
        write_lef(gds, args.out_dir)
