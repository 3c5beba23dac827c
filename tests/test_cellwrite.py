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
    assert 0.2 < values["release_margin_ns"] < values["release_window_ns"] < values["write_cell_ns"]
    assert values["unwritten_flips"] == 0
    assert 1100 < values["vsb_mv"] <= 1200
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
    # The line is probed at its far end, which real cells' backup currents would lift through the line's
    # resistance, so the cells are stand-ins that draw nothing from it.
    values, output = run(tmp_path, "cellwrite.sp", {"spice/backup_assist.sp": assist, "spice/nwise_cell.sp": "cell_state_zero.sp"})
    assert values["vsb_mv"] == pytest.approx(0.4 * 1200, abs=5)
    assert 0.5 < values["vsb_rise_ns"] < 0.6


def test_cellwrite_without_a_release_loses_the_write(tmp_path):
    values, output = run(tmp_path, "cellwrite.sp", edits=RELEASE_CUT)
    assert values["hold_ok"] == 1
    assert values["write_ok"] == 0
    assert "the line released in 0 of 2 writes" in output
    assert "found in 0 of 2 writes, no release margin" in output
    assert "the wordline and the release's end found in 0 of 2 writes, no release window" in output
    assert "vsb_mv" not in values and "vsb_rise_ns" not in values and "release_margin_ns" not in values
    assert "release_window_ns" not in values


def release_ending(after_ns):
    """rel1 from a kit buffer in place of timing_control's, ending after_ns past each write's clock edge."""
    first, second = 15 + after_ns, 25 + after_ns
    source = (f"vrel rel_s 0 pwl(0 0 14n 0 14.1n {{vdd}} {first}n {{vdd}} {first + 0.1}n 0 24n 0 24.1n {{vdd}} "
              f"{second}n {{vdd}} {second + 0.1}n 0)\nxbrel rel1 rel_s vdrv 0 sg13g2_buf_2\n")
    return [RELEASE_CUT[0], ("* SUPPLIES\n", "* SUPPLIES\n" + source)]


def test_cellwrite_release_margin_follows_the_release_end(tmp_path):
    (tmp_path / "early").mkdir()
    (tmp_path / "late").mkdir()
    early, _ = run(tmp_path / "early", "cellwrite.sp", edits=release_ending(2.0))
    late, _ = run(tmp_path / "late", "cellwrite.sp", edits=release_ending(2.5))
    assert early["write_ok"] == late["write_ok"] == 2
    assert late["release_margin_ns"] - early["release_margin_ns"] == pytest.approx(0.5, abs=0.03)
    assert late["release_window_ns"] - early["release_window_ns"] == pytest.approx(0.5, abs=0.03)


# UNWRITTEN CELLS
def preset_flipped(name, value):
    """The .ic line of an unwritten cell, set to hold value where the bench expects the other."""
    high, low = ("{vdd}", "0") if value else ("0", "{vdd}")
    other_high, other_low = low, high
    return (f".ic v({name}.q)={other_high} v({name}.p)={other_high} v({name}.qb)={other_low} v({name}.pb)={other_low}\n",
            f".ic v({name}.q)={high} v({name}.p)={high} v({name}.qb)={low} v({name}.pb)={low}\n")


def test_cellwrite_counts_an_unwritten_cell_that_changed(tmp_path):
    values, output = run(tmp_path, "cellwrite.sp", edits=[preset_flipped("xr14", 0)])
    assert values["write_ok"] == 2
    assert values["unwritten_flips"] == 1
    assert "xr14 was not written and changed" in output


def test_cellwrite_counts_every_unwritten_cell_that_changed(tmp_path):
    values, output = run(tmp_path, "cellwrite.sp", edits=[preset_flipped("xr13", 1), preset_flipped("xr15c2", 1)])
    assert values["unwritten_flips"] == 2
    assert "xr13 was not written and changed" in output and "xr15c2 was not written and changed" in output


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
