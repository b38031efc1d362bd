#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import BenchError, Runner

ROOT = Path(__file__).resolve().parent.parent
TRIP_DECK = ROOT / "benches" / "vmin_trip.sp"
WRITE_DECK = ROOT / "benches" / "vmin_write.sp"
WORKERS = 2                        # ngspice runs at once, one thread each
COLUMN = "wcol"
FAR_NETS = ("xc_x15_q", "xc_x15_qb")
ROLES = ("pull_up", "pull_down", "access")
KINDS = ("vth", "mobility", "width", "length")
SHIFT_SIGMAS = 3
DIE = ("ss", 1.08, -40.0)          # the shifted cell is one die, found at slow
CODES = (0, 7)
VMIN_WINDOW = (1.08, 0.50)         # passing end first
VMIN_STEPS = 9                     # 1.13 mV
MARGIN_WINDOW = (-0.16, 0.64)
MARGIN_STEPS = 8                   # 3.125 mV, as the wmargin bench
WINDOW = "400n"                    # the word line falls 261 ns after CLK at 0.55 V
SWEEP_SUPPLIES = (0.70, 0.776, 0.852, 0.928, 1.004, 1.08)
TRIM_SAMPLED_SIGMA_MV = 17.4       # 30 samples of the far cell's flip level at code 0, slow
WRITE_FIGURES = ("supply_v", "q_end_v", "qb_end_v", "word_max_v", "word_end_v", "boost_max_v", "boost_end_v")


# KIT MISMATCH
KIT_PARAMETER = re.compile(r"^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)\s*$",
                           re.IGNORECASE | re.MULTILINE)
KIT_NAMES = {"delvto": "vth", "factuo": "mobility", "dw": "width", "dl": "length"}


def kit_mismatch(text):
    """Per-device mismatch figures of the lv devices from the kit's mismatch parameter file."""
    found = {"nmos": {}, "pmos": {}}
    for device, name, value in KIT_PARAMETER.findall(text):
        try:
            found[device.lower()][KIT_NAMES[name.lower()]] = float(value)
        except ValueError:
            raise BenchError(f"kit mismatch figure {device}_{name} is not a number: {value}") from None
    for device, values in found.items():
        missing = [kind for kind in KINDS if kind not in values]
        if missing:
            raise BenchError(f"kit mismatch file has no {', '.join(missing)} figure for the lv {device}")
    return found


def device_sigmas(kit, device, width, length):
    """One sigma of each parameter of a device of the given drawn size in metres. The threshold
    and mobility figures scale with the root of the area in square microns, W and L do not."""
    if not (width > 0 and length > 0):
        raise BenchError(f"device size {width} by {length} is not positive")
    root_area = math.sqrt(width * length * 1e12)
    figure = kit[device]
    return {"vth": figure["vth"] / root_area, "mobility": figure["mobility"] / root_area,
            "width": figure["width"], "length": figure["length"]}


# SHIFT TO MEAN LESS 3 SIGMA
def combine(sensitivities):
    """Sigma of the flip level, the root of the sum of squares of the one-sigma sensitivities."""
    if not sensitivities:
        raise BenchError("no sensitivities")
    for key, value in sensitivities.items():
        if not math.isfinite(value):
            raise BenchError(f"sensitivity of {key} is not finite")
    total = math.sqrt(sum(value * value for value in sensitivities.values()))
    if total == 0:
        raise BenchError("the flip level moves with no device parameter")
    return total


def shifts(sensitivities, sigmas, count=SHIFT_SIGMAS):
    """Parameter shifts that put the cell at the most probable point of the flip level's mean
    less count sigma: each parameter moves by -count times its share of the total, in its sigmas."""
    total = combine(sensitivities)
    missing = [key for key in sensitivities if key not in sigmas]
    if missing:
        raise BenchError("no sigma for " + ", ".join(f"{device} {kind}" for device, kind in missing))
    return {key: -count * sensitivities[key] / total * sigmas[key] for key in sensitivities}


def parameter_values(offsets):
    """Wrapper parameters of each device from its shifts; the mobility factor is 1 plus its shift."""
    values = {}
    for (device, kind), offset in offsets.items():
        values[(device, kind)] = 1 + offset if kind == "mobility" else offset
    return values


