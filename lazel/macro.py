"""Runs a macro function deck, the checkerboard or the distinct bytes, as a command bench.

The sg13_lv devices are PSP 103 through OSDI, which has no voltage limiting. Where a Newton iterate runs
away during an edge, a device sees megavolts, the model returns NaN, and ngspice starts every smaller
step from that iterate, so the run ends with "timestep too small" and no figure. The stop falls at the
same instant under every solver, step and tolerance of the same size, because the iterate is made by
the circuit's edge. A tighter relative tolerance takes smaller steps through that edge, so after such a
stop the bench runs the same deck once more with it, and says so. Any other ngspice error, a failed
measure, a missing figure or a second stop voids the run.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .qcrit import InputError, input_file, stdcell_netlist
from .session import problems

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "lazel_sram32x8.sp"
FIGURES = {"checkerboard": ("bits_correct", "split_mv"), "distinct": ("bits_correct",)}
PATTERNED = {"checkerboard"}
OPTIONS = "reltol=1e-3"  # of the deck's .options line
RETRY_OPTIONS = "reltol=5e-4"
STOP = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Outcome:
    figures: dict  # name -> value, complete only when stopped is None
    stopped: float  # s, time of a 'timestep too small' stop, or None


# DECK
def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def flatten(path, defined, seen=None):
    """Text of a SPICE file with its includes inlined, without the subcircuits named in defined."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if not path.is_file():
        raise InputError(f"{path} is not a file")
    if path in seen:
        return ""
    seen.add(path)
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".include", ".inc"):
            if len(words) < 2:
                raise InputError(f"{path}: the line '{line.strip()}' names no file")
            lines.append(flatten(path.parent / words[1].strip("\"'"), defined, seen))
            continue
        if keyword == ".subckt":
            if len(words) < 2:
                raise InputError(f"{path}: a .subckt line names no subcircuit")
            skipping = words[1].lower() in defined
        if not skipping:
            lines.append(line)
        if keyword == ".ends":
            skipping = False
    return "\n".join(lines)


def body(deck_text):
    """The deck without its title, its include of the macro and its own pattern parameter."""
    lines = deck_text.splitlines()
    includes = [line for line in lines if line.split()[:1] in ([".include"], [".inc"])]
    if len(includes) != 1 or Path(includes[0].split()[1]).name != TOP.name:
        raise InputError(f"the deck includes {includes}, not {TOP.name} alone")
    kept = [line for line in lines[1:] if line not in includes and not re.match(r"(?i)^\s*\.param\s+pattern\s*=", line)]
    if sum(1 for line in kept if line.lower().startswith(".options")) != 1:
        raise InputError("the deck has no single .options line")
    return kept


def compose(name, header, netlist, stdcells, pattern):
    """The deck text: signoff's header and netlist, the rest of the macro from spice/, and the bench."""
    deck_text = (ROOT / "benches" / f"{name}.sp").read_text()
    header_text = Path(header).read_text()
    found = re.findall(r"(?im)^\s*\.param\s+pattern\s*=\s*(\S+)", header_text)
    lines = [f"Lazel {name}, run by lazel.macro", f".include {header}"]
    if name in PATTERNED:
        if pattern not in ("0", "1"):
            raise InputError(f"SIGNOFF_PATTERN is {pattern!r}, not 0 or 1")
        if found and any(float(value) != float(pattern) for value in found):
            raise InputError(f"the header sets pattern={found}, and SIGNOFF_PATTERN is {pattern}")
        if not found:
            lines.append(f".param pattern={pattern}")
    lines += [f".include {stdcells}", f".include {netlist}", flatten(TOP, subcircuits(Path(netlist).read_text()))]
    return "\n".join(lines + body(deck_text)) + "\n"


def tightened(text):
    options = [line for line in text.splitlines() if line.lower().startswith(".options")]
    if len(options) != 1 or len(re.findall(rf"\b{OPTIONS}\b", options[0])) != 1:
        raise InputError(f"the deck's .options line does not hold {OPTIONS} once")
    return text.replace(options[0], re.sub(rf"\b{OPTIONS}\b", RETRY_OPTIONS, options[0]), 1)


# OUTPUT
def read_outcome(text, names):
    """Figures of a finished run, or the time of a 'timestep too small' stop; anything else raises."""
    found = problems(text)
    failed = [line.strip() for line in text.splitlines() if re.search(r"\bfailed\b", line, re.I)]
    if found and all(STOP.search(line) for line in found) and not failed:
        times = re.findall(r"timestep too small; time = (\S+?),", text, re.I)
        if len(times) != 1:
            raise RunError(f"ngspice stopped, and its stop gives {len(times)} times")
        return Outcome({}, float(times[0]))
    if found or failed:
        raise RunError(f"ngspice reported: {(found or failed)[0]}")
    figures = {}
    for name in names:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if len(values) != 1:
            raise RunError(f"the run printed {name} {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise RunError(f"{name} is {values[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{name} is {value}")
        figures[name] = value
    return Outcome(figures, None)


def run(text, names, simulate):
    """Figures and notes; simulate(deck_text, attempt) returns ngspice's output."""
    first = read_outcome(simulate(text, 1), names)
    if first.stopped is None:
        return first.figures, []
    notes = [f"note: the first run stopped with 'timestep too small' at {first.stopped * 1e9:.3f} ns, "
             f"a runaway Newton iterate; the figures come from a second run at {RETRY_OPTIONS}"]
    second = read_outcome(simulate(tightened(text), 2), names)
    if second.stopped is not None:
        raise RunError(f"both runs stopped with 'timestep too small', at {first.stopped * 1e9:.3f} and "
                       f"{second.stopped * 1e9:.3f} ns")
    return second.figures, notes


def ngspice(folder, name):
    def simulate(text, attempt):
        deck = Path(folder) / f"{name}_{attempt}.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (Path(folder) / f"{name}_{attempt}.log").write_text(output)
        if result.returncode != 0 and not STOP.search(output):
            raise RunError(f"ngspice exited with status {result.returncode}")
        return output
    return simulate


def main(arguments=(), environment=None, simulate=None):
    environment = os.environ if environment is None else environment
    try:
        if len(arguments) != 1 or arguments[0] not in FIGURES:
            raise InputError(f"name one deck: {', '.join(FIGURES)}")
        name = arguments[0]
        header = input_file(environment, "SIGNOFF_HEADER")
        netlist = input_file(environment, "SIGNOFF_NETLIST")
        folder = environment.get("SIGNOFF_DIR")
        if not folder or not Path(folder).is_dir():
            raise InputError("SIGNOFF_DIR is not set to a folder")
        text = compose(name, header, netlist, stdcell_netlist(header.read_text()), environment.get("SIGNOFF_PATTERN"))
        figures, notes = run(text, FIGURES[name], simulate or ngspice(folder, name))
    except (InputError, RunError, OSError) as error:
        print(f"{arguments[0] if arguments else 'macro'} failed: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
