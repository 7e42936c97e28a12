# ------------------------------------------------------------------------------
# test_cost.py  CPU time per conversion from the cost deck's log
# ------------------------------------------------------------------------------

import pytest

from flodex.cost import per_conversion


def log(*groups):
    lines = ["Circuit: cost"]
    for tolerance, totals in groups:
        lines.append(f"cost run at reltol {tolerance}")
        for total in totals:
            lines += ["Doing analysis at TEMP = 27.000000", f"Total analysis time (seconds) = {total}"]
    return "\n".join(lines) + "\n"


def test_two_tolerances():
    # 10 s to 650 ns, 30 s to 1050 ns: 20 s for the long run less 10 s, two conversions
    costs = per_conversion(log(("1e-4", [10.0, 40.0]), ("3e-4", [48.0, 68.0])))
    assert costs["1e-4"] == pytest.approx(10.0)
    assert costs["3e-4"] == pytest.approx(6.0)


def test_order_of_tolerances_kept():
    costs = per_conversion(log(("3e-4", [8.0, 28.0]), ("1e-4", [38.0, 68.0])))
    assert list(costs) == ["3e-4", "1e-4"]
    assert costs["3e-4"] == pytest.approx(6.0)
    assert costs["1e-4"] == pytest.approx(10.0)


def test_missing_run_fails():
    with pytest.raises(ValueError, match="1 analysis times"):
        per_conversion(log(("1e-4", [10.0])))


def test_times_not_cumulative_fail():
    with pytest.raises(ValueError, match="not cumulative"):
        per_conversion(log(("1e-4", [40.0, 10.0])))


def test_no_tolerance_fails():
    with pytest.raises(ValueError, match="before any tolerance"):
        per_conversion("Total analysis time (seconds) = 3.0\n")


def test_garbled_time_fails():
    with pytest.raises(ValueError):
        per_conversion("cost run at reltol 1e-4\nTotal analysis time (seconds) = 1.2.3\n")
