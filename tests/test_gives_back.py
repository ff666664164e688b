import math

import pytest

from zirc import decks, measure, wires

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
        assert wires.gives_back(LENGTH, measured_r, R, measured_c, C) is None
    else:
        with pytest.raises(wires.WireError, match="fine deck of 50.0 um"):
            wires.gives_back(LENGTH, measured_r, R, measured_c, C)


@pytest.mark.parametrize("quantity", ["r", "c"])
def test_nan_measured_fails(quantity):
    measured_r, measured_c = (math.nan, C) if quantity == "r" else (R, math.nan)
    with pytest.raises(wires.WireError):
        wires.gives_back(LENGTH, measured_r, R, measured_c, C)


def test_both_inside_passes():
    assert wires.gives_back(LENGTH, R * (1 - 0.99e-6), R, C * (1 + 0.99e-4), C) is None


@pytest.mark.parametrize("r, c", [(0.0, C), (R, 0.0), (-R, C), (R, -C)])
def test_extracted_values_that_are_not_positive_fail(r, c):
    with pytest.raises(wires.WireError):
        wires.gives_back(LENGTH, r, r, c, c)


# met5 10 um by 50 um: 0.145 ohm, 7.822 fF and 0.322 pH/um
WIDE = (0.145 / 50, 7.822e-15 / 50, 0.322e-12, 50.0)


def wide_deck(tmp_path):
    r_per_um, c_per_um, l_per_um, length = WIDE
    (tmp_path / "wide.sp").write_text(decks.pi_ladder("wide", 200, r_per_um * length, l_per_um * length,
                                                      c_per_um * length))
    return c_per_um * length


def test_capacitance_of_a_wide_short_line_is_given_back(tmp_path):
    c = wide_deck(tmp_path)
    measured_c = measure.capacitance("wide.sp", "wide", tmp_path, wires.capacitance_frequency(*WIDE))
    assert abs(measured_c / c - 1) < wires.GIVE_BACK_C / 10


def test_resistance_alone_sets_too_high_a_frequency_on_a_wide_short_line(tmp_path):
    r_per_um, c_per_um, _, length = WIDE
    c = wide_deck(tmp_path)
    measured_c = measure.capacitance("wide.sp", "wide", tmp_path, 1e-3 / (2 * math.pi * r_per_um * c_per_um * length ** 2))
    assert abs(measured_c / c - 1) > wires.GIVE_BACK_C


@pytest.mark.parametrize("r_per_um, l_per_um, limit", [(1.0, 1e-30, "rc"), (1e-6, 1e-12, "lc")])
def test_capacitance_frequency_by_hand(r_per_um, l_per_um, limit):
    c_per_um, length = 1e-16, 100.0
    expected = (1e-3 / (2 * math.pi * r_per_um * c_per_um * length ** 2) if limit == "rc"
                else 1e-3 / (2 * math.pi * length * math.sqrt(l_per_um * c_per_um)))
    assert wires.capacitance_frequency(r_per_um, c_per_um, l_per_um, length) == pytest.approx(expected, rel=1e-12)
