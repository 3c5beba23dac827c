import os
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

from . import deck, tile
from .search import SearchError, bisect_lanes, check_held, check_levels, flipped, lowest
from .session import NgspiceError, Session

KIT = "ihp-sg13g2"
CELLS = ("nwise_cell", "cell_6t", "backup_assist")
TILE_CELLS = ("nwise_tile", "cell_6t")


class InputError(RuntimeError):
    pass


@dataclass(frozen=True)
class Inputs:
    header: Path
    netlist: Path
    folder: Path
    spiceinit: Path
    stdcells: Path
    vdd: float
    temperature: float


def input_file(environment, name):
    value = environment.get(name)
    if not value:
        raise InputError(f"{name} is not set")
    path = Path(value)
    if not path.is_file():
        raise InputError(f"{name} names {path}, which is not a file")
    return path


def kit_root(header_text):
    """The kit folder of the header's low-voltage MOS models, after checking every file that it loads."""
    models = None
    for line in header_text.splitlines():
        words = line.split()
        if not words or words[0].lower() not in (".lib", ".include", ".inc"):
            continue
        if len(words) < 2:
            raise InputError(f"the header line '{line.strip()}' names no file")
        path = Path(words[1].strip("\"'"))
        if not path.is_file():
            raise InputError(f"the header loads {path}, which is not a file")
        if path.name == "cornerMOSlv.lib":
            models = path
    if models is None:
        raise InputError("the header loads no cornerMOSlv.lib, so it has no sg13_lv models")
    root = models.parents[3]
    if root.name != KIT:
        raise InputError(f"the header loads the models of kit {root.name}, and this bench needs {KIT}")
    return root


def stdcell_netlist(header_text):
    """The kit's standard-cell netlist, for the benches' source and load buffers."""
    stdcells = kit_root(header_text) / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not stdcells.is_file():
        raise InputError(f"the kit has no standard-cell netlist at {stdcells}")
    return stdcells


def kit_cells(stdcells, names):
    """The kit's own netlists of the named standard cells, in place of its whole library.

    Every load or reset of a deck re-reads what it includes, and the library's 55,000 lines cost about
    1 s of each run of the window bench.
    """
    text = Path(stdcells).read_text()
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s.*?^\.ends\b[^\n]*", text):
        if match[1].lower() in names:
            found[match[1].lower()] = match[0]
    missing = sorted(set(names) - set(found))
    if missing:
        raise InputError(f"the kit's cell netlist {stdcells} defines no {', '.join(missing)}")
    return "\n".join(found[name] for name in sorted(found)) + "\n"


def read_inputs(environment, cells=CELLS):
    header = input_file(environment, "SIGNOFF_HEADER")
    netlist = input_file(environment, "SIGNOFF_NETLIST")
    folder = Path(environment.get("SIGNOFF_DIR") or "")
    if not environment.get("SIGNOFF_DIR") or not folder.is_dir():
        raise InputError("SIGNOFF_DIR is not set to a folder")
    if not environment.get("SPICE_USERINIT_DIR"):
        raise InputError("SPICE_USERINIT_DIR is not set")
    spiceinit = Path(environment["SPICE_USERINIT_DIR"]) / ".spiceinit"
    if not spiceinit.is_file():
        raise InputError(f"there is no {spiceinit}")
    if not re.search(r"(?m)^\s*osdi\s+\S*psp103\.osdi", spiceinit.read_text()):
        raise InputError(f"{spiceinit} loads no PSP 103 OSDI model")

    text = header.read_text()
    stdcells = stdcell_netlist(text)
    found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise InputError(f"the header sets vdd {len(found)} times, not once")
    try:
        vdd = float(found[0])
    except ValueError:
        raise InputError(f"the header's vdd is {found[0]!r}, not a number") from None
    told = environment.get("SIGNOFF_VDD")
    if told is not None and abs(float(told) - vdd) > 1e-9:
        raise InputError(f"the header's vdd of {vdd:g} V differs from SIGNOFF_VDD of {told} V")
    if not 0.5 < vdd < 2.0:
        raise InputError(f"vdd of {vdd:g} V is outside the range of sg13_lv devices")

    try:
        temperature = float(environment["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise InputError(f"SIGNOFF_TEMP is {environment.get('SIGNOFF_TEMP')!r}, not a temperature") from None

    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text())}
    for cell in cells:
        if cell not in defined:
            raise InputError(f"the netlist {netlist} defines no subcircuit {cell}")
    return Inputs(header, netlist, folder, spiceinit, stdcells, vdd, temperature)


