"""Post-processing of lclayout's layouts with KLayout"""

import tempfile
from pathlib import Path

import gdstk
import klayout.db as db

from .. import row
from . import tech
from .draw import GDS_TIMESTAMP, GRID

# Layers that lclayout draws and the post-processing keeps, merged
KEPT = (tech.DIFF, tech.POLY, tech.LICON, tech.LI, tech.MCON, tech.MET1)

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")



class PostError(ValueError):
    """An lclayout layout that can't be finished"""


def padded(width):
    """The width padded to whole sites"""
    return -(-width // row.SITE) * row.SITE


def box(x0, y0, x1, y1):
    return db.Box(x0, y0, x1, y1)


def read_cell(path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PostError(f"{path}: can't read the layout: {error}") from None
    if layout.dbu != 0.001:
        raise PostError(f"{path}: database unit {layout.dbu} um, not 0.001 um")
    cell = layout.cell(name)
    if cell is None:
        raise PostError(f"{path}: no cell {name}")
    return layout, cell


def port_labels(layout, cell, ports):
    """Find each signal port's label on li1, as lclayout placed it on the pin"""
    layer = layout.find_layer(*tech.LI_LABEL)
    found = {}
    if layer is not None:
        for shape in cell.shapes(layer).each():
            if shape.is_text() and shape.text_string in ports:
                found.setdefault(shape.text_string, (shape.text_pos.x, shape.text_pos.y))
    return found


def npc_region(licon, poly, diff):
    """npc around every poly contact (licon.15), with gaps narrower than npc.2 closed"""
    contacts = licon.interacting(poly).not_interacting(diff)
    npc = contacts.sized(tech.NPC_PAST_LICON)
    half = tech.NPC_SPACE // 2
    return npc.sized(half).sized(-half).merged()


def post_process(raw_path, name, ports, out_path):
    """Finish lclayout's layout of cell NAME and write it to OUT_PATH; return report lines"""
    layout, cell = read_cell(raw_path, name)
    signals = [port for port in ports if port not in SUPPLIES]
    labels = port_labels(layout, cell, signals)
    missing = [port for port in signals if port not in labels]
    if missing:
        raise PostError(f"{raw_path}: no li1 label for {', '.join(missing)}")

    # Take lclayout's width from its boundary and pad it to whole sites
    boundary = layout.find_layer(*tech.BOUNDARY)
    if boundary is None or cell.shapes(boundary).is_empty():
        raise PostError(f"{raw_path}: no cell boundary on {tech.BOUNDARY}")
    frame = db.Region(cell.shapes(boundary)).bbox()
    if frame.bottom != 0 or frame.top != row.HEIGHT or frame.left != 0:
        raise PostError(f"{raw_path}: boundary {frame} is not a {row.HEIGHT} nm row from x = 0")
    width = padded(frame.width())

    # Merge the kept layers and drop everything else, texts included
    kept = {}
    for layer in KEPT:
        index = layout.find_layer(*layer)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        kept[layer] = region.merged()
    for index in layout.layer_indexes():
        cell.shapes(index).clear()

    # Draw the rails with their mcons, as the generator does
    for y in (0, row.HEIGHT):
        kept[tech.LI].insert(box(0, y - row.RAIL_LI // 2, width, y + row.RAIL_LI // 2))
        kept[tech.MET1].insert(box(0, y - row.RAIL_MET1 // 2, width, y + row.RAIL_MET1 // 2))
        for x in range(tech.RAIL_MCON_OFFSET, width, tech.RAIL_MCON_PITCH):
            half = tech.CONTACT // 2
            kept[tech.MCON].insert(box(x - half, y - half, x + half, y + half))
    npc = npc_region(kept[tech.LICON], kept[tech.POLY], kept[tech.DIFF])
    for layer, region in kept.items():
        cell.shapes(layout.layer(*layer)).insert(region.merged())

    # Draw the frame, wells and implants over the padded width
    frame_shapes = {
        tech.BOUNDARY: box(0, 0, width, row.HEIGHT),
        tech.AREAID_SC: box(0, 0, width, row.HEIGHT),
        tech.NWELL: box(-row.NWELL_PAST_SIDE, row.NWELL_Y[0], width + row.NWELL_PAST_SIDE, row.NWELL_Y[1]),
        tech.NSDM: box(0, row.NSDM_Y[0], width, row.NSDM_Y[1]),
        tech.PSDM: box(0, row.PSDM_Y[0], width, row.PSDM_Y[1]),
        tech.HVTP: box(0, row.HVTP_Y[0], width, row.HVTP_Y[1]),
    }
    for layer, shape in frame_shapes.items():
        cell.shapes(layout.layer(*layer)).insert(shape)
    cell.shapes(layout.layer(*tech.NPC)).insert(npc)

    # Label the ports on li1 and the supplies as the generator does
    label = layout.layer(*tech.LI_LABEL)
    for port in signals:
        x, y = labels[port]
        cell.shapes(label).insert(db.Text(port, x // GRID * GRID, y // GRID * GRID))
    for layer, text, y in ((tech.MET1_LABEL, "VGND", 0), (tech.MET1_LABEL, "VPWR", row.HEIGHT),
                           (tech.NWELL_LABEL, "VPB", row.HEIGHT), (tech.PWELL_LABEL, "VNB", 0)):
        cell.shapes(layout.layer(*layer)).insert(db.Text(text, tech.RAIL_MCON_OFFSET, y))

    # Drop every other cell, then write with the generator's fixed time stamp
    for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
        layout.delete_cell(other)
    write_gds(layout, out_path)
    return [f"post-processing: {frame.width() / 1000:.2f} um padded to {width // row.SITE} sites, "
            f"{width / 1000:.2f} um; rails, npc, wells, implants, labels and boundary drawn"]


def write_gds(layout, out_path):
    """Write the layout through gdstk with the generator's fixed time stamp, so equal layouts give equal bytes"""
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        plain = Path(folder) / "plain.gds"
        layout.write(str(plain))
        library = gdstk.read_gds(str(plain))
    library.name = "lullclock"
    out_path.open("wb").close()
    library.write_gds(out_path, timestamp=GDS_TIMESTAMP)
