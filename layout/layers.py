# ------------------------------------------------------------------------------
# layers.py    SG13G2 layer numbers used by the layout scripts
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
POLY        = (5, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
NBULAY      = (32, 0)
TGO         = (44, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
VIA1, VIA2, VIA3, VIA4                 = (19, 0), (29, 0), (49, 0), (66, 0)
TOP_VIA1, TOP_METAL1                   = (125, 0), (126, 0)
TOP_VIA2, TOP_METAL2                   = (133, 0), (134, 0)

# Metals and vias from Metal1 up, each via between the metals beside it
STACK = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5,
         TOP_VIA1, TOP_METAL1, TOP_VIA2, TOP_METAL2]

# Label shapes of a metal share its layer number with datatype 25
def label_of(metal):
    return (metal[0], 25)


# Pin shapes and port labels of a metal use datatype 2
def pin_of(metal):
    return (metal[0], 2)