# NETLIST SUBSTITUTION
def wrapper_text(models):
    """Bench-side lv devices that call the kit's PSP cards with a threshold shift, a mobility
    factor and shifted W and L. The kit's own subcircuits fix delvto at 0 outside its mismatch
    sections, so they cannot carry a chosen shift."""
    parm = Path(models) / "sg13g2_moslv_parm.lib"
    if not parm.is_file():
        raise BenchError(f"kit parameter file {parm} is missing")
    text = []
    for device in ("nmos", "pmos"):
        text += [f".subckt vmin_lv_{device} d g s b w=0.15u l=0.13u as=0 ad=0 ps=0 pd=0 ng=1 m=1 trise=0 rfmode=0 pre_layout=1",
                 "+ vth=0 mobility=1 dw=0 dl=0",
                 f".include {parm}",
                 f"Nsg13_lv_{device} d g s b sg13g2_lv_{device}_psp w='w+dw' l='l+dl' as='as' ad='ad' pd='pd' ps='ps'",
                 "+ nf=1 mult=1 dta=trise ngcon=2 delvto='vth' factuo='mobility'",
                 f".ends vmin_lv_{device}"]
    return "\n".join(text) + "\n"


def models_folder(header):
    """The kit's model folder, from the corner header's lv section."""
    for line in header.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and Path(fields[1]).name == "cornerMOSlv.lib":
            return Path(fields[1]).parent
    raise BenchError("the corner header has no cornerMOSlv.lib section")


def logical_lines(text):
    """Netlist lines with their continuations joined, each with the index of its first line."""
    lines = text.splitlines()
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip(), joined[-1][2] + [index])
        else:
            joined.append((index, line, [index]))
    return joined


def far_cell(text):
    """The far cell's six devices in the column subcircuit: {(role, side): (fields, line indices)}.
    The side is the storage node that the device drives."""
    found = {}
    inside = False
    touched = 0
    far = {net.lower() for net in FAR_NETS}
    for index, line, indices in logical_lines(text):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == COLUMN
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside or not keyword.startswith("x") or len(fields) < 6:
            continue
        nodes = [node.lower() for node in fields[1:4]]
        if not far & set(nodes):
            continue
        touched += 1
        model = fields[5].lower()
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise BenchError(f"device {fields[0]} on the far cell is a {fields[5]}, not an lv MOSFET")
        drain_source = [node for node in (nodes[0], nodes[2]) if node in far]
        if len(drain_source) != 1:
            raise BenchError(f"device {fields[0]} does not drive exactly one far-cell node")
        side = "q" if drain_source[0] == FAR_NETS[0].lower() else "qb"
        if model == "sg13_lv_pmos":
            role = "pull_up"
        elif nodes[1] in far:
            role = "pull_down"
        else:
            role = "access"
        if (role, side) in found:
            raise BenchError(f"two {role} devices drive {side} of the far cell")
        found[(role, side)] = (fields, indices)
    if touched != 6 or len(found) != 6:
        raise BenchError(f"found {touched} devices on the far cell of {COLUMN}, expected its six")
    return found


def device_name(role, side):
    return f"{role}_{side}"


def device_size(fields):
    """Drawn W and L of an instance line, in metres."""
    values = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        values[key.lower()] = value
    try:
        return spice_number(values["w"]), spice_number(values["l"])
    except KeyError as missing:
        raise BenchError(f"device {fields[0]} has no {missing} value") from None


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)


