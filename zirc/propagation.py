import cmath
import math

import numpy as np

from . import decks, fit, measure, tools

# one band a decade
BAND_EDGES_HZ = tuple(10.0 ** exponent for exponent in range(6, 12))
POINTS_PER_DECADE = 50
# |gamma| l at band top
GAMMA_LENGTH_TOP = 0.5
# |gamma| l below 1 keeps beta l on the principal branch of the atanh and alpha l below 1
GAMMA_LENGTH_MOST = 1.0
SECTIONS = 200

SEPARATION_RATIO = 1.10
# omega L'/R' at separation
SEPARATION_FACTOR = (SEPARATION_RATIO ** 2 - 1) / (2 * SEPARATION_RATIO)
RETURN_PATH = ("return at the substrate under the line, the largest L' of realistic return paths, so the lowest "
               "separation frequency")

# validity of an RC model
KNEE = 0.35
FIRST_STEP = 0.2
# a line shorter than a twentieth of the wavelength at 0.35 over the ramp is lumped: ramps of 7 times
# the time of flight and more
LUMPED_SHARE = 1 / 20
FLIGHTS = KNEE / LUMPED_SHARE
ABOVE_BAND_HZ = np.logspace(11.0, 13.0, 201)


class PropagationError(tools.RunError):
    pass


def band_frequencies(low, high):
    decades = math.log10(high / low)
    count = round(decades * POINTS_PER_DECADE)
    if count < 1 or abs(decades * POINTS_PER_DECADE - count) > 1e-9:
        raise PropagationError(f"a band from {low:g} to {high:g} Hz is not a whole number of sweep steps")
    return low * 10.0 ** (np.arange(count + 1) / POINTS_PER_DECADE)


def network_error_pct(network, frequencies, r_per_um, l_per_um):
    # worst R' and L' error
    moving = np.asarray(frequencies) > 0
    z = np.array([fit.network_series(network, frequency) for frequency in np.asarray(frequencies)[moving]])
    omega = 2 * math.pi * np.asarray(frequencies)[moving]
    errors = np.concatenate((z.real / np.asarray(r_per_um)[moving] - 1, z.imag / omega / np.asarray(l_per_um)[moving] - 1))
    return float(np.abs(errors).max() * 100)


def plan(network, c_per_um):
    # study line of each band
    bands = []
    for low, high in zip(BAND_EDGES_HZ, BAND_EDGES_HZ[1:]):
        gamma = cmath.sqrt(fit.network_series(network, high) * 2j * math.pi * high * c_per_um)
        bands.append({"low_hz": low, "high_hz": high, "length_um": GAMMA_LENGTH_TOP / abs(gamma)})
    return bands


def study_deck(network, c_per_um, length_um):
    foster = [(branch_r * length_um, branch_l * length_um) for branch_r, branch_l in network["branches"]]
    return decks.pi_ladder("study", SECTIONS, network["resistance"] * length_um, network["inductance"] * length_um,
                           c_per_um * length_um, foster=foster)


def band_values(length_um, frequencies, z_open, z_short):
    frequencies = np.asarray(frequencies, dtype=float)
    if not (len(frequencies) == len(z_open) == len(z_short)) or len(frequencies) < 2:
        raise PropagationError(f"study line of {length_um:g} um: {len(frequencies)} frequencies, "
                               f"{len(z_open)} open and {len(z_short)} shorted impedances")
    rows = []
    for frequency, open_value, short_value in zip(frequencies, z_open, z_short):
        if not (cmath.isfinite(open_value) and cmath.isfinite(short_value)) or open_value == 0:
            raise PropagationError(f"study line of {length_um:g} um at {frequency:.6g} Hz: impedances "
                                   f"{open_value} and {short_value}")
        found = measure.propagation(open_value, short_value, length_um, frequency)
        gamma_l = found["gamma_l"]
        if not (abs(gamma_l) < GAMMA_LENGTH_MOST and gamma_l.imag > 0):
            raise PropagationError(f"study line of {length_um:g} um at {frequency:.6g} Hz: gamma l = {gamma_l:.6g} "
                                   f"lies outside |gamma| l < {GAMMA_LENGTH_MOST:g}")
        rows.append({"frequency_hz": float(frequency), "alpha": gamma_l.real / length_um,
                     "beta": gamma_l.imag / length_um, "r": found["r"], "l": found["l"], "g": found["g"],
                     "c": found["c"]})
    return rows


def merge(bands):
    # shared band edges must agree
    merged, worst = [], 0.0
    for length_um, frequencies, z_open, z_short in bands:
        rows = band_values(length_um, frequencies, z_open, z_short)
        if merged:
            last, first = merged[-1], rows[0]
            if not math.isclose(last["frequency_hz"], first["frequency_hz"], rel_tol=1e-9):
                raise PropagationError(f"bands meet at {last['frequency_hz']:.6g} and {first['frequency_hz']:.6g} Hz")
            lower = complex(last["alpha"], last["beta"])
            upper = complex(first["alpha"], first["beta"])
            worst = max(worst, abs(upper - lower) / abs(lower) * 100)
            rows = rows[1:]
        merged += rows
    if not merged:
        raise PropagationError("no study band was measured")
    return merged, worst


