import math

import pytest

from zirc import field
from zirc import kits
from zirc.field import (
    EPSILON0,
    MAX_NODES,
    MU0,
    FieldError,
    hammerstad_jensen_inductance,
    inductance_error_pct,
    plate_capacitance,
    solve_line,
)
from zirc.stack import LayerRow

MET1 = LayerRow("met1", 68, 20, 16, 5, "allm1", 1.3761, 0.36, 125.0, 25.78, 40.57)
PER_UM = EPSILON0 * 1e-6


def test_sakurai_tamaru_inside_range():
    # Sakurai and Tamaru (Simple Formulas for Two- and Three-Dimensional Capacitances, 1983) by hand at w/h 1,
    # t/h 0.5: C' / eps0 = 1.15 + 2.80 x 0.5^0.222 = 3.5507; the field lies 1.8 % above it
    fitted = 1.15 * 1.0 + 2.80 * 0.5**0.222
    assert fitted == pytest.approx(3.5507, abs=1e-4)
    solved = solve_line(1.0, 0.5, 1.0).c0_per_um / PER_UM
    assert abs(solved / fitted - 1.0) < 0.03


def van_der_meijs_fokkema(width, thickness, height):
    # van der Meijs and Fokkema (VLSI Circuit Reconstruction from Mask Topology, 1984), a line over a plane:
    # C' / eps = w/h + 0.77 + 1.06 (w/h)^0.25 + 1.06 (t/h)^0.5
    ratio = width / height
    return ratio + 0.77 + 1.06 * ratio**0.25 + 1.06 * (thickness / height) ** 0.5


def test_van_der_meijs_fokkema_hand_value():
    # w/h 1, t/h 0.25: 1 + 0.77 + 1.06 + 1.06 x 0.5 = 3.36
    assert van_der_meijs_fokkema(1.0, 0.25, 1.0) == pytest.approx(3.36, rel=1e-12, abs=0)


@pytest.mark.parametrize("width", [0.2, 2.0, 4.0])
def test_van_der_meijs_fokkema_at_sg13g2_metal3(width):
    # Metal3 over the substrate in vacuum: h 0.4 + 0.04 + 0.64 + 0.920 + 1.03 = 3.03 um, t 0.490 um, t/h 0.162.
    # A summary of The Art of Analog Layout (Hastings), section 7.1, read here in place of the paper, gives the
    # formula's error as 2 % for w/h above 1 and t/h from 0.1 to 4. 0.2 um (w/h 0.066) and 2.0 um (w/h 0.660) lie
    # outside that range, and 4.0 um (w/h 1.32) inside it. Measured at a93fe4d: +0.19 %, -0.04 % and +0.42 %.
    metal3 = kits.resolve("ihp-sg13g2").layer_table("typ")["Metal3"]
    assert (metal3.height_um, metal3.thickness_um) == (pytest.approx(3.03, abs=1e-12), 0.490)
    solved = solve_line(width, metal3.thickness_um, metal3.height_um).c0_per_um / PER_UM
    closed = van_der_meijs_fokkema(width, metal3.thickness_um, metal3.height_um)
    assert abs(solved / closed - 1.0) < 0.02


# a plate whose t_i / er_i sum to 1 um, in F/um2
PER_UM2 = EPSILON0 * 1e-6


@pytest.mark.parametrize("bottom, top, layers, series", [
    # one slab: 2.0 / 4.0 = 0.5
    (0.0, 2.0, [(0.0, 2.0, 4.0)], 0.5),
    # two slabs: 1.0 / 4.0 + 2.0 / 2.0 = 1.25
    (0.0, 3.0, [(0.0, 1.0, 4.0), (1.0, 5.0, 2.0)], 1.25),
    # plate faces inside both slabs: (1.0 - 0.5) / 4.0 + (2.0 - 1.0) / 2.0 = 0.625
    (0.5, 2.0, [(0.0, 1.0, 4.0), (1.0, 5.0, 2.0)], 0.625),
    # both faces inside one slab: (0.7 - 0.5) / 4.0 = 0.05
    (0.5, 0.7, [(0.0, 1.0, 4.0), (1.0, 5.0, 2.0)], 0.05),
    # vacuum above the slabs: 1.0 / 4.0 + (2.0 - 1.0) / 1.0 = 1.25
    (0.0, 2.0, [(0.0, 1.0, 4.0)], 1.25),
    # no slabs: 1.5 / 1.0
    (0.0, 1.5, [], 1.5),
])
def test_plate_against_the_series_formula(bottom, top, layers, series):
    assert plate_capacitance(bottom, top, layers) == pytest.approx(PER_UM2 / series, rel=1e-9, abs=0)
    assert plate_capacitance(bottom, top, layers, cells=1) == pytest.approx(PER_UM2 / series, rel=1e-9, abs=0)


