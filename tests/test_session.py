from pathlib import Path

import numpy as np
import pytest

from lazel.session import NgspiceError, collect, problems

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 6e-9, 7)


def fetcher(vectors):
    return lambda name: vectors.get(name)


def test_collect_returns_checked_vectors():
    waves = collect(fetcher({"time": TIME, "v(xc.q)": np.ones(7)}), ["v(xc.q)"], 6e-9)
    assert set(waves) == {"time", "v(xc.q)"}
    assert waves["v(xc.q)"][3] == 1.0


@pytest.mark.parametrize("vectors, message", [
    ({"time": TIME}, "no vector v"),
    ({"v(xc.q)": np.ones(7)}, "no vector time"),
    ({"time": TIME, "v(xc.q)": np.full(7, np.nan)}, "not finite"),
    ({"time": TIME, "v(xc.q)": np.ones(5)}, "unequal length"),
    ({"time": TIME[:4], "v(xc.q)": np.ones(4)}, "stopped at"),
    ({"time": TIME[::-1], "v(xc.q)": np.ones(7)}, "monotonically"),
    ({"time": TIME[:1], "v(xc.q)": np.ones(1)}, "holds 1 points"),
])
def test_collect_rejects_missing_or_garbled_output(vectors, message):
    with pytest.raises(NgspiceError, match=message):
        collect(fetcher(vectors), ["v(xc.q)"], 6e-9)


def test_clean_output_has_no_problems():
    assert problems((CASES / "ngspice_clean.log").read_text()) == []


def test_aborted_transient_is_a_problem():
    found = problems((CASES / "ngspice_timestep.log").read_text())
    assert any("Timestep too small" in line for line in found)
    assert any("aborted" in line for line in found)


def test_missing_model_is_a_problem():
    found = problems((CASES / "ngspice_unknown_model.log").read_text())
    assert any("can't find model" in line for line in found)
    assert any("valid modelname" in line for line in found)


def test_missing_parameter_is_a_problem():
    assert problems("Error: parameter 'charge_xn9_q' not found,\ncommand 'alterparam' skipped")
