import cmath
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from zirc import decks, kits, measure, propagation, wires
from zirc.propagation import PropagationError

CASE = Path(__file__).parent / "cases" / "study" / "met1_w0.14.json"

# met1 0.14 um of design-review finding 2
R = 0.893
L = 0.62e-12
C = 84.7e-18
LINE = {"resistance": R, "inductance": L, "branches": []}


def gamma(frequency):
    omega = 2 * math.pi * frequency
    return cmath.sqrt((R + 1j * omega * L) * 1j * omega * C)


def line_impedances(length_um, frequencies):
    opened, shorted = [], []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        z0 = cmath.sqrt((R + 1j * omega * L) / (1j * omega * C))
        opened.append(z0 / cmath.tanh(gamma(frequency) * length_um))
        shorted.append(z0 * cmath.tanh(gamma(frequency) * length_um))
    return np.array(opened), np.array(shorted)


def analytic_bands():
    bands = []
    for band in propagation.plan(LINE, C):
        frequencies = propagation.band_frequencies(band["low_hz"], band["high_hz"])
        bands.append((band["length_um"], frequencies, *line_impedances(band["length_um"], frequencies)))
    return bands


# analytic line of 3200 um

def test_banded_study_gives_beta_at_the_separation_frequency():
    rows, _ = propagation.merge(analytic_bands())
    separation = propagation.separation(rows)
    band = next(band for band in propagation.plan(LINE, C) if band["low_hz"] <= separation <= band["high_hz"])
    frequencies = [separation, separation * 1.01]
    found = propagation.band_values(band["length_um"], frequencies, *line_impedances(band["length_um"], frequencies))
    assert found[0]["beta"] == pytest.approx(gamma(separation).imag, rel=0.005)
    assert found[0]["alpha"] == pytest.approx(gamma(separation).real, rel=0.005)


def test_one_line_of_3200_um_wraps_at_the_separation_frequency():
    rows, _ = propagation.merge(analytic_bands())
    separation = propagation.separation(rows)
    assert gamma(separation).imag * 3200 > math.pi / 2
    opened, shorted = line_impedances(3200, [separation])
    wrapped = measure.propagation(opened[0], shorted[0], 3200, separation)["gamma_l"].imag / 3200
    assert abs(wrapped / gamma(separation).imag - 1) > 0.5


def test_separation_of_a_constant_line_equals_the_closed_form():
    rows, continuity = propagation.merge(analytic_bands())
    assert propagation.separation(rows) == pytest.approx(propagation.formula_hz(R, L), rel=2e-4)
    assert continuity < 1e-9


def test_separation_factor_is_that_of_the_ratio():
    ratio = math.tan(math.pi / 4 + math.atan(propagation.SEPARATION_FACTOR) / 2)
    assert ratio == pytest.approx(1.10, rel=1e-12)
    assert propagation.SEPARATION_FACTOR == pytest.approx(0.09545, abs=5e-6)


def test_plan_puts_the_top_of_each_band_at_half_a_neper_radian():
    bands = propagation.plan(LINE, C)
    assert [band["low_hz"] for band in bands] == [1e6, 1e7, 1e8, 1e9, 1e10]
    assert bands[-1]["high_hz"] == 1e11
    for band in bands:
        assert abs(gamma(band["high_hz"])) * band["length_um"] == pytest.approx(0.5, rel=1e-9)


# crossings

def ratio_rows(ratios, frequencies=None):
    frequencies = frequencies or [1e9 * 10 ** (index / 10) for index in range(len(ratios))]
    return [{"frequency_hz": frequency, "alpha": 1.0, "beta": ratio} for frequency, ratio in zip(frequencies, ratios)]


def test_ratio_just_past_1_10_is_found_between_the_points():
    found = propagation.separation(ratio_rows([1.0, 1.0999, 1.1001]))
    assert 1e9 * 10 ** 0.1 < found < 1e9 * 10 ** 0.2
    share = math.log(1.1 / 1.0999) / math.log(1.1001 / 1.0999)
    assert found == pytest.approx(1e9 * 10 ** (0.1 + 0.1 * share), rel=1e-12)


def test_ratio_just_short_of_1_10_gives_no_separation():
    with pytest.raises(PropagationError, match="stays below"):
        propagation.separation(ratio_rows([1.0, 1.05, 1.0999]))


