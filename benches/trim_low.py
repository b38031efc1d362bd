#!/usr/bin/env python3
import math
import os
import resource
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import trim
import vmin
from model import BenchError, characterise, parameter_text

ROOT = Path(__file__).resolve().parent.parent
WORKERS = 4                          # ngspice runs at once, one thread each
CODES = range(8)
SAMPLES = 30                         # the wmargin and trim benches' seeds, 1 to 30
SIGMA_CODE = 0                       # as the trim bench
NOMINAL_WINDOW = (-0.16, 0.64)
NOMINAL_STEPS = 8                    # 3.125 mV
SAMPLE_WINDOW = (-0.25, 0.15)        # about the nominal flip level of the sigma code
SAMPLE_STEPS = 8                     # 1.56 mV
CHECK_WINDOW = (-0.10, 0.10)
CHECK_STEPS = 7                      # 1.56 mV
SENSITIVITY_SIGMAS = 2               # each parameter moved by +-2 sigma for its central difference
SENSITIVITY_WINDOW = 0.08            # V either side of the nominal flip level of the sigma code
SENSITIVITY_STEPS = 8                # 0.625 mV, about 0.16 mV on a one-sigma sensitivity
CLOCK_NS = 400.0                     # longer than the write at the low supply (vmin bench window)


# AGREEMENT
def uncertainty(spread, samples):
    """Standard error of 3 sigma estimated from the given number of samples."""
    if samples < 2 or not spread > 0:
        raise BenchError(f"no uncertainty for sigma {spread} from {samples} samples")
    return 3 * spread / math.sqrt(2 * (samples - 1))


def agreement(shifted_mv, nominal_mv, spread, samples):
    """Distance of the shifted cell's margin from the model's figure, nominal margin less 3 sigma,
    in units of that figure's uncertainty; at most 1 agrees."""
    return abs(shifted_mv - (nominal_mv - 3 * spread)) / uncertainty(spread, samples)


def sensitivity(up_mv, down_mv, step_sigmas=SENSITIVITY_SIGMAS):
    """Margin change for one sigma of a parameter, by the central difference of the margins with
    the parameter moved up and down by step_sigmas."""
    if not step_sigmas > 0:
        raise BenchError(f"a central difference needs a positive step, not {step_sigmas}")
    for value in (up_mv, down_mv):
        if value is None or not math.isfinite(value):
            raise BenchError(f"no margin for a central difference: {value}")
    return (up_mv - down_mv) / (2 * step_sigmas)


def middle_supply(vmin_low_code, vmin_high_code):
    """The supply halfway between the write Vmins of code 0 and code 7, where code 0 fails."""
    if not vmin_high_code < vmin_low_code:
        raise BenchError(f"code 7 needs {vmin_high_code * 1000:.1f} mV and code 0 {vmin_low_code * 1000:.1f} mV, "
                         "so no supply lies between them")
    return round((vmin_low_code + vmin_high_code) / 2, 4)


# RUNS
def write_margin(bench, runner, label, supply, code, window, steps, header=None):
    """Highest VREF that still writes the far cell, in mV, by the vmin bench's write deck. None when
    the access itself fails at the easy end of the window, so the cell is never tried."""
    def trial(vref):
        settings = {"supply": f"{supply:.6g}", "code": code, "tend": vmin.WINDOW, "vref": f"{vref:.6g}"}
        name = f"{label}_{code}_{vref * 1000:.2f}"
        return vmin.outcome(runner.ngspice(name, vmin.WRITE_DECK, vmin.WRITE_FIGURES, settings=settings,
                                           header=header))
    easiest = min(window)
    first = trial(easiest)
    if first == "timing":
        return None
    if first != "written":
        raise BenchError(f"{label}: the far cell was not written at code {code} with VREF at {easiest} V")
    passing, _, _ = vmin.bisect(*window, steps, trial)
    return 1000 * passing


def complete(levels):
    """The flip levels of the samples whose access completed; at least two are needed."""
    found = [level for level in levels if level is not None]
    if len(found) < 2:
        raise BenchError(f"only {len(found)} of {len(levels)} samples completed an access")
    return found


