from pathlib import Path

import numpy as np
import pytest

from lazel import deck, tile
from lazel.qcrit import Inputs, check_temperature
from lazel.search import SearchError, Threshold

ROOT = Path(__file__).parent.parent
VDD = 1.2


# NETS OF THE SCHEMATIC AND OF A FLAT EXTRACTION
def flat_tile(missing=None):
    nets = [f"xr{row}c{column}_{node}" for row in range(4) for column in range(4) for node in ("q", "qb", "p", "pb")]
    lines = [".subckt nwise_tile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vsb0_0 vsb1_0 vsb0_1 vsb1_1 vsb0_2 vsb1_2 vsb0_3 vsb1_3 "
             "wl0 wl1 wl2 wl3 vdd vss"]
    lines += [f"m{index} {net} wl0 vss vss sg13_lv_nmos w=0.4u l=0.13u" for index, net in enumerate(nets) if net != missing]
    return "\n".join(lines + [".ends"]) + "\n"


def test_schematic_nets_are_the_tiles_own():
    net = tile.storage_nets((ROOT / "spice/nwise_tile.sp").read_text())
    assert net(3, 3, "q") == "xtile.xr3c3_q"
    assert net(0, 2, "pb") == "xtile.xr0c2_pb"


def test_flat_nets_are_found():
    net = tile.storage_nets(flat_tile())
    assert net(3, 3, "qb") == "xtile.xr3c3_qb"


def test_flat_netlist_missing_a_storage_net_fails():
    with pytest.raises(tile.NetlistError, match="no storage nets xr1c2_p$"):
        tile.storage_nets(flat_tile(missing="xr1c2_p"))


def test_netlist_without_the_tile_fails():
    with pytest.raises(tile.NetlistError, match="no subcircuit nwise_tile"):
        tile.storage_nets((ROOT / "spice/cell_6t.sp").read_text())


def test_deck_strikes_the_slowest_cell_and_sets_its_state():
    net = tile.storage_nets((ROOT / "spice/nwise_tile.sp").read_text())
    text = tile.text("header", ROOT / "spice/nwise_tile.sp", "cells", net)
    assert "bq xtile.xr3c3_q 0 i=charge_tile_q*" in text
    assert "v(xtile.xr3c3_q)={vdd*tile_state}" in text
    assert "v(xtile.xr3c3_qb)={vdd*(1-tile_state)}" in text
    # a neighbour on the checkerboard
    assert "v(xtile.xr3c2_q)={vdd*1}" in text and "v(xtile.xr2c2_q)={vdd*0}" in text
    assert f'.include "{tile.ASSIST}"' in text


def test_deck_gives_each_row_its_assist_and_lines():
    net = tile.storage_nets((ROOT / "spice/nwise_tile.sp").read_text())
    text = tile.text("header", ROOT / "spice/nwise_tile.sp", "cells", net)
    assert "xassist3 vsb0_3 vsb1_3 wl3 rel rel vdd 0 backup_assist" in text
    assert "xassist0 vsb0_0 vsb1_0 wl0 rel rel vdd 0 backup_assist" in text
    assert text.count("backup_assist") == 4 + 1  # the four rows and the include
    assert "xtile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vsb0_0_tile vsb1_0_tile vsb0_1_tile vsb1_1_tile vsb0_2_tile " \
           "vsb1_2_tile vsb0_3_tile vsb1_3_tile wl0 wl1 wl2 wl3 vdd 0 nwise_tile" in text
    assert "xwl3 wl3 0 vdd 0 sg13g2_buf_2" in text and "xrel rel 0 vdd 0 sg13g2_buf_2" in text


def test_line_ladder_holds_the_line_past_the_tile():
    elements = tile.vsb_ladder("vsb1_3")
    resistors = [line.split() for line in elements if line.startswith("r")]
    capacitors = [line.split() for line in elements if line.startswith("c")]
    # the resistors chain the assist's end to the tile's port
    assert resistors[0][1] == "vsb1_3" and resistors[-1][2] == "vsb1_3_tile"
    assert all(first[2] == second[1] for first, second in zip(resistors, resistors[1:]))
    assert sum(float(words[3]) for words in resistors) == pytest.approx(tile.VSB_RESISTANCE, rel=0.01)
    assert sum(float(words[3]) for words in capacitors) == pytest.approx(tile.VSB_LOAD, rel=0.01)
    # half a section at each end
    ends = {words[1]: float(words[3]) for words in capacitors}
    assert ends["vsb1_3"] == pytest.approx(tile.VSB_LOAD / tile.SEGMENTS / 2, rel=0.01)
    assert ends["vsb1_3_tile"] == pytest.approx(ends["vsb1_3"], rel=0.01)


