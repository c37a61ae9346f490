"""Edge extraction and phase error at the detector, from ngspice waveform tables.

The loop bench writes its waveforms with ngspice's `wrdata`: for each saved vector a pair of columns,
time and value. These functions turn them into rising-edge times and the per-cycle phase error that the
bang-bang detector sees:

    e_k = t_dtc,k - t_ref,k      (positive: the DTC output edge lags the reference edge, the DCO is slow)

Every function raises MeasureError on input it can't read or edges it can't pair; nothing is guessed.
"""
import math


class MeasureError(Exception):
    """A waveform or an edge list that can't give a trustworthy figure."""


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file holding len(names) vectors, as {name: (times, values)}.

    wrdata writes one row per time point with a (time, value) column pair for each vector. A missing
    file, a short or non-numeric row, a NaN, or time running backwards raises MeasureError.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as err:
        raise MeasureError(f"can't read {path}: {err}") from err
    if lines and not _numeric(lines[0]):
        lines = lines[1:]  # a header line of vector names
    if len(lines) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    width = 2 * len(names)
    columns = [[] for _ in range(width)]
    for number, row in enumerate(lines, 1):
        if len(row) != width:
            raise MeasureError(f"{path}: row {number} has {len(row)} columns, expected {width}")
        try:
            values = [float(x) for x in row]
        except ValueError as err:
            raise MeasureError(f"{path}: row {number} is not numeric: {err}") from err
        if any(math.isnan(v) or math.isinf(v) for v in values):
            raise MeasureError(f"{path}: row {number} holds a NaN or an infinity")
        for column, value in zip(columns, values):
            column.append(value)
    waves = {}
    for index, name in enumerate(names):
        times, values = columns[2 * index], columns[2 * index + 1]
        if any(b < a for a, b in zip(times, times[1:])):
            raise MeasureError(f"{path}: time of {name} runs backwards")
        waves[name] = (times, values)
    return waves


def _numeric(row):
    try:
        [float(x) for x in row]
    except ValueError:
        return False
    return True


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


def phase_errors(ref_edges, fb_edges, period):
    """Pair each reference edge with the feedback (DTC output) edge nearest to it and return
    [(t_ref, t_fb - t_ref)], one per reference edge that has a partner within half a period.

    Reference edges before the first feedback edge's half-period window are skipped; a reference edge
    inside the run that finds no partner, or two reference edges sharing one feedback edge, raise
    MeasureError, since a missed or doubled edge would silently shift every later pairing.
    """
    if period <= 0:
        raise MeasureError("period must be positive")
    if not ref_edges or not fb_edges:
        raise MeasureError("no edges to pair")
    half = period / 2
    pairs, used, j = [], set(), 0
    for t_ref in ref_edges:
        if t_ref < fb_edges[0] - half or t_ref > fb_edges[-1] + half:
            continue
        while j + 1 < len(fb_edges) and abs(fb_edges[j + 1] - t_ref) <= abs(fb_edges[j] - t_ref):
            j += 1
        error = fb_edges[j] - t_ref
        if abs(error) >= half:
            raise MeasureError(f"reference edge at {t_ref:.6g} s has no feedback edge within half a period")
        if j in used:
            raise MeasureError(f"feedback edge at {fb_edges[j]:.6g} s pairs with two reference edges")
        used.add(j)
        pairs.append((t_ref, error))
    if not pairs:
        raise MeasureError("no reference edge has a feedback edge within half a period")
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