def check_temperature(output, temperature):
    found = re.findall(r"Doing analysis at TEMP = (\S+)", output)
    if len(found) != 1 or abs(float(found[0]) - temperature) > 0.01:
        raise SearchError(f"the run reported analysis temperatures {found}, not {temperature:g} C")


class Bench:
    """Runs of one strike deck, each judged on every cell in it."""

    def __init__(self, session, vdd, temperature, instances=deck.INSTANCES, timing=deck.HOLD, levels=None):
        self.session = session
        self.vdd = vdd
        self.temperature = temperature
        self.instances = instances
        self.timing = timing
        self.levels = levels or (lambda instance: ({}, {}))
        self.parameters = [instance.parameter(node) for instance in instances for node in instance.struck]
        self.saved = deck.saved(instances) + [f"v({net})" for instance in instances for group in self.levels(instance)
                                              for net in group]
        self.known = {}

    def upsets(self, struck, charges):
        """Whether the struck instance upsets; an upset of any other is an error. Repeated runs are recalled."""
        return self.upsets_together({struck: charges})[struck]

    def upsets_together(self, strikes):
        """Whether each struck instance upsets in one run; strikes maps an instance to its charges by parameter."""
        values = {name: 0.0 for name in self.parameters}
        for instance, charges in strikes.items():
            own = {instance.parameter(node) for node in instance.struck} & set(self.parameters)
            unknown = set(charges) - own
            if unknown:
                raise SearchError(f"no strike source for {sorted(unknown)} on {instance.name}")
            values.update(charges)
        key = tuple(values.values())
        if key not in self.known:
            self.known[key] = self.flips(values)
        found = {}
        for instance, wrong in self.known[key].items():
            if instance in strikes:
                found[instance] = bool(wrong)
            elif wrong:
                raise SearchError(f"{instance.name} upset with no strike on it ({', '.join(wrong)})")
        return found

    def flips(self, values):
        """The nodes of each instance that end on the wrong side after one run, all checked to hold first."""
        timing = self.timing
        waves = self.session.run(values, timing.analysis, self.saved, timing.stop)
        check_temperature(self.session.output, self.temperature)
        found = {}
        for instance in self.instances:
            nodes = {instance.net(node): instance.stored(node) for node in instance.storage}
            for instant in timing.held:
                check_held(waves, nodes, self.vdd, instant)
            reaches, stays = self.levels(instance)
            if reaches or stays:
                check_levels(waves, reaches, stays, self.vdd, *timing.window)
            early = flipped(waves, nodes, self.vdd, timing.before)
            if early:
                raise SearchError(f"{', '.join(early)} changed before the strike")
            found[instance] = flipped(waves, nodes, self.vdd, timing.stop)
        return found


def search_together(bench, strikes):
    """Thresholds by (instance, nodes) for strikes, which maps each instance to the node groups struck in turn.

    The cells of a strike deck are independent, so every run strikes each cell that still has a search.
    """
    lanes = {instance: [(instance, nodes) for nodes in groups] for instance, groups in strikes.items()}

    def run(trials):
        return bench.upsets_together({instance: {instance.parameter(node): charge for node in key[1]}
                                      for instance, (key, charge) in trials.items()})
    return bisect_lanes(lanes, run)


def single_searches(bench, instances, lines, notes):
    """Each struck node's threshold by (instance, node), printed as a figure."""
    found = search_together(bench, {instance: [(node,) for node in instance.struck] for instance in instances})
    thresholds = {}
    for instance in instances:
        for node in instance.struck:
            threshold = found[(instance, (node,))]
            thresholds[(instance, node)] = threshold
            lines.append(f"{instance.figure(node)} = {threshold.charge:.2f}")
            if threshold.survived:
                notes.append(f"{instance.label} {node} in state {instance.state} survives {threshold.charge:g} fC, "
                             f"reported as at least {threshold.charge:g} fC")
    return thresholds


def measure(inputs, session_class=Session):
    lines, notes, spent = [], [], {}
    with session_class(inputs.folder / "ngspice.log") as session:
        session.initialise(inputs.spiceinit)
        last = [0, time.process_time()]

        def mark(part):
            now = time.process_time()
            spent[part] = (session.runs - last[0], now - last[1])
            last[:] = [session.runs, now]

        cell6t_min = measure_hold(inputs, session, lines, notes)
        mark("hold")
        measure_write(inputs, session, cell6t_min, lines, notes)
        mark("write")
        measure_neighbours(inputs, session, lines, notes)
        mark("neighbours")
        runs = session.runs
    notes.append("CPU time: " + ", ".join(f"{part} {count} runs in {seconds:.1f} s" for part, (count, seconds) in spent.items()))
    return lines, notes, runs


