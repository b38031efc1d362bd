#!/usr/bin/env python3
"""Score the checkerboard run from the pattern_checks.txt that benches/pattern.sp writes."""
import os
import sys
from pathlib import Path

READS = 128
CELLS = 256


class CheckError(Exception):
    pass


def parse(text):
    vdd = None
    reads, holds, cells, checks = [], [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "vdd" and len(fields) == 2:
                vdd = float(fields[1])
            elif fields[0] in ("read", "check") and len(fields) == 6:
                entry = (int(fields[1]), int(fields[2]), int(fields[3]), int(fields[4]), float(fields[5]))
                (reads if fields[0] == "read" else checks).append(entry)
            elif fields[0] == "hold" and len(fields) == 6:
                holds.append((int(fields[1]), int(fields[2]), int(fields[3]), float(fields[4]), float(fields[5])))
            elif fields[0] == "cell" and len(fields) == 5:
                cells.append((int(fields[1]), int(fields[2]), int(fields[3]), float(fields[4])))
            else:
                raise ValueError
        except ValueError:
            raise CheckError(f"line {number} not understood: {line!r}")
    if vdd is None or vdd <= 0:
        raise CheckError("no supply line")
    if len(reads) != READS:
        raise CheckError(f"{len(reads)} read checks, expected {READS}")
    if len(cells) != CELLS:
        raise CheckError(f"{len(cells)} cells, expected {CELLS}")
    if not checks:
        raise CheckError("no write-then-read check")
    return vdd, reads, holds, cells, checks


def level(volts, vdd):
    return 1 if volts > vdd / 2 else 0


def score(vdd, reads, holds, cells, checks):
    bits_ok = sum(level(volts, vdd) == expected for _, _, _, expected, volts in reads)
    changes = sum(low < vdd / 2 < high for _, _, _, low, high in holds)
    disturbed = sum(level(volts, vdd) != expected for _, _, expected, volts in cells)
    write_read = int(all(level(volts, vdd) == expected for _, _, _, expected, volts in checks))
    return {"bits_ok": bits_ok, "disturbed_cells": disturbed,
            "q_changes_in_writes": changes, "write_read_ok": write_read}


def table(vdd, reads):
    words = {}
    for cycle, address, bit, expected, volts in reads:
        entry = words.setdefault(cycle, [address, [None] * 4, [None] * 4])
        entry[1][bit] = expected
        entry[2][bit] = level(volts, vdd)
    lines = ["cycle  word  row  way  expected  read"]
    for cycle in sorted(words):
        address, expected, got = words[cycle]
        shown = "".join(str(bit) for bit in reversed(expected))
        read = "".join("x" if bit is None else str(bit) for bit in reversed(got))
        mark = "" if shown == read else "  MISS"
        lines.append(f"{cycle:5d}  {address:4d}  {address // 4:3d}  {address % 4:3d}  {shown:>8}  {read:>4}{mark}")
    return "\n".join(lines)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else (Path(folder) / "pattern_checks.txt" if folder else None)
    if path is None:
        print("pattern_check: no SIGNOFF_DIR and no file given", file=sys.stderr)
        return 2
    try:
        if not path.is_file():
            raise CheckError(f"{path} is missing")
        parsed = parse(path.read_text())
    except CheckError as error:
        print(f"pattern_check: {error}", file=sys.stderr)
        return 1
    print(table(parsed[0], parsed[1]))
    for name, value in score(*parsed).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
