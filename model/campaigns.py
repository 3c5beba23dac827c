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
SETTINGS = {"step_fc": 1.0, "mean_fc": 20.0, "seed": 1, "runs": 20, "strikes": 64}
TABLE_CHARGES = (5, 10, 15, 20, 25, 30, 40, 50, 60, 70, 80, 90, 100)

# OUTPUT GRAMMAR
NAME = r"[a-z0-9-]+"
INTEGER = r"\d+"
REAL = r"\d+\.\d+"
RECORDS = {
    "cell": {"cell": NAME, "range_fc": REAL, "step_fc": REAL},
    "sweep": {"kind": NAME, "target": NAME, "state": "[01]", "charge_fc": REAL, "cells": INTEGER,
              "upsets": INTEGER, "read_wrong": INTEGER},
    "random": {"kind": NAME, "seed": r"-?\d+", "mean_fc": REAL, "runs": INTEGER, "strikes": INTEGER,
               "upsets": INTEGER, "bits_wrong": INTEGER, "words_wrong": INTEGER, "words_multiple": INTEGER},
    "timing_violations": {"count": INTEGER},
    "done": {},
}


class CampaignError(Exception):
    pass


@dataclass
class Campaign:
    cell: str
    range_fc: float
    step_fc: float
    sweep: dict = field(default_factory=dict)    # (kind, target, state, step) -> (charge, cells, upsets)
    random: dict = field(default_factory=dict)   # kind -> fields of its line

    def fraction(self, kind, step):
        """Cells upset over cells struck, over every target and both states at one swept charge."""
        rows = [self.sweep[(kind, target, state, step)] for target in TARGETS[(self.cell, kind)] for state in (0, 1)]
        return sum(row[2] for row in rows) / sum(row[1] for row in rows)

    def steps(self):
        return range(1, round(self.range_fc / self.step_fc) + 1)

    def lowest_upset(self, kind, target, state):
        for step in self.steps():
            charge, cells, upsets = self.sweep[(kind, target, state, step)]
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


def parse(text, cell):
    """Reads one campaign's output and checks that every strike of the sweep and both random runs are there."""
    lines = text.splitlines()
    if not lines:
        raise CampaignError("the campaign printed nothing")
    records = [parse_line(line) for line in lines]

    kind, values = records[0]
    if kind != "cell" or values["cell"] != cell:
        raise CampaignError(f"the output does not open with the {cell} cell line: {lines[0]!r}")
    if [kind for kind, _ in records[-2:]] != ["timing_violations", "done"]:
        raise CampaignError("the output does not end with the timing violations and done lines")
    if records[-2][1]["count"] != "0":
        raise CampaignError(f"the campaign's accesses met {records[-2][1]['count']} timing violations")
    campaign = Campaign(cell, float(values["range_fc"]), float(values["step_fc"]))

    for kind, values in records[1:-2]:
        if kind == "sweep":
            add_sweep(campaign, values)
        elif kind == "random":
            if values["kind"] not in KINDS or values["kind"] in campaign.random:
                raise CampaignError(f"unexpected or repeated random campaign: {values}")
            campaign.random[values["kind"]] = {key: value if key == "kind" else float(value)
                                               for key, value in values.items()}
        else:
            raise CampaignError(f"a {kind} line inside the campaign's output")

    expected = {(kind, target, state, step) for kind in KINDS for target in TARGETS[(cell, kind)]
                for state in (0, 1) for step in campaign.steps()}
    missing = expected - set(campaign.sweep)
    if missing:
        raise CampaignError(f"{len(missing)} sweep lines are missing, for example {sorted(missing)[0]}")
    if set(campaign.random) != set(KINDS):
        raise CampaignError(f"random campaigns {sorted(campaign.random)} where both kinds were expected")
    return campaign