def measure_hold(inputs, session, lines, notes):
    """The hold figures; returns the 6T cell's lowest threshold."""
    path = inputs.folder / "qcrit.sp"
    path.write_text(deck.text(inputs.header, inputs.netlist, inputs.stdcells))
    session.load(path)
    bench = Bench(session, inputs.vdd, inputs.temperature)

    # SINGLE-NODE STRIKES
    thresholds = single_searches(bench, deck.INSTANCES, lines, notes)
    nwise, nwise_min = lowest({key: value for key, value in thresholds.items() if key[0].label == "nwise"})
    cell6t, cell6t_min = lowest({key: value for key, value in thresholds.items() if key[0].label == "cell6t"})
    lines.append(f"nwise_min_fc = {nwise_min.charge:.2f}")
    lines.append(f"cell6t_min_fc = {cell6t_min.charge:.2f}")
    lines.append(f"ratio = {nwise_min.charge / cell6t_min.charge:.3f}")
    notes.append(f"lowest nodes: nwise {nwise[1]} in state {nwise[0].state}, cell6t {cell6t[1]} in state {cell6t[0].state}")
    if nwise_min.survived or cell6t_min.survived:
        notes.append("a lowest charge is a survivor of the full range, so the ratio is a bound and not a value")

    # DOUBLE-NODE STRIKES
    half = nwise_min.charge / 2
    upsets = 0
    for instance in deck.INSTANCES:
        if instance.label != "nwise":
            continue
        for first, second in deck.PAIRS:
            upset = bench.upsets(instance, {instance.parameter(first): half, instance.parameter(second): half})
            upsets += upset
            notes.append(f"double-node {first}+{second} in state {instance.state}, {half:.2f} fC on each: "
                         + ("upset" if upset else "recovered"))
    lines.append(f"double_node_upsets = {upsets}")
    return cell6t_min


def measure_write(inputs, session, cell6t_min, lines, notes):
    """The unwritten cells during a write. Each kind of cell has a deck of its own, because their searches
    take unequal numbers of runs and a cell whose searches have ended would still be simulated."""
    thresholds = {}
    for label in deck.WRITE_SCENES:
        instances = tuple(instance for instance in deck.WRITE_INSTANCES if instance.label == label)
        path = inputs.folder / f"{label}.sp"
        path.write_text(deck.write_text(inputs.header, inputs.netlist, inputs.stdcells, instances))
        session.load(path)
        bench = Bench(session, inputs.vdd, inputs.temperature, instances, deck.WRITE, deck.write_levels)
        found = single_searches(bench, instances, lines, notes)
        thresholds.update(found)
        if label == "write_half":
            for (instance, node), threshold in found.items():
                mirror = replace(instance, state=1 - instance.state)
                lines.append(f"{mirror.figure(deck.MIRRORED[node])} = {threshold.charge:.2f}")
            notes.append("the half-selected cell is symmetric, so its state-0 figures are state 1's with q and qb, "
                         "and p and pb, swapped")
    (instance, node), write_min = lowest(thresholds)
    lines.append(f"nwise_write_min_fc = {write_min.charge:.2f}")
    lines.append(f"ratio_write = {write_min.charge / cell6t_min.charge:.3f}")
    notes.append(f"lowest node during a write: {WRITE_CELLS[instance.label]}, {node} in state {instance.state}")
    if write_min.survived or cell6t_min.survived:
        notes.append("a charge of the write ratio is a survivor of the full range, so the ratio is a bound and not a value")


