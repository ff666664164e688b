import dataclasses
import math
import re

import numpy as np
import pytest

from zirc import field
from zirc.field import (
    MAX_FILAMENTS,
    MU0,
    NETWORK_FREQUENCIES_HZ,
    NETWORK_TOP_HZ,
    FieldCheckError,
    FieldError,
    conductor_impedance,
    series_impedance,
    series_network,
    solve_line,
)
from zirc.stack import LayerRow

MET1 = LayerRow("met1", 68, 20, 16, 5, "allm1", 1.3761, 0.36, 125.0, 25.78, 40.57)
MET3 = LayerRow("met3", 70, 20, 16, 5, "allm3", 2.7861, 0.845, 47.0, 12.37, 40.99)
MET5 = LayerRow("met5", 72, 20, 16, 5, "allm5", 5.3711, 1.26, 29.0, 6.32, 38.85)
NINE = [(MET1, 0.14), (MET1, 0.28), (MET1, 1.0), (MET3, 0.3), (MET3, 0.6), (MET3, 2.0), (MET5, 1.6), (MET5, 3.2), (MET5, 10.0)]


def skin_frequency(resistivity, depth_um):
    return resistivity / (math.pi * MU0 * (depth_um * 1e-6) ** 2)


def external_part(width, thickness, height):
    # 1e24 Hz lies far above every filament corner, so the current keeps to the outer filaments
    return conductor_impedance(width, thickness, height, 1.0, [1e24])[1][0]


def line_data(row, width):
    ratio, inductance = series_impedance(row, width, NETWORK_FREQUENCIES_HZ)
    return ratio * row.sheet_mohm / 1000.0 / width, inductance


def network_impedance(network, frequencies):
    omega = 2.0 * math.pi * np.asarray(frequencies)
    impedance = network["resistance"] + 1j * omega * network["inductance"]
    for branch in network["branches"]:
        reactance = 1j * omega * branch["inductance"]
        impedance = impedance + branch["resistance"] * reactance / (branch["resistance"] + reactance)
    return impedance


@pytest.mark.parametrize(
    "width, thickness, height, sheet", [(0.14, 0.36, 1.3761, 0.125), (10.0, 1.26, 5.3711, 0.029), (3.0, 0.5, 0.2, 2.0)]
)
def test_dc_resistance_is_sheet_over_width(width, thickness, height, sheet):
    resistance, _ = conductor_impedance(width, thickness, height, sheet, [0.0, 1e9])
    assert resistance[0] == pytest.approx(sheet / width, rel=1e-12)
    assert resistance[1] >= resistance[0] * (1.0 - 1e-12)


def test_thin_strip_inductance_hand_formula():
    # w 1, t 0.01, centre 100.005 over the plane: 2e-7 ln(200.01 / (0.2235 x 1.01)) = 1.3573 pH/um
    _, inductance = conductor_impedance(1.0, 0.01, 100.0, 1.0, [0.0])
    hand = MU0 / (2.0 * math.pi) * math.log(2.0 * 100.005 / (0.2235 * 1.01)) * 1e-6
    assert hand == pytest.approx(1.3573e-12, rel=1e-4)
    assert inductance[0] == pytest.approx(hand, rel=1e-3)
    image_at_height = MU0 / (2.0 * math.pi) * math.log(100.005 / (0.2235 * 1.01)) * 1e-6
    assert abs(inductance[0] / image_at_height - 1.0) > 0.05


def test_skin_regime_against_wheeler_rule():
    # bar 20 x 5 at 5 over the plane, skin depth 0.5: filaments 2.7 % below Wheeler, 1.48 x the uniform estimate
    width, thickness, height, sheet, depth = 20.0, 5.0, 5.0, 1.0, 0.5
    resistivity = sheet * thickness * 1e-6
    frequency = skin_frequency(resistivity, depth)
    resistance, _ = conductor_impedance(width, thickness, height, sheet, [frequency])
    outer = solve_line(width, thickness, height).l_per_um
    receded = solve_line(width - depth, thickness - depth, height + depth / 2.0).l_per_um
    wheeler = 2.0 * math.pi * frequency * (receded - outer)
    uniform = resistivity / (depth * 2.0 * (width + thickness) * 1e-12) * 1e-6
    assert abs(resistance[0] / wheeler - 1.0) < 0.05
    for wrong in (2.0 * wheeler, wheeler / 2.0):
        assert abs(resistance[0] / wrong - 1.0) > 0.05
    assert 1.2 < resistance[0] / uniform < 1.8


