#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CONFIGURATION = ROOT / "signoff" / "sram64x4.toml"
MODEL = ROOT / "model" / "sram64x4_model.sv"
ACCESS_TOP = ROOT / "model" / "access_top.sv"

TIMING_KEYS = ("setup_cen_ns", "hold_cen_ns", "setup_wen_ns", "hold_wen_ns", "setup_a_ns", "hold_a_ns",
               "setup_d_ns", "hold_d_ns", "min_high_ns", "min_low_ns", "min_cycle_ns")
PARAMETER_KEYS = ("vdd_v", "clk_wlen_ns", "wlen_sae_ns", "wlen_wl_ns", "sae_q_ns", "split_mv", "split_min_mv",
                  "leak_cell_na") + TIMING_KEYS
UNDERDRIVE_KEYS = ("wl_sae_ra_ns", "sae_q_ra_ns", "split_ra_mv")
OFFSET_ROW = "sa_offset_sigma"
SPLIT_SIGMAS = 6
FAR_WORD = 60                         # row 15, way 0
NEAR_WORD = 56                        # row 14, way 0
WORDS = 64
SIMULATORS = 2                        # ngspice runs at once
UNDERDRIVE = {"ra": 1}                # deck parameter of the word-line underdrive, RA high
WRITE_DECK = BENCHES / "trim_write.sp"
WRITE_CORNERS = ("slow",)             # corners whose parameter file gets the write margins with RA high
CODES = range(8)
# With RA high the far cell's margins sit lower, so the search window of the trim bench (0.12 to
# 0.52 V) moves down by 0.2 V and keeps its 3.125 mV steps.
UNDERDRIVE_WINDOW = (-0.08, 0.32)
MARGIN_STEPS = 7
# The model's timing windows come from the timing deck at the benches' 100 ps CLK edge, holds too,
# and in fewer runs: 10 ps for setup and hold (the timing bench 5 ps), 60 ps for the phases and
# 0.375 ns for the cycle (15 ps and 94 ps). At the 300 ps edge of the hold rows, three runs a bound
# left some holds outside their 0.08 ns ranges at fast.
TIMING_SETTINGS = {"steps": 4, "edgesteps": 3, "holdedge": "100e-12"}


class BenchError(Exception):
    pass


# NGSPICE OUTPUT
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*error\s*:", re.IGNORECASE)


def figures(text, names):
    """The named figures of a run's output. An error line, or a missing or unreadable figure, fails."""
    found = {}
    for line in text.splitlines():
        if ERROR.match(line):
            raise BenchError(line.strip())
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{name} is not a number: {word}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {word}")
        if name in found and found[name] != value:
            raise BenchError(f"{name} printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    return found


# DECKS
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def expand(lines, defined, root):
    """Deck lines with $ROOT resolved and every include written out in place. An include of a
    schematic whose subcircuits all come with the netlist is dropped."""
    for line in lines:
        line = line.replace("$ROOT", str(root))
        match = INCLUDE.match(line)
        if not match:
            yield line
            continue
        path = Path(match.group(1).strip("'\""))
        if not path.is_file():
            raise BenchError(f"included file {path} is missing")
        text = path.read_text()
        names = subcircuits(text)
        if path.parent.resolve() == (root / "spice").resolve() and names and names <= defined:
            yield f"* {path.name} comes with the netlist"
            continue
        yield f"* {path.name}"
        yield from expand(text.splitlines(), defined, root)


def override(lines, overrides):
    """Lines with each named parameter's own top-level .param definition set to the given value.
    ngspice takes the last of two definitions, so a value is never added ahead of the deck's own;
    a deck that defines the name anywhere but exactly once fails."""
    if not overrides:
        return lines
    patterns = {name: re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)", re.IGNORECASE)
                for name in overrides}
    found = dict.fromkeys(overrides, 0)
    out, depth = [], 0
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".param" and depth == 0:
            for name, pattern in patterns.items():
                line, count = pattern.subn(f"{name}={overrides[name]:.6g}", line)
                found[name] += count
        out.append(line)
    wrong = [f"{name} ({count} definitions)" for name, count in found.items() if count != 1]
    if wrong:
        raise BenchError("the deck does not define exactly once: " + ", ".join(wrong))
    return out


