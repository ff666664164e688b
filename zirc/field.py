import math
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
from scipy.optimize import least_squares, nnls
from scipy.sparse.linalg import spsolve

from . import tools

EPSILON0 = 8.8541878128e-12
MU0 = 1.25663706212e-6
ETA0 = math.sqrt(MU0 / EPSILON0)
LIGHT = 1.0 / math.sqrt(MU0 * EPSILON0)

DEFAULT_CELLS = 12
DEFAULT_REACH = 400.0
MAX_NODES = 500_000
FAR_BOUNDARIES = ("ground", "open")
INDUCTANCE_TOLERANCE = 0.10


class FieldError(tools.RunError, ValueError):
    pass


class FieldCheckError(tools.RunError):
    pass


@dataclass(frozen=True)
class LineSolution:
    c_per_um: float
    c0_per_um: float
    l_per_um: float
    nodes_x: int
    nodes_z: int


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise FieldError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise FieldError(f"{name} must be positive and finite, got {value!r}")
    return value


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise FieldError(f"{name} must be a whole count, got {value!r}")
    if value < least:
        raise FieldError(f"{name} must be at least {least}, got {value}")
    return int(value)


def _geometry(width_um, thickness_um, height_um):
    width = _positive("width_um", width_um)
    thickness = _positive("thickness_um", thickness_um)
    try:
        height = _positive("height_um", height_um)
    except FieldError as error:
        if isinstance(height_um, (int, float)) and not isinstance(height_um, bool) and height_um <= 0:
            raise FieldError(f"height_um = {height_um}: the conductor touches or crosses the ground plane") from error
        raise
    return width, thickness, height


def _slabs(layers):
    # sorted (bottom, top, eps_r); uncovered heights are vacuum
    if layers is None:
        return []
    if isinstance(layers, (str, bytes)) or not hasattr(layers, "__iter__"):
        raise FieldError(f"layers must be a list of (z_bottom_um, z_top_um, eps_r), got {layers!r}")
    slabs = []
    for layer in layers:
        try:
            if isinstance(layer, (str, bytes)):
                raise TypeError
            bottom, top, eps_r = (float(value) for value in layer)
        except (TypeError, ValueError):
            raise FieldError(f"a layer must be (z_bottom_um, z_top_um, eps_r), got {layer!r}") from None
        if not math.isfinite(bottom) or bottom < 0.0:
            raise FieldError(f"layer bottom must be finite and not below the ground plane, got {bottom}")
        if math.isnan(top) or top <= bottom:
            raise FieldError(f"layer top {top} must lie above its bottom {bottom}")
        if not math.isfinite(eps_r) or eps_r < 1.0:
            raise FieldError(f"relative permittivity must be finite and at least 1, got {eps_r}")
        slabs.append((bottom, top, eps_r))
    slabs.sort()
    for lower, upper in zip(slabs, slabs[1:]):
        if upper[0] < lower[1]:
            raise FieldError(f"layers {lower} and {upper} overlap")
    return slabs


def _media(slabs, z):
    # eps_r integrated over each node's face height, series eps_r of each cell
    top = z[-1]
    edges, values = [0.0], []
    for bottom, upper, eps_r in slabs:
        if bottom >= top:
            break
        if bottom > edges[-1]:
            edges.append(bottom)
            values.append(1.0)
        edges.append(min(upper, top))
        values.append(eps_r)
    if edges[-1] < top:
        edges.append(top)
        values.append(1.0)
    edges = np.array(edges)
    values = np.array(values)
    direct = np.concatenate(([0.0], np.cumsum(values * np.diff(edges))))
    inverse = np.concatenate(([0.0], np.cumsum(np.diff(edges) / values)))

    middle = (z[:-1] + z[1:]) / 2.0
    lower = np.interp(middle, edges, direct) - np.interp(z[:-1], edges, direct)
    upper = np.interp(z[1:], edges, direct) - np.interp(middle, edges, direct)
    side = np.zeros(len(z))
    side[:-1] += lower
    side[1:] += upper
    series = 1.0 / np.diff(np.interp(z, edges, inverse))
    return side, series


