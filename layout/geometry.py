import math
import re


def gap(first, second):
    """Edge-to-edge distance of two rectangles (x1, y1, x2, y2), 0 where they touch or overlap."""
    dx = max(second[0] - first[2], first[0] - second[2], 0.0)
    dy = max(second[1] - first[3], first[1] - second[3], 0.0)
    return math.hypot(dx, dy)


def _inside(point, rectangle):
    x, y = point
    return rectangle[0] <= x <= rectangle[2] and rectangle[1] <= y <= rectangle[3]


def _checked(rectangle):
    if len(rectangle) != 4 or not all(isinstance(value, (int, float)) for value in rectangle):
        raise ValueError(f"not a rectangle: {rectangle!r}")
    if rectangle[2] <= rectangle[0] or rectangle[3] <= rectangle[1]:
        raise ValueError(f"empty or inverted rectangle: {rectangle!r}")
    return tuple(float(value) for value in rectangle)


def node_diffusions(pieces, marks):
    """{node: rectangles} from the diffusion pieces (each a list of rectangles) that hold the node's marks.

    Every mark must lie in exactly one piece, and no piece may belong to two nodes."""
    pieces = [[_checked(rectangle) for rectangle in piece] for piece in pieces]
    owner = {}
    for node, points in marks.items():
        if not points:
            raise ValueError(f"node {node} has no mark")
        for point in points:
            holders = [index for index, piece in enumerate(pieces) if any(_inside(point, rectangle) for rectangle in piece)]
            if len(holders) != 1:
                raise ValueError(f"the mark {point} of {node} lies in {len(holders)} diffusion pieces")
            if owner.setdefault(holders[0], node) != node:
                raise ValueError(f"one diffusion piece holds both {owner[holders[0]]} and {node}")
    return {node: [rectangle for index, held in sorted(owner.items()) if held == node for rectangle in pieces[index]] for node in marks}


def spacing(pieces, marks, first, second):
    """Smallest distance in um between the diffusions of two nodes."""
    found = node_diffusions(pieces, marks)
    for node in (first, second):
        if node not in found:
            raise ValueError(f"node {node} has no diffusion")
    return min(gap(a, b) for a in found[first] for b in found[second])


STORAGE_PAIRS = (("q", "p"), ("q", "pb"), ("qb", "p"), ("q", "qb"), ("p", "pb"))


def storage_spacings(pieces, marks):
    """{"q_p": um, ...}: the spacing of every pair of storage diffusions in the cell."""
    found = node_diffusions(pieces, marks)
    missing = sorted({node for pair in STORAGE_PAIRS for node in pair} - set(found))
    if missing:
        raise ValueError(f"no diffusion for {', '.join(missing)}")
    return {f"{first}_{second}": min(gap(a, b) for a in found[first] for b in found[second])
            for first, second in STORAGE_PAIRS}


def missing_nets(netlist, names):
    """The names among names that no line of a SPICE netlist uses as a node, whatever their case."""
    words = {word for line in netlist.lower().splitlines() if line[:1] not in ("*", ".", "+", "")
             for word in line.split()[1:]}
    return [name for name in names if name.lower() not in words]


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text):
    """A SPICE number such as 1.69e-15, 1.69f or 2.5fF, in base units."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(found[1]) * SCALE.get(found[2] or "", 1.0)


def net_capacitance(netlist, nets, cells):
    """{net: fF}: every capacitor on the net, summed over the named subcircuits of an extracted netlist.

    A net of the same name in two subcircuits is one net of the slice that abuts them (dl in the mux, the
    driver and the amplifier). Each cell must be in the netlist and each net in at least one of them."""
    blocks, current = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ValueError("a .subckt line names no subcircuit")
            current = blocks.setdefault(words[1].lower(), {"ports": {word.lower() for word in words[2:]}, "caps": []})
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("c") and current is not None:
            if len(words) < 4:
                raise ValueError(f"a capacitor without two nodes and a value: {line.strip()}")
            current["caps"].append((words[1].lower(), words[2].lower(), spice_value(words[3])))
    missing = [cell for cell in cells if cell.lower() not in blocks]
    if missing:
        raise ValueError(f"no subcircuit {', '.join(missing)} in the netlist")
    totals = {}
    for net in nets:
        name = net.lower()
        seen = [cell for cell in cells if any(name in (a, b) for a, b, _ in blocks[cell.lower()]["caps"])]
        if not seen:
            raise ValueError(f"no capacitor on {net} in {', '.join(cells)}")
        totals[net] = 1e15 * sum(value for cell in cells for a, b, value in blocks[cell.lower()]["caps"]
                                 if name in (a, b) and a != b)
    return totals


def mismatch_pct(first, second):
    """Difference of two capacitances as a percentage of their mean."""
    if first <= 0 or second <= 0:
        raise ValueError(f"capacitances must be positive: {first}, {second}")
    return 100 * abs(first - second) / ((first + second) / 2)
