#!/usr/bin/env python3
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import (UNDERDRIVE, UNDERDRIVE_WINDOW, BenchError, Runner, characterise, figures, flip_level,
                   margin_text, parameter_text)

ROOT = Path(__file__).resolve().parent.parent
CODES = range(8)
SAMPLES = 30                 # the wmargin bench's seeds, 1 to 30
WORKERS = 4                  # ngspice runs at once, one thread each
GUARD_MV = 50.0              # write margin that the guard step must add
NOMINAL_WINDOW = (0.12, 0.52)  # holds every code's margin at slow (about 0.26 to 0.36 V)
NOMINAL_STEPS = 7            # 3.125 mV
SAMPLE_HALF_WINDOW = 0.1     # about the nominal flip level of the sigma code
SAMPLE_STEPS = 5             # 6.25 mV, which adds about 0.1 mV to a 17 mV sigma
SIGMA_CODE = 0               # the first code that the controller tries
MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")


# MISMATCH HEADER
def mismatch_header(header, seed):
    """The corner header with the kit's mismatch sections and its own seed."""
    lines, switched = [], set()
    for line in header.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and Path(fields[1]).name in MISMATCH_LIBS:
            if fields[2].endswith("_mismatch"):
                raise BenchError(f"header already holds mismatch sections: {line!r}")
            line = f"{fields[0]} {fields[1]} {fields[2]}_mismatch"
            switched.add(Path(fields[1]).name)
        elif fields and fields[0].lower() == ".option" and any(f.startswith("seed=") for f in fields[1:]):
            continue
        lines.append(line)
    missing = [name for name in MISMATCH_LIBS if name not in switched]
    if missing:
        raise BenchError(f"header has no corner section of {', '.join(missing)}")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


# TRIM ARITHMETIC
def guard_step(margins):
    """Fewest codes G that add GUARD_MV of write margin from every code where they fit."""
    for step in range(1, len(margins)):
        if all(margins[code + step] - margins[code] >= GUARD_MV for code in range(len(margins) - step)):
            return step
    raise BenchError("no guard step adds the margin anywhere in the code range")


def sigma(levels):
    """Sample standard deviation of the flip levels."""
    if len(levels) != SAMPLES:
        raise BenchError(f"{len(levels)} samples, expected {SAMPLES}")
    return statistics.stdev(levels)


# PICK ON THE MODEL
def production_code(path):
    """The trim code that the benches run, from the .param line of benches/trim_code.inc."""
    found = re.findall(r"^\.param\s+trim_code\s*=\s*(\d+)\s*$", Path(path).read_text(), re.M)
    if len(found) != 1:
        raise BenchError(f"expected one '.param trim_code=N' line in {path}, found {len(found)}")
    return int(found[0])


def write_text(margins, spread, vdd, vref):
    lines = [f"# trim bench: far-cell write at {vdd:g} V, nominal margins and sigma of {SAMPLES} samples at code {SIGMA_CODE}",
             f"write_sigma_mv {spread:.4g}", f"vref_mv {vref:.4g}"]
    lines += [f"write_margin_mv {vdd:g} {code} {margin:.4g}" for code, margin in enumerate(margins)]
    return "\n".join(lines) + "\n"


def underdrive_text(margins, spread, vdd):
    """The write keys with RA high; the write reference is shared with RA low."""
    return f"# the same with RA high\nwrite_sigma_ra_mv {spread:.4g}\n" + margin_text(margins, vdd)


def sample_window(margin_mv):
    """Window of a sample's search about the nominal flip level of the sigma code."""
    centre = margin_mv / 1000
    return round(centre - SAMPLE_HALF_WINDOW, 6), round(centre + SAMPLE_HALF_WINDOW, 6)


PICK = ("picked_code", "first_pass", "no_guard", "no_pass")


