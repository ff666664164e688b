import math

import pytest

from zirc import flow

# near the met3 wire of 0.30 um by 50 um in tests/cases/extract: 7.8333 ohm and 4.30914 fF
LENGTH, R, C = 50.0, 7.8333, 4.30914e-15


def measured(quantity, share):
    return (R * (1 + share), C) if quantity == "r" else (R, C * (1 + share))


@pytest.mark.parametrize("quantity, limit", [("r", 1e-6), ("c", 1e-4)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, inside", [(0.99, True), (1.01, False)])
def test_just_inside_and_past_each_limit(quantity, limit, sign, factor, inside):
    measured_r, measured_c = measured(quantity, sign * factor * limit)
    if inside:
        assert flow.gives_back(LENGTH, measured_r, R, measured_c, C) is None
    else:
        with pytest.raises(flow.FlowError, match="fine deck of 50.0 um"):
            flow.gives_back(LENGTH, measured_r, R, measured_c, C)


@pytest.mark.parametrize("quantity", ["r", "c"])
def test_nan_measured_fails(quantity):
    measured_r, measured_c = (math.nan, C) if quantity == "r" else (R, math.nan)
    with pytest.raises(flow.FlowError):
        flow.gives_back(LENGTH, measured_r, R, measured_c, C)


def test_both_inside_passes():
    assert flow.gives_back(LENGTH, R * (1 - 0.99e-6), R, C * (1 + 0.99e-4), C) is None


@pytest.mark.parametrize("r, c", [(0.0, C), (R, 0.0), (-R, C), (R, -C)])
def test_extracted_values_that_are_not_positive_fail(r, c):
    with pytest.raises(flow.FlowError):
        flow.gives_back(LENGTH, r, r, c, c)
