import dataclasses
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
HOLD_TITLE = "Lazel critical charge in hold, Nwise and 6T cells"
WRITE_TITLE = "Lazel critical charge during a write, the unwritten Nwise cells"
LINE_TITLE = "Lazel neighbours of a struck Nwise cell on one row line"
ASSIST_LEVELS = dict(deck.ASSIST_STRIKES)


class FakeSession:
    """Upsets a cell when one node's charge reaches its threshold, or when two struck nodes together reach pair.

    levels replaces a net's good waveform with a constant level in V, to break a write or the row line.
    """

    def __init__(self, log, thresholds, pair=float("inf"), temperature=27.0, stray=None, neighbours=None, struck_holds=True,
                 levels=None):
        self.thresholds = thresholds
        self.pair = pair
        self.stray = stray
        self.neighbours = neighbours or {}  # (state, node) -> columns of the cells that it upsets
        self.struck_holds = struck_holds
        self.levels = levels or {}
        self.output = f"Doing analysis at TEMP = {temperature:f} and TNOM = 27.000000"
        self.runs = 0
        self.asked = []
        self.loaded = None
        self.instances = deck.INSTANCES

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass

    def initialise(self, path):
        pass

    def load(self, path):
        text = Path(path).read_text()
        self.loaded = text.splitlines()[0]
        assert self.loaded in (HOLD_TITLE, WRITE_TITLE, LINE_TITLE)
        words = {line.split()[0] for line in text.splitlines() if line.strip()}
        self.instances = [instance for instance in deck.INSTANCES + deck.WRITE_INSTANCES if instance.name in words]

    def upset(self, instance, values):
        charges = {node: values[instance.parameter(node)] for node in instance.struck}
        single = any(charge >= self.thresholds.get((instance.name, node), float("inf")) for node, charge in charges.items())
        struck = [charge for charge in charges.values() if charge > 0]
        return single or len(struck) > 1 and sum(struck) >= self.pair or instance.name == self.stray

    def wave(self, net, good):
        return VDD * np.array(good) if net not in self.levels else np.full(len(good), self.levels[net])

    def run(self, values, analysis, names, stop):
        if self.loaded == LINE_TITLE:
            return self.run_line(values, names, stop)
        write = self.loaded == WRITE_TITLE
        assert analysis == (deck.WRITE.analysis if write else deck.ANALYSIS)
        assert set(values) == {instance.parameter(node) for instance in self.instances for node in instance.struck}
        self.asked.append(dict(values))
        self.runs += 1
        if write:
            # before the write, at the strike, inside the window and at the judgement
            time = [0.0, deck.WRITE_QUIET, deck.WRITE.before, deck.WRITE_STRIKE_START, 2e-9, stop]
        else:
            time = [0.0, deck.HELD_BEFORE, deck.STRIKE_START, stop]
        waves = {"time": np.array(time)}
        for instance in self.instances:
            upset = self.upset(instance, values)
            for node in instance.storage:
                stored = instance.stored(node)
                levels = [stored] * (len(time) - 1) + [1 - stored if upset else stored]
                waves[f"v({instance.net(node)})"] = self.wave(instance.net(node), levels)
            if write:
                reaches, stays = deck.write_levels(instance)
                for net, (low, high) in reaches.items():
                    waves[f"v({net})"] = self.wave(net, [0, 0, *[(low + high) / 2] * 3, 0])
                for net, (low, high) in stays.items():
                    waves[f"v({net})"] = self.wave(net, [(low + high) / 2] * len(time))
        assert set(waves) == {"time", *names}
        return waves

    def run_line(self, values, names, stop):
        nodes = (*deck.NWISE["struck"], *ASSIST_LEVELS)
        assert set(values) == {"struck_state", *(deck.neighbour_parameter(node) for node in nodes)}
        state = values["struck_state"]
        struck = [node for node in nodes if values[deck.neighbour_parameter(node)] != 0]
        assert len(struck) == 1
        node = struck[0]
        # a node storing 1 is pulled down by a positive charge, one storing 0 up by a negative one
        stored = ASSIST_LEVELS[node] if node in ASSIST_LEVELS else deck.Instance("x", state=state, **deck.NWISE).stored(node)
        assert values[deck.neighbour_parameter(node)] == (100.0 if stored else -100.0)
        self.asked.append(dict(values))
        self.runs += 1
        upset_columns = set(self.neighbours.get((state, node), ()))
        if not self.struck_holds and node not in ASSIST_LEVELS:
            upset_columns.add(deck.STRUCK_COLUMN)
        time = [0.0, deck.HELD_BEFORE, deck.STRIKE_START + 0.2e-9, stop]
        waves = {"time": np.array(time)}
        for column in deck.LINE_COLUMNS:
            held = state if column == deck.STRUCK_COLUMN else deck.neighbour_state(column)
            cell = deck.Instance(deck.neighbour_name(column), state=held, **deck.NWISE)
            for name in cell.storage:
                level = cell.stored(name)
                end = 1 - level if column in upset_columns else level
                waves[f"v({cell.net(name)})"] = self.wave(cell.net(name), [level, level, level, end])
        waves[f"v({deck.FAR_END})"] = self.wave(deck.FAR_END, [0, 0, 0.025, 0])
        waves["v(xassist.foot1)"] = self.wave("xassist.foot1", [1, 1, 0.5 if node == "foot1" else 1, 1])
        assert set(waves) == {"time", *names}
        return waves


