import pytest

from zirc import jobs
from zirc.cells import bench, capacitance, enable, interpolate, run, tables
from zirc.cells.capacitance import CapacitanceError
from zirc.cells.interpolate import InterpolationError
from zirc.cells.run import CellError
from zirc.cells.tables import BETWEEN_PCT, BETWEEN_S, TableError
from zirc.cells.bench import ARCS_PCT, ARCS_S

SLEWS, LOADS = [1.0, 2.0, 4.0], [10.0, 20.0, 50.0]
# 3 s^2 + 7 l + 11 s l at the grid: no two corners alike and no plane
VALUES = [[183.0, 363.0, 903.0], [302.0, 592.0, 1462.0], [558.0, 1068.0, 2598.0]]


def ps(value):
    return value * 1e-12


def fF(value):
    return value * 1e-15


def bilinear(slew, load):
    return interpolate.bilinear(SLEWS, LOADS, VALUES, slew, load)


# interpolate

def test_bilinear_between_grid_points_in_both_axes():
    # weights 3/16, 1/16, 9/16, 3/16 on corners 183, 302, 363, 592
    assert bilinear(1.25, 17.5) == pytest.approx(368.375, rel=1e-9, abs=0)


def test_bilinear_in_the_last_interval_of_both_axes():
    # weights 1/24, 3/24, 5/24, 15/24 on corners 592, 1068, 1462, 2598
    assert bilinear(3.5, 45.0) == pytest.approx(2086.5, rel=1e-9, abs=0)
    assert bilinear(4.0, 35.0) == pytest.approx((1068.0 + 2598.0) / 2, rel=1e-9, abs=0)


def test_bilinear_at_every_grid_point():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(slew, load) == pytest.approx(VALUES[i][j], rel=1e-12, abs=0)


@pytest.mark.parametrize("slew, load", [(0.99, 20.0), (4.01, 20.0), (2.0, 9.9), (2.0, 50.1), (0.5, 60.0)])
def test_bilinear_outside_the_index_raises(slew, load):
    with pytest.raises(InterpolationError):
        bilinear(slew, load)


def test_bilinear_of_a_wrong_shape_raises():
    with pytest.raises(InterpolationError):
        interpolate.bilinear(SLEWS, LOADS[:2], [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]], 1.5, 15.0)
    with pytest.raises(InterpolationError):
        interpolate.bilinear(SLEWS, LOADS, VALUES[:2], 1.5, 15.0)


# between-point target

def test_miss_just_inside_and_just_past_the_share():
    reference = 10 * BETWEEN_S / (BETWEEN_PCT / 100)
    target = BETWEEN_PCT / 100 * reference
    for sign in (1, -1):
        assert tables.miss(reference, reference + sign * 0.99 * target) < 1
        assert tables.miss(reference, reference + sign * 1.01 * target) > 1


def test_miss_just_inside_and_just_past_the_time_floor():
    reference = BETWEEN_S / (BETWEEN_PCT / 100) / 10
    for sign in (1, -1):
        assert tables.miss(reference, reference + sign * 0.99 * BETWEEN_S) < 1
        assert tables.miss(reference, reference + sign * 1.01 * BETWEEN_S) > 1


def made_up_rows():
    # delays and transitions at a 2 by 3 grid and the centres of its two intervals
    slews, loads = [ps(10), ps(30)], [fF(1), fF(5), fF(21)]
    delay = [[100, 140, 300], [120, 170, 340]]
    transition = [[20, 40, 100], [30, 50, 110]]
    rows = [{"slew": slew, "load": load, "delay": ps(delay[i][j]), "transition": ps(transition[i][j])}
            for i, slew in enumerate(slews) for j, load in enumerate(loads)]
    centres = tables.grid_points(slews, loads)[len(rows):]
    # centre 0: delay on the table (132.5 ps), transition 1.5 ps above its 35 ps; centre 1: delay 12.5 ps
    # above its 237.5 ps, 2.5 % of 250 ps being 6.25 ps, transition on the table
    rows.append({"slew": centres[0][0], "load": centres[0][1], "delay": ps(132.5), "transition": ps(36.5)})
    rows.append({"slew": centres[1][0], "load": centres[1][1], "delay": ps(250.0), "transition": ps(75.0)})
    return slews, loads, rows


