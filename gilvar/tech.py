KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"

# GDS layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
EMWIND = (33, 0)
PWELL_BLOCK = (46, 21)
VIA3 = (49, 0)
METAL4 = (50, 0)
DIGISUB = (60, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
POLYRES = (128, 0)
PR_BOUNDARY = (189, 4)

LABEL_DATATYPE = 25
METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5}
VIAS = {"Via1": VIA1, "Via2": VIA2, "Via3": VIA3, "Via4": VIA4}

# Conductor stack from diffusion up, each via between its two neighbours
STACK = [("Metal1", METAL1), ("Via1", VIA1), ("Metal2", METAL2), ("Via2", VIA2), ("Metal3", METAL3),
         ("Via3", VIA3), ("Metal4", METAL4), ("Via4", VIA4), ("Metal5", METAL5)]

# Kit rules the generators use, in nm
METAL1_MIN_SPACE = 180
METAL2_MIN_SPACE = 210
METAL_MIN_AREA = 144000    # nm2, Metal2 to Metal5 (M2.d to M5.d)
METAL3_MIN_SPACE = 210
VIA1_SIZE = 190
VIA2_SIZE = 190
VIA3_SIZE = 190

# npn13G2 model facts
NPN_EMITTER_LENGTH_UM = 0.9
NPN_EMITTER_WIDTH_UM = 0.07
