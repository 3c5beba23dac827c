from dataclasses import dataclass

from . import strike

STRIKE_START = 1e-9  # s, after the precharge and wordline drivers settle
SETTLE = 5e-9  # s, from the strike to the upset judgement
# s, largest time step, half the rise time constant. At tt, ss -40 C and fs 125 C every charge came out
# within one 0.1 fC step of the search of the runs at 10 ps, in 30 to 50% less CPU time.
STEP = 25e-12
# s, the instant at which a cell must still hold before its strike: two steps early, so that the two time
# points on either side of it both lie before the strike starts
HELD_BEFORE = STRIKE_START - 2 * STEP
STOP = STRIKE_START + SETTLE
# Wire per cell from the extracted corner tile: 3.05 fF of wordline, 1.0 fF of bitline
WORDLINE_LOAD = "49f"  # 16 cells
BITLINE_LOAD = "16f"  # 16 cells
COLUMN_BITLINE_LOAD = "30f"  # wire and the access junctions of the other 15 cells, for a floating bitline
# A drawn row line of 131 um: 61.5 fF of wire and risers, about 4 fF for each cell on it, and 25.7 ohm
# of 0.45 um Metal3 (the corner tile's extraction)
ROW_LINE_LOAD = "89f"  # the wire and the other seven cells
SEGMENTS = 8
SEGMENT_RESISTANCE = "3.2"  # ohm
SEGMENT_WIRE = "7.7f"
NEIGHBOUR_CHARGE = 100.0  # fC, the top of the search range


@dataclass(frozen=True)
class Instance:
    name: str  # instance in the deck
    cell: str  # subcircuit
    label: str  # prefix of its figures
    state: int  # value stored at q
    storage: tuple  # storage nets, true nets first
    struck: tuple  # nets that take single-node strikes
    assisted: bool = False  # backup pair sourced on a vsb line

    def stored(self, node):
        if node not in self.storage:
            raise ValueError(f"{node} is no storage net of {self.cell}")
        true = node in ("q", "p")
        return self.state if true else 1 - self.state

    def net(self, node):
        return f"{self.name}.{node}"

    def parameter(self, node):
        return f"charge_{self.name}_{node}"

    def figure(self, node):
        return f"{self.label}_{node}_state{self.state}_fc"


NWISE = dict(cell="nwise_cell", label="nwise", storage=("q", "qb", "p", "pb"), struck=("q", "qb", "p"), assisted=True)
CELL_6T = dict(cell="cell_6t", label="cell6t", storage=("q", "qb"), struck=("q", "qb"))

INSTANCES = (
    Instance("xn1", state=1, **NWISE),
    Instance("xn0", state=0, **NWISE),
    Instance("xs1", state=1, **CELL_6T),
    Instance("xs0", state=0, **CELL_6T),
)

# Q-P, QB-P and Q-QB of the Nwise cell
PAIRS = (("q", "p"), ("qb", "p"), ("q", "qb"))

ANALYSIS = f"tran {STEP:g} {STOP:g}"


@dataclass(frozen=True)
class Timing:
    analysis: str
    stop: float  # s, the upset judgement
    held: tuple  # s, instants at which every storage node must sit at its rail
    before: float  # s, the last instant judged before the strike
    window: tuple = None  # s, start and end of the write, for the levels that show it under way


HOLD = Timing(ANALYSIS, STOP, (0.0, HELD_BEFORE), HELD_BEFORE)


def saved(instances=INSTANCES):
    return [f"v({instance.net(node)})" for instance in instances for node in instance.storage]


def precharged(name, enable, load):
    return [
        f"xpre_{name} pre_{name} {enable} vdd 0 sg13g2_buf_2",
        f"xpbl_{name} bl_{name} pre_{name} vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u"
        "  $ column precharge",
        f"xpblb_{name} blb_{name} pre_{name} vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        f"cbl_{name} bl_{name} 0 {load}",
        f"cblb_{name} blb_{name} 0 {load}",
    ]


