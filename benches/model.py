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
OFFSET_ROW = "sa_offset_sigma"
SPLIT_SIGMAS = 6
FAR_WORD = 60                         # row 15, way 0
NEAR_WORD = 56                        # row 14, way 0
WORDS = 64
SIMULATORS = 2                        # ngspice runs at once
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


def compose(deck_text, header, netlist_text, netlist, parameters=None, root=ROOT, settings=None):
    """A deck on the corner header and the cells; settings become .control variables at the
    deck's '* BENCH SETTINGS' line."""
    lines = deck_text.splitlines()
    if not lines:
        raise BenchError("empty deck")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for name, value in (parameters or {}).items():
        out.append(f".param {name}={value:.6g}")
    marked = False
    for line in expand(lines[1:], subcircuits(netlist_text), root):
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

    def ngspice(self, name, deck, names, parameters=None, settings=None, header=None):
        if not Path(deck).is_file():
            raise BenchError(f"{name}: deck {deck} is missing")
        folder = self.directory / name
        folder.mkdir(parents=True, exist_ok=True)
        if header is not None:
            (folder / "header.spice").write_text(header)
        run = folder / "run.sp"
        run.write_text(compose(Path(deck).read_text(), folder / "header.spice" if header is not None else self.header,
                               self.netlist_text, self.netlist, parameters, settings=settings))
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
    if missing:
        raise BenchError("no value for " + ", ".join(missing))
    lines = [f"# {corner}: block runs of the model bench",
             f"# split_min_mv is {SPLIT_SIGMAS} times the offset-sigma bound of the {OFFSET_ROW} row"]
    for key in PARAMETER_KEYS:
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


def model_read(directory, parameters, vdd):
    folder = Path(directory) / "icarus"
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
                                 f"+sram64x4_preload={preload}", f"+vdd={vdd:.6g}"],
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
def characterise(runner, timing_deck):
    """Every model parameter but the write keys, from block runs at the runner's corner, and the
    transistor read of the access bench."""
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
            decoder = decoder_run.result()
            access = access_run.result()
            sense_run = pool.submit(runner.ngspice, "sa", BENCHES / "model_sa.sp", ("sae_q_one_ns", "sae_q_zero_ns"),
                                    {"sae_edge_ns": control["sae_edge_ns"],
                                     "develop_ns": control["wlen_sae_ns"] - decoder["wlen_wl_ns"],
                                     "split_mv": access["split_mv"]})
            cell = cell_run.result()
            timing = timing_run.result()
            sense = sense_run.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return block_parameters(control, decoder, sense, access, cell, timing, split_min_mv), access


def bench(directory, header, netlist, corner, timing_deck):
    runner = Runner(directory, header, netlist)
    values, access = characterise(runner, timing_deck)
    leakage = runner.ngspice("leakage", BENCHES / "leakage.sp", ("array_ua",))
    parameters = Path(directory) / "sram64x4.params"
    parameters.write_text(parameter_text(values, corner))
    model_read_ns, model_leakage_ua = model_read(directory, parameters, values["vdd_v"])

    results = {key: values[key] for key in PARAMETER_KEYS if key != "vdd_v"}
    results.update({
        "model_read_ns": model_read_ns,
        "transistor_read_ns": access["read_ns"],
        "access_error_pct": error_pct(model_read_ns, access["read_ns"]),
        "model_leakage_ua": model_leakage_ua,
        "leakage_bench_ua": leakage["array_ua"],
        "leakage_error_pct": error_pct(model_leakage_ua, leakage["array_ua"]),
    })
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