def _graded(length, core, cells, fine_start, fine_end):
    # offsets from the segment start, geometric away from each fine end
    if fine_start and fine_end:
        half = _graded(length / 2.0, core, cells, True, False)
        return np.concatenate((half, length - half[-2::-1]))
    count = max(1, math.ceil(cells * math.log1p(length / core)))
    ramp = core * np.expm1(np.arange(count + 1) / count * math.log1p(length / core))
    ramp[-1] = length
    if fine_start:
        return ramp
    return length - ramp[::-1]


def _axis(marks, core, cells):
    # marks: (position, fine) in ascending order
    pieces = [np.array([marks[0][0]])]
    for (start, fine_start), (end, fine_end) in zip(marks, marks[1:]):
        pieces.append(start + _graded(end - start, core, cells, fine_start, fine_end)[1:])
    return np.concatenate(pieces)


def _capacitance(x, z, conductor, side, series, far):
    # half-plane solve, mirror plane at x = 0; returns farads per um
    nx, nz = len(x), len(z)
    dx = np.diff(x)
    index = np.arange(nx * nz).reshape(nx, nz)

    # edge conductances
    along_x = side[None, :] / dx[:, None]
    span = np.zeros(nx)
    span[:-1] += dx / 2.0
    span[1:] += dx / 2.0
    along_z = span[:, None] * series[None, :]

    first = np.concatenate((index[:-1, :].ravel(), index[:, :-1].ravel()))
    second = np.concatenate((index[1:, :].ravel(), index[:, 1:].ravel()))
    weight = np.concatenate((along_x.ravel(), along_z.ravel()))
    total = nx * nz
    adjacency = sparse.coo_matrix((weight, (first, second)), shape=(total, total))
    adjacency = (adjacency + adjacency.T).tocsr()
    laplacian = sparse.diags(np.asarray(adjacency.sum(axis=1)).ravel()) - adjacency

    # fixed nodes
    potential = np.zeros((nx, nz))
    fixed = np.zeros((nx, nz), dtype=bool)
    fixed[:, 0] = True
    if far == "ground":
        fixed[-1, :] = True
        fixed[:, -1] = True
    fixed |= conductor
    potential[conductor] = 1.0
    potential = potential.ravel()
    fixed = fixed.ravel()
    free = ~fixed

    laplacian = laplacian.tocsc()
    inner = laplacian[free][:, free]
    drive = -laplacian[free][:, fixed] @ potential[fixed]
    potential[free] = spsolve(inner, drive)
    if not np.all(np.isfinite(potential)):
        raise FieldError("field solve returned non-finite potentials")

    # energy and gauss charge
    flux = laplacian @ potential
    energy = float(potential @ flux)
    charge = float(flux[conductor.ravel()].sum())
    if not energy > 0.0 or abs(energy - charge) > 1e-6 * energy:
        raise FieldError(f"field solve inconsistent: energy sum {energy}, conductor charge {charge}")
    return 2.0 * energy * EPSILON0 * 1e-6


def _grid(width, thickness, height, cells, reach):
    half = width / 2.0
    core = min(half, thickness, height) / 2.0
    far = reach * (half + height + thickness)
    x = _axis([(0.0, False), (half, True), (half + far, False)], core, cells)
    z = _axis([(0.0, False), (height, True), (height + thickness, True), (height + thickness + far, False)], core, cells)
    return x, z