def assisted(name, releases, line, cell):
    """The row's assist with both lines loaded, and the cell on one of them."""
    first, second = releases
    return [
        f"xassist_{name} vsb0_{name} vsb1_{name} wl_{name} {first} {second} vdd 0 backup_assist",
        f"cvsb0_{name} vsb0_{name} 0 {ROW_LINE_LOAD}",
        f"cvsb1_{name} vsb1_{name} 0 {ROW_LINE_LOAD}",
        f"{name} bl_{name} blb_{name} wl_{name} vsb{line}_{name} vdd 0 {cell}",
    ]


def struck(instance):
    lines = [strike.source(f"bstrike_{instance.name}_{node}", instance.net(node), instance.parameter(node), instance.stored(node))
             for node in instance.struck]
    levels = {1: "{vdd}", 0: "0"}
    lines.append(".ic " + " ".join(f"v({instance.net(node)})={levels[instance.stored(node)]}" for node in instance.storage))
    return lines


def column(instance):
    """One cell in hold with its own drivers, precharge devices and wire loads, and its strike sources."""
    name = instance.name
    lines = [
        f"* {instance.cell.upper()} STORING {instance.state}",
        f"xwl_{name} wl_{name} 0 vdd 0 sg13g2_buf_2  $ wordline driver held low in hold",
        f"cwl_{name} wl_{name} 0 {WORDLINE_LOAD}",
        *precharged(name, 0, BITLINE_LOAD),
    ]
    if instance.assisted:
        lines += [f"xrel_{name} rel_{name} 0 vdd 0 sg13g2_buf_2  $ both releases held low, footers on",
                  *assisted(name, (f"rel_{name}", f"rel_{name}"), 1, instance.cell)]
    else:
        lines.append(f"{name} bl_{name} blb_{name} wl_{name} vdd 0 {instance.cell}")
    return lines + struck(instance)


def preamble(title, header, netlist, stdcells, start, parameters):
    return [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{stdcells}"',
        "",
        f".param strike_start={start:g} strike_rise={strike.RISE:g} strike_fall={strike.FALL:g}",
        f".param {parameters}",
        "vdd vdd 0 {vdd}",
    ]


def text(header, netlist, stdcells, instances=INSTANCES):
    charges = " ".join(f"{instance.parameter(node)}=0" for instance in instances for node in instance.struck)
    lines = preamble("Lazel critical charge in hold, Nwise and 6T cells", header, netlist, stdcells, STRIKE_START, charges)
    for instance in instances:
        lines += ["", *column(instance)]
    lines += ["", ".save " + " ".join(saved(instances)), ".end", ""]
    return "\n".join(lines)


# STRIKES DURING A WRITE
# The written word is on line 1 of its row. Its release is gated by the wordline, as in the macro, so
# the line rises only after the wordline does. The strike falls inside the release, and the judgement
# comes after the wordline has fallen and the precharge has restored the bitlines.
EDGE = 100e-12  # s, at the buffer inputs
PRECHARGE_OFF = (0.9e-9, 5.1e-9)
RELEASE = (0.9e-9, 2.9e-9)
WORDLINE = (1.0e-9, 5.0e-9)
WRITE_STRIKE_START = 1.5e-9
WRITE_STOP = WRITE_STRIKE_START + SETTLE
WRITE_QUIET = 0.8e-9  # s, before the first edge
WRITE = Timing(f"tran {STEP:g} {WRITE_STOP:g}", WRITE_STOP, (0.0, WRITE_QUIET), WRITE_STRIKE_START - 2 * STEP,
               (WRITE_QUIET, WORDLINE[1]))

# The bitlines and lines break the cell's symmetry, so every storage net is struck.
HALF_SELECTED = dict(NWISE, label="write_half", struck=NWISE["storage"])
OTHER_ROW = dict(NWISE, label="write_column", struck=NWISE["storage"])
# The half-selected cell is symmetric: both bitlines are precharged and float alike, and both halves sit on
# its grounded line. So only state 1 is struck, and state 0 takes state 1's charges with Q and QB, and P
# and PB, swapped.
MIRRORED = {"q": "qb", "qb": "q", "p": "pb", "pb": "p"}
WRITE_INSTANCES = (
    Instance("xhalf1", state=1, **HALF_SELECTED),
    Instance("xother1", state=1, **OTHER_ROW),
    Instance("xother0", state=0, **OTHER_ROW),
)


