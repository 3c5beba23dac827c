import itertools
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .macro import RunError
from .model import BENCHES, ModelError, block_text, icarus, params_text, printed
from .qcrit import InputError, kit_cells, read_inputs
from .search import SearchError, bisect
from .session import NgspiceError, Session, collect

CELLS = ("nwise_cell", "backup_assist", "sense_amp", "output_latch", "timing_control", "row_decoder")
STDCELLS = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4")
SEEDS = range(1, 51)  # as the saoffset rows
SIGMAS = 4

# OFFSET SEARCH, AS IN BENCHES/SAOFFSET.SP
SPLIT_RANGE = 0.1  # V either side of zero
SPLIT_STEPS = 10
OFFSET_TRIAL = "tran 10p {stop} 0 100p"
OFFSET_STOPS = ("2.5n", "5n")  # a decision clean at the first stop stands, since sae stays high to 7 ns

# READ SEARCH
CLOCK_EDGE = 0.45e-9  # s, start of the clock source's rising edge in failpoint.sp
SENSE_RAMP = 50e-12  # s, of the sense buffer's input
LATE_SENSE = 1.5e-9  # s after the clock edge, a read that must pass at every corner
EARLY_MARGIN = 0.15e-9  # s before the wordline's 50%, a read that should fail
LATE_MARGIN = 0.05e-9  # s after the model's own failing point, a read that should pass
SENSE_RESOLUTION = 2e-12  # s
DECISION_TIME = 1.5e-9  # s from sense enable to the judgement of dout
READ_NETS = ("clk", "sense", "wl15", "dl7", "dlb7", "so7", "sob7", "dout7")

# MODEL SEARCH
MODEL_LOW_NS = 0.0
MODEL_HIGH_NS = 5.0
MODEL_RESOLUTION_NS = 1e-4


class FailpointError(RuntimeError):
    pass


# HEADERS
def sections(path):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.lib\s+(\S+)\s*$", Path(path).read_text())}


def mismatch_header(text, seed):
    """Signoff's corner header as its mismatch sample of a seed: MOS sections switched to their _mismatch twins."""
    lines, switched, seeded = [], 0, 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and re.fullmatch(r"(?i)mos_[a-z]+", words[2]):
            twin = f"{words[2]}_mismatch"
            path = Path(words[1].strip("\"'"))
            if not path.is_file() or twin.lower() not in sections(path):
                raise InputError(f"{path} has no section {twin}")
            line = f"{words[0]} {words[1]} {twin}"
            switched += 1
        if words[:1] and words[0].lower() in (".option", ".options") and re.search(r"(?i)\bseed\s*=", line):
            line = re.sub(r"(?i)\bseed\s*=\s*\S+", f"seed={seed}", line)
            seeded += 1
        lines.append(line)
    if switched == 0:
        raise InputError("the header loads no MOS corner section")
    if seeded == 0:
        lines.append(f".option seed={seed}")
    elif seeded > 1:
        raise InputError(f"the header sets the seed {seeded} times")
    return "\n".join(lines) + "\n"


def circuit(text):
    """A deck without its control block, for runs driven from here."""
    head, found, _ = text.partition("\n.control")
    if not found:
        raise InputError("the deck has no control block to replace")
    return head + "\n.end\n"


def stdcell_subset(stdcells, names, path):
    """The kit's standard cells that the decks use, in a file of their own.

    Parsing the whole library took about 0.15 s of every load, a third of the offset search's load time.
    """
    Path(path).write_text(kit_cells(stdcells, {name.lower() for name in names}))
    return Path(path)


