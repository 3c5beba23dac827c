#!/usr/bin/env python3
import argparse
import importlib.util
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "lazel_sram_model.sv"
BENCH = ROOT / "model" / "lazel_campaign_tb.sv"
PARAMS = ROOT / "model" / "params"
BUILD = ROOT / "build" / "campaigns"
DOC = ROOT / "doc"

CELLS = {"nwise": 1, "6t": 0}
TITLES = {"nwise": "Nwise", "6t": "6T"}
TARGETS = {
    ("nwise", "single"): ("q", "qb", "p", "pb"),
    ("nwise", "double"): ("q-qb", "q-p", "qb-p", "qb-pb", "q-pb"),
    ("6t", "single"): ("q", "qb"),
    ("6t", "double"): ("q-qb",),
}
KINDS = ("single", "double")
SWEPT = ("hold", "half", "column")  # a cell being written is never struck
ACTIVITIES = (*SWEPT, "written")
ACTIVITY_TITLES = {"hold": "hold", "half": "half-selected", "column": "written column", "written": "being written"}
SETTINGS = {"step_fc": 1.0, "mean_fc": 20.0, "seed": 1, "runs": 20, "strikes": 64}
TABLE_CHARGES = (5, 10, 15, 20, 25, 30, 40, 50, 60, 70, 80, 90, 100)

# ARRAY
ROWS = COLUMNS = 16
WORDS = 32
# The selected wordline follows the clock's high phase, and the write driver holds its bitline low as long,
# so a row is selected and a column written for half of each access cycle at 50% duty.
SELECTED = 0.5

# MODEL PARAMETERS
# Every critical charge that a strike can ask for, by prefix and the node or pair names of that prefix.
NWISE_NAMES = ("Q", "QB", "P", "PB", "QP", "QBP", "QQB", "QBPB", "QPB")
CHARGES = tuple(f"{prefix}_{name}_S{state}_FC"
                for prefix, names in (("QCRIT", NWISE_NAMES), ("QCRIT_HALF", NWISE_NAMES),
                                      ("QCRIT_COLUMN", NWISE_NAMES), ("QCRIT6", ("Q", "QB", "QQB")))
                for name in names for state in (1, 0))
RANGE_FC = 100.0  # the model's QCRIT_RANGE_FC when a params file leaves it out


class CampaignError(Exception):
    pass


# WORKLOADS
@dataclass(frozen=True)
class Workload:
    name: str
    title: str
    cycles: tuple  # (operation, word) a clock cycle, repeated; operation is write, read or idle


def march_c_minus():
    """The self-test controller's cycles: March C- on the solid and checkerboard backgrounds, one access a cycle."""
    up, down = tuple(range(WORDS)), tuple(reversed(range(WORDS)))
    pair = ("read", "write")
    elements = ((("write",), up), (pair, up), (pair, up), (pair, down), (pair, down), (("read",), up))
    return tuple((operation, word) for _ in ("solid", "checkerboard") for operations, order in elements
                 for word in order for operation in operations)


WORKLOADS = (
    Workload("standby", "no access, every cell in hold", (("idle", 0),)),
    Workload("march", "the self-test controller's March C-, solid and checkerboard backgrounds", march_c_minus()),
    Workload("regfile", "a register file written every other cycle at 100 MHz, each word in turn, idle between",
             tuple(cycle for word in range(WORDS) for cycle in (("write", word), ("idle", 0)))),
)


def cell_activity(operation, word, row, column):
    """What the cell at row and column does while the accessed row's wordline is high.

    Bit b of a word sits in row word[4:1] and column 2b + word[0]. A write selects its row and drives its 8
    columns: the row's other word is half-selected, and the other 15 rows of those columns sit on a written
    column. A read raises its row's wordline over all 16 cells, which are then half-selected, and leaves the
    bitlines of other rows floating near vdd, which is hold.
    """
    if operation not in ("write", "read", "idle"):
        raise CampaignError(f"no operation {operation!r}")
    if not (0 <= word < WORDS and 0 <= row < ROWS and 0 <= column < COLUMNS):
        raise CampaignError(f"word {word}, row {row}, column {column} lie outside the array")
    if operation == "idle":
        return "hold"
    driven = operation == "write" and column % 2 == word % 2
    if row == word // 2:
        return "written" if driven else "half"
    return "column" if driven else "hold"


