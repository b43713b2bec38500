"""MOS devices of a SPICE netlist, flattened to the node names that ngspice gives them."""

import dataclasses
import os
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__(?:special_)?([np])fet_\w+", re.I)
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)
GROUND = ("0", "gnd")


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    body: str


def _cards(path, deck=False, missing_ok=False, seen=()):
    """The cards of a file and the files it includes, continuation lines joined, comments and control blocks dropped.
    A deck's first line is its title."""
    path = Path(path)
    if not path.is_file():
        if missing_ok:
            return
        raise ValueError(f"{path}: no such netlist file")
    lines, control = [], False
    for raw in path.read_text(errors="replace").split("\n")[1 if deck else 0:]:
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line[0] == "*":
            continue
        if line[0] == "+" and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word in (".include", ".inc"):
            name = os.path.expandvars(line.split(None, 1)[1].strip().strip("'\""))
            if "libs.tech" in name or name in seen:
                continue
            found = path.parent / name
            yield from _cards(found, False, missing_ok, (*seen, name))
        else:
            yield line


def _words(line):
    """Node and model words of an element card, its parameters left out."""
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"\bparams:.*", "", line, flags=re.I)
    return [word for word in line.split() if "=" not in word]


def parse(paths, missing_ok=False):
    """(top-level element cards, {subcircuit name: Subcircuit}), names in lower case. The first path is the deck."""
    top, parts, inside = [], {}, None
    for index, path in enumerate(paths):
        for line in _cards(path, index == 0, missing_ok):
            words = line.lower().split()
            if words[0] == ".subckt":
                if inside is not None:
                    raise ValueError(f"{path}: .subckt {words[1]} inside .subckt {inside.name}")
                inside = Subcircuit(words[1], _words(" ".join(words[2:])))
                parts[inside.name] = inside
            elif words[0] == ".ends":
                inside = None
            elif words[0][0] in "xm":
                (inside.lines if inside else top).append(line.lower())
    return top, parts


def devices(paths, missing_ok=False):
    """Every MOS device reached from the top level of these files."""
    top, parts = parse(paths, missing_ok)
    found = []

    def walk(cards, prefix, mapping, trail):
        for card in cards:
            words = _words(card)
            name, nodes, model = words[0], words[1:-1], words[-1]

            def node(word):
                if word in GROUND:
                    return "0"
                return mapping.get(word, prefix + word)

            if name[0] == "m":
                kind = "n" if re.search(r"nfet|nmos|^n", model) else "p" if re.search(r"pfet|pmos|^p", model) else None
                if kind is None or len(nodes) != 4:
                    raise ValueError(f"can't classify the MOS card {card!r}")
                found.append(Device(prefix + name, kind, *map(node, nodes)))
            elif MOS.fullmatch(model):
                if len(nodes) != 4:
                    raise ValueError(f"{model} needs four nodes in {card!r}")
                found.append(Device(prefix + name, MOS.fullmatch(model)[1].lower(), *map(node, nodes)))
            elif KIT_DEVICE.fullmatch(model):
                continue
            elif model in parts:
                part = parts[model]
                if model in trail:
                    raise ValueError(f"subcircuit {model} holds itself")
                if len(part.ports) != len(nodes):
                    raise ValueError(f"{card!r} gives {len(nodes)} nodes to {model}, which has {len(part.ports)} ports")
                inner = dict(zip(part.ports, map(node, nodes)))
                walk(part.lines, f"{prefix}{name}.", inner, (*trail, model))
            else:
                raise ValueError(f"{card!r} uses {model}, which no file defines")

    walk(top, "", {}, ())
    if not found:
        raise ValueError("the netlist holds no MOS device")
    return found


def terminal_nodes(found):
    return sorted({node for device in found for node in (device.drain, device.gate, device.source, device.body)} - {"0"})


def main(argv):
    """python3 -m lulad.netlist OUTPUT DECK [CELLFILE...]: the .save cards for every MOS terminal of the deck."""
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m lulad.netlist OUTPUT DECK [CELLFILE...]")
    output, paths = Path(argv[0]), argv[1:]
    found = devices(paths, missing_ok=True)
    output.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"* generated by python3 -m lulad.netlist from {' '.join(paths)}: do not edit"]
    lines += [f".save v({node})" for node in terminal_nodes(found)]
    output.write_text("\n".join(lines) + "\n")
    print(f"{output}: {len(found)} MOS devices, {len(lines) - 1} nodes")


if __name__ == "__main__":
    main(sys.argv[1:])
