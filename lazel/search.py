from dataclasses import dataclass

import numpy as np

LOW = 0.0  # fC
HIGH = 100.0  # fC
RESOLUTION = 0.1  # fC
RAIL_MARGIN = 0.1  # of vdd, how far a held node may sit from its rail


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Threshold:
    charge: float  # fC
    survived: bool  # no upset at the top of the range, so charge is a lower bound


def bisection(low=LOW, high=HIGH, resolution=RESOLUTION, held=False):
    """One search as a generator: it yields each charge to try and is sent whether that charge upset.

    held says that the cell is already known to keep its state at the bottom of the range.
    """
    if not 0 < resolution < high - low:
        raise ValueError(f"resolution {resolution} does not fit between {low} and {high}")
    if not held and (yield low):
        raise SearchError(f"the cell upsets at {low:g} fC, so it does not hold its state")
    if not (yield high):
        return Threshold(high, True)
    while high - low > resolution:
        middle = (low + high) / 2
        if (yield middle):
            high = middle
        else:
            low = middle
    return Threshold((low + high) / 2, False)


def answer(value, charge):
    if not isinstance(value, (bool, np.bool_)):
        raise SearchError(f"the upset test gave {value!r} at {charge:g} fC, not true or false")
    return bool(value)


def bisect(upsets, low=LOW, high=HIGH, resolution=RESOLUTION):
    """The charge at which upsets(charge) turns true, to within resolution."""
    found = bisect_lanes({"cell": ["search"]}, lambda trials: {"cell": upsets(trials["cell"][1])}, low, high, resolution)
    return found["search"]


def bisect_lanes(lanes, upsets, low=LOW, high=HIGH, resolution=RESOLUTION):
    """Thresholds of searches on independent cells, which share their runs.

    lanes maps a cell to the keys of its searches, taken one after another. Each run strikes every cell
    that still has a search: upsets({cell: (key, charge)}) returns {cell: upset}. A cell's searches make
    the same trials as bisect would, but a cell is tried without charge only once, because that trial
    is the same whichever node it names. The runs number the longest lane's trials, not the sum of all.
    """
    queues = {cell: list(keys) for cell, keys in lanes.items()}
    keys = [key for queue in queues.values() for key in queue]
    if len(set(keys)) != len(keys):
        raise ValueError(f"the lanes name a search twice: {keys}")
    found, active, held = {}, {}, set()

    def start(cell):
        if queues[cell]:
            search = bisection(low, high, resolution, cell in held)
            active[cell] = (queues[cell].pop(0), search, next(search))

    for cell in queues:
        start(cell)
    while active:
        trials = {cell: (key, charge) for cell, (key, _, charge) in active.items()}
        results = upsets(trials)
        if set(results) != set(trials):
            raise SearchError(f"the run judged {sorted(map(str, results))}, not the struck {sorted(map(str, trials))}")
        for cell, (key, search, charge) in list(active.items()):
            upset = answer(results[cell], charge)
            if charge == low and not upset:
                held.add(cell)
            try:
                active[cell] = (key, search, search.send(upset))
            except StopIteration as finished:
                found[key] = finished.value
                del active[cell]
                start(cell)
    return found


def lowest(thresholds):
    """The name and threshold of the lowest charge; the first listed wins a tie."""
    if not thresholds:
        raise SearchError("no thresholds to compare")
    name = min(thresholds, key=lambda key: thresholds[key].charge)
    return name, thresholds[name]


def level(waves, net, at):
    return float(np.interp(at, waves["time"], waves[f"v({net})"]))


def check_held(waves, nodes, vdd, at):
    """Raise unless every node sits within the rail margin of the rail that it stores, at time at."""
    for net, stored in nodes.items():
        volts = level(waves, net, at)
        rail = vdd * stored
        if abs(volts - rail) > RAIL_MARGIN * vdd:
            raise SearchError(f"{net} is at {volts:.3f} V at {at * 1e9:.2f} ns, not at its stored {stored} ({rail:g} V)")


def flipped(waves, nodes, vdd, at):
    """The nodes that sit on the wrong side of vdd/2 at time at."""
    return [net for net, stored in nodes.items() if (level(waves, net, at) > vdd / 2) != bool(stored)]


def check_levels(waves, reaches, stays, vdd, start, end):
    """Raise unless, between start and end, each net of reaches comes inside its bounds at some time and
    each net of stays never leaves them. Bounds are fractions of vdd."""
    inside = (waves["time"] >= start) & (waves["time"] <= end)
    if not inside.any():
        raise SearchError(f"the run has no time point between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    for net, (low, high) in reaches.items():
        volts = waves[f"v({net})"][inside]
        if not np.any((volts >= low * vdd) & (volts <= high * vdd)):
            raise SearchError(f"{net} never comes between {low * vdd:.3f} and {high * vdd:.3f} V from {start * 1e9:.2f} "
                              f"to {end * 1e9:.2f} ns (it spans {volts.min():.3f} to {volts.max():.3f} V)")
    for net, (low, high) in stays.items():
        volts = waves[f"v({net})"][inside]
        if volts.min() < low * vdd or volts.max() > high * vdd:
            raise SearchError(f"{net} leaves {low * vdd:.3f} to {high * vdd:.3f} V between {start * 1e9:.2f} and "
                              f"{end * 1e9:.2f} ns (it spans {volts.min():.3f} to {volts.max():.3f} V)")