def fractions(workload, selected=SELECTED):
    """The fraction of time that a cell spends in each activity, the same for every cell of the array."""
    if not workload.cycles:
        raise CampaignError(f"workload {workload.name} has no cycles")
    if not 0 < selected <= 1:
        raise CampaignError(f"a row selected for {selected} of a cycle")
    found = None
    for row in range(ROWS):
        for column in range(COLUMNS):
            counts = dict.fromkeys(ACTIVITIES, 0)
            for operation, word in workload.cycles:
                counts[cell_activity(operation, word, row, column)] += 1
            share = {name: selected * count / len(workload.cycles) for name, count in counts.items()}
            share["hold"] += 1 - selected
            if found is None:
                found = share
            elif any(abs(share[name] - found[name]) > 1e-12 for name in ACTIVITIES):
                raise CampaignError(f"workload {workload.name} treats the cells unequally, for example the cell at "
                                    f"row {row}, column {column}, and the campaign takes one set of fractions")
    return found


# OUTPUT GRAMMAR
NAME = r"[a-z0-9-]+"
INTEGER = r"\d+"
REAL = r"\d+\.\d+"
COUNTS = ("hold_strikes", "half_strikes", "column_strikes", "written_strikes", "hold_upsets", "half_upsets",
          "column_upsets", "upsets", "bits_wrong", "words_wrong", "words_multiple")
RECORDS = {
    "cell": {"cell": NAME, "range_fc": REAL, "step_fc": REAL},
    "sweep": {"activity": NAME, "kind": NAME, "target": NAME, "state": "[01]", "charge_fc": REAL, "cells": INTEGER,
              "upsets": INTEGER, "read_wrong": INTEGER},
    "workload": {"name": NAME, **{name: REAL for name in ACTIVITIES}},
    "random": {"workload": NAME, "kind": NAME, "seed": r"-?\d+", "mean_fc": REAL, "runs": INTEGER, "strikes": INTEGER,
               **{name: INTEGER for name in COUNTS}},
    "timing_violations": {"count": INTEGER},
    "done": {},
}


@dataclass
class Campaign:
    cell: str
    range_fc: float
    step_fc: float
    sweep: dict = field(default_factory=dict)    # (activity, kind, target, state, step) -> (charge, cells, upsets)
    random: dict = field(default_factory=dict)   # workload -> kind -> fields of its line
    shares: dict = field(default_factory=dict)   # workload -> activity -> fraction of time

    def fraction(self, activity, kind, step):
        """Cells upset over cells struck, over every target and both states at one swept charge."""
        rows = [self.sweep[(activity, kind, target, state, step)] for target in TARGETS[(self.cell, kind)]
                for state in (0, 1)]
        return sum(row[2] for row in rows) / sum(row[1] for row in rows)

    def weighted(self, kind, step, shares):
        """The fraction upset at one swept charge over the strikes that land on cells not being written."""
        judged = sum(shares[activity] for activity in SWEPT)
        if judged <= 0:
            raise CampaignError("a workload that writes every cell all the time leaves nothing to judge")
        return sum(shares[activity] * self.fraction(activity, kind, step) for activity in SWEPT) / judged

    def steps(self):
        return range(1, round(self.range_fc / self.step_fc) + 1)

    def lowest_upset(self, activity, kind, target, state):
        for step in self.steps():
            charge, cells, upsets = self.sweep[(activity, kind, target, state, step)]
            if upsets:
                return charge, upsets / cells
        return None


