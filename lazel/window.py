"""Finds the macro's input window on its input latches, timing_control and row decoder at one corner.

An address pair (addr0 and addr1, which select the column and the row) and one data bit (din7) are moved
towards the rising clock edge from before it (setup) and from after it (hold), each through a kit buffer,
and the time at which the access still uses the right word and writes the right bit is found by
bisection. Both inputs are searched in the same runs, because their paths share only the latch enables.
"""

import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .model import block_text
from .qcrit import InputError, check_temperature, kit_cells, read_inputs
from .search import SearchError, bisection
from .session import NgspiceError, Session, collect

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "window.sp"
CELLS = ("timing_control", "row_decoder")

EDGE = 1.5e-9  # s, the clock source's edge
RAMP = 0.1e-9  # s, of every source edge
STOP = 3.3e-9  # s
ANALYSIS = f"tran 20p {STOP:g}"
# ns of intrusion into the window: a setup trial (mode 0) moves the input that long after the edge, a
# hold trial (mode 1) that long before it. The searches run from the passing end up.
RANGES = {0: (-0.5, 1.0), 1: (-0.5, 1.0)}
RESOLUTION = 0.02  # ns
PUSH_OUT = 0.1  # the selected wordline may rise this fraction later than with settled inputs
QUIET = 0.1  # of vdd, the highest that an unselected wordline or write select may reach
SETTLED = 0.1  # of vdd, how far the latched data may sit from its rail while the write drivers are on
SAVED = ("clk", "addr1", "din7", "holdb", "wl14", "wl15", "ws0", "ws1", "wen", "d7", "d7b")
LANES = ("address", "data")
PINS = {"address": "addr1", "data": "din7"}
SOURCES = {"address": "vaddress", "data": "vdata"}


class WindowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Trial:
    mode: int  # 0 setup, 1 hold
    intrusion: float  # ns

    @property
    def move(self):
        """s, when the input moves"""
        return EDGE + 1e-9 * (self.intrusion if self.mode == 0 else -self.intrusion)


@dataclass(frozen=True)
class Verdict:
    passed: bool
    reason: str
    pin_ns: float  # setup (mode 0) or hold (mode 1) between the buffered pins, at 50% of vdd


SETTLED_TRIALS = {lane: Trial(0, RANGES[0][0]) for lane in LANES}  # the first trial of both setup searches


# WAVEFORMS
def crossings(times, volts, level, rising):
    """Times at which volts crosses level in the given direction, interpolated."""
    above = volts >= level
    found = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for index in found:
        if bool(above[index + 1]) != rising:
            continue
        v0, v1 = volts[index], volts[index + 1]
        t0, t1 = times[index], times[index + 1]
        result.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return result


def first_crossing(waves, net, level, rising, after=0.0):
    found = [t for t in crossings(waves["time"], waves[f"v({net})"], level, rising) if t >= after]
    if not found:
        direction = "rises" if rising else "falls"
        raise WindowError(f"{net} never {direction} through {level:.3f} V after {after * 1e9:.3f} ns")
    return found[0]


# CRITERIA
def rise_delay(waves, net, vdd, clock):
    """Delay from the clock pin to net's last rise through vdd/2, which must then stay above 90% of vdd."""
    times, volts = waves["time"], waves[f"v({net})"]
    rises = [t for t in crossings(times, volts, vdd / 2, True) if t >= clock]
    if not rises or volts[-1] < 0.9 * vdd:
        return None, f"{net} ends at {volts[-1]:.3f} V, not selected"
    settled = times >= rises[-1]
    after = volts[settled]
    reached = np.nonzero(after >= 0.9 * vdd)[0]
    if not reached.size or after[reached[0]:].min() < 0.9 * vdd:
        return None, f"{net} falls back below 90% of vdd after it rises"
    return rises[-1] - clock, ""


def write_start(waves, vdd):
    return first_crossing(waves, "wen", 0.1 * vdd, True, after=EDGE)


def held_while_writing(waves, vdd, high, low, low_band):
    """high stays within SETTLED of vdd and low within low_band of ground while the write drivers are on."""
    during = waves["time"] >= write_start(waves, vdd)
    lowest = waves[f"v({high})"][during].min()
    highest = waves[f"v({low})"][during].max()
    if lowest < (1 - SETTLED) * vdd or highest > low_band * vdd:
        return False, f"{high} falls to {lowest:.3f} V or {low} reaches {highest:.3f} V while wen is on"
    return True, ""