def test_between_ratios_of_a_made_up_table():
    slews, loads, rows = made_up_rows()
    ratios = tables.between_ratios(slews, loads, rows, ["delay", "transition"])
    assert [(i, j) for i, j, _ in ratios] == [(0, 0), (0, 1)]
    assert [ratio for _, _, ratio in ratios] == pytest.approx([1.5, 2.0], rel=1e-6, abs=0)

    ratios = tables.between_ratios(slews, loads, rows, ["delay"])
    assert [ratio for _, _, ratio in ratios] == pytest.approx([0.0, 2.0], abs=1e-6)
    assert [(i, j) for i, j, _ in tables.between_misses(slews, loads, rows, ["delay"])] == [(0, 1)]
    assert [(i, j) for i, j, _ in tables.between_misses(slews, loads, rows, ["delay", "transition"])] == [(0, 0),
                                                                                                         (0, 1)]


def test_a_missing_centre_or_grid_point_raises():
    slews, loads, rows = made_up_rows()
    with pytest.raises(TableError):
        tables.between_ratios(slews, loads, rows[:-1], ["delay"])
    with pytest.raises(TableError):
        tables.between_ratios(slews, loads, rows[1:], ["delay"])


def test_refined_adds_the_middle_of_each_missed_interval_only():
    slews, loads = [1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 40.0]
    assert tables.refined(slews, loads, [(1, 0, 3.0)]) == ([1.0, 2.0, 3.0, 4.0, 8.0], [10.0, 15.0, 20.0, 40.0])
    assert tables.refined(slews, loads, [(0, 1, 1.2), (2, 1, 1.1)]) == ([1.0, 1.5, 2.0, 4.0, 6.0, 8.0],
                                                                         [10.0, 20.0, 30.0, 40.0])
    assert tables.refined(slews, loads, []) == (slews, loads)


def test_grid_points_then_centres():
    assert tables.grid_points([1.0, 2.0, 4.0], [10.0, 20.0]) == [
        (1.0, 10.0), (1.0, 20.0), (2.0, 10.0), (2.0, 20.0), (4.0, 10.0), (4.0, 20.0), (1.5, 15.0), (3.0, 15.0)]


@pytest.mark.parametrize("arc, rise, fall", [
    ({"type": "combinational", "sense": "positive_unate"}, True, False),
    ({"type": "combinational", "sense": "negative_unate"}, False, True),
    ({"type": "three_state_enable", "enable_rises": True}, True, True),
    ({"type": "three_state_enable", "enable_rises": False}, False, False),
    ({"type": "three_state_disable", "enable_rises": True}, False, False),
    ({"type": "three_state_disable", "enable_rises": False}, True, True),
])
def test_input_rises(arc, rise, fall):
    assert tables.input_rises(arc, "rise") is rise
    assert tables.input_rises(arc, "fall") is fall


# worst and greatest

def test_slowest_side_state_in_both_orders():
    first, second = {"B": 1, "C": 0}, {"B": 0, "C": 1}
    assert run.slowest([first, second], [ps(90), ps(110)]) == second
    assert run.slowest([first, second], [ps(110), ps(90)]) == first


@pytest.mark.parametrize("candidates, delays", [([{"B": 1}, {"B": 0}], [ps(90)]), ([{"B": 1}], [ps(90), ps(110)]),
                                                ([], [])])
def test_slowest_of_unpaired_lists_raises(candidates, delays):
    with pytest.raises(CellError):
        run.slowest(candidates, delays)


def test_greatest_capacitance_by_mean_in_both_orders():
    # the first has the larger rise and the smaller mean
    first = {"rise": fF(3.0), "fall": fF(1.0), "side": {"A": 0}}
    second = {"rise": fF(2.5), "fall": fF(2.0), "side": {"A": 1}}
    assert capacitance.greatest([first, second]) == second
    assert capacitance.greatest([second, first]) == second
    third = dict(second, rise=fF(1.5), side={"A": 1, "B": 1})
    assert capacitance.greatest([first, third]) == first
    assert capacitance.greatest([third, first]) == first


