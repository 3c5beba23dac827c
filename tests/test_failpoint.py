import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from lazel import failpoint
from lazel.failpoint import FailpointError, Grid
from lazel.model import ModelError
from lazel.qcrit import InputError

CASES = Path(__file__).parent / "cases"
DECK = Path(__file__).parent.parent / "benches" / "failpoint.sp"


def python_arithmetic(expression):
    return f"{eval(expression):.6g}"


# HEADERS
def header_text():
    return (CASES / "failpoint_header.spice").read_text().replace("CASES", str(CASES))


def test_mismatch_header_switches_sections_with_a_twin_and_sets_the_seed():
    text = failpoint.mismatch_header(header_text(), 17)
    assert re.search(r"failpoint_mos\.lib mos_tt_mismatch$", text, re.M)
    assert re.search(r"failpoint_dio\.lib dio_tt$", text, re.M)
    assert ".option seed=17 reltol=1e-4 method=gear" in text
    assert "seed=1 " not in text


def test_mismatch_header_adds_a_seed_where_there_is_none():
    text = failpoint.mismatch_header(header_text().replace("seed=1 ", ""), 3)
    assert text.count("seed=") == 1 and ".option seed=3" in text


def test_mismatch_header_refuses_a_header_without_a_mos_section_or_twin():
    text = "\n".join(line for line in header_text().splitlines() if "mos" not in line)
    with pytest.raises(InputError):
        failpoint.mismatch_header(text, 1)
    with pytest.raises(InputError):
        failpoint.mismatch_header(header_text().replace("mos_tt", "mos_ss"), 1)


def test_circuit_drops_the_control_block_and_refuses_a_deck_without_one():
    text = "Title\nv1 a 0 1\n.control\nrun\n.endc\n.end\n"
    assert failpoint.circuit(text) == "Title\nv1 a 0 1\n.end\n"
    with pytest.raises(InputError):
        failpoint.circuit("Title\nv1 a 0 1\n.end\n")


def test_with_lines_goes_before_end_and_needs_an_end():
    assert failpoint.with_lines("Title\nv1 a 0 1\n.end\n", ".nodeset v(a)=1") == "Title\nv1 a 0 1\n.nodeset v(a)=1\n.end\n"
    with pytest.raises(InputError):
        failpoint.with_lines("Title\nv1 a 0 1\n", ".nodeset v(a)=1")


def test_stdcell_subset_keeps_only_the_named_cells(tmp_path):
    path = failpoint.stdcell_subset(CASES / "failpoint_stdcells.spice", ["sg13g2_buf_1"], tmp_path / "cells.spice")
    text = path.read_text()
    assert ".subckt sg13g2_buf_1" in text and "sg13g2_inv_1" not in text and text.count(".ends") == 1
    with pytest.raises(InputError):
        failpoint.stdcell_subset(CASES / "failpoint_stdcells.spice", ["sg13g2_buf_4"], tmp_path / "more.spice")


# OFFSET SEARCH
def deck_bisection(offset):
    """The saoffset deck's own loop, in Python arithmetic."""
    low, high = -0.1, 0.1
    for _ in range(10):
        trial = float(python_arithmetic(f"({low} + {high}) / 2"))
        if trial > offset:
            high = trial
        else:
            low = trial
    return 1000 * (low + high) / 2


def amplifier(offset, lag=45e-12):
    trials = []

    def decide(text):
        split = float(text)
        trials.append(split)
        return split > offset, 1.0e-9 - lag * math.log(abs(split - offset) + 1e-7)
    return decide, trials


def test_grid_points_are_the_deck_midpoints():
    grid = Grid(python_arithmetic)
    assert (grid(0), grid(512), grid(256), grid(768), grid(1024)) == ("-0.1", "0", "-0.05", "0.05", "0.1")
    assert grid(447) == "-0.0126954"
    with pytest.raises(ValueError):
        grid(1025)


@pytest.mark.parametrize("offset", [1.9e-3, -12.6e-3, 36.62e-3, -0.29e-3, -93.1e-3])
def test_offset_search_gives_the_deck_bisection(offset):
    decide, trials = amplifier(offset)
    found, _ = failpoint.offset_search(decide, Grid(python_arithmetic))
    assert found == pytest.approx(deck_bisection(offset), abs=1e-9)
    assert len(trials) == 10


