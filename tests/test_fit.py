import cmath
import json
import math
import re
import warnings
from pathlib import Path

import numpy as np
import pytest

from zirc import decks, fit, measure
from zirc.fit import Cell, FitError

KNOWN = dict(r1=0.5, l1=0.4e-12, c1=0.2e-15, r2=2.0, l2=20e-12, c2=0.5e-15, g2=4.4e-6)
FREQUENCIES = np.array([1e8, 1e9, 1e10])
MET3_FIT_INPUTS = Path(__file__).parent / "cases" / "fit" / "met3_w0p30_fit_inputs.json"
# R2 and L2 of met3 0.30 um trade along a flat valley of the residual, where the bounded search ends 7e-4 from the
# unbounded one of the run
SAME_MINIMUM = 2e-3


def asymptotes(r1, l1, c1, r2, l2, c2, g2):
    # band-end values of a Type-I cell in closed form
    low = {"r": r1 * r2 / (r1 + r2), "l": l1 + l2 * r1 ** 2 / (r1 + r2) ** 2, "c": c1, "g": 0.0}
    high = {"r": r1, "l": l1, "c": c1 * c2 / (c1 + c2), "g": g2 * c1 ** 2 / (c1 + c2) ** 2}
    return low, high


def closed_form(r, l, c, c_end, length, frequencies):
    # plain line between two halves of the end capacitance, by the transformed load
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    series, shunt = r + 1j * omega * l, 1j * omega * c
    z0, tangent = np.sqrt(series / shunt), np.tanh(np.sqrt(series * shunt) * length)
    end = 1j * omega * c_end / 2
    if c_end == 0:
        return z0 / tangent, z0 * tangent
    load = 1 / end
    through = z0 * (load + z0 * tangent) / (z0 + load * tangent)
    return 1 / (1 / through + end), 1 / (1 / (z0 * tangent) + end)


def relative(got, want):
    return np.max(np.abs(np.asarray(got) / np.asarray(want) - 1))


