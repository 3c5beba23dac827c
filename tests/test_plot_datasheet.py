import importlib.util
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
VALUES = CASES / "datasheet_values.csv"
CHARACTERISATION = CASES / "characterisation.csv"
spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "doc/plot_datasheet.py")
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# VALUES OF A SIGNOFF RUN
# The case file holds 10 r + c + 0.5 fC for the r-th critical-charge row at the c-th condition (tt -40 C, tt 125 C,
# ss -40 C and so on), and 1 + r + c / 10 ns for macro_read, macro_write and model_read at tt, ss,
# ff, sf, fs. Its lines run in the opposite order.

def test_conditions_run_over_the_corners_with_both_temperature_ends():
    assert plot_datasheet.CONDITIONS[:3] == ["tt temp=-40", "tt temp=125", "ss temp=-40"]
    assert plot_datasheet.CONDITIONS[-1] == "fs temp=125"
    assert len(plot_datasheet.QCRIT_ROWS) == 10
    assert plot_datasheet.QCRIT_ROWS[:2] == ["qcrit_nwise_q_state1", "qcrit_nwise_q_state0"]
    assert plot_datasheet.QCRIT_ROWS[-1] == "qcrit_cell6t_qb_state0"


def test_write_rows_cover_every_node_and_state_of_both_unwritten_cells():
    assert len(plot_datasheet.WRITE_ROWS) == 16
    assert plot_datasheet.WRITE_ROWS[:2] == ["qcrit_write_half_q_state1", "qcrit_write_half_q_state0"]
    assert plot_datasheet.WRITE_ROWS[-1] == "qcrit_write_column_pb_state0"


def test_series_come_in_corner_order():
    values = plot_datasheet.read_values(VALUES)
    charge = plot_datasheet.series(values, "qcrit_nwise_qb_state1", plot_datasheet.CONDITIONS, "fC")
    assert charge == [20.5 + index for index in range(10)]
    charge = plot_datasheet.series(values, "qcrit_cell6t_qb_state0", plot_datasheet.CONDITIONS, "fC")
    assert charge == [90.5 + index for index in range(10)]
    assert plot_datasheet.series(values, "macro_write", plot_datasheet.CORNERS, "ns") == [2.0, 2.1, 2.2, 2.3, 2.4]
    assert plot_datasheet.series(values, "model_read", ["fs", "tt"], "ns") == [3.4, 3.0]


def test_where_is_read_whatever_the_number_format():
    assert plot_datasheet.normal_where("ff temp=125.0") == "ff temp=125"
    assert plot_datasheet.normal_where("fs  temp=125 shift=4") == "fs shift=4 temp=125"
    assert plot_datasheet.normal_where("tt") == "tt"


def lines_without(text, starts):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(starts))


@pytest.mark.parametrize("edit, row, wheres, unit, message", [
    (lambda text: lines_without(text, "qcrit_nwise_p_state0,"), "qcrit_nwise_p_state0", None, "fC",
     "no row qcrit_nwise_p_state0"),
    (lambda text: lines_without(text, "qcrit_nwise_p_state0,sf temp=125"), "qcrit_nwise_p_state0", None, "fC",
     "row qcrit_nwise_p_state0 has no value at 'sf temp=125'"),
    (lambda text: lines_without(text, "macro_read,ff"), "macro_read", plot_datasheet.CORNERS, "ns",
     "row macro_read has no value at 'ff'"),
    (lambda text: text.replace("macro_read,ss,1.1,", "macro_read,ss,1.1.1,"), "macro_read", plot_datasheet.CORNERS, "ns",
     "row macro_read at 'ss' reads '1.1.1', not a number"),
    (lambda text: text.replace("macro_read,ss,1.1,", "macro_read,ss,nan,"), "macro_read", plot_datasheet.CORNERS, "ns",
     "not a finite number"),
    (lambda text: text.replace("macro_read,ss,1.1,", "macro_read,ss,,"), "macro_read", plot_datasheet.CORNERS, "ns",
     "reads '', not a number"),
    (lambda text: text.replace("macro_read,ss,1.1,ns", "macro_read,ss,1.1,ps"), "macro_read", plot_datasheet.CORNERS, "ns",
     "in 'ps', not ns"),
])
def test_missing_or_garbled_value_fails(tmp_path, edit, row, wheres, unit, message):
    path = tmp_path / "values.csv"
    path.write_text(edit(VALUES.read_text()))
    values = plot_datasheet.read_values(path)
    with pytest.raises(plot_datasheet.DataError, match=message):
        plot_datasheet.series(values, row, plot_datasheet.CONDITIONS if wheres is None else wheres, unit)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("row,where,value,unit,netlist", "row,where,value,unit"), "has the columns"),
    (lambda text: text.replace("macro_read,ss,1.1,ns,schematic", "macro_read,ss,1.1,ns"), "wrong number of fields"),
    (lambda text: text + "macro_read,ss,1.2,ns,schematic\n", "occurs twice"),
    (lambda text: text + "macro_read,ss.0,1.2,ns,schematic\n", None),
])
def test_garbled_file_fails(tmp_path, edit, message):
    path = tmp_path / "values.csv"
    path.write_text(edit(VALUES.read_text()))
    if message is None:
        plot_datasheet.read_values(path)  # a 'where' that only looks alike is another condition
        return
    with pytest.raises(plot_datasheet.DataError, match=message):
        plot_datasheet.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(plot_datasheet.DataError, match="is missing"):
        plot_datasheet.read_values(tmp_path / "values.csv")