HOLD_THRESHOLDS = {
    ("xn1", "q"): 30.0, ("xn1", "qb"): 66.0,
    ("xn0", "q"): 66.0, ("xn0", "qb"): 31.0, ("xn0", "p"): 44.0,
    ("xs1", "q"): 10.0, ("xs1", "qb"): 68.0,
    ("xs0", "q"): 68.0, ("xs0", "qb"): 10.4,
}
WRITE_THRESHOLDS = {
    ("xhalf1", "q"): 45.0, ("xhalf1", "qb"): 53.0, ("xhalf1", "pb"): 61.5,
    ("xother1", "qb"): 55.4, ("xother1", "pb"): 61.4,
    ("xother0", "q"): 55.4, ("xother0", "p"): 61.4,
}
THRESHOLDS = {**HOLD_THRESHOLDS, **WRITE_THRESHOLDS}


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
    assert len(found) == 15 + 16 + 2
    assert any("nwise p in state 1 survives 100 fC, reported as at least 100 fC" in note for note in notes)
    assert all(" = " not in note for note in notes)
    # The cells share their runs, so the longest lane sets their number: xn0 has three searches of twelve
    # trials, of which the last two skip the trial without charge. Then six pairs. The half-selected
    # cells' lanes take 12 + 11 + 1 + 11 trials, and the other row's 2 + 11 + 1 + 11. Then seven strikes
    # on the row line.
    assert runs == (3 * 12 - 2 + 6) + 35 + 25 + 7


def test_write_figures_from_known_thresholds(tmp_path):
    lines, notes, runs = run_fake(tmp_path)
    found = figures(lines)
    assert found["write_half_q_state1_fc"] == pytest.approx(45.0, abs=0.05)
    # state 0 of the half-selected cell is state 1 mirrored
    assert found["write_half_qb_state0_fc"] == pytest.approx(45.0, abs=0.05)
    assert found["write_half_q_state0_fc"] == pytest.approx(53.0, abs=0.05)
    assert found["write_half_p_state0_fc"] == pytest.approx(61.5, abs=0.05)
    assert found["write_half_pb_state0_fc"] == 100
    assert found["write_half_pb_state1_fc"] == pytest.approx(61.5, abs=0.05)
    assert found["write_column_q_state0_fc"] == pytest.approx(55.4, abs=0.05)
    assert found["write_column_p_state0_fc"] == pytest.approx(61.4, abs=0.05)
    assert found["write_half_p_state1_fc"] == 100
    assert found["write_column_pb_state0_fc"] == 100
    assert found["nwise_write_min_fc"] == pytest.approx(45.0, abs=0.05)
    assert found["ratio_write"] == pytest.approx(4.5, abs=0.02)
    assert any("lowest node during a write: the half-selected cell of the written row, q in state 1" in note for note in notes)
    assert any("write_column pb in state 0 survives 100 fC, reported as at least 100 fC" in note for note in notes)
    half, *others = deck.WRITE_INSTANCES
    mirror = dataclasses.replace(half, state=0)
    assert [line.split(" = ")[0] for line in lines if line.startswith("write_")] == \
        [half.figure(node) for node in ("q", "qb", "p", "pb")] + \
        [mirror.figure(node) for node in ("qb", "q", "pb", "p")] + \
        [instance.figure(node) for instance in others for node in ("q", "qb", "p", "pb")]


