import sys

import klayout.db as db

import boost
import colcore
import tech
import wdrv
from tech import METAL2, METAL3, VIA2, box

# FLOOR PLAN
# The bank sits at the bottom, the write driver above it and the column core on top, all hung on a
# routing channel at the left that carries VSS, VDD and BOOST on vertical Metal2.
CHANNEL = {"VSS": (0.4, 1.0), "VDD": (1.4, 2.0), "BOOST": (2.4, 2.8)}
LEFT = 3.6              # left edge of the widest block
GAP = 2.6               # between blocks, for the NBL, ASSIST, DL and DLB jogs
VIA = 0.19
END = 0.1               # metal past a via at the end of a wire


def grid(value):
    return round(value / 0.005) * 0.005


def place(layout, top, block, x, y):
    cell, pins = block.draw(layout)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    size = cell.dbbox()
    moved = {name: (layer, shape.moved(x, y)) for name, (layer, shape) in pins.items()}
    return moved, db.DBox(x, y, x + size.right, y + size.top)


def via2(layout, top, x, y):
    box(layout, top, VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def vertical(layout, top, x1, x2, y1, y2):
    return box(layout, top, METAL2, x1, y1, x2, y2)


def jog(layout, top, upper, lower, track):
    """Metal2 down from the upper pin, across on Metal3 at the track height, Metal2 down to the lower pin."""
    upper_x, lower_x = upper.center().x, lower.center().x
    half = min(upper.width(), lower.width()) / 2
    vertical(layout, top, upper_x - half, upper_x + half, track - VIA / 2 - END, upper.bottom + 0.01)
    vertical(layout, top, lower_x - half, lower_x + half, lower.top - 0.01, track + VIA / 2 + END)
    if abs(upper_x - lower_x) < 0.6:
        # too close for two vias, so the step stays on Metal2
        vertical(layout, top, min(upper_x, lower_x) - half, max(upper_x, lower_x) + half,
                 track - VIA / 2 - END, track + VIA / 2 + END)
    else:
        box(layout, top, METAL3, min(upper_x, lower_x) - VIA / 2 - END, track - 0.13,
            max(upper_x, lower_x) + VIA / 2 + END, track + 0.13)
        via2(layout, top, upper_x, track)
        via2(layout, top, lower_x, track)


def to_channel(layout, top, name, shape):
    """Runs a left-edge Metal3 pin strap to its channel line and drops a Via2 there."""
    x1, x2 = CHANNEL[name]
    box(layout, top, METAL3, x1, shape.bottom, shape.left + 0.01, shape.top)
    via2(layout, top, (x1 + x2) / 2, shape.center().y)


def draw(layout):
    top = layout.create_cell("wcol")

    # BLOCKS
    bank_pins, bank = place(layout, top, boost, LEFT, 0)
    driver_cell, driver_pins = wdrv.draw(layout)
    driver_box = driver_cell.dbbox()
    # The driver's left edge lines up with the bank's, which keeps the supply straps short; NBL
    # then crosses from the driver's left half to the bank's tap at its right end on Metal3.
    driver_x = LEFT
    driver_y = bank.top + GAP
    top.insert(db.DCellInstArray(driver_cell.cell_index(), db.DTrans(driver_x, driver_y)))
    driver_pins = {name: (layer, shape.moved(driver_x, driver_y)) for name, (layer, shape) in driver_pins.items()}
    driver_top = driver_y + driver_box.top

    # the column's centre line over the middle of the driver's data-line pins, so DL and DLB jog alike
    middle = (driver_pins["DL"][1].center().x + driver_pins["DLB"][1].center().x) / 2
    core_pins, core = place(layout, top, colcore, grid(max(LEFT, middle - colcore.CENTRE)), driver_top + GAP)

    # BLOCK TO BLOCK
    jog(layout, top, driver_pins["NBL"][1], bank_pins["NBL"][1], grid(bank.top + GAP / 3))
    jog(layout, top, driver_pins["ASSIST"][1], bank_pins["ASSIST"][1], grid(bank.top + 2 * GAP / 3))
    jog(layout, top, core_pins["DL"][1], driver_pins["DL"][1], grid(driver_top + GAP / 2))
    jog(layout, top, core_pins["DLB"][1], driver_pins["DLB"][1], grid(driver_top + GAP / 2))

    # CHANNEL
    channel_top = core_pins["VDD"][1].top + END
    rails = {name: vertical(layout, top, x1, x2, 0, channel_top) for name, (x1, x2) in CHANNEL.items()}
    for pins in (bank_pins, driver_pins, core_pins):
        for name in ("VSS", "VDD"):
            to_channel(layout, top, name, pins[name][1])
    for pins in (bank_pins, driver_pins):
        to_channel(layout, top, "BOOST", pins["BOOST"][1])

    # PORTS
    ports = dict(rails)
    for name in ["BL", "BLB", "PREB", "DL", "DLB", "SEL", "SELB"] + [f"WL{row}" for row in range(16)]:
        ports[name] = core_pins[name][1]
    for name in ("D", "WE", "VREF"):
        ports[name] = driver_pins[name][1]
    for name in ("T0", "T1", "T2"):
        ports[name] = bank_pins[name][1]
    layers = {**{name: layer for name, (layer, _) in bank_pins.items()},
              **{name: layer for name, (layer, _) in driver_pins.items()},
              **{name: layer for name, (layer, _) in core_pins.items()},
              **{name: METAL2 for name in CHANNEL}}
    for name, shape in ports.items():
        tech.label(layout, top, name, layers[name], shape)
    return top


if __name__ == "__main__":
    layout = tech.new_layout()
    draw(layout)
    layout.write(sys.argv[1])