# CHARACTERISATION

def test_energy_figures_are_read_with_their_runs():
    records, made_at = plot_datasheet.read_characterisation(CHARACTERISATION)
    assert made_at == "0000000"
    assert [(record["figure"], record["corner"], record["value"]) for record in records] == [
        ("energy.read_energy_pj", "tt", 2.5), ("energy.write_energy_pj", "tt", 3.75),
        ("energy.standby_current_ua", "tt", 31.25), ("access.standby_current_ua", "ff", 6.5),
        ("access.standby_current_ua", "fs", 0.75)]
    table = plot_datasheet.energy_table(records, made_at, "doc/characterisation.csv")
    assert "at commit 0000000" in table.splitlines()[0]
    assert "| energy per write at 100 MHz | tt | 27 C | 3.75 pJ | schematic, extracted tile | build/signoff/characterise-energy-tt |" in table
    assert "| supply current with the clock high and no access | fs | 125 C | 0.75 uA |" in table


@pytest.mark.parametrize("edit, message", [
    (lambda text: lines_without(text, "access.standby_current_ua,fs"), "no access.standby_current_ua at fs, 125 C"),
    (lambda text: text.replace("access.standby_current_ua,ff,125,", "access.standby_current_ua,ff,-40,"),
     "no access.standby_current_ua at ff, 125 C"),
    # the line count includes the note at the top of the file
    (lambda text: text.replace("3.75,pJ", "3,75,pJ"), "line 4: wrong number of fields"),
    (lambda text: text.replace("3.75,pJ", "3.75x,pJ"), "reads '3.75x', not a number"),
    (lambda text: text.split("\n", 1)[1], "no note naming its generator"),
    (lambda text: text.replace("at commit 0000000;", ""), "does not name the commit"),
])
def test_missing_or_garbled_characterisation_fails(tmp_path, edit, message):
    path = tmp_path / "characterisation.csv"
    path.write_text(edit(CHARACTERISATION.read_text()))
    with pytest.raises(plot_datasheet.DataError, match=message):
        plot_datasheet.read_characterisation(path)


# THE SCRIPT

def test_script_fails_clearly_without_its_output_folder(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc/plot_datasheet.py"), str(VALUES), str(CHARACTERISATION),
                             "--run", "test numbers", "--out", str(tmp_path / "missing")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "plot_datasheet:" in result.stderr and "is not a folder" in result.stderr
    assert "Traceback" not in result.stderr


def test_script_draws_small_plots_and_the_energy_table(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "doc/plot_datasheet.py"), str(VALUES), str(CHARACTERISATION),
                    "--run", "test numbers", "--out", str(tmp_path)], check=True)
    assert png_size(tmp_path / "qcrit_nodes.png") == (700, 350)
    assert png_size(tmp_path / "qcrit_write.png") == (700, 350)
    assert png_size(tmp_path / "timing_corners.png") == (700, 350)
    assert "| energy per read at 100 MHz | tt | 27 C | 2.5 pJ |" in (tmp_path / "energy.md").read_text()


@pytest.mark.parametrize("row", ["model_read", "qcrit_write_column_pb_state0"])
def test_script_fails_clearly_on_a_missing_row(tmp_path, row):
    values = tmp_path / "values.csv"
    values.write_text(lines_without(VALUES.read_text(), f"{row},"))
    done = subprocess.run([sys.executable, str(ROOT / "doc/plot_datasheet.py"), str(values), str(CHARACTERISATION),
                           "--run", "test numbers", "--out", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode != 0
    assert f"plot_datasheet: the values have no row {row}" in done.stderr
    assert not list(tmp_path.glob("*.png")) and not (tmp_path / "energy.md").exists()