def test_ratio_at_1_10_from_the_start_fails():
    with pytest.raises(PropagationError, match="start of the sweep"):
        propagation.separation(ratio_rows([1.1001, 1.2]))


def test_crossing_by_hand():
    # 1.1 lies ln(1.1)/ln(1.2) = 0.5227587 of the way from 1 to 1.2 on a log axis
    assert propagation.crossing([1e9, 1e10], [1.0, 1.2], 1.1) == pytest.approx(10 ** 9.5227587, rel=1e-6)


def test_crossing_in_the_last_interval_by_hand():
    # 1.1 lies ln(1.1/1.05)/ln(1.2/1.05) = 0.34838 of the way from 4 to 8 on log axes
    found = propagation.crossing([1.0, 2.0, 4.0, 8.0], [0.9, 1.0, 1.05, 1.2], 1.1)
    assert found == pytest.approx(4.0 * 2.0 ** 0.34838, rel=1e-5)


def test_merge_of_no_band_fails():
    with pytest.raises(PropagationError, match="no study band"):
        propagation.merge([])


@pytest.mark.parametrize("values, interval", [([0.9, 1.3, 0.9, 1.2], 0), ([0.9, 1.0, 0.9, 1.2], 2)])
def test_crossing_takes_the_lowest_frequency(values, interval):
    frequencies = [1.0, 2.0, 4.0, 8.0]
    found = propagation.crossing(frequencies, values, 1.1)
    assert frequencies[interval] < found < frequencies[interval + 1]


@pytest.mark.parametrize("frequencies, values", [
    ([1.0, 2.0], [1.0]),
    ([1.0], [1.0]),
    ([2.0, 1.0], [1.0, 1.2]),
    ([1.0, 2.0], [1.0, float("nan")]),
    ([1.0, 2.0], [-1.0, 1.2]),
    ([0.0, 2.0], [1.0, 1.2]),
])
def test_garbled_crossing_input_fails(frequencies, values):
    with pytest.raises(PropagationError):
        propagation.crossing(frequencies, values, 1.1)


def test_reactance_crossing_by_hand():
    frequencies = [1e9, 1e10]
    r = [1.0, 1.0]
    l = [1.0 / (2 * math.pi * 2e9)] * 2
    assert propagation.reactance_crossing(frequencies, r, l) == pytest.approx(2e9, rel=1e-12)


# study lines

def test_gamma_length_just_under_one_passes_and_just_past_fails():
    frequency = 1e10
    for factor, passes in ((0.9999, True), (1.0001, False)):
        length = factor / abs(gamma(frequency))
        impedances = line_impedances(length, [frequency, frequency * 0.999])
        if passes:
            propagation.band_values(length, [frequency, frequency * 0.999], *impedances)
        else:
            with pytest.raises(PropagationError, match="outside"):
                propagation.band_values(length, [frequency, frequency * 0.999], *impedances)


@pytest.mark.parametrize("damage", ["short", "nan", "zero"])
def test_garbled_impedances_fail(damage):
    frequencies = [1e9, 2e9, 3e9]
    opened, shorted = line_impedances(100, frequencies)
    if damage == "short":
        shorted = shorted[:2]
    elif damage == "nan":
        shorted[1] = complex("nan")
    else:
        opened[2] = 0
    with pytest.raises(PropagationError):
        propagation.band_values(100, frequencies, opened, shorted)


@pytest.mark.parametrize("first, second", [(1e-3, 1e-2), (1e-2, 1e-3)])
def test_continuity_is_the_worst_band_edge(first, second):
    bands = analytic_bands()[:4]
    for index, scale in ((1, first), (3, second)):
        length, frequencies, opened, shorted = bands[index]
        # a longer line raises every gamma of the band by the same share
        bands[index] = (length, frequencies, *line_impedances(length * (1 + scale), frequencies))
    _, worst = propagation.merge(bands)
    assert worst == pytest.approx(max(first, second) * 100, rel=1e-6)


def test_bands_that_do_not_meet_fail():
    bands = analytic_bands()[:2]
    length, frequencies, opened, shorted = bands[1]
    bands[1] = (length, frequencies[1:], opened[1:], shorted[1:])
    with pytest.raises(PropagationError, match="meet"):
        propagation.merge(bands)