def judge_address(waves, vdd, clock, reference):
    """The right row's wordline rises in time, the wrong row's stays off, and only the right column's
    write select is on while the write drivers are."""
    peak = waves["v(wl14)"].max()
    if peak > QUIET * vdd:
        return False, f"wl14 reaches {peak:.3f} V"
    delay, reason = rise_delay(waves, "wl15", vdd, clock)
    if delay is None:
        return False, reason
    if delay > (1 + PUSH_OUT) * reference:
        return False, f"wl15 rises {delay * 1e9:.3f} ns after clk, against {reference * 1e9:.3f} ns settled"
    return held_while_writing(waves, vdd, "ws1", "ws0", QUIET)


def judge_data(waves, vdd):
    """Bit 7 holds 1 within the settling band from the write enable's rise to the end of the run."""
    return held_while_writing(waves, vdd, "d7", "d7b", SETTLED)


def pin_window(waves, lane, mode, vdd, clock):
    """Setup or hold in ns between the clock pin and the moved input's pin."""
    moved = first_crossing(waves, PINS[lane], vdd / 2, rising=(mode == 0))
    return 1e9 * ((clock - moved) if mode == 0 else (moved - clock))


# DECK
def points(trial, vdd):
    """The points of an input source's PWL: one edge of RAMP at the trial's move."""
    start, end = (0.0, vdd) if trial.mode == 0 else (vdd, 0.0)
    move = trial.move
    return f"0 {start:g} {move - RAMP / 2:.6g} {start:g} {move + RAMP / 2:.6g} {end:g}"


def compose(inputs):
    text = block_text(DECK, inputs.header, inputs.netlist, inputs.stdcells)
    include = f".include {inputs.stdcells}"
    if text.count(include) != 1:
        raise WindowError(f"the window deck does not include the kit's cell netlist once")
    used = {name.lower() for name in re.findall(r"(?im)^x\S*\s.*?\s(sg13g2_\w+)\s*(?:\$.*)?$", text)}
    return text.replace(include, kit_cells(inputs.stdcells, used))


# SEARCH
class Bench:
    """Runs of the window deck, each trying one move of the address pair and one of the data bit."""

    def __init__(self, session, vdd, temperature):
        self.session = session
        self.vdd = vdd
        self.temperature = temperature
        self.reference = None
        self.settled = SETTLED_TRIALS
        self.settled_waves = None
        self.runs = 0

    def run(self, trials):
        if trials == self.settled and self.settled_waves is not None:
            return self.settled_waves
        self.session.command("destroy all")
        for lane in LANES:
            self.session.command(f"alter @{SOURCES[lane]}[pwl] = [ {points(trials[lane], self.vdd)} ]")
        output = self.session.command(ANALYSIS)
        check_temperature(output, self.temperature)
        waves = collect(self.session.vector, [f"v({net})" for net in SAVED], STOP)
        self.session.command("destroy all")
        self.runs += 1
        return waves

    def settle(self):
        """The wordline's delay with both inputs at the early end of the setup search, and the latches'
        closing. That run is the first trial of both setup searches as well."""
        waves = self.run(self.settled)
        clock = first_crossing(waves, "clk", self.vdd / 2, True)
        delay, reason = rise_delay(waves, "wl15", self.vdd, clock)
        if delay is None:
            raise WindowError(f"with settled inputs, {reason}")
        self.reference = delay
        for lane, verdict in self.judge(waves, self.settled).items():
            if not verdict.passed:
                raise WindowError(f"with settled inputs the {lane} check fails: {verdict.reason}")
        self.settled_waves = waves
        close = first_crossing(waves, "holdb", self.vdd / 2, False, after=clock) - clock
        return delay, close

    def judge(self, waves, trials):
        clock = first_crossing(waves, "clk", self.vdd / 2, True)
        verdicts = {}
        for lane, trial in trials.items():
            if lane == "address":
                passed, reason = judge_address(waves, self.vdd, clock, self.reference)
            else:
                passed, reason = judge_data(waves, self.vdd)
            verdicts[lane] = Verdict(passed, reason, pin_window(waves, lane, trial.mode, self.vdd, clock))
        return verdicts