def test_lowest_node_in_the_other_order(tmp_path):
    swapped = dict(THRESHOLDS)
    swapped[("xn1", "q")], swapped[("xn0", "qb")] = 31.0, 30.0
    swapped[("xs1", "q")], swapped[("xs0", "qb")] = 10.4, 10.0
    lines, notes, runs = run_fake(tmp_path, swapped)
    found = figures(lines)
    assert found["nwise_min_fc"] == pytest.approx(30.0, abs=0.05)
    assert found["cell6t_min_fc"] == pytest.approx(10.0, abs=0.05)
    assert any("nwise qb in state 0, cell6t qb in state 0" in note for note in notes)


def test_lowest_write_node_in_the_other_order(tmp_path):
    # the other row's cell lowest now, and then the half-selected cell's lowest at the other node
    swapped = dict(THRESHOLDS)
    swapped[("xhalf1", "q")], swapped[("xhalf1", "qb")] = 46.0, 45.5
    swapped[("xother0", "q")] = 44.0
    lines, notes, runs = run_fake(tmp_path, swapped)
    found = figures(lines)
    assert found["nwise_write_min_fc"] == pytest.approx(44.0, abs=0.05)
    assert found["ratio_write"] == pytest.approx(4.4, abs=0.02)
    assert any("lowest node during a write: a cell of another row on the written column, q in state 0" in note for note in notes)
    swapped[("xother0", "q")] = 55.4
    lines, notes, runs = run_fake(tmp_path, swapped)
    assert figures(lines)["nwise_write_min_fc"] == pytest.approx(45.5, abs=0.05)
    assert any("the half-selected cell of the written row, qb in state 1" in note for note in notes)


def test_write_ratio_takes_the_lowest_6t_charge_in_hold(tmp_path):
    lower = dict(THRESHOLDS)
    lower[("xs0", "qb")] = 5.0
    found = figures(run_fake(tmp_path, lower)[0])
    assert found["cell6t_min_fc"] == pytest.approx(5.0, abs=0.05)
    assert found["ratio_write"] == pytest.approx(9.0, abs=0.1)


def test_write_strikes_every_storage_node(tmp_path):
    asked = write_values(tmp_path)
    struck = {name for values in asked for name, charge in values.items() if charge > 0}
    assert struck == {instance.parameter(node) for instance in deck.WRITE_INSTANCES for node in ("q", "qb", "p", "pb")}


def test_write_survivor_everywhere_is_a_bound(tmp_path):
    lines, notes, runs = run_fake(tmp_path, HOLD_THRESHOLDS)
    found = figures(lines)
    assert found["nwise_write_min_fc"] == 100
    assert found["ratio_write"] == pytest.approx(10.0, abs=0.01)
    assert any("write ratio is a survivor" in note for note in notes)


@pytest.mark.parametrize("net, volts, message", [
    ("vsb1_xhalf1", 0.0, "vsb1_xhalf1 never comes between"),  # the written word's line never released
    ("wl_xhalf1", 0.0, "wl_xhalf1 never comes between"),  # the written row's wordline never up
    ("vsb0_xhalf1", 0.6, "vsb0_xhalf1 leaves"),  # the half-selected cell's own line released
    ("bl_xother1", 1.2, "bl_xother1 never comes between"),  # the written column never driven
    ("vsb1_xother0", 0.6, "vsb1_xother0 leaves"),  # another row's line released
])
def test_write_that_is_not_under_way_fails(tmp_path, net, volts, message):
    with pytest.raises(SearchError, match=message):
        run_fake(tmp_path, levels={net: volts})


def test_cell_changed_before_the_write_strike_fails(tmp_path):
    session = FakeSession(None, THRESHOLDS)
    session.loaded, session.instances = WRITE_TITLE, [deck.WRITE_INSTANCES[0]]
    bench = Bench(session, VDD, 27.0, session.instances, deck.WRITE, deck.write_levels)
    original = session.run

    def early(*arguments):
        waves = original(*arguments)
        waves["v(xhalf1.q)"][2] = 0.0
        return waves

    session.run = early
    with pytest.raises(SearchError, match="xhalf1.q changed before the strike"):
        bench.upsets(deck.WRITE_INSTANCES[0], {})


def test_double_node_strikes_take_half_the_lowest_charge(tmp_path):
    # Two halves of 15 fC sum to 30 fC, under a pair threshold of 45 fC; whole charges would reach 60 fC.
    lines, notes, runs = run_fake(tmp_path, pair=45.0)
    assert figures(lines)["double_node_upsets"] == 0
    lines, notes, runs = run_fake(tmp_path, pair=29.0)
    assert figures(lines)["double_node_upsets"] == 6


def sessions(tmp_path, **options):
    """The sessions that one measurement made."""
    made = []

    def session(log):
        made.append(FakeSession(log, THRESHOLDS, **options))
        return made[-1]

    measure(inputs(tmp_path), session)
    return made


