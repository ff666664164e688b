import cmath
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from zirc import decks, measure
from zirc.measure import MeasureError, Point


def write_wire(folder, text, name="wire.sp"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return name


def line_ends(r, l, c, length, frequency):
    omega = 2 * math.pi * frequency
    series, shunt = r + 1j * omega * l, 1j * omega * c
    z0, gamma_l = cmath.sqrt(series / shunt), cmath.sqrt(series * shunt) * length
    return z0 / cmath.tanh(gamma_l), z0 * cmath.tanh(gamma_l), gamma_l


def ramp_response(tau, ramp_s):
    # the grid names the 10 % to 90 % time of a 0 to 1 V ramp
    full = ramp_s / 0.8

    def output(time):
        if time <= full:
            return (time + tau * math.expm1(-time / tau)) / full
        return 1 - tau / full * math.expm1(full / tau) * math.exp(-time / tau)

    crossing = lambda level: brentq(lambda time: output(time) - level, 0.0, full + 50 * tau, xtol=1e-18)
    return crossing(0.5) - full / 2, crossing(0.8) - crossing(0.2)


def test_point_error_unit_switch():
    assert measure.point_error(39.99e-12, 40.99e-12) == ("ps", pytest.approx(1.0, rel=1e-9, abs=0))
    assert measure.point_error(40e-12, 42e-12) == ("pct", pytest.approx(5.0, rel=1e-9, abs=0))
    assert measure.point_error(40e-12, 38e-12) == ("pct", pytest.approx(5.0, rel=1e-9, abs=0))


@pytest.mark.parametrize("reference, model", [
    (math.nan, 50e-12), (50e-12, math.nan), (math.inf, 50e-12), (0.0, 1e-12), (-50e-12, 50e-12),
])
def test_point_error_rejects_bad_input(reference, model):
    with pytest.raises(MeasureError):
        measure.point_error(reference, model)


@pytest.mark.parametrize("kind, error, scale, inside", [
    ("pct", 4.999, 1.0, True), ("pct", 5.001, 1.0, False),
    ("ps", 1.999, 1.0, True), ("ps", 2.001, 1.0, False),
    ("pct", 0.999, 0.2, True), ("pct", 1.001, 0.2, False),
    ("ps", 0.399, 0.2, True), ("ps", 0.401, 0.2, False),
    ("pct", math.nan, 1.0, False),
])
def test_within_bounds(kind, error, scale, inside):
    assert measure.within(kind, error, scale) is inside


def test_bound_and_ratio_by_kind():
    # 5 % and 2 ps; half the percent bound is a ratio of 0.5, 3 ps is 1.5 of 2 ps
    assert measure.bound("pct") == pytest.approx(5.0, rel=1e-12, abs=0)
    assert measure.bound("ps") == pytest.approx(2.0, rel=1e-12, abs=0)
    assert measure.bound_ratio("pct", 2.5) == pytest.approx(0.5, rel=1e-12, abs=0)
    assert measure.bound_ratio("ps", 3.0) == pytest.approx(1.5, rel=1e-12, abs=0)
    with pytest.raises(MeasureError, match="no bound for errors in percent"):
        measure.bound_ratio("percent", 1.0)


def test_within_rejects_unknown_kind():
    with pytest.raises(MeasureError):
        measure.within("percent", 1.0)


def test_worst_picks_greatest_in_both_orders():
    rows = [("short", "pct", 3.0), ("long", "pct", 4.0), ("fast", "ps", 1.5), ("slow", "ps", 0.5)]
    for order in (rows, rows[::-1]):
        assert measure.worst(order) == {"pct": ("long", 4.0), "ps": ("fast", 1.5)}


def test_worst_keeps_kinds_apart():
    # a large picosecond error does not stand for the percent kind
    assert measure.worst([("a", "ps", 9.0), ("b", "pct", 1.0)]) == {"ps": ("a", 9.0), "pct": ("b", 1.0)}
    assert measure.worst([("a", "ps", 9.0)]) == {"ps": ("a", 9.0)}


@pytest.mark.parametrize("row", [("a", "pct", math.nan), ("a", "ps", math.inf), ("a", "percent", 1.0)])
def test_worst_rejects_bad_rows(row):
    with pytest.raises(MeasureError, match="bad error row"):
        measure.worst([("b", "pct", 1.0), row])


def test_worst_rejects_negative_error():
    with pytest.raises(MeasureError):
        measure.worst([("a", "pct", -1.0)])


def test_compare_grids_rows():
    reference = {"p": (100e-12, 20e-12)}
    model = {"p": (103e-12, 21e-12)}
    rows = measure.compare_grids(reference, model)
    assert [row[:3] for row in rows] == [("p", "delay", "pct"), ("p", "slew", "ps")]
    assert rows[0][3] == pytest.approx(3.0, rel=1e-9, abs=0)
    assert rows[1][3] == pytest.approx(1.0, rel=1e-9, abs=0)


def test_compare_grids_rejects_other_points():
    with pytest.raises(MeasureError, match="different points"):
        measure.compare_grids({"p": (1e-10, 1e-10)}, {"q": (1e-10, 1e-10)})
    with pytest.raises(MeasureError, match="different points"):
        measure.compare_grids({"p": (1e-10, 1e-10)}, {"p": (1e-10, 1e-10), "q": (1e-10, 1e-10)})


@pytest.mark.parametrize("r, l, c, length, frequency", [
    (0.5, 0.5e-12, 0.2e-15, 1000.0, 1e9),
    (0.5, 0.5e-12, 0.2e-15, 200.0, 10e9),
    (0.05, 0.5e-12, 0.2e-15, 500.0, 20e9),
])
def test_propagation_of_closed_form_line(r, l, c, length, frequency):
    z_open, z_short, gamma_l = line_ends(r, l, c, length, frequency)
    got = measure.propagation(z_open, z_short, length, frequency)
    assert got["r"] == pytest.approx(r, rel=1e-9, abs=0)
    assert got["l"] == pytest.approx(l, rel=1e-9, abs=0)
    assert got["c"] == pytest.approx(c, rel=1e-9, abs=0)
    assert abs(got["g"]) < 1e-9 * 2 * math.pi * frequency * c
    assert got["gamma_l"] == pytest.approx(gamma_l, rel=1e-9, abs=0)

    # open and short given the other way round are far off
    swapped = measure.propagation(z_short, z_open, length, frequency)
    assert swapped["r"] != pytest.approx(r, rel=0.5, abs=0)
    assert swapped["c"] != pytest.approx(c, rel=0.5, abs=0)


def test_resistance_of_ladders(tmp_path):
    wire = write_wire(tmp_path, decks.pi_ladder("plain", 10, 500.0, 0.5e-9, 200e-15)
                      + decks.pi_ladder("typeone", 10, 500.0, 0.5e-9, 200e-15, r2=2000.0, l2=5e-9,
                                        c2=500e-15, g2=5e-3))
    assert measure.resistance(wire, "plain", tmp_path) == pytest.approx(500.0, rel=1e-6, abs=0)
    # R1 parallel to R2 at dc: 500 x 2000 / 2500
    assert measure.resistance(wire, "typeone", tmp_path) == pytest.approx(400.0, rel=1e-6, abs=0)


def test_capacitance_of_ladders(tmp_path):
    text = (decks.pi_ladder("plain", 10, 500.0, 0.5e-9, 200e-15, c_end=20e-15)
            + decks.pi_ladder("typeone", 10, 500.0, 0.5e-9, 200e-15, c_end=20e-15, r2=2000.0, l2=5e-9,
                              c2=500e-15, g2=5e-3))
    wire = write_wire(tmp_path, text)

    # at 1 MHz omega R C is 6e-4, and G2 shorts C2 for the Type-I cell
    for subckt in ("plain", "typeone"):
        assert measure.capacitance(wire, subckt, tmp_path, 1e6) == pytest.approx(220e-15, rel=1e-4, abs=0)


def test_lowfreq_alpha_beta_of_rc_ladder(tmp_path):
    r, c, length, frequency = 0.5, 0.2e-15, 1000.0, 400e6
    wire = write_wire(tmp_path, decks.pi_ladder("rc", 50, r * length, 0.0, c * length))
    alpha, beta = measure.lowfreq_alpha_beta(wire, "rc", tmp_path, frequency, length)

    # rc line: gamma = sqrt(j omega R' C'), so alpha = beta = sqrt(omega R' C' / 2)
    expected = math.sqrt(2 * math.pi * frequency * r * c / 2)
    assert alpha == pytest.approx(expected, rel=0.01, abs=0)
    assert beta == pytest.approx(expected, rel=0.01, abs=0)


def test_lowfreq_alpha_beta_of_rlc_ladder(tmp_path):
    # omega L' equal to R': beta is 2.4 times alpha, so a swap shows
    r, l, c, length = 0.05, 0.5e-12, 0.2e-15, 400.0
    frequency = r / l / (2 * math.pi)
    wire = write_wire(tmp_path, decks.pi_ladder("rlc", 50, r * length, l * length, c * length))
    alpha, beta = measure.lowfreq_alpha_beta(wire, "rlc", tmp_path, frequency, length)
    gamma = line_ends(r, l, c, 1.0, frequency)[2]
    assert alpha == pytest.approx(gamma.real, rel=0.01, abs=0)
    assert beta == pytest.approx(gamma.imag, rel=0.01, abs=0)


def test_lowfreq_alpha_beta_off_principal_branch(tmp_path):
    # pi ladder of 50 sections: cosh(gamma l / 50) = 1 + j omega R C / (2 x 50^2), beta l near sqrt(omega R C / 2)
    sections, r, c, length = 50, 500.0, 200e-15, 1000.0
    wire = write_wire(tmp_path, decks.pi_ladder("rc", sections, r, 0.0, c))
    for share, inside in ((0.95, True), (1.05, False)):
        omega = 2 * (share * math.pi / 2) ** 2 / (r * c)
        gamma_l = sections * cmath.acosh(1 + 1j * omega * r * c / (2 * sections**2))
        assert (gamma_l.imag < math.pi / 2) is inside
        if inside:
            alpha, beta = measure.lowfreq_alpha_beta(wire, "rc", tmp_path, omega / (2 * math.pi), length)
            assert alpha == pytest.approx(gamma_l.real / length, rel=1e-6, abs=0)
            assert beta == pytest.approx(gamma_l.imag / length, rel=1e-6, abs=0)
        else:
            with pytest.raises(MeasureError, match="off the principal branch"):
                measure.lowfreq_alpha_beta(wire, "rc", tmp_path, omega / (2 * math.pi), length)


def test_impedance_of_resistor_at_whole_points_per_decade(tmp_path):
    # a 100 ohm resistor with its far end shorted is 100 ohm at every frequency
    wire = write_wire(tmp_path, ".subckt plain near far\nR1 near far 100\n.ends\n")
    frequencies = 1e6 * 10 ** (np.arange(11) / 10)
    got = measure.impedance(wire, "plain", tmp_path, frequencies, "short", "z_short")
    assert got == pytest.approx(np.full(11, 100.0), rel=1e-9, abs=0)


@pytest.mark.parametrize("frequencies, message", [
    (1e6 * 10 ** (np.arange(3) / 10.5), "whole points per decade"),
    (1e6 * 10 ** (np.arange(3) / (10 + 2e-6)), "whole points per decade"),
    (1e6 * 10 ** (np.arange(3) / (10 + 0.5e-6)), "ngspice swept other frequencies"),
    ([1e6, 1e7, 1e9], "whole points per decade"),
])
def test_impedance_rejects_other_sweeps(tmp_path, frequencies, message):
    # 10 + 2e-6 points per decade lies past the 1e-6 tolerance; 10 + 0.5e-6 passes it, and ngspice's dec 10
    # sweep then drifts 2.3e-8 from the asked frequency by the third point
    wire = write_wire(tmp_path, ".subckt plain near far\nR1 near far 100\n.ends\n")
    with pytest.raises(MeasureError, match=message):
        measure.impedance(wire, "plain", tmp_path, frequencies, "short", "z_short")


def test_impedance_rejects_other_far_end(tmp_path):
    with pytest.raises(MeasureError, match="open or short"):
        measure.impedance("wire.sp", "plain", tmp_path, [1e6], "load", "z_load")


def test_resistance_without_operating_point_raises(tmp_path, monkeypatch):
    wire = write_wire(tmp_path, ".subckt plain near far\nR1 near far 100\n.ends\n")
    run = decks.run

    # the deck's .op swapped for an .ac point, so the raw file holds an ac plot only
    def ac_only(text, workdir, name, raw_file=False):
        assert text.count(".op") == 1
        return run(text.replace(".op", ".ac lin 1 1e6 1e6"), workdir, name, raw_file)

    monkeypatch.setattr(decks, "run", ac_only)
    with pytest.raises(MeasureError, match="no operating point of v\\(near\\)"):
        measure.resistance(wire, "plain", tmp_path)


def test_resistance_without_near_node_raises(tmp_path, monkeypatch):
    # an operating point of another circuit: v(top), v(mid) and i(v1)
    raw = Path(__file__).parent / "cases" / "decks" / "divider_op.raw"
    monkeypatch.setattr(decks, "run", lambda *arguments, **options: ("", raw))
    with pytest.raises(MeasureError, match="no operating point of v\\(near\\)"):
        measure.resistance("wire.sp", "plain", tmp_path)


def test_elmore_of_loaded_ladder(tmp_path):
    r, c, load = 500.0, 200e-15, 10e-15
    wire = write_wire(tmp_path, decks.pi_ladder("rc", 50, r, 0.0, c)
                      + f".subckt loaded near far\nX1 near far rc\nCload far 0 {load:g}\n.ends\n")
    got = measure.elmore(wire, "loaded", tmp_path, r, c + load, 0.0)

    # 500 ohm x 200 fF / 2 = 50 ps, 500 ohm x 10 fF = 5 ps
    assert got == pytest.approx(55e-12, rel=0.005, abs=0)


def test_elmore_of_a_lump_by_hand(tmp_path):
    # 1/H = 1 + j omega R C exactly
    r, c = 1000.0, 100e-15
    wire = write_wire(tmp_path, f".subckt lump near far\nR1 near far {r:g}\nC1 far 0 {c:g}\n.ends\n")
    assert measure.elmore(wire, "lump", tmp_path, r, c, 0.0) == pytest.approx(r * c, rel=1e-9, abs=0)


def test_elmore_of_a_short_wide_ringing_ladder(tmp_path):
    # met5 3.2 um by 100 um: 0.89 ohm, 9.8 fF and 47 pH, whose step response rings with a Q near 78
    r, c, l = 0.89, 9.8e-15, 47e-12
    wire = write_wire(tmp_path, decks.pi_ladder("wide", 200, r, l, c))
    assert measure.elmore(wire, "wide", tmp_path, r, c, l) == pytest.approx(r * c / 2, rel=1e-5, abs=0)


@pytest.mark.parametrize("short_by, passes", [(9.5, True), (10.5, False)])
def test_elmore_phase_limit(tmp_path, short_by, passes):
    # a lumped R C given short_by times too small puts omega R C at 1e-3 x short_by, against a limit of 1e-2
    r, c = 1000.0, 100e-15
    wire = write_wire(tmp_path, f".subckt lump near far\nR1 near far {r:g}\nC1 far 0 {c:g}\n.ends\n")
    if passes:
        assert measure.elmore(wire, "lump", tmp_path, r, c / short_by, 0.0) == pytest.approx(r * c, rel=1e-9, abs=0)
    else:
        with pytest.raises(MeasureError, match="at most 0.01"):
            measure.elmore(wire, "lump", tmp_path, r, c / short_by, 0.0)


def test_elmore_without_its_value_fails(tmp_path, monkeypatch):
    raw = Path(__file__).parent / "cases" / "decks" / "divider_op.raw"
    monkeypatch.setattr(decks, "run", lambda *arguments, **options: ("", raw))
    with pytest.raises(MeasureError, match="v\\(far\\)"):
        measure.elmore("wire.sp", "plain", tmp_path, 1.0, 1e-15, 0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_grid_points_stop_each_at_its_own_settle_time(order):
    # 500 ohm, 100 fF, no inductance; stop = 10 ps + ramp / 0.8 + 8 tau,
    # tau = Rs (C + Cl) + R C / 2 + R Cl
    slow, fast = Point(2000, 100e-12, 50e-15), Point(50, 10e-12, 1e-15)
    # slow: 300 + 25 + 25 = 350 ps, stop 10 + 125 + 2800 = 2935 ps
    # fast: 5.05 + 25 + 0.5 = 30.55 ps, stop 10 + 12.5 + 244.4 = 266.9 ps
    assert measure.settle_time(slow, 500.0, 100e-15, 0.0) == pytest.approx(2935e-12, rel=1e-12, abs=0)
    assert measure.settle_time(fast, 500.0, 100e-15, 0.0) == pytest.approx(266.9e-12, rel=1e-12, abs=0)
    points = (slow, fast)[::order]
    lines, names = measure.grid_points(points, 500.0, 100e-15, 0.0)
    assert names == ["delay_0", "slew_0", "delay_1", "slew_1"]
    assert lines[0] == f"* {points[0].name}"
    stops = [float(line.split()[2]) for line in lines if line.startswith("tran ")]
    steps = [float(line.split()[4]) for line in lines if line.startswith("tran ")]
    expected = [2935e-12 if point is slow else 266.9e-12 for point in points]
    assert stops == pytest.approx(expected, rel=1e-5)
    assert steps == pytest.approx([stop / measure.GRID_DIVISIONS for stop in expected], rel=1e-5)


def test_grid_of_lumped_rc(tmp_path):
    r, c = 500.0, 100e-15
    wire = write_wire(tmp_path, f".subckt lump near far\nR1 near far {r:g}\nC1 far 0 {c:g}\n.ends\n")
    step_like, ramped = Point(2000, 10e-12, 50e-15), Point(50, 100e-12, 1e-15)
    got = measure.grid(wire, "lump", tmp_path, r, c, 0.0, points=(step_like, ramped))

    # one pole of (2000 + 500) ohm x (100 + 50) fF = 375 ps; a step gives ln 2 x 375 = 260 ps
    tau = (2000 + r) * (c + 50e-15)
    delay, slew = ramp_response(tau, step_like.ramp_s)
    assert delay == pytest.approx(math.log(2) * tau, rel=0.002, abs=0)
    assert slew == pytest.approx(math.log(4) * tau, rel=1e-9, abs=0)
    assert got[step_like.name][0] == pytest.approx(delay, rel=1e-3, abs=0)
    assert got[step_like.name][1] == pytest.approx(slew, rel=1e-3, abs=0)

    # (50 + 500) ohm x (100 + 1) fF = 55.6 ps under a 125 ps ramp: the output crosses 20 % inside the ramp
    delay, slew = ramp_response((50 + r) * (c + 1e-15), ramped.ramp_s)
    assert got[ramped.name][0] == pytest.approx(delay, rel=1e-3, abs=0)
    assert got[ramped.name][1] == pytest.approx(slew, rel=1e-3, abs=0)


@pytest.mark.parametrize("rows", [[("a", 1.0), ("b", -3.0)], [("b", -3.0), ("a", 1.0)]])
def test_worst_abs_in_both_orders(rows):
    assert measure.worst_abs(rows) == ("b", -3.0)


@pytest.mark.parametrize("rows", [[], [("a", math.nan)], [("a", 1.0), ("b", math.inf)]])
def test_worst_abs_needs_finite_rows(rows):
    with pytest.raises(measure.MeasureError):
        measure.worst_abs(rows)


def check_lumped_rc_by_hand(check, wire, folder, r, tolerance):
    # one pole, so the finer run is the analytic ramp response; grid values 0.1 ps and 1 % off in delay give
    # those errors, and exact slews none
    c = 50e-15
    exact = {}
    for name in measure.STEP_CHECK_POINTS:
        point = measure.point(name)
        exact[name] = ramp_response((point.source_ohm + r) * (c + point.load_f), point.ramp_s)
    values = {name: (delay + 0.1e-12 if delay < 40e-12 else delay * 1.01, slew)
              for name, (delay, slew) in exact.items()}
    rows = check(wire, "lump", folder, r, c, 0.0, values)
    assert [row[:2] for row in rows] == [[name, quantity] for name in measure.STEP_CHECK_POINTS
                                         for quantity in ("delay", "slew")]
    for name, quantity, kind, error in rows:
        reference = exact[name][0 if quantity == "delay" else 1]
        assert kind == ("pct" if reference >= 40e-12 else "ps")
        expected = 0.0 if quantity == "slew" else (1.0 if kind == "pct" else 0.1)
        assert error == pytest.approx(expected, abs=tolerance)


def test_step_check_of_lumped_rc_by_hand(tmp_path):
    # delays 19.7, 32.1 and 53.1 ps and slews 38.9, 63.6 and 106 ps, each clear of 40 ps
    wire = write_wire(tmp_path, ".subckt lump near far\nR1 near far 500\nC1 far 0 50f\n.ends\n")
    check_lumped_rc_by_hand(measure.step_check, wire, tmp_path, 500.0, 0.005)


def test_section_check_runs_the_finer_deck_by_hand(tmp_path):
    # the finer deck is a lumped R C of its own, 1000 ohm against the grid deck's 500, at the grid's steps
    write_wire(tmp_path, ".subckt lump near far\nR1 near far 500\nC1 far 0 50f\n.ends\n")
    finer = write_wire(tmp_path, ".subckt lump near far\nR1 near far 1000\nC1 far 0 50f\n.ends\n", "finer.sp")
    check_lumped_rc_by_hand(measure.section_check, finer, tmp_path, 1000.0, 0.01)
    assert (tmp_path / "section_check.sp").read_text().count(f".include {finer}") == 1
    # one transient a point, at the grid's own steps
    deck = (tmp_path / "section_check.sp").read_text()
    trans = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
    assert len(trans) == len(measure.STEP_CHECK_POINTS)
    assert [float(stop) / float(step) for _, step, stop, _, _ in trans] == pytest.approx([measure.GRID_DIVISIONS] * 3, rel=1e-5)


def test_section_check_needs_each_point(tmp_path):
    wire = write_wire(tmp_path, ".subckt lump near far\nR1 near far 500\nC1 far 0 100f\n.ends\n")
    with pytest.raises(MeasureError, match="no value at rs50_tr10_cl1"):
        measure.section_check(wire, "lump", tmp_path, 500.0, 100e-15, 0.0,
                              {"rs400_tr15_cl1": (1e-11, 1e-11), "rs1000_tr8_cl1": (1e-11, 1e-11)})
    assert not (tmp_path / "section_check.sp").exists()


def test_step_check_needs_each_point(tmp_path):
    wire = write_wire(tmp_path, ".subckt lump near far\nR1 near far 500\nC1 far 0 100f\n.ends\n")
    with pytest.raises(MeasureError, match="no value at rs400_tr15_cl1"):
        measure.step_check(wire, "lump", tmp_path, 500.0, 100e-15, 0.0,
                           {"rs50_tr10_cl1": (1e-11, 1e-11), "rs1000_tr8_cl1": (1e-11, 1e-11)})


@pytest.mark.parametrize("name, quantity, share, caught", [
    ("rs50_tr10_cl1", "delay", 0.99, False), ("rs50_tr10_cl1", "delay", 1.01, True),
    ("rs1000_tr8_cl1", "delay", 0.99, False), ("rs1000_tr8_cl1", "delay", 1.01, True),
])
def test_step_check_catches_a_grid_value_just_past_a_tenth_of_the_bound(tmp_path, name, quantity, share, caught):
    # the lumped R C: 50 ohm and 10 ps give a delay under 40 ps, judged in ps; 1000 ohm and 8 ps one above, in %
    wire = write_wire(tmp_path, ".subckt lump near far\nR1 near far 500\nC1 far 0 50f\n.ends\n")
    points = [measure.point(point) for point in measure.STEP_CHECK_POINTS]
    held = measure.grid(wire, "lump", tmp_path, 500.0, 50e-15, 0.0, points)
    rows = measure.step_check(wire, "lump", tmp_path, 500.0, 50e-15, 0.0, held)
    assert all(measure.within(row[2], row[3], measure.STEP_CHECK_SCALE) for row in rows)

    exact = {row[0] + row[1]: row for row in rows}[name + quantity]
    finer = measure.grid(wire, "lump", tmp_path, 500.0, 50e-15, 0.0, [measure.point(name)], "finer",
                         measure.STEP_CHECK_DIVISIONS)[name][0]
    limit = measure.bound(exact[2]) * measure.STEP_CHECK_SCALE
    moved = finer + share * limit * (1e-12 if exact[2] == "ps" else finer / 100)
    values = dict(held, **{name: (moved, held[name][1])})
    rows = measure.step_check(wire, "lump", tmp_path, 500.0, 50e-15, 0.0, values)
    missed = [row[:2] for row in rows if not measure.within(row[2], row[3], measure.STEP_CHECK_SCALE)]
    assert missed == ([[name, quantity]] if caught else [])


@pytest.mark.parametrize("phase, passes", [(-1e-9, False), (0.0, False), (1e-9, True)])
def test_elmore_phase_just_above_and_at_zero(tmp_path, monkeypatch, phase, passes):
    # 1/H = 1 + j phase, so omega times the delay is the phase
    monkeypatch.setattr(decks, "run", lambda *arguments, **options: ("", tmp_path / "elmore.raw"))
    monkeypatch.setattr(decks, "read_raw", lambda raw: {"ac": {"v(far)": np.array([1 / complex(1.0, phase)])}})
    frequency = measure.quasi_static_frequency(1000.0, 100e-15, 0.0)
    if passes:
        delay = measure.elmore("wire.sp", "lump", tmp_path, 1000.0, 100e-15, 0.0)
        assert delay == pytest.approx(phase / (2 * math.pi * frequency), rel=1e-9, abs=0)
    else:
        with pytest.raises(MeasureError, match="must lie above 0"):
            measure.elmore("wire.sp", "lump", tmp_path, 1000.0, 100e-15, 0.0)


@pytest.mark.parametrize("beta_l, passes", [(-1e-6, False), (0.0, False), (1e-6, True)])
def test_lowfreq_beta_just_above_and_at_zero(tmp_path, monkeypatch, beta_l, passes):
    # ends of a line of gamma l = 0.1 + j beta l and 50 ohm
    gamma_l, z0, length = complex(0.1, beta_l), 50.0, 100.0
    ends = {"open": z0 / cmath.tanh(gamma_l), "short": z0 * cmath.tanh(gamma_l)}
    monkeypatch.setattr(measure, "impedance", lambda wire, subckt, workdir, frequencies, end, name: [ends[end]])
    if passes:
        alpha, beta = measure.lowfreq_alpha_beta("wire.sp", "line", tmp_path, 1e6, length)
        assert (alpha, beta) == (pytest.approx(0.1 / length, rel=1e-9), pytest.approx(beta_l / length, rel=1e-6))
    else:
        with pytest.raises(MeasureError, match="off the principal branch"):
            measure.lowfreq_alpha_beta("wire.sp", "line", tmp_path, 1e6, length)


def test_settle_time_with_inductance_by_hand():
    # 100 ohm, 99 fF and 1 nH driven by 50 ohm and 10 ps into 1 fF:
    # tau = 50 x 100 fF + 100 x 99 fF / 2 + 100 x 1 fF + sqrt(1 nH x 100 fF) = 5 + 4.95 + 0.1 + 10 = 20.05 ps
    # stop = 10 ps + 12.5 ps + 8 tau = 182.9 ps
    point = Point(50, 10e-12, 1e-15)
    assert measure.settle_time(point, 100.0, 99e-15, 1e-9) == pytest.approx(182.9e-12, rel=1e-12, abs=0)
