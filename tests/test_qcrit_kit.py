import os
import subprocess
import sys
from pathlib import Path

import pytest

from lazel import deck
from lazel.qcrit import Bench, line_strike, peak, read_inputs
from lazel.search import SearchError, bisect
from lazel.session import LIBRARY, NgspiceError, Session

# These tests need ngspice's shared library and the IHP SG13G2 kit, and fail without them.

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CELL_FILES = ("nwise_cell.sp", "cell_6t.sp", "backup_assist.sp")


def kit():
    root = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
    assert (root / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file(), f"no IHP SG13G2 kit under PDK_ROOT ({root})"
    assert Path(LIBRARY).is_file(), f"no ngspice shared library at {LIBRARY}"
    return root


def typical(tmp_path, cells=None):
    root = kit()
    (tmp_path / "header.spice").write_text(
        f".lib {root}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
        ".option seed=1 reltol=1e-4 method=gear\n.temp 27\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(cells or "".join((ROOT / "spice" / name).read_text() for name in CELL_FILES))
    (tmp_path / "init").mkdir()
    osdi = sorted((root / "libs.tech/ngspice/osdi").glob("*.osdi"))
    (tmp_path / "init/.spiceinit").write_text("\n".join(["set num_threads=1", *(f"osdi {path}" for path in osdi)]) + "\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SPICE_USERINIT_DIR": str(tmp_path / "init")}


def test_session_reports_a_broken_deck(tmp_path):
    kit()
    (tmp_path / "broken.sp").write_text("broken\nv1 a 0 1\nr1 a b 1k\nx1 b 0 nosuch\n.end\n")
    with Session(tmp_path / "ngspice.log") as session, pytest.raises(NgspiceError, match="nosuch"):
        session.load(tmp_path / "broken.sp")


def test_session_reports_a_missing_vector_and_parameter(tmp_path):
    kit()
    (tmp_path / "divider.sp").write_text("divider\n.param top=1\nv1 a 0 {top}\nr1 a b 1k\nr2 b 0 1k\n.end\n")
    with Session(tmp_path / "ngspice.log") as session:
        session.load(tmp_path / "divider.sp")
        waves = session.run({"top": 2.0}, "tran 1n 10n", ["v(b)"], 10e-9)
        assert waves["v(b)"][-1] == pytest.approx(1.0, rel=1e-6)
        with pytest.raises(NgspiceError, match="no vector v.c."):
            session.run({"top": 2.0}, "tran 1n 10n", ["v(c)"], 10e-9)
        with pytest.raises(NgspiceError, match="not found"):
            session.run({"bottom": 2.0}, "tran 1n 10n", ["v(b)"], 10e-9)


def test_command_fails_on_a_garbled_cell(tmp_path):
    cells = (ROOT / "spice/nwise_cell.sp").read_text() + (CASES / "netlist_garbled_6t.spice").read_text() + \
        (ROOT / "spice/backup_assist.sp").read_text()
    setting = typical(tmp_path, cells)
    done = subprocess.run([sys.executable, "-m", "lazel.qcrit"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, **setting})
    assert done.returncode == 1
    assert "qcrit failed" in done.stderr
    assert " = " not in done.stdout


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    """One session for every test that simulates the kit's devices, because a second session that loads
    the OSDI models in the same process finds them unknown."""
    folder = tmp_path_factory.mktemp("session")
    inputs = read_inputs(typical(folder))
    with Session(folder / "ngspice.log") as session:
        session.initialise(inputs.spiceinit)
        yield session


def test_lowest_nodes_at_typical(tmp_path, session):
    # Q storing 1, struck low, at tt: about 9.2 fC for the 6T cell, while the Nwise cell survives the full range.
    inputs = read_inputs(typical(tmp_path))
    (tmp_path / "qcrit.sp").write_text(deck.text(inputs.header, inputs.netlist, inputs.stdcells))
    session.load(tmp_path / "qcrit.sp")
    bench = Bench(session, inputs.vdd, inputs.temperature)
    found = {}
    for instance in (deck.INSTANCES[0], deck.INSTANCES[2]):
        found[instance.label] = bisect(lambda charge: bench.upsets(instance, {instance.parameter("q"): charge}))
    assert 8 < found["cell6t"].charge < 13
    assert not found["cell6t"].survived
    assert found["nwise"].survived


def write_bench(tmp_path, session, inputs, label):
    instances = tuple(instance for instance in deck.WRITE_INSTANCES if instance.label == label)
    (tmp_path / "write.sp").write_text(deck.write_text(inputs.header, inputs.netlist, inputs.stdcells, instances))
    session.load(tmp_path / "write.sp")
    return Bench(session, inputs.vdd, inputs.temperature, instances, deck.WRITE, deck.write_levels)


def test_half_selected_cell_at_typical(tmp_path, session):
    # QB of the half-selected cell storing 1, struck up while the row's other line is released: about 98 fC at tt
    bench = write_bench(tmp_path, session, read_inputs(typical(tmp_path)), "write_half")
    cell = deck.WRITE_INSTANCES[0]
    assert not bench.upsets(cell, {})
    assert not bench.upsets(cell, {cell.parameter("qb"): 90.0})
    assert bench.upsets(cell, {cell.parameter("qb"): 100.0})


def test_write_without_a_release_fails(tmp_path, session):
    cells = "".join((ROOT / "spice" / name).read_text() for name in CELL_FILES[:2]) + \
        (CASES / "backup_assist_never_released.sp").read_text()
    bench = write_bench(tmp_path, session, read_inputs(typical(tmp_path, cells)), "write_half")
    with pytest.raises(SearchError, match="vsb1_xhalf1 never comes between"):
        bench.upsets(deck.WRITE_INSTANCES[0], {})


def test_row_line_at_typical(tmp_path, session):
    # P storing 0 struck up at the far end: no cell changes, and the line's far end rises by about 40 mV
    inputs = read_inputs(typical(tmp_path))
    (tmp_path / "neighbours.sp").write_text(deck.neighbour_text(inputs.header, inputs.netlist, inputs.stdcells))
    session.load(tmp_path / "neighbours.sp")
    wrong, waves = line_strike(session, inputs, 0, "p")
    assert wrong == []
    assert 0.025 < peak(waves, deck.FAR_END) < 0.065
    wrong, waves = line_strike(session, inputs, 1, "qb")
    assert wrong == [deck.neighbour_name(deck.STRUCK_COLUMN)]
