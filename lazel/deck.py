from dataclasses import dataclass

from . import strike

STRIKE_START = 1e-9  # s, after the precharge and wordline drivers settle
SETTLE = 5e-9  # s, from the strike to the upset judgement
STEP = 10e-12  # s, largest time step, a fifth of the rise time constant
STOP = STRIKE_START + SETTLE


@dataclass(frozen=True)
class Instance:
    name: str  # instance in the deck
    cell: str  # subcircuit
    label: str  # prefix of its figures
    state: int  # value stored at q
    storage: tuple  # storage nets, true nets first
    struck: tuple  # nets that take single-node strikes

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


NWISE = dict(cell="nwise_cell", label="nwise", storage=("q", "qb", "p", "pb"), struck=("q", "qb", "p"))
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


def saved():
    return [f"v({instance.net(node)})" for instance in INSTANCES for node in instance.storage]


def column(instance):
    """One cell in hold with its own drivers, precharge devices and wire loads, and its strike sources."""
    name = instance.name
    lines = [
        f"* {instance.cell.upper()} STORING {instance.state}",
        f"xwl_{name} wl_{name} 0 vdd 0 sg13g2_buf_2  $ wordline driver held low in hold",
        f"cwl_{name} wl_{name} 0 13f  $ wordline wire estimate",
        f"xpre_{name} pre_{name} 0 vdd 0 sg13g2_buf_2  $ precharge enable held low",
        f"xpbl_{name} bl_{name} pre_{name} vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u"
        "  $ column precharge, holds the bitline at vdd",
        f"xpblb_{name} blb_{name} pre_{name} vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u"
        "  $ as the BL precharge",
        f"cbl_{name} bl_{name} 0 10f  $ bitline wire estimate",
        f"cblb_{name} blb_{name} 0 10f  $ bitline wire estimate",
        f"{name} bl_{name} blb_{name} wl_{name} vdd 0 {instance.cell}",
    ]
    lines += [strike.source(f"bstrike_{name}_{node}", instance.net(node), instance.parameter(node), instance.stored(node))
              for node in instance.struck]
    levels = {1: "{vdd}", 0: "0"}
    lines.append(".ic " + " ".join(f"v({instance.net(node)})={levels[instance.stored(node)]}" for node in instance.storage))
    return lines


def text(header, netlist, stdcells):
    charges = " ".join(f"{instance.parameter(node)}=0" for instance in INSTANCES for node in instance.struck)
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
    for instance in INSTANCES:
        lines += ["", *column(instance)]
    lines += ["", ".save " + " ".join(saved()), ".end", ""]
    return "\n".join(lines)