# RUNS IN ONE SESSION
def load(session, folder, name, text):
    """Source a deck in place of the last one, and return what sourcing it printed."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    if getattr(session, "loaded", False):
        session.command("remcirc")
    output = session.command(f"source {path}")
    if "Circuit:" not in output:
        raise NgspiceError(f"ngspice built no circuit from {path}")
    session.loaded = True
    return output


def settled(session):
    """The operating point of every circuit node, as .nodeset lines.

    Every read starts from the same operating point, which took about 340 Newton iterations with the
    deck's own nodesets and 4 with these.
    """
    session.command("save all")
    session.command("op")
    plot = session.library.ngSpice_CurPlot()
    names, listed = [], session.library.ngSpice_AllVecs(plot)
    for index in itertools.count():
        if not listed[index]:
            break
        names.append(listed[index].decode())
    nodes = [name for name in names if "#" not in name and name.lower() != "time"]
    if not nodes:
        raise NgspiceError("the operating point gave no node voltages")
    lines = [f".nodeset v({name})={float(session.vector(name)[0]):.9g}" for name in sorted(nodes)]
    session.command("destroy all")
    return "\n".join(lines)


def with_lines(text, lines):
    head, found, _ = text.rpartition("\n.end")
    if not found:
        raise InputError("the deck has no .end line")
    return f"{head}\n{lines}\n.end\n"


def transient(session, analysis, nets, stop):
    session.command("destroy all")
    session.output = session.command(analysis)
    waves = collect(session.vector, [f"v({net})" for net in nets], stop)
    session.command("destroy all")
    return {name[2:-1] if name.startswith("v(") else name: values for name, values in waves.items()}


# SENSE AMPLIFIER OFFSET
def ngspice_value(session, expression):
    """An expression worked out by ngspice and written back as the saoffset deck's $& writes it.

    The deck rounds every trial to six digits through ngspice's own number reader, so its arithmetic is
    done there too: Python's rounding of the same sums differed in the last digit on ties.
    """
    session.command(f"let failpoint_value = {expression}")
    text = session.command("echo $&failpoint_value").strip()
    try:
        float(text)
    except ValueError:
        raise NgspiceError(f"ngspice worked out {expression} as {text!r}") from None
    return text


def decision(session, trial, vdd):
    """Whether the amplifier and output latch read 1 from the split trial (text, as the deck holds it), and
    the time at which so and sob part by half the supply (None if they never do)."""
    for command in (f"let split = {trial}", "let supply = @vdd[dc]", "let dl_level = supply + (split lt 0) * split",
                    "let dlb_level = supply - (split gt 0) * split", "alter vdl dc = $&dl_level",
                    "alter vdlb dc = $&dlb_level"):
        session.command(command)
    for stop in OFFSET_STOPS:
        waves = transient(session, OFFSET_TRIAL.format(stop=stop), ("so", "sob"), float(stop[:-1]) * 1e-9)
        so, sob = waves["so"][-1], waves["sob"][-1]
        one = so > 0.8 * vdd and sob < 0.2 * vdd
        zero = sob > 0.8 * vdd and so < 0.2 * vdd
        if one != zero:
            return one, crossing(waves["time"], np.abs(waves["so"] - waves["sob"]), vdd / 2)
    raise FailpointError(f"no clean decision at a split of {float(trial) * 1000:.4f} mV (so {so:.3f} V, sob {sob:.3f} V)")


class Grid:
    """The splits that the deck's bisection tries, as text, by point of its grid of 2 ** steps cells.

    A point is always the midpoint of the same two coarser points, whatever the path, so any search over the
    grid that ends between neighbouring points gives the deck's offset to the last digit.
    """

    def __init__(self, arithmetic, steps=SPLIT_STEPS):
        self.arithmetic = arithmetic
        self.steps = steps
        self.known = {0: f"{-SPLIT_RANGE:g}", 2 ** steps: f"{SPLIT_RANGE:g}"}

    def __call__(self, index):
        if not 0 <= index <= 2 ** self.steps:
            raise ValueError(f"grid point {index} lies outside 0 to {2 ** self.steps}")
        if index not in self.known:
            step = index & -index
            self.known[index] = self.arithmetic(f"({self(index - step)} + {self(index + step)}) / 2")
        return self.known[index]


def grid_index(split, steps=SPLIT_STEPS):
    return (split + SPLIT_RANGE) / (2 * SPLIT_RANGE) * 2 ** steps


def estimate(trials, latch):
    """The offset from the trials, as a latch resolves at intercept - lag * ln |split - offset|.

    latch is (intercept, lag). With timed trials either side, only the lag counts; with one side, the
    intercept places the offset from the last trial. None without a timed trial.
    """
    intercept, lag = latch
    below = [(split, resolved) for split, one, resolved in trials if not one and resolved is not None]
    above = [(split, resolved) for split, one, resolved in trials if one and resolved is not None]
    if below and above:
        (low, low_time), (high, high_time) = max(below), min(above)
        ratio = math.exp(min(max((high_time - low_time) / lag, -50), 50))
        return (low + ratio * high) / (1 + ratio)
    if not below and not above:
        return None
    split, one, resolved = trials[-1]
    distance = math.exp(min(max((intercept - resolved) / lag, -50), 50))
    return split - distance if one else split + distance


def offset_search(decide, grid, latch=None, limit=40):
    """The offset in mV that the saoffset deck's bisection finds, and the trials made.

    Each trial is placed by the resolution times of earlier trials once latch is known, and halves the
    bracket otherwise. After a run of trials on one side the next is pushed towards the other, one grid
    step and then twice as far each time. The deck's two trials at the ends of the range only check that
    the ends read as the sign of the split, and a bracket that ends with a 0 below a 1 shows the same.
    """
    low, high = 0, 2 ** grid.steps
    trials, sides = [], []
    while high - low > 1:
        if len(trials) >= limit:
            raise FailpointError(f"the offset search made {limit} trials")
        guess = estimate(trials, latch) if latch else None
        if guess is None:
            index = (low + high) // 2
        else:
            streak = next((count for count in range(len(sides), 0, -1) if len(set(sides[-count:])) == 1), 0)
            push = 0 if streak < 2 else 2 ** (streak - 2) * (-1 if sides[-1] else 1)
            index = min(max(round(grid_index(guess, grid.steps)) + push, low + 1), high - 1)
        one, resolved = decide(grid(index))
        trials.append((float(grid(index)), one, resolved))
        sides.append(one)
        if one:
            high = index
        else:
            low = index
    if not any(one for _, one, _ in trials) or all(one for _, one, _ in trials):
        raise FailpointError(f"every trial read {int(trials[0][1])}, so the offset lies outside "
                             f"+-{SPLIT_RANGE * 1000:g} mV")
    return 1000 * (float(grid(low)) + float(grid(high))) / 2, trials


def latch_fit(trials, offset_mv):
    """(intercept, lag) in s of the resolution times against ln |split - offset|, or None."""
    points = [(math.log(abs(split - offset_mv / 1000)), resolved) for split, _, resolved in trials
              if resolved is not None and abs(split - offset_mv / 1000) > 1e-6]
    if len(points) < 3:
        return None
    slope, intercept = np.polyfit([x for x, _ in points], [t for _, t in points], 1)
    return (intercept, -slope) if slope < 0 else None


def offsets(session, inputs, deck_text_for):
    """Offsets in mV of the nominal amplifier and of samples SEEDS, from signoff's header at this corner,
    and the number of trials."""
    header_text = inputs.header.read_text()
    found, latch, count = {}, None, 0
    grid = Grid(lambda expression: ngspice_value(session, expression))
    for seed in (None, *SEEDS):
        header = inputs.folder / "offset_header.spice"
        header.write_text(header_text if seed is None else mismatch_header(header_text, seed))
        load(session, inputs.folder, "offset", deck_text_for(header))
        found[seed], trials = offset_search(lambda trial: decision(session, trial, inputs.vdd), grid, latch)
        count += len(trials)
        if seed is None:
            latch = latch_fit(trials, found[seed])
    nominal = found.pop(None)
    return nominal, np.array([found[seed] for seed in SEEDS]), count


def sense_margin(values, sigmas=SIGMAS):
    """|mean| + sigmas * sigma of the samples, with the sample sigma as signoff takes it."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise FailpointError(f"{values.size} offsets, or offsets that are not finite")
    return abs(values.mean()) + sigmas * values.std(ddof=1), values.mean(), values.std(ddof=1)