# PARSING
def parse_line(line):
    match = re.fullmatch(r"campaign ([a-z_]+)((?: [a-z_]+=\S+)*)", line)
    if not match or match.group(1) not in RECORDS:
        raise CampaignError(f"cannot parse campaign output line: {line!r}")
    grammar = RECORDS[match.group(1)]
    values = dict(item.split("=", 1) for item in match.group(2).split())
    if list(values) != list(grammar):
        raise CampaignError(f"fields {list(values)} where {list(grammar)} were expected: {line!r}")
    for key, pattern in grammar.items():
        if not re.fullmatch(pattern, values[key]):
            raise CampaignError(f"field {key}={values[key]} is garbled: {line!r}")
    return match.group(1), values


def records(text, cell):
    """The records between the cell line and the closing lines, and the campaign that the cell line opens."""
    lines = text.splitlines()
    if not lines:
        raise CampaignError("the campaign printed nothing")
    found = [parse_line(line) for line in lines]
    kind, values = found[0]
    if kind != "cell" or values["cell"] != cell:
        raise CampaignError(f"the output does not open with the {cell} cell line: {lines[0]!r}")
    if [kind for kind, _ in found[-2:]] != ["timing_violations", "done"]:
        raise CampaignError("the output does not end with the timing violations and done lines")
    if found[-2][1]["count"] != "0":
        raise CampaignError(f"the campaign's accesses met {found[-2][1]['count']} timing violations")
    return Campaign(cell, float(values["range_fc"]), float(values["step_fc"])), found[1:-2]


def parse(text, cell):
    """Reads one sweep's output and checks that every strike of every swept activity is there."""
    campaign, found = records(text, cell)
    for kind, values in found:
        if kind != "sweep":
            raise CampaignError(f"a {kind} line inside the sweep's output")
        add_sweep(campaign, values)
    expected = {(activity, kind, target, state, step) for activity in SWEPT for kind in KINDS
                for target in TARGETS[(cell, kind)] for state in (0, 1) for step in campaign.steps()}
    missing = expected - set(campaign.sweep)
    if missing:
        raise CampaignError(f"{len(missing)} sweep lines are missing, for example {sorted(missing)[0]}")
    return campaign


def add_sweep(campaign, values):
    activity, kind, target = values["activity"], values["kind"], values["target"]
    if activity not in SWEPT:
        raise CampaignError(f"no swept activity {activity}")
    if target not in TARGETS.get((campaign.cell, kind), ()):
        raise CampaignError(f"no {kind} target {target} in the {campaign.cell} cell")
    charge = float(values["charge_fc"])
    step = round(charge / campaign.step_fc)
    if abs(step * campaign.step_fc - charge) > 1e-3 or step not in campaign.steps():
        raise CampaignError(f"charge {charge} fC is not on the sweep's grid")
    cells, upsets, read_wrong = int(values["cells"]), int(values["upsets"]), int(values["read_wrong"])
    if cells != ROWS * COLUMNS or upsets > cells:
        raise CampaignError(f"{upsets} upsets of {cells} cells: {values}")
    if read_wrong != upsets:
        raise CampaignError(f"the model reported {upsets} upsets but {read_wrong} bits read back wrong: {values}")
    key = (activity, kind, target, int(values["state"]), step)
    if key in campaign.sweep:
        raise CampaignError(f"repeated sweep line: {values}")
    campaign.sweep[key] = (charge, cells, upsets)


