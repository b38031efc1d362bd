import math
import sys

import tech
from tech import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2

# GRID
SLOT = 0.41             # half the gate pitch, also the Metal2 and Metal3 pitch
X0 = 1.8                # first diffusion column; the Metal3 band at the left edge stays free
Y0 = 0.7                # bottom of the driver row, above the Metal2 band at the bottom edge
CUT = 0.16
VIA = 0.19
RAIL = 0.36
REACH = VIA / 2 + 0.05  # metal end past a via centre


class Row:
    def __init__(self, base, mirrored, bottom_net, n_bottom, pad, pad_p, p_bottom, vdd_rail, well, implant):
        self.base, self.mirrored, self.bottom_net = base, mirrored, bottom_net
        self.n_bottom, self.pad, self.pad_p, self.p_bottom = n_bottom, pad, pad_p, p_bottom
        self.vdd_rail, self.height = vdd_rail, vdd_rail + RAIL
        self.well, self.implant = well, implant

    def y(self, local):
        return self.base + (self.height - local if self.mirrored else local)


# ROWS
# The driver row has separate pads for its N and P gates, so a pull-down and a pull-up with
# different inputs can share a column.
DRIVER = Row(Y0, False, "NBL", n_bottom=0.60, pad=2.03, pad_p=2.51, p_bottom=2.75, vdd_rail=3.65,
             well=2.40, implant=2.40)
LOGIC_A = Row(DRIVER.y(DRIVER.height) - RAIL, True, "VSS", n_bottom=0.66, pad=1.97, pad_p=None,
              p_bottom=2.40, vdd_rail=3.90, well=2.06, implant=2.08)
LOGIC_B = Row(LOGIC_A.y(0) - RAIL, False, "VSS", n_bottom=0.66, pad=1.97, pad_p=None,
              p_bottom=2.40, vdd_rail=3.90, well=2.06, implant=2.08)
BAR = 1.40              # output joins inside a logic gate
TRACK = (2.55, 2.96, 3.37)

# (first slot, wn, wp, N nets, P nets, gate nets); a gate net pair is (N gate, P gate)
GATES = {
    DRIVER: [
        (0, 1.2, 0.6, ["DL", "NBL"], ["DL", "VDD"], [("G0", "W1B")]),        # MPD0, MPU1
        (4, 0.3, 0.6, ["NBL", "G0"], ["VDD", "G0"], ["W0B"]),                # MGN0, MGP0
        (8, 0.3, 0.6, ["G1", "NBL"], ["G1", "VDD"], ["W1B"]),                # MGN1, MGP1
        (12, 1.2, 0.6, ["NBL", "DLB"], ["VDD", "DLB"], [("G1", "W0B")]),     # MPD1, MPU0
        (16, 0.6, 0.6, ["VSS", "CLG"], ["VDD", "CLG"], [("CLS", "CLO")]),    # MCGS, MCGP
        (20, 0.3, 0, ["CLG", "NBL"], None, ["CLOD"]),                        # MCGN
        (24, 1.2, 0, ["NBL", "VREF", "NBL"], None, ["CLG", "CLG"]),          # MCL1, MCL2
    ],
    LOGIC_A: [
        (0, 0.3, 0.6, ["VSS", "DB"], ["VDD", "DB"], ["D"]),                              # XID
        (4, 0.6, 0.6, ["VSS", None, "W1B"], ["VDD", "W1B", "VDD"], ["D", "WE"]),          # XN1
        (10, 0.6, 0.6, ["W0B", None, "VSS"], ["VDD", "W0B", "VDD"], ["WE", "DB"]),        # XN0
        (16, 0.3, 0.6, ["VSS", "CLO"], ["VDD", "CLO"], ["CLOB"]),                         # XCI
        (20, 0.3, 1.2, ["CLS", "VSS", "CLS"], ["VDD", None, "CLS"], ["CLOB", "CLOD"]),    # XCS
        (26, 0.3, 0.6, ["VSS", "CD1"], ["VDD", "CD1"], ["CLOB"]),                         # XCD1
        (30, 0.3, 0.6, ["VSS", "CD2"], ["VDD", "CD2"], ["CD1"]),                          # XCD2
        (34, 0.3, 0.6, ["VSS", "CLOD"], ["VDD", "CLOD"], ["CD2"]),                        # XCD3
    ],
    LOGIC_B: [(4 * stage, 0.3, 0.6, ["VSS", f"R{stage + 1}"], ["VDD", f"R{stage + 1}"],
               ["BOOST" if stage == 0 else f"R{stage}"]) for stage in range(7)] + [
        (28, 0.9, 0.3, ["VSS", None, None, "CLOB"], ["VDD", "CLOB", "VDD", "CLOB"],
         ["R7", "ASSIST", "BOOST"]),                                                      # XCN
    ],
}