def solve_line(width_um, thickness_um, height_um, *, layers=None, cells=DEFAULT_CELLS, reach=DEFAULT_REACH, far="ground"):
    """Capacitance and inductance per um of one rectangular line over a ground plane.

    The line of width width_um and thickness thickness_um has its bottom at
    height_um above a perfect ground plane at z = 0, in open space above.
    layers is a list of (z_bottom_um, z_top_um, eps_r) slabs (z_top_um may be
    math.inf); heights no slab covers are vacuum; None means vacuum throughout.

    Laplace's equation is solved by a five-point finite-volume scheme on half
    the cross-section (mirror plane at the line centre) on a tensor grid that
    grows geometrically away from the conductor corners: the first cell at a
    corner is min(width/2, thickness, height)/(2 cells) and each cell is about
    1/cells of its distance from the nearest corner. The far boundary lies
    reach * (width/2 + height + thickness) beyond the conductor; far="ground"
    holds it at 0 V, far="open" leaves it flux-free, and the two bracket the
    open-space value from above and below. Flux along x sees eps_r
    integrated over the face height and flux along z the series (harmonic)
    mean over the cell, so a slab boundary need not fall on a grid line.

    Capacitance comes from the field energy, C = 2 W / V^2; the conductor
    charge by Gauss's law on the same solution must agree to 1e-6. L' follows
    from the vacuum solve by L' C0' = mu0 eps0.
    """
    width, thickness, height = _geometry(width_um, thickness_um, height_um)
    cells = _count("cells", cells, 2)
    reach = _positive("reach", reach)
    if far not in FAR_BOUNDARIES:
        raise FieldError(f"far must be one of {FAR_BOUNDARIES}, got {far!r}")
    slabs = _slabs(layers)

    x, z = _grid(width, thickness, height, cells, reach)
    if len(x) * len(z) > MAX_NODES:
        raise FieldError(f"grid of {len(x)} x {len(z)} nodes exceeds {MAX_NODES}; lower cells or reach")
    conductor = (x[:, None] <= width / 2.0 * (1 + 1e-12)) & (z[None, :] >= height * (1 - 1e-12)) & (
        z[None, :] <= (height + thickness) * (1 + 1e-12)
    )
    vacuum = _capacitance(x, z, conductor, *_media([], z), far)
    if slabs:
        loaded = _capacitance(x, z, conductor, *_media(slabs, z), far)
    else:
        loaded = vacuum
    inductance_per_um = MU0 * EPSILON0 * 1e-12 / vacuum
    return LineSolution(loaded, vacuum, inductance_per_um, len(x), len(z))


def inductance(layer_row, width_um, **options):
    """L' in H/um of a line of width_um on the layer of a stack LayerRow."""
    try:
        thickness, height = layer_row.thickness_um, layer_row.height_um
    except AttributeError:
        raise FieldError(f"not a layer row: {layer_row!r}") from None
    return solve_line(width_um, thickness, height, **options).l_per_um


def hammerstad_jensen_inductance(width_um, thickness_um, height_um):
    """L' in H/um of a microstrip in air by Hammerstad and Jensen.

    From "Accurate Models for Microstrip Computer-Aided Design" (1980): the
    air impedance eta0/(2 pi) ln(f(u)/u + sqrt(1 + (2/u)^2)) with
    f(u) = 6 + (2 pi - 6) exp(-(30.666/u)^0.7528), evaluated at the width
    widened for thickness, u + (t/h)/pi ln(1 + 4e/((t/h) coth^2 sqrt(6.517 u))),
    then L' = Z0/c.
    """
    width, thickness, height = _geometry(width_um, thickness_um, height_um)
    ratio = width / height
    relative = thickness / height
    widening = relative / math.pi * math.log1p(4.0 * math.e * math.tanh(math.sqrt(6.517 * ratio)) ** 2 / relative)
    ratio += widening
    shape = 6.0 + (2.0 * math.pi - 6.0) * math.exp(-((30.666 / ratio) ** 0.7528))
    impedance = ETA0 / (2.0 * math.pi) * math.log(shape / ratio + math.sqrt(1.0 + (2.0 / ratio) ** 2))
    return impedance / LIGHT * 1e-6


SAKURAI_RANGE = (0.3, 30.0)


def sakurai_tamaru_capacitance(width_um, thickness_um, height_um, eps_r):
    """C' in F/um of a line over a plane by the Sakurai and Tamaru fit.

    From "Simple Formulas for Two- and Three-Dimensional Capacitances" (1983):
    C = eps (1.15 w/h + 2.80 (t/h)^0.222), fitted for 0.3 < w/h < 30 and
    0.3 < t/h < 30; outside that range a FieldError (a ValueError) is raised.
    """
    width, thickness, height = _geometry(width_um, thickness_um, height_um)
    eps_r = _positive("eps_r", eps_r)
    low, high = SAKURAI_RANGE
    for name, ratio in (("w/h", width / height), ("t/h", thickness / height)):
        if not low < ratio < high:
            raise FieldError(f"{name} = {ratio:g} is outside the Sakurai-Tamaru range {low} to {high}")
    return eps_r * EPSILON0 * 1e-6 * (1.15 * width / height + 2.80 * (thickness / height) ** 0.222)


