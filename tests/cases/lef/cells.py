"""Test cells for the LEF writer, drawn on the row template"""

import gdstk

from lullclock.lef import LAYERS
from lullclock.layout import tech

HEIGHT = 2720

LAYER = {**LAYERS, "diff": tech.DIFF, "poly": tech.POLY, "licon": tech.LICON}

# Output net in nm: two li1 bars joined by a met1 bar
OUTPUT_NET = {
    "li1": [(720, 255, 1050, 1000), (720, 1600, 1050, 2465)],
    "mcon": [(800, 800, 970, 970), (800, 1650, 970, 1820)],
    "met1": [(760, 700, 1010, 1950)],
}

# Unconnected met1 strip in nm, an obstruction
LOOSE_MET1 = (150, 1600, 600, 1740)

# Input's own met1 over most of its li1 pad, joined by one mcon
INPUT_COVER = {
    "mcon": [(400, 1110, 570, 1280)],
    "met1": [(200, 960, 620, 1430)],
}

class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number, texttype = LAYER[layer]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=texttype))


def draw_frame(drawing, width):
    """Draw the boundary, rails, rail contacts, nwell and supply labels"""
    drawing.box("boundary", 0, 0, width, HEIGHT)
    drawing.box("nwell", -190, 1305, width + 190, 2910)
    for centre in (0, HEIGHT):
        drawing.box("met1", 0, centre - 240, width, centre + 240)
        drawing.box("li1", 0, centre - 85, width, centre + 85)
        for x in range(145, width - 170, 460):
            drawing.box("mcon", x, centre - 85, x + 170, centre + 85)
    drawing.label("met1_label", "VGND", 230, 0)
    drawing.label("met1_label", "VPWR", 230, HEIGHT)
    drawing.label("nwell_label", "VPB", 230, HEIGHT)
    drawing.label("pwell_label", "VNB", 230, 0)


def draw_inverter(path, name="test_inv", width=1380, input_name="A", output_name="Y",
                  stubs=(), label_off_metal=False, short=False, drop_output_label=False,
                  input_cover=False, met2=False):
    """Draw an inverter-like cell and write it to path

    stubs names extra ports drawn as lone li1 islands right of the inverter.
    input_cover draws INPUT_COVER. The other options each plant one fault.
    """
    drawing = Drawing(name)
    draw_frame(drawing, width)

    # Draw the devices
    drawing.box("diff", 340, 235, 1010, 885)
    drawing.box("diff", 340, 1485, 1010, 2485)
    drawing.box("poly", 600, 105, 750, 2615)
    drawing.box("poly", 320, 995, 600, 1325)
    drawing.box("licon", 400, 1075, 570, 1245)

    # Tie the sources to the rails
    drawing.box("li1", 340, 1495, 550, 2675)
    drawing.box("li1", 320, 5, 550, 905)

    # Draw the input and the output net
    drawing.box("li1", 320, 1075, 650, 1315)
    for layer, boxes in OUTPUT_NET.items():
        for box in boxes:
            drawing.box(layer, *box)

    # Draw an unconnected met1 strip
    drawing.box("met1", *LOOSE_MET1)

    # Cover the input with its own met1
    if input_cover:
        for layer, boxes in INPUT_COVER.items():
            for box in boxes:
                drawing.box(layer, *box)

    # Label the ports
    if label_off_metal:
        drawing.label("li1_label", input_name, 100, 1800)
    else:
        drawing.label("li1_label", input_name, 485, 1195)
    if not drop_output_label:
        drawing.label("li1_label", output_name, 885, 400)
        drawing.label("li1_label", output_name, 885, 2000)

    # Draw the extra ports
    for index, stub in enumerate(stubs):
        x = 1400 + 460 * index
        drawing.box("li1", x, 1075, x + 250, 1315)
        drawing.label("li1_label", stub, x + 125, 1195)

    # Run the output up to met2
    if met2:
        drawing.box("via", 810, 1530, 960, 1680)
        drawing.box("met2", 780, 1450, 1010, 1760)

    # Short the input to the output through met1
    if short:
        drawing.box("mcon", 400, 1110, 570, 1280)
        drawing.box("met1", 360, 1000, 1010, 1300)

    drawing.library.write_gds(str(path))
    return path
