import re
from pathlib import Path

from . import deck, strike
from .search import HIGH, LOW, RESOLUTION, SearchError, Threshold, answer, bisect, check_held, flipped, lowest

ROWS = COLUMNS = 4
STRUCK = (3, 3)  # row and column of the array's slowest cell inside the tile
# The cell's halves are mirrors, so a node whose mirror has been searched is tried first around the mirror's
# threshold, within GUIDE_SPAN fC either side.
MIRROR = {(0, "q"): (1, "qb"), (0, "qb"): (1, "q"), (1, "qb"): (0, "q"), (1, "q"): (0, "qb")}
# Search order: the node that has been lowest at every corner first, then its mirror, so that the others
# are mostly tried once at the lowest charge found.
ORDER = ((0, "q"), (1, "qb"), (1, "q"), (0, "qb"), (1, "p"), (0, "p"))
GUIDE_SPAN = 0.5  # fC
TILE = "xtile"
ASSIST = Path(__file__).resolve().parent.parent / "spice/backup_assist.sp"

# LOADS PAST THE TILE
# The rest of each line from the drawn tile's extraction (typical Metal3): 12 cells of wordline at 3.05 fF,
# 12 rows of bitline at 1.01 fF, and 12 cells of vsb line at 2.63 fF with the 6 cells of its word at
# 6.41 fF each (2.43 fF of riser and 3.98 fF of transistors in hold). The vsb line is 0.45 um of Metal3
# at 0.196 ohm/um, about 19 ohm over the 98 um to the assist, drawn as a ladder of SEGMENTS sections.
WORDLINE_LOAD = "37f"
LINE_LOAD = "12f"
VSB_LOAD = 70e-15  # F
VSB_RESISTANCE = 19.3  # ohm
SEGMENTS = 3


class NetlistError(RuntimeError):
    pass


def cell_name(row, column):
    return f"xr{row}c{column}"


def subcircuit(text, name):
    """The body lines of one subcircuit, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\s*\.subckt\s+{name}\b(.*?)^\s*\.ends\b", joined)
    if not found:
        raise NetlistError(f"the netlist defines no subcircuit {name}")
    return found[1].splitlines()


def storage_nets(text):
    """A function (row, column, node) -> the tile's storage net, checked to be a net of the tile.

    The schematic writes each cell as two half-cells on the tile's own nets (xr3c3_q), and the layout
    labels them so, which makes the names the same in the schematic and in the extraction.
    """
    body = subcircuit(text, "nwise_tile")
    words = {word.lower() for line in body for word in line.split()}
    missing = [f"{cell_name(row, column)}_{node}" for row in range(ROWS) for column in range(COLUMNS)
               for node in deck.NWISE["storage"] if f"{cell_name(row, column)}_{node}" not in words]
    if missing:
        raise NetlistError(f"the tile has no storage nets {', '.join(missing[:4])}")
    return lambda row, column, node: f"{TILE}.{cell_name(row, column)}_{node}"


def stored(state, node):
    return deck.Instance("tile", state=state, **deck.NWISE).stored(node)


def tile_state(row, column):
    return (row + column) % 2


def parameter(node):
    return f"charge_tile_{node}"


def saved(net):
    return [f"v({net(row, column, node)})" for row in range(ROWS) for column in range(COLUMNS) for node in deck.NWISE["storage"]]


def vsb_lines():
    """The tile's vsb ports in its port order, vsb{parity}_{row}."""
    return [f"vsb{parity}_{row}" for row in range(ROWS) for parity in (0, 1)]


def vsb_ladder(line):
    """The line from its assist (node line) to the tile's port (line_tile), in pi sections."""
    nodes = [line] + [f"{line}_{index}" for index in range(1, SEGMENTS)] + [f"{line}_tile"]
    section = VSB_LOAD / SEGMENTS
    elements = []
    for index in range(SEGMENTS):
        elements.append(f"r{line}_{index} {nodes[index]} {nodes[index + 1]} {VSB_RESISTANCE / SEGMENTS:.3g}")
    for index, node in enumerate(nodes):
        share = section / 2 if index in (0, SEGMENTS) else section
        elements.append(f"c{line}_{index} {node} 0 {share:.4g}")
    return elements