@pytest.mark.parametrize("offset", [1.9e-3, -12.6e-3, 36.62e-3, -0.29e-3])
def test_offset_search_with_the_latch_fit_gives_the_same_offset_in_fewer_trials(offset):
    nominal, nominal_trials = failpoint.offset_search(amplifier(-1.07e-3)[0], Grid(python_arithmetic))
    latch = failpoint.latch_fit(nominal_trials, nominal)
    assert latch[1] == pytest.approx(45e-12, rel=0.05)
    decide, trials = amplifier(offset)
    found, _ = failpoint.offset_search(decide, Grid(python_arithmetic), latch)
    assert found == pytest.approx(deck_bisection(offset), abs=1e-9)
    assert len(trials) <= 6


@pytest.mark.parametrize("offset", [0.15, -0.15])
def test_offset_search_refuses_an_offset_outside_the_range(offset):
    with pytest.raises(FailpointError):
        failpoint.offset_search(amplifier(offset)[0], Grid(python_arithmetic))


def test_estimate_places_the_offset_between_timed_trials():
    lag = 45e-12
    equal = [(0.0, False, 1.2e-9), (0.002, True, 1.2e-9)]
    assert failpoint.estimate(equal, (0.0, lag)) == pytest.approx(0.001)
    nearer_high = [(0.0, False, 1.2e-9), (0.002, True, 1.2e-9 + lag * math.log(3))]
    assert failpoint.estimate(nearer_high, (0.0, lag)) == pytest.approx(0.0015)
    one_side = [(0.0, True, 1.0e-9 - lag * math.log(0.004))]
    assert failpoint.estimate(one_side, (1.0e-9, lag)) == pytest.approx(-0.004)
    assert failpoint.estimate([(0.0, True, None)], (1.0e-9, lag)) is None


def test_sense_margin_is_the_absolute_mean_and_four_sample_sigmas():
    margin, mean, sigma = failpoint.sense_margin([1.0, -1.0, 3.0, -3.0])
    assert (mean, sigma) == (pytest.approx(0.0), pytest.approx(math.sqrt(20 / 3)))
    assert margin == pytest.approx(4 * math.sqrt(20 / 3))
    assert failpoint.sense_margin([-2.0, -4.0])[0] == pytest.approx(3 + 4 * math.sqrt(2))
    assert failpoint.sense_margin([2.0, 4.0])[0] == pytest.approx(3 + 4 * math.sqrt(2))


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")]])
def test_sense_margin_refuses_too_few_or_unfinished_offsets(values):
    with pytest.raises(FailpointError):
        failpoint.sense_margin(values)


# READ
def waves(dout, sense_at=1.5e-9):
    time = np.linspace(0, 3e-9, 301)
    ramp = lambda at: np.clip((time - at) / 0.1e-9 + 0.5, 0, 1) * 1.2
    return {"time": time, "clk": ramp(1.0e-9), "sense": ramp(sense_at), "wl15": ramp(1.3e-9),
            "dl7": np.full_like(time, 1.2), "dlb7": 1.2 - np.clip(time - 1.3e-9, 0, None) * 1e8,
            "so7": np.zeros_like(time), "sob7": np.zeros_like(time), "dout7": np.full_like(time, dout)}


def test_read_figures_times_from_clk_and_takes_the_split_at_sense_enable():
    found = failpoint.read_figures(waves(1.2), 1.2, 0.05)
    assert found["t_se"] == pytest.approx(0.5e-9, abs=1e-13)
    assert found["t_wl"] == pytest.approx(0.3e-9, abs=1e-13)
    assert found["split"] == pytest.approx(0.02, abs=1e-6)
    assert found["seen"] == pytest.approx(-0.03, abs=1e-6)
    assert found["passed"]


@pytest.mark.parametrize("dout", [0.0, 0.7])
def test_read_figures_fails_a_wrong_or_unfinished_bit(dout):
    assert not failpoint.read_figures(waves(dout), 1.2, 0.05)["passed"]


def test_read_figures_refuses_a_sense_enable_that_never_rises():
    with pytest.raises(FailpointError):
        failpoint.read_figures(waves(1.2, sense_at=5e-9), 1.2, 0.05)


class StandInRead:
    """Sense enable 0.4 ns behind its source edge, the wordline at 0.5 ns, reads right from threshold on."""

    def __init__(self, threshold, late_passes=True, late_threshold=False):
        self.threshold = threshold
        self.late_passes = late_passes
        self.late_threshold = late_threshold
        self.known = {}

    def __call__(self, sense):
        sense = round(sense, 15)
        if sense not in self.known:
            t_se = sense - 0.4e-9
            passed = t_se > self.threshold if t_se < 1.0e-9 or self.late_threshold else self.late_passes
            self.known[sense] = {"t_se": t_se, "t_wl": 0.5e-9, "split": 0.0, "seen": 0.0, "passed": passed}
        return self.known[sense]


