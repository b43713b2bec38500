"""ngspice raw files, binary or ASCII, real data only."""

from pathlib import Path

import numpy as np


def read(path):
    """{vector name in lower case: array}, with 'time' first."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such raw file")
    data = path.read_bytes()
    header, names, points, kind = {}, [], None, None
    position = 0
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            break
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            kind = key
            break
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise ValueError(f"{path}: garbled variable line {words}")
                names.append(words[1].lower())
            continue
        header[key] = value.strip()
    if kind is None or not names:
        raise ValueError(f"{path}: no variables or no data section")
    if "complex" in header.get("flags", "").lower():
        raise ValueError(f"{path}: complex data is not read here")
    points = int(header.get("no. points", "-1"))
    if points < 1:
        raise ValueError(f"{path}: no points")
    if kind == "binary":
        wanted = points * len(names) * 8
        if len(data) - position < wanted:
            raise ValueError(f"{path}: cut short ({len(data) - position} of {wanted} bytes)")
        table = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=position).reshape(points, len(names))
    else:
        words = data[position:].decode("latin-1").split()
        table = np.empty((points, len(names)))
        try:
            step = len(names) + 1
            for row in range(points):
                table[row] = [float(word) for word in words[row * step + 1:row * step + step]]
        except (ValueError, IndexError):
            raise ValueError(f"{path}: garbled or short ASCII values") from None
    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    if "time" not in vectors:
        raise ValueError(f"{path}: no time vector")
    time = vectors["time"]
    if not np.all(np.isfinite(table)) or np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: non-finite values or time running backwards")
    return vectors


def voltage(vectors, node):
    """The voltage of a node, with 0 and gnd as ground."""
    node = node.lower()
    if node in ("0", "gnd"):
        return np.zeros_like(vectors["time"])
    for key in (f"v({node})", node):
        if key in vectors:
            return vectors[key]
    raise ValueError(f"node {node} was not saved")


def current(vectors, source):
    source = source.lower()
    for key in (f"i({source})", f"{source}#branch"):
        if key in vectors:
            return vectors[key]
    raise ValueError(f"the current of source {source} was not saved")
