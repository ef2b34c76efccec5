# ------------------------------------------------------------------------
# template.py  Double-height WALC cell template and layout rules
# ------------------------------------------------------------------------

# All lengths are integers in nanometres.

# site and rows
SITE_NAME    = "WalcSite"
SITE_WIDTH   = 480
ROW_HEIGHT   = 3780
CELL_HEIGHT  = 2 * ROW_HEIGHT

# rails on Metal1, centred on the row lines
RAIL_WIDTH   = 440
VSS_RAILS    = (0, CELL_HEIGHT)
VDD_RAIL     = ROW_HEIGHT

# NWell band about the middle rail
NWELL_BOTTOM = 1750
NWELL_TOP    = CELL_HEIGHT - NWELL_BOTTOM
NWELL_SIDE   = 240

# tap strips under the rails
TAP_HALF     = 150
TAP_PITCH    = 480
TAP_OFFSET   = 240

# kit rules used by the generator
CONTACT      = 160
CONTACT_GAP  = 180
DIFF_SURROUND = 70
POLY_SURROUND = 70
GATE_LENGTH  = 130
GATE_TO_CONTACT = 110
POLY_ENDCAP  = 180
M1_END       = 50
METAL1_AREA  = 90000
VIA          = 200
VIA_SIDE     = 5
VIA_END      = 45
METAL2_WIDTH = 200

# columns: source and drain contacts with one gate between neighbours
COLUMN_PITCH = CONTACT + 2 * GATE_TO_CONTACT + GATE_LENGTH
COLUMN_ORIGIN = 420

# device zones of the lower half; the upper half is the lower one turned
NMOS_TOP     = 1440
NMOS_MAX     = 960
PMOS_BOTTOM  = 2060
PMOS_MAX     = 1240
CHANNEL      = (NMOS_TOP + PMOS_BOTTOM) // 2


def column_x(column):
    """Centre of a contact column; half-integer columns are gates."""
    return COLUMN_ORIGIN + round(column * COLUMN_PITCH)


def mirror_y(y):
    return CELL_HEIGHT - y