def compare(value, reference, tolerance):
    """Relative error of value against reference; FieldCheckError beyond tolerance."""
    value = _positive("value", value)
    reference = _positive("reference", reference)
    tolerance = _positive("tolerance", tolerance)
    error = value / reference - 1.0
    if abs(error) > tolerance:
        raise FieldCheckError(f"{value:.6g} differs from {reference:.6g} by {100 * error:+.2f} %, limit {100 * tolerance:g} %")
    return error


def inductance_check(width_um, thickness_um, height_um, tolerance=INDUCTANCE_TOLERANCE):
    """Relative error of the field L' against Hammerstad and Jensen; FieldCheckError beyond tolerance."""
    field = solve_line(width_um, thickness_um, height_um).l_per_um
    return compare(field, hammerstad_jensen_inductance(width_um, thickness_um, height_um), tolerance)


DEFAULT_FILAMENTS = (48, 24)
MAX_FILAMENTS = 4000
FAR_SPAN = 4.0
NETWORK_TOP_HZ = 35e9
NETWORK_REACH = 2.0
NETWORK_TOLERANCE = 1e-3
NETWORK_EVALUATIONS = 400
NETWORK_FREQUENCIES_HZ = np.unique(np.concatenate(([0.0, NETWORK_TOP_HZ], np.logspace(6.0, 11.0, 51))))


def _frequencies(values):
    try:
        frequencies = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FieldError(f"frequencies must be numbers in Hz, got {values!r}") from None
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise FieldError(f"frequencies must be a non-empty list, got {values!r}")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0.0):
        raise FieldError("frequencies must be finite and not negative")
    return frequencies


def _filament_counts(filaments):
    try:
        across, through = filaments
    except (TypeError, ValueError):
        raise FieldError(f"filaments must be (across, through) counts, got {filaments!r}") from None
    across = _count("filaments across", across, 2)
    through = _count("filaments through", through, 1)
    if across % 2:
        raise FieldError(f"filaments across must be even for the mirror plane, got {across}")
    if across * through > MAX_FILAMENTS:
        raise FieldError(f"{across} x {through} filaments exceed {MAX_FILAMENTS}")
    return across, through


def _corner(x, y):
    # fourth antiderivative of ln r, twice in x and twice in y
    x, y = np.abs(x), np.abs(y)
    square = x * x + y * y
    log = 0.5 * np.log(np.where(square > 0.0, square, 1.0))
    return (
        (x * x * y * y / 4.0 - (x**4 + y**4) / 24.0) * log
        + (x**3 * y * np.arctan2(y, x) + x * y**3 * np.arctan2(x, y)) / 6.0
        - 25.0 / 48.0 * x * x * y * y
    )


def _cosine_edges(start, length, count):
    edges = start + length * (1.0 - np.cos(np.pi * np.arange(count + 1) / count)) / 2.0
    edges[0], edges[-1] = start, start + length
    return edges


def _moment_log(offset_x, offset_z, spread):
    # mean ln distance of two rectangles far apart: centre distance plus the second moment
    distance = offset_x**2 + offset_z**2
    distance = np.where(distance > 0.0, distance, 1.0)
    return 0.5 * np.log(distance) + spread / 24.0 * (offset_z**2 - offset_x**2) / distance**2