def text(header, netlist, stdcells, net):
    charges = " ".join(f"{parameter(node)}=0" for node in deck.NWISE["struck"])
    lines = [
        "Lazel critical charge of the tile's slowest cell",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{stdcells}"',
    ]
    if not re.search(r"(?im)^\s*\.subckt\s+backup_assist\b", Path(netlist).read_text()):
        lines.append(f'.include "{ASSIST}"')
    lines += [
        "",
        f".param strike_start={deck.STRIKE_START:g} strike_rise={strike.RISE:g} strike_fall={strike.FALL:g}",
        f".param tile_state=1 {charges}",
        "vdd vdd 0 {vdd}",
        "",
        "* TILE IN HOLD",
        "xpre pre 0 vdd 0 sg13g2_buf_2  $ precharge enable held low",
        "xrel rel 0 vdd 0 sg13g2_buf_2  $ release held low, footers on",
    ]
    for row in range(ROWS):
        lines += [f"xwl{row} wl{row} 0 vdd 0 sg13g2_buf_2", f"cwl{row} wl{row} 0 {WORDLINE_LOAD}"]
    for column in range(COLUMNS):
        for line in ("bl", "blb"):
            lines += [f"xp{line}{column} {line}{column} pre vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
                      f"c{line}{column} {line}{column} 0 {LINE_LOAD}"]
    for row in range(ROWS):
        lines.append(f"xassist{row} vsb0_{row} vsb1_{row} wl{row} rel rel vdd 0 backup_assist")
        for parity in (0, 1):
            lines += vsb_ladder(f"vsb{parity}_{row}")
    ports = [f"bl{column}" for column in range(COLUMNS)] + [f"blb{column}" for column in range(COLUMNS)] + \
            [f"{line}_tile" for line in vsb_lines()] + [f"wl{row}" for row in range(ROWS)]
    lines.append(f"{TILE} {' '.join(ports)} vdd 0 nwise_tile")
    lines += [f"b{node} {net(*STRUCK, node)} 0 i={strike.expression(parameter(node))}" for node in deck.NWISE["struck"]]
    for row in range(ROWS):
        for column in range(COLUMNS):
            state = "tile_state" if (row, column) == STRUCK else str(tile_state(row, column))
            levels = {node: f"{{vdd*{state}}}" if node in ("q", "p") else f"{{vdd*(1-{state})}}" for node in deck.NWISE["storage"]}
            lines.append(".ic " + " ".join(f"v({net(row, column, node)})={level}" for node, level in levels.items()))
    lines += ["", ".save " + " ".join(saved(net)), ".end", ""]
    return "\n".join(lines)


def guided(upsets, guess, low=LOW, high=HIGH, resolution=RESOLUTION, span=GUIDE_SPAN):
    """The charge at which upsets(charge) turns true, to within resolution, trying guess +- span first.

    A guess that misses still brackets the threshold from one side, and the bisection goes on from there.
    upsets must recall its trials, because the bisection tries the bracket's ends again.
    """
    if answer(upsets(low), low):
        raise SearchError(f"the cell upsets at {low:g} fC, so it does not hold its state")
    below, above = max(low, guess - span), min(high, guess + span)
    if answer(upsets(below), below):
        return bisect(upsets, low, below, resolution)
    if answer(upsets(above), above):
        return bisect(upsets, below, above, resolution)
    if above >= high:
        return Threshold(high, True)
    return bisect(upsets, above, high, resolution)


