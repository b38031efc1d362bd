#!/usr/bin/env python3
import bisect
import math
import os
import sys

MIN_POINTS = 10
RISE_TOLERANCE = 1e-4  # volts an inverter output may rise between sweep steps
ZERO = 1e-9  # volts of separation taken as a crossing


class CurveError(Exception):
    pass


# CURVE FILES

def read_curve(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise CurveError(f"{path}: no such file")
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror})")

    points = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = None
        if values is None and not points and all(_is_name(field) for field in fields):
            continue  # wrdata header
        if values is None or len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}:{number}: expected two numbers (input, output), got '{line.strip()}'")
        points.append((values[0], values[1]))

    if not points:
        raise CurveError(f"{path}: no data")
    if len(points) < MIN_POINTS:
        raise CurveError(f"{path}: only {len(points)} points, at least {MIN_POINTS} are needed")

    if points[0][0] > points[-1][0]:
        points.reverse()
    for previous, point in zip(points, points[1:]):
        if point[0] <= previous[0]:
            raise CurveError(f"{path}: input is not monotonic at {point[0]:g} V")
        if point[1] - previous[1] > RISE_TOLERANCE:
            raise CurveError(f"{path}: output rises from {previous[1]:g} to {point[1]:g} V "
                             f"at input {point[0]:g} V, which no inverter does")
    return points


def _is_name(field):
    try:
        float(field)
    except ValueError:
        return True
    return False


# ROTATION BY 45 DEGREES

def rotate(points):
    root = math.sqrt(2.0)
    return [((x - y) / root, (x + y) / root) for x, y in points]


def interpolate(rotated, keys, u):
    index = bisect.bisect_left(keys, u)
    if index < len(keys) and keys[index] == u:
        return rotated[index][1]
    (u0, v0), (u1, v1) = rotated[index - 1], rotated[index]
    return v0 + (v1 - v0) * (u - u0) / (u1 - u0)


# LARGEST SQUARES

def lobes(left, right):
    # Both curves are drawn with QB on x and Q on y, then rotated so that the
    # diagonal of the largest square in a lobe lies along v.
    first = rotate(left)
    second = sorted(rotate([(output, input) for input, output in right]))
    for name, rotated in (("left", first), ("right", second)):
        if any(later[0] <= earlier[0] for earlier, later in zip(rotated, rotated[1:])):
            raise CurveError(f"the {name} curve folds back when rotated by 45 degrees")

    low = max(first[0][0], second[0][0])
    high = min(first[-1][0], second[-1][0])
    if low >= high:
        raise CurveError("the curves do not overlap, so there is no butterfly")

    grid = sorted({u for u, _ in first + second if low <= u <= high})
    first_keys = [u for u, _ in first]
    second_keys = [u for u, _ in second]
    gap = [interpolate(first, first_keys, u) - interpolate(second, second_keys, u) for u in grid]
    signs = [0 if abs(d) <= ZERO else (1 if d > 0 else -1) for d in gap]

    # Lobes run from the first crossing to the last, which keeps out the tails
    # beyond the stable points. A crossing between grid points is kept as the
    # pair (point after it, point before it).
    crossings = []
    for index, sign in enumerate(signs):
        if sign == 0:
            crossings.append((index, index))
        elif index + 1 < len(signs) and sign * signs[index + 1] < 0:
            crossings.append((index + 1, index))
    if not crossings:
        raise CurveError("the curves never cross, so there is no butterfly")
    if signs[0] > 0 or signs[-1] < 0:
        raise CurveError("a curve leaves the other's sweep range, so a stable point is missing")

    inside = gap[crossings[0][0]:crossings[-1][1] + 1] or [0.0]
    root = math.sqrt(2.0)
    q_high = max(0.0, max(inside)) / root
    q_low = max(0.0, -min(inside)) / root
    return q_high, q_low


# MAIN

def main(arguments):
    if len(arguments) == 2:
        left_path, right_path = arguments
    elif not arguments:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("snm.py: SIGNOFF_DIR is not set and no curve files were given", file=sys.stderr)
            return 2
        left_path = os.path.join(folder, "snm_left.dat")
        right_path = os.path.join(folder, "snm_right.dat")
    else:
        print("usage: snm.py [LEFT RIGHT]", file=sys.stderr)
        return 2

    try:
        q_high, q_low = lobes(read_curve(left_path), read_curve(right_path))
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    margin = min(q_high, q_low)
    if margin == 0.0:
        print("snm.py: a lobe is closed, so the cell holds one state while read", file=sys.stderr)
    print(f"snm_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