def main():
    work, header, netlist, process, vdd, temp = vmin.environment()
    if (process, vdd, temp) != vmin.DIE:
        raise BenchError(f"the shifted cell is found at {vmin.DIE}, not at {process}, {vdd} V, {temp} C")
    bench = vmin.Bench(work, header, netlist)
    pool = ThreadPoolExecutor(WORKERS)

    # SHIFTED CELL AND ITS VMINS
    values, kit_sigma = vmin.shifted_cell(bench)
    shifted = bench.shifted_column("cells_shifted", values)
    vmins = dict(zip(vmin.CODES, pool.map(lambda code: bench.vmin(shifted, "shifted", code)[0], vmin.CODES)))
    supply = middle_supply(vmins[vmin.CODES[0]], vmins[vmin.CODES[-1]])

    # NOMINAL MARGINS AND SIGMA AT THAT SUPPLY
    margins = list(pool.map(lambda code: write_margin(bench, bench.column, "nominal", supply, code,
                                                      NOMINAL_WINDOW, NOMINAL_STEPS), CODES))
    if None in margins:
        raise BenchError(f"the access of the nominal column does not complete at {supply * 1000:.1f} mV")
    centre = margins[SIGMA_CODE] / 1000
    sample_window = (round(centre + SAMPLE_WINDOW[0], 6), round(centre + SAMPLE_WINDOW[1], 6))
    text = Path(header).read_text()
    # A sample whose control does not complete an access at this supply says nothing of its cell;
    # such samples are counted and left out of sigma.
    sampled = list(pool.map(lambda seed: write_margin(bench, bench.column, f"sample_{seed}", supply, SIGMA_CODE,
                                                      sample_window, SAMPLE_STEPS, trim.mismatch_header(text, seed)),
                            range(1, SAMPLES + 1)))
    levels = complete(sampled)
    spread = statistics.stdev(levels)

    # THE SHIFTED CELL AT THIS SUPPLY
    # The cell checked against the model moves along the sensitivities of this write margin itself
    # (code 0 at this supply), by central differences of bisected margins. The cell shifted along
    # the static trip's sensitivities is bisected beside it for comparison.
    keys = list(bench.sigmas)
    fine = (round(centre - SENSITIVITY_WINDOW, 6), round(centre + SENSITIVITY_WINDOW, 6))
    cases = [(key, sign) for key in keys for sign in (1, -1)]

    def moved(case):
        key, sign = case
        values = dict(bench.zero)
        step = sign * SENSITIVITY_SIGMAS * bench.sigmas[key]
        values[key] = values[key] + step
        label = f"sens_{key[0]}_{key[1]}_{'up' if sign > 0 else 'down'}"
        return write_margin(bench, bench.shifted_column(label, values), label, supply, SIGMA_CODE, fine,
                            SENSITIVITY_STEPS)
    found = dict(zip(cases, pool.map(moved, cases)))
    dynamic = {key: sensitivity(found[(key, 1)], found[(key, -1)]) for key in keys}
    dynamic_sigma = vmin.combine(dynamic)
    # Each parameter moves against its sensitivity by its share of 3 sigma, so the margin falls by
    # 3 of its own kit sigma, as the vmin bench lowers the static trip.
    checked_cell = bench.shifted_column("cells_shifted_dynamic", vmin.parameter_values(
        vmin.shifts(dynamic, bench.sigmas)))

    # PICK ON THE MODEL
    # Reads stay at the characterised supply, where the read path holds its split; the writes run
    # at the low supply with the margins of this bench.
    parameters_values, _ = characterise(bench.column, ROOT / "benches" / "timing.sp")
    parameters = work / "low.params"
    parameters.write_text(parameter_text(parameters_values, os.environ.get("SIGNOFF_CORNER", "slow"))
                          + trim.write_text(margins, spread, supply, 0.0))
    picked = trim.pick(work / "icarus_low", parameters,
                       [f"-Ptrim_top.CLOCK_NS={CLOCK_NS}", f"-Ptrim_top.OUTPUT_DELAY_NS={CLOCK_NS / 2}"],
                       [f"+write_vdd={supply:.6g}"])
    first = picked["first_pass"]

    # SHIFTED CELL AT THE FIRST PASS AND THE CODE BELOW
    if not 1 <= first <= 7:
        raise BenchError(f"the model's first pass at {supply * 1000:.1f} mV is {first}, so there is no code below it")
    checked = (first - 1, first)
    shifted_margins = dict(zip(checked, pool.map(
        lambda code: write_margin(bench, checked_cell, "shifted", supply, code, CHECK_WINDOW, CHECK_STEPS), checked)))
    static_margins = dict(zip(checked, pool.map(
        lambda code: write_margin(bench, shifted, "static", supply, code, CHECK_WINDOW, CHECK_STEPS), checked)))
    if None in shifted_margins.values() or None in static_margins.values():
        raise BenchError(f"the access of a shifted column does not complete at {supply * 1000:.1f} mV")
    code0 = vmin.outcome(checked_cell.ngspice("shifted_code0", vmin.WRITE_DECK, vmin.WRITE_FIGURES, settings={
        "supply": f"{supply:.6g}", "code": 0, "tend": vmin.WINDOW, "vref": "0"}))
    pool.shutdown()

    for code, margin in enumerate(margins):
        print(f"low_margin_mv_{code} = {margin:.2f}")
    print(f"vmin_code0_mv = {vmins[vmin.CODES[0]] * 1000:.1f}")
    print(f"vmin_code7_mv = {vmins[vmin.CODES[-1]] * 1000:.1f}")
    print(f"low_supply_mv = {supply * 1000:.1f}")
    print(f"low_sigma_mv = {spread:.2f}")
    print(f"low_sigma_samples = {len(levels)}")
    print(f"low_timing_failures = {SAMPLES - len(levels)}")
    print(f"low_sigma_mean_mv = {statistics.mean(levels):.2f}")
    print(f"kit_sigma_mv = {kit_sigma:.2f}")
    print("device         parameter  sensitivity_mv_per_sigma  (code 0 margin at this supply)")
    for key in keys:
        print(f"{key[0]:<14} {key[1]:<10} {dynamic[key]:.3f}")
    print(f"low_kit_sigma_mv = {dynamic_sigma:.2f}")
    print(f"kit sigma of this margin {dynamic_sigma:.2f} mV (cell devices only) against {spread:.2f} mV sampled")
    print(f"low_uncertainty_mv = {uncertainty(spread, len(levels)):.2f}")
    print(f"low_first_pass = {first}")
    print(f"low_picked_code = {picked['picked_code']}")
    print(f"low_no_guard = {picked['no_guard']}")
    for code, label in zip(checked, ("below", "first")):
        model_mv = margins[code] - 3 * spread
        print(f"low_model_{label}_mv = {model_mv:.2f}")
        print(f"low_shifted_{label}_mv = {shifted_margins[code]:.2f}")
        print(f"low_agreement_{label} = {agreement(shifted_margins[code], margins[code], spread, len(levels)):.3f}")
        print(f"low_static_{label}_mv = {static_margins[code]:.2f}")
    print(f"low_code0_fails = {int(code0 != 'written')}")
    print(f"low_first_writes = {int(shifted_margins[first] > 0)}")
    print(f"low_below_fails = {int(shifted_margins[first - 1] < 0)}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