def measure_neighbours(inputs, session, lines, notes):
    path = inputs.folder / "neighbours.sp"
    path.write_text(deck.neighbour_text(inputs.header, inputs.netlist, inputs.stdcells))
    session.load(path)
    upset_cells = 0
    others = len(deck.LINE_COLUMNS) - 1
    far = deck.neighbour_name(deck.STRUCK_COLUMN)
    for state in (1, 0):
        for node in deck.NWISE["struck"]:
            wrong, waves = line_strike(session, inputs, state, node)
            neighbours = [name for name in wrong if name != far]
            upset_cells += len(neighbours)
            notes.append(f"{deck.NEIGHBOUR_CHARGE:g} fC at {node} of the far cell storing {state}: "
                         f"{len(neighbours)} of {others} neighbours upset" + (f" ({', '.join(neighbours)})" if neighbours else "")
                         + (", the struck cell upset" if far in wrong else ", the struck cell held")
                         + f", the far end of the line peaked at {peak(waves, deck.FAR_END) * 1000:.0f} mV")
    for node, level in deck.ASSIST_STRIKES:
        wrong, waves = line_strike(session, inputs, 1, node)
        upset_cells += len(wrong)
        net = deck.assist_net(node)
        extreme, word = (trough(waves, net), "fell") if level else (peak(waves, net), "rose")
        notes.append(f"{deck.NEIGHBOUR_CHARGE:g} fC at the assist's {node}, which {word} to {extreme:.2f} V: "
                     f"{len(wrong)} of {others + 1} cells of the line upset" + (f" ({', '.join(wrong)})" if wrong else "")
                     + f", the far end of the line peaked at {peak(waves, deck.FAR_END) * 1000:.0f} mV")
    lines.append(f"neighbour_upsets = {upset_cells}")


WRITE_CELLS = {
    "write_half": "the half-selected cell of the written row",
    "write_column": "a cell of another row on the written column",
}


def line_strike(session, inputs, state, node):
    """The cells of the line that a full-range strike at one node, the far cell's or the assist's, leaves
    changed, and the run's waves."""
    levels = dict(deck.ASSIST_STRIKES)
    if node in levels:
        stored = levels[node]
    else:
        stored = deck.Instance("struck", state=state, **deck.NWISE).stored(node)
    values = {"struck_state": state}
    for name in (*deck.NWISE["struck"], *levels):
        values[deck.neighbour_parameter(name)] = 0.0
    values[deck.neighbour_parameter(node)] = deck.NEIGHBOUR_CHARGE if stored else -deck.NEIGHBOUR_CHARGE
    waves = session.run(values, deck.ANALYSIS, deck.neighbour_saved(), deck.STOP)
    check_temperature(session.output, inputs.temperature)
    check_held(waves, {deck.FAR_END: 0, **{deck.assist_net(name): level for name, level in levels.items()}},
               inputs.vdd, deck.HELD_BEFORE)
    wrong = []
    for column in deck.LINE_COLUMNS:
        held = state if column == deck.STRUCK_COLUMN else deck.neighbour_state(column)
        cell = deck.Instance(deck.neighbour_name(column), state=held, **deck.NWISE)
        nodes = {cell.net(name): cell.stored(name) for name in cell.storage}
        check_held(waves, nodes, inputs.vdd, 0.0)
        check_held(waves, nodes, inputs.vdd, deck.HELD_BEFORE)
        if flipped(waves, nodes, inputs.vdd, deck.STOP):
            wrong.append(cell.name)
    return wrong, waves


def peak(waves, net):
    return float(waves[f"v({net})"][waves["time"] >= deck.STRIKE_START].max())


def trough(waves, net):
    return float(waves[f"v({net})"][waves["time"] >= deck.STRIKE_START].min())


def measure_tile(inputs, session_class=Session):
    references = deck.INSTANCES[2:]
    with session_class(inputs.folder / "ngspice.log") as session:
        session.initialise(inputs.spiceinit)
        path = inputs.folder / "cell6t.sp"
        path.write_text(deck.text(inputs.header, inputs.netlist, inputs.stdcells, references))
        session.load(path)
        bench = Bench(session, inputs.vdd, inputs.temperature, references)
        found = search_together(bench, {instance: [(node,) for node in instance.struck] for instance in references})
        thresholds = {(instance.state, node): found[(instance, (node,))] for instance in references for node in instance.struck}
        lines, notes = tile.measure(inputs, session, check_temperature, thresholds)
        runs = session.runs
    return lines, notes, runs


def main(environment=None, arguments=()):
    started = time.process_time()
    arguments = list(arguments)
    try:
        if arguments not in ([], ["--tile"]):
            raise InputError(f"unknown arguments {' '.join(arguments)}; the only option is --tile")
        environment = os.environ if environment is None else environment
        if arguments:
            lines, notes, runs = measure_tile(read_inputs(environment, TILE_CELLS))
        else:
            lines, notes, runs = measure(read_inputs(environment))
    except (InputError, NgspiceError, SearchError, tile.NetlistError, OSError) as error:
        print(f"qcrit failed: {error}", file=sys.stderr)
        return 1
    for line in [*lines, *notes]:
        print(line)
    print(f"{runs} ngspice runs in {time.process_time() - started:.1f} s of CPU time")
    return 0


if __name__ == "__main__":
    sys.exit(main(arguments=sys.argv[1:]))
