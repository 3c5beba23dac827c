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
    lines = [".subckt nwise_tile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 vsb0 vsb1 vsb2 vsb3 wl0 wl1 wl2 wl3 vdd vss"]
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
    assert found["nwise_q_state1_fc"] == 100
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
