import math
import re

import numpy as np

from meas.edges import MeasureError

def crossings_of(times, diff):
    """Rising zero crossings of a differential wave, each by inverse cubic interpolation through the
    four samples around it."""
    found = []
    for i in range(1, len(diff) - 2):
        if diff[i] < 0 <= diff[i + 1]:
            xs, ys = times[i - 1:i + 3], diff[i - 1:i + 3]
            if len(set(ys)) < 4:
                raise MeasureError(f"flat samples at a crossing near {times[i]:.6g} s")
            found.append(float(np.polyval(np.polyfit(ys, xs, 3), 0.0)))
    return found


def kick_shifts(crossings, kicks, skip, reference=None, tolerance=1e-4, degree=2):
    """Phase shift each charge kick leaves in one oscillator run: ([(x, dphi)], period) in radians, x in
    [0, 2 pi) the kick's place in the cycle after the rising crossing, dphi > 0 when the kick advanced
    the crossings.

    With `reference`, the crossings of the same run without kicks (same start, same time points), the
    fitted data are the differences c_n - r_n, which holds only the kicks' shifts: d_n = a + the sum of
    the shifts of the kicks before crossing n. Without it, c_n = a polynomial of `degree` in n (the
    oscillator's own slow creep) + that sum. The first `skip` crossings after each kick (the amplitude
    settling) are left out. A kick with fewer than two crossings on either side, an interval
    outside 0.8 to 1.2 periods (a missed or extra crossing), a reference that does not pair with the
    crossings, an rms residual above `tolerance` periods, or a shift of more than 0.5 rad raises
    MeasureError.
    """
    c = np.asarray(crossings, dtype=float)
    k = np.asarray(kicks, dtype=float)
    if len(k) < 1 or len(c) < 6:
        raise MeasureError(f"{len(c)} crossings and {len(k)} kicks: too few to fit")
    if not (np.all(np.isfinite(c)) and np.all(np.isfinite(k))):
        raise MeasureError("a crossing or kick time is not finite")
    if np.any(np.diff(c) <= 0) or np.any(np.diff(k) <= 0):
        raise MeasureError("crossings or kicks are not in increasing order")
    intervals = np.diff(c)
    period = float(np.median(intervals))
    if np.any(intervals < 0.8 * period) or np.any(intervals > 1.2 * period):
        raise MeasureError("a crossing interval is outside 0.8 to 1.2 periods: a crossing is missing or extra")
    if k[0] <= c[0] or k[-1] >= c[-1]:
        raise MeasureError("every kick needs crossings before and after it")
    r = None
    if reference is not None:
        r = np.asarray(reference, dtype=float)
        if len(r) != len(c) or not np.all(np.isfinite(r)) or np.any(np.abs(c - r) > period / 4):
            raise MeasureError("the reference crossings do not pair one to one with the kicked run's")

    # the unkicked crossings order the kicks; a crossing just before a kick's centre is already
    # moved by its leading half, so it counts as the first after the kick
    base = c if reference is None else r
    before = np.searchsorted(k, base - 0.05 * period)
    first = np.searchsorted(base, k - 0.05 * period)
    keep = np.ones(len(c), dtype=bool)
    for index in first:
        keep[index:index + skip] = False
    counts = np.bincount(before[keep], minlength=len(k) + 1)
    if np.any(counts < 2):
        raise MeasureError(f"a span between kicks holds {int(counts.min())} usable crossings, at least 2 are needed")

    n = np.arange(len(c), dtype=float)
    scale = n[-1]
    if reference is None:
        data = c
        columns = [(2 * n / scale - 1) ** p for p in range(degree + 1)]
    else:
        data = c - r
        columns = [np.ones(len(c))]
    trend_terms = len(columns)
    columns += [(before > j).astype(float) for j in range(len(k))]
    matrix = np.column_stack(columns)[keep]
    solution, _, rank, _ = np.linalg.lstsq(matrix, data[keep], rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("the crossing fit is singular")
    residual = data[keep] - matrix @ solution
    if np.sqrt(np.mean(residual ** 2)) > tolerance * period:
        raise MeasureError(f"crossings scatter {np.sqrt(np.mean(residual ** 2)):.3g} s about the fit")
    shifts = solution[trend_terms:]
    unkicked = r if reference is not None else np.polynomial.Polynomial(solution[:trend_terms])(2 * n / scale - 1)

    result = []
    for j, tau in enumerate(k):
        # place in the cycle, from the unkicked crossings around the kick
        last = int(np.searchsorted(base, tau)) - 1
        local = unkicked[last + 1] - unkicked[last]
        x = 2 * math.pi * (((tau - unkicked[last] - shifts[:j].sum()) / local) % 1.0)
        dphi = -2 * math.pi * shifts[j] / local
        if abs(dphi) > 0.5:
            raise MeasureError(f"kick {j} shifted the phase by {dphi:.3g} rad: too large for a linear response")
        result.append((float(x), float(dphi)))
    return result, period


def isf_grid(points, size=256):
    """The ISF sampled at `size` even phases by periodic linear interpolation of [(x, value)]."""
    if len(points) < 8:
        raise MeasureError(f"{len(points)} ISF points, at least 8 are needed")
    pts = sorted((x % (2 * math.pi), v) for x, v in points)
    xs = np.array([p[0] for p in pts])
    vs = np.array([p[1] for p in pts])
    if not np.all(np.isfinite(vs)):
        raise MeasureError("an ISF point is not finite")
    if np.any(np.diff(np.append(xs, xs[0] + 2 * math.pi)) > math.pi / 2):
        raise MeasureError("the kicks leave a gap over a quarter of the cycle")
    grid = np.arange(size) * 2 * math.pi / size
    return grid, np.interp(grid, xs, vs, period=2 * math.pi)


def isf_at(points, x):
    """The ISF at phases x (radians), periodic linear interpolation."""
    pts = sorted((p % (2 * math.pi), v) for p, v in points)
    return np.interp(np.asarray(x) % (2 * math.pi), [p[0] for p in pts], [p[1] for p in pts], period=2 * math.pi)


def isf_stats(points):
    """(rms, dc) of an ISF given as [(x, value)] over the whole cycle."""
    _, values = isf_grid(points)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def ring_white(h_p, h_n, s_p, s_n, c_pn):
    """Mean over the cycle of the white noise that reaches the phase from one stage's node pair:
    h_p, h_n the two nodes' ISF (rad/C) at even bias points, s_p, s_n their short-circuit current
    densities (A^2/Hz, single-sided) and c_pn the real part of their cross density, a row per source
    when 2-D. Result in rad^2/s^2/Hz, the density of the phase's rate, one a row."""
    h_p, h_n = np.asarray(h_p, dtype=float), np.asarray(h_n, dtype=float)
    s_p, s_n, c_pn = (np.asarray(v, dtype=float) for v in (s_p, s_n, c_pn))
    if np.any(s_p < 0) or np.any(s_n < 0):
        raise MeasureError("a noise density is negative")
    # node densities taken from separate runs may leave a cross density a little past its bound
    if np.any(c_pn ** 2 > s_p * s_n * 1.1):
        raise MeasureError("a cross density exceeds its two densities")
    bound = np.sqrt(s_p * s_n)
    c_pn = np.clip(c_pn, -bound, bound)
    rate = np.mean(h_p ** 2 * s_p + h_n ** 2 * s_n + 2 * h_p * h_n * c_pn, axis=-1)
    return float(rate) if np.ndim(rate) == 0 else rate


def ring_slow(isf, phases, k_p, k_n, k_pn, size=1024):
    """The slow part of the phase's rate from one stage: k_p, k_n the densities or 1/f coefficients of
    one source's currents into the two nodes at the bias points `phases` (rad, even over the cycle) and
    k_pn their cross term, a row per source when 2-D; isf [(x, rad/C)] of the p node, the n node's taken
    half a cycle on. A source is one slow process whose size at each node follows the bias over the
    cycle (sqrt k), the n node's in phase with the p node's where k_pn > 0 and opposed where it is
    negative, so it meets the ISF's mean, (mean of h_p a_p + h_n a_n)^2. That mean cancels to a fraction
    of its terms, so it is taken on `size` even points: the drives a_p, a_n between bias points by a
    periodic cubic spline, the ISF between kicks as isf_at gives it. Give each independent source its
    own row, since one row for several sources lets their parts cancel."""
    flat = np.ndim(k_p) == 1
    k_p, k_n, k_pn = (np.atleast_2d(np.asarray(v, dtype=float)) for v in (k_p, k_n, k_pn))
    if np.any(k_p < 0) or np.any(k_n < 0):
        raise MeasureError("a slow density or flicker coefficient is negative")
    rate = ring_drive(isf, phases, np.sqrt(k_p), np.sign(k_pn) * np.sqrt(k_n), size) ** 2
    return float(rate[0]) if flat else rate


def ring_drive(isf, phases, a_p, a_n, size=1024):
    """Mean over the cycle of h_p a_p + h_n a_n, a row per source: a_p, a_n the currents (A) into the
    p and n nodes at the bias points `phases`, between them by a periodic cubic spline, the ISF between
    kicks as isf_at gives it, on `size` even points. For a constant current it is the phase's rate."""
    grid = np.arange(size) * 2 * math.pi / size
    h_p, h_n = isf_at(isf, grid), isf_at(isf, grid - math.pi)
    drive = h_p * periodic_spline(phases, a_p, grid) + h_n * periodic_spline(phases, a_n, grid)
    return np.mean(drive, axis=-1)


def periodic_spline(xs, ys, grid):
    """Rows of samples ys at increasing phases xs (rad, within one cycle) on `grid` by the periodic
    cubic spline through them."""
    xs = np.asarray(xs, dtype=float)
    ys = np.atleast_2d(np.asarray(ys, dtype=float))
    n = len(xs)
    if n < 4 or ys.shape[-1] != n or np.any(np.diff(xs) <= 0) or xs[-1] - xs[0] >= 2 * math.pi:
        raise MeasureError("the spline needs four or more increasing phases within one cycle, a value each")
    step = np.diff(np.append(xs, xs[0] + 2 * math.pi))
    system = np.zeros((n, n))
    for i in range(n):
        system[i, i - 1] += step[i - 1] / 6
        system[i, i] += (step[i - 1] + step[i]) / 3
        system[i, (i + 1) % n] += step[i] / 6
    slopes = (np.roll(ys, -1, axis=1) - ys) / step
    curvature = np.linalg.solve(system, (slopes - np.roll(slopes, 1, axis=1)).T).T
    where = (np.asarray(grid, dtype=float) - xs[0]) % (2 * math.pi) + xs[0]
    j = np.clip(np.searchsorted(xs, where, side="right") - 1, 0, n - 1)
    after = (j + 1) % n
    a = (where - xs[j]) / step[j]
    b = 1 - a
    return (b * ys[:, j] + a * ys[:, after]
            + ((b ** 3 - b) * curvature[:, j] + (a ** 3 - a) * curvature[:, after]) * step[j] ** 2 / 6)


def phase_noise_dbc(rate_density, offset):
    """L(offset) in dBc/Hz from the white density of the phase's rate (rad^2/s^2/Hz, single-sided):
    S_phi = rate / (2 pi f)^2 and L = S_phi / 2."""
    if not rate_density > 0 or not offset > 0:
        raise MeasureError("the phase noise needs a positive density and offset")
    return 10 * math.log10(rate_density / (2 * (2 * math.pi * offset) ** 2))


def flicker_corner(flicker_coefficient, rate_density):
    """Offset at which the 1/f^3 part of L(f) equals the 1/f^2 part."""
    if not rate_density > 0 or flicker_coefficient < 0:
        raise MeasureError("the corner needs a positive white density and a flicker coefficient >= 0")
    return flicker_coefficient / rate_density


def flicker_coefficient(f_low, s_low, f_high, s_high):
    """K of a density K/f + white from its values at two low frequencies (0 when it is white), element
    by element for arrays."""
    if not 0 < f_low < f_high:
        raise MeasureError("flicker needs two ordered positive frequencies")
    return np.maximum(0.0, (np.asarray(s_low, dtype=float) - s_high) / (1 / f_low - 1 / f_high))


def time_noise(freqs, density, gain, slew, f_low, f_high):
    """RMS time noise (s): the voltage noise density `density` (V^2/Hz at the output) over the squared
    gain |gain|^2 from the timing node to that output, integrated from f_low to f_high (a power law
    between table points), over the timing node's slew (V/s) at its threshold."""
    f = np.asarray(freqs, dtype=float)
    s = np.asarray(density, dtype=float)
    g = np.asarray(gain, dtype=float)
    if len(f) < 2 or len(s) != len(f) or len(g) != len(f):
        raise MeasureError("the noise table needs matching frequency, density and gain columns")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(g))) or np.any(s < 0) or np.any(g <= 0):
        raise MeasureError("a density is negative or not finite, or a gain is not positive")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies are not increasing")
    if f[0] > f_low * 1.001 or f[-1] < f_high * 0.999:
        raise MeasureError(f"the table spans {f[0]:.3g} to {f[-1]:.3g} Hz, not {f_low:.3g} to {f_high:.3g} Hz")
    if not slew > 0:
        raise MeasureError("the slew must be positive")
    # power law between table points, integrated exactly over each piece
    y = s / g ** 2
    variance = 0.0
    for i in range(len(f) - 1):
        lo, hi = max(f[i], f_low), min(f[i + 1], f_high)
        if hi <= lo:
            continue
        if y[i] <= 0 or y[i + 1] <= 0:
            variance += (np.interp(lo, f[i:i + 2], y[i:i + 2]) + np.interp(hi, f[i:i + 2], y[i:i + 2])) / 2 * (hi - lo)
            continue
        alpha = math.log(y[i + 1] / y[i]) / math.log(f[i + 1] / f[i])
        start = y[i] * (lo / f[i]) ** alpha
        if abs(alpha + 1) < 1e-9:
            variance += start * lo * math.log(hi / lo)
        else:
            variance += start * lo / (alpha + 1) * ((hi / lo) ** (alpha + 1) - 1)
    return math.sqrt(variance) / slew


