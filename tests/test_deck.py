import re

import numpy as np
import pytest

from lazel import deck
from lazel.search import SearchError, check_held


def test_stored_values_follow_the_state():
    one, zero = deck.INSTANCES[0], deck.INSTANCES[1]
    assert [one.stored(node) for node in ("q", "qb", "p", "pb")] == [1, 0, 1, 0]
    assert [zero.stored(node) for node in ("q", "qb", "p", "pb")] == [0, 1, 0, 1]
    with pytest.raises(ValueError):
        deck.INSTANCES[2].stored("p")


def test_every_search_has_a_figure():
    names = [instance.figure(node) for instance in deck.INSTANCES for node in instance.struck]
    assert len(names) == len(set(names)) == 10
    assert "nwise_p_state0_fc" in names and "cell6t_qb_state1_fc" in names


def test_deck_sets_states_and_strike_directions():
    text = deck.text("header.spice", "cells.spice", "stdcells.spice")
    assert text.splitlines()[0] == "Lazel critical charge in hold, Nwise and 6T cells"
    assert ".ic v(xn1.q)={vdd} v(xn1.qb)=0 v(xn1.p)={vdd} v(xn1.pb)=0" in text
    assert ".ic v(xs0.q)=0 v(xs0.qb)={vdd}" in text
    # a 1 is pulled down into ground, a 0 pulled up out of it
    assert re.search(r"(?m)^bstrike_xn1_q xn1\.q 0 i=charge_xn1_q\*", text)
    assert re.search(r"(?m)^bstrike_xn1_qb 0 xn1\.qb i=charge_xn1_qb\*", text)
    assert re.search(r"(?m)^bstrike_xn0_p 0 xn0\.p i=charge_xn0_p\*", text)
    assert re.search(r"(?m)^bstrike_xs0_qb xs0\.qb 0 i=", text)
    assert not re.search(r"(?m)^\.temp", text)
    assert not re.search(r"(?i)\bm=", text)


def test_every_mosfet_has_junction_areas():
    text = deck.text("header.spice", "cells.spice", "stdcells.spice")
    for line in text.splitlines():
        if re.search(r"sg13_lv_[np]mos", line):
            assert all(f" {key}=" in line for key in ("as", "ad", "ps", "pd")), line


def test_run_ends_five_nanoseconds_after_the_strike():
    assert deck.STOP - deck.STRIKE_START == pytest.approx(5e-9)
    assert deck.ANALYSIS == f"tran {deck.STEP:g} {deck.STOP:g}"


def test_the_hold_check_before_a_strike_is_not_reached_by_the_strike():
    # time points a full step apart on either side of the start; the node falls from the first point after it
    after = deck.STRIKE_START + 0.2 * deck.STEP
    before = after - deck.STEP
    time = np.array([0.0, before - deck.STEP, before, after, deck.STOP])
    waves = {"time": time, "v(x.q)": np.array([1.2, 1.2, 1.2, 0.3, 0.0])}
    check_held(waves, {"x.q": 1}, 1.2, deck.HELD_BEFORE)
    with pytest.raises(SearchError):
        check_held(waves, {"x.q": 1}, 1.2, deck.STRIKE_START)
