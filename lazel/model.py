"""Takes the real-number model's parameters from block runs at one corner, runs the model in Icarus, and
compares its read access with the macro's transistors holding the extracted tile.

Every block runs from signoff's header and netlist: the far-end column's read path (timing_control,
row_decoder, sense_amp and output_latch with their real loads), the bitline capacitance, the cell's read
current, the critical charges of the Nwise and 6T cells from the search of lazel.qcrit, and the macro's
access deck. The parameters go to lazel_model_params.svh in the run folder.
"""

import os
import re
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

from . import deck, macro
from .macro import RunError, flatten, read_outcome, subcircuits
from .qcrit import Bench, InputError, read_inputs, search_together
from .search import SearchError
from .session import NgspiceError, Session

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
MODEL = ROOT / "model" / "lazel_sram_model.sv"
HARNESS = ROOT / "model" / "lazel_model_read_tb.sv"
CELLS = ("nwise_tile", "nwise_cell", "cell_6t", "backup_assist", "sense_amp", "output_latch", "timing_control",
         "row_decoder")
READ_TOLERANCE = "reltol=3e-4"
READ_PATH = ("se1", "se0", "wl1", "wl0", "sa1", "sa0", "out1", "out0", "read1", "read0", "high1", "low1", "high0", "low0")


class ModelError(RuntimeError):
    pass


