import bisect
import math


class MeasureError(Exception):
    """A waveform or an edge list that can't give a trustworthy figure."""


def read_wrdata(path, vectors):
    """Read an ngspice table written with wr_vecnames and wr_singlescale as {vector: (times, values)}.

    The header must be exactly time followed by `vectors`. A missing file or header, a short or
    non-numeric row, a NaN or infinity, time running backwards or fewer than two rows raise MeasureError.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise MeasureError(f"can't read {path}: {err}") from err
    expected = ["time"] + list(vectors)
    if not lines or lines[0] != expected:
        found = " ".join(lines[0]) if lines else "nothing"
        raise MeasureError(f"{path}: header is {found!r}, expected {' '.join(expected)!r}")
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    width = len(expected)
    columns = [[] for _ in range(width)]
    for number, row in enumerate(rows, 2):
        if len(row) != width:
            raise MeasureError(f"{path}: line {number} has {len(row)} columns, expected {width}")
        try:
            values = [float(x) for x in row]
        except ValueError as err:
            raise MeasureError(f"{path}: line {number} is not numeric: {err}") from err
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}: line {number} holds a NaN or an infinity")
        for column, value in zip(columns, values):
            column.append(value)
    times = columns[0]
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: (times, columns[index]) for index, name in enumerate(vectors, 1)}


def rising_edges(times, values, threshold, hysteresis):
    """Times at which the waveform rises through `threshold`, linearly interpolated.

    An edge counts only after the waveform has been below threshold - hysteresis since the last edge,
    and the crossing is the last upward crossing of the threshold before it reaches
    threshold + hysteresis, so ringing near the threshold gives one edge, not several.
    """
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform needs equal time and value lists of two points or more")
    if hysteresis <= 0:
        raise MeasureError("hysteresis must be positive")
    low, high = threshold - hysteresis, threshold + hysteresis
    armed = values[0] < low
    crossing = None
    edges = []
    for i in range(1, len(times)):
        v0, v1 = values[i - 1], values[i]
        if armed and v0 < threshold <= v1:
            crossing = times[i - 1] + (threshold - v0) * (times[i] - times[i - 1]) / (v1 - v0)
        if armed and v1 >= high and crossing is not None:
            edges.append(crossing)
            armed, crossing = False, None
        elif not armed and v1 < low:
            armed = True
    return edges


def phase_errors(ref_edges, fb_edges, period, first, count):
    """[(t_ref, t_fb - t_ref)] for the `count` reference edges starting with the one within half a
    period of `first`. Positive means the feedback (DTC output) edge is late and the DCO slow.

    A missing or extra reference edge, a reference edge without exactly one feedback edge within half
    a period, a feedback edge shared by two reference edges, and an unpaired feedback edge inside the
    span raise MeasureError, because any of them would shift every later pairing.
    """
    if not period > 0:
        raise MeasureError("period must be positive")
    if count < 1:
        raise MeasureError("count must be at least one")
    for name, edges in (("reference", ref_edges), ("feedback", fb_edges)):
        if not all(math.isfinite(t) for t in edges):
            raise MeasureError(f"a {name} edge is not a finite time")
        if any(b <= a for a, b in zip(edges, edges[1:])):
            raise MeasureError(f"{name} edges are not in increasing order")
    half = period / 2

    # judged reference edges
    near = [i for i, t in enumerate(ref_edges) if abs(t - first) < half]
    if len(near) != 1:
        raise MeasureError(f"{len(near)} reference edges lie within half a period of {first:.6g} s, expected one")
    judged = ref_edges[near[0]:near[0] + count]
    if len(judged) < count:
        raise MeasureError(f"only {len(judged)} reference edges from {first:.6g} s, {count} are needed")
    for a, b in zip(judged, judged[1:]):
        if not 0.9 * period <= b - a <= 1.1 * period:
            raise MeasureError(f"reference edges at {a:.6g} s and {b:.6g} s are {b - a:.4g} s apart, "
                               "so one is missing or extra")

    # one feedback edge each
    pairs, used = [], set()
    for t_ref in judged:
        lo = bisect.bisect_right(fb_edges, t_ref - half)
        hi = bisect.bisect_left(fb_edges, t_ref + half)
        if hi - lo != 1:
            raise MeasureError(f"reference edge at {t_ref:.6g} s has {hi - lo} feedback edges within half a period")
        if lo in used:
            raise MeasureError(f"feedback edge at {fb_edges[lo]:.6g} s pairs with two reference edges")
        used.add(lo)
        pairs.append((t_ref, fb_edges[lo] - t_ref))

    # no feedback edge left over in the span
    lo = bisect.bisect_left(fb_edges, judged[0] - half)
    hi = bisect.bisect_right(fb_edges, judged[-1] + half)
    for j in range(lo, hi):
        if j not in used:
            raise MeasureError(f"feedback edge at {fb_edges[j]:.6g} s pairs with no reference edge")
    return pairs


def peak_abs_error(pairs, last):
    """Largest |e_k| over the last `last` cycles: the lock figure. Needs at least `last` cycles."""
    if last <= 0:
        raise MeasureError("the window must hold at least one cycle")
    if len(pairs) < last:
        raise MeasureError(f"only {len(pairs)} cycles were measured, {last} are needed")
    return max(abs(error) for _, error in pairs[-last:])


def settled_cycle(pairs, bound):
    """Index of the first cycle from which every later |e_k| stays within `bound`; None if the last
    cycle itself is outside."""
    index = None
    for k in range(len(pairs) - 1, -1, -1):
        if abs(pairs[k][1]) > bound:
            break
        index = k
    return index