def test_greatest_of_nothing_raises():
    with pytest.raises(CapacitanceError):
        capacitance.greatest([])


# disable checks

def test_ratio_just_inside_and_just_past_the_share_and_the_floor():
    large = 10 * ARCS_S / (ARCS_PCT / 100)
    small = ARCS_S / (ARCS_PCT / 100) / 10
    for sign in (1, -1):
        assert bench.arcs_ratio(large, large + sign * 0.99 * ARCS_PCT / 100 * large) < 1
        assert bench.arcs_ratio(large, large + sign * 1.01 * ARCS_PCT / 100 * large) > 1
        assert bench.arcs_ratio(small, small + sign * 0.99 * ARCS_S) < 1
        assert bench.arcs_ratio(small, small + sign * 1.01 * ARCS_S) > 1


def test_check_points():
    assert bench.middle_points([1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 40.0]) == [
        ("grid point", 2.0, 20.0), ("between points", 3.0, 30.0)]
    assert bench.middle_points([1.0, 2.0], [10.0, 20.0]) == [
        ("grid point", 1.0, 10.0), ("between points", 1.5, 15.0)]


def test_enable_check_points():
    assert enable.check_points([1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 40.0]) == [
        ("lightest load, least slew", 1.0, 10.0), ("lightest load, greatest slew", 8.0, 10.0),
        ("grid point", 2.0, 20.0), ("between points", 3.0, 30.0)]
    # on the run's grids, whose ends no refinement moves: 10 ps and 3000 ps into 0.5 fF
    found = enable.check_points(list(run.INITIAL_SLEWS_S), list(run.INITIAL_LOADS_F))
    assert [(slew, load) for _, slew, load in found[:2]] == [(10e-12, 0.5e-15), (3e-9, 0.5e-15)]


@pytest.mark.parametrize("table_ps, misses", [(105.01, True), (104.99, False), (94.99, True), (95.01, False)])
def test_the_enable_runs_judge_at_five_percent(table_ps, misses):
    assert (bench.arcs_ratio(ps(100.0), ps(table_ps)) > 1) == misses


@pytest.mark.parametrize("table_ps, misses", [(22.01, True), (21.99, False), (17.99, True), (18.01, False)])
def test_the_enable_runs_judge_at_two_picoseconds_below_forty(table_ps, misses):
    assert (bench.arcs_ratio(ps(20.0), ps(table_ps)) > 1) == misses


def test_an_unknown_preparation_raises():
    with pytest.raises(ValueError):
        enable.control("floating")
    assert enable.control("held").startswith("0 1 ") and enable.control("brief").startswith("0 0 ")


def test_the_writer_and_the_run_lie_outside_the_reach_of_the_measurements():
    # a writer change reruns no ngspice deck, and a changed deck template reruns its tables
    for kind in ("cell_side", "cell_table", "cell_pins", "cell_disable", "cell_enable"):
        assert not {"cells.liberty", "cells.run", "cells.report", "cells.choice", "publish", "wires"} & set(
            jobs.job_modules(kind)), kind
    assert "cells.tables" in jobs.job_modules("cell_table")
    files = [path.name for path in jobs.reach_files(jobs.job_reach("cell_table"), jobs.PACKAGE)]
    assert "cell_tran.sp" in files and "cell_disable_check.sp" not in files
    files = [path.name for path in jobs.reach_files(jobs.job_reach("cell_disable"), jobs.PACKAGE)]
    assert "cell_disable_check.sp" in files
    files = [path.name for path in jobs.reach_files(jobs.job_reach("cell_enable"), jobs.PACKAGE)]
    # the enable runs prepare Z in their own deck, apart from the tables' preparation
    assert "cell_enable_check.sp" in files and "cells.threestate" not in jobs.job_modules("cell_enable")
