import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

from . import decks, measure, tools

FIT_LENGTHS_UM = (50.0, 200.0, 800.0, 3200.0)
UNSEEN_LENGTHS_UM = (100.0, 400.0, 1600.0, 5000.0)

PAIR_AGREEMENT = 1e-3
ELEMENT_AGREEMENT = 1e-3
MAX_EVALUATIONS = 200
CELL_DIVISIONS = (1, 2, 3, 4, 5, 6, 8, 10, 12, 16, 20, 24, 32, 40, 48, 64, 80, 96, 128)
CELL_BOUND_SCALE = 0.2
# a factor of 1e4 each way, twice in ln the largest move of the real fits (met3 0.30 um's R2 by ln -4.67)
SEARCH_SPAN = math.log(1e4)
# trf keeps its steps strictly inside the bounds, so a value held by a bound ends this close to it in ln
EDGE_MARGIN = 1e-3
# The band-end values enter the residual a thousand times heavier than one admittance point, which holds them
# far inside their 0.1 %; met5 10 um ends 3 % off at the top of the band without it.
END_WEIGHT = 1000.0


class FitError(tools.RunError):
    pass


@dataclass
class PerUnit:
    r: float
    c: float
    r_end: float
    c_end: float


@dataclass
class Cell:
    r1: float
    l1: float
    c1: float
    r2: float | None = None
    l2: float | None = None
    c2: float | None = None
    g2: float | None = None
    dropped: list = field(default_factory=list)

    def kept(self):
        return {name: value for name, value in self.__dict__.items()
                if name != "dropped" and value is not None}


def regress(lengths, values):
    lengths = np.asarray(lengths, dtype=float)
    values = np.asarray(values, dtype=float)
    if lengths.size < 2 or lengths.size != values.size or not np.all(np.isfinite(values)):
        raise FitError("a regression needs two or more finite points")
    slope, intercept = np.polyfit(lengths, values, 1)
    return float(slope), float(intercept)


END_ROUNDING = 1e-5


def per_unit(lengths, resistances, capacitances):
    r, r_end = regress(lengths, resistances)
    c, c_end = regress(lengths, capacitances)

    # rise clear of rounding
    span = max(lengths) - min(lengths)
    if not (r * span > 1e-6 * max(map(abs, resistances)) and c * span > 1e-6 * max(map(abs, capacitances))):
        raise FitError(f"regression gives R' {r} and C' {c}, no real rise with length")
    # an end capacitance within the rounding of the largest capacitance is none (a 2D extraction has none)
    if abs(c_end) <= END_ROUNDING * max(map(abs, capacitances)):
        c_end = 0.0
    elif c_end < 0:
        raise FitError(f"regression gives a negative end capacitance of {c_end:g} F")
    return PerUnit(r=r, c=c, r_end=r_end, c_end=c_end)


def usable(gamma_l):
    # principal branch of atanh
    return abs(gamma_l) < 1


def asymptote(lengths, z_open, z_short, frequency):
    rows = []
    for length, open_end, short_end in zip(lengths, z_open, z_short):
        values = measure.propagation(open_end, short_end, length, frequency)
        if usable(values["gamma_l"]):
            rows.append((length, values))
    if len(rows) < 2:
        raise FitError(f"fewer than two fit lengths are short enough at {frequency:.4g} Hz")
    used = [length for length, _ in rows]
    return {key: regress(used, [values[key] * length for length, values in rows])[0] for key in ("r", "l", "g", "c")}


def initial_cell(low, high, top_hz=None):
    # asymptotic values (High Frequency Electrical Properties of Copper Interconnects Patterned by
    # Resolution Enhanced Lithography, section 6.5)
    cell = Cell(r1=high["r"], l1=high["l"], c1=low["c"])
    if abs(high["r"] - low["r"]) <= PAIR_AGREEMENT * low["r"]:
        cell.dropped += ["r2", "l2"]
    else:
        cell.r2 = low["r"] * high["r"] / (high["r"] - low["r"])
        cell.l2 = (low["l"] - high["l"]) * high["r"] ** 2 / (high["r"] - low["r"]) ** 2
        # a fall of L below what the low end of the band resolves leaves L2 to the least squares,
        # started with the corner of the R2 L2 pair at the top of the band
        if not cell.l2 > 0 and top_hz:
            cell.l2 = cell.r2 / (2 * math.pi * top_hz)
    if abs(low["c"] - high["c"]) <= PAIR_AGREEMENT * low["c"]:
        cell.dropped += ["c2", "g2"]
    else:
        cell.c2 = low["c"] * high["c"] / (low["c"] - high["c"])
        cell.g2 = high["g"] * low["c"] ** 2 / (low["c"] - high["c"]) ** 2
    bad = {name: value for name, value in cell.kept().items() if not (value > 0 and math.isfinite(value))}
    if bad:
        raise FitError(f"asymptotic values are not positive: {bad}")
    return cell


