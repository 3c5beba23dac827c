import pytest

from test_sense_benches import failed, run

# These tests run the cellwrite deck at tt, 1.2 V, 27 C with plain ngspice and the IHP SG13G2 kit.
# Each run takes about 25 s.

RELEASE_CUT = [("rs0_n rs1_n ws0 ws1 rel0 rel1 vdd 0 timing_control", "rs0_n rs1_n ws0 ws1 rel0 rel1_cut vdd 0 timing_control"),
               ("* SUPPLIES\n", "* SUPPLIES\nvcut rel1 0 0\n")]


def shifted(sigmas):
    return [(".param shift=0\n", f".param shift={sigmas}\n")]


# WRITES
def test_cellwrite_writes_both_values(tmp_path):
    values, output = run(tmp_path, "cellwrite.sp")
    assert values["hold_ok"] == 1
    assert values["write_ok"] == 2
    assert 0.1 < values["write_cell_ns"] < values["write_clk_ns"] < 3
    assert 500 < values["vsb_mv"] < 1000
    assert "shift_n6_mv" not in values


def test_cellwrite_refuses_a_cell_that_holds_0(tmp_path):
    values, output = run(tmp_path, "cellwrite.sp", {"spice/nwise_cell.sp": "cell_state_zero.sp"})
    assert values["hold_ok"] == 0
    assert values["write_ok"] == 0
    assert "write_cell_ns" not in values


def test_cellwrite_fails_without_the_cell(tmp_path):
    values, output = run(tmp_path, "cellwrite.sp", edits=[(".include ../spice/nwise_cell.sp\n", "")])
    assert failed(output)
    assert "write_ok" not in values and "vsb_mv" not in values


# RELEASE
@pytest.mark.parametrize("assist", ["backup_assist_low_second.sp", "backup_assist_low_first.sp"])
def test_cellwrite_takes_the_lower_and_slower_release(tmp_path, assist):
    values, output = run(tmp_path, "cellwrite.sp", {"spice/backup_assist.sp": assist})
    assert values["vsb_mv"] == pytest.approx(0.4 * 1200, abs=5)
    assert 0.5 < values["vsb_rise_ns"] < 0.6


def test_cellwrite_without_a_release_loses_the_write(tmp_path):
    values, output = run(tmp_path, "cellwrite.sp", edits=RELEASE_CUT)
    assert values["hold_ok"] == 1
    assert values["write_ok"] == 0
    assert "released in 0 of 2 writes" in output
    assert "vsb_mv" not in values and "vsb_rise_ns" not in values


# THRESHOLD SHIFTS
def test_cellwrite_shifts_follow_the_kit_sigma(tmp_path):
    values, output = run(tmp_path, "cellwrite.sp", edits=shifted(4))
    assert values["shift_n6_mv"] == pytest.approx(-4 * 3.9 / 0.13 ** 0.5, rel=1e-3)
    assert values["shift_n5_mv"] == pytest.approx(4 * 3.9 / 0.13 ** 0.5, rel=1e-3)
    assert values["shift_p3_mv"] == pytest.approx(4 * 2.2 / 0.052 ** 0.5, rel=1e-3)


def test_cellwrite_shifts_work_against_the_write_of_0(tmp_path):
    values, output = run(tmp_path, "cellwrite.sp", edits=shifted(30))
    assert values["hold_ok"] == 1
    assert values["write_ok"] < 2
