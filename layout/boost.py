import os
import sys

import klayout.db as db

import tech
from tech import (ACTIV, GATPOLY, PSD, NWELL, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4,
                  VIA4, METAL5, TOPVIA1, TOPMETAL1)

SIDE = 1.5  # MIM side of every unit capacitor (um), in steps of 0.01

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # registers SG13_dev, with cmim

# UNIT ARRAY
TM1_MIN = 1.64                      # TopMetal1 width and space
COVER = max(TM1_MIN, SIDE)          # TopMetal1 over each MIM
PITCH = max(COVER + TM1_MIN, SIDE + 1.2 + 0.24)
PLATE_TOP = SIDE + 1.2              # Metal5 of the lower MIM
MID_BOTTOM = PLATE_TOP + 0.24       # Metal5 of the midpoint
TV_BOTTOM = MID_BOTTOM + 0.1
MID_TM1_TOP = TV_BOTTOM + 0.42 + 0.42
NBL_BOTTOM = MID_TM1_TOP + TM1_MIN
UPPER_MIM = NBL_BOTTOM - min(0.07, SIDE / 2 - 0.63)   # cmim's own TopMetal1 is 1.26 um about its centre
MID_TOP = UPPER_MIM + SIDE + 0.6
HEIGHT = MID_TOP

# weights 4 2 4 1 4 2 4 along the row, as (unit, plate)
ORDER = [(3, 2), (1, 1), (4, 2), (0, 0), (5, 2), (2, 1), (6, 2)]

# LOGIC ROW
SLOT = 0.41                         # half the gate pitch
X0 = 0.6                            # first diffusion column
ARRAY_X = 0.45
N_BOTTOM = 0.55
P_BOTTOM = 2.40
PAD_Y = 1.965                       # gate contacts between the wells
VSS_TOP = 0.37
VDD_RAIL = (4.06, 4.42)
NWELL_Y = (2.06, 5.3)
PSD_Y = (2.08, 5.2)
KEEP_Y = 4.65                       # keeper diffusion
BD_LINE = (5.13, 5.39)
TAP_SLOT = 36

TRACK = {"T0": 2.55, "T1": 2.96, "T2": 3.37, "BD": 3.78, "BOOST": 1.2}
BUS = {0: 1.3, 1: 2.25, 2: 0.35}    # Metal4 plate buses, PLATE0 the shortest in the middle

# (first slot, wn, wp, N nets, P nets, gate nets); a diffusion column every second slot
GATES = [
    (0, 0.3, 0.6, ["ASSIST", "VSS"], ["ASSIST", "VDD"], ["Y"]),                          # XAI
    (4, 0.3, 1.5, ["Y", "VSS", "Y", "VSS"], ["Y", None, None, "VDD"], ["T2", "T1", "T0"]),  # XA
    (12, 0.3, 0.6, ["VSS", "BD1"], ["VDD", "BD1"], ["BOOST"]),                            # XD1
    (16, 0.3, 0.6, ["VSS", "BD2"], ["VDD", "BD2"], ["BD1"]),
    (20, 0.3, 0.6, ["VSS", "BD3"], ["VDD", "BD3"], ["BD2"]),
    (24, 0.3, 0.6, ["VSS", "BD4"], ["VDD", "BD4"], ["BD3"]),
    (28, 0.3, 0.6, ["VSS", "BD5"], ["VDD", "BD5"], ["BD4"]),
    (32, 0.6, 1.2, ["VSS", "BD"], ["VDD", "BD"], ["BD5"]),                                # XD6
    (38, 0.3, 0.3, ["PLATE0", None, "VSS"], ["VDD", "PLATE0", "VDD"], ["BD", "T0"]),      # XP0
    (44, 0.6, 0.6, ["PLATE1", None, "VSS"], ["VDD", "PLATE1", "VDD"], ["BD", "T1"]),      # XP1
    (50, 1.2, 1.2, ["PLATE2", None, "VSS"], ["VDD", "PLATE2", "VDD"], ["BD", "T2"]),      # XP2
]