def pulse(window):
    rise, fall = window
    return f"pwl(0 0 {rise:g} 0 {rise + EDGE:g} {{vdd}} {fall:g} {{vdd}} {fall + EDGE:g} 0)"


def half_selected(instance):
    name = instance.name
    return [
        f"* HALF-SELECTED NWISE STORING {instance.state}",
        f"xwl_{name} wl_{name} wordline vdd 0 sg13g2_buf_2  $ the written row's wordline",
        f"cwl_{name} wl_{name} 0 {WORDLINE_LOAD}",
        *precharged(name, "precharge", COLUMN_BITLINE_LOAD),
        f"xkeep_{name} keep_{name} 0 vdd 0 sg13g2_buf_2  $ its own word's release held low",
        f"xrel_{name} rel_{name} release vdd 0 sg13g2_buf_2",
        *assisted(name, (f"keep_{name}", f"rel_{name}"), 0, instance.cell),
    ]


def other_row(instance):
    name = instance.name
    return [
        f"* NWISE STORING {instance.state} IN ANOTHER ROW OF THE WRITTEN COLUMN",
        f"xwl_{name} wl_{name} 0 vdd 0 sg13g2_buf_2  $ wordline held low",
        f"cwl_{name} wl_{name} 0 {WORDLINE_LOAD}",
        *precharged(name, "precharge", COLUMN_BITLINE_LOAD),
        f"xdrive_{name} wd_{name} 0 vdd 0 sg13g2_buf_2  $ the write driver's low side",
        f"xselect_{name} ws_{name} wordline vdd 0 sg13g2_buf_2  $ column write select",
        f"xpass_{name} bl_{name} ws_{name} wd_{name} 0 sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u"
        "  $ the mux's write path",
        f"xkeep_{name} keep_{name} 0 vdd 0 sg13g2_buf_2",
        f"xrel_{name} rel_{name} release vdd 0 sg13g2_buf_2  $ the written word's release, gated off by the low wordline",
        *assisted(name, (f"keep_{name}", f"rel_{name}"), 1, instance.cell),
    ]


WRITE_SCENES = {"write_half": half_selected, "write_column": other_row}


def write_levels(instance):
    """Levels, as fractions of vdd, that show the write under way: those that each net must reach, and
    those that it must keep, during the write."""
    name = instance.name
    grounded = (-0.1, 0.1)
    if instance.label == "write_half":
        return {f"wl_{name}": (0.9, 1.1), f"vsb1_{name}": (0.25, 0.9)}, {f"vsb0_{name}": grounded}
    if instance.label == "write_column":
        return {f"bl_{name}": grounded}, {f"wl_{name}": grounded, f"vsb0_{name}": grounded, f"vsb1_{name}": grounded}
    raise ValueError(f"{instance.name} is no cell of the write deck")


def write_text(header, netlist, stdcells, instances=WRITE_INSTANCES):
    charges = " ".join(f"{instance.parameter(node)}=0" for instance in instances for node in instance.struck)
    lines = preamble("Lazel critical charge during a write, the unwritten Nwise cells", header, netlist, stdcells,
                     WRITE_STRIKE_START, charges)
    lines += [
        "",
        "* SHARED EDGES, EACH INSTANCE BUFFERED ON ITS OWN",
        f"vwordline wordline 0 {pulse(WORDLINE)}",
        f"vrelease release 0 {pulse(RELEASE)}",
        f"vprecharge precharge 0 {pulse(PRECHARGE_OFF)}",
    ]
    for instance in instances:
        lines += ["", *WRITE_SCENES[instance.label](instance), *struck(instance)]
    levels = [f"v({net})" for instance in instances for group in write_levels(instance) for net in group]
    lines += ["", ".save " + " ".join(saved(instances) + levels), ".end", ""]
    return "\n".join(lines)


