# ------------------------------------------------------------------------------
# test_loop.py  Tests of the closed-loop error fit
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from flodex.loop import loop_error, readings

RNG = np.random.default_rng(7)
VT = RNG.uniform(-0.05, 0.05, 40)


def filtered(vt, g1, g2, offset=0.0):
    return np.concatenate([[0.0], g1 * vt[1:] + g2 * vt[:-1] + offset])


def test_ideal_filter_has_no_error():
    fit = loop_error(VT, filtered(VT, 2.0, -1.0, 1e-3))
    assert fit["g1"] == pytest.approx(2.0, abs=1e-9)
    assert fit["g2"] == pytest.approx(-1.0, abs=1e-9)
    assert fit["offset_v"] == pytest.approx(1e-3, abs=1e-9)
    assert fit["error_rms_v"] == pytest.approx(0.0, abs=1e-9)


def test_swapped_taps_are_told_apart():
    fit = loop_error(VT, filtered(VT, -1.0, 2.0))
    assert fit["g1"] == pytest.approx(-1.0, abs=1e-9)
    assert fit["g2"] == pytest.approx(2.0, abs=1e-9)


def test_error_rms_of_a_known_disturbance():
    disturbance = np.where(np.arange(VT.size) % 2, 1e-3, -1e-3)
    fit = loop_error(VT, filtered(VT, 2.0, -1.0) + disturbance)
    assert fit["error_rms_v"] == pytest.approx(1e-3, rel=0.05)


def test_short_or_garbled_records_fail():
    with pytest.raises(ValueError):
        loop_error(VT[:5], VT[:5])
    with pytest.raises(ValueError):
        loop_error(VT, VT[:-1])
    garbled = VT.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        loop_error(garbled, VT)


def test_readings_pair_each_read_with_the_next_sampling_instant():
    time = np.arange(0, 400e-9, 0.1e-9)
    rs = np.where((time % 200e-9 >= 130e-9) & (time % 200e-9 < 140e-9), 1.2, 0.0)
    fb = np.where((time % 200e-9 >= 195e-9) | (time % 200e-9 < 35e-9), 1.2, 0.0)
    # the top plates hold 10 mV before each read and 30 mV while driven
    topp = np.where(fb > 0, 0.03, 0.01)
    table = {"time": time, "topp": topp, "topn": np.zeros_like(time), "rs": rs, "fb": fb}
    vt, vf = readings(table, 1.2)
    assert vt.size == 1
    assert vt[0] == pytest.approx(0.01)
    assert vf[0] == pytest.approx(0.03)