def compose(deck_text, header, netlist_text, netlist, parameters=None, root=ROOT, settings=None, overrides=None):
    """A deck on the corner header and the cells; settings become .control variables at the
    deck's '* BENCH SETTINGS' line, and overrides replace the values of the deck's own parameters."""
    lines = deck_text.splitlines()
    if not lines:
        raise BenchError("empty deck")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for name, value in (parameters or {}).items():
        out.append(f".param {name}={value:.6g}")
    marked = False
    for line in override(list(expand(lines[1:], subcircuits(netlist_text), root)), overrides):
        out.append(line)
        if settings is not None and line.strip() == "* BENCH SETTINGS":
            out.extend(f"set {name} = {value}" for name, value in settings.items())
            marked = True
    if settings is not None and not marked:
        raise BenchError("the deck has no '* BENCH SETTINGS' line")
    return "\n".join(out) + "\n"


class Runner:
    def __init__(self, directory, header, netlist):
        self.directory = Path(directory)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.netlist_text = self.netlist.read_text()

    def ngspice(self, name, deck, names, parameters=None, settings=None, header=None, overrides=None):
        if not Path(deck).is_file():
            raise BenchError(f"{name}: deck {deck} is missing")
        folder = self.directory / name
        folder.mkdir(parents=True, exist_ok=True)
        if header is not None:
            (folder / "header.spice").write_text(header)
        run = folder / "run.sp"
        run.write_text(compose(Path(deck).read_text(), folder / "header.spice" if header is not None else self.header,
                               self.netlist_text, self.netlist, parameters, settings=settings, overrides=overrides))
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = (folder / "run.log").read_text()
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice ended with {result.returncode}, see {folder / 'run.log'}")
        try:
            return figures(text, names)
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from None


# PARAMETERS
def split_floor_mv(configuration=CONFIGURATION):
    """Smallest split read as data: six sigma of the sense amplifier at the offset row's bound."""
    rows = tomllib.loads(Path(configuration).read_text()).get("spec", [])
    for row in rows:
        if row.get("name") == OFFSET_ROW and "max" in row:
            return SPLIT_SIGMAS * float(row["max"])
    raise BenchError(f"no row {OFFSET_ROW} with a max in {configuration}")


def parameter_text(values, corner):
    missing = [key for key in PARAMETER_KEYS if key not in values]
    keys = PARAMETER_KEYS
    if any(key in values for key in UNDERDRIVE_KEYS):
        missing += [key for key in UNDERDRIVE_KEYS if key not in values]
        keys += UNDERDRIVE_KEYS
    if missing:
        raise BenchError("no value for " + ", ".join(missing))
    lines = [f"# {corner}: block runs of the model bench",
             f"# split_min_mv is {SPLIT_SIGMAS} times the offset-sigma bound of the {OFFSET_ROW} row"]
    for key in keys:
        value = values[key]
        if not math.isfinite(value):
            raise BenchError(f"{key} is not finite")
        lines.append(f"{key} {value:.6g}")
    return "\n".join(lines) + "\n"


def block_parameters(control, decoder, sense, access, cell, timing, split_min_mv):
    values = {
        "vdd_v": control["vdd_v"],
        "clk_wlen_ns": control["clk_wlen_ns"],
        "wlen_sae_ns": control["wlen_sae_ns"],
        "wlen_wl_ns": decoder["wlen_wl_ns"],
        "sae_q_ns": max(sense["sae_q_one_ns"], sense["sae_q_zero_ns"]),
        "split_mv": access["split_mv"],
        "split_min_mv": split_min_mv,
        "leak_cell_na": (cell["leak_one_na"] + cell["leak_zero_na"]) / 2,
    }
    values.update({key: timing[key] for key in TIMING_KEYS})
    return values


def underdrive_parameters(access, sense):
    """The read figures with RA high: the word line to SAE and the split of the read path's run,
    and the sense amplifier's slower edge at that split."""
    return {
        "wl_sae_ra_ns": access["sae_ns"],
        "sae_q_ra_ns": max(sense["sae_q_one_ns"], sense["sae_q_zero_ns"]),
        "split_ra_mv": access["split_mv"],
    }


def margin_text(margins, vdd):
    """write_margin_ra_mv lines, one a code."""
    if len(margins) != len(CODES):
        raise BenchError(f"{len(margins)} write margins with RA high, expected {len(CODES)}")
    return "".join(f"write_margin_ra_mv {vdd:g} {code} {margin:.4g}\n" for code, margin in zip(CODES, margins))


