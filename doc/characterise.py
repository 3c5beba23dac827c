"""Writes the configuration of the datasheet's characterisation runs, or collects their spec/values.csv into one CSV."""

import argparse
import csv
import io
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/lazel.limits.toml"
COLUMNS = ["figure", "corner", "temperature", "value", "unit", "netlist", "run"]

# ROWS ADDED FOR THE ENERGY DECK
# name: (figure, unit, least value or None, about)
ENERGY_ROWS = {
    "read_energy": ("energy.read_energy_pj", "pJ", None, "supply energy per read at 100 MHz, every read flipping every bit of dout"),
    "write_energy": ("energy.write_energy_pj", "pJ", None, "supply energy per write at 100 MHz, every write flipping all 8 cells"),
    "idle_current": ("energy.standby_current_ua", "uA", None, "supply current with the clock running and cs low, after writes and reads"),
    "energy_reads": ("energy.bits_correct", "bits", 40, "bits read back right in the energy deck's five reads"),
}

# ROWS ADDED FOR THE INPUT-WINDOW BENCH
# name: (figure, unit, about)
WINDOW_ROWS = {
    "datasheet_setup": ("window.setup_ns", "ns", "input setup before the rising clock edge at which the access still takes the right word"),
    "datasheet_hold": ("window.hold_ns", "ns", "input hold after the rising clock edge at which the access still takes the right word"),
}

# ROWS OF signoff/lazel.toml READ FROM THE ACCESS DECK
ACCESS_ROWS = {
    "standby_current": ("access.standby_current_ua", "uA"),
    "read_access": ("access.read_ns", "ns"),
    "write_time": ("access.write_ns", "ns"),
}

# RUNS OF make characterise
# folder under build/signoff: (corner, temperature set with --at or None, rows)
RUNS = {
    "characterise-energy-tt": ("tt", None, list(ENERGY_ROWS)),
    "characterise-access-ff": ("ff", 125, list(ACCESS_ROWS)),
    "characterise-access-fs": ("fs", 125, list(ACCESS_ROWS)),
    "characterise-access-ff-m40": ("ff", -40, list(ACCESS_ROWS)),
    "characterise-access-ss-m40": ("ss", -40, list(ACCESS_ROWS)),
    "characterise-access-ss-125": ("ss", 125, list(ACCESS_ROWS)),
}
for corner in ("tt", "ss", "ff", "sf", "fs"):
    for end in (-40, 125):
        RUNS[f"characterise-window-{corner}-{'m40' if end < 0 else end}"] = (corner, end, list(WINDOW_ROWS))


class CharacterisationError(RuntimeError):
    pass


def figure_and_unit(row):
    if row in ENERGY_ROWS:
        return ENERGY_ROWS[row][:2]
    if row in WINDOW_ROWS:
        return WINDOW_ROWS[row][:2]
    return ACCESS_ROWS[row]


def config_text():
    lines = ['include = "signoff/lazel.toml"', "", "[[bench]]", 'name = "energy"', 'deck = "benches/energy.sp"']
    for name, (figure, unit, least, about) in ENERGY_ROWS.items():
        lines += ["", "[[spec]]", f'name = "{name}"', f'about = "{about}"', f'figure = "{figure}"', f'unit = "{unit}"']
        if least is not None:
            lines.append(f"min = {least}")
        lines.append("stretch = true")
    # The window bench itself is in signoff/lazel.toml; only its datasheet rows are added here.
    for name, (figure, unit, about) in WINDOW_ROWS.items():
        lines += ["", "[[spec]]", f'name = "{name}"', f'about = "{about}"', f'figure = "{figure}"', f'unit = "{unit}"',
                  "stretch = true"]
    return "\n".join(lines) + "\n"


# READING

def corner_temperatures(path=LIMITS):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    return {corner["name"]: float(corner["temp"]) for corner in corners}


