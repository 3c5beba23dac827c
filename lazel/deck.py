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
# Wire per cell from the extracted corner tile: 1.9 fF of wordline, 0.92 fF of bitline, 2.6 fF of vsb
WORDLINE_LOAD = "30f"  # 16 cells
BITLINE_LOAD = "15f"  # 16 cells
VSB_WIRE = "42f"  # 16 cells
VSB_LOAD = "65f"  # the wire and the backup nodes and sources of the other 15 cells
NEIGHBOURS = 15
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


def saved(instances=INSTANCES):
    return [f"v({instance.net(node)})" for instance in instances for node in instance.storage]


def column(instance):
    """One cell in hold with its own drivers, precharge devices and wire loads, and its strike sources."""
    name = instance.name
    lines = [
        f"* {instance.cell.upper()} STORING {instance.state}",
        f"xwl_{name} wl_{name} 0 vdd 0 sg13g2_buf_2  $ wordline driver held low in hold",
        f"cwl_{name} wl_{name} 0 {WORDLINE_LOAD}",
        f"xpre_{name} pre_{name} 0 vdd 0 sg13g2_buf_2  $ precharge enable held low",
        f"xpbl_{name} bl_{name} pre_{name} vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u"
        "  $ column precharge, holds the bitline at vdd",
        f"xpblb_{name} blb_{name} pre_{name} vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u"
        "  $ as the BL precharge",
        f"cbl_{name} bl_{name} 0 {BITLINE_LOAD}",
        f"cblb_{name} blb_{name} 0 {BITLINE_LOAD}",
    ]
    if instance.assisted:
        lines += [
            f"xrel_{name} rel_{name} 0 vdd 0 sg13g2_buf_2  $ release held low, footer on",
            f"xassist_{name} vsb_{name} vsbx_{name} rel_{name} rel_{name} vdd 0 backup_assist",
            f"cvsb_{name} vsb_{name} 0 {VSB_LOAD}",
            f"{name} bl_{name} blb_{name} wl_{name} vsb_{name} vdd 0 {instance.cell}",
        ]
    else:
        lines.append(f"{name} bl_{name} blb_{name} wl_{name} vdd 0 {instance.cell}")
    lines += [strike.source(f"bstrike_{name}_{node}", instance.net(node), instance.parameter(node), instance.stored(node))
              for node in instance.struck]
    levels = {1: "{vdd}", 0: "0"}
    lines.append(".ic " + " ".join(f"v({instance.net(node)})={levels[instance.stored(node)]}" for node in instance.storage))
    return lines


def text(header, netlist, stdcells, instances=INSTANCES):
    charges = " ".join(f"{instance.parameter(node)}=0" for instance in instances for node in instance.struck)
    lines = [
        "Lazel critical charge in hold, Nwise and 6T cells",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{stdcells}"',
        "",
        f".param strike_start={STRIKE_START:g} strike_rise={strike.RISE:g} strike_fall={strike.FALL:g}",
        f".param {charges}",
        "vdd vdd 0 {vdd}",
    ]
    for instance in instances:
        lines += ["", *column(instance)]
    lines += ["", ".save " + " ".join(saved(instances)), ".end", ""]
    return "\n".join(lines)


# NEIGHBOURS ON ONE VSB LINE
# The struck cell sits at the far end of a full column. Neighbours alternate between states so that
# both backup nodes of a neighbour see the line move. The struck cell's state is a parameter, and a
# negative charge pulls a node up.

def neighbour_name(row):
    return f"xc{row}"


STRUCK_ROW = NEIGHBOURS


def neighbour_state(row):
    return row % 2


def neighbour_parameter(node):
    return f"charge_{node}"


def neighbour_nets():
    return [f"{neighbour_name(row)}.{node}" for row in range(NEIGHBOURS + 1) for node in NWISE["storage"]]


def neighbour_text(header, netlist, stdcells):
    struck = neighbour_name(STRUCK_ROW)
    charges = " ".join(f"{neighbour_parameter(node)}=0" for node in NWISE["struck"])
    lines = [
        "Lazel neighbours of a struck Nwise cell on one vsb line",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{stdcells}"',
        "",
        f".param strike_start={STRIKE_START:g} strike_rise={strike.RISE:g} strike_fall={strike.FALL:g}",
        f".param struck_state=1 {charges}",
        "vdd vdd 0 {vdd}",
        "",
        "* COLUMN",
        "xwl wl 0 vdd 0 sg13g2_buf_2  $ every wordline held low",
        f"cwl wl 0 {WORDLINE_LOAD}",
        "xpre pre 0 vdd 0 sg13g2_buf_2",
        "xpbl bl pre vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ column precharge",
        "xpblb blb pre vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u",
        f"cbl bl 0 {BITLINE_LOAD}",
        f"cblb blb 0 {BITLINE_LOAD}",
        "xrel rel 0 vdd 0 sg13g2_buf_2  $ release held low, footer on",
        "xassist vsb vsbx rel rel vdd 0 backup_assist",
        f"cvsb vsb 0 {VSB_WIRE}  $ the cells are all here",
    ]
    for row in range(NEIGHBOURS + 1):
        lines.append(f"{neighbour_name(row)} bl blb wl vsb vdd 0 nwise_cell")
    lines += ["", "* STRIKES"]
    lines += [f"b{node} {struck}.{node} 0 i={strike.expression(neighbour_parameter(node))}" for node in NWISE["struck"]]
    lines += ["", "* STATES"]
    for row in range(NEIGHBOURS):
        high, low = ("{vdd}", "0") if neighbour_state(row) else ("0", "{vdd}")
        name = neighbour_name(row)
        lines.append(f".ic v({name}.q)={high} v({name}.p)={high} v({name}.qb)={low} v({name}.pb)={low}")
    lines.append(f".ic v({struck}.q)={{vdd*struck_state}} v({struck}.p)={{vdd*struck_state}} "
                 f"v({struck}.qb)={{vdd*(1-struck_state)}} v({struck}.pb)={{vdd*(1-struck_state)}}")
    lines += ["", ".save " + " ".join(f"v({net})" for net in neighbour_nets()), ".end", ""]
    return "\n".join(lines)