# BLOCK DECKS
def block_text(path, header, netlist, stdcells):
    """A committed block deck with signoff's header and netlist, and the rest of its blocks from spice/."""
    lines = Path(path).read_text().splitlines()
    defined = subcircuits(Path(netlist).read_text())
    composed = [f"{lines[0]}, run by lazel.model", f".include {header}", f".include {stdcells}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words[:1] and words[0].lower() in (".include", ".inc"):
            target = words[1] if len(words) > 1 else ""
            if target.endswith("sg13g2_stdcell.spice"):
                continue
            if not target.startswith("../spice/"):
                raise InputError(f"{Path(path).name} includes {target or 'nothing'}, not a block of spice/")
            composed.append(flatten(Path(path).parent / target, defined))
            continue
        composed.append(line)
    return "\n".join(composed) + "\n"


def simulate(folder, name, text):
    deck_path = Path(folder) / f"{name}.sp"
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with status {result.returncode} on {name}")
    return output


def figures(output, names, deck_name):
    outcome = read_outcome(output, names)
    if outcome.stopped is not None:
        raise RunError(f"{deck_name} stopped with 'timestep too small' at {outcome.stopped * 1e9:.3f} ns")
    return outcome.figures


# PARAMETERS
def read_path(values, vdd):
    """Block delays of the read path in ns, and the split at sense enable in mV.

    t_sa and t_out are taken from the read whose sense amplifier and output latch take longer together,
    so that their sum is one real read's and not a mix of two.
    """
    for name in READ_PATH:
        if name not in values:
            raise ModelError(f"the read path run gave no {name}")
    for name in ("se1", "se0", "wl1", "wl0", "sa1", "sa0", "out1", "out0", "read1", "read0"):
        if not 0 < values[name] < 10e-9:
            raise ModelError(f"{name} of {values[name]:.4g} s lies outside one clock period")
    slower = max((1, 0), key=lambda data: values[f"sa{data}"] + values[f"out{data}"])
    split = min(values["high1"] - values["low1"], values["high0"] - values["low0"])
    if not 0 < split <= vdd:
        raise ModelError(f"the split at sense enable is {split:.4g} V")
    return {
        "T_CLK_SE_NS": 1e9 * max(values["se1"], values["se0"]),
        "T_SA_NS": 1e9 * values[f"sa{slower}"],
        "T_OUT_NS": 1e9 * values[f"out{slower}"],
        "T_CLK_WL_NS": 1e9 * max(values["wl1"], values["wl0"]),
    }, 1000 * split, 1e9 * max(values["read1"], values["read0"])


def split_time_ns(c_bl_ff, i_read_ua, dv_mv):
    """C_bl dV_s / I_read; fF times mV over uA is ps."""
    if c_bl_ff <= 0 or i_read_ua <= 0:
        raise ModelError(f"bitline capacitance {c_bl_ff:g} fF and read current {i_read_ua:g} uA must be positive")
    return c_bl_ff * dv_mv / i_read_ua / 1000


def critical_charges(inputs, session_class=Session):
    """Single-node and double-node critical charges in fC by parameter name: both cells in hold, and the
    Nwise cells that a write leaves unwritten, half-selected in the written row (QCRIT_HALF) and in another
    row on a written column (QCRIT_COLUMN), from the searches of lazel.qcrit's decks."""
    found, notes, spent = {}, [], []
    pairs = (*deck.PAIRS, ("qb", "pb"), ("q", "pb"))
    order = deck.NWISE["storage"]

    def name(prefix, nodes, state):
        return f"{prefix}_{''.join(node.upper() for node in nodes)}_S{state}_FC"

    def keep(prefix, instance, nodes, threshold, state=None):
        state = instance.state if state is None else state
        key = name(prefix, nodes, state)
        if key in found:
            raise SearchError(f"{key} was searched twice")
        found[key] = threshold.charge
        if threshold.survived:
            notes.append(f"{key}: {'-'.join(nodes)} survives {threshold.charge:g} fC, kept as the top of the range")

    def search(session, bench, strikes, part):
        runs, started = session.runs, time.process_time()
        thresholds = search_together(bench, strikes)
        spent.append(f"{part} {session.runs - runs} runs in {time.process_time() - started:.1f} s")
        return thresholds

    with session_class(inputs.folder / "qcrit.log") as session:
        session.initialise(inputs.spiceinit)

        # HOLD
        # PB is struck on its own rather than taken as P's mirror, and so are the pairs on it.
        instances = tuple(replace(instance, struck=instance.storage) for instance in deck.INSTANCES)
        path = inputs.folder / "qcrit.sp"
        path.write_text(deck.text(inputs.header, inputs.netlist, inputs.stdcells, instances))
        session.load(path)
        bench = Bench(session, inputs.vdd, inputs.temperature, instances)
        strikes = {instance: [(node,) for node in instance.struck] + (list(pairs) if instance.label == "nwise" else [("q", "qb")])
                   for instance in instances}
        thresholds = search(session, bench, strikes, "hold")
        for instance, groups in strikes.items():
            for nodes in groups:
                keep("QCRIT" if instance.label == "nwise" else "QCRIT6", instance, nodes, thresholds[(instance, nodes)])

        # UNWRITTEN CELLS DURING A WRITE
        for label, prefix in (("write_half", "QCRIT_HALF"), ("write_column", "QCRIT_COLUMN")):
            instances = tuple(instance for instance in deck.WRITE_INSTANCES if instance.label == label)
            path = inputs.folder / f"{label}.sp"
            path.write_text(deck.write_text(inputs.header, inputs.netlist, inputs.stdcells, instances))
            session.load(path)
            bench = Bench(session, inputs.vdd, inputs.temperature, instances, deck.WRITE, deck.write_levels)
            strikes = {instance: [(node,) for node in instance.struck] + list(pairs) for instance in instances}
            thresholds = search(session, bench, strikes, label)
            for instance, groups in strikes.items():
                for nodes in groups:
                    keep(prefix, instance, nodes, thresholds[(instance, nodes)])
                    # The half-selected cell is struck in state 1 alone, as in lazel.qcrit.
                    if label == "write_half":
                        mirrored = tuple(sorted((deck.MIRRORED[node] for node in nodes), key=order.index))
                        keep(prefix, instance, mirrored, thresholds[(instance, nodes)], 1 - instance.state)
        runs = session.runs

    missing = [key for key in (name(prefix, nodes, state) for prefix in ("QCRIT", "QCRIT_HALF", "QCRIT_COLUMN")
                               for nodes in [(node,) for node in order] + list(pairs) for state in (0, 1))
               if key not in found]
    if missing:
        raise SearchError(f"no search gave {', '.join(missing)}")
    notes.append("critical-charge search CPU time: " + ", ".join(spent))
    return found, notes, runs


def side_bench(environment, folder, module, arguments=()):
    """Figures of another command bench run in a process of its own below folder, with the same corner.

    libngspice holds one circuit set a process, and the critical-charge search has its own.
    """
    name = module.rsplit(".", 1)[-1]
    own = Path(folder) / name
    own.mkdir(exist_ok=True)
    result = subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, capture_output=True, text=True,
                            env={**environment, "SIGNOFF_DIR": str(own)}, timeout=1200)
    (own / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the {name} bench failed: {(result.stderr.strip().splitlines() or ['no message'])[-1]}")
    return result.stdout


def printed(output, names, source):
    """Figures printed once each as 'name = value' lines."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", output)
        if len(values) != 1:
            raise ModelError(f"{source} printed {name} {len(values)} times, not once")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ModelError(f"{source} printed {name} = {values[0]!r}") from None
    return found


def bench_figures(output, names, bench, bounds):
    found = printed(output, names, f"the {bench} bench")
    low, high = bounds
    for name, value in found.items():
        if not low < value < high:
            raise ModelError(f"the {bench} bench gave {name} of {value:g}")
    return found


def input_window(environment, folder):
    """Setup and hold in ns from the input-window bench."""
    return window_figures(side_bench(environment, folder, "lazel.window"))


def window_figures(output):
    return bench_figures(output, ("setup_ns", "hold_ns"), "input-window", (-1, 2))


def sense_offset(environment, folder):
    """dV_s in mV, the amplifier's mean offset plus 4 sigma over the saoffset rows' seeds."""
    return offset_figures(side_bench(environment, folder, "lazel.failpoint", ["--offset"]))


def offset_figures(output):
    return bench_figures(output, ("dv_sense_mv",), "offset", (0, 1000))["dv_sense_mv"]


def window_parameters(found):
    """The model's setup and hold; a window that closes before the edge is taken as none."""
    return {"T_SETUP_NS": max(found["setup_ns"], 0.0), "T_HOLD_NS": max(found["hold_ns"], 0.0)}


def params_text(parameters, corner):
    body = ", ".join(f".{name}({value:.6g})" for name, value in parameters.items())
    return (f"// Generated by lazel.model from block runs at corner {corner}. Run it again, never edit this file.\n"
            f"`define LAZEL_MODEL_PARAMS {body}\n")


# MODEL IN ICARUS
def model_read(folder, params, simulate_model=None):
    """The model's read access in ns from the read harness; a failed read or a timing violation raises."""
    if simulate_model is None:
        simulate_model = icarus
    output = simulate_model(folder, params)
    values = printed(output, ("model_read_ns", "model_read_fail", "model_timing_violations"), "the model harness")
    if values["model_read_fail"] != 0:
        raise ModelError("the model's read of word 31 failed")
    if values["model_timing_violations"] != 0:
        raise ModelError(f"the model harness made {values['model_timing_violations']:g} setup or hold violations")
    if not 0 < values["model_read_ns"] < 10:
        raise ModelError(f"the model's read access is {values['model_read_ns']:g} ns")
    return values["model_read_ns"]


def icarus(folder, params):
    for tool in ("iverilog", "vvp"):
        if subprocess.run(["which", tool], capture_output=True).returncode != 0:
            raise ModelError(f"{tool} is not on PATH")
    binary = Path(folder) / "model_read.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(params), str(MODEL), str(HARNESS)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()[:400]}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True, timeout=600)
    (Path(folder) / "model_read.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp exited with status {result.returncode}")
    return result.stdout


def at_tolerance(text):
    """The macro deck at a tighter relative tolerance than the function decks'.

    Their reltol=1e-3 halves the Newton iterations but made read access 3.2% slower at tt (1.283 ns
    against 1.244 ns at 1e-4, all of it in the sense enable delay), most of the model's error budget.
    At 3e-4 it read 1.257 ns in 135 s of one core, against 182 s at 1e-4 and 115 s at 5e-4 (1.263 ns).
    """
    options = [line for line in text.splitlines() if line.lower().startswith(".options")]
    if len(options) != 1 or len(re.findall(rf"\b{macro.OPTIONS}\b", options[0])) != 1:
        raise InputError(f"the macro deck's .options line does not hold {macro.OPTIONS} once")
    return text.replace(options[0], re.sub(rf"\b{macro.OPTIONS}\b", READ_TOLERANCE, options[0]), 1)


def read_error_pct(model_ns, macro_ns):
    if not (macro_ns > 0 and model_ns > 0):
        raise ModelError(f"read access of {model_ns:g} ns in the model and {macro_ns:g} ns on transistors")
    return 100 * abs(model_ns - macro_ns) / macro_ns


# BENCH
def measure(inputs, corner, run_deck=None, charges=None, simulate_model=None, window_run=None, offset_run=None):
    run_deck = run_deck or (lambda name, text: simulate(inputs.folder, name, text))
    charges = charges or critical_charges
    window_run = window_run or (lambda: input_window(os.environ, inputs.folder))
    offset_run = offset_run or (lambda: sense_offset(os.environ, inputs.folder))
    lines, notes = [], []

    # READ PATH
    text = block_text(BENCHES / "model_readpath.sp", inputs.header, inputs.netlist, inputs.stdcells)
    parameters, split_mv, column_ns = read_path(figures(run_deck("readpath", text), READ_PATH, "readpath"), inputs.vdd)

    # BITLINE AND CELL
    text = block_text(BENCHES / "model_bitline.sp", inputs.header, inputs.netlist, inputs.stdcells)
    c_bl_ff = figures(run_deck("bitline", text), ("c_bl_ff",), "bitline")["c_bl_ff"]
    text = block_text(BENCHES / "iread.sp", inputs.header, inputs.netlist, inputs.stdcells)
    i_read_ua = figures(run_deck("iread", text), ("iread_ua",), "iread")["iread_ua"]
    dv_sense_mv = offset_run()
    parameters.update(C_BL_FF=c_bl_ff, DV_SENSE_MV=dv_sense_mv, I_READ_UA=i_read_ua)
    split_ns = split_time_ns(c_bl_ff, i_read_ua, dv_sense_mv)

    # INPUT WINDOW
    found = window_run()
    parameters.update(window_parameters(found))
    for name, value in found.items():
        if value < 0:
            notes.append(f"the input window's {name[:-3]} is {value:g} ns, taken as 0 by the model")

    # CRITICAL CHARGE
    found, charge_notes, runs = charges(inputs)
    parameters.update(found)
    notes += charge_notes + [f"{runs} runs of the critical-charge search"]

    # MODEL AND MACRO
    params = inputs.folder / "lazel_model_params.svh"
    params.write_text(params_text(parameters, corner))
    model_ns = model_read(inputs.folder, params, simulate_model)
    text = at_tolerance(macro.compose("access", inputs.header, inputs.netlist, inputs.stdcells, None))
    macro_figures = figures(run_deck("access", text), ("read_ns", "write_ns", "standby_current_ua"), "access")

    for name, value in parameters.items():
        lines.append(f"{name.lower()} = {value:.6g}")
    lines += [f"split_time_ns = {split_ns:.6g}", f"read_slack_ns = {parameters['T_CLK_SE_NS'] - parameters['T_CLK_WL_NS'] - split_ns:.6g}",
              f"split_mv = {split_mv:.6g}", f"column_read_ns = {column_ns:.6g}", f"model_read_ns = {model_ns:.6g}",
              f"macro_read_ns = {macro_figures['read_ns']:.6g}", f"macro_write_ns = {macro_figures['write_ns']:.6g}",
              f"standby_current_ua = {macro_figures['standby_current_ua']:.6g}",
              f"read_error_pct = {read_error_pct(model_ns, macro_figures['read_ns']):.4g}"]
    return lines, notes


def main(environment=None, arguments=()):
    started = time.process_time()
    environment = os.environ if environment is None else environment
    try:
        if arguments:
            raise InputError(f"unknown arguments {' '.join(arguments)}; the bench takes none")
        inputs = read_inputs(environment, CELLS)
        corner = environment.get("SIGNOFF_CORNER") or "unnamed"
        if not re.fullmatch(r"[A-Za-z0-9_]+", corner):
            raise InputError(f"SIGNOFF_CORNER is {corner!r}")
        lines, notes = measure(inputs, corner, window_run=lambda: input_window(environment, inputs.folder),
                               offset_run=lambda: sense_offset(environment, inputs.folder))
    except (InputError, RunError, ModelError, NgspiceError, SearchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    for line in [*lines, *notes]:
        print(line)
    print(f"model bench: {time.process_time() - started:.1f} s of CPU time in this process")
    return 0


if __name__ == "__main__":
    sys.exit(main(arguments=sys.argv[1:]))