def asked_values(tmp_path):
    """The parameter values of every hold run that one measurement asked for."""
    hold = {instance.parameter(node) for instance in deck.INSTANCES for node in instance.struck}
    return [values for values in sessions(tmp_path)[0].asked if set(values) == hold]


def write_values(tmp_path):
    write = {instance.parameter(node) for instance in deck.WRITE_INSTANCES for node in instance.struck}
    return [values for values in sessions(tmp_path)[0].asked if set(values) <= write]


def test_double_node_strikes_hit_both_nodes(tmp_path):
    asked = asked_values(tmp_path)
    strikes = [(instance, pair) for instance in deck.INSTANCES[:2] for pair in deck.PAIRS]
    pairs = asked[-6:]
    for values, (instance, (first, second)) in zip(pairs, strikes, strict=True):
        struck = {name for name, charge in values.items() if charge > 0}
        assert struck == {instance.parameter(first), instance.parameter(second)}
        assert values[instance.parameter(first)] == pytest.approx(15.0, abs=0.03)


def test_neighbour_upsets_are_counted(tmp_path):
    lines, notes, runs = run_fake(tmp_path, neighbours={(1, "qb"): [3], (0, "p"): [1, 13], (1, "foot1"): [5, 15]})
    assert figures(lines)["neighbour_upsets"] == 5
    assert any("at qb of the far cell storing 1: 1 of 7 neighbours upset (xc3)" in note for note in notes)
    assert any("at p of the far cell storing 0: 2 of 7 neighbours upset (xc1, xc13)" in note for note in notes)
    assert any("at the assist's foot1, which fell to 0.60 V: 2 of 8 cells of the line upset (xc5, xc15)" in note
               for note in notes)
    assert any("far end of the line peaked at 30 mV" in note for note in notes)


def test_struck_cell_upset_is_no_neighbour_upset(tmp_path):
    lines, notes, runs = run_fake(tmp_path, struck_holds=False)
    assert figures(lines)["neighbour_upsets"] == 0
    assert sum("the struck cell upset" in note for note in notes) == 6


def test_neighbour_strikes_cover_every_node_in_both_states(tmp_path):
    line = [values for values in sessions(tmp_path)[0].asked if "struck_state" in values]
    struck = {(values["struck_state"], node) for values in line for node in (*deck.NWISE["struck"], *ASSIST_LEVELS)
              if values[deck.neighbour_parameter(node)] != 0}
    assert struck == {(state, node) for state in (0, 1) for node in ("q", "qb", "p")} | {(1, "foot1")}
    assert len(line) == 7


def test_row_line_deck_has_a_distributed_line_to_the_far_cell():
    text = deck.neighbour_text("header.spice", "cells.spice", "stdcells.spice")
    assert text.splitlines()[0] == LINE_TITLE
    assert "xassist vsb0 vsb1 wl rel rel vdd 0 backup_assist" in text
    # eight segments from the assist to column 15, one cell at the end of each
    assert [line.split()[1:3] for line in text.splitlines() if line.startswith("rl")] == \
        [["vsb1", "l1"]] + [[f"l{segment - 1}", f"l{segment}"] for segment in range(2, 9)]
    assert "xc15 bl15 blb15 wl l8 vdd 0 nwise_cell" in text
    assert "xc1 bl1 blb1 wl l1 vdd 0 nwise_cell" in text
    assert "rl1 vsb1 l1 3.2" in text and "cl8 l8 0 7.7f" in text
    assert "bfoot1 xassist.foot1 0 i=charge_foot1*" in text


def test_row_line_not_grounded_before_the_strike_fails(tmp_path):
    with pytest.raises(SearchError, match="l8 is at 0.300 V"):
        run_fake(tmp_path, levels={deck.FAR_END: 0.3})


def test_assist_not_holding_before_the_strike_fails(tmp_path):
    with pytest.raises(SearchError, match="xassist.foot1"):
        run_fake(tmp_path, levels={"xassist.foot1": 0.6})


def hold_bench(**options):
    session = FakeSession(None, THRESHOLDS, **options)
    session.loaded = HOLD_TITLE
    return session, Bench(session, VDD, 27.0)


def test_cell_that_upsets_unstruck_fails(tmp_path):
    # every cell is struck from the first run, at zero charge first
    with pytest.raises(SearchError, match="does not hold"):
        run_fake(tmp_path, stray="xs0")
    with pytest.raises(SearchError, match="does not hold"):
        run_fake(tmp_path, stray="xother1")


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
