"""Static trip margin of the floating shifter's latch in each domain of lulad6.

The latch is driven from one side by a clamped pull-down and held from the
other by a weak pull-up. A change goes through only if the level that the
pull-down reaches, while the old state still holds the pull-up on, lies below
the trip point of the inverter it drives. The margin is that trip point less
that level, both above vb, for both sides of the latch.
"""

import os
import re
import sys
from pathlib import Path

from . import trim

# each domain's rail parameter and shifter; vb sits 4.5 V below the rail, as the trimmed generators hold it
DOMAINS = {"9": ("v9", "lulad_fshift"), "7": ("v7p2", "lulad6_fshift"), "5": ("v5p4", "lulad6_fshift")}
TARGET_V = 4.5
RESULT = re.compile(r"^\s*(level|trip)_([ab])_(\d)\s*=\s*(\S+)", re.MULTILINE)
SIMULATOR_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|singular matrix|no such command",
                             re.IGNORECASE | re.MULTILINE)


class TripError(RuntimeError):
    pass


def probe(cell):
    return f"{cell}_probe"


def probe_cell(text, cell):
    """A shifter's subcircuit with outb brought out as a port, so that both latch nodes can be forced."""
    match = re.search(rf"^\s*\.subckt\s+{cell}\s+(.*?)$(.*?)^\s*\.ends\b", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise TripError(f"{cell} is not in the netlist handed over")
    ports = match[1].split()
    if ports != ["vdd", "vss", "hv", "vb", "in", "out"]:
        raise TripError(f"{cell} has ports {ports}, expected vdd vss hv vb in out")
    body = match[2]
    if not re.search(r"\boutb\b", body):
        raise TripError(f"{cell} has no node outb")
    return f".subckt {probe(cell)} vdd vss hv vb in out outb{body}.ends {probe(cell)}\n"


def domain_lines(name, rail, cell):
    cell = probe(cell)
    return f"""
* {name} V domain
vhv{name} hv{name} 0 {{{rail}}}
vvb{name} vb{name} 0 {{{rail} - {TARGET_V}}}
* side a: in high pulls out down while outb still holds the pull-up on
xla{name} vdd 0 hv{name} vb{name} vdd la{name} vb{name} {cell}
xta{name} vdd 0 hv{name} vb{name} vdd fa{name} ta{name} {cell}
bfa{name} fa{name} 0 v=v(vb{name}) + v(sweep)
* side b: in low pulls outb down while out still holds its pull-up on
xlb{name} vdd 0 hv{name} vb{name} 0 vb{name} lb{name} {cell}
xtb{name} vdd 0 hv{name} vb{name} 0 tb{name} fb{name} {cell}
bfb{name} fb{name} 0 v=v(vb{name}) + v(sweep)
"""


def measure_lines(name):
    mid = f"{TARGET_V / 2:g}"
    lines = []
    for side in "ab":
        lines += [f"let l{side}{name}v = v(l{side}{name}) - v(vb{name})",
                  f"let t{side}{name}v = v(t{side}{name}) - v(vb{name})",
                  f"meas dc level_{side}_{name} find l{side}{name}v at=0",
                  f"meas dc trip_{side}_{name} when t{side}{name}v={mid}"]
    return "\n".join(lines)


def write_deck(path, header, netlist):
    text = Path(netlist).read_text(errors="replace")
    cells = sorted({cell for _, cell in DOMAINS.values()})
    lines = ["floating shifter static trip margin", f'.include "{header}"']
    lines += [probe_cell(text, cell) for cell in cells]
    lines += ["vvdd vdd 0 {vdd}", "vsweep sweep 0 0"]
    lines += [domain_lines(name, rail, cell) for name, (rail, cell) in DOMAINS.items()]
    lines += [".control", "set num_threads=1", f"dc vsweep 0 {TARGET_V} 0.002"]
    lines += [measure_lines(name) for name in DOMAINS]
    lines += [".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def parse(text):
    errors = SIMULATOR_ERROR.findall(text)
    if errors:
        raise TripError(f"ngspice reported an error: {errors[0]}")
    found = {}
    for kind, side, name, value in RESULT.findall(text):
        try:
            found[kind, side, name] = float(value)
        except ValueError:
            raise TripError(f"unreadable measurement {kind}_{side}_{name} = {value!r}") from None
    missing = [f"{kind}_{side}_{name}" for name in DOMAINS for side in "ab" for kind in ("level", "trip")
               if (kind, side, name) not in found]
    if missing:
        raise TripError(f"measurements missing or failed: {', '.join(missing)}")
    return found


def figures(found):
    lines = []
    for name in DOMAINS:
        margins = []
        for side in "ab":
            level, trip = found["level", side, name], found["trip", side, name]
            margins.append(trip - level)
            lines.append(f"{name} V domain ({DOMAINS[name][1]}), side {side}: pulled to {level:.4f} V above vb, inverter trips at {trip:.4f} V")
        lines.append(f"margin{name}_v = {min(margins):.6g}")
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"trip: missing environment variable {error}", file=sys.stderr)
        return 2
    deck, log = folder / "trip.sp", folder / "trip.log"
    try:
        write_deck(deck, header, netlist)
        lines = figures(parse(trim.simulate(deck, log)))
    except (TripError, trim.TrimError) as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
