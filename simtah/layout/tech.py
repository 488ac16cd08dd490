"""SKY130 layers and rule values."""

# GDS layer and datatype of each drawing layer
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
HVI = (75, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
HVNTM = (125, 20)

# Routing layers, with the pin and label datatypes of each
METAL = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4, "met5": MET5}
PIN = {name: (spec[0], 16) for name, spec in METAL.items()}
LABEL = {name: (spec[0], 5) for name, spec in METAL.items()}

# Manufacturing grid
GRID = 5

# Diffusion and tap
DIFFTAP_2_GATE_WIDTH_HV = 420      # least W of a g5v0d10v5 device
TAP_WIDTH = 290                    # one licon column and its enclosure

# Poly
POLY_8_EXTENSION = 130             # poly beyond diffusion on the far side
GATE_LENGTH_HV = 500               # least L of a g5v0d10v5 device

# Contacts
LICON_1_SIZE = 170
LICON_2_SPACING = 170
LICON_5A_DIFF_ENCLOSURE = 40
LICON_5C_DIFF_ENCLOSURE = 60       # on two opposite sides
LICON_7_TAP_ENCLOSURE = 120        # tap beyond licon in one direction
LICON_8_POLY_ENCLOSURE = 50
LICON_8A_POLY_ENCLOSURE = 80       # on one of two adjacent sides
LICON_14_POLY_TO_DIFF = 190
LICON_15_NPC_ENCLOSURE = 100

# Contacted source or drain strip between gates
SD_WIDTH = LICON_1_SIZE + 2 * LICON_5C_DIFF_ENCLOSURE

# Poly beyond diffusion on the contact side. The PMOS value keeps the poly
# contact 0.27 um from p diffusion, as tried, for licon.9 with psdm.5a.
POLY_HEAD_N = LICON_14_POLY_TO_DIFF + LICON_1_SIZE + LICON_8A_POLY_ENCLOSURE
POLY_HEAD_P = 270 + LICON_1_SIZE + LICON_8A_POLY_ENCLOSURE

# Local interconnect
LI_1_WIDTH = 170
LI_3_SPACING = 170
LI_5_ADJACENT_ENCLOSURE = 80

# Metal contacts and metal 1
CT_1_SIZE = 170
CT_2_SPACING = 190
MET1_1_WIDTH = 140
MET1_2_SPACING = 140
MET1_4_ENCLOSURE = 30
MET1_5_ADJACENT_ENCLOSURE = 60

# Via 1 and metal 2
VIA_1A_SIZE = 150
VIA_2_SPACING = 170
VIA_4A_MET1_ENCLOSURE = 55
VIA_5A_MET1_ADJACENT_ENCLOSURE = 85
MET2_1_WIDTH = 140
MET2_4_ENCLOSURE = 55
MET2_5_ADJACENT_ENCLOSURE = 85

# Via 2 and metal 3
VIA2_1A_SIZE = 200
VIA2_2_SPACING = 200
VIA2_4_MET2_ENCLOSURE = 40
VIA2_5_MET2_ADJACENT_ENCLOSURE = 85
MET3_1_WIDTH = 300
MET3_4_ENCLOSURE = 65

# Via 3 and metal 4
VIA3_1_SIZE = 200
VIA3_2_SPACING = 200
VIA3_4_MET3_ENCLOSURE = 60
VIA3_5_MET3_ADJACENT_ENCLOSURE = 90
MET4_1_WIDTH = 300
MET4_3_ENCLOSURE = 65

# Via 4 and metal 5
VIA4_1_SIZE = 800
VIA4_2_SPACING = 800
VIA4_4_MET4_ENCLOSURE = 190
MET5_1_WIDTH = 1600
MET5_3_ENCLOSURE = 310

# Implants, thick oxide and wells
NSD_5A_ENCLOSURE = 125
PSD_5A_ENCLOSURE = 125
HVNTM_4_ENCLOSURE = 185
HVI_ENCLOSURE = 185                # beyond the outer ring edge
NWELL_RING_ENCLOSURE = 330         # n-well beyond the n+ ring
RING_CLEARANCE = 600               # least diffusion to ring tap

# MIM capacitor
CAPM_1_WIDTH = 1000
CAPM_2A_SPACING = 840
CAPM_UNIT_MINIMUM = CAPM_1_WIDTH   # least side of a unit
CAPM_VIA3_INSET = 300              # via3 inside the capm edge, as tried
CAPM_VIA3_PITCH = 400
CAPM_MET3_BEYOND = 500             # bottom plate beyond the capm, as tried
CAPM_MET4_INSET = 100              # top plate inside the array edge, as tried


def snap(value):
    """Round a length in nm down to the manufacturing grid."""
    return (int(value) // GRID) * GRID
