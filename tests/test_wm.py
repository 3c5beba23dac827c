import pytest

from test_sense_benches import failed, run

# These tests run the write margin deck at tt, 1.2 V, 27 C with plain ngspice and the IHP SG13G2 kit.
# The stand-in cell is written by BL below bl_trip or BLB below blb_trip while its wordline is high, and
# ten bisection steps over 1.2 V find a level within one step below the trip.

STEP = 1200 / 1024


def below(trip_mv, value):
    """True when value is the bisection's level for a trip at trip_mv, allowing for the printed digits."""
    return trip_mv - STEP - 1e-3 <= value <= trip_mv


def trips(bl, blb):
    return [(".param side=1\n", f".param side=1 bl_trip={bl} blb_trip={blb}\n")]


def standin(tmp_path, bl, blb):
    return run(tmp_path, "wm.sp", {"spice/nwise_cell.sp": "cell_write_threshold.sp"}, trips(bl, blb))


# SEARCH
def test_wm_finds_the_known_trip_levels(tmp_path):
    values, output = standin(tmp_path, 0.3, 0.2)
    assert below(300, values["wm_bl_mv"])
    assert below(200, values["wm_blb_mv"])
    assert values["wm_mv"] == values["wm_blb_mv"]
    assert "not overwritten" not in output


@pytest.mark.parametrize("bl, blb", [(0.25, 0.45), (0.45, 0.25)])
def test_wm_takes_the_lower_side_in_either_order(tmp_path, bl, blb):
    values, output = standin(tmp_path, bl, blb)
    assert below(250, values["wm_mv"])
    assert values["wm_mv"] == min(values["wm_bl_mv"], values["wm_blb_mv"])
    assert below(450, max(values["wm_bl_mv"], values["wm_blb_mv"]))
    assert (values["wm_bl_mv"] < values["wm_blb_mv"]) == (bl < blb)


# ENDS OF THE RANGE
def test_wm_gives_zero_for_a_cell_that_is_never_written(tmp_path):
    values, output = standin(tmp_path, -1, -1)
    assert values["wm_mv"] == values["wm_bl_mv"] == values["wm_blb_mv"] == 0
    assert output.count("is not overwritten with its bitline at 0 V") == 2


def test_wm_fails_on_a_cell_written_with_both_lines_high(tmp_path):
    values, output = standin(tmp_path, 2, 0.2)
    assert "flips with both bitlines at vdd, search range broken" in output
    assert "wm_mv" not in values and "wm_bl_mv" not in values


# BROKEN INPUTS
def test_wm_fails_on_a_cell_that_does_not_hold(tmp_path):
    values, output = run(tmp_path, "wm.sp", {"spice/nwise_cell.sp": "cell_state_zero.sp"})
    assert "the cell does not hold 1 before the write" in output
    assert "wm_mv" not in values


def test_wm_fails_without_the_cell(tmp_path):
    values, output = run(tmp_path, "wm.sp", edits=[(".include ../spice/nwise_cell.sp\n", "")])
    assert failed(output)
    assert "wm_mv" not in values
