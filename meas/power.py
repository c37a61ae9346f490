import numpy

from meas.edges import MeasureError, rising_edges
from meas.stress import GROUND, _cards

SUPPLY_PORTS = ("vddh", "vdd")


def voltage_sources(path):
    """{source name: (plus node, minus node)} of the V cards at a deck's top level, lower case."""
    found, depth = {}, 0
    for card in _cards(path, frozenset(), True):
        words = card.lower().split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0].startswith("v"):
            if len(words) < 3:
                raise MeasureError(f"{path}: a source without two nodes: {card!r}")
            found[words[0]] = (words[1], words[2])
    return found


def block_supplies(subckts, top, cells):
    """[(cell, instance, port, node, source)] for the supply ports of every top-level instance of one
    of `cells`. Each supply node must be driven by exactly one source to ground and reach no other
    top-level instance, so that the source's current is the block's own."""
    instances = [(name, nodes, kind) for name, nodes, kind in top if kind in cells]
    if not instances:
        raise MeasureError("no instance of the cells was found")
    users = {}
    for name, nodes, _ in top:
        for node in set(nodes):
            users.setdefault(node, []).append(name)
    found = []
    for name, nodes, kind in instances:
        if kind not in subckts:
            raise MeasureError(f"{name}: no .subckt {kind} in the netlist")
        ports = subckts[kind][0]
        if len(ports) != len(nodes):
            raise MeasureError(f"{name}: {len(nodes)} nodes for the {len(ports)} ports of {kind}")
        supplies = [(port, node) for port, node in zip(ports, nodes) if port in SUPPLY_PORTS]
        if not supplies:
            raise MeasureError(f"{name}: {kind} has no port named {' or '.join(SUPPLY_PORTS)}")
        for port, node in supplies:
            if node in GROUND:
                raise MeasureError(f"{name}: {port} is on ground")
            others = [user for user in users[node] if user != name]
            if others:
                raise MeasureError(f"{name}: {port} node {node} also reaches {', '.join(others)}")
            found.append((kind, name, port, node))
    return found


def assign_sources(supplies, sources):
    """block_supplies' entries with the source that drives each node appended."""
    drivers = {}
    for source, (plus, minus) in sources.items():
        drivers.setdefault(plus, []).append((source, minus))
    found = []
    for kind, name, port, node in supplies:
        driving = drivers.get(node, [])
        if len(driving) != 1 or driving[0][1] not in GROUND:
            raise MeasureError(f"{name}: {port} node {node} needs exactly one source to ground, "
                               f"found {len(driving)}")
        found.append((kind, name, port, node, driving[0][0]))
    return found


def window_mean(times, values, start, end):
    """Mean of a sampled waveform from start to end, trapezoidal, the ends interpolated."""
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if not times[0] <= start < end <= times[-1]:
        raise MeasureError(f"window {start:.4e} to {end:.4e} s is not inside the record "
                           f"({times[0]:.4e} to {times[-1]:.4e} s)")
    inside = (times > start) & (times < end)
    t = numpy.concatenate(([start], times[inside], [end]))
    v = numpy.concatenate(([numpy.interp(start, times, values)], values[inside],
                           [numpy.interp(end, times, values)]))
    return float(numpy.trapezoid(v, t) / (end - start))


def divider_window(times, div_out, ring, threshold, periods, after):
    """(start, end, moduli): the first `periods` whole divider periods from the first div_out rising
    edge after `after`, and the ring cycles in each (rising crossings of the ring's differential
    output counted from each edge up to the next)."""
    swing = float(numpy.max(ring) - numpy.min(ring))
    if not swing > 0:
        raise MeasureError("the ring does not swing")
    cycles = numpy.array(rising_edges(list(times), list(ring), 0.0, 0.1 * swing))
    if len(cycles) < 1:
        raise MeasureError("the ring has no rising crossing in the record")

    # edges before the first counted ring cycle would miscount their period
    edges = [edge for edge in rising_edges(list(times), list(div_out), threshold, 0.1 * threshold)
             if edge > max(cycles[0], after)]
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} div_out rising edges after {after * 1e9:.3f} ns, {periods + 1} needed")
    edges = edges[:periods + 1]
    moduli = [int(numpy.count_nonzero((cycles > a) & (cycles <= b))) for a, b in zip(edges, edges[1:])]
    return edges[0], edges[-1], moduli


def check_moduli(moduli, expected):
    """The window's moduli must be those of `expected` in some order (28, 29, 29, 29 for the word
    28.75 over four periods)."""
    if sorted(moduli) != sorted(expected):
        raise MeasureError(f"divider moduli {moduli} in the window, expected {sorted(expected)} in any order")


def supply_power(names, data, supplies, start, end):
    """{(cell, instance, port): mean power in W} over the window: minus the mean of the node's voltage
    times its source's current (ngspice's source current flows into the plus node)."""
    index = {name: k for k, name in enumerate(names)}
    times = data[0]
    found = {}
    for kind, name, port, node, source in supplies:
        keys = (f"v({node})", f"i({source})")
        missing = [key for key in keys if key not in index]
        if missing:
            raise MeasureError(f"{name}: no vector {', '.join(missing)} in the record")
        product = data[index[keys[0]]] * data[index[keys[1]]]
        found[(kind, name, port)] = -window_mean(times, product, start, end)
    return found


def block_power(powers):
    """({cell: total W}, {cell: (largest copy's W, its instance)}, {(cell, port): W}) of supply_power's
    result. A cell that draws no power, or gives power back, fails: a swapped source or sign would."""
    copies, ports = {}, {}
    for (kind, name, port), power in powers.items():
        copies.setdefault(kind, {}).setdefault(name, 0.0)
        copies[kind][name] += power
        ports[(kind, port)] = ports.get((kind, port), 0.0) + power
    totals, largest = {}, {}
    for kind, each in copies.items():
        totals[kind] = sum(each.values())
        name = max(each, key=lambda instance: each[instance])
        largest[kind] = (each[name], name)
        if not min(each.values()) > 0:
            raise MeasureError(f"{kind}: an instance draws no power ({min(each.values()):.4e} W)")
    return totals, largest, ports
