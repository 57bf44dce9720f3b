"""Layers and drawing rules of the generator, in nm"""

# GDS layers of sky130A (layer, datatype)
DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
NWELL = (64, 20)
NWELL_LABEL = (64, 5)
PWELL_LABEL = (64, 59)
NSDM = (93, 44)
PSDM = (94, 20)
HVTP = (78, 44)
NPC = (95, 20)
AREAID_SC = (81, 4)
BOUNDARY = (235, 4)

# Devices and contacts
GATE_LENGTH = 150
CONTACT = 170                 # licon.1, ct.1
CONTACT_PITCH = 340           # licon.2
DIFF_PAST_CONTACT = 40        # licon.5a, across the gate
DIFF_PAST_CONTACT_END = 60    # licon.5c, along the gate
POLY_END_CAP = 130            # poly.8
POLY_TO_DIFF = 75             # poly.4
LICON_TO_GATE = 55            # licon.11
DIFF_SPACE = 270              # difftap.3
POLY_SPACE = 210              # poly.2
LI_PAST_LICON = 80            # li.5, on the two ends along the column

# Gate contacts
POLY_PAD_WIDTH = 270          # licon.8: 0.05 um each side
POLY_PAD_HEIGHT = 330         # licon.8a: 0.08 um on the two ends
NPC_PAST_LICON = 100          # licon.15
NPC_WIDTH = 270               # npc.1
NPC_SPACE = 270               # npc.2
PAD_LICON_TO_DIFF = 190       # licon.14
PAD_LICON_TO_PDIFF = 235      # licon.9 with psdm.5a, as Magic checks it

# Lowest licon on a signal net's n diffusion and highest on p diffusion: the
# li1 strip, 0.08 um past the licon, keeps 0.17 um to the li1 rails (li.3)
N_SIGNAL_LICON_BOTTOM = 85 + 170 + LI_PAST_LICON
P_SIGNAL_LICON_TOP = 2720 - 85 - 170 - LI_PAST_LICON

# Wires and mcons
LI_WIDTH = 170                # li.1
LI_SPACE = 170                # li.3
MET1_WIDTH = 140              # m1.1
MET1_SPACE = 140              # m1.2
MET1_PAST_MCON = 30           # m1.4
MET1_PAST_MCON_END = 60       # m1.5
MCON_SPACE = 190              # ct.2
MET1_AREA = 83000             # m1.6, nm2

# Routing levels: li1 keeps li.3 to the li1 rails
LEVEL_STEP = 170
LI_LEVELS = tuple(range(340, 2381, LEVEL_STEP))

# Rails
RAIL_MCON_PITCH = 460
RAIL_MCON_OFFSET = 230