def test_external_part_by_extrapolation():
    # skin regime L = L_ext + k / sqrt(omega): 2 L(4 f) - L(f) lands 0.08 % under the Foster limit
    width, thickness, height, sheet = 20.0, 5.0, 5.0, 1.0
    frequency = skin_frequency(sheet * thickness * 1e-6, 0.5)
    resistance, inductance = conductor_impedance(width, thickness, height, sheet, [frequency, 4.0 * frequency])
    external = external_part(width, thickness, height)
    assert 2.0 * inductance[1] - inductance[0] == pytest.approx(external, rel=0.002)

    # surface impedance (1 + j) R_s: internal reactance near the resistance, 0.97 of it
    internal_reactance = 2.0 * math.pi * frequency * (inductance[0] - external)
    assert internal_reactance / resistance[0] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("row, width", NINE, ids=[f"{row.name}-{width:g}" for row, width in NINE])
def test_external_part_matches_field(row, width):
    # the filament limit bounds the exact value from above, the field solve from below; 0.16 to 0.23 % apart
    external = external_part(width, row.thickness_um, row.height_um)
    solved = solve_line(width, row.thickness_um, row.height_um).l_per_um
    assert 0.0 < external / solved - 1.0 < 0.01


def test_filament_doubling_converges():
    # met5 10 um, 24 x 12 to 48 x 24: R'(35 GHz)/R'dc 0.20 %, series L'(0) 0.16 %, L'(35 GHz) 0.14 %
    frequencies = [0.0, NETWORK_TOP_HZ]
    coarse = conductor_impedance(10.0, MET5.thickness_um, MET5.height_um, 0.029, frequencies, filaments=(24, 12))
    fine = conductor_impedance(10.0, MET5.thickness_um, MET5.height_um, 0.029, frequencies, filaments=(48, 24))
    assert abs((fine[0][1] / fine[0][0]) / (coarse[0][1] / coarse[0][0]) - 1.0) < 0.003
    assert fine[1][0] == pytest.approx(coarse[1][0], rel=1e-9)

    coarse_series = series_impedance(MET5, 10.0, frequencies, filaments=(24, 12))[1]
    fine_series = series_impedance(MET5, 10.0, frequencies, filaments=(48, 24))[1]
    assert np.all(np.abs(fine_series / coarse_series - 1.0) < 0.0025)


def test_series_impedance_assembles_parts():
    frequencies = [0.0, 1e9, NETWORK_TOP_HZ]
    ratio, inductance = series_impedance(MET3, 0.3, frequencies)
    resistance, filament = conductor_impedance(0.3, 0.845, 2.7861, 0.047, frequencies)
    external = external_part(0.3, 0.845, 2.7861)
    solved = solve_line(0.3, 0.845, 2.7861).l_per_um
    assert ratio[0] == pytest.approx(1.0, rel=1e-12)
    assert ratio == pytest.approx(resistance * 0.3 / 0.047, rel=1e-12)
    assert inductance == pytest.approx(solved + filament - external, rel=1e-12)
    assert inductance[0] > inductance[-1] > solved


@pytest.mark.parametrize("row, width, count", [(MET1, 0.14, 0), (MET3, 0.3, 1), (MET5, 10.0, 3)])
def test_series_network_follows_line(row, width, count):
    r, l = line_data(row, width)
    network = series_network(NETWORK_FREQUENCIES_HZ, r, l)
    assert len(network["branches"]) == count
    assert network["resistance"] == r[0]
    assert network["inductance"] > 0.0
    assert all(branch["resistance"] > 0.0 and branch["inductance"] > 0.0 for branch in network["branches"])

    band = NETWORK_FREQUENCIES_HZ <= NETWORK_TOP_HZ
    impedance = network_impedance(network, NETWORK_FREQUENCIES_HZ[band])
    omega = 2.0 * math.pi * NETWORK_FREQUENCIES_HZ[band]
    error_r = np.abs(impedance.real / r[band] - 1.0)
    error_l = np.abs(impedance.imag[1:] / omega[1:] / l[band][1:] - 1.0)
    assert error_r.max() < 1e-3 and error_l.max() < 1e-3
    assert error_r.max() == pytest.approx(network["r_error"], rel=1e-6, abs=1e-12)
    assert error_l.max() <= network["l_error"] * (1.0 + 1e-6)