def error_pct(model, reference):
    if not reference > 0:
        raise BenchError(f"reference figure {reference} is not positive")
    return 100 * abs(model - reference) / reference


# MODEL RUN
def preload_text(far_value):
    """Every word holds the inverse of the far word, as every cell but the far one does on transistors."""
    word = "1111" if far_value else "0000"
    other = "0000" if far_value else "1111"
    return "".join((word if index == FAR_WORD else other) + "\n" for index in range(WORDS))


MODEL_LINE = re.compile(r"^(q_start|q_end) = ([01xz]{4})$")


def model_figures(text, far_value):
    """Read time and leakage of one model run, after checking that Q went from the near word to the far one."""
    words = {}
    for line in text.splitlines():
        if "FATAL" in line or "ERROR" in line:
            raise BenchError(line.strip())
        match = MODEL_LINE.match(line.strip())
        if match:
            words[match.group(1)] = match.group(2)
    values = figures(text, ("wl_time_ns", "q_time_ns", "leak_ua"))
    want = "1111" if far_value else "0000"
    other = "0000" if far_value else "1111"
    if words.get("q_start") != other or words.get("q_end") != want:
        raise BenchError(f"model read of {far_value}: Q went from {words.get('q_start')} to {words.get('q_end')}, "
                         f"not from {other} to {want}")
    read_ns = values["q_time_ns"] - values["wl_time_ns"]
    if not read_ns > 0:
        raise BenchError(f"model read of {far_value}: Q moved {read_ns} ns after the word line")
    return read_ns, values["leak_ua"]