def test_tile_ports_follow_the_schematic():
    ports = (ROOT / "spice/nwise_tile.sp").read_text().split(".subckt nwise_tile")[1].splitlines()[0].split()
    assert [port for port in ports if port.startswith("vsb")] == tile.vsb_lines()


# FAKE SIMULATOR
class FakeTile:
    """Upsets the tile's struck cell when the charge at one node reaches its threshold."""

    def __init__(self, log, thresholds, stray=None, temperature=27.0):
        self.thresholds = thresholds  # (state, node) -> fC
        self.stray = stray
        self.output = f"Doing analysis at TEMP = {temperature:f}"
        self.runs = 0
        self.asked = []

    def load(self, path):
        assert Path(path).read_text().startswith("Lazel critical charge of the tile's slowest cell")

    def run(self, values, analysis, names, stop):
        self.runs += 1
        self.asked.append(dict(values))
        state = values["tile_state"]
        struck = [(node, charge) for node, charge in ((node, values[tile.parameter(node)]) for node in ("q", "qb", "p")) if charge]
        upset = False
        for node, charge in struck:
            # a node storing 1 takes a positive charge, a node storing 0 a negative one
            assert (charge > 0) == bool(tile.stored(state, node))
            upset = abs(charge) >= self.thresholds.get((state, node), float("inf"))
        waves = {"time": np.array([0.0, deck.STRIKE_START, stop])}
        for row in range(4):
            for column in range(4):
                held = state if (row, column) == tile.STRUCK else tile.tile_state(row, column)
                flips = upset and (row, column) == tile.STRUCK or (row, column) == self.stray and struck
                for node in ("q", "qb", "p", "pb"):
                    level = tile.stored(held, node)
                    waves[f"v(xtile.xr{row}c{column}_{node})"] = VDD * np.array([level, level, 1 - level if flips else level])
        assert set(waves) == {"time", *names}
        return waves


def tile_inputs(tmp_path):
    (tmp_path / "cells.spice").write_text((ROOT / "spice/nwise_tile.sp").read_text())
    return Inputs(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, tmp_path / ".spiceinit",
                  tmp_path / "stdcells.spice", VDD, 27.0)


REFERENCES = {(1, "q"): Threshold(9.0, False), (1, "qb"): Threshold(99.0, False),
              (0, "q"): Threshold(99.0, False), (0, "qb"): Threshold(9.2, False)}


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_tile_figures_from_known_thresholds(tmp_path):
    session = FakeTile(None, {(1, "qb"): 60.0, (0, "q"): 45.0, (0, "p"): 70.0})
    lines, notes = tile.measure(tile_inputs(tmp_path), session, check_temperature, REFERENCES)
    found = figures(lines)
    assert found["nwise_qb_state1_fc"] == pytest.approx(60.0, abs=0.05)
    assert found["nwise_q_state0_fc"] == pytest.approx(45.0, abs=0.05)
    # the other nodes hold at the lowest charge found so far and are left at that bound
    assert "nwise_q_state1_fc" not in found and "nwise_p_state0_fc" not in found
    bounds = [float(note.split(" holds at ")[1].split()[0]) for note in notes if note.startswith("nwise p in state 0 holds at ")]
    assert bounds == [pytest.approx(45.0, abs=0.05)]
    assert found["nwise_min_fc"] == pytest.approx(45.0, abs=0.05)
    assert found["cell6t_min_fc"] == 9.0
    assert found["ratio"] == pytest.approx(5.0, abs=0.01)
    assert any("tile cell xr3c3 q in state 0" in note for note in notes)
    # the zero-charge run of each state is made once and reused
    zero = [values for values in session.asked if not any(values[tile.parameter(node)] for node in ("q", "qb", "p"))]
    assert len(zero) == 2