def spice_number(word):
    match = NUMBER.match(word.strip("'{}"))
    if not match:
        raise BenchError(f"not a SPICE number: {word}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def cell_sigmas(text, kit):
    """One sigma of every parameter of the far cell's devices, from their drawn sizes."""
    sigmas = {}
    for (role, side), (fields, _) in far_cell(text).items():
        device = "pmos" if fields[5].lower() == "sg13_lv_pmos" else "nmos"
        width, length = device_size(fields)
        for kind, value in device_sigmas(kit, device, width, length).items():
            sigmas[(device_name(role, side), kind)] = value
    return sigmas


def substitute(text, values, wrapper):
    """A copy of the netlist whose far-cell devices are the wrapper devices with the given
    parameter values, and the wrapper's subcircuits added at the end."""
    lines = text.splitlines()
    for (role, side), (fields, indices) in far_cell(text).items():
        name = device_name(role, side)
        settings = " ".join(f"{keyword}={values[(name, kind)]:.6g}"
                            for kind, keyword in zip(KINDS, ("vth", "mobility", "dw", "dl")))
        model = "vmin_lv_pmos" if fields[5].lower() == "sg13_lv_pmos" else "vmin_lv_nmos"
        lines[indices[0]] = " ".join(fields[:5] + [model] + fields[6:]) + " " + settings
        for index in indices[1:]:
            lines[index] = "*"
    return "\n".join(lines) + "\n" + wrapper


# WRITE OUTCOME
def outcome(values):
    """written, cell or timing for one write. The access counts as complete when the word line
    and the boost both rose past VDD/2 and are below it again at the end of the run."""
    missing = [name for name in WRITE_FIGURES if name not in values]
    if missing:
        raise BenchError("write run lacks " + ", ".join(missing))
    half = values["supply_v"] / 2
    if not half > 0:
        raise BenchError(f"supply {values['supply_v']} V is not positive")
    complete = (values["word_max_v"] > half and values["word_end_v"] < half
                and values["boost_max_v"] > half and values["boost_end_v"] < half)
    if not complete:
        return "timing"
    return "written" if values["q_end_v"] - values["qb_end_v"] > half else "cell"


def bisect(passing, failing, steps, trial):
    """Bisect between a passing and a failing end; trial(x) returns an outcome, 'written' being
    a pass. Both outcomes must be seen. Returns the last passing and failing points and the
    outcome at the failing one."""
    start = (passing, failing)
    outcomes = {}
    for _ in range(steps):
        middle = round((passing + failing) / 2, 9)
        result = trial(middle)
        if result not in ("written", "cell", "timing"):
            raise BenchError(f"unknown outcome {result!r}")
        outcomes[middle] = result
        if result == "written":
            passing = middle
        else:
            failing = middle
    if passing == start[0]:
        raise BenchError(f"no point between {start[0]} and {start[1]} passed")
    if failing == start[1]:
        raise BenchError(f"every point between {start[0]} and {start[1]} passed")
    return passing, failing, outcomes[failing]


# RUNS
def trip_parameters(values):
    return {f"{device}_{kind}": value for (device, kind), value in values.items()}


class Bench:
    def __init__(self, work, header, netlist):
        self.work = Path(work)
        self.header = Path(header)
        self.netlist = Path(netlist)
        text = self.netlist.read_text()
        self.models = models_folder(self.header.read_text())
        mismatch = self.models / "sg13g2_moslv_mismatch.lib"
        if not mismatch.is_file():
            raise BenchError(f"kit mismatch file {mismatch} is missing")
        self.kit = kit_mismatch(mismatch.read_text())
        self.sigmas = cell_sigmas(text, self.kit)
        self.wrapper = wrapper_text(self.models)
        devices = self.work / "devices.spice"
        devices.write_text(self.wrapper)
        self.cell = Runner(self.work, self.header, devices)
        self.column = Runner(self.work, self.header, self.netlist)
        self.pool = ThreadPoolExecutor(WORKERS)
        self.zero = {key: (1.0 if key[1] == "mobility" else 0.0) for key in self.sigmas}

    def shifted_column(self, name, values):
        path = self.work / f"{name}.spice"
        path.write_text(substitute(self.netlist.read_text(), values, self.wrapper))
        return Runner(self.work, self.header, path)

    def trip(self, name, values):
        return self.cell.ngspice(f"trip_{name}", TRIP_DECK, ("static_trip_mv",),
                                 parameters=trip_parameters(values))["static_trip_mv"]

    def sensitivities(self):
        """Static trip sensitivity to one sigma of each parameter, by central differences."""
        cases = {"nominal": self.zero}
        for key, sigma in self.sigmas.items():
            for sign, label in ((1, "up"), (-1, "down")):
                values = dict(self.zero)
                values[key] = values[key] + sign * sigma
                cases[f"{key[0]}_{key[1]}_{label}"] = values
        trips = dict(zip(cases, self.pool.map(lambda name: self.trip(name, cases[name]), cases)))
        return trips["nominal"], {key: (trips[f"{key[0]}_{key[1]}_up"] - trips[f"{key[0]}_{key[1]}_down"]) / 2
                                  for key in self.sigmas}

    def write(self, runner, name, supply, code, vref=0.0):
        settings = {"supply": f"{supply:.6g}", "code": code, "tend": WINDOW, "vref": f"{vref:.6g}"}
        return outcome(runner.ngspice(name, WRITE_DECK, WRITE_FIGURES, settings=settings))

    def vmin(self, runner, label, code):
        def trial(supply):
            return self.write(runner, f"vmin_{label}_{code}_{supply * 1000:.1f}", supply, code)
        return bisect(*VMIN_WINDOW, VMIN_STEPS, trial)

    def margin(self, runner, label, supply, code, window=MARGIN_WINDOW, steps=MARGIN_STEPS):
        def trial(vref):
            return self.write(runner, f"margin_{label}_{supply * 1000:.0f}_{code}_{vref * 1000:.2f}", supply, code, vref)
        passing, failing, _ = bisect(*window, steps, trial)
        return 1000 * passing, 1000 * abs(failing - passing)


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None


def shifted_cell(bench):
    nominal_trip, sensitivities = bench.sensitivities()
    kit_sigma = combine(sensitivities)
    offsets = shifts(sensitivities, bench.sigmas)
    values = parameter_values(offsets)
    shifted_trip = bench.trip("shifted", values)
    print("device         parameter  sigma        sensitivity_mv  shift")
    for key in bench.sigmas:
        print(f"{key[0]:<14} {key[1]:<10} {bench.sigmas[key]:<12.4g} {sensitivities[key]:<15.3f} {offsets[key]:.4g}")
    print(f"static_trip_mv = {nominal_trip:.2f}")
    print(f"static_trip_shifted_mv = {shifted_trip:.2f}")
    print(f"kit_sigma_mv = {kit_sigma:.2f}")
    print(f"kit sigma {kit_sigma:.2f} mV against {TRIM_SAMPLED_SIGMA_MV} mV sampled by the trim bench at code 0")
    return values, kit_sigma


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true", help="write margin against VDD for the datasheet")
    arguments = parser.parse_args()
    work, header, netlist, process, vdd, temp = environment()
    if (process, vdd, temp) != DIE:
        raise BenchError(f"the shifted cell is found at {DIE}, not at {process}, {vdd} V, {temp} C")
    bench = Bench(work, header, netlist)
    values, kit_sigma = shifted_cell(bench)
    shifted_column = bench.shifted_column("cells_shifted", values)
    if arguments.sweep:
        sweep(bench, shifted_column)
        return

    # DYNAMIC FLIP LEVEL AND SUBSTITUTION CHECK
    # The copy with zero shifts is written at the last passing and failing levels of the
    # extracted netlist's bisection, which places its flip level in the same step for two runs.
    checks = [(bench.column, "plain"), (shifted_column, "shifted")]
    plain, shifted = bench.pool.map(lambda check: bench.margin(check[0], check[1], vdd, 0), checks)
    zero_column = bench.shifted_column("cells_unshifted", bench.zero)
    levels = (plain[0] / 1000, (plain[0] + plain[1]) / 1000)
    ends = list(bench.pool.map(lambda level: bench.write(zero_column, f"unshifted_{level * 1000:.2f}", vdd, 0, level), levels))
    if ends[0] != "written" or ends[1] == "written":
        raise BenchError(f"with zero shifts the copy gives {ends[0]} and {ends[1]} at {1000 * levels[0]:.2f} and "
                         f"{1000 * levels[1]:.2f} mV, where the extracted netlist is written and then not")
    print(f"flip_level_mv = {plain[0]:.2f}")
    print(f"flip_level_unshifted_mv = {plain[0]:.2f}")
    print(f"flip_level_shifted_mv = {shifted[0]:.2f}")
    print(f"flip_level_drop_mv = {plain[0] - shifted[0]:.2f}")
    print(f"flip_level_drop_sigmas = {(plain[0] - shifted[0]) / kit_sigma:.2f}")

    # WRITE VMIN
    results = dict(zip(CODES, bench.pool.map(lambda code: bench.vmin(shifted_column, "shifted", code), CODES)))
    for code, (passing, failing, first) in results.items():
        print(f"vmin_code{code}_mv = {1000 * passing:.1f}")
        print(f"vmin_code{code}_failing_mv = {1000 * failing:.1f}")
        print(f"vmin_code{code}_cell_fails = {int(first == 'cell')}")
        print(f"vmin_code{code}_timing_fails = {int(first == 'timing')}")
        print(f"below Vmin at code {code} the {first} fails first ({1000 * failing:.1f} mV)")
    low, high = results[CODES[0]][0], results[CODES[-1]][0]
    print(f"vmin_gain_mv = {1000 * (low - high):.1f}")
    bench.pool.shutdown()
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


def sweep(bench, shifted_column):
    cases = [(supply, code, cell) for supply in SWEEP_SUPPLIES for code in CODES for cell in ("nominal", "shifted")]

    def one(case):
        supply, code, cell = case
        runner = bench.column if cell == "nominal" else shifted_column
        return bench.margin(runner, cell, supply, code)
    margins = list(bench.pool.map(one, cases))
    bench.pool.shutdown()
    lines = ["vdd_v,code,cell,margin_mv,resolution_mv"]
    lines += [f"{supply:.3f},{code},{cell},{margin:.2f},{resolution:.3f}"
              for (supply, code, cell), (margin, resolution) in zip(cases, margins)]
    (bench.work / "vmin_sweep.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"sweep_points = {len(cases)}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