def test_study_deck_holds_the_line_of_its_length():
    text = propagation.study_deck({"resistance": 2.0, "inductance": 1e-12, "branches": [(3.0, 4e-12)]}, 1e-16, 50.0)
    assert len(re.findall(r"^R\d+ ", text, re.M)) == propagation.SECTIONS
    first = {line.split()[0]: float(line.split()[3]) for line in text.splitlines()[1:5]}
    assert first["R0"] == pytest.approx(2.0 * 50 / propagation.SECTIONS)
    assert first["Rf0_0"] == pytest.approx(3.0 * 50 / propagation.SECTIONS)


def test_network_error_by_hand():
    network = {"resistance": 1.0, "inductance": 1e-12, "branches": []}
    error = propagation.network_error_pct(network, [0.0, 1e9], [1.0, 1.01], [1e-12, 1e-12])
    assert error == pytest.approx((1 - 1 / 1.01) * 100, rel=1e-9)


# validity range

def test_validity_by_hand():
    found = propagation.validity(20e9, 88.5, 7e-15)
    assert found["least_source_ohm"] == pytest.approx(796.5)
    assert found["least_ramp_s"] == pytest.approx(17.5e-12)
    # a twentieth of the wavelength at 0.35 over the ramp: 7 times the time of flight of 1000 um at 7 fs/um
    assert propagation.short_ramp(found, 1000.0) == pytest.approx(49e-12)


@pytest.mark.parametrize("source, ramp, length, inside", [
    (796.4, 17.4e-12, 100.0, False),
    (796.5, 4.9e-12, 100.0, True),
    (796.5, 4.8e-12, 100.0, False),
    (796.5, 14.69e-12, 300.0, False),
    (796.5, 14.71e-12, 300.0, True),
    (796.4, 14.71e-12, 300.0, False),
    (50.0, 17.5e-12, 5000.0, True),
    (50.0, 17.4e-12, 100.0, False),
])
def test_validity_edges(source, ramp, length, inside):
    found = propagation.validity(20e9, 88.5, 7e-15)
    assert propagation.inside(found, measure.Point(source, ramp, 1e-15), length) is inside


@pytest.mark.parametrize("separation, z0, flight", [(0.0, 50.0, 7e-15), (1e9, 0.0, 7e-15),
                                                    (float("nan"), 50.0, 7e-15), (1e9, 50.0, 0.0)])
def test_validity_of_garbled_values_fails(separation, z0, flight):
    with pytest.raises(PropagationError):
        propagation.validity(separation, z0, flight)


def test_flight_time_by_hand():
    rows = [{"frequency_hz": 1e9, "l": 1e-12, "c": 1e-16}, {"frequency_hz": 1e11, "l": 0.49e-12, "c": 1e-16}]
    assert propagation.flight_time(rows) == pytest.approx(7e-15)
    with pytest.raises(PropagationError):
        propagation.flight_time([{"frequency_hz": 1e11, "l": 0.0, "c": 1e-16}])


# study job on met1 0.14 um in ngspice

def run_case(tmp_path):
    case = json.loads(CASE.read_text())
    job = {"kit": "sky130A", "corner": "tt", "layer": "met1", "width": 0.14, "kind": "study"}
    inputs = {"fit": {"per_unit": case["per_unit"]}, "field": case["field"], "reference": [0.125 / 0.14, 0.0]}
    return wires.study_job(job, inputs, tmp_path, kits.resolve("sky130A"))


def test_separation_of_met1_by_hand(tmp_path):
    found = run_case(tmp_path)
    # R' from 0.125 ohm per square over 0.14 um; L' from Hammerstad and Jensen in air for w/h = 0.102 and
    # t/h = 0.262 (179.7 ohm, so 0.599 pH/um) plus mu0/(8 pi) = 0.050 pH/um inside the conductor
    by_hand = 0.09545 * (0.125 / 0.14) / (2 * math.pi * 0.649e-12)
    assert found["separation_hz"] == pytest.approx(by_hand, rel=0.05)
    # omega L' = R' at R'/(2 pi L'), above the study band
    assert found["reactance_hz"] == pytest.approx(0.125 / 0.14 / (2 * math.pi * 0.649e-12), rel=0.05)
    assert found["reactance_from"].startswith("conductor solution")
    # sqrt(L'/C') with C' = 84.7 aF/um
    assert found["z0_ohm"] == pytest.approx(math.sqrt(0.649e-12 / 84.7e-18), rel=0.05)
    assert found["continuity_pct"] < 1e-3
    # the closed form with the L' of the conductor solution at DC, 0.6641 pH/um in the case
    assert found["formula_hz"] == pytest.approx(0.09545 * (0.125 / 0.14) / (2 * math.pi * 0.6641e-12), rel=1e-3)
    assert found["formula_err_pct"] == pytest.approx((found["separation_hz"] / found["formula_hz"] - 1) * 100)


