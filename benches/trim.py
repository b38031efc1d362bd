#!/usr/bin/env python3
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import BenchError, Runner, characterise, figures, parameter_text

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim_write.sp"
CODES = range(8)
SAMPLES = 30                 # the wmargin bench's seeds, 1 to 30
WORKERS = 4                  # ngspice runs at once, one thread each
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


PICK = ("picked_code", "first_pass", "no_guard", "no_pass")


def pick(folder, parameters, options=(), plusargs=()):
    """The controller's pick on the model in Icarus; options go to iverilog, plusargs to vvp."""
    folder.mkdir(parents=True, exist_ok=True)
    simulation = folder / "trim_top.vvp"
    sources = [ROOT / "rtl" / "trimctl.sv", ROOT / "model" / "sram64x4_model.sv", ROOT / "benches" / "trim_top.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-s", "trim_top", *options,
                            "-o", str(simulation)] + [str(source) for source in sources],
                           capture_output=True, text=True)
    (folder / "compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed in {folder}")
    result = subprocess.run(["vvp", "-n", str(simulation), f"+sram64x4_params={parameters}", *plusargs],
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
    def nominal(code):
        settings = {"code": code, "low": NOMINAL_WINDOW[0], "high": NOMINAL_WINDOW[1],
                    "steps": NOMINAL_STEPS}
        return runner.ngspice(f"code_{code}", DECK, ("flip_level_mv",), settings=settings)["flip_level_mv"]
    margins = list(pool.map(nominal, CODES))

    # MISMATCH
    centre = margins[SIGMA_CODE] / 1000

    def sample(seed):
        settings = {"code": SIGMA_CODE, "low": round(centre - SAMPLE_HALF_WINDOW, 6),
                    "high": round(centre + SAMPLE_HALF_WINDOW, 6), "steps": SAMPLE_STEPS}
        return runner.ngspice(f"sample_{seed}", DECK, ("flip_level_mv",), settings=settings,
                              header=mismatch_header(header, seed))["flip_level_mv"]
    sampled = pool.map(sample, range(1, SAMPLES + 1))
    values, _ = characterise(runner, ROOT / "benches" / "timing.sp")
    levels = list(sampled)
    spread = sigma(levels)

    # PICK ON THE MODEL
    parameters = work / "production.params"
    parameters.write_text(parameter_text(values, corner) + write_text(margins, spread, vdd, 0.0))
    picked = pick(work / "icarus_production", parameters)
    pool.shutdown()

    production = picked["picked_code"]
    for code, margin in enumerate(margins):
        print(f"margin_mv_{code} = {margin:.2f}")
    print(f"margin_step_mv = {min(b - a for a, b in zip(margins, margins[1:])):.2f}")
    print(f"sigma_mv = {spread:.2f}")
    print(f"sigma_mean_mv = {statistics.mean(levels):.2f}")
    print(f"first_pass = {picked['first_pass']}")
    print(f"picked_code = {production}")
    print(f"code_offset = {abs(production - production_code(ROOT / 'benches' / 'trim_code.inc'))}")
    print(f"pick_margin_mv = {margins[production] - 3 * spread:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
