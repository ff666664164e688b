import cmath
import math

import numpy as np
import pytest

from zirc import decks, field, measure, prove
from zirc.measure import MeasureError
from zirc.prove import ProofError

TOP = field.NETWORK_TOP_HZ
OMEGA = 2 * math.pi * TOP

# a thin sky130A wire: R0 0.9 ohm/um, external L0 0.6 pH/um, C' 85 aF/um
R0, L0, C = 0.9, 0.6e-12, 85e-18
# a branch Ra || j omega La adds Ra x^2 / (1 + x^2) to R', x = omega La / Ra, which is at most omega La / 2;
# so doubling R' by 35 GHz needs La >= 2 R0 / omega = 8.19 pH/um, far above 0.6 pH/um. The least La takes
# x = 1 at 35 GHz: Ra = 2 R0 = 1.8 ohm/um, La = Ra / omega = 8.185 pH/um. Z'(35 GHz) = 1.8 + j 1.032 ohm/um,
# the internal reactance equal to the rise of R' as in a surface impedance
BRANCH_R = 2 * R0
BRANCH_L = BRANCH_R / OMEGA
LENGTH = 50.0


def conductor(frequencies):
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    reactance = 1j * omega * BRANCH_L
    impedance = R0 + 1j * omega * L0 + BRANCH_R * reactance / (BRANCH_R + reactance)
    # L' at dc is L0 + La, which the division by omega cannot give
    divisor = np.where(omega > 0, omega, 1.0)
    inductance = np.where(omega > 0, impedance.imag / divisor, L0 + BRANCH_L)
    return impedance.real, inductance


def field_result(frequencies=field.NETWORK_FREQUENCIES_HZ):
    r, l = conductor(frequencies)
    return {"frequencies_hz": list(frequencies), "r_ratio": list(r / R0), "l_series_per_um": list(l)}


def deck_alpha(tmp_path, name, sections, r, l, foster, series):
    wire = f"{name}.sp"
    (tmp_path / wire).write_text(decks.pi_ladder(name, sections, r, l, C * LENGTH, foster=foster))
    ends = [measure.impedance(wire, name, tmp_path, [TOP], end, f"{name}_{end}")[0] for end in ("open", "short")]
    return measure.highfreq_alpha(*ends, LENGTH, TOP, series, C)


def test_foster_deck_follows_line_and_dc_deck_misses(tmp_path):
    frequencies = field.NETWORK_FREQUENCIES_HZ
    assert frequencies[0] == 0 and TOP in frequencies and frequencies[-1] >= field.NETWORK_REACH * TOP
    assert conductor([TOP])[0][0] == pytest.approx(2 * R0, rel=1e-12)
    result = field_result()
    series = measure.conductor_series(result, R0, TOP)
    assert series == pytest.approx(R0 * 2 + 1j * OMEGA * conductor([TOP])[1][0], rel=1e-12)

    # deck as the fine job builds it: network per um times the length, one Foster pair per branch
    network = field.series_network(frequencies, R0 * np.array(result["r_ratio"]), np.array(result["l_series_per_um"]))
    foster = [(branch["resistance"] * LENGTH, branch["inductance"] * LENGTH) for branch in network["branches"]]
    sections = decks.section_count(R0, C, L0, LENGTH)
    fitted = deck_alpha(tmp_path, "fine", sections, network["resistance"] * LENGTH, network["inductance"] * LENGTH,
                        foster, series)
    assert fitted is not None and abs(fitted["error_pct"]) < prove.HIGHFREQ_BOUND_PCT
    assert prove.highfreq_misses([{"label": "fine", **fitted}]) == []

    # the same deck less its pairs; L stays the network's series inductance, so the pairs are the only change
    # (L(0) = 8.79 pH/um would add the internal inductance and miss by 56 % instead)
    bare = deck_alpha(tmp_path, "bare", sections, R0 * LENGTH, network["inductance"] * LENGTH, (), series)
    assert bare is not None and abs(bare["error_pct"]) > prove.HIGHFREQ_BOUND_PCT
    rows = [{"label": "fine", **fitted}, {"label": "bare", **bare}]
    assert prove.highfreq_misses(rows) == [rows[1]]

    # by hand: 0.9 + j 0.132 against 1.8 + j 1.032 ohm/um gives alpha 0.8635 of the true one, -13.6 %;
    # not the 1 / sqrt(2) of an RC line, because omega L' at 35 GHz is 0.57 of the true R'
    shunt = 1j * OMEGA * C
    true_alpha = cmath.sqrt(series * shunt).real
    hand_alpha = cmath.sqrt((R0 + 1j * OMEGA * network["inductance"]) * shunt).real
    hand_pct = (hand_alpha / true_alpha - 1) * 100
    assert -14 < hand_pct < -13
    assert bare["alpha_line"] == pytest.approx(true_alpha, rel=1e-12)
    assert bare["alpha_deck"] == pytest.approx(hand_alpha, rel=2e-3)
    assert bare["error_pct"] == pytest.approx(hand_pct, abs=0.2)