def slot_x(slot):
    return round(X0 + slot * SLOT, 3)


def draw(layout):
    cell = layout.create_cell("boost")

    def rect(layer, x1, y1, x2, y2):
        return tech.box(layout, cell, layer, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3))

    def square(layer, x, y, size):
        return rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via_stack(x, y, low, high):
        metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
        vias = [VIA1, VIA2, VIA3, VIA4]
        for level in range(low, high):
            square(vias[level - 1], x, y, 0.19)
        for level in range(low, high + 1):
            square(metals[level - 1], x, y, 0.3 if level == 1 else 0.38)

    def contacts(x, y1, y2):
        count = max(1, int((y2 - y1 - 0.14 + 0.18) // 0.34))
        first = (y1 + y2) / 2 - (count - 1) * 0.17
        for i in range(count):
            square(CONT, x, first + i * 0.34, 0.16)
        return first - 0.13, first + (count - 1) * 0.34 + 0.13

    right = 0.0

    # TRANSISTORS
    for first, wn, wp, nnets, pnets, inputs in GATES:
        columns = [slot_x(first + 2 * i) for i in range(len(nnets))]
        n_top, p_top = N_BOTTOM + wn, P_BOTTOM + wp
        rect(ACTIV, columns[0] - 0.15, N_BOTTOM, columns[-1] + 0.15, n_top)
        rect(ACTIV, columns[0] - 0.15, P_BOTTOM, columns[-1] + 0.15, p_top)
        right = max(right, columns[-1] + 0.15)
        for i in range(len(inputs)):
            x = slot_x(first + 2 * i + 1)
            rect(GATPOLY, x - 0.065, N_BOTTOM - 0.18, x + 0.065, p_top + 0.18)
            rect(GATPOLY, x - 0.15, PAD_Y - 0.145, x + 0.15, PAD_Y + 0.155)
            square(CONT, x, PAD_Y + 0.005, 0.16)
            rect(METAL1, x - 0.105, PAD_Y - 0.215, x + 0.105, PAD_Y + 0.215)
        for x, nnet, pnet in zip(columns, nnets, pnets):
            if nnet:
                n_low, n_high = contacts(x, N_BOTTOM, n_top)
                rect(METAL1, x - 0.105, 0 if nnet == "VSS" else n_low, x + 0.105, n_high)
            if pnet:
                p_low, p_high = contacts(x, P_BOTTOM, p_top)
                rect(METAL1, x - 0.105, p_low, x + 0.105, VDD_RAIL[1] if pnet == "VDD" else p_high)
            if nnet and nnet == pnet:
                rect(METAL1, x - 0.105, n_low, x + 0.105, p_high)

    # KEEPERS
    # one under each unit, its drain stacked straight up to the midpoint plate
    keepers = []
    for column in range(len(ORDER)):
        x = round(ARRAY_X + column * PITCH + 1.0, 3)
        y = KEEP_Y
        rect(ACTIV, x - 0.15, y, x + 0.15, y + 0.3)
        rect(ACTIV, x + 0.42, y, x + 0.72, y + 0.3)
        rect(ACTIV, x - 0.15, y + 0.075, x + 0.72, y + 0.225)
        rect(GATPOLY, x + 0.22, y - 0.105, x + 0.35, y + 0.76)
        rect(GATPOLY, x + 0.135, y + 0.46, x + 0.435, y + 0.76)
        square(CONT, x, y + 0.15, 0.16)
        square(CONT, x + 0.57, y + 0.15, 0.16)
        square(CONT, x + 0.285, y + 0.61, 0.16)
        rect(METAL1, x - 0.105, VDD_RAIL[1] - 0.02, x + 0.105, y + 0.28)
        via_stack(x + 0.57, y + 0.15, 1, 5)
        keepers.append(x)
    rect(METAL1, keepers[0] + 0.155, BD_LINE[0], keepers[-1] + 0.415, BD_LINE[1])
    right = max(right, keepers[-1] + 0.72)

    # TAPS
    tap = slot_x(TAP_SLOT)
    rect(ACTIV, tap - 0.32, 0.04, tap + 0.32, 0.34)
    rect(PSD, tap - 0.36, 0.01, tap + 0.36, 0.37)
    rect(ACTIV, tap - 0.32, VDD_RAIL[0] + 0.03, tap + 0.32, VDD_RAIL[1] - 0.03)
    for dx in (-0.17, 0.17):
        square(CONT, tap + dx, 0.19, 0.16)
        square(CONT, tap + dx, sum(VDD_RAIL) / 2, 0.16)

    # WELL AND IMPLANT
    left = X0 - 0.15
    rect(NWELL, left - 0.31, NWELL_Y[0], right + 0.31, NWELL_Y[1])
    implant = db.Region(db.Box(round((left - 0.18) * 1000), round(PSD_Y[0] * 1000),
                               round((right + 0.18) * 1000), round(PSD_Y[1] * 1000)))
    implant -= db.Region(db.Box(round((tap - 0.36) * 1000), round(VDD_RAIL[0] * 1000),
                                round((tap + 0.36) * 1000), round(VDD_RAIL[1] * 1000)))
    cell.shapes(layout.layer(*PSD)).insert(implant)

    # RAILS
    rect(METAL1, 0.2, 0, right, VSS_TOP)
    rect(METAL1, 0.2, VDD_RAIL[0], right, VDD_RAIL[1])

    # LOCAL WIRING
    pad_bar = (PAD_Y - 0.115, PAD_Y + 0.115)
    # nor3 drains, and its output into the flag inverter
    rect(METAL1, slot_x(8) - 0.105, N_BOTTOM, slot_x(8) + 0.105, 3.16)
    rect(METAL1, slot_x(4) - 0.105, 2.95, slot_x(8) + 0.105, 3.16)
    rect(METAL1, slot_x(1) - 0.105, pad_bar[0], slot_x(4) + 0.105, pad_bar[1])

    # inverter chain
    for output, gate in ((14, 17), (18, 21), (22, 25), (26, 29), (30, 33)):
        rect(METAL1, slot_x(output) - 0.105, pad_bar[0], slot_x(gate) + 0.105, pad_bar[1])

    def stub(slot, y_from, y_to):
        x = slot_x(slot)
        rect(METAL2, x - 0.1, min(y_from, y_to) - 0.145, x + 0.1, max(y_from, y_to) + 0.145)

    def track(name, x1, x2):
        y = TRACK[name]
        return rect(METAL3, x1, y - 0.1, x2, y + 0.1)

    # inputs from the Metal3 tracks
    for slot, name in ((5, "T2"), (7, "T1"), (9, "T0"), (39, "BD"), (41, "T0"), (45, "BD"),
                       (47, "T1"), (51, "BD"), (53, "T2"), (13, "BOOST")):
        x = slot_x(slot)
        square(VIA1, x, PAD_Y, 0.19)
        stub(slot, PAD_Y, TRACK[name])
        square(VIA2, x, TRACK[name], 0.19)
    pins = {}
    for name, last in (("T0", 41), ("T1", 47), ("T2", 53), ("BOOST", 13)):
        track(name, 0, slot_x(last) + 0.145)
        pins[name] = (METAL3, db.DBox(0, TRACK[name] - 0.1, 1.0, TRACK[name] + 0.1))

    # plate timing output up to the keeper gates
    x = slot_x(34)
    square(VIA1, x, 3.3, 0.19)
    stub(34, 3.3, sum(BD_LINE) / 2)
    square(VIA2, x, TRACK["BD"], 0.19)
    square(VIA1, x, sum(BD_LINE) / 2, 0.19)
    track("BD", x - 0.145, slot_x(51) + 0.145)

    # plate drivers onto the Metal4 buses
    bus_ends = {}
    for first, plate in ((38, 0), (44, 1), (50, 2)):
        drain, tie = slot_x(first), slot_x(first + 2)
        y_low, y_high = 0.72, P_BOTTOM + 0.15
        rect(METAL1, drain - 0.15, y_low - 0.16, drain + 0.15, y_low + 0.16)
        rect(METAL1, tie - 0.15, y_high - 0.16, tie + 0.15, y_high + 0.16)
        square(VIA1, drain, y_low, 0.19)
        square(VIA1, tie, y_high, 0.19)
        rect(METAL2, drain - 0.145, y_low - 0.1, tie + 0.1, y_low + 0.1)
        rect(METAL2, tie - 0.1, min(y_low, BUS[plate]) - 0.145, tie + 0.1, y_high + 0.145)
        square(VIA2, tie, BUS[plate], 0.19)
        square(METAL3, tie, BUS[plate], 0.38)
        square(VIA3, tie, BUS[plate], 0.19)
        bus_ends[plate] = [tie]

    # flag up to the top edge
    x = slot_x(0)
    square(VIA1, x, 2.25, 0.19)
    rect(METAL2, x - 0.1, 2.105, x + 0.1, HEIGHT)
    pins["ASSIST"] = (METAL2, db.DBox(x - 0.1, HEIGHT - 1.0, x + 0.1, HEIGHT))

    # supply pins
    for name, low, high, y in (("VSS", 0, VSS_TOP, 0.19), ("VDD",) + VDD_RAIL + (4.24,)):
        square(VIA1, 1.3, y, 0.19)
        square(VIA2, 1.3, y, 0.19)
        rect(METAL2, 1.11, y - 0.19, 1.49, y + 0.19)
        pins[name] = (METAL3, rect(METAL3, 0, low, 1.6, high))

    # UNITS
    mim = layout.create_cell("cmim", "SG13_dev", {"w": f"{SIDE}u", "l": f"{SIDE}u"})
    for column, (_, plate) in enumerate(ORDER):
        x = round(ARRAY_X + column * PITCH, 3)
        middle = x + PLATE_TOP / 2
        for y in (0.6, UPPER_MIM):
            cell.insert(db.DCellInstArray(mim.cell_index(), db.DTrans(db.DVector(x + 0.6, y))))
        # midpoint plate narrowed below the upper MIM, to cut the coupling between midpoints
        rect(METAL5, middle - 0.46, MID_BOTTOM, middle + 0.46, UPPER_MIM - 0.5)
        rect(TOPMETAL1, middle - COVER / 2, 0.6 + SIDE / 2 - COVER / 2, middle + COVER / 2, MID_TM1_TOP)
        square(TOPVIA1, middle, TV_BOTTOM + 0.21, 0.42)
        square(VIA4, middle, BUS[plate], 0.19)
        bus_ends[plate].append(middle)
    for plate, y in BUS.items():
        rect(METAL4, min(bus_ends[plate]) - 0.15, y - 0.15, max(bus_ends[plate]) + 0.15, y + 0.15)

    # NBL
    # The strip covers every midpoint plate to its top and runs half a gap past the end units,
    # so the units see nearly the same fringe from NBL. The TopVia1 sits past the last unit
    # (weight 4), since a tap above the row would load the unit below it and add height.
    first = ARRAY_X + PLATE_TOP / 2
    overhang = PITCH / 2
    tap_x = round(ARRAY_X + 6 * PITCH + PLATE_TOP + 0.24 + 0.31, 3)
    tap_y = round(round((NBL_BOTTOM + MID_TOP) / 0.01) * 0.005, 3)
    rect(TOPMETAL1, first - overhang, NBL_BOTTOM, tap_x + 0.63, MID_TOP)
    rect(METAL5, tap_x - 0.31, tap_y - 0.31, tap_x + 0.31, tap_y + 0.31)
    square(TOPVIA1, tap_x, tap_y, 0.42)
    via_stack(tap_x, tap_y, 2, 5)
    pins["NBL"] = (METAL2, rect(METAL2, tap_x - 0.19, tap_y - 0.19, tap_x + 0.19, HEIGHT))

    return cell, pins


if __name__ == "__main__":
    tech.write_block(draw, sys.argv[1])