def line_impedance(cell, c_end, length, frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    omega = 2 * math.pi * frequencies
    series, shunt = cell_series(cell, frequencies), cell_shunt(cell, frequencies)
    gamma = np.sqrt(series * shunt)
    zc = np.sqrt(series / shunt)
    tangent = np.tanh(gamma * length)
    end = 1j * omega * c_end / 2

    # end shunt, line and end shunt as ABCD matrices, divided through by cosh(gamma l), which overflows on long lines
    a = 1 + end * zc * tangent
    b = zc * tangent
    c = 2 * end + tangent / zc + end ** 2 * zc * tangent
    return a / c, b / a


def refine(cell, c_end, lengths, z_open, z_short, frequencies, ends=None):
    if not all(np.all(np.isfinite(values)) for values in list(z_open) + list(z_short)):
        raise FitError("the fine-deck impedances to fit are not all finite")
    names = list(cell.kept())
    start = np.log([cell.kept()[name] for name in names])

    def model(x):
        return Cell(**dict(zip(names, np.exp(x))))

    def residual(x):
        try:
            with np.errstate(over="raise", invalid="raise", divide="raise"):
                trial = model(x)
                parts = []
                for length, open_end, short_end in zip(lengths, z_open, z_short):
                    model_open, model_short = line_impedance(trial, c_end, length, frequencies)
                    for got, want in ((model_open, open_end), (model_short, short_end)):
                        error = (got - want) / np.abs(want)
                        parts += [error.real, error.imag]
                if ends is not None:
                    parts.append(END_WEIGHT * np.array(list(end_errors(trial, ends).values())))
                parts = np.concatenate(parts)
            if not np.all(np.isfinite(parts)):
                raise FloatingPointError("a value is not finite")
        except FloatingPointError as error:
            with np.errstate(over="ignore"):
                values = ", ".join(f"{name} {value:.4g}" for name, value in zip(names, np.exp(x)))
            raise FitError(f"the trial cell ({values}) gives no finite residual: {error}") from None
        return parts

    result = least_squares(residual, start, method="trf", bounds=(start - SEARCH_SPAN, start + SEARCH_SPAN),
                           max_nfev=MAX_EVALUATIONS * (len(names) + 1), xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"least squares stopped without converging: {result.message}")
    check_inside(names, start, result.x)
    refined = model(result.x)
    refined.dropped = list(cell.dropped)
    check_pairs(refined, frequencies)
    # rms of admittance points
    admittance = result.fun if ends is None else result.fun[:-(1 + 2 * len(ends["series"]))]
    return refined, float(np.sqrt(np.mean(admittance ** 2)))


def check_inside(names, start, end):
    held = [(name, first, last) for name, first, last in zip(names, start, end)
            if not abs(last - first) < SEARCH_SPAN - EDGE_MARGIN]
    if held:
        moves = ", ".join(f"{name} from {math.exp(first):.4g} to {math.exp(last):.4g} (ln {last - first:+.3f})"
                          for name, first, last in held)
        raise FitError(f"least squares found no minimum within a factor of {math.exp(SEARCH_SPAN):.0f} of the "
                       f"asymptotic start and ended at the edge of its range: {moves}")


def pair_changes(cell, frequencies):
    # rise of R by the series pair and fall of C by the shunt pair from the bottom to the top of the band
    bottom, top = frequencies[0], frequencies[-1]
    changes = {}
    if cell.r2 is not None:
        changes["r2 l2"] = ("R", cell_series(cell, top).real / cell_series(cell, bottom).real - 1)
    if cell.c2 is not None:
        changes["c2 g2"] = ("C", cell_capacitance(cell, bottom) / cell_capacitance(cell, top) - 1)
    return changes


def check_pairs(cell, frequencies):
    # A kept pair that moves its value across the band by no more than the agreement at which initial_cell drops a
    # pair does nothing there, so least squares has settled on the flat part of the residual where it is switched off.
    dead = [(pair, quantity, change) for pair, (quantity, change) in pair_changes(cell, frequencies).items()
            if not abs(change) > PAIR_AGREEMENT]
    if dead:
        values = ", ".join(f"{name} {value:.4g}" for name, value in cell.kept().items())
        moves = ", ".join(f"the {pair} pair moves {quantity} by {change * 100:.3g} %" for pair, quantity, change in dead)
        raise FitError(f"least squares ended on a cell whose kept pair does nothing in the band ({values}): {moves}, "
                       f"no more than the {PAIR_AGREEMENT * 100:g} % at which a pair is dropped")


def cell_shunt(cell, frequency):
    omega = 2 * math.pi * frequency
    return (1j * omega * cell.c1 if cell.c2 is None
            else 1 / (1 / (1j * omega * cell.c1) + 1 / (cell.g2 + 1j * omega * cell.c2)))


def cell_capacitance(cell, frequency):
    return cell_shunt(cell, frequency).imag / (2 * math.pi * frequency)


def cell_series(cell, frequency):
    omega = 2 * math.pi * frequency
    branch = cell.r1 if cell.r2 is None else 1 / (1 / cell.r1 + 1 / (cell.r2 + 1j * omega * cell.l2))
    return branch + 1j * omega * cell.l1


def network_series(network, frequency):
    omega = 2 * math.pi * frequency
    z = network["resistance"] + 1j * omega * network["inductance"]
    for branch_r, branch_l in network["branches"]:
        z += 1 / (1 / branch_r + 1 / (1j * omega * branch_l))
    return z


def end_targets(network, r, c, frequencies):
    # scaled band-end series impedance
    scale = r / network["resistance"]
    series = []
    for frequency in frequencies:
        want = network_series(network, frequency)
        series.append((frequency, complex(want.real * scale, want.imag)))
    return {"series": series, "c": c}


def end_errors(cell, targets):
    errors = {"c1": cell.c1 / targets["c"] - 1}
    for where, (frequency, want) in zip(("low", "high"), targets["series"]):
        got = cell_series(cell, frequency)
        errors[f"r_{where}"] = got.real / want.real - 1
        errors[f"l_{where}"] = got.imag / want.imag - 1
    return errors


def element_errors(cell, network, r, c, frequencies):
    return {name: value * 100 for name, value in end_errors(cell, end_targets(network, r, c, frequencies)).items()}


def cell_count(length_um, cell_length_um):
    if not (length_um > 0 and cell_length_um > 0):
        raise FitError(f"no cells of {cell_length_um} um in a wire of {length_um} um")
    return max(1, math.ceil(length_um / cell_length_um - 1e-9))


def check_elements(errors):
    missed = {name: value for name, value in errors.items() if not abs(value) <= ELEMENT_AGREEMENT * 100}
    if missed:
        raise FitError(f"fitted cell misses the fine deck by {missed} %, more than {ELEMENT_AGREEMENT * 100:g} %")
    return errors


def trial_ladder(cell, c_end, length_um, cell_length_um, name="trial"):
    # the writer's ladder of zirc.writers.ladder, built apart so that a fault in the writer reaches only the models
    values = {key: value * length_um for key, value in cell.kept().items()}
    return decks.pi_ladder(name, cell_count(length_um, cell_length_um), values.pop("r1"), values.pop("l1"),
                           values.pop("c1"), c_end=c_end, **values)


def cell_length(cell, c_end, fine_grids, workdir):
    # longest passing candidate
    longest = max(FIT_LENGTHS_UM)
    tried = []
    for division in CELL_DIVISIONS:
        candidate = longest / division
        worst_row = None
        for length in sorted(fine_grids, reverse=True):
            folder = workdir / f"cell{division}" / f"l{length:g}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "trial.sp").write_text(trial_ladder(cell, c_end, length, candidate))
            r, l, c = cell.r1 * length, cell.l1 * length, cell.c1 * length + c_end
            got = measure.grid("trial.sp", "trial", folder, r, c, l)
            rows = measure.compare_grids(fine_grids[length], got)
            misses = [row for row in rows if not measure.within(row[2], row[3], CELL_BOUND_SCALE)]
            if misses:
                worst_row = max(misses, key=lambda row: measure.bound_ratio(row[2], row[3]))
                break
        tried.append({"cell_length_um": candidate, "passed": worst_row is None,
                      "worst": None if worst_row is None else [f"l{length:g}", *worst_row[:4]]})
        if worst_row is None:
            return candidate, tried
    raise FitError(f"no candidate cell length meets a fifth of the bound; the shortest, "
                   f"{longest / CELL_DIVISIONS[-1]:g} um, misses at {tried[-1]['worst']}")