# READ ON TRANSISTORS
def crossing(time_points, values, level, after=0.0):
    """First rising crossing of level after a time, interpolated."""
    above = np.nonzero((values > level) & (time_points > after))[0]
    if above.size == 0 or above[0] == 0:
        return None
    index = above[0]
    if values[index - 1] > level:
        return None
    return float(np.interp(level, [values[index - 1], values[index]], [time_points[index - 1], time_points[index]]))


def read_figures(waves, vdd, shift):
    """Delays from clk at 50%, the split at sense enable, and whether dout gave the stored 1."""
    half = vdd / 2
    clock = crossing(waves["time"], waves["clk"], half)
    sense = crossing(waves["time"], waves["sense"], half)
    wordline = crossing(waves["time"], waves["wl15"], half)
    for name, value in (("clk", clock), ("sense enable", sense), ("wl15", wordline)):
        if value is None:
            raise FailpointError(f"{name} never rises through {half:g} V")
    split = float(np.interp(sense, waves["time"], waves["dl7"] - waves["dlb7"]))
    dout = waves["dout7"][-1]
    return {"t_se": sense - clock, "t_wl": wordline - clock, "split": split, "seen": split - shift,
            "dout": dout, "passed": bool(dout > 0.9 * vdd)}


class Read:
    """Reads of the far-end cell with sense enable at a given source time, each run once."""

    def __init__(self, session, vdd, shift):
        self.session = session
        self.vdd = vdd
        self.shift = shift
        self.known = {}

    def __call__(self, sense):
        sense = round(sense, 15)
        if sense not in self.known:
            self.session.command(f"alter vshift dc = {self.shift:.9g}")
            self.session.command(f"alter @vsense[pwl] = [ 0 0 {sense:.9g} 0 {sense + SENSE_RAMP:.9g} {self.vdd:g} ]")
            stop = float(f"{sense + SENSE_RAMP + DECISION_TIME:.4g}")
            waves = transient(self.session, f"tran 50p {stop:.4g}", READ_NETS, stop)
            self.known[sense] = read_figures(waves, self.vdd, self.shift)
        return self.known[sense]


