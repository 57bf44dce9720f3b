"""lclayout technology file for lullclock's 2.72 um rows on sky130A"""

import inspect
from pathlib import Path

# lclayout reads this file as a module of its own. Values are in nm (db_unit 1 nm).
# Only output_writers needs lclayout, and it is built on first use, so that
# the project's tests can read the rules without lclayout installed.

# Rule values of the kit's design rules, nm or nm2, by rule name
RULES = {
    "difftap.1": 150,   # min difftap width
    "difftap.3": 270,   # min difftap spacing
    "difftap.8": 180,   # min p+ diff enclosure by nwell
    "poly.1a": 150,     # min poly width
    "poly.2": 210,      # min poly spacing
    "poly.4": 75,       # min poly on field spacing to diff
    "poly.8": 130,      # min poly extension past the gate (end cap)
    "licon.1": 170,     # licon width
    "licon.2": 170,     # min licon spacing
    "licon.5c": 60,     # min diff enclosure of licon on one of two opposite sides
    "licon.8a": 80,     # min poly enclosure of licon on one of two opposite sides
    "licon.11": 55,     # min licon spacing to gate
    "licon.14": 190,    # min poly licon spacing to difftap
    "licon.9+psdm.5a": 235,  # min poly licon spacing to p diffusion, as Magic checks it
    "li.1": 170,        # min li width
    "li.3": 170,        # min li spacing
    "li.5": 80,         # min li enclosure of licon on two opposite sides
    "li.6": 56100,      # min li area, nm2
    "ct.1": 170,        # mcon width
    "ct.2": 190,        # min mcon spacing
    "nwell.2a": 1270,   # min nwell spacing
}

# Row template of the unithd site
SITE = 460
HEIGHT = 2720
GATE_PITCH = 3 * SITE // 2    # 1.5 sites, 0.69 um
RAIL_LI = 170                # the generator's li1 rail; post-processing adds the met1 rail

# Layer names of lclayout 0.0.18 (lclayout.layout.layers)
l_ndiffusion = "ndiffusion"
l_pdiffusion = "pdiffusion"
l_nwell = "nwell"
l_pwell = "pwell"
l_nplus = "nplus"
l_pplus = "pplus"
l_poly = "poly"
l_pdiff_contact = "pdiff_contact"
l_ndiff_contact = "ndiff_contact"
l_poly_contact = "poly_contact"
l_metal1 = "metal1"
l_via1 = "via1"
l_metal2 = "metal2"
l_side = "neighbour_cells_horizontal"


def read_layer_map(path):
    """Read the layer map: lclayout layer, GDS layer, GDS datatype, then the kit's name"""
    layers = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) < 3 or not (words[1].isdigit() and words[2].isdigit()):
            raise ValueError(f"{path}:{number}: expected a layer name, a GDS layer and a datatype: {line!r}")
        layers[words[0]] = (int(words[1]), int(words[2]))
    return layers


# Find the layer map beside this file; lclayout loads the file without a module path
HERE = Path(inspect.getframeinfo(inspect.currentframe()).filename).resolve().parent
LAYER_MAP = HERE / "lclayout_sky130.map"
output_map = read_layer_map(LAYER_MAP)

db_unit = 1e-9
transistor_channel_width_sizing = 1

# Devices
gate_length = RULES["poly.1a"]
gate_extension = RULES["poly.8"]
minimum_gate_width_nfet = 420   # the model bins of nfet_01v8 and pfet_01v8_hvt at L = 0.15 um
minimum_gate_width_pfet = 420

# Keep the poly end cap half of poly.2 from the mirrored row, as the generator's NDIFF_BOTTOM
transistor_offset_y = RULES["poly.8"] + (RULES["poly.2"] + 1) // 2

# Cell frame: one gate every 1.5 sites; post-processing pads the width to whole sites
unit_cell_width = GATE_PITCH
unit_cell_height = HEIGHT

# Routing grid: a column on every gate and halfway between gates, where the
# diffusion contacts sit. A finer grid lets a contact sit beside the gate end,
# where lclayout's conflict check blocks that gate's own terminal and the router
# never moves the contact away
routing_grid_pitch_x = GATE_PITCH // 2
routing_grid_pitch_y = RULES["li.1"]
grid_offset_x = routing_grid_pitch_x
grid_offset_y = 0