def _partial_inductance(x, z):
    # H/m between the right-half filaments (rows) and all filaments (columns), ground plane as images
    nx, nz = len(x) - 1, len(z) - 1
    half = nx // 2
    width = np.diff(x)
    height = np.diff(z)
    area = (width[:, None] * height[None, :]).ravel()

    # exact mean ln distance of rectangle pairs
    table = _corner(x[half:, None, None, None] - x[None, :, None, None], z[None, None, :, None] - z[None, None, None, :])
    table = table[1:] - table[:-1]
    table = table[:, 1:] - table[:, :-1]
    table = table[:, :, 1:] - table[:, :, :-1]
    table = table[:, :, :, 1:] - table[:, :, :, :-1]
    direct = table.transpose(0, 2, 1, 3).reshape(half * nz, nx * nz)
    direct /= area[half * nz :, None] * area[None, :]

    # pair offsets and sizes
    centre_x = np.repeat((x[:-1] + x[1:]) / 2.0, nz)
    centre_z = np.tile((z[:-1] + z[1:]) / 2.0, nx)
    size_x = np.repeat(width, nz)
    size_z = np.tile(height, nx)
    rows = slice(half * nz, None)
    offset_x = centre_x[rows, None] - centre_x[None, :]
    spread = (size_x[rows, None] ** 2 + size_x[None, :] ** 2) - (size_z[rows, None] ** 2 + size_z[None, :] ** 2)

    # the exact form cancels badly between small filaments far apart
    offset_z = centre_z[rows, None] - centre_z[None, :]
    size = np.maximum(np.maximum(size_x, size_z)[rows, None], np.maximum(size_x, size_z)[None, :])
    far = offset_x**2 + offset_z**2 >= (FAR_SPAN * size) ** 2
    direct = np.where(far, _moment_log(offset_x, offset_z, spread), direct)

    image = _moment_log(offset_x, centre_z[rows, None] + centre_z[None, :], spread)
    return MU0 / (2.0 * math.pi) * (image - direct), area


