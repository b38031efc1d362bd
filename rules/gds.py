import sys
from pathlib import Path

import klayout.db as db


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    """Reads a GDS file and returns its layout and the cell to check, flattened."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name the one to check")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    """All shapes of one GDS layer under the cell, merged, in database units."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


PIN_LAYERS = [(8, 2), (10, 2), (30, 2), (50, 2), (67, 2), (126, 2), (134, 2), (8, 25)]


def check_netlist(layout, cell, path):
    """The netlist's subcircuit of the cell must have exactly the ports that the layout labels, so
    the figures belong to the layout that the netlist was extracted from."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no such netlist: {path}")
    wanted = cell.name.lower()
    ports = None
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == wanted:
            ports = {word.upper() for word in words[2:] if "=" not in word}
    if ports is None:
        raise LayoutError(f"{path} has no subcircuit {cell.name}")
    labels = set()
    for layer in PIN_LAYERS:
        index = layout.find_layer(*layer)
        if index is not None:
            labels |= {shape.text.string.upper() for shape in cell.shapes(index).each() if shape.is_text()}
    if labels != ports:
        raise LayoutError(f"labels of {cell.name} and ports of its netlist differ: "
                          f"{sorted(labels ^ ports)}")


def run(measure, argv):
    """Command-line entry: prints the figures as 'name = value', exits 1 when the check can't run.

    With --netlist FILE, the cell's labels are first held against its extracted subcircuit."""
    args = list(argv[1:])
    netlist = None
    if "--netlist" in args:
        at = args.index("--netlist")
        if at + 1 >= len(args):
            print("error: --netlist needs a file", file=sys.stderr)
            return 2
        netlist = args[at + 1]
        del args[at:at + 2]
    if len(args) not in (1, 2):
        print(f"usage: {Path(argv[0]).name} GDS [CELL] [--netlist FILE]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(*args)
        if netlist:
            check_netlist(layout, cell, netlist)
        figures = measure(layout, cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0