class TileBench:
    """Runs of the tile deck, each judged on the tile's 16 cells."""

    def __init__(self, session, vdd, temperature, net, check_temperature):
        self.session = session
        self.vdd = vdd
        self.temperature = temperature
        self.net = net
        self.check_temperature = check_temperature
        self.known = {}

    def upsets(self, state, node, charge):
        """Whether the struck cell upsets; an upset of any other cell is an error."""
        if node not in deck.NWISE["struck"]:
            raise SearchError(f"no strike source at {node}")
        values = {"tile_state": state, **{parameter(name): 0.0 for name in deck.NWISE["struck"]}}
        values[parameter(node)] = charge if stored(state, node) else -charge
        key = tuple(sorted(values.items()))
        if key not in self.known:
            self.known[key] = self.judge(state, values)
        return self.known[key]

    def judge(self, state, values):
        waves = self.session.run(values, deck.ANALYSIS, saved(self.net), deck.STOP)
        self.check_temperature(self.session.output, self.temperature)
        upset = False
        for row in range(ROWS):
            for column in range(COLUMNS):
                held = state if (row, column) == STRUCK else tile_state(row, column)
                nodes = {self.net(row, column, node): stored(held, node) for node in deck.NWISE["storage"]}
                check_held(waves, nodes, self.vdd, 0.0)
                check_held(waves, nodes, self.vdd, deck.HELD_BEFORE)
                wrong = flipped(waves, nodes, self.vdd, deck.STOP)
                if (row, column) == STRUCK:
                    upset = bool(wrong)
                elif wrong:
                    raise SearchError(f"tile cell {cell_name(row, column)} upset with no strike on it ({', '.join(wrong)})")
        return upset


def measure(inputs, session, check_temperature, references):
    """Figures and notes of the tile's cell at row 3, column 3, against the 6T thresholds by (state, node)."""
    if not references:
        raise SearchError("no 6T thresholds to compare with")
    net = storage_nets(inputs.netlist.read_text())
    path = inputs.folder / "tile.sp"
    path.write_text(text(inputs.header, inputs.netlist, inputs.stdcells, net))
    session.load(path)
    bench = TileBench(session, inputs.vdd, inputs.temperature, net, check_temperature)
    thresholds = {"nwise": {}, "cell6t": dict(references)}
    lines, notes = [], []
    # Only the lowest node sets the ratio. A node that holds at the lowest charge found so far is left at
    # that bound, and one that upsets there is bisected below it, so the lowest comes out exact.
    for state, node in ORDER:
        found = thresholds["nwise"]
        mirror = found.get(MIRROR.get((state, node)))
        current = lowest(found)[1] if found else None

        def upsets(charge, state=state, node=node):
            return bench.upsets(state, node, charge)
        if mirror and not mirror.survived and (current is None or mirror.charge <= current.charge + GUIDE_SPAN):
            threshold = guided(upsets, mirror.charge)
        elif current and not current.survived:
            threshold = bisect(upsets, high=current.charge)
        else:
            threshold = bisect(upsets)
        found[(state, node)] = threshold
        if threshold.survived and threshold.charge < HIGH:
            notes.append(f"nwise {node} in state {state} holds at {threshold.charge:.2f} fC, the lowest charge so far, "
                         "and is not searched further")
        else:
            lines.append(f"nwise_{node}_state{state}_fc = {threshold.charge:.2f}")
    lines += [f"cell6t_{node}_state{state}_fc = {found.charge:.2f}" for (state, node), found in references.items()]
    for label, found in thresholds.items():
        for (state, node), threshold in found.items():
            if threshold.survived and threshold.charge >= HIGH:
                notes.append(f"{label} {node} in state {state} survives {threshold.charge:g} fC, reported as at least {threshold.charge:g} fC")
    nwise, nwise_min = lowest(thresholds["nwise"])
    cell6t, cell6t_min = lowest(thresholds["cell6t"])
    lines += [f"nwise_min_fc = {nwise_min.charge:.2f}", f"cell6t_min_fc = {cell6t_min.charge:.2f}",
              f"ratio = {nwise_min.charge / cell6t_min.charge:.3f}"]
    notes.append(f"lowest nodes: tile cell {cell_name(*STRUCK)} {nwise[1]} in state {nwise[0]}, cell6t {cell6t[1]} in state {cell6t[0]}")
    if nwise_min.survived or cell6t_min.survived:
        notes.append("a lowest charge is a survivor of the full range, so the ratio is a bound and not a value")
    return lines, notes
