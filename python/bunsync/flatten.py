"""Flat copies of the project's subcircuits, with a threshold offset on every FinFET."""

import math

import numpy as np

SIGMA_ONE_FIN = 0.02


class Subcircuit:
    def __init__(self, name, ports, lines):
        self.name = name
        self.ports = ports
        self.lines = lines


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(*texts):
    """Every .subckt in the texts, by lower-case name."""
    found = {}
    for text in texts:
        current = None
        for line in _logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"subcircuit {words[1]} opens inside {current.name}")
                ports = [word.lower() for word in words[2:] if "=" not in word]
                current = Subcircuit(words[1].lower(), ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(".ends with no open subcircuit")
                found[current.name] = current
                current = None
            elif current is not None:
                current.lines.append(line)
        if current is not None:
            raise ValueError(f"subcircuit {current.name} has no .ends")
    return found


def _fins(words):
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == "nfin":
            fins = float(value)
            if fins < 1:
                raise ValueError(f"nfin {value} below one")
            return fins
    raise ValueError(f"device without nfin: {' '.join(words)}")


def flatten(subcircuits, instance, offsets=None, keep=()):
    """Element lines of one instance line, expanded down to devices.

    Nodes and element names inside take the instance path with dots (xvco.xstage1.tail), so
    that every copy stays apart. offsets(path, fins) gives each FinFET's delvtrand; subcircuits
    named in keep (kit cells) are instantiated as they are.
    """
    words = instance.split()
    name, nodes, cell = words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()
    if not name.startswith("x"):
        raise ValueError(f"not a subcircuit instance: {instance!r}")
    out = []
    _expand(subcircuits, name, nodes, cell, offsets, set(keep), out)
    return out


def _expand(subcircuits, path, nodes, cell, offsets, keep, out):
    if cell not in subcircuits:
        raise ValueError(f"{path} instantiates {cell}, which no netlist defines")
    subcircuit = subcircuits[cell]
    if len(nodes) != len(subcircuit.ports):
        raise ValueError(f"{path} gives {len(nodes)} nodes to {cell}, which has {len(subcircuit.ports)} ports")
    mapping = dict(zip(subcircuit.ports, nodes))

    def node(local):
        local = local.lower()
        if local in ("0", "gnd"):
            return "0"
        return mapping.get(local, f"{path}.{local}")

    for line in subcircuit.lines:
        words = line.split()
        element = words[0]
        kind = element[0].lower()
        full = f"{element[0]}.{path}.{element}".lower()
        if kind == "n":
            if len(words) < 6:
                raise ValueError(f"{cell}: FinFET line too short: {line!r}")
            params = [word for word in words[6:] if not word.lower().startswith("delvtrand=")]
            if len(params) != len(words) - 6:
                raise ValueError(f"{cell}: {element} already carries a delvtrand")
            fins = _fins(params)
            shift = offsets(f"{path}.{element.lower()}", fins) if offsets else 0.0
            out.append(" ".join([full] + [node(word) for word in words[1:5]] + [words[5]] + params
                                + [f"delvtrand={shift:.6e}"]))
        elif kind in ("c", "r"):
            if len(words) < 4:
                raise ValueError(f"{cell}: line too short: {line!r}")
            out.append(" ".join([full, node(words[1]), node(words[2])] + words[3:]))
        elif kind == "x":
            child = words[-1].lower()
            child_nodes = [node(word) for word in words[1:-1]]
            if child in keep:
                out.append(" ".join([full] + child_nodes + [words[-1]]))
            else:
                _expand(subcircuits, f"{path}.{element.lower()}", child_nodes, child, offsets, keep, out)
        else:
            raise ValueError(f"{cell}: element {element} of a kind the flattener does not handle")


def device_paths(subcircuits, instances, keep=()):
    """(path, fins) of every FinFET under the instance lines, in netlist order."""
    found = []

    def record(path, fins):
        found.append((path, fins))
        return 0.0

    for instance in instances:
        flatten(subcircuits, instance, record, keep)
    return found


def draw_offsets(devices, seed, sigma=SIGMA_ONE_FIN):
    """delvtrand of each device path from numpy's generator, sigma/sqrt(nfin)."""
    generator = np.random.default_rng(seed)
    draws = generator.standard_normal(len(devices))
    return {path: float(sigma / math.sqrt(fins) * draw) for (path, fins), draw in zip(devices, draws)}


def offset_lookup(table, prefix_map=None, zero_under=()):
    """offsets() for flatten from a table, optionally renaming a leading instance and zeroing some.

    prefix_map maps a leading instance name of the deck to the one the table was drawn for, so a
    copy of xd2s_out named s4_xd2s_out reads the same offsets as the original.
    """
    prefix_map = prefix_map or {}

    def lookup(path, fins):
        head, _, rest = path.partition(".")
        source = f"{prefix_map.get(head, head)}.{rest}" if rest else prefix_map.get(head, head)
        if any(source == block or source.startswith(block + ".") for block in zero_under):
            return 0.0
        if source not in table:
            raise ValueError(f"no offset drawn for device {source}")
        return table[source]

    return lookup