def search(bench, modes=(0, 1), ranges=RANGES, resolution=RESOLUTION):
    """Every trial of each lane's setup and hold searches, by (lane, mode): a list of (intrusion, verdict).

    The lanes share runs: each run makes the next trial of the address search and of the data search.
    """
    if bench.reference is None:
        raise WindowError("the bench has no settled reference; call settle first")
    history = {(lane, mode): [] for lane in LANES for mode in modes}
    for mode in modes:
        low, high = ranges[mode]
        searches = {lane: bisection(low, high, resolution) for lane in LANES}
        pending = {lane: next(searches[lane]) for lane in LANES}
        while pending:
            trials = {lane: Trial(mode, pending[lane]) for lane in pending}
            idle = {lane: SETTLED_TRIALS[lane] for lane in LANES if lane not in pending}
            waves = bench.run({**trials, **idle})
            verdicts = bench.judge(waves, trials)
            for lane, trial in trials.items():
                verdict = verdicts[lane]
                history[(lane, mode)].append((trial.intrusion, verdict))
                if trial.intrusion == low and not verdict.passed:
                    raise WindowError(f"the {lane} {'setup' if mode == 0 else 'hold'} trial fails with the input "
                                      f"{-low:g} ns clear of the edge: {verdict.reason}")
                try:
                    pending[lane] = searches[lane].send(not verdict.passed)
                except StopIteration:
                    del pending[lane]
    return history


def threshold(trials):
    """The pin window of the latest passing trial, checked to lie before every failing one.

    Returns (pin_ns, bounded): bounded is False when no trial failed, so the window is at most pin_ns.
    """
    passes = [(intrusion, verdict) for intrusion, verdict in trials if verdict.passed]
    failures = [intrusion for intrusion, verdict in trials if not verdict.passed]
    if not passes:
        raise WindowError("no trial passed")
    deepest, verdict = max(passes, key=lambda item: item[0])
    if failures and min(failures) <= deepest:
        raise WindowError(f"a trial failed at an intrusion of {min(failures):.3f} ns, short of one that passed at "
                          f"{deepest:.3f} ns")
    return verdict.pin_ns, bool(failures)


def figures(history):
    lines, notes = [], []
    worst = {}
    for (lane, mode), trials in sorted(history.items()):
        name = "setup" if mode == 0 else "hold"
        pin_ns, bounded = threshold(trials)
        lines.append(f"{lane}_{name}_ns = {pin_ns:.4f}")
        if not bounded:
            notes.append(f"{lane} {name}: every trial passed, so the window is at most {pin_ns:.3f} ns")
        worst[name] = max(worst.get(name, -np.inf), pin_ns)
    for name in ("setup", "hold"):
        if name not in worst:
            raise WindowError(f"no {name} search ran")
        lines.append(f"{name}_ns = {worst[name]:.4f}")
    return lines, notes


def measure(inputs, session_class=Session):
    path = inputs.folder / "window.sp"
    path.write_text(compose(inputs))
    with session_class(inputs.folder / "window.log") as session:
        session.initialise(inputs.spiceinit)
        session.load(path)
        bench = Bench(session, inputs.vdd, inputs.temperature)
        wordline, close = bench.settle()
        history = search(bench)
        lines, notes = figures(history)
    lines += [f"wordline_delay_ns = {wordline * 1e9:.4f}", f"latch_close_ns = {close * 1e9:.4f}"]
    return lines, notes, bench.runs


def main(environment=None, arguments=()):
    started = time.process_time()
    try:
        if arguments:
            raise InputError(f"unknown arguments {' '.join(arguments)}; the bench takes none")
        environment = os.environ if environment is None else environment
        lines, notes, runs = measure(read_inputs(environment, CELLS))
    except (InputError, NgspiceError, SearchError, WindowError, OSError) as error:
        print(f"window failed: {error}", file=sys.stderr)
        return 1
    for line in [*lines, *notes]:
        print(line)
    print(f"{runs} ngspice runs in {time.process_time() - started:.1f} s of CPU time")
    return 0


if __name__ == "__main__":
    sys.exit(main(arguments=sys.argv[1:]))