def pick(folder, parameters, guard, options=(), plusargs=(), underdrive=False):
    """The controller's pick on the model in Icarus, with RA high or low; options go to iverilog,
    plusargs to vvp."""
    folder.mkdir(parents=True, exist_ok=True)
    simulation = folder / "trim_top.vvp"
    sources = [ROOT / "rtl" / "trimctl.sv", ROOT / "model" / "sram64x4_model.sv", ROOT / "benches" / "trim_top.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-s", "trim_top", "-P", f"trim_top.G={guard}",
                            *options, "-o", str(simulation)] + [str(source) for source in sources],
                           capture_output=True, text=True)
    (folder / "compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed in {folder}")
    result = subprocess.run(["vvp", "-n", str(simulation), f"+sram64x4_params={parameters}",
                             f"+ra={int(underdrive)}", *plusargs],
                            cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or "FATAL" in log:
        raise BenchError(f"vvp failed in {folder}")
    found = figures(log, PICK)
    return {name: int(found[name]) for name in PICK}


def main():
    try:
        header_file = Path(os.environ["SIGNOFF_HEADER"])
        netlist_file = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set")
    header = header_file.read_text()
    runner = Runner(work, header_file, netlist_file)
    pool = ThreadPoolExecutor(WORKERS)

    # NOMINAL FLIP LEVEL OF EVERY CODE
    nominal = pool.map(lambda code: flip_level(runner, f"code_{code}", code, NOMINAL_WINDOW, NOMINAL_STEPS), CODES)
    nominal_ra = pool.map(lambda code: flip_level(runner, f"code_ra_{code}", code, UNDERDRIVE_WINDOW, NOMINAL_STEPS,
                                                  overrides=UNDERDRIVE), CODES)
    margins = list(nominal)
    margins_ra = list(nominal_ra)

    # MISMATCH
    def sample(seed, underdrive):
        name, level, overrides = ("sample_ra", margins_ra, UNDERDRIVE) if underdrive else ("sample", margins, None)
        return flip_level(runner, f"{name}_{seed}", SIGMA_CODE, sample_window(level[SIGMA_CODE]), SAMPLE_STEPS,
                          header=mismatch_header(header, seed), overrides=overrides)
    sampled = pool.map(lambda seed: sample(seed, False), range(1, SAMPLES + 1))
    sampled_ra = pool.map(lambda seed: sample(seed, True), range(1, SAMPLES + 1))
    values, _ = characterise(runner, ROOT / "benches" / "timing.sp", underdrive=True)
    levels = list(sampled)
    levels_ra = list(sampled_ra)
    spread = sigma(levels)
    spread_ra = sigma(levels_ra)
    guard = guard_step(margins)

    # PICK ON THE MODEL
    # One parameter file holds both modes, and the controller runs once in each.
    parameters = work / "production.params"
    parameters.write_text(parameter_text(values, corner) + write_text(margins, spread, vdd, 0.0)
                          + underdrive_text(margins_ra, spread_ra, vdd))
    picked = pick(work / "icarus_production", parameters, guard)
    picked_ra = pick(work / "icarus_production_ra", parameters, guard, underdrive=True)
    pool.shutdown()

    production = picked["picked_code"]
    for code, margin in enumerate(margins):
        print(f"margin_mv_{code} = {margin:.2f}")
    print(f"margin_step_mv = {min(b - a for a, b in zip(margins, margins[1:])):.2f}")
    print(f"sigma_mv = {spread:.2f}")
    print(f"sigma_mean_mv = {statistics.mean(levels):.2f}")
    print(f"guard_codes = {guard}")
    print(f"first_pass = {picked['first_pass']}")
    print(f"picked_code = {production}")
    print(f"code_offset = {abs(production - production_code(ROOT / 'benches' / 'trim_code.inc'))}")
    print(f"pick_margin_mv = {margins[production] - 3 * spread:.2f}")

    # WITH RA HIGH
    # The controller's guard is one figure for both modes, so the pick with RA high adds the guard
    # found with RA low; guard_codes_ra is what the margins with RA high alone would ask.
    production_ra = picked_ra["picked_code"]
    for code, margin in enumerate(margins_ra):
        print(f"margin_ra_mv_{code} = {margin:.2f}")
    print(f"margin_step_ra_mv = {min(b - a for a, b in zip(margins_ra, margins_ra[1:])):.2f}")
    print(f"sigma_ra_mv = {spread_ra:.2f}")
    print(f"sigma_mean_ra_mv = {statistics.mean(levels_ra):.2f}")
    print(f"guard_codes_ra = {guard_step(margins_ra)}")
    print(f"first_pass_ra = {picked_ra['first_pass']}")
    print(f"guarded_code_ra = {picked_ra['first_pass'] + guard}")
    print(f"picked_code_ra = {production_ra}")
    print(f"pick_margin_ra_mv = {margins_ra[production_ra] - 3 * spread_ra:.2f}")

if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