def crossing(frequencies, values, level):
    # first crossing, log-log interpolated
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(frequencies) != len(values) or len(values) < 2 or not np.all(np.isfinite(values) & (values > 0)):
        raise PropagationError("a crossing needs two or more positive finite values, one per frequency")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise PropagationError("a crossing needs rising positive frequencies")
    reached = np.flatnonzero(values >= level)
    if reached.size == 0:
        return None
    index = reached[0]
    if index == 0:
        raise PropagationError(f"the value {values[0]:.6g} already reaches {level:g} at {frequencies[0]:.6g} Hz, "
                               f"the start of the sweep")
    low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
    share = math.log(level / values[index - 1]) / math.log(values[index] / values[index - 1])
    return math.exp(low + share * (high - low))


def separation(rows):
    frequencies = [row["frequency_hz"] for row in rows]
    found = crossing(frequencies, [row["beta"] / row["alpha"] for row in rows], SEPARATION_RATIO)
    if found is None:
        raise PropagationError(f"beta/alpha stays below {SEPARATION_RATIO:g} up to {frequencies[-1]:.6g} Hz")
    return found


def reactance_crossing(frequencies, r_per_um, l_per_um):
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    return crossing(frequencies, omega * np.asarray(l_per_um) / np.asarray(r_per_um), 1.0)


def formula_hz(r_per_um, l_per_um):
    if not (r_per_um > 0 and l_per_um > 0):
        raise PropagationError(f"the closed form needs positive R' and L', not {r_per_um} and {l_per_um}")
    return SEPARATION_FACTOR * r_per_um / (2 * math.pi * l_per_um)


def lossless(rows, what):
    # L' and C' at top
    top = rows[-1]
    if not (top["l"] > 0 and top["c"] > 0):
        raise PropagationError(f"L' {top['l']} and C' {top['c']} at {top['frequency_hz']:.6g} Hz give no {what}")
    return top["l"], top["c"]


def characteristic_impedance(rows):
    l, c = lossless(rows, "impedance")
    return math.sqrt(l / c)


def flight_time(rows):
    # per um
    l, c = lossless(rows, "time of flight")
    return math.sqrt(l * c)


def validity(separation_hz, z0_ohm, flight_s_per_um):
    # The ramp condition keeps the ramp's knee frequency below the separation frequency, so the response stays
    # close to RC; from a strong source it does not hold the unseen bound at every length and load. The source
    # condition needs a source so weak that the first wave at the open far end stays under the 20 % slew
    # threshold and a line that is lumped at the ramp's knee frequency.
    if not (separation_hz > 0 and z0_ohm > 0 and flight_s_per_um > 0):
        raise PropagationError(f"no validity range from {separation_hz} Hz, {z0_ohm} ohm and {flight_s_per_um} s/um")
    return {"least_source_ohm": z0_ohm * (2 / FIRST_STEP - 1), "least_ramp_s": KNEE / separation_hz,
            "separation_hz": separation_hz, "z0_ohm": z0_ohm, "flight_s_per_um": flight_s_per_um}


def short_ramp(range_, length_um):
    # shortest ramp still lumped
    return FLIGHTS * length_um * range_["flight_s_per_um"]


def inside(range_, point, length_um):
    return point.ramp_s >= range_["least_ramp_s"] or (point.source_ohm >= range_["least_source_ohm"]
                                                       and point.ramp_s >= short_ramp(range_, length_um))


def validity_text(range_, length_um=None):
    # with a length for a SPEF header, without one for model.json
    if length_um is None:
        short = f"seven times the time of flight or more ({short_ramp(range_, 1.0) * 1e15:.4g} fs/um of length)"
    else:
        short = f"{short_ramp(range_, length_um) * 1e12:.3g} ps and more at {length_um:g} um"
    return (f"ramps of {range_['least_ramp_s'] * 1e12:.0f} ps and more (10 % to 90 %) keep the response close to an "
            f"RC line but do not hold the unseen bound from every source (sources of 1 ohm and 50 ohm at that ramp "
            f"can miss it); an RC model holds for sources of {range_['least_source_ohm']:.0f} ohm and more with ramps "
            f"of {short}; from the separation frequency {range_['separation_hz'] / 1e9:.4g} GHz, Z0 "
            f"{range_['z0_ohm']:.1f} ohm and the time of flight {range_['flight_s_per_um'] * 1e15:.4g} fs/um with the "
            f"return at the substrate")
