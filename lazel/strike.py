import numpy as np

RISE = 50e-12  # s, Messenger rise time constant
FALL = 200e-12  # s, Messenger collection time constant
FEMTO = 1e-15


def current(time, charge, start=0.0, rise=RISE, fall=FALL):
    """Messenger's double-exponential strike current in A for a charge in C, zero before start."""
    if not fall > rise > 0:
        raise ValueError(f"the collection time constant ({fall} s) must exceed the rise time constant ({rise} s)")
    elapsed = np.maximum(np.asarray(time, dtype=float) - start, 0.0)
    return charge / (fall - rise) * (np.exp(-elapsed / fall) - np.exp(-elapsed / rise))


def expression(charge, start="strike_start", rise="strike_rise", fall="strike_fall"):
    """The same current as an ngspice B-source expression, with charge a parameter in fC."""
    elapsed = f"max(time-{start},0)"
    return f"{charge}*{FEMTO:g}/({fall}-{rise})*(exp(-{elapsed}/{fall})-exp(-{elapsed}/{rise}))"


def source(name, node, charge, stored):
    """A B-source line that pulls a node storing 1 down and a node storing 0 up."""
    if stored not in (0, 1):
        raise ValueError(f"stored value {stored!r} is neither 0 nor 1")
    terminals = f"{node} 0" if stored else f"0 {node}"
    return f"{name} {terminals} i={expression(charge)}"
