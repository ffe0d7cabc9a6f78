import re
from pathlib import Path

from bench.measure.waveform import WaveformError

NPN = "npn13g2"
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
                if name in scope:
                    raise WaveformError(f"subcircuit {name} is defined twice")
                scope[name] = (ports, body, inner)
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
