"""Row template of the generated cells, in nm"""

# Cell frame, as the kit's unithd rows
SITE = 460
HEIGHT = 2720
RAIL_MET1 = 480
RAIL_LI = 170

# Wells and implants
NWELL_Y = (1305, 2910)
NWELL_PAST_SIDE = 190
NSDM_Y = (-190, 1305)
PSDM_Y = (1305, 2910)
HVTP_Y = (1250, 2720)

# Diffusion rows: n fingers hang from NDIFF_TOP, p fingers stand on PDIFF_BOTTOM.
# NDIFF_TOP keeps 0.34 um from the nwell edge (difftap.9); NDIFF_BOTTOM and
# PDIFF_TOP keep half of 0.27 um from the mirrored rows across the rails
# (difftap.3); PDIFF_BOTTOM clears the gate-contact band (licon.14, npc).
NDIFF_TOP = 965
NDIFF_BOTTOM = 135
PDIFF_BOTTOM = 1635
PDIFF_TOP = 2585

# Finger widths accepted by the generator and the model bins
FINGER_MIN = 420
FINGER_MAX = {"n": NDIFF_TOP - NDIFF_BOTTOM, "p": PDIFF_TOP - PDIFF_BOTTOM}
FINGER_STEP = 10
