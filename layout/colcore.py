import sys

import klayout.db as db

import tech
from tech import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2, box

# COLUMN GRID
WIDTH = 4.40
CENTRE = WIDTH / 2
ROW = 1.84              # row pitch; odd rows are mirrored, so rows share bit-line and supply contacts
ROWS = 16

CUT = 0.16              # contact
VIA = 0.19              # via1 and via2

# bit cell, in the cell's own frame: supplies at y = 0, bit-line contacts at y = ROW
N_LEFT, N_RIGHT = 0.45, 0.75        # pull-down and access diffusion
P_LEFT, P_RIGHT = 1.37, 1.67        # pull-up diffusion
NARROW = 0.15
GATE_A, GATE_B = 0.40, 0.80         # gates of the left and right inverters
NODE = 1.13                         # storage node contacts, level on both sides so the bit lines see the same
WORD = 1.55
WORD_X = 1.09                       # word-line poly contact, under its via stack
PAD_A, PAD_B = 2.43, 1.97           # gate contacts of the left and right inverters
WELL = 1.06                         # well edge, 0.31 from both diffusions

# supply and bit-line stripes on Metal2
VSS_STRIPE = (0.04, 0.26)
BL_STRIPE = (0.50, 0.70)
VDD_HALF = 0.12

# column floor plan
DRAIN_Y, SEL_Y, SELB_Y, BIT_Y = 1.00, 1.45, 1.95, 2.40    # mux leg
ARRAY_Y = 3.55
TOP_Y = ARRAY_Y + ROWS * ROW
PRE_Y = TOP_Y + 1.10


def mirrored(x1, x2):
    return WIDTH - x2, WIDTH - x1


def both(layout, cell, layer, x1, y1, x2, y2):
    """Draws a shape and its mirror image about the column's centre line."""
    box(layout, cell, layer, x1, y1, x2, y2)
    box(layout, cell, layer, WIDTH - x2, y1, WIDTH - x1, y2)


