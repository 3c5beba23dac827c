import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import deck, tile
from .search import SearchError, bisect_lanes, check_held, flipped, lowest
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
    """Runs of the hold deck, each judged on every cell in it."""

    def __init__(self, session, vdd, temperature, instances=deck.INSTANCES):
        self.session = session
        self.vdd = vdd
        self.temperature = temperature
        self.instances = instances
        self.parameters = [instance.parameter(node) for instance in instances for node in instance.struck]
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
        waves = self.session.run(values, deck.ANALYSIS, deck.saved(self.instances), deck.STOP)
        check_temperature(self.session.output, self.temperature)
        found = {}
        for instance in self.instances:
            nodes = {instance.net(node): instance.stored(node) for node in instance.storage}
            check_held(waves, nodes, self.vdd, 0.0)
            check_held(waves, nodes, self.vdd, deck.HELD_BEFORE)
            found[instance] = flipped(waves, nodes, self.vdd, deck.STOP)
        return found


def search_together(bench, strikes):
    """Thresholds by (instance, nodes) for strikes, which maps each instance to the node groups struck in turn.

    The cells of the hold deck are independent, so every run strikes each cell that still has a search.
    """
    lanes = {instance: [(instance, nodes) for nodes in groups] for instance, groups in strikes.items()}

    def run(trials):
        return bench.upsets_together({instance: {instance.parameter(node): charge for node in key[1]}
                                      for instance, (key, charge) in trials.items()})
    return bisect_lanes(lanes, run)


def measure(inputs, session_class=Session):
    lines, notes = [], []
    path = inputs.folder / "qcrit.sp"
    path.write_text(deck.text(inputs.header, inputs.netlist, inputs.stdcells))
    with session_class(inputs.folder / "ngspice.log") as session:
        session.initialise(inputs.spiceinit)
        session.load(path)
        bench = Bench(session, inputs.vdd, inputs.temperature)

        # SINGLE-NODE STRIKES
        thresholds = {"nwise": {}, "cell6t": {}}
        singles = search_together(bench, {instance: [(node,) for node in instance.struck] for instance in deck.INSTANCES})
        for instance in deck.INSTANCES:
            for node in instance.struck:
                found = singles[(instance, (node,))]
                thresholds[instance.label][(instance, node)] = found
                lines.append(f"{instance.figure(node)} = {found.charge:.2f}")
                if found.survived:
                    notes.append(f"{instance.label} {node} in state {instance.state} survives {found.charge:g} fC, "
                                 f"reported as at least {found.charge:g} fC")

        nwise, nwise_min = lowest(thresholds["nwise"])
        cell6t, cell6t_min = lowest(thresholds["cell6t"])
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

        # NEIGHBOURS
        path = inputs.folder / "neighbours.sp"
        path.write_text(deck.neighbour_text(inputs.header, inputs.netlist, inputs.stdcells))
        session.load(path)
        upset_neighbours = 0
        for state in (1, 0):
            for node in deck.NWISE["struck"]:
                wrong, struck_upset = neighbour_strike(session, inputs, state, node)
                upset_neighbours += len(wrong)
                notes.append(f"{deck.NEIGHBOUR_CHARGE:g} fC at {node} of a cell storing {state}: "
                             f"{len(wrong)} of {deck.NEIGHBOURS} neighbours upset"
                             + (f" ({', '.join(wrong)})" if wrong else "")
                             + (", the struck cell upset" if struck_upset else ", the struck cell held"))
        lines.append(f"neighbour_upsets = {upset_neighbours}")
        runs = session.runs
    return lines, notes, runs


def neighbour_strike(session, inputs, state, node):
    """The neighbours that a full-range strike at one node of the far cell upsets, and whether that cell upset."""
    stored = deck.Instance("struck", state=state, **deck.NWISE).stored(node)
    values = {"struck_state": state}
    for name in deck.NWISE["struck"]:
        values[deck.neighbour_parameter(name)] = 0.0
    values[deck.neighbour_parameter(node)] = deck.NEIGHBOUR_CHARGE if stored else -deck.NEIGHBOUR_CHARGE
    waves = session.run(values, deck.ANALYSIS, [f"v({net})" for net in deck.neighbour_nets()], deck.STOP)
    check_temperature(session.output, inputs.temperature)
    wrong, struck_upset = [], False
    for row in range(deck.NEIGHBOURS + 1):
        cell = deck.Instance(deck.neighbour_name(row), state=state if row == deck.STRUCK_ROW else deck.neighbour_state(row),
                             **deck.NWISE)
        nodes = {cell.net(name): cell.stored(name) for name in cell.storage}
        check_held(waves, nodes, inputs.vdd, 0.0)
        check_held(waves, nodes, inputs.vdd, deck.HELD_BEFORE)
        flipped_nodes = flipped(waves, nodes, inputs.vdd, deck.STOP)
        if row == deck.STRUCK_ROW:
            struck_upset = bool(flipped_nodes)
        elif flipped_nodes:
            wrong.append(cell.name)
    return wrong, struck_upset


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
