import numpy as np
import pytest

from lazel.search import SearchError, Threshold, bisect, bisect_lanes, check_held, check_levels, flipped, lowest


class Counter:
    def __init__(self, threshold):
        self.threshold = threshold
        self.calls = []

    def __call__(self, charge):
        self.calls.append(charge)
        return charge >= self.threshold


@pytest.mark.parametrize("threshold", [37.23, 18.6, 0.17, 99.95, 50.0])
def test_finds_known_threshold(threshold):
    upsets = Counter(threshold)
    found = bisect(upsets)
    assert not found.survived
    assert abs(found.charge - threshold) <= 0.05
    assert len(upsets.calls) <= 12


def test_factor_of_two_is_caught():
    assert abs(bisect(Counter(37.2)).charge - 2 * bisect(Counter(18.6)).charge) < 0.1
    assert abs(bisect(Counter(37.2)).charge - bisect(Counter(18.6)).charge) > 18


def test_survivor_is_reported_at_the_top():
    upsets = Counter(float("inf"))
    assert bisect(upsets) == Threshold(100.0, True)
    assert upsets.calls == [0.0, 100.0]


def test_upset_without_charge_fails():
    with pytest.raises(SearchError, match="does not hold"):
        bisect(lambda charge: True)


def test_answer_that_is_not_boolean_fails():
    with pytest.raises(SearchError, match="not true or false"):
        bisect(lambda charge: None)
    with pytest.raises(SearchError, match="not true or false"):
        bisect(lambda charge: "no")