# inverter outputs into the next gate, on Metal1 at pad height
PAD_BARS = {LOGIC_A: [(28, 31), (32, 35)],
            LOGIC_B: [(2, 5), (6, 9), (10, 13), (14, 17), (18, 21), (22, 25), (26, 29)]}

# Metal3 tracks: (row, y, net, via stacks as (slot, terminal), slots where a Metal2 riser lands)
# Terminals: n and p are diffusion contacts, j a joined output column, g a gate pad, gn and gp
# the N and P pads of a split gate.
TRACKS = [
    (DRIVER, 0.80, "VREF", [(26, "n")], []),
    (DRIVER, 1.21, "G0", [(1, "gn"), (6, "j")], []),
    (DRIVER, 1.21, "G1", [(8, "j"), (13, "gn")], []),
    (DRIVER, 1.21, "CLG", [(18, "j"), (20, "n"), (25, "g"), (27, "g")], []),
    (DRIVER, 1.62, "CLS", [(17, "gn")], [24]),
    (DRIVER, 2.85, "W1B", [(1, "gp"), (9, "g")], [6]),
    (DRIVER, 2.85, "CLO", [(17, "gp")], [18]),
    (DRIVER, 3.26, "W0B", [(5, "g"), (13, "gp")], [12]),
    (LOGIC_A, TRACK[0], "D", [(1, "g"), (5, "g")], []),
    (LOGIC_A, TRACK[1], "WE", [(7, "g"), (11, "g")], []),
    (LOGIC_A, TRACK[2], "DB", [(2, "j"), (13, "g")], []),
    (LOGIC_A, TRACK[0], "CLOB", [(17, "g"), (21, "g"), (27, "g")], [34]),
    (LOGIC_A, TRACK[2], "CLOD", [(23, "g"), (36, "j")], [21]),
    (LOGIC_B, TRACK[0], "BOOST", [(1, "g"), (33, "g")], []),
]
PINS_LEFT = ("VREF", "D", "WE", "BOOST")

# Metal2 risers between rows: (slot, end, end); an end is a track height, a terminal or the
# row's bottom rail. Magic's GDS reader merges vias that sit at the minimum space of 0.22, so
# the CLOB riser takes its Via1 at the N contact, clear of the BOOST stack in the next column.
RISERS = [
    (6, (LOGIC_A, "p"), (DRIVER, 2.85)),          # W1B
    (12, (LOGIC_A, "p"), (DRIVER, 3.26)),         # W0B
    (16, (DRIVER, "n"), (LOGIC_A, "rail")),       # VSS of MCGS
    (18, (LOGIC_A, "j"), (DRIVER, 2.85)),         # CLO
    (24, (LOGIC_A, "j"), (DRIVER, 1.62)),         # CLS
    (21, (LOGIC_A, TRACK[2]), (DRIVER, "g")),     # CLOD
    (34, (LOGIC_B, "n"), (LOGIC_A, TRACK[0])),    # CLOB
]