def test_regress_hand_line():
    lengths = fit.FIT_LENGTHS_UM
    slope, intercept = fit.regress(lengths, [0.5 * length + 12.0 for length in lengths])
    assert slope == pytest.approx(0.5, rel=1e-12, abs=0)
    assert intercept == pytest.approx(12.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("lengths, values", [
    ([50.0], [1.0]), ([50.0, 200.0], [1.0]), ([50.0, 200.0], [1.0, math.nan]), ([50.0, 200.0], [1.0, math.inf]),
])
def test_regress_rejects_bad_points(lengths, values):
    with pytest.raises(FitError, match="two or more finite points"):
        fit.regress(lengths, values)


def test_per_unit_hand_line():
    lengths = np.array(fit.FIT_LENGTHS_UM)
    got = fit.per_unit(lengths, 0.5 * lengths + 3.0, 0.2e-15 * lengths + 5e-15)
    assert got.r == pytest.approx(0.5, rel=1e-12, abs=0)
    assert got.c == pytest.approx(0.2e-15, rel=1e-12, abs=0)
    assert got.r_end == pytest.approx(3.0, rel=1e-9, abs=0)
    assert got.c_end == pytest.approx(5e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("r_slope, c_slope", [
    (-0.5, 0.2e-15), (0.0, 0.2e-15), (0.5, -0.2e-15),
    (0.5, 0.0),
])
def test_per_unit_rejects_non_positive_slope(r_slope, c_slope):
    lengths = np.array(fit.FIT_LENGTHS_UM)
    with pytest.raises(FitError, match="regression gives"):
        fit.per_unit(lengths, r_slope * lengths + 3.0, c_slope * lengths + 5e-15)


def test_initial_cell_returns_known_cell():
    cell = fit.initial_cell(*asymptotes(**KNOWN))
    assert cell.dropped == []
    for name, value in KNOWN.items():
        assert getattr(cell, name) == pytest.approx(value, rel=1e-9, abs=0), name


@pytest.mark.parametrize("ratio", [1 + 0.999e-3, 1 - 0.999e-3])
def test_initial_cell_drops_series_pair_within_agreement(ratio):
    low, high = asymptotes(**KNOWN)
    high["r"] = low["r"] * ratio
    cell = fit.initial_cell(low, high)
    assert cell.r2 is None and cell.l2 is None
    assert cell.dropped == ["r2", "l2"]
    assert cell.r1 == high["r"]
    assert cell.c2 == pytest.approx(KNOWN["c2"], rel=1e-9, abs=0)


def test_initial_cell_keeps_series_pair_past_agreement():
    low, high = asymptotes(**KNOWN)
    high["r"] = low["r"] * (1 + 1.001e-3)
    cell = fit.initial_cell(low, high)
    assert cell.dropped == []
    # R2 = R(0) R(inf) / (R(inf) - R(0)) = R(0) x 1.001001 / 0.001001
    assert cell.r2 == pytest.approx(low["r"] * (1 + 1.001e-3) / 1.001e-3, rel=1e-6, abs=0)
    assert cell.l2 > 0


def test_initial_cell_refuses_series_pair_falling_with_frequency():
    # R(inf) below R(0) past the agreement would need a negative R2
    low, high = asymptotes(**KNOWN)
    high["r"] = low["r"] * (1 - 1.001e-3)
    with pytest.raises(FitError, match="not positive"):
        fit.initial_cell(low, high)


@pytest.mark.parametrize("ratio", [1 + 0.999e-3, 1 - 0.999e-3])
def test_initial_cell_drops_shunt_pair_within_agreement(ratio):
    low, high = asymptotes(**KNOWN)
    high["c"] = low["c"] * ratio
    cell = fit.initial_cell(low, high)
    assert cell.c2 is None and cell.g2 is None
    assert cell.dropped == ["c2", "g2"]
    assert cell.c1 == low["c"]
    assert cell.r2 == pytest.approx(KNOWN["r2"], rel=1e-9, abs=0)


def test_initial_cell_keeps_shunt_pair_past_agreement():
    low, high = asymptotes(**KNOWN)
    high["c"] = low["c"] * (1 - 1.001e-3)
    cell = fit.initial_cell(low, high)
    assert cell.dropped == []
    # C2 = C(0) C(inf) / (C(0) - C(inf)) = C(0) x 0.998999 / 0.001001
    assert cell.c2 == pytest.approx(low["c"] * (1 - 1.001e-3) / 1.001e-3, rel=1e-6, abs=0)
    assert cell.g2 > 0


def test_initial_cell_refuses_shunt_pair_rising_with_frequency():
    # C(inf) above C(0) past the agreement would need a negative C2
    low, high = asymptotes(**KNOWN)
    high["c"] = low["c"] * (1 + 1.001e-3)
    with pytest.raises(FitError, match="not positive"):
        fit.initial_cell(low, high)


@pytest.mark.parametrize("c_end", [0.0, 30e-15])
def test_line_impedance_against_closed_form(c_end):
    r, l, c = KNOWN["r1"], KNOWN["l1"], KNOWN["c1"]
    got = fit.line_impedance(Cell(r1=r, l1=l, c1=c), c_end, 1000.0, FREQUENCIES)
    want = closed_form(r, l, c, c_end, 1000.0, FREQUENCIES)
    assert relative(got[0], want[0]) < 1e-10
    assert relative(got[1], want[1]) < 1e-10


def test_line_impedance_stays_finite_on_a_long_line():
    # alpha l near 3000 at the top of the band, far past the overflow of cosh and sinh
    r, l, c, c_end, length = KNOWN["r1"], KNOWN["l1"], KNOWN["c1"], 30e-15, 1e6
    with np.errstate(over="raise", invalid="raise", divide="raise"):
        got = fit.line_impedance(Cell(r1=r, l1=l, c1=c), c_end, length, measure.BAND)
        want = closed_form(r, l, c, c_end, length, measure.BAND)
    assert relative(got[0], want[0]) < 1e-10
    assert relative(got[1], want[1]) < 1e-10


@pytest.mark.parametrize("cell", [
    Cell(r1=KNOWN["r1"], l1=KNOWN["l1"], c1=KNOWN["c1"]),
    Cell(**KNOWN),
], ids=["plain", "typeone"])
def test_line_impedance_against_fine_ladder(cell, tmp_path):
    length, c_end = 1000.0, 30e-15
    sections = decks.section_count(cell.r1, cell.c1, cell.l1, length)
    (tmp_path / "fine.sp").write_text(fit.trial_ladder(cell, c_end, length, length / sections, name="fine"))
    got = fit.line_impedance(cell, c_end, length, FREQUENCIES)
    for index, end in enumerate(("open", "short")):
        simulated = measure.impedance("fine.sp", "fine", tmp_path, FREQUENCIES, end, f"fine_{end}")
        assert relative(got[index], simulated) < 1e-3


def test_refine_recovers_known_cell():
    known = Cell(**KNOWN)
    c_end = 5e-15
    lengths = fit.FIT_LENGTHS_UM
    impedances = [fit.line_impedance(known, c_end, length, measure.BAND) for length in lengths]
    z_open, z_short = [pair[0] for pair in impedances], [pair[1] for pair in impedances]

    # each element started 5 % away, alternately high and low
    factors = (1.05, 0.95) * 4
    start = Cell(**{name: value * factor for (name, value), factor in zip(KNOWN.items(), factors)})
    refined, rms = fit.refine(start, c_end, lengths, z_open, z_short, measure.BAND)
    for name, value in KNOWN.items():
        assert getattr(refined, name) == pytest.approx(value, rel=1e-6, abs=0), name
    assert rms < 1e-9


def known_impedances():
    impedances = [fit.line_impedance(Cell(**KNOWN), 5e-15, length, measure.BAND) for length in fit.FIT_LENGTHS_UM]
    return [pair[0] for pair in impedances], [pair[1] for pair in impedances]


def test_refine_met3_fit_inputs_without_warning():
    data = json.loads(MET3_FIT_INPUTS.read_text())
    lengths = data["lengths_um"]
    z_open, z_short = ([np.array([complex(*value) for value in data[end][f"{length:g}"]]) for length in lengths]
                       for end in ("z_open", "z_short"))
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        refined, rms = fit.refine(Cell(**data["start"]), data["c_end"], lengths, z_open, z_short,
                                  data["frequencies_hz"])
    assert [str(warning.message) for warning in caught] == []
    assert refined.kept() == pytest.approx(data["cell"], rel=SAME_MINIMUM, abs=0)
    assert rms == pytest.approx(data["rms_residual"], rel=1e-4, abs=0)


@pytest.mark.parametrize("fault", ["nan", "overflow"])
def test_refine_fails_on_a_trial_without_finite_impedances(monkeypatch, fault):
    z_open, z_short = known_impedances()
    line_impedance = fit.line_impedance
    calls = []

    # the start is evaluated whole, every trial after it fails
    def faulty(cell, c_end, length, frequencies):
        calls.append(length)
        z = line_impedance(cell, c_end, length, frequencies)
        if len(calls) <= len(fit.FIT_LENGTHS_UM):
            return z
        if fault == "nan":
            return z[0] * math.nan, z[1]
        return z[0] * np.exp(np.full(len(frequencies), 1000.0)), z[1]

    monkeypatch.setattr(fit, "line_impedance", faulty)
    start = Cell(**dict(KNOWN, r1=KNOWN["r1"] * 1.05))
    with pytest.raises(FitError, match=r"the trial cell \(r1 [^)]*g2 [^)]*\) gives no finite residual"):
        fit.refine(start, 5e-15, fit.FIT_LENGTHS_UM, z_open, z_short, measure.BAND)
    assert len(calls) > len(fit.FIT_LENGTHS_UM)


@pytest.mark.parametrize("direction", [1, -1], ids=["start_high", "start_low"])
@pytest.mark.parametrize("beyond, inside", [(-0.02, True), (0.02, False)], ids=["just_inside", "just_past"])
def test_refine_just_inside_and_past_the_search_range(direction, beyond, inside):
    # R2 started away from the known cell by the search span and a little less or more
    z_open, z_short = known_impedances()
    start = Cell(**dict(KNOWN, r2=KNOWN["r2"] * math.exp(direction * (fit.SEARCH_SPAN + beyond))))
    if inside:
        refined, rms = fit.refine(start, 5e-15, fit.FIT_LENGTHS_UM, z_open, z_short, measure.BAND)
        assert refined.r2 == pytest.approx(KNOWN["r2"], rel=1e-6, abs=0)
        assert rms < 1e-9
        return
    # Least squares ends at the edge of the range, or, with numpy's AVX2 kernels from the high start, on the plateau
    # where R2 is so large that the pair does nothing (r2 15.9 kohm, rms 0.020). Both are refused.
    edge = rf"ended at the edge of its range: r2 from \S+ to \S+ \(ln {re.escape(f'{-direction * fit.SEARCH_SPAN:+.3f}')}\)$"
    plateau = r"kept pair does nothing in the band \(.*\): the r2 l2 pair moves R by \S+ %, no more than the 0.1 %"
    with pytest.raises(FitError, match=f"{edge}|{plateau}" if direction == 1 else edge):
        fit.refine(start, 5e-15, fit.FIT_LENGTHS_UM, z_open, z_short, measure.BAND)


def test_the_plateau_cell_of_the_avx2_kernels_is_refused():
    # the cell that least squares returned from the high start just past the range under numpy's AVX2 kernels
    plateau = Cell(r1=0.4054, l1=7.172e-13, c1=1.998e-16, r2=1.587e4, l2=3.584e-15, c2=4.705e-16, g2=4.514e-6)
    with pytest.raises(FitError, match=r"the r2 l2 pair moves R by \S+ %, no more than the 0.1 % at which a pair is "
                                       r"dropped$"):
        fit.check_pairs(plateau, measure.BAND)
    fit.check_pairs(Cell(**KNOWN), measure.BAND)


def test_pair_changes_by_hand():
    top = measure.BAND[-1]
    omega = 2 * math.pi * top
    # series branch 3 + 3j ohm at the top: R 0.84 there against 0.75 at the bottom
    cell = Cell(r1=1.0, l1=1e-12, c1=1e-15, r2=3.0, l2=3.0 / omega)
    # shunt c1 in series with g2 parallel c2, all of one admittance at the top: C 0.6 c1 there against c1 at the bottom
    shunt = Cell(r1=1.0, l1=1e-12, c1=1e-15, c2=1e-15, g2=omega * 1e-15)
    changes = fit.pair_changes(cell, measure.BAND)
    assert list(changes) == ["r2 l2"]
    assert changes["r2 l2"][0] == "R" and changes["r2 l2"][1] == pytest.approx(0.84 / 0.75 - 1, rel=1e-6)
    changes = fit.pair_changes(shunt, measure.BAND)
    assert list(changes) == ["c2 g2"]
    assert changes["c2 g2"][0] == "C" and changes["c2 g2"][1] == pytest.approx(1 / 0.6 - 1, rel=1e-6)


def pair_cell(series_change, shunt_change):
    # the pairs' changes across the band set by R2 and C2, each corner far inside the band
    omega = 2 * math.pi * math.sqrt(measure.BAND[0] * measure.BAND[-1])
    r1, c1 = 1.0, 1e-15
    return Cell(r1=r1, l1=1e-12, c1=c1, r2=r1 / series_change, l2=r1 / series_change / omega,
                c2=c1 / shunt_change, g2=omega * c1 / shunt_change)


@pytest.mark.parametrize("pair", ["r2 l2", "c2 g2"])
@pytest.mark.parametrize("factor, passes", [(1.02, True), (0.98, False)])
def test_check_pairs_just_inside_and_past_the_agreement(pair, factor, passes):
    settled = [0.5, 0.5]
    settled[pair == "c2 g2"] = fit.PAIR_AGREEMENT * factor
    cell = pair_cell(*settled)
    changes = fit.pair_changes(cell, measure.BAND)
    assert (changes[pair][1] > fit.PAIR_AGREEMENT) == passes
    assert fit.PAIR_AGREEMENT * 0.97 < changes[pair][1] < fit.PAIR_AGREEMENT * 1.03
    if passes:
        fit.check_pairs(cell, measure.BAND)
        return
    with pytest.raises(FitError, match=rf": the {pair} pair moves {changes[pair][0]} by \S+ %, no more than"):
        fit.check_pairs(cell, measure.BAND)


@pytest.mark.parametrize("order", [("r2 l2", "c2 g2"), ("c2 g2", "r2 l2")])
def test_check_pairs_names_each_pair_that_does_nothing(order):
    # one pair just past the agreement, the other far past it, in both orders
    changes = {order[0]: fit.PAIR_AGREEMENT * 0.5, order[1]: fit.PAIR_AGREEMENT * 0.05}
    with pytest.raises(FitError) as caught:
        fit.check_pairs(pair_cell(changes["r2 l2"], changes["c2 g2"]), measure.BAND)
    assert re.search(r"the r2 l2 pair moves R by \S+ %, the c2 g2 pair moves C by \S+ %", str(caught.value))


@pytest.mark.parametrize("name", ["r2", "g2"])
def test_check_pairs_refuses_a_cell_that_is_not_a_number(name):
    cell = pair_cell(0.5, 0.5)
    setattr(cell, name, math.nan)
    with pytest.raises(FitError, match="moves . by nan %"):
        fit.check_pairs(cell, measure.BAND)


@pytest.mark.parametrize("sign", [1, -1])
def test_check_inside_just_inside_and_past_the_edge(sign):
    start = np.log([0.157, 68.5])
    edge = fit.SEARCH_SPAN - fit.EDGE_MARGIN
    fit.check_inside(["r1", "r2"], start, start + [0.28, sign * (edge - 1e-9)])
    with pytest.raises(FitError, match=rf"r2 from 68.5 to \S+ \(ln {re.escape(f'{sign * edge:+.3f}')}\)$"):
        fit.check_inside(["r1", "r2"], start, start + [0.28, sign * (edge + 1e-9)])


@pytest.mark.parametrize("length, cell_length, count", [
    (3200.0, 160.0, 20), (3200.0, 159.99, 21), (3200.0, 1066.67, 3), (100.0, 160.0, 1),
])
def test_cell_count(length, cell_length, count):
    assert fit.cell_count(length, cell_length) == count


def test_asymptote_needs_two_short_lengths():
    r, l, c, frequency = KNOWN["r1"], KNOWN["l1"], KNOWN["c1"], 10e9
    omega = 2 * math.pi * frequency
    gamma = abs(cmath.sqrt((r + 1j * omega * l) * 1j * omega * c))

    # |gamma| l just under and just past 1 for the middle length
    for middle, enough in ((0.999 / gamma, True), (1.001 / gamma, False)):
        lengths = (50.0, middle, 3200.0)
        pairs = [closed_form(r, l, c, 0.0, length, [frequency]) for length in lengths]
        z_open, z_short = [pair[0][0] for pair in pairs], [pair[1][0] for pair in pairs]
        if not enough:
            with pytest.raises(FitError, match="fewer than two fit lengths"):
                fit.asymptote(lengths, z_open, z_short, frequency)
            continue
        got = fit.asymptote(lengths, z_open, z_short, frequency)
        assert got["r"] == pytest.approx(r, rel=1e-9, abs=0)
        assert got["l"] == pytest.approx(l, rel=1e-9, abs=0)
        assert got["c"] == pytest.approx(c, rel=1e-9, abs=0)
        assert abs(got["g"]) < 1e-9 * omega * c


def test_unresolved_fall_of_inductance_starts_l2_at_the_band_top():
    low, high = asymptotes(**KNOWN)
    low["l"] = high["l"] * (1 - 1e-6)
    with pytest.raises(FitError, match="not positive"):
        fit.initial_cell(low, high)
    cell = fit.initial_cell(low, high, top_hz=30e9)
    assert cell.l2 == pytest.approx(cell.r2 / (2 * math.pi * 30e9), rel=1e-12, abs=0)


def test_cell_series_by_hand():
    cell = Cell(**KNOWN)
    omega = 2 * math.pi * 1e10
    # R1 parallel to R2 + j omega L2, then j omega L1
    want = 1 / (1 / 0.5 + 1 / (2.0 + 1j * omega * 20e-12)) + 1j * omega * 0.4e-12
    assert fit.cell_series(cell, 1e10) == pytest.approx(want, rel=1e-12, abs=0)
    assert fit.cell_series(Cell(r1=0.5, l1=0.4e-12, c1=0.2e-15), 0.0) == 0.5


def test_network_series_by_hand():
    network = {"resistance": 0.2, "inductance": 0.6e-12, "branches": [(0.1, 0.03e-12)]}
    omega = 2 * math.pi * 2e10
    want = 0.2 + 1j * omega * 0.6e-12 + 1 / (1 / 0.1 + 1 / (1j * omega * 0.03e-12))
    assert fit.network_series(network, 2e10) == pytest.approx(want, rel=1e-12, abs=0)


@pytest.mark.parametrize("scale, column", [(1.0011, "r_low"), (0.9989, "r_low"), (1.0011, "c1")])
def test_element_errors_see_each_value(scale, column):
    network = {"resistance": 0.2, "inductance": 0.6e-12, "branches": []}
    cell = Cell(r1=0.2, l1=0.6e-12, c1=85e-18)
    clean = fit.element_errors(cell, network, 0.2, 85e-18, (1e6, 3e10))
    assert all(abs(value) < 1e-9 for value in clean.values())
    moved = {"r_low": Cell(r1=0.2 * scale, l1=0.6e-12, c1=85e-18), "c1": Cell(r1=0.2, l1=0.6e-12, c1=85e-18 * scale)}
    errors = fit.element_errors(moved[column], network, 0.2, 85e-18, (1e6, 3e10))
    assert abs(errors[column]) > fit.ELEMENT_AGREEMENT * 100
    assert errors[column] * (scale - 1) > 0


ELEMENTS = ("c1", "r_low", "r_high", "l_low", "l_high")


@pytest.mark.parametrize("name", ELEMENTS)
@pytest.mark.parametrize("sign", [1, -1])
def test_element_agreement_just_inside_and_past(name, sign):
    errors = dict.fromkeys(ELEMENTS, 0.0)
    assert fit.check_elements(dict(errors, **{name: sign * 0.0999})) == dict(errors, **{name: sign * 0.0999})
    with pytest.raises(FitError, match=name):
        fit.check_elements(dict(errors, **{name: sign * 0.1001}))
    with pytest.raises(FitError):
        fit.check_elements(dict(errors, **{name: math.nan}))


@pytest.mark.parametrize("quantity", ["r", "c"])
@pytest.mark.parametrize("rise, passes", [(1.01e-6, True), (0.99e-6, False)])
def test_per_unit_rise_threshold(quantity, rise, passes):
    # slope s over the span 3150 um against rise times the largest value s 3200 + 1e6
    lengths = np.array(fit.FIT_LENGTHS_UM)
    offset = 1e6
    slope = rise * offset / (3150.0 - rise * 3200.0)
    steep = 0.5 * lengths + 3.0 if quantity == "c" else 0.2e-15 * lengths + 5e-15
    shallow = slope * lengths + offset
    values = (shallow, steep) if quantity == "r" else (steep, shallow)
    if passes:
        fit.per_unit(lengths, *values)
    else:
        with pytest.raises(FitError, match="no real rise"):
            fit.per_unit(lengths, *values)


@pytest.mark.parametrize("which", ["open", "short"])
def test_refine_refuses_nan_impedances(which):
    cell = Cell(r1=KNOWN["r1"], l1=KNOWN["l1"], c1=KNOWN["c1"])
    z_open, z_short = fit.line_impedance(cell, 0.0, 200.0, FREQUENCIES)
    if which == "open":
        z_open = np.where(FREQUENCIES > 5e8, complex(math.nan, 0.0), z_open)
    else:
        z_short = np.where(FREQUENCIES > 5e8, complex(math.nan, 0.0), z_short)
    with pytest.raises(FitError, match="not all finite"):
        fit.refine(cell, 0.0, [200.0], [z_open], [z_short], FREQUENCIES)


def test_cell_length_fails_when_no_candidate_passes(tmp_path):
    # a reference three times slower than any ladder of this cell
    cell = Cell(r1=0.893, l1=0.61e-12, c1=84.7e-18)
    r, l, c = 0.893 * 50.0, 0.61e-12 * 50.0, 84.7e-18 * 50.0 + 1e-17
    folder = tmp_path / "reference"
    folder.mkdir()
    (folder / "trial.sp").write_text(fit.trial_ladder(cell, 1e-17, 50.0, 50.0 / 64))
    grid = measure.grid("trial.sp", "trial", folder, r, c, l)
    slow = {name: (3 * delay, 3 * slew) for name, (delay, slew) in grid.items()}
    with pytest.raises(FitError, match="no candidate cell length meets a fifth of the bound"):
        fit.cell_length(cell, 1e-17, {50.0: slow}, tmp_path / "search")
    assert len(list((tmp_path / "search").iterdir())) == len(fit.CELL_DIVISIONS)


CELL = Cell(r1=0.893, l1=0.61e-12, c1=84.7e-18)
REFERENCE = {point.name: (50e-12, 30e-12) for point in measure.GRID}


def missing_grid(order):
    # 1.6 % of 50 ps delay is 0.32 times the full bound, 0.8 ps of 30 ps slew 0.4 times: the larger number is not the
    # worst; both miss a fifth of the bound
    first, last = "rs2000_tr100_cl50", "rs50_tr10_cl1"
    slewed, slow = (first, last) if order == "worst first" else (last, first)
    return dict(REFERENCE, **{slewed: (50e-12, 30.8e-12), slow: (50.8e-12, 30e-12)}), slewed


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_cell_length_records_the_worst_and_returns_the_passing_candidate(tmp_path, monkeypatch, order):
    # the first two candidates miss, the third passes
    got, slewed = missing_grid(order)
    calls = []

    def grid(wire, subckt, workdir, *totals):
        calls.append(workdir.relative_to(tmp_path).as_posix())
        return dict(got) if workdir.parent.name in ("cell1", "cell2") else dict(REFERENCE)

    monkeypatch.setattr(measure, "grid", grid)
    length, tried = fit.cell_length(CELL, 1e-17, {3200.0: REFERENCE, 50.0: REFERENCE}, tmp_path)
    assert length == 3200.0 / 3
    assert tried == [
        {"cell_length_um": 3200.0, "passed": False,
         "worst": ["l3200", slewed, "slew", "ps", pytest.approx(0.8, rel=1e-9)]},
        {"cell_length_um": 1600.0, "passed": False,
         "worst": ["l3200", slewed, "slew", "ps", pytest.approx(0.8, rel=1e-9)]},
        {"cell_length_um": 3200.0 / 3, "passed": True, "worst": None},
    ]
    # the longest wire first, and a miss ends the candidate
    assert calls == ["cell1/l3200", "cell2/l3200", "cell3/l3200", "cell3/l50"]


def test_cell_length_without_a_passing_candidate_names_the_shortest(tmp_path, monkeypatch):
    got, slewed = missing_grid("worst first")
    monkeypatch.setattr(measure, "grid", lambda *arguments: dict(got))
    with pytest.raises(FitError, match=rf"the shortest, 25 um, misses at \['l3200', '{slewed}', 'slew', 'ps'"):
        fit.cell_length(CELL, 1e-17, {3200.0: REFERENCE}, tmp_path)


MET5_FIT_INPUTS = Path(__file__).parent / "cases" / "fit" / "met5_w10_fit_inputs.json"


def met5_refine(held):
    data = json.loads(MET5_FIT_INPUTS.read_text())
    lengths = data["lengths_um"]
    z_open, z_short = ([np.array([complex(*value) for value in data[end][f"{length:g}"]]) for length in lengths]
                       for end in ("z_open", "z_short"))
    band = (data["frequencies_hz"][0], data["frequencies_hz"][-1])
    ends = fit.end_targets(data["network"], data["r"], data["c"], band) if held else None
    cell, rms = fit.refine(Cell(**data["start"]), data["c_end"], lengths, z_open, z_short, data["frequencies_hz"], ends)
    return cell, rms, fit.element_errors(cell, data["network"], data["r"], data["c"], band)


def test_met5_10um_fit_holds_the_band_ends_only_when_they_are_held():
    cell, _, errors = met5_refine(held=True)
    assert fit.check_elements(errors) == errors
    assert max(abs(value) for value in errors.values()) < 0.01
    assert cell.r2 is not None and cell.l2 is not None

    # the free search trades 3 % of R at the top of the band for the middle of the band
    _, _, errors = met5_refine(held=False)
    assert errors["r_high"] == pytest.approx(-3.0, abs=0.1)
    with pytest.raises(FitError, match="r_high"):
        fit.check_elements(errors)


def test_held_refine_reports_the_rms_of_the_admittance_points_alone():
    cell, rms, _ = met5_refine(held=True)
    data = json.loads(MET5_FIT_INPUTS.read_text())
    parts = []
    for length in data["lengths_um"]:
        model = fit.line_impedance(cell, data["c_end"], length, data["frequencies_hz"])
        for got, end in zip(model, ("z_open", "z_short")):
            want = np.array([complex(*value) for value in data[end][f"{length:g}"]])
            error = (got - want) / np.abs(want)
            parts += [error.real, error.imag]
    assert rms == pytest.approx(float(np.sqrt(np.mean(np.concatenate(parts) ** 2))), rel=1e-9)


def test_end_errors_by_hand():
    cell = Cell(r1=2.0, l1=1e-12, c1=1e-16)
    frequency = 1e9
    targets = {"series": [(1e6, complex(2.0, 2 * math.pi * 1e6 * 1e-12)),
                          (frequency, complex(2.2, 2 * math.pi * frequency * 0.9e-12))], "c": 1.25e-16}
    errors = fit.end_errors(cell, targets)
    assert errors == pytest.approx({"c1": -0.2, "r_low": 0.0, "l_low": 0.0, "r_high": 2.0 / 2.2 - 1,
                                    "l_high": 1 / 0.9 - 1}, abs=1e-12)


def test_end_targets_scale_the_resistance_to_the_regressed_value():
    network = {"resistance": 4.0, "inductance": 1e-12, "branches": []}
    targets = fit.end_targets(network, 2.0, 1e-16, (1e6, 1e9))
    assert targets["series"][1] == (1e9, pytest.approx(complex(2.0, 2 * math.pi * 1e9 * 1e-12), rel=1e-12))
    assert targets["c"] == 1e-16


@pytest.mark.parametrize("delay, slew, passes", [
    # a fifth of the bound: 1 % of a 50 ps delay is 0.5 ps, 0.4 ps of a 30 ps slew
    (50e-12 * 1.0099, 30e-12, True), (50e-12 * 1.0101, 30e-12, False),
    (50e-12, 30e-12 + 0.399e-12, True), (50e-12, 30e-12 + 0.401e-12, False),
])
def test_cell_length_just_inside_and_just_past_a_fifth_of_the_bound(tmp_path, monkeypatch, delay, slew, passes):
    # one point moved on the longest candidate; the next candidate matches the reference
    moved = dict(REFERENCE, rs500_tr100_cl10=(delay, slew))
    monkeypatch.setattr(measure, "grid", lambda wire, subckt, workdir, *totals:
                        dict(moved) if workdir.parent.name == "cell1" else dict(REFERENCE))
    length, tried = fit.cell_length(CELL, 1e-17, {3200.0: REFERENCE}, tmp_path)
    assert length == (3200.0 if passes else 1600.0)
    assert [row["passed"] for row in tried] == ([True] if passes else [False, True])
