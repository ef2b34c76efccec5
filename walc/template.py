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
METAL1_SPACE = 180
POLY_SPACE   = 180
POLY_TO_DIFF = 70
METAL1_AREA  = 90000
VIA          = 200
VIA_SIDE     = 5
VIA_END      = 45
METAL2_WIDTH = 200

# columns: source and drain contacts with one gate between neighbours
COLUMN_PITCH = CONTACT + 2 * GATE_TO_CONTACT + GATE_LENGTH

# Drawn shapes keep this far from the cell sides, which leaves the 0.21 um
# diffusion space to a kit cell whose diffusion reaches its own side.
SIDE_MARGIN  = 240

# PMOS diffusion keeps this far from the cell sides. Magic draws pSD 0.18 um
# around it, a kit cell's pSD reaches up to 0.07 um past its own side, and
# pSD.b asks 0.31 um between the two.
PDIFF_SIDE   = 180 + 310 + 70

# vertical Metal2 tracks of the router, from x = 0
METAL2_PITCH = 480

# Metal2 keeps this far from the cell sides, so that a vertical Metal2 wire
# on the router's 0.42 um tracks always finds a track between two cells.
METAL2_SIDE  = 520

# device zones of the lower half; the upper half is the lower one turned
NMOS_TOP     = 1440
NMOS_MAX     = 960
PMOS_BOTTOM  = 2060
PMOS_MAX     = 1240
CHANNEL      = (NMOS_TOP + PMOS_BOTTOM) // 2


def column_x(column, width):
    """Centre of a column counted from the cell's centre line.

    Whole columns hold contacts and half columns hold gates. The centre line
    is the axis of the 180-degree turn, so column c of one half lands on
    column -c of the other at every cell width.
    """
    return width // 2 + round(column * COLUMN_PITCH)


def columns(width):
    """Outermost whole column whose contacts and diffusion fit the cell."""
    room = width // 2 - SIDE_MARGIN - CONTACT // 2 - DIFF_SURROUND
    if room < 0:
        raise ValueError(f"a cell of {width} nm holds no column")
    return room // COLUMN_PITCH


def mirror_y(y):
    return CELL_HEIGHT - y
