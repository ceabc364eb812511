"""SG13G2 drawing values in nm, taken from the kit's rule tables with some margin."""

GRID = 5

# contacts
CONT = 160
CONT_SPACE = 180
CONT_IN_ACTIV = 70
CONT_IN_POLY = 70
CONT_TO_GATE = 110
POLY_CONT_TO_ACTIV = 140

# transistor rows
GATE_END = 180
MIN_FINGER_W = CONT + 2 * CONT_IN_ACTIV
STRIP = CONT + 2 * CONT_TO_GATE
STRIP_METAL = 260
GATE_PAD = 300
# Gate contacts sit lower than the rule asks, so that their Metal1 stays 0.22 um
# clear of the diagonal corner of the source and drain straps.
GATE_CONT_TOP = -250
PSD_OVER_GATE = 300

# Metal2 tracks, Metal3 trunks and vias
VIA = 190
TRACK = 300
VIA_END = 50
TRUNK = 300

# guard rings
RING_ACTIV = 300
RING_METAL = 260
RING_CONT_PITCH = 600
PSD_OVER_TAP = 100
NWELL_OVER_TAP = 400

# cap_cmim
MIM_MIN = 1140
MIM_MIN_AREA = 1.3e6
MIM_MAX_AREA = 5625e6
MIM_IN_M5 = 600
TOPVIA = 420
TOPVIA_SPACE = 840
TOPVIA_IN_MIM = 360
TOPVIA_IN_TM1 = 420
TM1_MIN = 1640
TM1_OVER_MIM = 60
# Via4 keeps 0.81 um from the MIM, as Magic's rules ask, so the bottom plate
# gets a wider left margin for its Via4 column.
M5_LEFT_MARGIN = 1500
VIA4_COLUMN = -1205
VIA4_PITCH = 500
ISLAND = 1000
ISLAND_RIGHT = -2100
CAP_GAP = 3000

# cap_cmim unit arrays, the kit's own values by rule name
MIM_SPACE = 600  # MIM.b
TM1_TO_MIM = 600  # MIM.e
TM1_SPACE = 1640  # TM1.b
TOPVIA2 = 900  # TV2.a
TOPVIA2_IN_TM1 = 500  # TV2.c
M5_SPACE = 210  # Mn.b
M5_WIDE_SPACE = 240  # Mn.e
M5_WIDE = 390  # Mn.e
M5_WIDE_RUN = 1000  # Mn.e
M5_HUGE_SPACE = 600  # Mn.f
M5_HUGE = 10000  # Mn.f
M5_HUGE_RUN = 10000  # Mn.f