def parse_random(text, campaign, name, shares):
    """Adds one workload's random campaigns to campaign, checked against the fractions that it was given."""
    opened, found = records(text, campaign.cell)
    if (opened.range_fc, opened.step_fc) != (campaign.range_fc, campaign.step_fc):
        raise CampaignError(f"the {name} run opened with range {opened.range_fc} and step {opened.step_fc}")
    if not found or found[0][0] != "workload":
        raise CampaignError(f"the {name} run does not state its workload first")
    stated = found[0][1]
    if stated["name"] != name or any(abs(float(stated[key]) - shares[key]) > 1e-8 for key in ACTIVITIES):
        raise CampaignError(f"the run states workload {stated}, not {name} with {shares}")
    if name in campaign.random:
        raise CampaignError(f"workload {name} was run twice")
    lines = {}
    for kind, values in found[1:]:
        if kind != "random" or values["workload"] != name or values["kind"] not in KINDS or values["kind"] in lines:
            raise CampaignError(f"unexpected or repeated line in the {name} run: {kind} {values}")
        row = {key: value if key in ("workload", "kind") else float(value) for key, value in values.items()}
        strikes = sum(row[f"{activity}_strikes"] for activity in ACTIVITIES)
        if strikes != row["runs"] * row["strikes"]:
            raise CampaignError(f"{strikes:g} strikes by activity where {row['runs'] * row['strikes']:g} were drawn: {values}")
        if sum(row[f"{activity}_upsets"] for activity in SWEPT) != row["upsets"]:
            raise CampaignError(f"the upsets by activity do not add up to {row['upsets']:g}: {values}")
        if any(row[f"{activity}_upsets"] > row[f"{activity}_strikes"] for activity in SWEPT):
            raise CampaignError(f"more upsets than strikes in one activity: {values}")
        for activity in ACTIVITIES:
            if shares[activity] == 0 and row[f"{activity}_strikes"]:
                raise CampaignError(f"{activity} took strikes with no time in workload {name}: {values}")
        if not row["words_multiple"] <= row["words_wrong"] <= row["bits_wrong"]:
            raise CampaignError(f"words wrong and words with more than one wrong bit out of order: {values}")
        lines[values["kind"]] = row
    if set(lines) != set(KINDS):
        raise CampaignError(f"random campaigns {sorted(lines)} in the {name} run where both kinds were expected")
    campaign.random[name] = lines
    campaign.shares[name] = dict(shares)


def check_settings(campaign, settings):
    if abs(campaign.step_fc - settings["step_fc"]) > 1e-6:
        raise CampaignError(f"the sweep ran at {campaign.step_fc} fC steps, not {settings['step_fc']}")
    for name, kinds in campaign.random.items():
        for kind, values in kinds.items():
            for key in ("mean_fc", "seed", "runs", "strikes"):
                if abs(values[key] - settings[key]) > 1e-6:
                    raise CampaignError(f"the {kind} random campaign of {name} ran with {key}={values[key]}, "
                                        f"not {settings[key]}")


# PARAMS FILES
def read_params(path):
    """Returns the comment lines of a params file, which say where its figures come from, after checking
    that it sets every critical charge that a strike can ask for, each a number inside the range."""
    path = Path(path)
    if not path.is_file():
        raise CampaignError(f"missing params file: {path}")
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("//")]
    defines = [line for line in lines if line.startswith("`define LAZEL_MODEL_PARAMS ")]
    if len(defines) != 1 or len(comments) + 1 != len(lines) or lines[-1] != defines[0]:
        raise CampaignError(f"{path} is not comment lines and then one `define LAZEL_MODEL_PARAMS line")
    values = {}
    for item in defines[0].split(" ", 2)[2].split(","):
        match = re.fullmatch(r"\s*\.(\w+)\((.*)\)\s*", item)
        if not match or match[1] in values:
            raise CampaignError(f"{path} holds a garbled or repeated parameter: {item.strip()!r}")
        values[match[1]] = match[2]
    top = number(path, "QCRIT_RANGE_FC", values.get("QCRIT_RANGE_FC", str(RANGE_FC)))
    missing = [name for name in CHARGES if name not in values]
    if missing:
        raise CampaignError(f"{path} sets no {', '.join(missing[:3])}" + (f" and {len(missing) - 3} more" if len(missing) > 3 else "")
                            + ", so it predates the model's charges by activity; run make model-params")
    for name in CHARGES:
        if not 0 <= number(path, name, values[name]) <= top:
            raise CampaignError(f"{path} sets {name} to {values[name]}, outside 0 to {top:g} fC")
    return [line[2:].strip() for line in comments]


def number(path, name, text):
    try:
        return float(text)
    except ValueError:
        raise CampaignError(f"{path} sets {name} to {text!r}, which is not a number") from None


# RUNS
def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CampaignError(f"missing tool: {tool}")
    if importlib.util.find_spec("matplotlib") is None:
        raise CampaignError("missing Python package: matplotlib (run with build/venv/bin/python)")


