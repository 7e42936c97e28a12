# ------------------------------------------------------------------------------
# test_adc.py  Tests of the overload recovery count
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from flodex.adc import recovery

SETTLED = [166, 167, 166, 167, 167, 166, 167, 166, 166, 167, 167, 166]


def test_settled_codes_recover_at_once():
    assert recovery(np.array(SETTLED), 166.5, 4) == 0


def test_two_late_codes_count_two_conversions():
    back = np.array([190, 180] + SETTLED)
    assert recovery(back, 166.5, 4) == 2


def test_late_code_found_in_either_place():
    early = np.array([180] + SETTLED[1:])
    late = np.array(SETTLED[:6] + [180] + SETTLED[7:])
    assert recovery(early, 166.5, 4) == 1
    assert recovery(late, 166.5, 4) == 7


def test_too_short_a_record_fails():
    with pytest.raises(ValueError):
        recovery(np.array([166, 167, 166]), 166.5, 4)
