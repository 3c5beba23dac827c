import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import geometry  # noqa: E402

CASES = Path(__file__).parent / "cases"


def load(name):
    case = json.loads((CASES / name).read_text())
    return case["pieces"], {node: [tuple(point) for point in points] for node, points in case["marks"].items()}


def test_gap_of_rectangles():
    assert geometry.gap((0, 0, 1, 1), (4, 5, 6, 6)) == pytest.approx(5.0)
    assert geometry.gap((0, 0, 1, 1), (3, 0, 4, 1)) == pytest.approx(2.0)
    assert geometry.gap((0, 0, 1, 1), (1, 1, 2, 2)) == 0.0


def test_spacing_takes_the_nearest_pieces_of_each_node():
    pieces, marks = load("layout_pieces.json")
    # Q's first piece reaches x = 1.0 and P's small piece starts at x = 3.0
    assert geometry.spacing(pieces, marks, "q", "p") == pytest.approx(2.0)
    assert geometry.spacing(pieces, marks, "p", "q") == pytest.approx(2.0)
    # QB's piece is nearest to Q's upper piece at (0.8, 2.6)
    assert geometry.spacing(pieces, marks, "q", "qb") == pytest.approx(math.hypot(8.2, 6.4))


def test_spacing_changes_with_the_nearer_piece():
    pieces, marks = load("layout_pieces.json")
    marks["p"] = [(5.0, 5.5)]
    assert geometry.spacing(pieces, marks, "q", "p") == pytest.approx(math.hypot(3.2, 2.4))


def test_garbled_rectangle_fails():
    pieces, marks = load("layout_pieces_garbled.json")
    with pytest.raises(ValueError, match="not a rectangle"):
        geometry.spacing(pieces, marks, "q", "p")


def test_mark_outside_every_piece_fails():
    pieces, marks = load("layout_pieces.json")
    marks["p"] = [(2.0, 2.0)]
    with pytest.raises(ValueError, match="lies in 0"):
        geometry.spacing(pieces, marks, "q", "p")


def test_piece_claimed_by_two_nodes_fails():
    pieces, marks = load("layout_pieces.json")
    marks["p"].append((0.2, 1.5))
    with pytest.raises(ValueError, match="both"):
        geometry.spacing(pieces, marks, "q", "p")


def test_node_without_marks_fails():
    pieces, marks = load("layout_pieces.json")
    marks["qb"] = []
    with pytest.raises(ValueError, match="no mark"):
        geometry.spacing(pieces, marks, "q", "qb")
    del marks["qb"]
    with pytest.raises(ValueError, match="no diffusion"):
        geometry.spacing(pieces, marks, "q", "qb")


def test_missing_nets_reads_nodes_only():
    netlist = "* xr3c3_q in a comment\n.subckt tile a b\nX1 xr3c3_Q vss vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    assert geometry.missing_nets(netlist, ["xr3c3_q", "xr3c3_qb", "vss"]) == ["xr3c3_qb"]
    assert geometry.missing_nets("", ["xr3c3_q"]) == ["xr3c3_q"]


def test_storage_spacings_of_every_pair():
    pieces, marks = load("layout_pieces_cell.json")
    found = geometry.storage_spacings(pieces, marks)
    assert found["q_p"] == pytest.approx(2.0)
    assert found["q_qb"] == pytest.approx(4.0)
    assert found["p_pb"] == pytest.approx(7.0)
    assert found["q_pb"] == pytest.approx(math.hypot(7.0, 2.0))
    assert found["qb_p"] == pytest.approx(math.hypot(4.0, 2.0))


def test_storage_spacings_follow_the_marks():
    # Q's and QB's diffusions exchanged, so Q-PB is now the shorter of the two crossed pairs
    pieces, marks = load("layout_pieces_cell.json")
    marks["q"], marks["qb"] = marks["qb"], marks["q"]
    found = geometry.storage_spacings(pieces, marks)
    assert found["q_pb"] == pytest.approx(math.hypot(2.0, 2.0))
    assert found["qb_p"] == pytest.approx(2.0)
    assert found["q_p"] == pytest.approx(math.hypot(4.0, 2.0))


def test_storage_spacings_without_a_node_fail():
    pieces, marks = load("layout_pieces_cell.json")
    del marks["pb"]
    with pytest.raises(ValueError, match="no diffusion for pb"):
        geometry.storage_spacings(pieces, marks)