# Rows of the grid: the rails, then tracks that keep li.3 to the li1 rails, symmetric about the middle.
# Keep the first track 5 nm past li.3, since lclayout counts a touching clearance box as a clash
RAIL_CLEAR = RAIL_LI // 2 + RULES["li.3"] + RULES["li.1"] // 2 + 5
lower = list(range(RAIL_CLEAR, HEIGHT // 2, RULES["li.1"]))
grid_ys = [0] + lower + [HEIGHT // 2] + [HEIGHT - y for y in reversed(lower)] + [HEIGHT]

# Rails: li1 only; post-processing draws the met1 rails and their mcons
power_rail_width = RAIL_LI
power_layer = [l_metal1]
pin_layer = l_metal1
minimum_pin_width = RULES["li.1"]

# Route signals on li1, and on poly between gates where li1 can't cross; diffusion takes contacts only
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
}

connectable_layers = {l_nwell, l_pwell, l_poly}

wire_width = {
    l_ndiffusion: RULES["difftap.1"],
    l_pdiffusion: RULES["difftap.1"],
    l_poly: RULES["poly.1a"],
    l_metal1: RULES["li.1"],
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_poly_contact: RULES["licon.1"],
    l_ndiff_contact: RULES["licon.1"],
    l_pdiff_contact: RULES["licon.1"],
    l_via1: RULES["ct.1"],
}

minimum_width = {
    l_ndiffusion: RULES["difftap.1"],
    l_pdiffusion: RULES["difftap.1"],
    l_poly: RULES["poly.1a"],
    l_metal1: RULES["li.1"],
}

# Push the guard ring that lclayout draws around the side markers, at half their
# largest spacing, clear of the rails' routing nodes; nwell is not routed, so the
# value has no other use
SIDE_GUARD = HEIGHT // 2

# Contacts of two kinds keep li.3 between their li1 pads, which lclayout adds up
# only for contacts of one kind
PAD = RULES["licon.1"] + 2 * RULES["li.5"]
PAD_SPACE = RULES["li.3"] + PAD

# Raise li1 spacing by half a pad's overhang past a wire. lclayout checks a wire
# against another net's contact pad only from the pad's side, and its last
# rerouting pass skips that side, which left li.3 violations beside poly contacts
# at li.3 itself. The whole overhang (250 nm) left the inverter's first placement
# unrouted in 300 iterations; 210 nm drew it clean in signoff's drc and abutment
LI_SPACE = RULES["li.3"] + (PAD - RULES["li.1"]) // 4

# Spacings, with half the rule to the cell's sides so that abutted cells keep the whole rule
min_spacing = {
    (l_ndiffusion, l_ndiffusion): RULES["difftap.3"],
    (l_pdiffusion, l_ndiffusion): RULES["difftap.3"],
    (l_pdiffusion, l_pdiffusion): RULES["difftap.3"],
    (l_ndiffusion, l_poly_contact): RULES["licon.14"],
    (l_pdiffusion, l_poly_contact): RULES["licon.9+psdm.5a"],
    (l_poly, l_ndiffusion): RULES["poly.4"],
    (l_poly, l_pdiffusion): RULES["poly.4"],
    (l_poly, l_poly): RULES["poly.2"],
    (l_poly, l_ndiff_contact): RULES["licon.11"],
    (l_poly, l_pdiff_contact): RULES["licon.11"],
    (l_ndiff_contact, l_ndiff_contact): RULES["licon.2"],
    (l_pdiff_contact, l_pdiff_contact): RULES["licon.2"],
    (l_pdiff_contact, l_ndiff_contact): PAD_SPACE,
    (l_poly_contact, l_ndiff_contact): PAD_SPACE,
    (l_poly_contact, l_pdiff_contact): PAD_SPACE,
    (l_poly_contact, l_poly_contact): RULES["poly.2"] + 2 * RULES["licon.8a"],
    (l_metal1, l_metal1): LI_SPACE,
    (l_via1, l_via1): RULES["ct.2"],
    (l_metal1, l_side): RULES["li.3"] // 2,
    (l_poly, l_side): RULES["poly.2"] // 2,
    (l_side, l_nwell): SIDE_GUARD,
    (l_nwell, l_nwell): RULES["nwell.2a"],
    (l_nwell, l_pwell): 0,
    (l_pwell, l_pwell): RULES["nwell.2a"],
}

# Keep taps out: the cells are tapless, and a tap needs this much well around its contact
NO_TAPS = 100 * HEIGHT

minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): RULES["licon.5c"],
    (l_pdiffusion, l_pdiff_contact): RULES["licon.5c"],
    (l_poly, l_poly_contact): RULES["licon.8a"],
    (l_metal1, l_ndiff_contact): RULES["li.5"],
    (l_metal1, l_pdiff_contact): RULES["li.5"],
    (l_metal1, l_poly_contact): RULES["li.5"],
    (l_metal1, l_via1): 0,
    (l_nwell, l_pdiffusion): RULES["difftap.8"],
    (l_nwell, l_nplus): NO_TAPS,
    (l_pwell, l_pplus): NO_TAPS,
    (l_nplus, l_ndiff_contact): RULES["licon.5c"],
    (l_pplus, l_pdiff_contact): RULES["licon.5c"],
}

minimum_notch = {
    l_ndiffusion: RULES["difftap.3"],
    l_pdiffusion: RULES["difftap.3"],
    l_poly: RULES["poly.2"],
    l_metal1: RULES["li.3"],
}

# Every li1 piece holds a contact's 0.33 um square pad, larger than li.6, so no
# piece needs the minimum-area fix (lclayout's SMT solver, which is slow)
min_area = {}

# Routing costs per nm: poly costs ten times li1, as its resistance is far higher
orientation_change_penalty = 100
weights_horizontal = {l_ndiffusion: 1000, l_pdiffusion: 1000, l_poly: 10, l_metal1: 1}
weights_vertical = {l_ndiffusion: 1000, l_pdiffusion: 1000, l_poly: 10, l_metal1: 1}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 10 ** 9,   # mcon: met1 carries no signal
    (l_metal1, l_nplus): 500,
    (l_metal1, l_pplus): 500,
}
multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}


def __getattr__(name):
    """Build lclayout's writers on first use, since only lclayout needs them"""
    if name == "output_writers":
        from lclayout.writer.gds_writer import GdsWriter
        return [GdsWriter(db_unit=db_unit, output_map=output_map)]
    if name == "via_layers":
        from lclayout.layout.layers import via_layers
        return via_layers
    raise AttributeError(name)