def test_line_alpha_hand_formula():
    # Re sqrt(-X B + j R B) = sqrt(B / 2) sqrt(|Z'| - X), with X = omega L', B = omega C'
    series = 1.8 + 1.03j
    hand = math.sqrt(OMEGA * C / 2) * math.sqrt(abs(series) - series.imag)
    assert measure.line_alpha(series, C, TOP) == pytest.approx(hand, rel=1e-12)
    # RC line: sqrt(omega R' C' / 2)
    assert measure.line_alpha(R0 + 0j, C, TOP) == pytest.approx(math.sqrt(OMEGA * R0 * C / 2), rel=1e-12)


def test_highfreq_bound_just_past_in_both_senses():
    rows = [{"label": f"e{error:+g}", "error_pct": error} for error in (1.001, -1.001, 0.999, -0.999, math.nan)]
    assert [row["label"] for row in prove.highfreq_misses(rows)] == ["e+1.001", "e-1.001", "e+nan"]


@pytest.mark.parametrize("errors", [(-0.7, 0.5), (0.5, -0.7)])
def test_highfreq_worst_in_both_orders(errors):
    rows = [{"label": "a" if error < 0 else "b", "error_pct": error} for error in errors]
    assert prove.highfreq_worst(rows) == ("a", pytest.approx(0.7, rel=1e-12))


def test_highfreq_worst_needs_rows():
    with pytest.raises(ProofError):
        prove.highfreq_worst([])


def garbled(kind):
    frequencies = list(field.NETWORK_FREQUENCIES_HZ)
    top = frequencies.index(TOP)
    if kind == "missing":
        return field_result(frequencies[:top] + frequencies[top + 1:])
    if kind == "twice":
        return field_result(frequencies[:top + 1] + frequencies[top:])
    result = field_result()
    result["r_ratio"][top] = {"zero": 0.0, "nan": math.nan}[kind]
    return result


@pytest.mark.parametrize("kind, message", [("missing", "no single value"), ("twice", "no single value"),
                                           ("zero", "R ratio 0.0"), ("nan", "R ratio nan")])
def test_conductor_series_rejects_garbled_solution(kind, message):
    with pytest.raises(MeasureError, match=message):
        measure.conductor_series(garbled(kind), R0, TOP)


@pytest.mark.parametrize("share, inside", [(0.99, True), (1.01, False)])
def test_highfreq_alpha_none_on_long_line(share, inside):
    # closed-form ends of the true line, with |gamma| l just under and just past 1
    series = measure.conductor_series(field_result(), R0, TOP)
    gamma = cmath.sqrt(series * 1j * OMEGA * C)
    length = share / abs(gamma)
    z0 = cmath.sqrt(series / (1j * OMEGA * C))
    z_open, z_short = z0 / cmath.tanh(gamma * length), z0 * cmath.tanh(gamma * length)
    got = measure.highfreq_alpha(z_open, z_short, length, TOP, series, C)
    if inside:
        assert got["error_pct"] == pytest.approx(0, abs=1e-9)
    else:
        assert got is None
