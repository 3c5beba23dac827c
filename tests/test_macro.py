import pytest

from lazel import macro
from lazel.qcrit import InputError

FINISHED = """Circuit: lazel checkerboard
bits_correct        =  2.56000e+02
split_mv            =  6.57527e+02
"""
STOPPED = """Circuit: lazel checkerboard
doAnalyses: TRAN:  Timestep too small; time = 6.46299e-07, timestep = 6.25e-22: trouble with node "xbclk.net1"
run simulation(s) aborted
"""
NAMES = ("bits_correct", "split_mv")
DECK = "title\n.include ../spice/lazel_sram32x8.sp\n.param pattern=0\n.options reltol=1e-3 vntol=1e-4 klu\n.tran 1n 10n\n.end\n"


# DECK PARTS
def test_flatten_inlines_includes_and_drops_defined_subcircuits(tmp_path):
    (tmp_path / "top.sp").write_text(".include parts/a.sp\n.subckt top x\nxa x keep\n.ends\n")
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "a.sp").write_text(".subckt keep x\nr1 x 0 1k\n.ends\n.subckt drop x\nr2 x 0 2k\n.ends\n")
    text = macro.flatten(tmp_path / "top.sp", {"drop"})
    assert ".subckt keep" in text and ".subckt top" in text
    assert ".subckt drop" not in text and "r2 x 0 2k" not in text and "r1 x 0 1k" in text


def test_flatten_fails_on_a_missing_include(tmp_path):
    (tmp_path / "top.sp").write_text(".include gone.sp\n")
    with pytest.raises(InputError, match="gone.sp"):
        macro.flatten(tmp_path / "top.sp", set())


def test_body_drops_title_include_and_pattern():
    lines = macro.body(DECK)
    assert lines == [".options reltol=1e-3 vntol=1e-4 klu", ".tran 1n 10n", ".end"]


@pytest.mark.parametrize("deck", [DECK.replace("lazel_sram32x8", "other"), DECK.replace(".tran", ".options klu\n.tran"),
                                  DECK.replace(".include ../spice/lazel_sram32x8.sp\n", "")])
def test_body_refuses_a_deck_that_is_not_the_macro_bench(deck):
    with pytest.raises(InputError):
        macro.body(deck)


def test_tightened_changes_the_deck_options_alone():
    text = ".option seed=1 reltol=1e-4\n.options reltol=1e-3 vntol=1e-4 klu\n"
    assert macro.tightened(text) == ".option seed=1 reltol=1e-4\n.options reltol=5e-4 vntol=1e-4 klu\n"
    with pytest.raises(InputError):
        macro.tightened(".options reltol=2e-3 klu\n")


def test_compose_takes_the_tile_from_the_netlist_and_the_pattern_from_signoff(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nwise_tile a\n.ends\n")
    text = macro.compose("checkerboard", header, netlist, tmp_path / "stdcells.spice", "1")
    assert ".param pattern=1" in text and ".param pattern=0" not in text
    assert text.lower().count(".subckt nwise_tile") == 0 and ".subckt timing_control" in text
    assert ".subckt nwise_quad" in text and "../spice/" not in text


def test_compose_refuses_a_pattern_that_differs_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param pattern=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(InputError, match="(?i)pattern"):
        macro.compose("checkerboard", header, netlist, tmp_path / "stdcells.spice", "0")
    with pytest.raises(InputError, match="(?i)pattern"):
        macro.compose("checkerboard", header, netlist, tmp_path / "stdcells.spice", None)


# OUTPUT
def test_a_finished_run_gives_its_figures():
    outcome = macro.read_outcome(FINISHED, NAMES)
    assert outcome.stopped is None and outcome.figures == {"bits_correct": 256.0, "split_mv": 657.527}


def test_a_stopped_run_gives_its_stop_time():
    outcome = macro.read_outcome(STOPPED, NAMES)
    assert outcome.figures == {} and outcome.stopped == pytest.approx(646.299e-9)


@pytest.mark.parametrize("text", [
    FINISHED.replace("split_mv            =  6.57527e+02\n", ""),  # missing
    FINISHED + "split_mv = 7.0e+02\n",  # twice
    FINISHED.replace("6.57527e+02", "abc"),  # garbled
    FINISHED.replace("6.57527e+02", "nan"),  # not finite
    FINISHED + "Error: measure r33b0: FIND failed\n",  # failed measure
    FINISHED + "Error: unknown subckt: nwise_tile\n",  # any other error
    STOPPED + "Error on line 12\n",  # a stop beside another error
    "",  # no output
])
def test_anything_else_voids_the_run(text):
    with pytest.raises(macro.RunError):
        macro.read_outcome(text, NAMES)


# RETRY
def recorder(*outputs):
    decks = []

    def simulate(text, attempt):
        decks.append((attempt, text))
        return outputs[attempt - 1]
    return simulate, decks


def test_a_finished_first_run_is_not_repeated():
    simulate, decks = recorder(FINISHED)
    figures, notes = macro.run(DECK, NAMES, simulate)
    assert figures["bits_correct"] == 256 and notes == [] and len(decks) == 1


def test_a_stop_is_run_again_tighter_and_said():
    simulate, decks = recorder(STOPPED, FINISHED.replace("6.57527e+02", "6.40000e+02"))
    figures, notes = macro.run(DECK, NAMES, simulate)
    assert figures == {"bits_correct": 256.0, "split_mv": 640.0}
    assert "reltol=5e-4" in decks[1][1] and "reltol=1e-3" not in decks[1][1] and "reltol=1e-3" in decks[0][1]
    assert len(notes) == 1 and "646.299 ns" in notes[0] and " = " not in notes[0]


def test_two_stops_void_the_run():
    simulate, _ = recorder(STOPPED, STOPPED)
    with pytest.raises(macro.RunError, match="both runs"):
        macro.run(DECK, NAMES, simulate)


def test_a_first_run_with_another_error_is_not_repeated():
    simulate, decks = recorder(FINISHED + "Error: measure r3b0: FIND failed\n", FINISHED)
    with pytest.raises(macro.RunError):
        macro.run(DECK, NAMES, simulate)
    assert len(decks) == 1


# COMMAND LINE
def test_main_refuses_an_unknown_deck_and_missing_inputs(tmp_path, capsys):
    assert macro.main(["access"], {}) == 1
    assert macro.main(["checkerboard"], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_main_prints_the_figures_and_the_note(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_PATTERN": "0"}
    simulate, _ = recorder(STOPPED, FINISHED)
    assert macro.main(["checkerboard"], environment, simulate) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:2] == ["bits_correct = 256", "split_mv = 657.527"] and out[2].startswith("note: ")