def fail_point(read, model_split_ns):
    """Sense enable's delay from clk where the read starts to fail, and the two reads either side.

    The bracket is taken close around the wordline and the model's own failing point, and widened to
    the clock edge or the late read where its ends do not fail and pass.
    """
    latest = CLOCK_EDGE + LATE_SENSE
    late = read(latest)
    if not late["passed"]:
        raise FailpointError(f"the read fails with sense enable {late['t_se'] * 1e9:.3f} ns after clk")
    lag = latest - late["t_se"]  # source time less sense enable's delay from clk
    low = late["t_wl"] - EARLY_MARGIN + lag
    if read(low)["passed"]:
        low = CLOCK_EDGE
        if read(low)["passed"]:
            raise FailpointError(f"the read passes with sense enable {read(low)['t_se'] * 1e9:.3f} ns after clk")
    high = min(late["t_wl"] + model_split_ns * 1e-9 + LATE_MARGIN + lag, latest)
    if not read(high)["passed"]:
        high = latest
    threshold = bisect(lambda sense: np.bool_(read(sense)["passed"]), low, high, SENSE_RESOLUTION)
    tried = sorted(read.known)
    passing = min(sense for sense in tried if read.known[sense]["passed"] and sense > threshold.charge)
    failing = max(sense for sense in tried if not read.known[sense]["passed"] and sense < threshold.charge)
    if passing - failing > SENSE_RESOLUTION * 1.0001:
        raise FailpointError(f"the reads either side of the failing point lie {(passing - failing) * 1e12:.2f} ps apart")
    return read.known[failing], read.known[passing]


