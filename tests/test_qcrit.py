import functools
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lazel import deck
from lazel.qcrit import Bench, InputError, Inputs, main, measure, read_inputs
from lazel.search import SearchError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VDD = 1.2
CELL_FILES = ("nwise_cell.sp", "cell_6t.sp", "backup_assist.sp")


# FAKE SIMULATOR
class FakeSession:
    """Upsets a cell when one node's charge reaches its threshold, or when two struck nodes together reach pair."""

    def __init__(self, log, thresholds, pair=float("inf"), temperature=27.0, stray=None, neighbours=None, struck_holds=True):
        self.thresholds = thresholds
        self.pair = pair
        self.stray = stray
        self.neighbours = neighbours or {}  # (state, node) -> rows of the neighbours that it upsets
        self.struck_holds = struck_holds
        self.output = f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000"
        self.runs = 0
        self.asked = []
        self.loaded = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass

    def initialise(self, path):
        pass

    def load(self, path):
        self.loaded = Path(path).read_text().splitlines()[0]
        assert self.loaded in ("Lazel critical charge in hold, Nwise and 6T cells",
                               "Lazel neighbours of a struck Nwise cell on one vsb line")

    def upset(self, instance, values):
        charges = {node: values[instance.parameter(node)] for node in instance.struck}
        single = any(charge >= self.thresholds.get((instance.name, node), float("inf")) for node, charge in charges.items())
        struck = [charge for charge in charges.values() if charge > 0]
        return single or len(struck) > 1 and sum(struck) >= self.pair or instance.name == self.stray

    def run(self, values, analysis, names, stop):
        if self.loaded.startswith("Lazel neighbours"):
            return self.run_column(values, names, stop)
        assert set(values) == {instance.parameter(node) for instance in deck.INSTANCES for node in instance.struck}
        self.asked.append(dict(values))
        self.runs += 1
        waves = {"time": np.array([0.0, deck.STRIKE_START, stop])}
        for instance in deck.INSTANCES:
            upset = self.upset(instance, values)
            for node in instance.storage:
                stored = instance.stored(node)
                waves[f"v({instance.net(node)})"] = VDD * np.array([stored, stored, 1 - stored if upset else stored])
        assert set(waves) == {"time", *names}
        return waves

    def run_column(self, values, names, stop):
        state = values["struck_state"]
        struck = [node for node in deck.NWISE["struck"] if values[deck.neighbour_parameter(node)] != 0]
        assert len(struck) == 1
        node = struck[0]
        # a node storing 1 is pulled down by a positive charge, one storing 0 up by a negative one
        stored = deck.Instance("x", state=state, **deck.NWISE).stored(node)
        assert values[deck.neighbour_parameter(node)] == (100.0 if stored else -100.0)
        self.asked.append(dict(values))
        self.runs += 1
        upset_rows = set(self.neighbours.get((state, node), ()))
        if not self.struck_holds:
            upset_rows.add(deck.STRUCK_ROW)
        waves = {"time": np.array([0.0, deck.STRIKE_START, stop])}
        for row in range(deck.NEIGHBOURS + 1):
            held = state if row == deck.STRUCK_ROW else deck.neighbour_state(row)
            cell = deck.Instance(deck.neighbour_name(row), state=held, **deck.NWISE)
            for name in cell.storage:
                level = cell.stored(name)
                end = 1 - level if row in upset_rows else level
                waves[f"v({cell.net(name)})"] = VDD * np.array([level, level, end])
        assert set(waves) == {"time", *names}
        return waves


THRESHOLDS = {
    ("xn1", "q"): 30.0, ("xn1", "qb"): 66.0,
    ("xn0", "q"): 66.0, ("xn0", "qb"): 31.0, ("xn0", "p"): 44.0,
    ("xs1", "q"): 10.0, ("xs1", "qb"): 68.0,
    ("xs0", "q"): 68.0, ("xs0", "qb"): 10.4,
}


def inputs(tmp_path, temperature=27.0):
    return Inputs(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, tmp_path / ".spiceinit",
                  tmp_path / "stdcells.spice", VDD, temperature)


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def run_fake(tmp_path, thresholds=THRESHOLDS, **options):
    return measure(inputs(tmp_path), functools.partial(FakeSession, thresholds=thresholds, **options))


# ORCHESTRATION
def test_figures_from_known_thresholds(tmp_path):
    lines, notes, runs = run_fake(tmp_path)
    found = figures(lines)
    assert found["nwise_q_state1_fc"] == pytest.approx(30.0, abs=0.05)
    assert found["nwise_qb_state0_fc"] == pytest.approx(31.0, abs=0.05)
    assert found["cell6t_q_state1_fc"] == pytest.approx(10.0, abs=0.05)
    assert found["nwise_p_state1_fc"] == 100
    assert found["nwise_min_fc"] == pytest.approx(30.0, abs=0.05)
    assert found["cell6t_min_fc"] == pytest.approx(10.0, abs=0.05)
    assert found["ratio"] == pytest.approx(3.0, abs=0.02)
    assert found["double_node_upsets"] == 0
    assert found["neighbour_upsets"] == 0
    assert len(found) == 15
    assert any("nwise p in state 1 survives 100 fC, reported as at least 100 fC" in note for note in notes)
    assert all(" = " not in note for note in notes)
    # The cells share their runs, so the longest lane sets their number: xn0 has three searches of twelve
    # trials. Twice its search starts at zero charge while every other cell stands at zero too, a run
    # already made. Then six pairs and six neighbour strikes.
    assert runs == 3 * 12 - 2 + 6 + 6


