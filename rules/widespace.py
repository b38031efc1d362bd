"""Space beside wide metal lines: M1.e, Mn.e, Mn.f and TM2.bR, measured on the drawn layout."""
import sys

import klayout.db as db

from gds import LayoutError, region, run

# layer, name, wider than (um), parallel run above (um), least space (um)
RULES = [
    ((8, 0), "M1.e", 0.3, 1.0, 0.22),
    ((10, 0), "M2.e", 0.39, 1.0, 0.24),
    ((30, 0), "M3.e", 0.39, 1.0, 0.24),
    ((50, 0), "M4.e", 0.39, 1.0, 0.24),
    ((67, 0), "M5.e", 0.39, 1.0, 0.24),
    ((10, 0), "M2.f", 10.0, 10.0, 0.6),
    ((30, 0), "M3.f", 10.0, 10.0, 0.6),
    ((50, 0), "M4.f", 10.0, 10.0, 0.6),
    ((67, 0), "M5.f", 10.0, 10.0, 0.6),
    ((134, 0), "TM2.bR", 5.0, 50.0, 5.0),
]
SEARCH_UM = 1.0   # spaces up to this much above the rule are measured; beyond, the margin reads 1.0


def check(layout, cell, layer, wider, run_length, space):
    """Gaps under space + SEARCH_UM between a wide part and other metal of the layer, over a run
    above run_length: their smallest width in um, and how many gaps are under the space."""
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    half = round(wider / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, 0
    # The wide parts lie inside the metal, so shielding would hide every gap.
    limit = round((space + SEARCH_UM) / dbu)
    pairs = metal.separation_check(wide, limit, metrics=db.Region.Projection, shielded=False,
                                   min_projection=round(run_length / dbu) + 1)
    if pairs.is_empty():
        return None, 0
    narrowest = min(pair.distance() for pair in pairs.each()) * dbu
    short = db.EdgePairs([pair for pair in pairs.each() if pair.distance() * dbu < space - 1e-6])
    return narrowest, short.polygons().merged().count()


def measure(layout, cell):
    if all(region(layout, cell, layer).is_empty() for layer, *_ in RULES):
        raise LayoutError("no metal on any of the checked layers, so the layers or the cell are wrong")
    figures = {}
    margin = SEARCH_UM
    violations = 0
    for layer, name, wider, run_length, space in RULES:
        narrowest, missed = check(layout, cell, layer, wider, run_length, space)
        violations += missed
        if narrowest is not None:
            margin = min(margin, narrowest - space)
        figures[f"violations_{name.replace('.', '_').lower()}"] = missed
    figures["space_violations"] = violations
    figures["space_margin_um"] = round(margin, 4)
    return figures


if __name__ == "__main__":
    sys.exit(run(measure, sys.argv))