PTAPS = [2, 9, 15, 23, 29, 35]
NTAPS = {DRIVER: [3, 7, 11, 15], LOGIC_A: [23, 31], LOGIC_B: [3, 11, 19, 27]}
SUPPLY_X = (0.8, 0.3)       # VSS and VDD stacks beside the rows, VDD far from DL
RAIL_LEFT = 0.15
NBL_SLOT = 7
ASSIST_SLOT = 31
TOP_BAND = 1.0


def slot_x(slot):
    return round(X0 + slot * SLOT, 3)


def contacts(y1, y2):
    """Centres of the contacts in a diffusion column between y1 and y2."""
    count = max(1, int(round((y2 - y1 - 0.14 + 0.18) / 0.34, 6)))
    first = (y1 + y2) / 2 - (count - 1) * 0.17
    return [first + i * 0.34 for i in range(count)]


def draw(layout):
    cell = layout.create_cell("wdrv")

    def rect(layer, x1, y1, x2, y2):
        return tech.box(layout, cell, layer, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3))

    def local(layer, row, x1, y1, x2, y2):
        return rect(layer, x1, row.y(y1), x2, row.y(y2))

    def square(layer, x, y, size):
        return rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # anchors of every terminal, in the row's own y, for the risers and stacks
    anchors = {}

    # TRANSISTORS
    rights, p_rights, nbl_columns = {}, {}, []
    for row, gates in GATES.items():
        for first, wn, wp, nnets, pnets, inputs in gates:
            columns = [first + 2 * i for i in range(len(nnets))]
            rights[row] = max(rights.get(row, 0), columns[-1])
            if wp:
                p_rights[row] = max(p_rights.get(row, 0), columns[-1])
            nbl_columns += [column for column, net in zip(columns, nnets) if net == "NBL"]
            n_top = row.n_bottom + wn
            p_top = row.p_bottom + wp
            left, right = slot_x(columns[0]) - 0.15, slot_x(columns[-1]) + 0.15
            local(ACTIV, row, left, row.n_bottom, right, n_top)
            if wp:
                local(ACTIV, row, left, row.p_bottom, right, p_top)

            # gates and their pads
            for i, net in enumerate(inputs):
                slot = first + 2 * i + 1
                x = slot_x(slot)
                split = isinstance(net, tuple)
                low = row.n_bottom - 0.18
                high = p_top + 0.18 if wp and not split else row.pad + 0.15
                local(GATPOLY, row, x - 0.065, low, x + 0.065, high)
                pads = [row.pad]
                if split:
                    local(GATPOLY, row, x - 0.065, row.pad_p - 0.15, x + 0.065, p_top + 0.18)
                    pads.append(row.pad_p)
                for pad in pads:
                    local(GATPOLY, row, x - 0.15, pad - 0.15, x + 0.15, pad + 0.15)
                    square(CONT, x, row.y(pad), CUT)
                # split pads keep their Metal1 on the far sides, away from each other
                if split:
                    local(METAL1, row, x - 0.105, row.pad - 0.31, x + 0.105, row.pad + 0.13)
                    local(METAL1, row, x - 0.105, row.pad_p - 0.13, x + 0.105, row.pad_p + 0.31)
                    anchors[row, slot, "gn"] = row.pad
                    anchors[row, slot, "gp"] = row.pad_p
                else:
                    local(METAL1, row, x - 0.105, row.pad - 0.22, x + 0.105, row.pad + 0.22)
                    anchors[row, slot, "g"] = row.pad

            # diffusion contacts, rails and joins
            repeated = {}
            for index, column in enumerate(columns):
                for net in (nnets[index], (pnets or [None] * len(nnets))[index]):
                    if net and net not in ("VDD", row.bottom_net):
                        repeated.setdefault(net, set()).add(column)
            for index, column in enumerate(columns):
                x = slot_x(column)
                nnet = nnets[index]
                pnet = pnets[index] if pnets else None
                spans = []
                if nnet:
                    centres = contacts(row.n_bottom, n_top)
                    for y in centres:
                        square(CONT, x, row.y(y), CUT)
                    low, high = centres[0] - 0.13, centres[-1] + 0.13
                    anchors[row, column, "n"] = centres[0]
                    if nnet == row.bottom_net:
                        low = 0
                    elif high - low < 0.44:
                        high = low + 0.44
                    spans.append([low, high, nnet])
                if pnet:
                    centres = contacts(row.p_bottom, p_top)
                    for y in centres:
                        square(CONT, x, row.y(y), CUT)
                    low, high = centres[0] - 0.13, centres[-1] + 0.13
                    anchors[row, column, "p"] = centres[-1]
                    if pnet == "VDD":
                        high = row.vdd_rail
                    spans.append([low, high, pnet])
                if nnet and nnet == pnet:
                    spans = [[spans[0][0], spans[1][1], nnet]]
                    anchors[row, column, "j"] = anchors[row, column, "p"]
                for span in spans:
                    if len(repeated.get(span[2], ())) > 1:
                        span[0], span[1] = min(span[0], BAR - 0.1), max(span[1], BAR + 0.1)
                    local(METAL1, row, x - 0.105, span[0], x + 0.105, span[1])
            for net, joined in repeated.items():
                if len(joined) > 1:
                    local(METAL1, row, slot_x(min(joined)) - 0.105, BAR - 0.1,
                          slot_x(max(joined)) + 0.105, BAR + 0.1)

    for row, bars in PAD_BARS.items():
        for start, end in bars:
            local(METAL1, row, slot_x(start) - 0.105, row.pad - 0.115, slot_x(end) + 0.105, row.pad + 0.115)

    # RAILS
    right_edge = slot_x(max(rights.values())) + 0.3
    local(METAL1, DRIVER, slot_x(0) - 0.3, 0, slot_x(max(nbl_columns)) + 0.3, RAIL)
    local(METAL1, DRIVER, RAIL_LEFT, DRIVER.vdd_rail, right_edge, DRIVER.height)
    local(METAL1, LOGIC_A, RAIL_LEFT, 0, right_edge, RAIL)
    local(METAL1, LOGIC_B, RAIL_LEFT, LOGIC_B.vdd_rail, slot_x(rights[LOGIC_B]) + 0.3, LOGIC_B.height)

    # TAPS
    for slot in PTAPS:
        x = slot_x(slot)
        local(ACTIV, LOGIC_A, x - 0.22, 0.03, x + 0.22, RAIL - 0.03)
        local(PSD, LOGIC_A, x - 0.35, 0, x + 0.35, RAIL)
        square(CONT, x, LOGIC_A.y(RAIL / 2), CUT)
    for row, slots in NTAPS.items():
        for slot in slots:
            x = slot_x(slot)
            local(ACTIV, row, x - 0.22, row.vdd_rail + 0.03, x + 0.22, row.height - 0.03)
            square(CONT, x, row.y(row.vdd_rail + RAIL / 2), CUT)

    # WELLS AND IMPLANT
    # The upper logic row's well reaches past the shared rail, so taps there are enclosed
    # where the driver row has no PMOS.
    well_top = {DRIVER: DRIVER.height, LOGIC_A: LOGIC_A.height + 0.3, LOGIC_B: LOGIC_B.height + 0.24}
    for row in GATES:
        left, right = slot_x(0) - 0.46, slot_x(p_rights[row]) + 0.46
        local(NWELL, row, left, row.well, right, well_top[row])
        local(PSD, row, left + 0.01, row.implant, right - 0.01, row.vdd_rail)

    # ROUTING
    def stack(x, y):
        """Via1 and Via2 at one point, with a Metal2 pad of the minimum area."""
        square(VIA1, x, y, VIA)
        square(VIA2, x, y, VIA)
        rect(METAL2, x - 0.1, y - 0.37, x + 0.1, y + 0.37)

    def reach(row, slot, terminal, y):
        """Metal1 from a terminal up or down its own column to a via at y (local)."""
        x = slot_x(slot)
        anchor = anchors[row, slot, terminal]
        local(METAL1, row, x - 0.105, min(anchor, y - REACH), x + 0.105, max(anchor, y + REACH))

    pins = {}
    for row, y, net, stacks, risers in TRACKS:
        slots = [slot for slot, _ in stacks] + risers
        for slot, terminal in stacks:
            reach(row, slot, terminal, y)
            stack(slot_x(slot), row.y(y))
        low, high = slot_x(min(slots)) - REACH, slot_x(max(slots)) + REACH
        if high - low < 0.74:
            high = low + 0.74
        if net in PINS_LEFT:
            low = 0
        track = rect(METAL3, low, row.y(y) - 0.1, high, row.y(y) + 0.1)
        if net in PINS_LEFT:
            pins[net] = (METAL3, track)

    for slot, *ends in RISERS:
        x = slot_x(slot)
        heights = []
        for row, where in ends:
            if where == "rail":
                y = RAIL / 2
                square(VIA1, x, row.y(y), VIA)
            elif isinstance(where, str):
                y = anchors[row, slot, where]
                reach(row, slot, where, y)
                square(VIA1, x, row.y(y), VIA)
            else:
                y = where
                square(VIA2, x, row.y(y), VIA)
            heights.append(row.y(y))
        rect(METAL2, x - 0.1, min(heights) - REACH, x + 0.1, max(heights) + REACH)

    # SUPPLIES
    vss_x, vdd_x = SUPPLY_X
    vss_y = LOGIC_A.y(RAIL / 2)
    vdd_low = DRIVER.y(DRIVER.vdd_rail + RAIL / 2)
    vdd_high = LOGIC_B.y(LOGIC_B.vdd_rail + RAIL / 2)
    stack(vss_x, vss_y)
    square(VIA1, vdd_x, vdd_low, VIA)
    square(VIA2, vdd_x, vdd_low, VIA)
    square(VIA1, vdd_x, vdd_high, VIA)
    rect(METAL2, vdd_x - 0.1, vdd_low - REACH, vdd_x + 0.1, vdd_high + REACH)
    pins["VSS"] = (METAL3, rect(METAL3, 0, vss_y - 0.13, 1.0, vss_y + 0.13))
    pins["VDD"] = (METAL3, rect(METAL3, 0, vdd_low - 0.13, 1.0, vdd_low + 0.13))
    top = math.ceil((vdd_high + REACH + TOP_BAND) * 100 - 1e-6) / 100

    # BOTTOM PINS
    x = slot_x(NBL_SLOT)
    for dx in (-0.205, 0.205):
        square(VIA1, x + dx, DRIVER.y(RAIL / 2), VIA)
    pins["NBL"] = (METAL2, rect(METAL2, x - 0.31, 0, x + 0.31, DRIVER.y(RAIL) - 0.02))

    x = slot_x(ASSIST_SLOT)
    pad = LOGIC_B.y(LOGIC_B.pad)
    square(VIA1, x, pad, VIA)
    pins["ASSIST"] = (METAL2, rect(METAL2, x - 0.1, 0, x + 0.1, pad + REACH))

    # DATA LINES
    for name, slot in (("DL", 0), ("DLB", 14)):
        x = slot_x(slot)
        reach(DRIVER, slot, "j", anchors[DRIVER, slot, "j"])
        y = DRIVER.y(anchors[DRIVER, slot, "j"])
        square(VIA1, x, y, VIA)
        pins[name] = (METAL2, rect(METAL2, x - 0.1, y - REACH, x + 0.1, top))

    return cell, pins


if __name__ == "__main__":
    tech.write_block(draw, sys.argv[1])