def test_lowest_node_in_the_other_order(tmp_path):
    swapped = dict(THRESHOLDS)
    swapped[("xn1", "q")], swapped[("xn0", "qb")] = 31.0, 30.0
    swapped[("xs1", "q")], swapped[("xs0", "qb")] = 10.4, 10.0
    lines, notes, runs = run_fake(tmp_path, swapped)
    found = figures(lines)
    assert found["nwise_min_fc"] == pytest.approx(30.0, abs=0.05)
    assert found["cell6t_min_fc"] == pytest.approx(10.0, abs=0.05)
    assert any("nwise qb in state 0, cell6t qb in state 0" in note for note in notes)


def test_double_node_strikes_take_half_the_lowest_charge(tmp_path):
    # Two halves of 15 fC sum to 30 fC, under a pair threshold of 45 fC; whole charges would reach 60 fC.
    lines, notes, runs = run_fake(tmp_path, pair=45.0)
    assert figures(lines)["double_node_upsets"] == 0
    lines, notes, runs = run_fake(tmp_path, pair=29.0)
    assert figures(lines)["double_node_upsets"] == 6


def asked_values(tmp_path):
    """The parameter values of every run that one measurement asked for."""
    made = []

    def session(log):
        made.append(FakeSession(log, THRESHOLDS))
        return made[-1]

    measure(inputs(tmp_path), session)
    return made[0].asked


def test_double_node_strikes_hit_both_nodes(tmp_path):
    asked = asked_values(tmp_path)
    strikes = [(instance, pair) for instance in deck.INSTANCES[:2] for pair in deck.PAIRS]
    pairs = [values for values in asked if "struck_state" not in values][-6:]
    for values, (instance, (first, second)) in zip(pairs, strikes, strict=True):
        struck = {name for name, charge in values.items() if charge > 0}
        assert struck == {instance.parameter(first), instance.parameter(second)}
        assert values[instance.parameter(first)] == pytest.approx(15.0, abs=0.03)


def test_neighbour_upsets_are_counted(tmp_path):
    lines, notes, runs = run_fake(tmp_path, neighbours={(1, "qb"): [3], (0, "p"): [0, 14]})
    assert figures(lines)["neighbour_upsets"] == 3
    assert any("at qb of a cell storing 1: 1 of 15 neighbours upset (xc3)" in note for note in notes)
    assert any("at p of a cell storing 0: 2 of 15 neighbours upset (xc0, xc14)" in note for note in notes)


def test_struck_cell_upset_is_no_neighbour_upset(tmp_path):
    lines, notes, runs = run_fake(tmp_path, struck_holds=False)
    assert figures(lines)["neighbour_upsets"] == 0
    assert sum("the struck cell upset" in note for note in notes) == 6


def test_neighbour_strikes_cover_every_node_in_both_states(tmp_path):
    asked = asked_values(tmp_path)
    column = [values for values in asked if "struck_state" in values]
    struck = {(values["struck_state"], node) for values in column for node in deck.NWISE["struck"]
              if values[deck.neighbour_parameter(node)] != 0}
    assert struck == {(state, node) for state in (0, 1) for node in ("q", "qb", "p")}


def hold_bench(**options):
    session = FakeSession(None, THRESHOLDS, **options)
    session.loaded = "Lazel critical charge in hold, Nwise and 6T cells"
    return session, Bench(session, VDD, 27.0)


def test_cell_that_upsets_unstruck_fails(tmp_path):
    # every cell is struck from the first run, at zero charge first
    with pytest.raises(SearchError, match="does not hold"):
        run_fake(tmp_path, stray="xs0")


def test_stray_upset_fails():
    session, bench = hold_bench(stray="xs0")
    with pytest.raises(SearchError, match="xs0 upset with no strike"):
        bench.upsets(deck.INSTANCES[0], {"charge_xn1_q": 5.0})


def test_wrong_temperature_fails(tmp_path):
    with pytest.raises(SearchError, match="temperature"):
        run_fake(tmp_path, temperature=125.0)


def test_unknown_strike_fails(tmp_path):
    bench = Bench(FakeSession(None, THRESHOLDS), VDD, 27.0)
    with pytest.raises(SearchError, match="no strike source"):
        bench.upsets(deck.INSTANCES[0], {"charge_xn1_pb": 5.0})


def test_strike_on_another_cell_fails(tmp_path):
    bench = Bench(FakeSession(None, THRESHOLDS), VDD, 27.0)
    with pytest.raises(SearchError, match="no strike source"):
        bench.upsets(deck.INSTANCES[0], {"charge_xn0_q": 5.0})


