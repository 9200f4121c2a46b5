"""Flattening of the lane's SPICE text into device terminals, and ngspice's binary raw files."""

import re
from pathlib import Path

import numpy as np


class NetlistError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s(?:\$|;)\s", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line has nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, instance lines)} of every .subckt in the text, names in lower case."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and head[0] in "xrcqml":
            found[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is never closed")
    return found


def instance(line):
    """Instance name, nodes and subcircuit of an X line."""
    words = [word for word in line.split() if "=" not in word]
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


def devices(top_text, library_text, kinds):
    """Terminals, as ngspice names their nodes, of every instance of the subcircuits in `kinds`.

    Returns a list of (path, kind, nodes). Top-level nodes keep their names, inner ones take the
    instance path, and ports take the node they are tied to.
    """
    library = subcircuits(library_text)
    kinds = {kind.lower() for kind in kinds}
    found = []

    def walk(lines, path, mapping, depth):
        if depth > 20:
            raise NetlistError("the hierarchy is deeper than 20 levels, or recursive")
        for line in lines:
            if line[0].lower() != "x":
                continue
            name, nodes, cell = instance(line)
            resolved = [mapping.get(node, node if not path or node == "0" else f"{path}.{node}") for node in nodes]
            full = f"{path}.{name}" if path else name
            if cell in kinds:
                found.append((full, cell, resolved))
            elif cell in library:
                ports, body = library[cell]
                if len(ports) != len(resolved):
                    raise NetlistError(f"{full} gives {len(resolved)} nodes to {cell}, which has {len(ports)} ports")
                walk(body, full, dict(zip(ports, resolved)) | {"0": "0"}, depth + 1)

    walk(_logical_lines(top_text), "", {"0": "0"}, 0)
    return found


def read_raw(path):
    """Variables and values of an ngspice binary raw file (real, one plot)."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise NetlistError(f"{path} is not an ngspice binary raw file")
    header = data[:marker].decode(errors="replace").split("\n")
    try:
        count = int(next(line.split(":")[1] for line in header if line.startswith("No. Variables")))
        points = int(next(line.split(":")[1] for line in header if line.startswith("No. Points")))
        start = header.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise NetlistError(f"{path} has no variable or point count") from None
    if any(line.startswith("Flags") and "complex" in line for line in header):
        raise NetlistError(f"{path} holds complex data")
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1].lower()) for line in header[start:start + count]]
    values = np.frombuffer(data[marker + 8:], dtype=np.float64)
    if values.size < count * points:
        raise NetlistError(f"{path} is cut short")
    return dict(zip(names, values[:count * points].reshape(points, count).T))
