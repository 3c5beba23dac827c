import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import geometry  # noqa: E402

CASES = Path(__file__).parent / "cases"
LEAVES = ["column_mux", "write_driver", "sense_amp"]


def netlist():
    return (CASES / "slice_extracted.spice").read_text()


def test_values_with_and_without_suffix():
    assert geometry.spice_value("1.5e-15") == pytest.approx(1.5e-15)
    assert geometry.spice_value("1.5f") == pytest.approx(1.5e-15)
    assert geometry.spice_value("2.5fF") == pytest.approx(2.5e-15)
    assert geometry.spice_value("3meg") == pytest.approx(3e6)
    with pytest.raises(ValueError, match="not a SPICE number"):
        geometry.spice_value("f1.5")


def test_a_net_adds_up_over_the_abutted_leaves():
    caps = geometry.net_capacitance(netlist(), ["dl", "dlb"], LEAVES)
    # dl: 2 + 0.5 (to dlb) in the mux, 1 in the driver, 0.25 (to outa) in the amplifier
    assert caps["dl"] == pytest.approx(3.75)
    assert caps["dlb"] == pytest.approx(3.0)


def test_latch_nodes_count_their_coupling_on_both_sides():
    caps = geometry.net_capacitance(netlist(), ["outa", "outb"], ["sense_amp"])
    assert caps["outa"] == pytest.approx(6.25)
    assert caps["outb"] == pytest.approx(8.0)


def test_mismatch_is_the_same_in_either_order():
    assert geometry.mismatch_pct(6.25, 8.0) == pytest.approx(100 * 1.75 / 7.125)
    assert geometry.mismatch_pct(8.0, 6.25) == pytest.approx(100 * 1.75 / 7.125)
    assert geometry.mismatch_pct(4.0, 2.0) == pytest.approx(200 / 3)
    with pytest.raises(ValueError, match="positive"):
        geometry.mismatch_pct(0.0, 2.0)


def test_missing_leaf_fails():
    text = netlist().replace(".subckt write_driver", ".subckt other_driver")
    with pytest.raises(ValueError, match="no subcircuit write_driver"):
        geometry.net_capacitance(text, ["dl"], LEAVES)


def test_missing_net_fails():
    with pytest.raises(ValueError, match="no capacitor on tail"):
        geometry.net_capacitance(netlist(), ["tail"], ["sense_amp"])


def test_garbled_capacitor_fails():
    text = netlist().replace("Cw4 x vss 3e-15", "Cw4 x vss three")
    with pytest.raises(ValueError, match="not a SPICE number"):
        geometry.net_capacitance(text, ["x"], ["sense_amp"])
    with pytest.raises(ValueError, match="without two nodes"):
        geometry.net_capacitance(netlist().replace("Cw4 x vss 3e-15", "Cw4 x"), ["x"], ["sense_amp"])
