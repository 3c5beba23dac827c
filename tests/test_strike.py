import math

import numpy as np
import pytest

from lazel import strike

CHARGE = 20e-15  # C


def test_integral_equals_charge():
    time = np.linspace(0, 10e-9, 200001)
    total = np.trapezoid(strike.current(time, CHARGE), time)
    assert abs(total - CHARGE) / CHARGE < 0.01


def test_peak_time_and_height():
    # The peak falls where both exponentials decay at equal rates.
    rise, fall = strike.RISE, strike.FALL
    peak_time = math.log(fall / rise) * rise * fall / (fall - rise)
    height = CHARGE / (fall - rise) * (math.exp(-peak_time / fall) - math.exp(-peak_time / rise))
    time = np.linspace(0, 1e-9, 100001)
    wave = strike.current(time, CHARGE)
    assert time[np.argmax(wave)] == pytest.approx(peak_time, rel=1e-3)
    assert wave.max() == pytest.approx(height, rel=1e-4)
    assert peak_time == pytest.approx(92.4e-12, rel=1e-3)
    assert height == pytest.approx(63.0e-6, rel=1e-2)


def test_zero_before_start_and_positive_after():
    time = np.array([0.0, 0.5e-9, 1e-9, 1.1e-9, 3e-9])
    wave = strike.current(time, CHARGE, start=1e-9)
    assert list(wave[:3]) == [0.0, 0.0, 0.0]
    assert np.all(wave[3:] > 0)


def test_rejects_collection_faster_than_rise():
    with pytest.raises(ValueError):
        strike.current([0.0], CHARGE, rise=200e-12, fall=50e-12)


def test_spice_expression_matches_current():
    # Evaluate the B-source text as ngspice would, with the charge parameter in fC.
    time = np.linspace(0, 4e-9, 4001)
    scope = {"exp": np.exp, "max": np.maximum, "time": time, "charge": 20.0,
             "strike_start": 1e-9, "strike_rise": strike.RISE, "strike_fall": strike.FALL}
    spice = eval(strike.expression("charge"), {"__builtins__": {}}, scope)
    assert np.allclose(spice, strike.current(time, CHARGE, start=1e-9), rtol=1e-9, atol=1e-15)


def test_source_polarity():
    down = strike.source("bdown", "xc.q", "charge", 1)
    up = strike.source("bup", "xc.qb", "charge", 0)
    assert down.startswith("bdown xc.q 0 i=")
    assert up.startswith("bup 0 xc.qb i=")
    with pytest.raises(ValueError):
        strike.source("bbad", "xc.q", "charge", 2)
