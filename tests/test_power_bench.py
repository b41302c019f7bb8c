# Power bench window tests

import pytest

from benches import power
from peafly.measure import MeasureError


def test_period_across_the_window_start():
    print("a long first period, then 0.5 ns periods")
    edges = [0.67e-9, 1.645e-9, 2.146e-9, 2.646e-9]
    assert power.period_across(edges, 1.7e-9) == pytest.approx(0.501e-9)
    assert power.period_across(edges, 1.2e-9) == pytest.approx(0.975e-9)
    assert power.period_across(edges, 1.645e-9) == pytest.approx(0.501e-9)


def test_period_across_needs_an_edge_on_each_side():
    print("window start before the first edge and after the last")
    with pytest.raises(MeasureError):
        power.period_across([1e-9, 2e-9], 0.5e-9)
    with pytest.raises(MeasureError):
        power.period_across([1e-9, 2e-9], 2.5e-9)
    with pytest.raises(MeasureError):
        power.period_across([], 1e-9)
