import os
import re

import numpy

from meas.edges import MeasureError

GROUND = {"0", "gnd"}
HBT = "npn13g2"


def _cards(path, seen, title=False):
    """The cards of a SPICE file and its .include files, continuations joined, comments, the title line
    (with title) and .control sections dropped."""
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    seen = seen | {path}
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as err:
        raise MeasureError(f"can't read {path}: {err}") from err
    cards = []
    lines = text.splitlines()[1:] if title else text.splitlines()
    for line in lines:
        stripped = re.split(r"\s\$(?:\s|$)", line, maxsplit=1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise MeasureError(f"{path}: a continuation line before any card")
            cards[-1] += " " + stripped[1:]
            continue
        cards.append(stripped)
    out, control = [], False
    for card in cards:
        words = card.split()
        key = words[0].lower()
        if key == ".end":
            break
        if key == ".control" or control:
            control = key != ".endc"
            continue
        if key == ".include":
            if len(words) != 2:
                raise MeasureError(f"{path}: unreadable include {card!r}")
            name = words[1].strip("'\"").replace("$ROOT", os.getcwd())
            out += _cards(os.path.join(os.path.dirname(path), name), seen)
        else:
            out.append(card)
    return out


def read_netlist(path, deck=False):
    """({subckt: (ports, instances)}, top-level instances) of a SPICE file and its includes; with deck,
    the file is a deck whose first line is its title.
    An instance is (name, nodes, subckt) for every X card; other devices are left out. Names are lower
    case, as ngspice keeps them."""
    subckts, top, current = {}, [], None
    for card in _cards(path, frozenset(), deck):
        words = card.lower().split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasureError(f"{path}: nested or nameless .subckt: {card!r}")
            current = (words[1], [w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(f"{path}: .ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif words[0].startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            if len(plain) < 2:
                raise MeasureError(f"{path}: instance without nodes: {card!r}")
            instance = (words[0], plain[:-1], plain[-1])
            (current[2] if current is not None else top).append(instance)
    if current is not None:
        raise MeasureError(f"{path}: .subckt {current[0]} has no .ends")
    return subckts, top


def hbts(subckts, top, cells):
    """Every npn13G2 under a top-level instance of one of `cells`, as (cell, device path, collector,
    base, emitter) with the flat node names ngspice gives them (xdiv.xc1.t; a port takes its parent's
    node, ground stays 0)."""
    found = []

    def walk(prefix, instances, nodes, cell):
        for name, actual, kind in instances:
            path = f"{prefix}.{name}" if prefix else name
            mapped = [nodes.get(n, n if n in GROUND else (f"{prefix}.{n}" if prefix else n)) for n in actual]
            if kind == HBT:
                if len(mapped) != 4:
                    raise MeasureError(f"{path}: an npn13G2 has four nodes, found {len(mapped)}")
                found.append((cell, path, mapped[0], mapped[1], mapped[2]))
                continue
            if kind not in subckts:
                continue
            ports, inner = subckts[kind]
            if len(ports) != len(mapped):
                raise MeasureError(f"{path}: {len(mapped)} nodes for the {len(ports)} ports of {kind}")
            walk(path, inner, dict(zip(ports, mapped)), cell)

    for name, actual, kind in top:
        if kind in cells:
            walk("", [(name, actual, kind)], {}, kind)
    return found


def read_raw(path):
    """(names, data) of an ngspice binary raw file of real vectors: data[k] is the vector names[k],
    names[0] is time. A missing file, a header without its counts, a short data block, a NaN or time
    running backwards raise MeasureError."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as err:
        raise MeasureError(f"can't read {path}: {err}") from err
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path}: no binary data block (a raw file written with filetype=binary)")
    header = blob[:mark].decode("ascii", "replace")
    if re.search(r"(?m)^Flags:.*complex", header):
        raise MeasureError(f"{path}: complex vectors")
    counts = [re.search(rf"(?m)^No\. {key}:\s*(\d+)", header) for key in ("Variables", "Points")]
    if not all(counts):
        raise MeasureError(f"{path}: the header gives no vector or point count")
    nvars, npoints = (int(m.group(1)) for m in counts)
    listed = re.search(r"(?ms)^Variables:\n(.*)", header)
    names = [line.split()[1].lower() for line in listed.group(1).splitlines() if line.strip()] if listed else []
    if len(names) != nvars or nvars < 2 or names[0] != "time":
        raise MeasureError(f"{path}: {len(names)} vectors listed against {nvars} counted, or time not first")
    body = blob[mark + len(b"Binary:\n"):]
    if len(body) != 8 * nvars * npoints or npoints < 2:
        raise MeasureError(f"{path}: {len(body)} bytes of data for {npoints} points of {nvars} vectors")
    data = numpy.frombuffer(body, dtype="<f8").reshape(npoints, nvars).T
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: the data hold a NaN or an infinity")
    if numpy.any(numpy.diff(data[0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return names, data


def _voltage(index, data, node):
    if node in GROUND:
        return numpy.zeros(data.shape[1])
    key = f"v({node})"
    if key not in index:
        raise MeasureError(f"no vector for node {node}")
    return data[index[key]]


def peak_vce(devices, names, data):
    """[(cell, device path, largest Vce in V)] over the whole record: Vce is the collector's node
    voltage less the emitter's at each time point."""
    index = {name: k for k, name in enumerate(names)}
    return [(cell, path, float(numpy.max(_voltage(index, data, collector) - _voltage(index, data, emitter))))
            for cell, path, collector, _, emitter in devices]


def worst_vce(peaks):
    """{cell: (largest Vce, device path)} of peak_vce's list."""
    worst = {}
    for cell, path, peak in peaks:
        if cell not in worst or peak > worst[cell][0]:
            worst[cell] = (peak, path)
    if not worst:
        raise MeasureError("no npn13G2 was found under the cells")
    return worst


def base_currents(names, data):
    """{device path: mean base current in A} for every saved @q...[ib] vector, device path as the
    npn13G2 instance (xdiv.xqvr), weighted by the time steps."""
    times = data[0]
    span = times[-1] - times[0]
    if not span > 0:
        raise MeasureError("the record spans no time")
    found = {}
    for k, name in enumerate(names):
        match = re.fullmatch(r"i\(@q\.(.+)\.q[^.\[]+\[ib\]\)", name)
        if match:
            found[match.group(1)] = float(numpy.trapezoid(data[k], times) / span)
    if not found:
        raise MeasureError("no base current was saved (@q...[ib])")
    return found


def saved_base_currents(path):
    """The device paths whose base current a deck's .save cards ask for (@q.xdiv.xqvr.qnpn13g2[ib] gives
    xdiv.xqvr)."""
    found = set()
    for card in _cards(path, frozenset(), True):
        words = card.lower().split()
        if words[0] == ".save":
            for word in words[1:]:
                match = re.fullmatch(r"@q\.(.+)\.q[^.\[]+\[ib\]", word)
                if match:
                    found.add(match.group(1))
    return found


def figure_name(path):
    return re.sub(r"[^a-z0-9]+", "_", path.lower()).strip("_")