def read_table(path, columns):
    """A wrdata table with wr_vecnames: {name: numpy array} for the scale and `columns`. The header must
    be exactly the scale (first column) then `columns`; a short, non-numeric or non-finite row fails."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise MeasureError(f"can't read {path}: {err}") from err
    if not lines or lines[0][1:] != list(columns):
        raise MeasureError(f"{path}: header {' '.join(lines[0]) if lines else 'missing'!r} does not list {columns}")
    width = len(lines[0])
    rows = []
    for number, row in enumerate(lines[1:], 2):
        if len(row) != width:
            raise MeasureError(f"{path}: line {number} has {len(row)} columns, expected {width}")
        try:
            values = [float(x) for x in row]
        except ValueError as err:
            raise MeasureError(f"{path}: line {number} is not numeric") from err
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}: line {number} holds a NaN or an infinity")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(lines[0])}


def read_values(text, names):
    """{name: value} from `name = number` lines of a run log, each name exactly once, finite."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(hits) != 1:
            raise MeasureError(f"the log gives {name} {len(hits)} times, expected once")
        try:
            value = float(hits[0])
        except ValueError as err:
            raise MeasureError(f"{name} = {hits[0]} is not a number") from err
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {hits[0]}")
        found[name] = value
    return found


def read_raw(path):
    """An ngspice binary raw file of one real plot: ([vector names], array of points x vectors). A
    missing file, a complex or ASCII plot, a header that does not count its vectors or a short or
    non-finite body fails."""
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as err:
        raise MeasureError(f"can't read {path}: {err}") from err
    mark = raw.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path}: no binary data")
    head = raw[:mark].decode("latin-1")
    found = {key: re.search(rf"(?m)^{key}:\s*(.*)$", head) for key in ("Flags", "No. Variables", "No. Points")}
    if not all(found.values()) or found["Flags"].group(1).strip() != "real":
        raise MeasureError(f"{path}: not a raw file of one real plot")
    count, points = int(found["No. Variables"].group(1)), int(found["No. Points"].group(1))
    names = [line.split("\t")[2] for line in head.split("Variables:\n", 1)[-1].splitlines()
             if line.count("\t") >= 3]
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} vectors listed, the header counts {count}")
    body = np.frombuffer(raw[mark + 8:], dtype="<f8")
    if points < 1 or body.size != count * points:
        raise MeasureError(f"{path}: {body.size} values, expected {count} x {points}")
    data = body.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a NaN or an infinity")
    return names, data