def parse_where(where, temperatures):
    """Corner and temperature of a values.csv 'where' such as 'tt' or 'ff temp=125.0'."""
    words = where.split()
    if not words or words[0] not in temperatures:
        raise CharacterisationError(f"'{where}' names no corner of {', '.join(temperatures)}")
    settings = {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise CharacterisationError(f"'{word}' in '{where}' is not a setting")
        settings[key] = value
    temperature = settings.get("temp", temperatures[words[0]])
    try:
        return words[0], float(temperature)
    except ValueError:
        raise CharacterisationError(f"'{where}' has no readable temperature") from None


def read_values(path):
    if not path.is_file():
        raise CharacterisationError(f"{path} is missing")
    lines = path.read_text().splitlines(keepends=True)
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    reader = csv.DictReader(io.StringIO("".join(lines)))
    expected = ["row", "where", "value", "unit", "netlist"]
    if reader.fieldnames != expected:
        raise CharacterisationError(f"{path} has the columns {reader.fieldnames}, not {expected}")
    rows = list(reader)
    if any(None in row or None in row.values() for row in rows):
        raise CharacterisationError(f"{path} has a line with the wrong number of fields")
    return rows


def netlist_of(folder, netlist):
    """signoff calls the macro benches' netlist schematic, though the drawn tile's and the column slice's
    extractions are in the macro."""
    if netlist != "schematic" or not (folder / "netlists/nwise_tile.spice").is_file():
        return netlist
    if (folder / "netlists/sense_amp.spice").is_file():
        return "schematic, extracted tile and slice"
    return "schematic, extracted tile"


def collect(runs_folder, temperatures):
    records = []
    for name, (corner, temperature, rows) in RUNS.items():
        folder = runs_folder / name
        values = read_values(folder / "spec/values.csv")
        wanted = temperatures[corner] if temperature is None else float(temperature)
        for row in rows:
            figure, unit = figure_and_unit(row)
            found = [line for line in values if line["row"] == row and parse_where(line["where"], temperatures) == (corner, wanted)]
            if len(found) != 1:
                raise CharacterisationError(f"{folder / 'spec/values.csv'} has {len(found)} values of {row} at {corner}, {wanted:g} C, not 1")
            line = found[0]
            try:
                value = float(line["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CharacterisationError(f"{row} at {corner} in {folder} reads '{line['value']}', not a number")
            if line["unit"] != unit:
                raise CharacterisationError(f"{row} at {corner} in {folder} is in '{line['unit']}', not {unit}")
            least = ENERGY_ROWS[row][2] if row in ENERGY_ROWS else None
            if least is not None and value < least:
                raise CharacterisationError(f"{row} at {corner} in {folder} is {value:g}, below {least}, so the energy run did not read back its data")
            run = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
            records.append({"figure": figure, "corner": corner, "temperature": f"{wanted:g}", "value": line["value"],
                            "unit": unit, "netlist": netlist_of(folder, line["netlist"]), "run": str(run)})
    return records


# WRITING

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise CharacterisationError(f"git gave no commit: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def csv_text(records, made_at):
    buffer = io.StringIO()
    buffer.write(f"# Generated by doc/characterise.py (make characterise) from signoff sim runs at commit {made_at}; "
                 "run it again, never edit this file.\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(records)
    return buffer.getvalue()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    config = commands.add_parser("config", help="write the configuration that adds the energy deck and the datasheet rows to signoff/lazel.toml")
    config.add_argument("out")
    gather = commands.add_parser("collect", help="collect the runs' spec/values.csv")
    gather.add_argument("--runs", default=str(ROOT / "build/signoff"), help="folder that holds the run folders")
    gather.add_argument("--out", default=str(ROOT / "doc/characterisation.csv"))
    arguments = parser.parse_args()

    if arguments.command == "config":
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(config_text())
        return
    try:
        records = collect(Path(arguments.runs).resolve(), corner_temperatures())
        Path(arguments.out).write_text(csv_text(records, commit()))
    except (CharacterisationError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"characterise: {error}")


if __name__ == "__main__":
    main()