def test_tile_lowest_node_in_the_other_order(tmp_path):
    session = FakeTile(None, {(1, "qb"): 45.0, (0, "q"): 60.0})
    lines, notes = tile.measure(tile_inputs(tmp_path), session, check_temperature, REFERENCES)
    assert figures(lines)["nwise_min_fc"] == pytest.approx(45.0, abs=0.05)
    assert any("tile cell xr3c3 qb in state 1" in note for note in notes)


def test_tile_stray_upset_fails(tmp_path):
    session = FakeTile(None, {(1, "qb"): 60.0}, stray=(2, 3))
    with pytest.raises(SearchError, match="xr2c3 upset with no strike"):
        tile.measure(tile_inputs(tmp_path), session, check_temperature, REFERENCES)


def test_tile_without_references_fails(tmp_path):
    with pytest.raises(SearchError, match="no 6T thresholds"):
        tile.measure(tile_inputs(tmp_path), FakeTile(None, {}), check_temperature, {})


def test_tile_wrong_temperature_fails(tmp_path):
    session = FakeTile(None, {}, temperature=125.0)
    with pytest.raises(SearchError, match="temperature"):
        tile.measure(tile_inputs(tmp_path), session, check_temperature, REFERENCES)


# SEARCH GUIDED BY THE MIRROR NODE
class Node:
    """upsets(charge) for a node that upsets from a given charge, counting the runs."""

    def __init__(self, charge):
        self.charge = charge
        self.asked = []

    def __call__(self, charge):
        self.asked.append(charge)
        return charge >= self.charge


def test_guess_near_the_threshold_saves_runs():
    node = Node(45.0)
    found = tile.guided(node, 45.2)
    assert found.charge == pytest.approx(45.0, abs=0.1) and not found.survived
    # zero, both sides of the guess, four halvings of 1 fC; the bench recalls the bracket's ends when the
    # bisection tries them again, so only the distinct charges are runs
    assert len(set(node.asked)) == 7


@pytest.mark.parametrize("guess", [60.0, 30.0, 0.2, 99.9])
def test_guess_on_either_side_still_finds_the_threshold(guess):
    node = Node(45.0)
    found = tile.guided(node, guess)
    assert found.charge == pytest.approx(45.0, abs=0.1) and not found.survived


def test_guided_survivor_is_a_bound():
    for guess in (99.8, 50.0):
        found = tile.guided(Node(float("inf")), guess)
        assert found.charge == 100 and found.survived


def test_guided_upset_without_charge_fails():
    with pytest.raises(SearchError, match="upsets at 0 fC"):
        tile.guided(Node(0.0), 45.0)


def test_guided_garbled_answer_fails():
    with pytest.raises(SearchError, match="not true or false"):
        tile.guided(lambda charge: "upset", 45.0)


def test_mirror_search_starts_at_the_first_threshold(tmp_path):
    session = FakeTile(None, {(1, "qb"): 60.0, (0, "q"): 60.3})
    lines, _ = tile.measure(tile_inputs(tmp_path), session, check_temperature, REFERENCES)
    assert figures(lines)["nwise_qb_state1_fc"] == pytest.approx(60.0, abs=0.1)
    # qb stores 0 in state 1, so its strikes pull it up with negative charges
    charges = [-values[tile.parameter("qb")] for values in session.asked if values["tile_state"] == 1 and values[tile.parameter("qb")]]
    assert charges[:2] == pytest.approx([59.8, 60.8], abs=0.06)
    assert len(charges) == 6


def test_a_node_below_the_lowest_so_far_is_searched_below_it(tmp_path):
    session = FakeTile(None, {(1, "qb"): 60.0, (0, "q"): 60.3, (0, "p"): 30.0})
    lines, notes = tile.measure(tile_inputs(tmp_path), session, check_temperature, REFERENCES)
    found = figures(lines)
    assert found["nwise_p_state0_fc"] == pytest.approx(30.0, abs=0.05)
    assert found["nwise_min_fc"] == pytest.approx(30.0, abs=0.05)
    assert any("tile cell xr3c3 p in state 0" in note for note in notes)
    # its first struck trial is at the lowest charge so far, not at the top of the range
    charges = [-values[tile.parameter("p")] for values in session.asked if values["tile_state"] == 0 and values[tile.parameter("p")]]
    assert charges[0] == pytest.approx(60.0, abs=0.06)
