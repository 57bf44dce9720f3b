"""Row template of the generated cells, in nm"""

# Cell frame, as the kit's unithd rows
SITE = 460
HEIGHT = 2720
RAIL_MET1 = 480
RAIL_LI = 170

# Wells and implants
NWELL_Y = (1305, 2910)
NWELL_PAST_SIDE = 190
NSDM_Y = (-190, 1015)
PSDM_Y = (1355, 2910)
HVTP_Y = (1250, 2720)

# Diffusion rows: n fingers hang from NDIFF_TOP, p fingers stand on PDIFF_BOTTOM.
# The implant edges match the kit's so that tap cells abut (nsdm.1, psdm.1),
# and NDIFF_TOP keeps the nsdm enclosure of 0.125 um under them. PDIFF_BOTTOM
# keeps Magic's 0.235 um from the gate contacts (licon.9 with psdm.5a).
# NDIFF_BOTTOM and PDIFF_TOP leave the 0.13 um poly end cap (poly.8) half of
# the 0.21 um poly spacing (poly.2) to the mirrored row across the rail.
NDIFF_TOP = 890
NDIFF_BOTTOM = 235
PDIFF_BOTTOM = 1680
PDIFF_TOP = 2485

# Finger widths accepted by the generator and the model bins
FINGER_MIN = 420
FINGER_STEP = 10
FINGER_MAX = {
    "n": (NDIFF_TOP - NDIFF_BOTTOM) // FINGER_STEP * FINGER_STEP,
    "p": (PDIFF_TOP - PDIFF_BOTTOM) // FINGER_STEP * FINGER_STEP,
}
