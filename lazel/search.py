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


def bisect(upsets, low=LOW, high=HIGH, resolution=RESOLUTION):
    """The charge at which upsets(charge) turns true, to within resolution."""
    if not 0 < resolution < high - low:
        raise ValueError(f"resolution {resolution} does not fit between {low} and {high}")

    def ask(charge):
        answer = upsets(charge)
        if not isinstance(answer, (bool, np.bool_)):
            raise SearchError(f"the upset test gave {answer!r} at {charge:g} fC, not true or false")
        return bool(answer)

    if ask(low):
        raise SearchError(f"the cell upsets at {low:g} fC, so it does not hold its state")
    if not ask(high):
        return Threshold(high, True)
    while high - low > resolution:
        middle = (low + high) / 2
        if ask(middle):
            high = middle
        else:
            low = middle
    return Threshold((low + high) / 2, False)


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
