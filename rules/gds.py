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


def run(measure, argv):
    """Command-line entry: prints the figures as 'name = value', exits 1 when the check can't run."""
    if len(argv) not in (2, 3):
        print(f"usage: {Path(argv[0]).name} GDS [CELL]", file=sys.stderr)
        return 2
    try:
        figures = measure(*load(*argv[1:]))
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0
