"""IHP SG13G2 GDS layers (layer, datatype) used by the drawing code and the checks."""
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
MIM = (36, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# Routing metals in order, with their LEF names, pin and text purposes.
METALS = [
    ("Metal1", METAL1, (8, 2), (8, 25)),
    ("Metal2", METAL2, (10, 2), (10, 25)),
    ("Metal3", METAL3, (30, 2), (30, 25)),
    ("Metal4", METAL4, (50, 2), (50, 25)),
    ("Metal5", METAL5, (67, 2), (67, 25)),
    ("TopMetal1", TOPMETAL1, (126, 2), (126, 25)),
    ("TopMetal2", TOPMETAL2, (134, 2), (134, 25)),
]
# Metals and the vias between them, bottom up, for connectivity.
STACK = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2]