def test_cells_struck_together_are_judged_alone():
    session, bench = hold_bench()
    xn1, xn0, xs1, xs0 = deck.INSTANCES
    found = bench.upsets_together({xn1: {"charge_xn1_q": 30.5}, xs1: {"charge_xs1_q": 9.5}, xs0: {"charge_xs0_qb": 10.5}})
    assert found == {xn1: True, xs1: False, xs0: True}
    assert session.runs == 1
    assert bench.upsets(xs1, {"charge_xs1_q": 10.5}) is True
    assert session.runs == 2


# INPUTS
def environment(tmp_path, **changes):
    tmp_path.mkdir(exist_ok=True)
    kit = tmp_path / "ihp-sg13g2"
    models = kit / "libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text(".lib mos_tt\n.endl\n")
    stdcells = kit / "libs.ref/sg13g2_stdcell/spice"
    stdcells.mkdir(parents=True)
    (stdcells / "sg13g2_stdcell.spice").write_text("")
    (tmp_path / "header.spice").write_text(f"* tt\n.lib {models}/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("".join((ROOT / "spice" / name).read_text() for name in CELL_FILES))
    (tmp_path / "init").mkdir()
    (tmp_path / "init/.spiceinit").write_text("set num_threads=1\nosdi /somewhere/psp103.osdi\n")
    names = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
             "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SPICE_USERINIT_DIR": tmp_path / "init"}
    names.update(changes)
    return {name: str(value) for name, value in names.items() if value is not None}


def test_good_inputs_are_read(tmp_path):
    found = read_inputs(environment(tmp_path))
    assert found.vdd == 1.2 and found.temperature == 27.0
    assert found.stdcells.name == "sg13g2_stdcell.spice"


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SPICE_USERINIT_DIR", "SIGNOFF_TEMP"])
def test_missing_variable_fails(tmp_path, name):
    with pytest.raises(InputError, match=name):
        read_inputs(environment(tmp_path, **{name: None}))


def test_missing_header_file_fails(tmp_path):
    with pytest.raises(InputError, match="SIGNOFF_HEADER names .*not a file"):
        read_inputs(environment(tmp_path, SIGNOFF_HEADER=tmp_path / "absent.spice"))


def test_header_of_missing_kit_fails(tmp_path):
    with pytest.raises(InputError, match="nokit"):
        read_inputs(environment(tmp_path, SIGNOFF_HEADER=CASES / "header_nokit.spice"))


def test_header_of_other_kit_fails(tmp_path):
    models = tmp_path / "nokit/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text("")
    (tmp_path / "nokit.spice").write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    with pytest.raises(InputError, match="kit nokit, and this bench needs ihp-sg13g2"):
        read_inputs(environment(tmp_path, SIGNOFF_HEADER=tmp_path / "nokit.spice"))


def test_header_without_models_or_vdd_fails(tmp_path):
    setting = environment(tmp_path)
    header = Path(setting["SIGNOFF_HEADER"])
    text = header.read_text()
    header.write_text(text.replace(".param vdd=1.2\n", ""))
    with pytest.raises(InputError, match="sets vdd 0 times"):
        read_inputs(setting)
    header.write_text(text.replace(".param vdd=1.2", ".param vdd=1.08"))
    with pytest.raises(InputError, match="differs from SIGNOFF_VDD"):
        read_inputs(setting)
    header.write_text(".temp 27\n.param vdd=1.2\n")
    with pytest.raises(InputError, match="no cornerMOSlv.lib"):
        read_inputs(setting)


def test_netlist_without_a_cell_fails(tmp_path):
    with pytest.raises(InputError, match="no subcircuit cell_6t"):
        read_inputs(environment(tmp_path / "first", SIGNOFF_NETLIST=CASES / "netlist_no_6t.spice"))
    (tmp_path / "no_assist.spice").write_text((ROOT / "spice/nwise_cell.sp").read_text() + (ROOT / "spice/cell_6t.sp").read_text())
    with pytest.raises(InputError, match="no subcircuit backup_assist"):
        read_inputs(environment(tmp_path, SIGNOFF_NETLIST=tmp_path / "no_assist.spice"))


def test_spiceinit_without_models_fails(tmp_path):
    setting = environment(tmp_path)
    (tmp_path / "init/.spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(InputError, match="PSP 103"):
        read_inputs(setting)


def test_command_fails_clearly_without_header(tmp_path):
    setting = environment(tmp_path, SIGNOFF_HEADER=None)
    done = subprocess.run([sys.executable, "-m", "lazel.qcrit"], cwd=ROOT, capture_output=True, text=True,
                          env={**setting, "PATH": os.environ.get("PATH", "")})
    assert done.returncode == 1
    assert "SIGNOFF_HEADER is not set" in done.stderr
    assert " = " not in done.stdout


def test_main_returns_failure(tmp_path, capsys):
    assert main(environment(tmp_path, SIGNOFF_NETLIST=CASES / "netlist_no_6t.spice")) == 1
    assert "qcrit failed" in capsys.readouterr().err


def test_unknown_argument_fails(tmp_path, capsys):
    assert main(environment(tmp_path), ["--tiles"]) == 1
    assert "unknown arguments --tiles" in capsys.readouterr().err