# NEIGHBOURS ON ONE ROW LINE
# The struck cell sits at the far end of line 1, at column 15, and the other seven cells of the line
# alternate between states so that both backup nodes of a neighbour see the line move. The line runs
# from the assist at column 0 in one segment a cell. The struck cell's state is a parameter, and a
# negative charge pulls a node up.
LINE_COLUMNS = tuple(range(1, 16, 2))
STRUCK_COLUMN = LINE_COLUMNS[-1]
FAR_END = f"l{SEGMENTS}"
ASSIST_STRIKES = (("foot1", 1),)  # gate net of the line's footer and pull-up, and its level in hold


def neighbour_name(column):
    return f"xc{column}"


def neighbour_state(column):
    return column // 2 % 2


def neighbour_parameter(node):
    return f"charge_{node}"


def assist_net(node):
    return f"xassist.{node}"


def neighbour_nets():
    return [f"{neighbour_name(column)}.{node}" for column in LINE_COLUMNS for node in NWISE["storage"]]


def neighbour_saved():
    nets = [*neighbour_nets(), FAR_END, *(assist_net(node) for node, _ in ASSIST_STRIKES)]
    return [f"v({net})" for net in nets]


def neighbour_text(header, netlist, stdcells):
    far = neighbour_name(STRUCK_COLUMN)
    struck_nodes = [*NWISE["struck"], *(node for node, _ in ASSIST_STRIKES)]
    charges = " ".join(f"{neighbour_parameter(node)}=0" for node in struck_nodes)
    lines = preamble("Lazel neighbours of a struck Nwise cell on one row line", header, netlist, stdcells,
                     STRIKE_START, f"struck_state=1 {charges}")
    lines += [
        "",
        "* ROW",
        "xwl wl 0 vdd 0 sg13g2_buf_2  $ every wordline held low",
        f"cwl wl 0 {WORDLINE_LOAD}",
        "xrel rel 0 vdd 0 sg13g2_buf_2  $ both releases held low, footers on",
        "xassist vsb0 vsb1 wl rel rel vdd 0 backup_assist",
        f"cvsb0 vsb0 0 {ROW_LINE_LOAD}  $ the even columns' line",
        "xpre pre 0 vdd 0 sg13g2_buf_2",
        "",
        "* LINE 1 AND ITS CELLS",
    ]
    for segment, column in enumerate(LINE_COLUMNS, start=1):
        near = "vsb1" if segment == 1 else f"l{segment - 1}"
        lines += [
            f"rl{segment} {near} l{segment} {SEGMENT_RESISTANCE}",
            f"cl{segment} l{segment} 0 {SEGMENT_WIRE}",
            f"xpbl{column} bl{column} pre vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            f"xpblb{column} blb{column} pre vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
            f"cbl{column} bl{column} 0 {BITLINE_LOAD}",
            f"cblb{column} blb{column} 0 {BITLINE_LOAD}",
            f"{neighbour_name(column)} bl{column} blb{column} wl l{segment} vdd 0 nwise_cell",
        ]
    lines += ["", "* STRIKES"]
    lines += [f"b{node} {far}.{node} 0 i={strike.expression(neighbour_parameter(node))}" for node in NWISE["struck"]]
    lines += [f"b{node} {assist_net(node)} 0 i={strike.expression(neighbour_parameter(node))}" for node, _ in ASSIST_STRIKES]
    lines += ["", "* STATES"]
    for column in LINE_COLUMNS[:-1]:
        high, low = ("{vdd}", "0") if neighbour_state(column) else ("0", "{vdd}")
        name = neighbour_name(column)
        lines.append(f".ic v({name}.q)={high} v({name}.p)={high} v({name}.qb)={low} v({name}.pb)={low}")
    lines.append(f".ic v({far}.q)={{vdd*struck_state}} v({far}.p)={{vdd*struck_state}} "
                 f"v({far}.qb)={{vdd*(1-struck_state)}} v({far}.pb)={{vdd*(1-struck_state)}}")
    lines += ["", ".save " + " ".join(neighbour_saved()), ".end", ""]
    return "\n".join(lines)
