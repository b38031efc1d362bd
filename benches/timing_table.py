#!/usr/bin/env python3
import csv
import re
import sys

CLASSES = ["cen", "wen", "a", "d"]
FIGURES = ["setup", "hold"]
WHERE = re.compile(r"^(\w+) clk_edge=(\d+(?:\.\d+)?)p$")


def read_values(text):
    """Figures by (row, corner, edge in ps) from signoff's values.csv; a garbled line fails."""
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or "row" not in rows[0] or "where" not in rows[0] or "value" not in rows[0]:
        raise ValueError("not a values.csv with row, where and value")
    values = {}
    for row in rows:
        match = WHERE.match(row["where"].strip())
        if not match:
            raise ValueError(f"no corner and CLK edge in {row['where']!r}")
        key = (row["row"], match.group(1), float(match.group(2)))
        try:
            values[key] = float(row["value"])
        except ValueError:
            values[key] = None
    return values


def table(values, corners, edges):
    """Markdown table and the count of missing figures."""
    header = ["Figure"] + [f"{corner} {edge:g} ps" for corner in corners for edge in edges]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    missing = 0
    for name in CLASSES:
        for figure in FIGURES:
            cells = [f"{figure} {name.upper()}"]
            for corner in corners:
                for edge in edges:
                    value = values.get((f"timing_{figure}_{name}", corner, edge))
                    if value is None:
                        missing += 1
                        cells.append("failed")
                    else:
                        cells.append(f"{value:.3f}".replace("-0.000", "0.000"))
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n", missing


def main(argv):
    if len(argv) != 5:
        print("usage: timing_table.py VALUES_CSV CORNERS EDGES_PS OUT_MD", file=sys.stderr)
        return 2
    corners = argv[2].split(",")
    edges = [float(edge.rstrip("p")) for edge in argv[3].split(",")]
    with open(argv[1]) as handle:
        values = read_values(handle.read())
    text, missing = table(values, corners, edges)
    with open(argv[4], "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    if missing:
        print(f"error: {missing} figures missing or failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
