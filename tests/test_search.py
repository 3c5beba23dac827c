import numpy as np
import pytest

from lazel.search import SearchError, Threshold, bisect, check_held, flipped, lowest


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
