import re
from pathlib import Path

import numpy as np

from bench.measure.waveform import WaveformError

NPN = "npn13g2"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTIONS = ("ad", "pd", "as", "ps")
INCLUDE_LINE = re.compile(r"^\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$", re.IGNORECASE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?s?", text.strip().lower())
    if not match:
        raise SystemExit(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameter(deck, name):
    """The text of the one .param NAME=VALUE that a bench deck sets."""
    found = re.findall(rf"^\.param\b.*?\b{name}=(\S+)", Path(deck).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"{Path(deck).name} must set .param {name} exactly once")
    return found[0]


def logical_lines(text):
    """SPICE lines with comments dropped and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WaveformError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(texts):
    """Top-level subcircuits of the texts as name: (ports, instance lines, nested subcircuits).

    A subcircuit defined inside another is local to it, as in ngspice, so two files may each hold
    their own inner cell of the same name.
    """
    found = {}
    for text in texts:
        stack = []
        for line in logical_lines(text):
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                stack.append((tokens[1].lower(), [t.lower() for t in tokens[2:] if "=" not in t], [], {}))
            elif keyword == ".ends":
                if not stack:
                    raise WaveformError(f"an .ends has no .subckt: {line}")
                name, ports, body, inner = stack.pop()
                scope = stack[-1][3] if stack else found
                # A verbatim repeat is kept once, as ngspice ignores a redefinition; sign-off's
                # cell lists repeat a shared block inside each cell that instantiates it.
                if name in scope and scope[name] != (ports, body, inner):
                    raise WaveformError(f"subcircuit {name} is defined twice, differently")
                scope.setdefault(name, (ports, body, inner))
            elif stack and keyword.startswith("x"):
                stack[-1][2].append([t.lower() for t in tokens])
        if stack:
            raise WaveformError(f"subcircuit {stack[-1][0]} has no .ends")
    return found


def npn_terminals(cells, top, instance, nets):
    """Each npn13G2 below the top cell as (hierarchical name, collector net, emitter net).

    instance is the top cell's instance name in the bench, and nets maps its ports to the bench's
    nets. Inner nets get the ngspice name (instance path joined by dots). The bench's ground is 0.
    """
    if top not in cells:
        raise WaveformError(f"no subcircuit named {top}")
    found = []

    def expand(definition, scopes, prefix, mapping, depth):
        if depth > 20:
            raise WaveformError(f"the hierarchy below {top} is deeper than 20 levels")
        _, body, inner = definition
        scopes = [inner] + scopes
        for tokens in body:
            args = [t for t in tokens[1:] if "=" not in t]
            model, connections = args[-1], args[:-1]
            mapped = [mapping.get(net, prefix + net) for net in connections]
            path = prefix + tokens[0]
            if model == NPN:
                found.append((path, mapped[0], mapped[2]))
                continue
            child = next((scope[model] for scope in scopes if model in scope), None)
            if child is not None:
                if len(child[0]) != len(mapped):
                    raise WaveformError(f"{path} gives {len(mapped)} nets to {model}, which has {len(child[0])} ports")
                expand(child, scopes, path + ".", dict(zip(child[0], mapped)), depth + 1)

    if set(nets) != set(cells[top][0]):
        raise WaveformError(f"the nets given do not match the ports of {top}")
    expand(cells[top], [cells], instance.lower() + ".", nets, 0)
    return found


def vce_range(terminals, voltages, time, start):
    """Lowest and highest collector-emitter voltage over every npn from start on, with the device names."""
    if not terminals:
        raise WaveformError("no npn to check")
    keep = time >= start
    if not keep.any():
        raise WaveformError("no time point lies after the start")
    lowest = (float("inf"), "")
    highest = (float("-inf"), "")
    for name, collector, emitter in terminals:
        try:
            vce = voltages(collector)[keep] - voltages(emitter)[keep]
        except KeyError as error:
            raise WaveformError(f"no waveform for a terminal of {name}: {error}") from error
        if vce.min() < lowest[0]:
            lowest = (float(vce.min()), name)
        if vce.max() > highest[0]:
            highest = (float(vce.max()), name)
    return lowest, highest


def instance_nets(text, instance):
    """The nets of the named instance line of a deck, without its model."""
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == instance.lower():
            return [token for token in tokens[1:-1] if "=" not in token]
    raise WaveformError(f"the deck has no instance {instance}")


def vce_floors(terminals, voltages, time, start, stop, group=lambda name: ""):
    """Lowest collector-emitter voltage from start to stop in each group of npn that group(name)
    names, as {group: (Vce, device, time)}."""
    if not terminals:
        raise WaveformError("no npn to check")
    time = np.asarray(time, dtype=float)
    keep = (time >= start) & (time <= stop)
    if not keep.any():
        raise WaveformError(f"no time point lies between {start * 1e9:g} and {stop * 1e9:g} ns")
    lowest = {}
    for name, collector, emitter in terminals:
        try:
            waves = [np.asarray(voltages(net), dtype=float) for net in (collector, emitter)]
        except KeyError as error:
            raise WaveformError(f"no waveform for a terminal of {name}: {error}") from error
        if any(wave.shape != time.shape for wave in waves):
            raise WaveformError(f"a terminal waveform of {name} does not match the time axis")
        vce = waves[0][keep] - waves[1][keep]
        if not np.all(np.isfinite(vce)):
            raise WaveformError(f"the Vce of {name} is not a number everywhere")
        index = int(np.argmin(vce))
        key = group(name)
        if key not in lowest or vce[index] < lowest[key][0]:
            lowest[key] = (float(vce[index]), name, float(time[keep][index]))
    return lowest


def vce_floor(terminals, voltages, time, start, stop):
    """Lowest collector-emitter voltage over every npn from start to stop, with the device and the time."""
    return vce_floors(terminals, voltages, time, start, stop)[""]


def expanded_lines(path, seen=()):
    """The lines of a netlist, each .include replaced by the lines of the file it names."""
    path = Path(path).resolve()
    if path in seen:
        raise SystemExit(f"{path} includes itself")
    if not path.is_file():
        raise SystemExit(f"the netlist {path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE_LINE.match(line)
        if match:
            target = Path(match.group(1))
            lines += expanded_lines(target if target.is_absolute() else path.parent / target, (*seen, path))
        else:
            lines.append(line)
    return lines


def mos_instance(words):
    """(nets, model, parameters) of a kit MOS instance line, or None for any other line."""
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() not in MOS_MODELS:
        return None
    if not all("=" in word for word in words[6:]):
        return None
    parameters = dict(word.lower().split("=", 1) for word in words[6:])
    return [net.lower() for net in words[1:5]], words[5].lower(), parameters


def merged_fingers(lines):
    """The netlist with each MOS's parallel fingers as one instance with m.

    Fingers merge when they sit in the same subcircuit with the same model, gate and bulk, every
    parameter but m and the junctions alike, and the same two nets as drain and source in either
    order. The merged instance carries the sum of m and, on each net, the mean junction area and
    perimeter per finger, so its currents and charges are the fingers' sum. The extracted mux
    block draws each tail as 10 to 33 separate 4 um fingers. Returns the lines and the number of
    fingers that were folded into others."""
    statements = []
    for line in lines:
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])

    scope = []
    groups = {}
    instances = {}
    for index, physical in enumerate(statements):
        words = " ".join([physical[0]] + [line[1:] for line in physical[1:]]).split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise SystemExit(f"a .subckt has no name: {physical[0]}")
            # Each definition is its own scope, so fingers of two copies of a cell never merge.
            scope.append((words[1].lower(), index))
        elif keyword == ".ends":
            if not scope:
                raise SystemExit(f"an .ends has no .subckt: {physical[0]}")
            if len(words) > 1 and words[1].lower() != scope[-1][0]:
                raise SystemExit(f"an .ends of {words[1]} closes subcircuit {scope[-1][0]}")
            scope.pop()
        else:
            found = mos_instance(words)
            if found is None or found[0][0] == found[0][2]:
                continue
            nets, model, parameters = found
            fixed = tuple(sorted((name, value) for name, value in parameters.items() if name not in JUNCTIONS and name != "m"))
            junctions = tuple(sorted(name for name in parameters if name in JUNCTIONS))
            if junctions not in ((), tuple(sorted(JUNCTIONS))):
                continue
            key = (tuple(scope), model, nets[1], nets[3], frozenset((nets[0], nets[2])), fixed, junctions)
            groups.setdefault(key, []).append(index)
            instances[index] = (words[0], nets, model, parameters)
    if scope:
        raise SystemExit(f"subcircuit {scope[-1][0]} has no .ends")

    replaced, dropped = {}, set()
    for members in groups.values():
        if len(members) < 2:
            continue
        name, nets, model, parameters = instances[members[0]]
        count = 0.0
        sums = dict.fromkeys(JUNCTIONS, 0.0)
        for index in members:
            finger_nets, finger = instances[index][1], instances[index][3]
            multiplier = spice_number(finger.get("m", "1"))
            count += multiplier
            for junction in sums:
                if junction not in finger:
                    continue
                side = junction[1]
                if finger_nets[0] != nets[0]:
                    side = "s" if side == "d" else "d"
                sums[junction[0] + side] += multiplier * spice_number(finger[junction])
        words = [name, *nets, model]
        for parameter, value in parameters.items():
            if parameter in JUNCTIONS:
                words.append(f"{parameter}={sums[parameter] / count:.9g}")
            elif parameter != "m":
                words.append(f"{parameter}={value}")
        words.append(f"m={count:g}")
        replaced[members[0]] = " ".join(words)
        dropped.update(members[1:])

    merged = []
    for index, physical in enumerate(statements):
        if index in replaced:
            merged.append(replaced[index])
        elif index not in dropped:
            merged += physical
    return merged, len(dropped)


def folded_cells(netlist, target):
    """Write the netlist with its parallel MOS fingers folded to target, and return how many
    fingers were folded into others."""
    lines, folded = merged_fingers(expanded_lines(netlist))
    Path(target).write_text("\n".join(lines) + "\n")
    return folded
