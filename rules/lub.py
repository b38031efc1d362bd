"""LU.b: every part of an N+ area outside an NWell lies within 20 um of a substrate tie."""
import sys

import klayout.db as db
import numpy as np

from gds import LayoutError, region, run

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
LIMIT_UM = 20.0
STEP_UM = 0.1   # grid inside the N+ areas; the worst distance reads at most 0.07 um low


def samples(polygon, dbu):
    """Vertices of a polygon and the points of a STEP_UM grid inside it, in um."""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    box = polygon.bbox()
    step = max(1, round(STEP_UM / dbu))
    for x in range(box.left, box.right + 1, step):
        for y in range(box.bottom, box.top + 1, step):
            if polygon.inside(db.Point(x, y)):
                points.append((x, y))
    return np.array(points, float) * dbu


def distances(points, edges):
    """Distance of each point to the nearest of the edges (x1, y1, x2, y2), all in um."""
    start, span = edges[:, :2], edges[:, 2:] - edges[:, :2]
    length = np.maximum((span ** 2).sum(axis=1), 1e-12)
    result = []
    for chunk in np.array_split(points, max(1, len(points) // 2000)):
        offset = chunk[:, None, :] - start[None]
        along = np.clip((offset * span[None]).sum(axis=2) / length[None], 0.0, 1.0)
        gap = offset - along[..., None] * span[None]
        result.append(np.sqrt((gap ** 2).sum(axis=2)).min(axis=1))
    return np.concatenate(result)


def measure(layout, cell):
    dbu = layout.dbu
    active = region(layout, cell, ACTIV)
    implant = region(layout, cell, PSD)
    well = region(layout, cell, NWELL)
    contacts = region(layout, cell, CONT)

    # N+ AND TIES
    # A tie is contacted P+ active outside every well; N+ is active that is neither P+ nor in a well,
    # so no N+ point lies inside a tie and its distance to the tie's edges is its distance to the tie.
    nplus = (active - implant - well).merged()
    ties = ((active & implant) - well).interacting(contacts).merged()
    if nplus.is_empty():
        raise LayoutError("no N+ area outside an NWell, so the layers or the cell are wrong")
    if ties.is_empty():
        raise LayoutError("no substrate tie")
    edges = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in ties.edges()], float) * dbu

    worst = 0.0
    violations = 0
    for polygon in nplus.each():
        farthest = float(distances(samples(polygon, dbu), edges).max())
        worst = max(worst, farthest)
        violations += farthest > LIMIT_UM
    return {"lub_worst_um": round(worst, 3), "lub_violations": violations}


if __name__ == "__main__":
    sys.exit(run(measure, sys.argv))