def model_read(directory, parameters, vdd, underdrive=False):
    folder = Path(directory) / ("icarus_ra" if underdrive else "icarus")
    folder.mkdir(parents=True, exist_ok=True)
    simulation = folder / "access_top.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(simulation), str(MODEL), str(ACCESS_TOP)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError("iverilog: " + built.stderr.strip())
    reads, leaks = [], []
    for far_value in (1, 0):
        preload = folder / f"preload_{far_value}.txt"
        preload.write_text(preload_text(far_value))
        result = subprocess.run(["vvp", "-n", str(simulation), f"+sram64x4_params={parameters}",
                                 f"+sram64x4_preload={preload}", f"+vdd={vdd:.6g}", f"+ra={int(underdrive)}"],
                                cwd=folder, capture_output=True, text=True)
        (folder / f"read_{far_value}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"vvp ended with {result.returncode}: {(result.stdout + result.stderr).strip()}")
        read_ns, leak_ua = model_figures(result.stdout + result.stderr, far_value)
        reads.append(read_ns)
        leaks.append(leak_ua)
    if leaks[0] != leaks[1]:
        raise BenchError("the model's leakage differs between its runs")
    return max(reads), leaks[0]


# BENCH
def characterise(runner, timing_deck, underdrive=False):
    """Every model parameter but the write keys, from block runs at the runner's corner, and the
    transistor read of the access bench; with underdrive, the read figures with RA high as well,
    and the access bench's read_ra_ns and split_ra_mv."""
    if not Path(timing_deck).is_file():
        raise BenchError(f"timing deck {timing_deck} is missing")
    split_min_mv = split_floor_mv()
    with ThreadPoolExecutor(SIMULATORS) as pool:
        try:
            access_run = pool.submit(runner.ngspice, "access", BENCHES / "access.sp", ("read_ns", "split_mv"))
            control_run = pool.submit(runner.ngspice, "ctrl", BENCHES / "model_ctrl.sp",
                                      ("vdd_v", "clk_wlen_ns", "wlen_sae_ns", "wlen_edge_ns", "sae_edge_ns"))
            control = control_run.result()
            decoder_run = pool.submit(runner.ngspice, "rowdec", BENCHES / "model_rowdec.sp", ("wlen_wl_ns",),
                                      {"wlen_edge_ns": control["wlen_edge_ns"]})
            cell_run = pool.submit(runner.ngspice, "cell", BENCHES / "model_cell.sp",
                                   ("leak_one_na", "leak_zero_na"))
            timing_run = pool.submit(runner.ngspice, "timing", timing_deck, TIMING_KEYS, settings=TIMING_SETTINGS)
            if underdrive:
                access_ra_run = pool.submit(runner.ngspice, "access_ra", BENCHES / "access.sp",
                                            ("read_ns", "split_mv", "sae_ns"), overrides=UNDERDRIVE)
            decoder = decoder_run.result()
            access = access_run.result()
            sense_run = pool.submit(runner.ngspice, "sa", BENCHES / "model_sa.sp", ("sae_q_one_ns", "sae_q_zero_ns"),
                                    {"sae_edge_ns": control["sae_edge_ns"],
                                     "develop_ns": control["wlen_sae_ns"] - decoder["wlen_wl_ns"],
                                     "split_mv": access["split_mv"]})
            if underdrive:
                access_ra = access_ra_run.result()
                sense_ra_run = pool.submit(runner.ngspice, "sa_ra", BENCHES / "model_sa.sp",
                                           ("sae_q_one_ns", "sae_q_zero_ns"),
                                           {"sae_edge_ns": control["sae_edge_ns"], "develop_ns": access_ra["sae_ns"],
                                            "split_mv": access_ra["split_mv"]})
            cell = cell_run.result()
            timing = timing_run.result()
            sense = sense_run.result()
            values = block_parameters(control, decoder, sense, access, cell, timing, split_min_mv)
            if underdrive:
                values.update(underdrive_parameters(access_ra, sense_ra_run.result()))
                access = dict(access, read_ra_ns=access_ra["read_ns"], split_ra_mv=access_ra["split_mv"])
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return values, access


def flip_level(runner, name, code, window, steps, header=None, overrides=None):
    """Highest write reference in mV that still writes the far cell at one code, from the trim
    bench's write deck."""
    settings = {"code": code, "low": window[0], "high": window[1], "steps": steps}
    return runner.ngspice(name, WRITE_DECK, ("flip_level_mv",), settings=settings, header=header,
                          overrides=overrides)["flip_level_mv"]


def underdrive_margins(runner, pool):
    """Nominal write margin of every code with RA high."""
    return list(pool.map(lambda code: flip_level(runner, f"code_ra_{code}", code, UNDERDRIVE_WINDOW, MARGIN_STEPS,
                                                 overrides=UNDERDRIVE), CODES))


def bench(directory, header, netlist, corner, timing_deck):
    runner = Runner(directory, header, netlist)
    values, access = characterise(runner, timing_deck, underdrive=True)
    with ThreadPoolExecutor(SIMULATORS) as pool:
        try:
            leakage_run = pool.submit(runner.ngspice, "leakage", BENCHES / "leakage.sp", ("array_ua",))
            margins = underdrive_margins(runner, pool) if corner in WRITE_CORNERS else None
            leakage = leakage_run.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    parameters = Path(directory) / "sram64x4.params"
    text = parameter_text(values, corner)
    if margins is not None:
        text += "# nominal write margins by code with RA high, trim bench's write deck\n"
        text += margin_text(margins, values["vdd_v"])
    parameters.write_text(text)
    model_read_ns, model_leakage_ua = model_read(directory, parameters, values["vdd_v"])
    model_read_ra_ns, _ = model_read(directory, parameters, values["vdd_v"], underdrive=True)

    results = {key: values[key] for key in PARAMETER_KEYS if key != "vdd_v"}
    results.update({
        "model_read_ns": model_read_ns,
        "transistor_read_ns": access["read_ns"],
        "access_error_pct": error_pct(model_read_ns, access["read_ns"]),
        "model_leakage_ua": model_leakage_ua,
        "leakage_bench_ua": leakage["array_ua"],
        "leakage_error_pct": error_pct(model_leakage_ua, leakage["array_ua"]),
    })
    results.update({key: values[key] for key in UNDERDRIVE_KEYS})
    results.update({
        "model_read_ra_ns": model_read_ra_ns,
        "transistor_read_ra_ns": access["read_ra_ns"],
        "access_ra_error_pct": error_pct(model_read_ra_ns, access["read_ra_ns"]),
    })
    if margins is not None:
        results.update({f"write_margin_ra_mv_{code}": margin for code, margin in zip(CODES, margins)})
    return results


def main():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        results = bench(directory, header, netlist, corner, BENCHES / "timing.sp")
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"model bench: {used.ru_utime + used.ru_stime:.1f} s of CPU in simulators", file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
