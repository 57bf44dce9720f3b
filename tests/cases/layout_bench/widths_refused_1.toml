# Width set of the review repairs issue: drawn from the sizing loop's search space with a seed
# the project has not used, it was refused by lullclock layout on commit f609afd with "no seed
# routes with 430 nm before every column". The layout benchmark keeps it as a case that must route.
# Widths: fingers times finger width, in um, L = 0.15 um

[lullclock__saff_1]
P1 = { fingers = 1, width = 0.47 }
P2 = { fingers = 2, width = 0.58 }
P3 = { fingers = 2, width = 0.70 }
P4 = { fingers = 1, width = 0.77 }
N1 = { fingers = 1, width = 0.56 }
N2 = { fingers = 1, width = 0.50 }
N3 = { fingers = 2, width = 0.64 }
N4 = { fingers = 2, width = 0.63 }
N6 = { fingers = 1, width = 0.52 }
N7 = { fingers = 1, width = 0.54 }
PXS = { fingers = 2, width = 0.46 }
PXR = { fingers = 1, width = 0.71 }
NXS = { fingers = 2, width = 0.45 }
NXR = { fingers = 1, width = 0.61 }
PDB = { fingers = 2, width = 0.76 }
NDB = { fingers = 1, width = 0.46 }
PI1 = { fingers = 2, width = 0.70 }
NI1 = { fingers = 1, width = 0.49 }
P5 = { fingers = 1, width = 0.51 }
N8 = { fingers = 1, width = 0.65 }
PI2 = { fingers = 1, width = 0.79 }
NI2 = { fingers = 2, width = 0.54 }
PI3 = { fingers = 1, width = 0.50 }
NI3 = { fingers = 1, width = 0.45 }
N5 = { fingers = 1, width = 0.65 }
