#!/usr/bin/env python3
import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typical", "slow", "fast", "sf_cold", "fs_hot"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class PlotError(Exception):
    pass


def figures(path):
    if not path.is_file():
        raise PlotError(f"missing bench output {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def series(found, prefix, path):
    values = [found.get(f"{prefix}{code}") for code in range(8)]
    if None in values:
        raise PlotError(f"{path} lacks {prefix}0 to {prefix}7")
    return values


def rows(spec):
    path = spec / "values.csv"
    if not path.is_file():
        raise PlotError(f"missing {path}")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def undershoot(spec, out):
    figure, axes = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        path = spec / "nbl" / corner / "run.log"
        axes.plot(range(8), series(figures(path), "far_mv_", path), marker="o", label=corner)
    axes.axhline(120, color="grey", linestyle="--", linewidth=0.8, label="bound at the top code")
    axes.set_xlabel("trim code")
    axes.set_ylabel("far-cell undershoot (mV)")
    axes.set_title("Bit-line undershoot at the far cell, wcol extracted", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "undershoot_by_code.png", dpi=110)


def margin(spec, out):
    path = spec / "trim" / "slow" / "command.log"
    found = figures(path)
    nominal = series(found, "margin_mv_", path)
    if "sigma_mv" not in found:
        raise PlotError(f"{path} lacks sigma_mv")
    spread = found["sigma_mv"]
    figure, axes = plt.subplots(figsize=(5, 3.4))
    axes.plot(range(8), nominal, marker="o", label="nominal")
    axes.plot(range(8), [value - 3 * spread for value in nominal], marker="s",
              label=f"mean less 3 sigma ({spread:.1f} mV)")
    axes.set_xlabel("trim code")
    axes.set_ylabel("write margin (mV)")
    axes.set_title("Far-cell write margin at slow, 1.08 V, -40 C, wcol extracted", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "write_margin_by_code.png", dpi=110)


def butterfly(spec, out):
    corner = None
    for row in rows(spec):
        if row["row"] == "read_snm":
            value = float(row["value"])
            if corner is None or value < corner[0]:
                corner = (value, row["where"].split(",")[0])
    if corner is None:
        raise PlotError("values.csv has no read_snm row")
    worst = None
    for folder in sorted((spec / "rsnm").glob(f"{corner[1]}_sample_*")):
        found = figures(folder / "post.log")
        if "snm_mv" not in found:
            raise PlotError(f"{folder / 'post.log'} lacks snm_mv")
        if worst is None or found["snm_mv"] < worst[0]:
            worst = (found["snm_mv"], corner[1], folder.name.rsplit("_", 1)[1])
    if worst is None:
        raise PlotError(f"no rsnm samples at {corner[1]}")
    folder = spec / "rsnm" / f"{worst[1]}_sample_{worst[2]}"
    figure, axes = plt.subplots(figsize=(3.8, 3.6))
    for name, swap in (("snm_left.dat", False), ("snm_right.dat", True)):
        path = folder / name
        if not path.is_file():
            raise PlotError(f"missing {path}")
        points = [line.split() for line in path.read_text().splitlines()[1:] if line.split()]
        x = [float(point[0]) for point in points]
        y = [float(point[1]) for point in points]
        axes.plot(y, x, color="C1") if swap else axes.plot(x, y, color="C0")
    axes.set_xlabel("left half input, right half output (V)")
    axes.set_ylabel("left half output, right half input (V)")
    axes.set_title(f"Read butterfly, {worst[1]} sample {worst[2]}: {worst[0]:.1f} mV", fontsize=9)
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "butterfly_worst.png", dpi=110)


def access(spec, out):
    points = []
    for row in rows(spec):
        if row["row"] == "read_access" and row["where"].startswith("slow temp="):
            points.append((float(row["where"].split("=")[1]), float(row["value"])))
    if len(points) < 2:
        raise PlotError("values.csv has fewer than two read_access temperatures at slow")
    points.sort()
    figure, axes = plt.subplots(figsize=(4.4, 3.2))
    axes.plot([point[0] for point in points], [point[1] for point in points], marker="o", label="access bench")
    axes.axhline(4, color="grey", linestyle="--", linewidth=0.8, label="bound")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("word line to Q (ns)")
    axes.set_ylim(0, 4.5)
    axes.set_title("Read access at slow, 1.08 V, wcol extracted", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "access_by_temperature.png", dpi=110)


def margin_by_supply(sweep, out):
    if not sweep.is_file():
        raise PlotError(f"missing {sweep}; make vmin-sweep writes it")
    with sweep.open() as handle:
        points = list(csv.DictReader(handle))
    figure, axes = plt.subplots(figsize=(5, 3.4))
    for code in ("0", "7"):
        for cell, style in (("nominal", "-"), ("shifted", "--")):
            chosen = sorted((float(point["vdd_v"]), float(point["margin_mv"])) for point in points
                            if point["code"] == code and point["cell"] == cell)
            if len(chosen) < 2:
                raise PlotError(f"{sweep} has fewer than two supplies for code {code}, {cell} cell")
            axes.plot([point[0] for point in chosen], [point[1] for point in chosen], style, marker="o",
                      color="C0" if code == "0" else "C1", label=f"code {code}, {cell} cell")
    axes.axhline(0, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("write margin (mV)")
    axes.set_title("Far-cell write margin at slow, -40 C, wcol extracted", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "write_margin_by_supply.png", dpi=110)


def main(arguments):
    if len(arguments) != 3:
        raise PlotError("usage: plots.py SPEC_FOLDER SWEEP_CSV OUT_FOLDER")
    spec, sweep, out = Path(arguments[0]), Path(arguments[1]), Path(arguments[2])
    out.mkdir(parents=True, exist_ok=True)
    undershoot(spec, out)
    margin(spec, out)
    butterfly(spec, out)
    access(spec, out)
    margin_by_supply(sweep, out)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
