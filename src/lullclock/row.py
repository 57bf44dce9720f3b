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

# Diffusion rows: n fingers stand on NDIFF_BOTTOM and p fingers hang from
# PDIFF_TOP, so that the band between them holds the gate contacts and the
# poly that joins them. The implant edges match the kit's so that tap cells
# abut (nsdm.1, psdm.1), and NDIFF_TOP keeps the nsdm enclosure of 0.125 um
# over the widest n finger. PDIFF_BOTTOM keeps the nwell enclosure of the
# widest p finger. NDIFF_BOTTOM and PDIFF_TOP leave the 0.13 um poly end cap
# (poly.8) half of the 0.21 um poly spacing (poly.2) to the mirrored row
# across the rail.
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