def simulate(image, log, plusargs, what):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr:
        raise CampaignError(f"vvp failed on {what}:\n{result.stdout[-2000:]}{result.stderr}")
    return result.stdout


def short_name(params):
    """A params file's stem, with its folder's name in front for the model bench's own lazel_model_params.svh."""
    params = Path(params)
    return f"{params.parent.name}_{params.stem}" if params.stem == "lazel_model_params" else params.stem


def run_campaign(params, cell, settings, build, workloads=WORKLOADS):
    build.mkdir(parents=True, exist_ok=True)
    stem = f"{short_name(params)}_{cell}"
    image = build / f"{stem}.vvp"
    command = ["iverilog", "-g2012", "-Wall", f"-Plazel_campaign_tb.HARDENED={CELLS[cell]}", "-o", str(image),
               str(params), str(MODEL), str(BENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr:
        raise CampaignError(f"iverilog failed on {params} for the {cell} cell:\n{result.stderr}")

    plusargs = [f"+{key}={value}" for key, value in settings.items()]
    what = f"{params} for the {cell} cell"
    campaign = parse(simulate(image, build / f"{stem}_sweep.log", ["+mode=sweep", *plusargs], what), cell)
    for item in workloads:
        shares = fractions(item)
        given = [f"+workload={item.name}", *(f"+{name}={shares[name]!r}" for name in ACTIVITIES)]
        output = simulate(image, build / f"{stem}_{item.name}.log", ["+mode=random", *given, *plusargs],
                          f"{what} under workload {item.name}")
        parse_random(output, campaign, item.name, shares)
    check_settings(campaign, settings)
    return campaign


def describe_run():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CampaignError(f"cannot name the commit of this run: {error}")
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()[0]
    state = "with uncommitted changes to tracked files" if dirty else "with a clean working tree"
    return f"commit {commit}, {state}", version


# REPORT
def percent(value):
    return f"{100 * value:.1f}"


def share(value):
    return f"{100 * value:.2f}"


def workload_section():
    counts = {operation: {name: 0 for name in ACTIVITIES} for operation in ("write", "read")}
    for operation in counts:
        for row in range(ROWS):
            for column in range(COLUMNS):
                counts[operation][cell_activity(operation, 31, row, column)] += 1
    lines = [
        "## Workloads",
        "",
        "Bit b of a word sits in row word[4:1] and column 2b + word[0]. While a row's wordline is high, the cells "
        "of the 16 by 16 array are in four activities:",
        "",
        "- hold: wordline low, bitlines precharged or floating near vdd, the cell's own line grounded.",
        "- half-selected: wordline high, bitlines precharged and then floating, the cell's own line grounded. The "
        "model puts the row's other word in a write in this activity, and every cell of the row in a read, the read "
        "word included, although no bench strikes a cell during a read.",
        "- written column: another row on one of the 8 columns that a write drives, wordline low and one bitline "
        "pulled low through the mux.",
        "- being written: the 8 cells of the written word. No bench judges a strike on them, because the write "
        "sets them again, so a random strike that lands there is counted and not applied, and the sweep leaves "
        "them out.",
        "",
        "Cells of the 256 in each activity while the row is selected:",
        "",
        "| Access | " + " | ".join(ACTIVITY_TITLES[name] for name in ACTIVITIES) + " |",
        "|---" * (len(ACTIVITIES) + 1) + "|",
    ]
    for operation, found in counts.items():
        lines.append(f"| {operation} | " + " | ".join(str(found[name]) for name in ACTIVITIES) + " |")
    lines += [
        "",
        f"The selected wordline follows the clock's high phase and the write driver holds its bitline low as long, "
        f"so at 100 MHz and 50% duty a row is selected for {SELECTED:g} of each access cycle and every cell is in "
        f"hold for the rest. The bitlines of a read column move by a few hundred millivolts, which its cells in "
        f"other rows see only through access devices that are off, so they count as hold. Each workload addresses every "
        f"word equally often, so every cell spends the same fraction of time in each activity:",
        "",
        "| Workload | Cycles a pass | " + " | ".join(f"{ACTIVITY_TITLES[name]} (%)" for name in ACTIVITIES) + " |",
        "|---" * (len(ACTIVITIES) + 2) + "|",
    ]
    for item in WORKLOADS:
        shares = fractions(item)
        writes = sum(operation == "write" for operation, _ in item.cycles)
        reads = sum(operation == "read" for operation, _ in item.cycles)
        lines.append(f"| {item.name}: {item.title} | {len(item.cycles)} ({writes} writes, {reads} reads) | "
                     + " | ".join(share(shares[name]) for name in ACTIVITIES) + " |")
    lines += [
        "",
        "March C- writes and reads in half its cycles each, so a register file that is read in the cycles between "
        "its writes has the march figures. The half-selected and written-column charges come from one strike 0.5 ns "
        "after the wordline rises (`lazel.qcrit`), and the campaigns take them for the whole selected half-cycle, a "
        "read included. A strike while the wordline rises upsets the half-selected Q storing 1 at far lower charge, "
        "and no bench strikes that instant. The half-selected charges, and with them the half-selected upset counts "
        "below, are therefore optimistic for strikes near the wordline's rise.",
    ]
    return lines


def write_report(results, path, run, version, settings, command="`make campaigns` (`model/campaigns.py`)"):
    lines = [
        "# Strike campaigns on the model",
        "",
        "The campaigns strike every cell of the real-number model `lazel_sram_model`, for the Nwise macro "
        "(HARDENED 1) and for the 6T baseline (HARDENED 0). A strike takes the critical charge of the struck node "
        "or pair for the cell's stored state and for what the cell is doing at that moment: hold, half-selected in "
        "a selected row, or on a written column. Every figure in this note comes from the model, with the params "
        "file named in its section, and not from the schematic or a layout. The model gives every cell the same "
        "critical charges, so the spread between cells is not in these figures.",
        "",
        "The Nwise charges in hold and during a write come from the model bench's searches on the schematic "
        "(`lazel.model`, which runs the decks of `lazel.qcrit`). No bench searches the 6T baseline during a write, "
        "so the model gives it its hold charges in every activity, and its sweep is the same in each. Its random "
        "campaigns differ between workloads only by the strikes that land on cells being written. The hold charges "
        "are neither a lower nor an upper bound for the half-selected 6T cell. In a one-off run with the write "
        "deck's timing (wordline high, bitlines precharged and then floating), its Q storing 1 upset at 30.5 fC at "
        "tt, 27 C, where the precharged bitline holds it up, and at 4.7 fC at ss, 125 C, where the read disturb "
        "weakens it, against 9.3 and 6.6 fC in hold.",
        "",
        *workload_section(),
        "",
        "## Run",
        "",
        f"- {command} on {run}, with {version}.",
        f"- Sweep: each of the 256 cells struck once at every node and every characterised pair, in both stored "
        f"states (every word written 0x00 or 0xFF through the port) and in each of hold, half-selected and written "
        f"column, at {settings['step_fc']:g} fC steps up to the params file's QCRIT_RANGE_FC. The upsets that the "
        f"model reported were checked against the bits read back wrong through the port, and agreed.",
        f"- Random: for each workload, {settings['runs']} runs of {settings['strikes']} strikes each on a physical "
        f"checkerboard, with no scrubbing inside a run and every word read back at its end. Cell and node (or pair) "
        f"are uniform, the struck cell's activity is drawn from the workload's fractions, and the charge is "
        f"exponential with a mean of {settings['mean_fc']:g} fC. Charges above QCRIT_RANGE_FC (100 fC) are drawn "
        f"again, so the spectrum is the exponential cut at 100 fC and the campaigns say nothing of larger charges. "
        f"The seed is {settings['seed']} for every workload, so the workloads share their cells, targets and charges "
        f"and differ only in the activities drawn.",
        "",
        "Note that a node whose critical charge equals QCRIT_RANGE_FC survived the whole critical-charge search, so "
        "the model holds it up to that charge.",
    ]
    for params, (comments, campaigns) in results.items():
        lines += ["", f"## Params file `{params}`", ""]
        lines += ["The file's header reads:", ""] + [f"> {comment}" for comment in comments]
        if isinstance(campaigns, str):
            lines += ["", "The campaigns on this params file failed, with this message:", "", "```", campaigns, "```"]
            continue
        lines += sweep_tables(campaigns) + random_table(campaigns)
    lines += [
        "",
        "A bit struck twice in one run can flip back, so a run may read fewer bits wrong than it had upsets.",
        "",
        "![Fraction of cells upset against deposited charge](campaigns.png)",
        "",
    ]
    path.write_text("\n".join(lines))


def sweep_tables(campaigns):
    lines = ["", "Fraction of cells upset at each swept charge, over every node (or pair) and both stored states, in "
             "percent. The 6T cell has its hold charges in every activity.", ""]
    columns = [("nwise", kind, activity) for kind in KINDS for activity in SWEPT] + [("6t", kind, "hold") for kind in KINDS]
    lines.append("| Charge (fC) | " + " | ".join(f"{TITLES[cell]} {kind}, {ACTIVITY_TITLES[activity]}"
                                                 for cell, kind, activity in columns) + " |")
    lines.append("|---" * (len(columns) + 1) + "|")
    for charge in TABLE_CHARGES:
        cells = []
        for cell, kind, activity in columns:
            campaign = campaigns[cell]
            step = round(charge / campaign.step_fc)
            cells.append(percent(campaign.fraction(activity, kind, step)) if step in campaign.steps() else "")
        lines.append(f"| {charge} | " + " | ".join(cells) + " |")

    nwise = campaigns["nwise"]
    loaded = [item for item in WORKLOADS if item.name in nwise.shares and nwise.shares[item.name]["hold"] < 1]
    lines += ["", "The Nwise sweep weighted by each workload's time in hold, half-selected and written column, over the "
              "strikes that land on cells not being written, in percent:", ""]
    lines.append("| Charge (fC) | " + " | ".join(f"{item.name}, {kind}" for item in loaded for kind in KINDS) + " |")
    lines.append("|---" * (2 * len(loaded) + 1) + "|")
    for charge in TABLE_CHARGES:
        step = round(charge / nwise.step_fc)
        if step in nwise.steps():
            lines.append(f"| {charge} | " + " | ".join(percent(nwise.weighted(kind, step, nwise.shares[item.name]))
                                                       for item in loaded for kind in KINDS) + " |")

    lines += ["", "Lowest swept charge that upset a cell, stored 1 and stored 0, and the fraction of cells that it upset:", ""]
    lines.append("| Cell | Strike | Target | " + " | ".join(ACTIVITY_TITLES[activity] for activity in SWEPT) + " |")
    lines.append("|---" * (len(SWEPT) + 3) + "|")
    for cell in CELLS:
        campaign = campaigns[cell]
        for kind in KINDS:
            for target in TARGETS[(cell, kind)]:
                found = []
                for activity in SWEPT:
                    if cell == "6t" and activity != "hold":
                        found.append("as hold")
                        continue
                    pair = []
                    for state in (1, 0):
                        lowest = campaign.lowest_upset(activity, kind, target, state)
                        pair.append(f"{lowest[0]:g} fC, {percent(lowest[1])}%" if lowest else "none")
                    found.append(" / ".join(pair))
                lines.append(f"| {TITLES[cell]} | {kind} | {target} | " + " | ".join(found) + " |")
    lines += ["", f"\"none\" means no upset up to {campaigns['nwise'].range_fc:g} fC."]
    return lines


def random_table(campaigns):
    lines = ["", "Random campaigns, totals over the runs of each workload. Strikes and upsets are given by the struck "
             "cell's activity as hold / half-selected / written column, and the strikes on cells being written "
             "are counted apart.", ""]
    lines.append("| Workload | Cell | Strike | Strikes | Strikes on written cells | Upsets | Bits wrong | Words wrong "
                 "| Words with two or more bits wrong |")
    lines.append("|---" * 9 + "|")
    for item in WORKLOADS:
        for cell in CELLS:
            if item.name not in campaigns[cell].random:
                continue
            for kind in KINDS:
                row = campaigns[cell].random[item.name][kind]
                strikes = " / ".join(str(int(row[f"{activity}_strikes"])) for activity in SWEPT)
                upsets = " / ".join(str(int(row[f"{activity}_upsets"])) for activity in SWEPT)
                lines.append(f"| {item.name} | {TITLES[cell]} | {kind} | {strikes} | {int(row['written_strikes'])} "
                             f"| {int(row['upsets'])} ({upsets}) | {int(row['bits_wrong'])} | {int(row['words_wrong'])} "
                             f"| {int(row['words_multiple'])} |")
    return lines


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(7.5, 4.6), dpi=100, sharey=True)
    styles = {("nwise", "hold"): ("tab:blue", "-"), ("nwise", "half"): ("tab:green", "-"),
              ("nwise", "column"): ("tab:purple", "--"), ("6t", "hold"): ("tab:red", "-")}
    widths = [1.5, 0.8, 2.2, 0.5, 1.2]
    shown = [(params, campaigns) for params, (_, campaigns) in results.items() if not isinstance(campaigns, str)]
    for axes, kind in zip(panels, KINDS):
        for index, (params, campaigns) in enumerate(shown):
            for (cell, activity), (colour, dash) in styles.items():
                campaign = campaigns[cell]
                charges = [step * campaign.step_fc for step in campaign.steps()]
                upset = [campaign.fraction(activity, kind, step) for step in campaign.steps()]
                label = f"{TITLES[cell]} {ACTIVITY_TITLES[activity]}, {short_name(params)}"
                axes.plot(charges, upset, linestyle=dash, color=colour, linewidth=widths[index % len(widths)],
                          drawstyle="steps-post", label=label)
        axes.set_title(f"{kind} node", fontsize=9)
        axes.set_xlabel("charge on each struck node (fC)")
        axes.set_ylim(-0.02, 1.02)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("fraction of cells upset")
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, fontsize=6, ncol=2, loc="lower center", frameon=False)
    figure.suptitle("Strike sweep on the model by what the struck cell is doing", fontsize=9)
    figure.tight_layout(rect=(0, 0.03 + 0.03 * ((len(labels) + 1) // 2), 1, 1))
    figure.savefig(path)
    plt.close(figure)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the model's strike campaigns and writes doc/campaigns.md.")
    parser.add_argument("--params", nargs="*", type=Path, help="params files (default: every model/params/*.svh)")
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--build", type=Path, default=BUILD)
    arguments = parser.parse_args(argv)

    try:
        require_tools()
        files = arguments.params if arguments.params else sorted(PARAMS.glob("*.svh"))
        if not files:
            raise CampaignError(f"no params file in {PARAMS}")
        provenance = {path: read_params(path) for path in files}
        for item in WORKLOADS:
            fractions(item)
        run, version = describe_run()

    except CampaignError as error:
        print(f"campaigns failed: {error}", file=sys.stderr)
        return 1

    # A failed campaign is written into the report beside the others, and the run still fails.
    results = {}
    failures = 0
    for path in files:
        shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
        try:
            campaigns = {cell: run_campaign(path, cell, SETTINGS, arguments.build) for cell in CELLS}
        except CampaignError as error:
            print(f"campaigns failed on {shown}: {error}", file=sys.stderr)
            campaigns = str(error)
            failures += 1
        results[str(shown)] = (provenance[path], campaigns)

    arguments.doc.mkdir(parents=True, exist_ok=True)
    command = "`make campaigns` (`model/campaigns.py`)"
    if arguments.params:
        command = f"`model/campaigns.py --params {' '.join(results)}`"
    write_report(results, arguments.doc / "campaigns.md", run, version, SETTINGS, command)
    plot(results, arguments.doc / "campaigns.png")
    print(f"wrote {arguments.doc / 'campaigns.md'} and {arguments.doc / 'campaigns.png'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