def test_series_network_too_few_branches_raises():
    # met5 1.6 um: one branch misses, two follow
    r, l = line_data(MET5, 1.6)
    with pytest.raises(FieldCheckError, match="closest misses by") as raised:
        series_network(NETWORK_FREQUENCIES_HZ, r, l, branches=1)
    reported = float(re.search(r"misses by (\S+) %", str(raised.value)).group(1)) / 100.0

    # no branch by hand: R_a is R'(0), so R' misses by 1 - R'(0) / R'(35 GHz), 11.6 %
    band = NETWORK_FREQUENCIES_HZ <= NETWORK_TOP_HZ
    bare = 1.0 - r[0] / r[band].max()
    assert 0.1 < bare < 0.13

    # one branch: the fitted elements summed as complex impedances, L' at dc as L_a + L_1
    omega = 2.0 * math.pi * NETWORK_FREQUENCIES_HZ
    inductance, ((branch_r, branch_l),) = field._fit_branches(omega, r, l, 1)
    network = {"resistance": r[0], "inductance": inductance,
               "branches": [{"resistance": branch_r, "inductance": branch_l}]}
    impedance = network_impedance(network, NETWORK_FREQUENCIES_HZ[band])
    model_l = np.concatenate(([inductance + branch_l], impedance.imag[1:] / omega[band][1:]))
    one = max(np.abs(impedance.real / r[band] - 1.0).max(), np.abs(model_l / l[band] - 1.0).max())

    # the message gives the closer miss to three digits, and every miss lies past the 0.1 % tolerance
    assert reported == pytest.approx(min(bare, one), rel=5e-3, abs=0)
    assert 1e-3 < reported <= bare
    assert len(series_network(NETWORK_FREQUENCIES_HZ, r, l, branches=2)["branches"]) == 2
    r, l = line_data(MET3, 0.3)
    with pytest.raises(FieldCheckError):
        series_network(NETWORK_FREQUENCIES_HZ, r, l, branches=0)


def synthetic(resistance, inductance, branch_resistance, branch_inductance):
    omega = 2.0 * math.pi * NETWORK_FREQUENCIES_HZ
    reactance = 1j * omega * branch_inductance
    impedance = resistance + 1j * omega * inductance + branch_resistance * reactance / (branch_resistance + reactance)
    divisor = np.where(omega > 0.0, omega, 1.0)
    return impedance.real, np.where(omega > 0.0, impedance.imag / divisor, inductance + branch_inductance)


@pytest.mark.parametrize("rise, count", [(0.9e-3, 0), (1.1e-3, 1)])
def test_collapse_limit_on_resistance(rise, count):
    # corner 1 GHz: R' rises by rise at 35 GHz while L' moves 3e-4
    corner = 2.0 * math.pi * 1e9
    x = NETWORK_TOP_HZ / 1e9
    branch = rise * 1e-3 * (1.0 + x * x) / (x * x)
    r, l = synthetic(1e-3, 5e-13, branch, branch / corner)
    network = series_network(NETWORK_FREQUENCIES_HZ, r, l)
    assert len(network["branches"]) == count
    if count == 0:
        assert network["r_error"] == pytest.approx(rise / (1.0 + rise), rel=1e-6)


@pytest.mark.parametrize("drop, count", [(1.8e-3, 0), (2.2e-3, 1)])
def test_collapse_limit_on_inductance(drop, count):
    # corner 10 MHz: L' falls by drop of L_a, R' rises at most 7e-5; the middle L_a misses by about drop / 2
    corner = 2.0 * math.pi * 1e7
    branch_inductance = drop * 5e-13
    r, l = synthetic(1e-3, 5e-13, branch_inductance * corner, branch_inductance)
    network = series_network(NETWORK_FREQUENCIES_HZ, r, l)
    assert len(network["branches"]) == count
    if count == 0:
        assert network["l_error"] == pytest.approx(drop / 2.0, rel=0.01)
        assert network["r_error"] < 1e-4


def test_collapse_middle_of_inductance_either_sense():
    # a bump or a dip of 0.18 % at 100 MHz, no RL line, but the middle pick must not depend on the sense
    share = np.exp(-((np.log10(np.maximum(NETWORK_FREQUENCIES_HZ, 1.0)) - 8.0) ** 2))
    resistance = np.full(len(share), 1e-3)
    band = NETWORK_FREQUENCIES_HZ <= NETWORK_TOP_HZ
    for inductance in (5e-13 * (1.0 + 1.8e-3 * share), 5e-13 * (1.0 - 1.8e-3 * share)):
        network = series_network(NETWORK_FREQUENCIES_HZ, resistance, inductance)
        assert network["branches"] == []
        assert network["inductance"] == pytest.approx((inductance[band].max() + inductance[band].min()) / 2.0, rel=1e-12)
        assert network["l_error"] == pytest.approx(0.9e-3, rel=0.01)