@pytest.mark.parametrize("threshold", [0.4612e-9, 0.5377e-9])
def test_fail_point_brackets_the_threshold_within_the_resolution(threshold):
    failing, passing = failpoint.fail_point(StandInRead(threshold), 0.02)
    assert not failing["passed"] and passing["passed"]
    assert failing["t_se"] <= threshold < passing["t_se"]
    assert passing["t_se"] - failing["t_se"] <= failpoint.SENSE_RESOLUTION * 1.0001


def test_fail_point_refuses_a_read_that_fails_late():
    with pytest.raises(FailpointError):
        failpoint.fail_point(StandInRead(0.48e-9, late_passes=False), 0.02)


@pytest.mark.parametrize("threshold", [0.2e-9, 1.1e-9])
def test_fail_point_widens_the_bracket_where_the_model_is_far_off(threshold):
    failing, passing = failpoint.fail_point(StandInRead(threshold, late_threshold=True), 0.02)
    assert failing["t_se"] <= threshold < passing["t_se"]
    assert passing["t_se"] - failing["t_se"] <= failpoint.SENSE_RESOLUTION * 1.0001


def test_fail_point_refuses_a_read_that_passes_with_the_clock_edge():
    with pytest.raises(FailpointError):
        failpoint.fail_point(StandInRead(-0.5e-9), 0.02)


def test_deck_applies_the_offset_against_the_read_of_1():
    text = DECK.read_text()
    assert re.search(r"(?m)^vshift dl7 dl7_in dc \{offset\}$", text)
    assert re.search(r"(?m)^xsa7 dl7_in dlb7 sense so7 sob7 vdd 0 sense_amp$", text)
    assert re.search(r"(?m)^\.ic v\(xc\.q\)=\{vdd\} v\(xc\.p\)=\{vdd\} v\(xc\.qb\)=0 v\(xc\.pb\)=0$", text)
    assert re.search(r"(?m)^\.ic v\(dout7\)=0 ", text)
    amplifiers = re.findall(r"(?m)^xsa\d \S+ \S+ (\S+) .*sense_amp$", text)
    assert amplifiers == ["sense"] * 8
    assert re.search(r"(?m)^xbsense sense sense_s vdrv 0 sg13g2_buf_\d+$", text)


# MODEL
def rule_model(wordline_ns, split_ns):
    def simulate(folder, params):
        t_se = float(re.search(r"\.T_CLK_SE_NS\(([^)]+)\)", Path(params).read_text())[1])
        return f"model_read_fail = {int(t_se < wordline_ns + split_ns)}\nmodel_timing_violations = 0\n"
    return simulate


def test_model_fail_point_is_found_by_bisection(tmp_path):
    found = failpoint.model_fail_point(tmp_path, {"T_CLK_WL_NS": 0.5}, "tt", rule_model(0.5, 0.0153))
    assert found == pytest.approx(0.5153, abs=failpoint.MODEL_RESOLUTION_NS)


def test_model_fail_point_of_the_model_itself(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the model")
    parameters = {"T_CLK_WL_NS": 0.5, "C_BL_FF": 30.0, "I_READ_UA": 100.0, "DV_SENSE_MV": 50.0}
    found = failpoint.model_fail_point(tmp_path, parameters, "tt")
    assert found == pytest.approx(0.5 + 30 * 50 / 100 / 1000, abs=2 * failpoint.MODEL_RESOLUTION_NS)


def test_model_fails_reads_the_harness_and_refuses_a_garbled_one():
    assert failpoint.model_fails((CASES / "failpoint_model_passes.log").read_text()) is False
    with pytest.raises(ModelError):
        failpoint.model_fails((CASES / "failpoint_model_garbled.log").read_text())
    with pytest.raises(ModelError):
        failpoint.model_fails("model_read_fail = 0\nmodel_timing_violations = 2\n")


def test_error_pct_is_relative_to_the_transistors_in_both_orders():
    assert failpoint.error_pct(0.55, 0.5) == pytest.approx(10.0)
    assert failpoint.error_pct(0.45, 0.5) == pytest.approx(10.0)
    assert failpoint.error_pct(0.5, 0.55) == pytest.approx(100 * 0.05 / 0.55)
    with pytest.raises(FailpointError):
        failpoint.error_pct(0.5, 0.0)


def test_main_fails_without_signoff_inputs(capsys):
    assert failpoint.main(environment={}) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_unknown_arguments_fail(capsys):
    assert failpoint.main({}, ["--fast"]) == 1
    assert "the only option is --offset" in capsys.readouterr().err
    assert failpoint.main({}, ["--offset"]) == 1
    assert "failpoint failed" in capsys.readouterr().err