def square(layout, cell, layer, x, y, size):
    return box(layout, cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(layout, cell, x, y, direction=1):
    """Poly contact, Via1 and Via2 stacked at one point, with pads that meet the minimum areas.

    The pads end 0.05 past the vias on one side and grow towards the direction given, or sit centred."""
    square(layout, cell, GATPOLY, x, y, 0.30)
    square(layout, cell, CONT, x, y, CUT)
    square(layout, cell, VIA1, x, y, VIA)
    square(layout, cell, VIA2, x, y, VIA)
    if direction:
        end = x - direction * (VIA / 2 + 0.05)
        box(layout, cell, METAL1, end, y - 0.105, end + direction * 0.44, y + 0.105)
        box(layout, cell, METAL2, end, y - 0.14, end + direction * 0.52, y + 0.14)
    else:
        box(layout, cell, METAL1, x - 0.22, y - 0.105, x + 0.22, y + 0.105)
        box(layout, cell, METAL2, x - 0.26, y - 0.14, x + 0.26, y + 0.14)


# BIT CELL
def draw_bitcell(layout):
    cell = layout.create_cell("colcore_bitcell")
    n_mid = (N_LEFT + N_RIGHT) / 2
    p_mid = (P_LEFT + P_RIGHT) / 2
    axs = (n_mid - NARROW / 2, n_mid + NARROW / 2)

    # diffusion: pull-down and access on the outer strips, pull-ups in the well
    for side in (0, 1):
        strips = [(N_LEFT, -0.15, N_RIGHT, NODE + 0.15),
                  (axs[0], NODE, axs[1], ROW),
                  (N_LEFT, ROW - 0.15, N_RIGHT, ROW + 0.15),
                  (P_LEFT, -0.15, P_RIGHT, 0.15),
                  (P_LEFT, 0.15, P_LEFT + NARROW, NODE),
                  (P_LEFT, NODE - 0.15, P_RIGHT, NODE + 0.15)]
        for x1, y1, x2, y2 in strips:
            if side:
                x1, x2 = mirrored(x1, x2)
            box(layout, cell, ACTIV, x1, y1, x2, y2)

    # gates; each inverter's gate runs past the centre to its contact
    for side, y in ((0, GATE_A), (1, GATE_B)):
        parts = [(N_LEFT - 0.18, y - 0.065, PAD_A, y + 0.065),
                 (P_LEFT - 0.18, y - 0.10, P_LEFT + NARROW + 0.18, y + 0.10)]
        for x1, y1, x2, y2 in parts:
            if side:
                x1, x2 = mirrored(x1, x2)
            box(layout, cell, GATPOLY, x1, y1, x2, y2)
    square(layout, cell, GATPOLY, PAD_A, GATE_A, 0.30)
    square(layout, cell, GATPOLY, PAD_B, GATE_B, 0.30)
    square(layout, cell, CONT, PAD_A, GATE_A, CUT)
    square(layout, cell, CONT, PAD_B, GATE_B, CUT)

    # word line, with a via stack up to its Metal3 strap at each access device
    box(layout, cell, GATPOLY, N_LEFT - 0.18, WORD - 0.065, WIDTH - N_LEFT + 0.18, WORD + 0.065)
    stack(layout, cell, WORD_X, WORD)
    stack(layout, cell, WIDTH - WORD_X, WORD, direction=-1)

    # contacts on diffusion
    for x in (n_mid, WIDTH - n_mid, p_mid, WIDTH - p_mid):
        square(layout, cell, CONT, x, 0, CUT)
    for x in (n_mid, WIDTH - n_mid):
        square(layout, cell, CONT, x, ROW, CUT)
    for x in (n_mid, p_mid, WIDTH - p_mid, WIDTH - n_mid):
        square(layout, cell, CONT, x, NODE, CUT)

    # supplies: ground to the outer stripes, VDD to the centre stripe
    vss_x = sum(VSS_STRIPE) / 2
    both(layout, cell, METAL1, vss_x - VIA / 2 - 0.05, -0.12, N_RIGHT - 0.02, 0.12)
    both(layout, cell, VIA1, vss_x - VIA / 2, -VIA / 2, vss_x + VIA / 2, VIA / 2)
    box(layout, cell, METAL1, P_LEFT + 0.02, -0.12, WIDTH - P_LEFT - 0.02, 0.12)
    square(layout, cell, VIA1, CENTRE, 0, VIA)

    # bit-line contacts, shared with the mirrored row above
    both(layout, cell, METAL1, n_mid - 0.145, ROW - 0.16, n_mid + 0.145, ROW + 0.16)
    both(layout, cell, VIA1, n_mid - VIA / 2, ROW - VIA / 2, n_mid + VIA / 2, ROW + VIA / 2)

    # Q to the right inverter's gate, QB to the left inverter's gate
    both(layout, cell, METAL1, n_mid - 0.13, NODE - 0.10, PAD_B + 0.13, NODE + 0.10)
    box(layout, cell, METAL1, PAD_B - 0.13, GATE_B - 0.10, PAD_B + 0.13, NODE)
    box(layout, cell, METAL1, PAD_A - 0.13, GATE_A - 0.10, PAD_A + 0.13, NODE)

    # pull-up implant, ending just below the word-line contacts
    box(layout, cell, PSD, WELL, -0.33, WIDTH - WELL, NODE + 0.33)
    return cell


# TIE ROW
def draw_ties(layout):
    """Substrate and well ties below the array edge at y = 0; mirrored for the top edge."""
    cell = layout.create_cell("colcore_ties")
    low, high = -0.76, -0.36
    mid = (low + high) / 2
    vss_x = sum(VSS_STRIPE) / 2

    both(layout, cell, ACTIV, 0.08, low, 0.58, high)
    both(layout, cell, PSD, 0.05, low - 0.03, 0.61, high + 0.03)
    both(layout, cell, CONT, 0.25, mid - CUT / 2, 0.41, mid + CUT / 2)
    both(layout, cell, METAL1, vss_x - VIA / 2 - 0.05, mid - 0.12, 0.58, mid + 0.12)
    both(layout, cell, VIA1, vss_x - VIA / 2, mid - VIA / 2, vss_x + VIA / 2, mid + VIA / 2)

    box(layout, cell, ACTIV, 1.36, low, WIDTH - 1.36, high)
    for x in (1.52, 1.90, 2.50, 2.88):
        square(layout, cell, CONT, x, mid, CUT)
    box(layout, cell, METAL1, 1.20, mid - 0.12, WIDTH - 1.20, mid + 0.12)
    square(layout, cell, VIA1, CENTRE, mid, VIA)
    square(layout, cell, VIA2, CENTRE, mid, VIA)
    box(layout, cell, METAL3, 0, mid - 0.13, WIDTH, mid + 0.13)

    strap = mid - 0.50
    both(layout, cell, VIA2, vss_x - VIA / 2, strap - VIA / 2, vss_x + VIA / 2, strap + VIA / 2)
    box(layout, cell, METAL3, 0, strap - 0.13, WIDTH, strap + 0.13)
    return cell


# PRECHARGE
def draw_precharge(layout):
    cell = layout.create_cell("colcore_precharge")
    box(layout, cell, ACTIV, CENTRE - 1.05, 0, CENTRE - 0.15, 0.50)
    box(layout, cell, ACTIV, CENTRE + 0.15, 0, CENTRE + 1.05, 0.50)
    box(layout, cell, ACTIV, CENTRE - 1.05, 0, CENTRE + 1.05, 0.30)
    box(layout, cell, PSD, CENTRE - 1.23, -0.30, CENTRE + 1.23, 0.80)

    for x in (-0.60, 0, 0.60):
        box(layout, cell, GATPOLY, CENTRE + x - 0.065, -0.18, CENTRE + x + 0.065, 0.80)
    box(layout, cell, GATPOLY, CENTRE - 0.665, 0.76, CENTRE + 0.665, 1.06)
    stack(layout, cell, CENTRE, 0.91, direction=0)

    for x in (-0.90, 0.90):
        square(layout, cell, CONT, CENTRE + x, 0.25, CUT)
    both(layout, cell, METAL1, CENTRE - 1.00, -0.66, CENTRE - 0.80, 0.38)

    for x in (-0.30, 0.30):
        square(layout, cell, CONT, CENTRE + x, 0.25, CUT)
        square(layout, cell, VIA1, CENTRE + x, 0.25, VIA)
    both(layout, cell, METAL1, CENTRE - 0.405, 0.105, CENTRE - 0.195, 0.545)
    both(layout, cell, METAL2, BL_STRIPE[0], 0.15, CENTRE - 0.155, 0.35)
    box(layout, cell, METAL3, 0, 0.78, WIDTH, 1.04)
    return cell


# MUX LEG
def draw_muxleg(layout):
    """The drain and source contacts sit next to each gate, and Metal1 risers reach the DL and BL bars.

    This keeps the diffusion on BL and DL small, since the gates must sit at two levels for their contacts."""
    cell = layout.create_cell("colcore_muxleg")
    gate_x = 1.11
    legs = (((0.20, 0.80), SEL_Y, (1.19, 1.72)),         # pass NMOS: DL and BL contacts
            ((1.42, 2.02), SELB_Y, (1.65, 2.21)))        # pass PMOS
    for (x1, x2), gate_y, (low, high) in legs:
        mid = (x1 + x2) / 2
        both(layout, cell, ACTIV, x1, low - 0.15, x2, high + 0.15)
        both(layout, cell, CONT, mid - CUT / 2, low - CUT / 2, mid + CUT / 2, low + CUT / 2)
        both(layout, cell, CONT, mid - CUT / 2, high - CUT / 2, mid + CUT / 2, high + CUT / 2)
        both(layout, cell, METAL1, mid - 0.13, DRAIN_Y - 0.12, mid + 0.13, low + 0.13)
        both(layout, cell, METAL1, mid - 0.13, high - 0.13, mid + 0.13, BIT_Y + 0.12)
    box(layout, cell, PSD, 1.11, 1.32, WIDTH - 1.11, 2.54)

    # SEL gates end at their own contacts; one SELB line crosses both pull-up legs
    both(layout, cell, GATPOLY, 0.02, SEL_Y - 0.065, gate_x, SEL_Y + 0.065)
    box(layout, cell, GATPOLY, gate_x, SELB_Y - 0.065, WIDTH - gate_x, SELB_Y + 0.065)
    stack(layout, cell, gate_x, SEL_Y)
    stack(layout, cell, WIDTH - gate_x, SEL_Y, direction=-1)
    stack(layout, cell, gate_x, SELB_Y)
    stack(layout, cell, WIDTH - gate_x, SELB_Y, direction=-1)
    box(layout, cell, METAL3, 0, SEL_Y - 0.13, WIDTH, SEL_Y + 0.13)
    box(layout, cell, METAL3, 0, SELB_Y - 0.13, WIDTH, SELB_Y + 0.13)

    bl_x = sum(BL_STRIPE) / 2
    for y in (DRAIN_Y, BIT_Y):
        both(layout, cell, METAL1, 0.37, y - 0.12, 1.85, y + 0.12)
        both(layout, cell, VIA1, bl_x - VIA / 2, y - VIA / 2, bl_x + VIA / 2, y + VIA / 2)
    both(layout, cell, METAL2, BL_STRIPE[0], 0, BL_STRIPE[1], DRAIN_Y + 0.15)
    return cell


# COLUMN
def draw(layout):
    top = layout.create_cell("colcore")
    bitcell = draw_bitcell(layout)
    ties = draw_ties(layout)
    precharge = draw_precharge(layout)
    muxleg = draw_muxleg(layout)

    top.insert(db.DCellInstArray(muxleg.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(ties.cell_index(), db.DTrans(0, ARRAY_Y)))
    top.insert(db.DCellInstArray(ties.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, TOP_Y))))
    top.insert(db.DCellInstArray(precharge.cell_index(), db.DTrans(0, PRE_Y)))
    for row in range(ROWS):
        if row % 2:
            trans = db.DTrans(db.DTrans.M0, db.DVector(0, ARRAY_Y + (row + 1) * ROW))
        else:
            trans = db.DTrans(0, ARRAY_Y + row * ROW)
        top.insert(db.DCellInstArray(bitcell.cell_index(), trans))

    # wells
    box(layout, top, NWELL, 1.11, 1.19, WIDTH - 1.11, ARRAY_Y - 0.56)
    box(layout, top, NWELL, WELL, ARRAY_Y - 0.56, WIDTH - WELL, TOP_Y + 0.56)
    box(layout, top, NWELL, 0.84, TOP_Y + 0.56, WIDTH - 0.84, PRE_Y + 0.81)

    # Metal2 stripes
    vss_low, vss_high = ARRAY_Y - 1.21, TOP_Y + 1.21
    both(layout, top, METAL2, VSS_STRIPE[0], vss_low, VSS_STRIPE[1], vss_high)
    box(layout, top, METAL2, CENTRE - VDD_HALF, ARRAY_Y - 0.71, CENTRE + VDD_HALF, TOP_Y + 0.71)
    bl = box(layout, top, METAL2, BL_STRIPE[0], BIT_Y - 0.15, BL_STRIPE[1], PRE_Y + 0.35)
    blb = box(layout, top, METAL2, WIDTH - BL_STRIPE[1], BIT_Y - 0.15, WIDTH - BL_STRIPE[0], PRE_Y + 0.35)

    # pins; every Metal3 strap runs the full width
    pins = {"BL": (METAL2, bl), "BLB": (METAL2, blb)}
    for row in range(ROWS):
        y = ARRAY_Y + (row + 1) * ROW - WORD if row % 2 else ARRAY_Y + row * ROW + WORD
        pins[f"WL{row}"] = (METAL3, box(layout, top, METAL3, 0, y - 0.13, WIDTH, y + 0.13))

    pins["PREB"] = (METAL3, strap(PRE_Y + 0.91))
    pins["SEL"] = (METAL3, strap(SEL_Y))
    pins["SELB"] = (METAL3, strap(SELB_Y))
    pins["VDD"] = (METAL3, strap(ARRAY_Y - 0.56))
    pins["VSS"] = (METAL3, strap(ARRAY_Y - 1.06))
    pins["DL"] = (METAL2, db.DBox(BL_STRIPE[0], 0, BL_STRIPE[1], DRAIN_Y + 0.15))
    pins["DLB"] = (METAL2, db.DBox(WIDTH - BL_STRIPE[1], 0, WIDTH - BL_STRIPE[0], DRAIN_Y + 0.15))
    return top, pins


def strap(y):
    return db.DBox(0, y - 0.13, WIDTH, y + 0.13)


if __name__ == "__main__":
    tech.write_block(draw, sys.argv[1])