@pytest.mark.parametrize(
    "arguments",
    [
        (0.0, 0.36, 1.0, 0.125, [0.0]),
        (0.14, -0.36, 1.0, 0.125, [0.0]),
        (0.14, 0.36, 0.0, 0.125, [0.0]),
        (0.14, 0.36, 1.0, -0.125, [0.0]),
        (0.14, 0.36, 1.0, 0.0, [0.0]),
        (0.14, 0.36, 1.0, math.nan, [0.0]),
        (0.14, 0.36, 1.0, 0.125, []),
        (0.14, 0.36, 1.0, 0.125, [math.nan]),
        (0.14, 0.36, 1.0, 0.125, [math.inf]),
        (0.14, 0.36, 1.0, 0.125, [-1e9]),
        (0.14, 0.36, 1.0, 0.125, [[0.0, 1e9]]),
        (0.14, 0.36, 1.0, 0.125, ["dc"]),
    ],
)
def test_bad_conductor_inputs_raise(arguments):
    with pytest.raises(FieldError):
        conductor_impedance(*arguments)


@pytest.mark.parametrize("filaments", [(23, 12), (0, 12), (24, 0), (24.0, 12), (True, 12), 24, (24, 12, 1), (100, 50)])
def test_bad_filament_counts_raise(filaments):
    with pytest.raises(FieldError):
        conductor_impedance(0.14, 0.36, 1.3761, 0.125, [0.0], filaments=filaments)


def test_filaments_just_past_limit():
    # across must be even, so 2 x 2001 = 4002 is the least count past 4000
    assert MAX_FILAMENTS == 4000
    with pytest.raises(FieldError, match="2 x 2001 filaments exceed 4000"):
        conductor_impedance(0.14, 0.36, 1.3761, 0.125, [0.0], filaments=(2, 2001))


def test_filaments_at_limit(monkeypatch):
    # 80 x 50 = 4000 is taken; the solve itself takes 27 s, so a stand-in gives one filament of 1 S/m and 1 ps
    monkeypatch.setattr(field, "_admittance", lambda *arguments: (np.array([1.0]), np.array([1e-12])))
    resistance, inductance = conductor_impedance(0.14, 0.36, 1.3761, 0.125, [0.0], filaments=(80, 50))
    # 1e-6 / 1 S/m = 1e-6 ohm/um, and at dc L' = 1e-6 x 1 x 1e-12 / 1^2 H/um
    assert resistance[0] == pytest.approx(1e-6, rel=1e-12)
    assert inductance[0] == pytest.approx(1e-18, rel=1e-12)


@pytest.mark.parametrize("misses", [
    [(-3e-3, 1e-3), (1e-3, -2e-3)],
    [(1e-3, -2e-3), (-3e-3, 1e-3)],
])
def test_series_network_reports_closest_miss_in_both_orders(monkeypatch, misses):
    # the worse of R' and L' for each count, then the least of the counts: max(0.3, 0.1) and max(0.1, 0.2), 0.2 %
    calls = iter(misses)

    def errors(omega, *arguments):
        error_r, error_l = next(calls)
        return np.full(len(omega), error_r), np.full(len(omega), error_l)

    monkeypatch.setattr(field, "_network_errors", errors)
    monkeypatch.setattr(field, "_fit_branches", lambda omega, r, l, count: (5e-13, [(1e-3, 1e-13)] * count))
    flat = np.ones(len(NETWORK_FREQUENCIES_HZ))
    with pytest.raises(FieldCheckError, match=r"the closest misses by 0\.2 %"):
        series_network(NETWORK_FREQUENCIES_HZ, 1e-3 * flat, 5e-13 * flat, branches=1)


def test_bad_layer_rows_raise():
    for row in (None, dataclasses.replace(MET1, sheet_mohm=-125.0), dataclasses.replace(MET1, sheet_mohm=math.nan)):
        with pytest.raises(FieldError):
            series_impedance(row, 0.14, [0.0])


def test_bad_network_inputs_raise():
    frequencies = NETWORK_FREQUENCIES_HZ
    r = np.full(len(frequencies), 1e-3)
    l = np.full(len(frequencies), 5e-13)
    assert series_network(frequencies, r, l)["branches"] == []
    cases = [
        (frequencies[1:], r[1:], l[1:], 3),
        (frequencies[frequencies <= 60e9], r[frequencies <= 60e9], l[frequencies <= 60e9], 3),
        (frequencies, r[1:], l, 3),
        (frequencies, -r, l, 3),
        (frequencies, r, np.where(frequencies > 1e9, math.nan, l), 3),
        (frequencies, r, np.zeros(len(frequencies)), 3),
        (frequencies[::-1], r, l, 3),
        (np.concatenate(([0.0, 0.0], frequencies[2:])), r, l, 3),
        (frequencies, ["r"] * len(frequencies), l, 3),
        (frequencies, r, l, -1),
        (frequencies, r, l, 1.5),
        ([], [], [], 3),
    ]
    for arguments in cases:
        with pytest.raises(FieldError):
            series_network(*arguments)