def noise_elements(names, data):
    """From the noise1 plot of a .noise run with its points-per-summary argument: (frequencies, the
    output's density, {element: density}), densities in V^2/Hz. An element's own vector is onoise_ and
    its name (x1.x2.r1 inside subcircuits, after its kind's letter); its generators' vectors, its name
    and _generator, are left out. The elements must add up to the output's density within 1%."""
    column = {}
    for index, name in enumerate(names):
        column.setdefault(name, []).append(index)
    for need in ("frequency", "onoise_spectrum"):
        if len(column.get(need, [])) != 1:
            raise MeasureError(f"the noise plot has no single {need}")
    vectors = [name for name in column if name.startswith("onoise_") and name != "onoise_spectrum"]
    own = set(vectors)
    generators = set()
    for name in vectors:
        for cut in [i for i, c in enumerate(name) if c == "_"][1:]:
            if name[:cut] in own:
                generators.add(name)
                break
    elements = {}
    for name in vectors:
        if name in generators:
            continue
        if len(column[name]) != 1:
            raise MeasureError(f"the noise plot lists {name} twice")
        elements[name[len("onoise_"):]] = data[:, column[name][0]] ** 2
    if not elements:
        raise MeasureError("the noise plot gives no element's noise: the points-per-summary argument is missing")
    total = data[:, column["onoise_spectrum"][0]] ** 2
    summed = sum(elements.values())
    if np.any(np.abs(summed - total) > 0.01 * total):
        raise MeasureError("the elements' noise does not add up to the output's within 1%")
    return data[:, column["frequency"][0]], total, elements


def source_group(element, rules):
    """The rule that names a noise element's group, by the element's block, the first instance in its
    path, and its device's own name, the instance that holds it (or the element itself at the top):
    rules (group, block, pattern, ...), the first whose block and pattern match whole, case aside. None
    when none matches."""
    parts = element.lower().split(".")
    if len(parts) > 1:
        parts = parts[1:]
    block = parts[0]
    device = parts[-2] if len(parts) > 1 else parts[0]
    for rule in rules:
        if block == rule[1].lower() and re.fullmatch(rule[2], device, re.I):
            return rule
    return None