class Cells:
    """Independent cells, each with a threshold a search key; records the trials of every run."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.runs = []

    def __call__(self, trials):
        self.runs.append(dict(trials))
        return {cell: charge >= self.thresholds[key] for cell, (key, charge) in trials.items()}


LANES = {"a": ["a1", "a2"], "b": ["b1"], "c": ["c1", "c2", "c3"]}
LANE_THRESHOLDS = {"a1": 37.23, "a2": 18.6, "b1": float("inf"), "c1": 0.17, "c2": 99.95, "c3": 50.0}


def test_lanes_find_what_bisect_finds():
    cells = Cells(LANE_THRESHOLDS)
    found = bisect_lanes(LANES, cells)
    for key, threshold in LANE_THRESHOLDS.items():
        assert found[key] == bisect(Counter(threshold))
    assert found["b1"] == Threshold(100.0, True)
    assert abs(found["a1"].charge - 2 * found["a2"].charge) < 0.1


def test_lanes_share_runs():
    cells = Cells(LANE_THRESHOLDS)
    bisect_lanes(LANES, cells)
    # the longest lane sets the number of runs: three searches of twelve trials, less the two trials
    # without charge that its first search has already made
    assert len(cells.runs) == 34
    assert cells.runs[0] == {"a": ("a1", 0.0), "b": ("b1", 0.0), "c": ("c1", 0.0)}
    assert cells.runs[2] == {"a": ("a1", 50.0), "c": ("c1", 50.0)}
    assert cells.runs[12] == {"a": ("a2", 100.0), "c": ("c2", 100.0)}
    assert all(set(trials) == {"c"} for trials in cells.runs[23:])


def test_lanes_try_each_cell_without_charge_once():
    cells = Cells(LANE_THRESHOLDS)
    bisect_lanes(LANES, cells)
    empty = [cell for trials in cells.runs for cell, (key, charge) in trials.items() if charge == 0.0]
    assert sorted(empty) == ["a", "b", "c"]


def test_lanes_in_the_other_order():
    swapped = {cell: list(reversed(keys)) for cell, keys in reversed(LANES.items())}
    assert bisect_lanes(swapped, Cells(LANE_THRESHOLDS)) == bisect_lanes(LANES, Cells(LANE_THRESHOLDS))


def test_lane_upset_without_charge_fails():
    with pytest.raises(SearchError, match="does not hold"):
        bisect_lanes(LANES, Cells({**LANE_THRESHOLDS, "c1": 0.0}))


def test_lane_answer_that_is_not_boolean_fails():
    with pytest.raises(SearchError, match="not true or false"):
        bisect_lanes({"a": ["a1"]}, lambda trials: {"a": None})


def test_run_that_leaves_out_a_cell_fails():
    with pytest.raises(SearchError, match="not the struck"):
        bisect_lanes({"a": ["a1"], "b": ["b1"]}, lambda trials: {"a": False})


def test_search_named_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        bisect_lanes({"a": ["a1"], "b": ["a1"]}, Cells(LANE_THRESHOLDS))


def test_no_lanes_make_no_runs():
    cells = Cells(LANE_THRESHOLDS)
    assert bisect_lanes({"a": []}, cells) == {}
    assert cells.runs == []


def test_lowest_in_both_orders():
    high, low = Threshold(66.5, False), Threshold(11.6, False)
    assert lowest({"q": low, "qb": high}) == ("q", low)
    assert lowest({"qb": high, "q": low}) == ("q", low)


def test_lowest_counts_a_survivor_at_its_bound():
    survivor, found = Threshold(100.0, True), Threshold(44.2, False)
    assert lowest({"p": survivor, "q": found}) == ("q", found)
    assert lowest({"q": found, "p": survivor}) == ("q", found)


def test_lowest_of_nothing_fails():
    with pytest.raises(SearchError):
        lowest({})


def waves(q_end, qb_end):
    time = np.array([0.0, 1e-9, 6e-9])
    return {"time": time, "v(xc.q)": np.array([1.2, 1.2, q_end]), "v(xc.qb)": np.array([0.0, 0.0, qb_end])}


STATE_1 = {"xc.q": 1, "xc.qb": 0}


def test_flipped_names_wrong_side_only():
    assert flipped(waves(1.1, 0.1), STATE_1, 1.2, 6e-9) == []
    assert flipped(waves(0.5, 0.1), STATE_1, 1.2, 6e-9) == ["xc.q"]
    assert flipped(waves(1.1, 0.7), STATE_1, 1.2, 6e-9) == ["xc.qb"]
    assert flipped(waves(0.0, 1.2), STATE_1, 1.2, 6e-9) == ["xc.q", "xc.qb"]
    # the same levels judged against the other stored state
    assert flipped(waves(1.1, 0.1), {"xc.q": 0, "xc.qb": 1}, 1.2, 6e-9) == ["xc.q", "xc.qb"]


def test_held_state_is_checked():
    check_held(waves(1.2, 0.0), STATE_1, 1.2, 0.0)
    check_held(waves(1.2, 0.0), STATE_1, 1.2, 1e-9)
    with pytest.raises(SearchError, match="xc.q"):
        check_held(waves(1.2, 0.0), {"xc.q": 0, "xc.qb": 1}, 1.2, 0.0)
    bad = waves(1.2, 0.0)
    bad["v(xc.qb)"][1] = 0.4
    with pytest.raises(SearchError, match="xc.qb"):
        check_held(bad, STATE_1, 1.2, 1e-9)


def write_waves():
    time = np.array([0.0, 1e-9, 1.5e-9, 2e-9, 6e-9])
    return {"time": time, "v(wl)": np.array([0.0, 0.0, 1.2, 1.2, 0.0]), "v(vsb)": np.array([0.0, 0.01, 0.03, 0.02, 0.0])}


def test_levels_reached_and_kept_in_the_window():
    waves = write_waves()
    check_levels(waves, {"wl": (0.9, 1.1)}, {"vsb": (-0.1, 0.1)}, 1.2, 0.5e-9, 3e-9)
    with pytest.raises(SearchError, match="wl never comes between"):
        check_levels(waves, {"wl": (0.9, 1.1)}, {}, 1.2, 0.5e-9, 1.2e-9)
    with pytest.raises(SearchError, match="vsb leaves"):
        check_levels(waves, {}, {"vsb": (-0.1, 0.02)}, 1.2, 0.5e-9, 3e-9)
    # the same bounds judged outside the window pass
    check_levels(waves, {}, {"vsb": (-0.1, 0.02)}, 1.2, 2e-9, 6e-9)
    with pytest.raises(SearchError, match="no time point"):
        check_levels(waves, {}, {"vsb": (-0.1, 0.1)}, 1.2, 3e-9, 4e-9)
