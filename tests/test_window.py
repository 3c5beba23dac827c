from pathlib import Path

import numpy as np
import pytest

from lazel import window
from lazel.qcrit import InputError, kit_cells
from lazel.window import (EDGE, RANGES, RESOLUTION, Trial, Verdict, WindowError, crossings, figures, judge_address,
                          judge_data, pin_window, points, rise_delay, search, threshold)

CASES = Path(__file__).parent / "cases"
VDD = 1.2
TIME = np.linspace(0, 3.3e-9, 3301)  # 1 ps steps


def ramp(start, width, low=0.0, high=VDD):
    """A linear edge from low to high that starts at start and lasts width."""
    return low + (high - low) * np.clip((TIME - start) / width, 0, 1)


def quiet():
    return np.zeros_like(TIME)


def good_waves(clock=1.55e-9, wordline=0.5e-9, data=1.0):
    """An access to word 31 that goes right: wl15 and ws1 rise, wl14 and ws0 stay low, bit 7 holds 1."""
    return {
        "time": TIME,
        "v(clk)": ramp(clock - 50e-12, 100e-12),
        "v(wl15)": ramp(clock + wordline - 50e-12, 100e-12),
        "v(wl14)": quiet(),
        "v(ws1)": np.full_like(TIME, VDD),
        "v(ws0)": quiet(),
        "v(wen)": ramp(clock + 0.4e-9, 100e-12),
        "v(d7)": np.full_like(TIME, data * VDD),
        "v(d7b)": np.full_like(TIME, (1 - data) * VDD),
        "v(addr1)": ramp(0.9e-9, 100e-12),
        "v(din7)": ramp(1.3e-9, 100e-12),
    }


# WAVEFORMS
def test_crossing_of_a_known_ramp():
    volts = ramp(1.0e-9, 200e-12)
    assert crossings(TIME, volts, VDD / 2, True) == pytest.approx([1.1e-9], abs=1e-13)
    assert crossings(TIME, volts, VDD / 2, False) == []
    assert crossings(TIME, VDD - volts, VDD / 2, False) == pytest.approx([1.1e-9], abs=1e-13)


def test_rise_delay_is_from_the_clock():
    waves = good_waves(wordline=0.5e-9)
    delay, reason = rise_delay(waves, "wl15", VDD, 1.55e-9)
    assert delay == pytest.approx(0.5e-9, abs=2e-12)
    doubled, _ = rise_delay(good_waves(wordline=1.0e-9), "wl15", VDD, 1.55e-9)
    assert doubled == pytest.approx(2 * delay, abs=4e-12)


def test_wordline_that_falls_back_is_not_selected():
    waves = good_waves()
    waves["v(wl15)"] = ramp(2.0e-9, 100e-12) - ramp(2.5e-9, 100e-12)
    delay, reason = rise_delay(waves, "wl15", VDD, 1.55e-9)
    assert delay is None and "not selected" in reason
    waves["v(wl15)"] = ramp(2.0e-9, 100e-12) - 0.3 * np.exp(-((TIME - 2.6e-9) / 50e-12) ** 2)
    delay, reason = rise_delay(waves, "wl15", VDD, 1.55e-9)
    assert delay is None and "falls back" in reason


# CRITERIA
def test_right_access_passes():
    waves = good_waves()
    assert judge_address(waves, VDD, 1.55e-9, 0.5e-9) == (True, "")
    assert judge_data(waves, VDD) == (True, "")


def test_glitch_on_the_wrong_row_fails():
    waves = good_waves()
    waves["v(wl14)"] = 0.15 * VDD * np.exp(-((TIME - 1.9e-9) / 50e-12) ** 2)
    passed, reason = judge_address(waves, VDD, 1.55e-9, 0.5e-9)
    assert not passed and "wl14" in reason
    waves["v(wl14)"] = 0.05 * VDD * np.exp(-((TIME - 1.9e-9) / 50e-12) ** 2)
    assert judge_address(waves, VDD, 1.55e-9, 0.5e-9)[0]


def test_late_wordline_fails_beyond_the_push_out():
    reference = 0.5e-9
    assert judge_address(good_waves(wordline=0.54e-9), VDD, 1.55e-9, reference)[0]
    passed, reason = judge_address(good_waves(wordline=0.56e-9), VDD, 1.55e-9, reference)
    assert not passed and "wl15 rises" in reason


def test_wrong_column_select_during_the_write_fails():
    waves = good_waves()
    waves["v(ws0)"] = VDD - ramp(2.2e-9, 100e-12)  # still on when wen rises at 1.95 ns
    passed, reason = judge_address(waves, VDD, 1.55e-9, 0.5e-9)
    assert not passed and "ws0" in reason
    waves["v(ws0)"] = VDD - ramp(1.7e-9, 100e-12)  # off before wen rises
    assert judge_address(waves, VDD, 1.55e-9, 0.5e-9)[0]


def test_latched_bit_that_moves_while_the_drivers_are_on_fails():
    waves = good_waves()
    waves["v(d7)"] = VDD - 0.3 * ramp(2.5e-9, 100e-12)
    passed, reason = judge_data(waves, VDD)
    assert not passed and "d7 falls" in reason
    waves = good_waves()
    waves["v(d7)"] = ramp(1.5e-9, 100e-12)  # settles before wen
    assert judge_data(waves, VDD)[0]


def test_no_write_enable_fails():
    waves = good_waves()
    waves["v(wen)"] = quiet()
    with pytest.raises(WindowError, match="wen never rises"):
        judge_data(waves, VDD)


