import math

import pytest

from zirc import kits
from zirc.field import EPSILON0, solve_line

PER_UM = EPSILON0 * 1e-6

# sg13g2_typ.itf, bottom up from the substrate at the top of the Trench: fox, nitride and dummyOx under Metal1,
# ox1 over it
BELOW_METAL1 = ((0.4, 3.95), (0.04, 6.5), (0.64, 4.1))
OXIDE = 4.1
TRENCH = 8.85


@pytest.fixture(scope="module")
def table():
    return kits.resolve("ihp-sg13g2").layer_table("typ")


def sakurai_tamaru(width, thickness, height):
    # Sakurai and Tamaru (1983), a line over a plane: C' / eps = 1.15 w/h + 2.80 (t/h)^0.222
    return 1.15 * width / height + 2.80 * (thickness / height) ** 0.222


@pytest.mark.parametrize("width", [0.2, 1.0])
def test_metal3_over_a_metal2_plane_in_oxide(table, width):
    # Metal3 over a Metal2 plane, all in ox2's 4.1: h 3.03 - (2.00 + 0.49) = 0.54 um, t 0.49 um; w/h 0.37 and 1.85,
    # t/h 0.91 lie inside 0.3 to 30. The field solve lies 1.9 % under the formula at 0.2 um and 0.9 % over at 1 um;
    # tests/test_field.py holds the vacuum case to 3 %.
    metal2, metal3 = table["Metal2"], table["Metal3"]
    height = metal3.height_um - (metal2.height_um + metal2.thickness_um)
    assert height == pytest.approx(0.54, abs=1e-12)
    thickness = metal3.thickness_um
    assert 0.3 <= width / height <= 30 and 0.3 <= thickness / height <= 30
    solved = solve_line(width, thickness, height, layers=[(0.0, math.inf, OXIDE)])
    assert solved.c_per_um == pytest.approx(OXIDE * solved.c0_per_um, rel=1e-9, abs=0)
    assert abs(solved.c_per_um / PER_UM / (OXIDE * sakurai_tamaru(width, thickness, height)) - 1.0) < 0.03


def test_wide_metal1_is_the_series_plate_plus_a_fringe(table):
    # eps0 W / sum(t_i / er_i) over the three dielectrics under Metal1; the rise from 50 to 100 um is the plate alone
    # (measured 0.24 % above), and the fringe at 50 um is 7.5 % of C'
    metal1 = table["Metal1"]
    series = sum(thickness / permittivity for thickness, permittivity in BELOW_METAL1)
    assert sum(thickness for thickness, _ in BELOW_METAL1) == pytest.approx(metal1.height_um, abs=1e-12)
    assert metal1.height_um == pytest.approx(0.4 + 0.04 + 0.64, abs=1e-12)
    # 0.4 / 3.95 + 0.04 / 6.5 + 0.64 / 4.1 = 0.101266 + 0.006154 + 0.156098 = 0.263518 um
    assert series == pytest.approx(0.263518, abs=1e-6)
    narrow = solve_line(50.0, metal1.thickness_um, metal1.height_um, layers=metal1.dielectrics).c_per_um / PER_UM
    wide = solve_line(100.0, metal1.thickness_um, metal1.height_um, layers=metal1.dielectrics).c_per_um / PER_UM
    assert (wide - narrow) / 50.0 == pytest.approx(1.0 / series, rel=0.005, abs=0)
    fringe = narrow - 50.0 / series
    assert 0.0 < fringe < 0.1 * narrow


@pytest.mark.parametrize("upper", [True, False])
def test_two_dielectrics_lie_between_all_low_and_all_high(table, upper):
    # Trench's 8.85 under the oxide's 4.1, and swapped: more permittivity anywhere cannot lower C', so the
    # all-oxide and all-Trench solves (4.1 and 8.85 times the vacuum one) bound it; measured 4.41 and 7.88 times
    metal1 = table["Metal1"]
    low, high = OXIDE, TRENCH
    layers = [(0.0, 0.4, high), (0.4, math.inf, low)] if upper else [(0.0, 0.4, low), (0.4, math.inf, high)]
    solved = solve_line(0.16, metal1.thickness_um, metal1.height_um, layers=layers)
    assert low * solved.c0_per_um < solved.c_per_um < high * solved.c0_per_um


def test_kit_stack_lies_between_its_least_and_greatest_permittivity(table):
    # Metal1 0.16 um in the whole stack, from air's 1.0 to nitTop's 6.6; measured 4.10 times the vacuum solve
    metal1 = table["Metal1"]
    permittivities = [slab[2] for slab in metal1.dielectrics]
    assert (min(permittivities), max(permittivities)) == (1.0, 6.6)
    solved = solve_line(0.16, metal1.thickness_um, metal1.height_um, layers=metal1.dielectrics)
    assert 1.0 * solved.c0_per_um < solved.c_per_um < 6.6 * solved.c0_per_um
