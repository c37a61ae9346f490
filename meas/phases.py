import math

from meas.edges import MeasureError


def phase_spacing(crossings, first, periods):
    """Mean spacing of adjacent phases over a whole number of periods.

    crossings holds each phase's rising crossing times, phases in order. The window opens at phase 0's
    first crossing at or after `first` and holds `periods` periods of phase 0. Within each of them
    every other phase must cross exactly once, and in order, or MeasureError is raised. Returns
    (period, spacings), spacings[k] being the mean time from phase k's crossing to phase k + 1's (the
    last phase to phase 0 of the next period), so the spacings add up to the period.
    """
    if len(crossings) < 2:
        raise MeasureError("at least two phases are needed")
    if periods < 1:
        raise MeasureError("the window must hold at least one period")
    for k, times in enumerate(crossings):
        if not all(math.isfinite(t) for t in times):
            raise MeasureError(f"phase {k} has a crossing that is not a finite time")
        if any(b <= a for a, b in zip(times, times[1:])):
            raise MeasureError(f"phase {k}'s crossings are not in increasing order")

    # phase 0 marks the periods
    starts = [t for t in crossings[0] if t >= first][:periods + 1]
    if len(starts) < periods + 1:
        raise MeasureError(f"phase 0 crosses {len(starts)} times from {first:.6g} s, "
                           f"{periods + 1} are needed for {periods} periods")
    period = (starts[-1] - starts[0]) / periods

    # each other phase once in every period, in order
    table = [starts[:-1]]
    for k, times in enumerate(crossings[1:], 1):
        row = []
        for i in range(periods):
            inside = [t for t in times if starts[i] < t < starts[i + 1]]
            if len(inside) != 1:
                raise MeasureError(f"phase {k} crosses {len(inside)} times in the period from "
                                   f"{starts[i]:.6g} s, expected once")
            if inside[0] <= table[k - 1][i]:
                raise MeasureError(f"phase {k} crosses before phase {k - 1} in the period from "
                                   f"{starts[i]:.6g} s, so the phases are out of order")
            row.append(inside[0])
        table.append(row)

    table.append(starts[1:])
    spacings = [sum(b - a for a, b in zip(table[k], table[k + 1])) / periods for k in range(len(crossings))]
    return period, spacings


def worst_spacing(period, spacings):
    """(pair, error): the adjacent pair whose spacing lies furthest from an even share of the period,
    and that spacing less the share (positive when the pair is too far apart)."""
    if not spacings or not period > 0:
        raise MeasureError("a positive period and at least one spacing are needed")
    share = period / len(spacings)
    errors = [s - share for s in spacings]
    pair = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return pair, errors[pair]