def test_pin_window_signs():
    waves = good_waves()  # clk at 1.55 ns, addr1 rises at 0.95 ns, din7 at 1.35 ns
    assert pin_window(waves, "address", 0, VDD, 1.55e-9) == pytest.approx(0.6, abs=1e-3)
    assert pin_window(waves, "data", 0, VDD, 1.55e-9) == pytest.approx(0.2, abs=1e-3)
    falling = good_waves()
    falling["v(addr1)"] = VDD - ramp(1.65e-9, 100e-12)
    assert pin_window(falling, "address", 1, VDD, 1.55e-9) == pytest.approx(0.15, abs=1e-3)
    falling["v(addr1)"] = VDD - ramp(1.35e-9, 100e-12)
    assert pin_window(falling, "address", 1, VDD, 1.55e-9) == pytest.approx(-0.15, abs=1e-3)


def test_pin_that_never_moves_fails():
    waves = good_waves()
    waves["v(din7)"] = quiet()
    with pytest.raises(WindowError, match="din7 never rises"):
        pin_window(waves, "data", 0, VDD, 1.55e-9)


# TRIALS
def test_trial_moves_before_or_after_the_edge():
    assert Trial(0, 0.2).move == pytest.approx(EDGE + 0.2e-9)
    assert Trial(1, 0.2).move == pytest.approx(EDGE - 0.2e-9)
    assert points(Trial(0, -0.5), VDD) == f"0 0 {EDGE - 0.5e-9 - 0.05e-9:.6g} 0 {EDGE - 0.5e-9 + 0.05e-9:.6g} 1.2"
    assert points(Trial(1, -0.5), VDD) == f"0 1.2 {EDGE + 0.5e-9 - 0.05e-9:.6g} 1.2 {EDGE + 0.5e-9 + 0.05e-9:.6g} 0"


# SEARCH
class Latches:
    """A window with known setup and hold on each lane; the pin window equals the trial's own."""

    def __init__(self, setups, holds):
        self.limits = {0: setups, 1: holds}
        self.reference = 0.5e-9
        self.runs = []

    def run(self, trials):
        self.runs.append(dict(trials))
        return trials

    def judge(self, waves, trials):
        verdicts = {}
        for lane, trial in trials.items():
            window_ns = -trial.intrusion
            verdicts[lane] = Verdict(window_ns >= self.limits[trial.mode][lane], "inside the window", window_ns)
        return verdicts


@pytest.mark.parametrize("address, data", [(0.25, -0.05), (-0.05, 0.25), (0.4, 0.1)])
def test_search_finds_both_lanes_and_the_worst(address, data):
    bench = Latches({"address": address, "data": data}, {"address": 0.02, "data": 0.3})
    lines, notes = figures(search(bench))
    values = dict(line.split(" = ") for line in lines)
    assert float(values["address_setup_ns"]) == pytest.approx(address, abs=RESOLUTION)
    assert float(values["data_setup_ns"]) == pytest.approx(data, abs=RESOLUTION)
    assert float(values["setup_ns"]) == pytest.approx(max(address, data), abs=RESOLUTION)
    assert float(values["hold_ns"]) == pytest.approx(0.3, abs=RESOLUTION)
    assert float(values["setup_ns"]) >= max(address, data)  # the passing side
    assert notes == []
    assert len(bench.runs) <= 2 * 10


def test_search_needs_a_reference():
    bench = Latches({"address": 0.2, "data": 0.2}, {"address": 0.2, "data": 0.2})
    bench.reference = None
    with pytest.raises(WindowError, match="reference"):
        search(bench)


def test_failure_clear_of_the_edge_fails():
    bench = Latches({"address": 0.2, "data": 0.7}, {"address": 0.2, "data": 0.2})
    with pytest.raises(WindowError, match="data setup trial fails with the input 0.5 ns clear"):
        search(bench)


def test_window_wider_than_the_range_is_noted():
    bench = Latches({"address": 0.2, "data": -2.0}, {"address": 0.2, "data": 0.2})
    lines, notes = figures(search(bench))
    assert any(note.startswith("data setup: every trial passed") for note in notes)


def test_trials_out_of_order_fail():
    trials = [(-0.5, Verdict(True, "", 0.5)), (0.2, Verdict(False, "x", -0.2)), (0.3, Verdict(True, "", -0.3))]
    with pytest.raises(WindowError, match="short of one that passed"):
        threshold(trials)
    with pytest.raises(WindowError, match="no trial passed"):
        threshold([(0.2, Verdict(False, "x", -0.2))])


def test_missing_search_fails():
    history = {("address", 0): [(-0.5, Verdict(True, "", 0.5)), (1.0, Verdict(False, "x", -1.0))]}
    with pytest.raises(WindowError, match="no hold search"):
        figures(history)


def test_ranges_start_clear_of_the_edge():
    for low, high in RANGES.values():
        assert low < 0 < high


# DECK
def test_kit_cells_come_from_the_kit_netlist():
    text = kit_cells(CASES / "window_stdcells.spice", {"sg13g2_buf_2"})
    assert text.startswith(".subckt sg13g2_buf_2 X A VDD VSS") and text.rstrip().endswith(".ends")
    assert "sg13g2_buf_4" not in text
    with pytest.raises(InputError, match="defines no sg13g2_buf_8"):
        kit_cells(CASES / "window_stdcells.spice", {"sg13g2_buf_2", "sg13g2_buf_8"})


def test_deck_moves_the_inputs_it_is_judged_on():
    text = window.DECK.read_text()
    for source in window.SOURCES.values():
        assert f"\n{source} " in text
    for pin in window.PINS.values():
        assert f" {pin} " in text
    assert "xld7 din7 hold holdb d7 d7b" in text


def test_bad_arguments_and_environment_fail(capsys):
    assert window.main({}, ["--fast"]) == 1
    assert "unknown arguments" in capsys.readouterr().err
    assert window.main({}) == 1
    assert "window failed" in capsys.readouterr().err