def add_sweep(campaign, values):
    kind, target = values["kind"], values["target"]
    if target not in TARGETS.get((campaign.cell, kind), ()):
        raise CampaignError(f"no {kind} target {target} in the {campaign.cell} cell")
    charge = float(values["charge_fc"])
    step = round(charge / campaign.step_fc)
    if abs(step * campaign.step_fc - charge) > 1e-3 or step not in campaign.steps():
        raise CampaignError(f"charge {charge} fC is not on the sweep's grid")
    cells, upsets, read_wrong = int(values["cells"]), int(values["upsets"]), int(values["read_wrong"])
    if cells != 256 or upsets > cells:
        raise CampaignError(f"{upsets} upsets of {cells} cells: {values}")
    if read_wrong != upsets:
        raise CampaignError(f"the model reported {upsets} upsets but {read_wrong} bits read back wrong: {values}")
    key = (kind, target, int(values["state"]), step)
    if key in campaign.sweep:
        raise CampaignError(f"repeated sweep line: {values}")
    campaign.sweep[key] = (charge, cells, upsets)


def check_settings(campaign, settings):
    if abs(campaign.step_fc - settings["step_fc"]) > 1e-6:
        raise CampaignError(f"the sweep ran at {campaign.step_fc} fC steps, not {settings['step_fc']}")
    for kind, values in campaign.random.items():
        for key in ("mean_fc", "seed", "runs", "strikes"):
            if abs(values[key] - settings[key]) > 1e-6:
                raise CampaignError(f"the {kind} random campaign ran with {key}={values[key]}, not {settings[key]}")


# PARAMS FILES
def read_params(path):
    """Returns the comment lines of a params file, which say where its figures come from."""
    path = Path(path)
    if not path.is_file():
        raise CampaignError(f"missing params file: {path}")
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("//")]
    defines = [line for line in lines if line.startswith("`define LAZEL_MODEL_PARAMS ")]
    if len(defines) != 1 or len(comments) + 1 != len(lines) or lines[-1] != defines[0]:
        raise CampaignError(f"{path} is not comment lines and then one `define LAZEL_MODEL_PARAMS line")
    return [line[2:].strip() for line in comments]


# RUNS
def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CampaignError(f"missing tool: {tool}")
    if importlib.util.find_spec("matplotlib") is None:
        raise CampaignError("missing Python package: matplotlib (run with build/venv/bin/python)")