def _admittance(width, thickness, height, resistivity, filaments):
    # Y'(omega) = sum weight / (1 + j omega tau), from L v = tau R v on the mirrored half
    across, through = filaments
    x = _cosine_edges(-width / 2.0, width, across)
    x[across // 2] = 0.0
    z = _cosine_edges(height, thickness, through)
    inductance_matrix, area = _partial_inductance(x, z)
    half = len(area) // 2
    mirror = (np.arange(across)[::-1, None] * through + np.arange(through)[None, :]).ravel()
    folded = inductance_matrix + inductance_matrix[:, mirror]
    folded = folded[:, half:]
    folded = (folded + folded.T) / 2.0

    root = np.sqrt(area[half:] * 1e-12 / resistivity)
    taus, vectors = np.linalg.eigh(root[:, None] * folded * root[None, :])
    if not taus[0] > 0.0:
        raise FieldError(f"filament inductance matrix is not positive definite (least time constant {taus[0]:g} s)")
    weights = 2.0 * (vectors.T @ root) ** 2
    return weights, taus


def _line_admittance(width_um, thickness_um, height_um, sheet_ohm, filaments):
    width, thickness, height = _geometry(width_um, thickness_um, height_um)
    sheet = _positive("sheet_ohm", sheet_ohm)
    counts = _filament_counts(filaments)
    resistivity = sheet * thickness * 1e-6
    return _admittance(width, thickness, height, resistivity, counts)


def _sweep(weights, taus, frequencies_hz):
    # R' in ohm/um and L' in H/um; at DC L' is the first order term of the reactance
    frequencies = _frequencies(frequencies_hz)
    omega = 2.0 * math.pi * frequencies
    admittance = (weights[None, :] / (1.0 + 1j * omega[:, None] * taus[None, :])).sum(axis=1)
    impedance = 1e-6 / admittance
    inductance = np.empty(len(omega))
    moving = omega > 0.0
    inductance[moving] = impedance.imag[moving] / omega[moving]
    inductance[~moving] = 1e-6 * np.sum(weights * taus) / np.sum(weights) ** 2
    return impedance.real, inductance


def conductor_impedance(width_um, thickness_um, height_um, sheet_ohm, frequencies_hz, *, filaments=DEFAULT_FILAMENTS):
    """Series R' in ohm/um and L' in H/um of a rectangular conductor over a ground plane.

    Magneto-quasi-static partial-element solution of the cross-section: the
    width_um by thickness_um rectangle, bottom at height_um over a perfect
    ground plane, is cut into filaments = (across, through) rectangles whose
    edges follow a cosine map, so they are finest at the faces. Each carries
    a uniform current; resistivity is sheet_ohm * thickness. The partial
    inductance per unit length of two filaments and their images below the
    plane is mu0/(2 pi) (ln d_image - ln d), with ln d the exact mean over the
    two rectangles (the geometric mean distance) for near pairs and the
    centre distance with its second moment for far pairs and images. All
    filaments see one voltage drop, so Z' = 1 / (1' (R + j omega L)^-1 1).
    The generalized eigenvalues of L against R turn this into a sum of series
    RL admittances, one per mirrored filament pair, so a sweep costs one
    eigen solve. At DC R' = sheet_ohm / width_um and L' includes the internal
    inductance.
    """
    weights, taus = _line_admittance(width_um, thickness_um, height_um, sheet_ohm, filaments)
    return _sweep(weights, taus, frequencies_hz)


def filament_external_inductance(width_um, thickness_um, height_um, *, filaments=DEFAULT_FILAMENTS):
    """L' in H/um of the filament model as a perfect conductor, 1 / (1' L^-1 1)."""
    weights, taus = _line_admittance(width_um, thickness_um, height_um, 1.0, filaments)
    return 1e-6 / np.sum(weights / taus)


def series_impedance(layer_row, width_um, frequencies_hz, *, filaments=DEFAULT_FILAMENTS, **options):
    """R'(omega)/R'dc and L'(omega) in H/um of a line on the layer of a stack LayerRow.

    L'(omega) is the field stage's external L' (solve_line with options) plus
    the internal inductance of the filament model, L_fil(omega) - L_fil_ext,
    where L_fil_ext is filament_external_inductance of the same filaments.
    """
    try:
        thickness, height, sheet = layer_row.thickness_um, layer_row.height_um, layer_row.sheet_mohm
    except AttributeError:
        raise FieldError(f"not a layer row: {layer_row!r}") from None
    sheet = _positive("sheet_mohm", sheet) / 1000.0
    weights, taus = _line_admittance(width_um, thickness, height, sheet, filaments)
    resistance, inductance_fil = _sweep(weights, taus, frequencies_hz)

    # The external part is the exact omega -> infinity limit of the Foster sum, current in the outer
    # filaments only; it lies a little above the true value, and doubling 48 x 24 lowers it 0.05 %.
    external = 1e-6 / np.sum(weights / taus)
    field_inductance = solve_line(width_um, thickness, height, **options).l_per_um
    return resistance * np.sum(weights) / 1e-6, field_inductance + inductance_fil - external


def _network(omega, resistance, inductance, branches):
    # R and L of R_a + j omega L_a + sum of (R_k parallel L_k)
    total_r = np.full_like(omega, resistance)
    total_l = np.full_like(omega, inductance)
    for branch_r, branch_l in branches:
        reactance = omega * branch_l
        share = branch_r**2 / (branch_r**2 + reactance**2)
        total_r = total_r + branch_r * (1.0 - share)
        total_l = total_l + branch_l * share
    return total_r, total_l


def _network_errors(omega, r, l, resistance, inductance, branches):
    model_r, model_l = _network(omega, resistance, inductance, branches)
    return model_r / r - 1.0, model_l / l - 1.0


def _fit_branches(omega, r, l, count):
    # fixed start: corners spread over the rise of R', amplitudes by non-negative least squares
    dc_r, dc_l = r[0], l[0]
    rise = r / dc_r - 1.0
    moving = omega > 0.0
    lowest = omega[moving][np.argmax(rise[moving] >= 0.01 * rise[-1])]
    corners = np.geomspace(lowest, 3.0 * omega[-1], count)
    share = omega[:, None] ** 2 / (omega[:, None] ** 2 + corners[None, :] ** 2)
    system = np.vstack(
        (
            np.hstack((np.zeros((len(omega), 1)), share / r[:, None])),
            np.hstack((1.0 / l[:, None], (1.0 - share) / corners[None, :] / l[:, None])),
        )
    )
    target = np.concatenate((rise * dc_r / r, np.ones(len(omega))))
    start, _ = nnls(system, target)
    floor = 1e-6
    start_l = max(start[0], floor * dc_l)
    start_r = np.maximum(start[1:], floor * dc_r)
    start_branch_l = start_r / corners
    guess = np.log(np.concatenate(([start_l / dc_l], start_r / dc_r, start_branch_l / dc_l)))

    def unpack(values):
        values = np.exp(values)
        return values[0] * dc_l, list(zip(values[1 : count + 1] * dc_r, values[count + 1 :] * dc_l))

    def residual(values):
        inductance, branches = unpack(values)
        error_r, error_l = _network_errors(omega, r, l, dc_r, inductance, branches)
        return np.concatenate((np.log1p(error_r[moving]), np.log1p(error_l)))

    result = least_squares(residual, guess, method="trf", max_nfev=NETWORK_EVALUATIONS)
    return unpack(result.x)


def series_network(frequencies_hz, r_per_um, l_per_um, branches=3):
    """Series Foster network R_a + j omega L_a + sum (R_k parallel L_k) that follows Z'(omega).

    The data must start at DC, where R_a = R'(0) exactly, and reach
    NETWORK_REACH times NETWORK_TOP_HZ so the top of the band is no edge of
    the fit. Networks of 0, 1, ... up to branches branches are fitted to the
    relative errors of R' and L' at all frequencies, in log space so every
    element stays positive, and the first whose worst errors up to
    NETWORK_TOP_HZ are both below NETWORK_TOLERANCE is returned; if none is,
    FieldCheckError is raised. With no branch L_a is the middle of the range
    of L' up to NETWORK_TOP_HZ. Values are per um (ohm/um, H/um); the result
    holds resistance, inductance, branches (a list of resistance and
    inductance pairs) and the worst relative errors r_error and l_error.
    """
    frequencies = _frequencies(frequencies_hz)
    branches = _count("branches", branches, 0)
    try:
        r = np.asarray(r_per_um, dtype=float)
        l = np.asarray(l_per_um, dtype=float)
    except (TypeError, ValueError):
        raise FieldError("R' and L' must be arrays of numbers") from None
    if r.shape != frequencies.shape or l.shape != frequencies.shape:
        raise FieldError(f"R' {r.shape}, L' {l.shape} and frequencies {frequencies.shape} differ in shape")
    if not (np.all(np.isfinite(r)) and np.all(np.isfinite(l)) and np.all(r > 0.0) and np.all(l > 0.0)):
        raise FieldError("R' and L' must be positive and finite")
    if np.any(np.diff(frequencies) <= 0.0):
        raise FieldError("frequencies must rise strictly")
    if frequencies[0] != 0.0:
        raise FieldError("the data must start at DC (0 Hz)")
    if frequencies[-1] < NETWORK_REACH * NETWORK_TOP_HZ:
        raise FieldError(f"the data end at {frequencies[-1]:g} Hz, below {NETWORK_REACH * NETWORK_TOP_HZ:g} Hz")

    omega = 2.0 * math.pi * frequencies
    band = frequencies <= NETWORK_TOP_HZ
    least = math.inf
    for count in range(branches + 1):
        if count == 0:
            inductance, fitted = (l[band].max() + l[band].min()) / 2.0, []
        else:
            inductance, fitted = _fit_branches(omega, r, l, count)
        error_r, error_l = _network_errors(omega[band], r[band], l[band], r[0], inductance, fitted)
        worst_r, worst_l = float(np.abs(error_r).max()), float(np.abs(error_l).max())
        if worst_r < NETWORK_TOLERANCE and worst_l < NETWORK_TOLERANCE:
            return {
                "resistance": float(r[0]),
                "inductance": float(inductance),
                "branches": [{"resistance": float(value_r), "inductance": float(value_l)} for value_r, value_l in fitted],
                "r_error": worst_r,
                "l_error": worst_l,
            }
        least = min(least, max(worst_r, worst_l))
    raise FieldCheckError(
        f"no network of up to {branches} branches follows Z' within {100 * NETWORK_TOLERANCE:g} % up to "
        f"{NETWORK_TOP_HZ:g} Hz; the closest misses by {100 * least:.3g} %"
    )