# MODEL
def model_fails(output):
    values = printed(output, ("model_read_fail", "model_timing_violations"), "the model harness")
    for name, value in values.items():
        if value < 0 or value != int(value):
            raise ModelError(f"the model harness printed {name} = {value:g}")
    if values["model_timing_violations"]:
        raise ModelError(f"the model harness made {values['model_timing_violations']} setup or hold violations")
    return values["model_read_fail"] != 0


def model_fail_point(folder, parameters, corner, simulate_model=icarus):
    """T_CLK_SE_NS at which the model's read of word 31 starts to pass, in ns, by bisection in Icarus."""
    params = Path(folder) / "lazel_model_params.svh"

    def passes(t_se):
        params.write_text(params_text({**parameters, "T_CLK_SE_NS": t_se}, corner))
        return np.bool_(not model_fails(simulate_model(folder, params)))

    threshold = bisect(passes, MODEL_LOW_NS, MODEL_HIGH_NS, MODEL_RESOLUTION_NS)
    if threshold.survived:
        raise ModelError(f"the model's read still fails with T_CLK_SE_NS of {MODEL_HIGH_NS:g} ns")
    return threshold.charge


def error_pct(model_ns, transistor_ns):
    if not (transistor_ns > 0 and model_ns > 0):
        raise FailpointError(f"failing points of {model_ns:g} ns in the model and {transistor_ns:g} ns on transistors")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


# BLOCK RUNS
def block_figure(session, folder, name, text, figure):
    output = load(session, folder, name, text)
    if "\n.control" not in text:
        output += "\n" + session.command("run")
    found = re.findall(rf"(?m)^\s*{figure}\s*=\s*(\S+)", output)
    if len(found) != 1:
        raise FailpointError(f"the {name} run printed {figure} {len(found)} times, not once")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise FailpointError(f"the {name} run gave {figure} = {value}")
    return value


# BENCH
def composer(inputs):
    stdcells = stdcell_subset(inputs.stdcells, STDCELLS, inputs.folder / "stdcells.spice")
    return lambda name, header=inputs.header: block_text(BENCHES / name, header, inputs.netlist, stdcells)


def sense_offset(inputs, session, compose=None):
    """dV_s in mV at the inputs' corner, with the samples' mean and sigma, the nominal amplifier's offset and
    the number of trials, from the saoffset deck over the seeds of the saoffset rows."""
    compose = compose or composer(inputs)
    nominal_mv, samples, trials = offsets(session, inputs, lambda header: circuit(compose("saoffset.sp", header)))
    dv_sense_mv, mean_mv, sigma_mv = sense_margin(samples)
    return {"dv_sense_mv": dv_sense_mv, "mean_mv": mean_mv, "sigma_mv": sigma_mv, "nominal_mv": nominal_mv,
            "samples": samples, "trials": trials}