def run_campaign(params, cell, settings, build):
    build.mkdir(parents=True, exist_ok=True)
    image = build / f"{Path(params).stem}_{cell}.vvp"
    command = ["iverilog", "-g2012", "-Wall", f"-Plazel_campaign_tb.HARDENED={CELLS[cell]}", "-o", str(image),
               str(params), str(MODEL), str(BENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr:
        raise CampaignError(f"iverilog failed on {params} for the {cell} cell:\n{result.stderr}")

    plusargs = [f"+{key}={value}" for key, value in settings.items()]
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    (build / f"{Path(params).stem}_{cell}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr:
        raise CampaignError(f"vvp failed on {params} for the {cell} cell:\n{result.stdout[-2000:]}{result.stderr}")
    campaign = parse(result.stdout, cell)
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


def write_report(results, path, run, version, settings):
    lines = [
        "# Strike campaigns on the model",
        "",
        "The campaigns strike every cell of the real-number model `lazel_sram_model`, for the Nwise macro "
        "(HARDENED 1) and for the 6T baseline (HARDENED 0). Every figure in this note comes from the model, with the "
        "params file named in its section, and not from the schematic or a layout. The model gives every cell the "
        "same critical charges, so the spread between cells is not in these figures.",
        "",
        "## Run",
        "",
        f"- `make campaigns` (`model/campaigns.py`) on {run}, with {version}.",
        f"- Sweep: each of the 256 cells struck once at every node and every characterised pair, in both stored "
        f"states (every word written 0x00 or 0xFF through the port), at {settings['step_fc']:g} fC steps up to the "
        f"params file's QCRIT_RANGE_FC. The upsets that the model reported were checked against the bits read back "
        f"wrong through the port, and agreed.",
        f"- Random: {settings['runs']} runs of {settings['strikes']} strikes each on a physical checkerboard, with "
        f"no scrubbing inside a run and every word read back at its end. Cell and node (or pair) are uniform, and "
        f"the charge is exponential with a mean of {settings['mean_fc']:g} fC, drawn again above QCRIT_RANGE_FC. "
        f"The seed is {settings['seed']}.",
        "",
        "Note that a node whose critical charge equals QCRIT_RANGE_FC survived the whole critical-charge search, so "
        "the model holds it up to that charge, and a larger charge on it stops the run with an error.",
    ]
    for params, (comments, campaigns) in results.items():
        lines += ["", f"## Params file `{params}`", ""]
        lines += ["The file's header reads:", ""] + [f"> {comment}" for comment in comments]
        if isinstance(campaigns, str):
            lines += ["", "The campaigns on this params file failed, with this message:", "", "```", campaigns, "```"]
            continue
        lines += ["", "Fraction of cells upset, over every node (or pair) and both stored states, in percent:", ""]
        columns = [(cell, kind) for cell in CELLS for kind in KINDS]
        lines.append("| Charge (fC) | " + " | ".join(f"{TITLES[cell]} {kind} node" for cell, kind in columns) + " |")
        lines.append("|---" * (len(columns) + 1) + "|")
        for charge in TABLE_CHARGES:
            cells = []
            for cell, kind in columns:
                campaign = campaigns[cell]
                step = round(charge / campaign.step_fc)
                cells.append(percent(campaign.fraction(kind, step)) if step in campaign.steps() else "")
            lines.append(f"| {charge} | " + " | ".join(cells) + " |")

        lines += ["", "Lowest swept charge that upset a cell, and the fraction of cells that it upset:", ""]
        lines.append("| Cell | Strike | Target | Stored 1 | Stored 0 |")
        lines.append("|---|---|---|---|---|")
        for cell in CELLS:
            campaign = campaigns[cell]
            for kind in KINDS:
                for target in TARGETS[(cell, kind)]:
                    found = []
                    for state in (1, 0):
                        lowest = campaign.lowest_upset(kind, target, state)
                        found.append(f"{lowest[0]:g} fC, {percent(lowest[1])}%" if lowest
                                     else f"none up to {campaign.range_fc:g} fC")
                    lines.append(f"| {TITLES[cell]} | {kind} | {target} | {found[0]} | {found[1]} |")

        lines += ["", "Random campaign, totals over the runs:", ""]
        lines.append("| Cell | Strike | Strikes | Upsets | Bits wrong | Words wrong | Words with more than one bit wrong |")
        lines.append("|---|---|---|---|---|---|---|")
        for cell in CELLS:
            for kind in KINDS:
                row = campaigns[cell].random[kind]
                lines.append(f"| {TITLES[cell]} | {kind} | {int(row['runs'] * row['strikes'])} | {int(row['upsets'])} "
                             f"| {int(row['bits_wrong'])} | {int(row['words_wrong'])} | {int(row['words_multiple'])} |")
    lines += [
        "",
        "A bit struck twice in one run can flip back, so a run may read fewer bits wrong than it had upsets.",
        "",
        "![Fraction of cells upset against deposited charge](campaigns.png)",
        "",
    ]
    path.write_text("\n".join(lines))


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(7.5, 3.4), dpi=100, sharey=True)
    colours = {"nwise": "tab:blue", "6t": "tab:red"}
    dashes = ["-", "--", ":", "-.", (0, (1, 3))]
    shown = [(params, campaigns) for params, (_, campaigns) in results.items() if not isinstance(campaigns, str)]
    for axes, kind in zip(panels, ("single", "double")):
        for index, (params, campaigns) in enumerate(shown):
            for cell, colour in colours.items():
                campaign = campaigns[cell]
                charges = [step * campaign.step_fc for step in campaign.steps()]
                fractions = [campaign.fraction(kind, step) for step in campaign.steps()]
                axes.plot(charges, fractions, linestyle=dashes[index % len(dashes)], color=colour, drawstyle="steps-post",
                          label=f"{TITLES[cell]}, {Path(params).stem}")
        axes.set_title(f"{kind} node", fontsize=9)
        axes.set_xlabel("charge on each struck node (fC)")
        axes.set_ylim(-0.02, 1.02)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("fraction of cells upset")
    panels[1].legend(fontsize=6, ncol=2, loc="lower right")
    figure.suptitle("Strike sweep on the model, one line per cell and params file", fontsize=9)
    figure.tight_layout()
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
    write_report(results, arguments.doc / "campaigns.md", run, version, SETTINGS)
    plot(results, arguments.doc / "campaigns.png")
    print(f"wrote {arguments.doc / 'campaigns.md'} and {arguments.doc / 'campaigns.png'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