def test_study_fails_on_a_cut_raw_file(tmp_path, monkeypatch):
    real = decks.run

    def cut(text, workdir, name, raw_file=False):
        log, raw = real(text, workdir, name, raw_file)
        if raw_file and name == "z_short":
            raw.write_bytes(raw.read_bytes()[:-100])
        return log, raw

    monkeypatch.setattr(decks, "run", cut)
    with pytest.raises(decks.DeckError, match="cut short"):
        run_case(tmp_path)


def test_study_fails_without_a_raw_file(tmp_path, monkeypatch):
    real = decks.run

    def lost(text, workdir, name, raw_file=False):
        log, raw = real(text, workdir, name, raw_file)
        if raw_file and name == "z_open":
            raw.unlink()
        return log, raw

    monkeypatch.setattr(decks, "run", lost)
    with pytest.raises(decks.DeckError, match="no raw file"):
        run_case(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_network_error_takes_the_worse_of_r_and_l_in_both_orders(order):
    # R' 1 % off at 1 GHz, L' 3 % off at 2 GHz, in either order of the frequencies
    network = {"resistance": 1.0, "inductance": 1e-12, "branches": []}
    frequencies = [1e9, 2e9][::order]
    r_per_um = {1e9: 1.01, 2e9: 1.0}
    l_per_um = {1e9: 1e-12, 2e9: 1.03e-12}
    error = propagation.network_error_pct(network, frequencies, [r_per_um[f] for f in frequencies],
                                          [l_per_um[f] for f in frequencies])
    assert error == pytest.approx((1 - 1 / 1.03) * 100, rel=1e-9)


def test_network_error_of_l_alone_by_hand():
    network = {"resistance": 1.0, "inductance": 1e-12, "branches": []}
    error = propagation.network_error_pct(network, [1e9], [1.0], [0.98e-12])
    assert error == pytest.approx((1 / 0.98 - 1) * 100, rel=1e-9)


@pytest.mark.parametrize("beta_l, passes", [(-1e-6, False), (0.0, False), (1e-6, True)])
def test_band_values_need_beta_above_zero(beta_l, passes):
    # ends of a line of gamma l = 0.1 + j beta l and 50 ohm at two frequencies
    gamma_l = complex(0.1, beta_l)
    opened, shorted = [50 / cmath.tanh(gamma_l)] * 2, [50 * cmath.tanh(gamma_l)] * 2
    if passes:
        rows = propagation.band_values(100.0, [1e9, 2e9], opened, shorted)
        assert rows[0]["beta"] == pytest.approx(beta_l / 100.0, rel=1e-6)
    else:
        with pytest.raises(PropagationError, match="outside"):
            propagation.band_values(100.0, [1e9, 2e9], opened, shorted)


@pytest.mark.parametrize("shift, passes", [(0.9e-9, True), (1.1e-9, False)])
def test_bands_meet_within_their_tolerance(shift, passes):
    # the second band's first frequency moved by a share just inside and just past 1e-9
    bands = analytic_bands()[:2]
    length, frequencies, opened, shorted = bands[1]
    frequencies = np.array(frequencies)
    frequencies[0] *= 1 + shift
    bands[1] = (length, frequencies, opened, shorted)
    if passes:
        rows, _ = propagation.merge(bands)
        assert len(rows) == 2 * propagation.POINTS_PER_DECADE + 1
    else:
        with pytest.raises(PropagationError, match="meet"):
            propagation.merge(bands)


@pytest.mark.parametrize("steps, passes", [(50 + 0.9e-9, True), (50 + 1.1e-9, False), (50.5, False), (0.0, False)])
def test_band_frequencies_need_whole_steps(steps, passes):
    # a band from 1 MHz whose width in steps of a fiftieth of a decade is steps
    high = 1e6 * 10 ** (steps / propagation.POINTS_PER_DECADE)
    if passes:
        frequencies = propagation.band_frequencies(1e6, high)
        assert len(frequencies) == 51 and frequencies[-1] == pytest.approx(1e7, rel=1e-9)
    else:
        with pytest.raises(PropagationError, match="whole number of sweep steps"):
            propagation.band_frequencies(1e6, high)