@pytest.mark.parametrize("bottom, top, layers", [
    (1.0, 1.0, []), (2.0, 1.0, []), (-0.1, 1.0, []), (math.nan, 1.0, []), (0.0, math.inf, []), (0.0, "1.0", []),
    (None, 1.0, []), (0.0, 1.0, [(0.0, 1.0, 0.5)]), (0.0, 1.0, [(0.0, 1.0, 4.0), (0.5, 2.0, 4.0)]),
    (0.0, 1.0, 4.0),
])
def test_bad_plate_raises(bottom, top, layers):
    with pytest.raises(FieldError):
        plate_capacitance(bottom, top, layers)


def test_hammerstad_jensen_hand_value():
    # met1 0.14 um: u 0.10174, tanh^2 sqrt(6.517 u) 0.45149, widening 0.26161 / pi x ln(1 + 18.765) = 0.24848,
    # u 0.35022, f(u) 6.0000, ln(17.1323 + 5.7976) 3.13244, Z0 59.9585 x 3.13244 = 187.82 ohm, L' 0.62649 pH/um
    assert hammerstad_jensen_inductance(0.14, 0.36, 1.3761) == pytest.approx(0.62649e-12, rel=2e-5, abs=0)
    # wide thin strip tends to the parallel plate mu0 h / w
    assert hammerstad_jensen_inductance(1000.0, 1e-3, 1.0) == pytest.approx(MU0 * 1e-3 * 1e-6, rel=0.01, abs=0)
    # thicker strip is wider in effect, so lower L'
    assert hammerstad_jensen_inductance(1.0, 0.5, 1.0) < hammerstad_jensen_inductance(1.0, 0.1, 1.0)


def test_inductance_against_hammerstad_jensen_met1():
    # the sign-off bound is 10 %; the field lies 2.2 % under Hammerstad and Jensen
    inductance = solve_line(0.14, MET1.thickness_um, MET1.height_um).l_per_um
    assert 0.4e-12 < inductance < 0.7e-12
    error = inductance_error_pct(inductance, 0.14, MET1.thickness_um, MET1.height_um)
    assert -10.0 < error < 0.0


@pytest.mark.parametrize("inductance, percent", [(0.5e-12, -20.190), (1.25298e-12, 100.0), (0.62649e-12, 0.0)])
def test_inductance_error_pct_by_hand(inductance, percent):
    # Hammerstad and Jensen at met1 0.14 um by hand: L' 0.62649 pH/um (see test_hammerstad_jensen_hand_value);
    # 0.5 / 0.62649 - 1 = -20.190 %, twice the closed form +100 %; beyond the 10 % bound it returns, not raises
    got = inductance_error_pct(inductance, 0.14, MET1.thickness_um, MET1.height_um)
    assert got == pytest.approx(percent, rel=0, abs=0.005)


@pytest.mark.parametrize("arguments", [
    (0.0, 0.14, 0.36, 1.3761), (-0.5e-12, 0.14, 0.36, 1.3761), (math.nan, 0.14, 0.36, 1.3761),
    ("0.5e-12", 0.14, 0.36, 1.3761), (None, 0.14, 0.36, 1.3761), (0.5e-12, 0.0, 0.36, 1.3761),
    (0.5e-12, 0.14, 0.36, 0.0),
])
def test_inductance_error_pct_rejects_bad_input(arguments):
    with pytest.raises(FieldError):
        inductance_error_pct(*arguments)


def test_wide_line_parallel_plate_and_fringe():
    # w/h 40, t/h 0.02 against w/h + (2/pi)(1 + ln(pi w/h)), the wide thin strip limit
    narrow = solve_line(20.0, 0.02, 1.0).c0_per_um / PER_UM
    wide = solve_line(40.0, 0.02, 1.0).c0_per_um / PER_UM
    assert wide == pytest.approx(40.0 + 2.0 / math.pi * (1.0 + math.log(40.0 * math.pi)), rel=0.005, abs=0)
    assert wide - narrow == pytest.approx(20.0 + 2.0 / math.pi * math.log(2.0), rel=0.005, abs=0)