def measure(inputs, corner, session):
    lines = []
    compose = composer(inputs)

    # BITLINE AND CELL
    started = time.process_time()
    c_bl_ff = block_figure(session, inputs.folder, "bitline", compose("model_bitline.sp"), "c_bl_ff")
    i_read_ua = block_figure(session, inputs.folder, "iread", compose("iread.sp"), "iread_ua")
    block_seconds = time.process_time() - started

    # AMPLIFIER OFFSET
    started = time.process_time()
    offset = sense_offset(inputs, session, compose)
    dv_sense_mv, mean_mv, sigma_mv, nominal_mv = (offset[name] for name in ("dv_sense_mv", "mean_mv", "sigma_mv",
                                                                             "nominal_mv"))
    samples, offset_trials = offset["samples"], offset["trials"]
    offset_seconds = time.process_time() - started

    # The series source makes the nominal amplifier need exactly dv_sense_mv of split to read 1: its own
    # offset already asks nominal_mv of the split, so the source adds the rest.
    shift = (dv_sense_mv - nominal_mv) / 1000

    # READ ON TRANSISTORS
    started = time.process_time()
    text = compose("failpoint.sp")
    load(session, inputs.folder, "failpoint_start", text)
    load(session, inputs.folder, "failpoint", with_lines(text, settled(session)))
    read = Read(session, inputs.vdd, shift)
    split_ns = c_bl_ff * dv_sense_mv / i_read_ua / 1000
    failing, passing = fail_point(read, split_ns)
    transistor_ns = 1e9 * (failing["t_se"] + passing["t_se"]) / 2
    t_wl_ns = 1e9 * passing["t_wl"]
    read_seconds = time.process_time() - started

    # MODEL
    parameters = {"T_CLK_WL_NS": t_wl_ns, "C_BL_FF": c_bl_ff, "I_READ_UA": i_read_ua, "DV_SENSE_MV": dv_sense_mv}
    model_ns = model_fail_point(inputs.folder, parameters, corner)

    lines += [f"fail_point_ns = {transistor_ns:.6g}", f"model_fail_point_ns = {model_ns:.6g}",
              f"fail_point_error_pct = {error_pct(model_ns, transistor_ns):.4g}",
              f"dv_sense_mv = {dv_sense_mv:.6g}", f"offset_mean_mv = {mean_mv:.6g}", f"offset_sigma_mv = {sigma_mv:.6g}",
              f"offset_nominal_mv = {nominal_mv:.6g}", f"t_clk_wl_ns = {t_wl_ns:.6g}", f"c_bl_ff = {c_bl_ff:.6g}",
              f"i_read_ua = {i_read_ua:.6g}", f"split_time_ns = {split_ns:.6g}",
              f"fail_split_mv = {500 * (failing['split'] + passing['split']):.6g}",
              f"fail_seen_split_mv = {500 * (failing['seen'] + passing['seen']):.6g}",
              f"read_trials = {len(read.known)}", f"offset_trials = {offset_trials}",
              f"block_cpu_s = {block_seconds:.4g}", f"offset_cpu_s = {offset_seconds:.4g}",
              f"read_cpu_s = {read_seconds:.4g}"]
    notes = ["offsets of samples " + " ".join(f"{seed}:{value:.10g}" for seed, value in zip(SEEDS, samples))]
    return lines, notes


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(environment=None, arguments=()):
    environment = os.environ if environment is None else environment
    try:
        arguments = list(arguments)
        if arguments not in ([], ["--offset"]):
            raise InputError(f"unknown arguments {' '.join(arguments)}; the only option is --offset")
        inputs = read_inputs(environment, CELLS)
        corner = environment.get("SIGNOFF_CORNER") or "unnamed"
        if not re.fullmatch(r"[A-Za-z0-9_]+", corner):
            raise InputError(f"SIGNOFF_CORNER is {corner!r}")
        with Session(inputs.folder / "failpoint_session.log") as session:
            session.initialise(inputs.spiceinit)
            if arguments:
                offset = sense_offset(inputs, session)
                lines = [f"dv_sense_mv = {offset['dv_sense_mv']:.6g}", f"offset_mean_mv = {offset['mean_mv']:.6g}",
                         f"offset_sigma_mv = {offset['sigma_mv']:.6g}"]
                notes = []
            else:
                lines, notes = measure(inputs, corner, session)
    except (InputError, RunError, ModelError, FailpointError, NgspiceError, SearchError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"failpoint failed: {error}", file=sys.stderr)
        return 1
    for line in [*lines, *notes]:
        print(line)
    print(f"cpu_s = {cpu_seconds():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(arguments=sys.argv[1:]))