def test_uniform_dielectric_scales_capacitance_only():
    vacuum = solve_line(1.0, 0.5, 1.0)
    filled = solve_line(1.0, 0.5, 1.0, layers=[(0.0, math.inf, 4.0)])
    assert filled.c_per_um == pytest.approx(4.0 * vacuum.c0_per_um, rel=1e-9, abs=0)
    assert filled.c0_per_um == pytest.approx(vacuum.c0_per_um, rel=1e-12, abs=0)
    assert filled.l_per_um == pytest.approx(vacuum.l_per_um, rel=1e-12, abs=0)


def test_layered_dielectric_in_series():
    # eps_r 4 under half the gap: added width per h gives 1/(0.5/4 + 0.5) = 1.6, not the mean 2.5
    layers = [(0.0, 0.5, 4.0)]
    narrow = solve_line(40.0, 0.02, 1.0, layers=layers).c_per_um / PER_UM
    wide = solve_line(80.0, 0.02, 1.0, layers=layers).c_per_um / PER_UM
    assert (wide - narrow) / 40.0 == pytest.approx(1.6, rel=0.01, abs=0)


def test_grid_and_domain_convergence():
    # met1 0.14 um: cells 12 to 24 moves C0' 0.07 %, far ground against flux-free 5e-6
    coarse = solve_line(0.14, 0.36, 1.3761).c0_per_um
    fine = solve_line(0.14, 0.36, 1.3761, cells=24).c0_per_um
    assert abs(coarse / fine - 1.0) < 0.005
    grounded = solve_line(0.14, 0.36, 1.3761, reach=100.0).c0_per_um
    flux_free = solve_line(0.14, 0.36, 1.3761, reach=100.0, far="open").c0_per_um
    assert flux_free < grounded
    assert grounded / flux_free - 1.0 < 0.001
    assert abs(grounded / coarse - 1.0) < 0.001


@pytest.mark.parametrize(
    "width, thickness, height",
    [
        (0.0, 0.36, 1.0),
        (-0.14, 0.36, 1.0),
        (0.14, 0.0, 1.0),
        (0.14, math.nan, 1.0),
        (math.inf, 0.36, 1.0),
        (0.14, 0.36, math.nan),
        (0.14, 0.36, "1.0"),
        (None, 0.36, 1.0),
    ],
)
def test_bad_geometry_raises(width, thickness, height):
    with pytest.raises(FieldError):
        solve_line(width, thickness, height)
    with pytest.raises(FieldError):
        hammerstad_jensen_inductance(width, thickness, height)


def test_conductor_on_ground_plane_raises():
    for height in (0.0, 0, -0.5):
        with pytest.raises(FieldError, match="ground plane"):
            solve_line(0.14, 0.36, height)


@pytest.mark.parametrize(
    "options",
    [
        {"cells": 0},
        {"cells": 2.5},
        {"cells": True},
        {"cells": 400},
        {"reach": -1.0},
        {"far": "nowhere"},
        {"layers": [(0.0, 1.0, 0.5)]},
        {"layers": [(-0.1, 1.0, 4.0)]},
        {"layers": [(1.0, 1.0, 4.0)]},
        {"layers": [(0.0, 1.0, 4.0), (0.5, 2.0, 4.0)]},
        {"layers": [(0.0, 1.0)]},
        {"layers": ["0 1 4"]},
        {"layers": [(0.0, 1.0, math.nan)]},
        {"layers": 4.0},
    ],
)
def test_bad_options_raise(options):
    with pytest.raises(FieldError):
        solve_line(0.14, 0.36, 1.3761, **options)


def test_grid_just_past_node_limit():
    # width 2, thickness 1, height 1: core 0.5, far 3 reach; x nodes 1 + ceil(c ln 3) + ceil(c ln(1 + 6 reach)),
    # z nodes 1 + ceil(c ln 3) + 2 ceil(c ln 2) + ceil(c ln(1 + 6 reach));
    # cells 91, reach 66: x 1 + 100 + 545 = 646, z 1 + 100 + 128 + 545 = 774, 500004 nodes
    assert 646 * 774 == MAX_NODES + 4
    with pytest.raises(FieldError, match="grid of 646 x 774 nodes exceeds 500000"):
        solve_line(2.0, 1.0, 1.0, cells=91, reach=66.0)


def test_grid_just_inside_node_limit(monkeypatch):
    # cells 74, reach 385: x 1 + 82 + 574 = 657, z 1 + 82 + 104 + 574 = 761, 499977 nodes; the solve
    # itself takes 18 s, so a stand-in returns 1 F/um
    assert 657 * 761 == MAX_NODES - 23
    monkeypatch.setattr(field, "_capacitance", lambda *arguments: 1.0)
    solution = solve_line(2.0, 1.0, 1.0, cells=74, reach=385.0)
    assert (solution.nodes_x, solution.nodes_z) == (657, 761)
