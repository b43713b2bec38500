"""Production trim of the bias chain, simulated on one die.

The code is searched at 27 C on rail minus vbias9 and then applied at the
corner's own temperature. Every reading comes from one ngspice run, because
a reset would draw new mismatch terms.
"""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_V = 4.5
CODES = range(32)
NOMINAL_CODE = 16
HIGHEST_CODE = 31
SEARCH_TEMP = 27.0
ON_STATE_TOLERANCE = 0.01
ROOT = Path(__file__).resolve().parent.parent


@dataclasses.dataclass(frozen=True)
class Design:
    template: Path
    biases: tuple  # (figure, rail, bias node), the code searched on the first
    # blocks of the bias chain, taken from their extraction (make netlists) where the netlist handed over lacks them
    chain: tuple = ("lulad_vtoi", "lulad_mirror", "lulad_railgen", "lulad_sinkgate")


DESIGNS = {
    "lulad": Design(ROOT / "benches" / "trim" / "search.sp", (("bias9", "v9", "vbias9"), ("bias6", "v6", "vbias6"))),
    "lulad6": Design(ROOT / "benches" / "lulad6" / "trim.sp",
                     (("bias9", "v9", "vbias9"), ("bias7", "v7p2", "vbias7"), ("bias5", "v5p4", "vbias5"))),
}
LULAD = DESIGNS["lulad"]

READING = re.compile(r"^(reading|repeat)\s+(\S+)\s+(\S+)((?:\s+\S+)+?)\s*$")
# a failed gmin stepping is not an error while a later method converges, but the
# transient fallback after source stepping can leave the converter in a false state
SIMULATOR_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|singular matrix|source stepping failed|transient op started",
    re.IGNORECASE)


class TrimError(RuntimeError):
    pass


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ValueError(f"trim code {code!r} is outside 0 to {CODES[-1]}")
    return code


def search(reading, target=TARGET_V):
    """The code whose reading lies closest to target, by full scan. Ties go to the lower code."""
    best_code, best_error = None, None
    for code in CODES:
        error = abs(reading(code) - target)
        if best_error is None or error < best_error:
            best_code, best_error = code, error
    return best_code


def pin_levels(code, vdd):
    check_code(code)
    return [vdd if code >> bit & 1 else 0.0 for bit in range(5)]


def step(vdd, temperature, code, label="reading", design=LULAD):
    lines = [f"alter vt{bit} dc={level:g}" for bit, level in enumerate(pin_levels(code, vdd))]
    lines.append("op")
    lines += [f"let {figure} = v({rail}) - v({bias})" for figure, rail, bias in design.biases]
    values = " ".join(f"$&{figure}" for figure, _, _ in design.biases)
    return lines + [
        "let feedback = v(fb)",
        "let reference = v(vref)",
        f'echo "{label} {temperature:g} {code} {values} $&feedback $&reference"',
        "destroy all",
    ]


def control_script(vdd, temperatures, design=LULAD):
    lines = []
    for temperature in temperatures:
        lines.append(f"option temp={temperature:g}")
        for code in CODES:
            lines += step(vdd, temperature, code, design=design)

    # back at the search temperature, code 16 must read exactly as before, or the die has changed
    lines.append(f"option temp={temperatures[0]:g}")
    lines += step(vdd, temperatures[0], NOMINAL_CODE, "repeat", design)
    return "\n".join(lines)


def block_includes(netlist, design=LULAD):
    """The extracted netlists of the bias chain's blocks that the configuration did not hand over."""
    text = Path(netlist).read_text(errors="replace")
    lines = []
    for cell in design.chain:
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.IGNORECASE | re.MULTILINE):
            extracted = ROOT / "build" / "merged" / f"{cell}.spice"
            if not extracted.is_file():
                raise TrimError(f"{cell} is not in the netlist handed over, and {extracted} is missing (make netlists)")
            lines.append(f'.include "{extracted}"')
    return "\n".join(lines)


def write_deck(path, header, netlist, vdd, temperatures, design=LULAD):
    text = Path(design.template).read_text()
    text = text.format(header=header, netlist=netlist, blocks=block_includes(netlist, design),
                       control=control_script(vdd, temperatures, design))
    Path(path).write_text(text)


def parse(text, temperatures, design=LULAD):
    """{(temperature, code): (bias9, bias6, ...)} from an ngspice log, checked for errors and the on state."""
    errors = [line.strip() for line in text.splitlines() if SIMULATOR_ERROR.search(line)]
    if errors:
        raise TrimError(f"ngspice reported an error: {errors[0]}")

    readings, repeats = {}, {}
    for line in text.splitlines():
        match = READING.match(line.strip())
        if not match:
            continue
        try:
            temperature, code = float(match[2]), int(match[3])
            values = [float(value) for value in match[4].split()]
        except ValueError:
            raise TrimError(f"unreadable trim reading: {line.strip()!r}") from None
        if len(values) != len(design.biases) + 2:
            raise TrimError(f"unreadable trim reading: {line.strip()!r}")
        *biases, feedback, reference = values
        if abs(feedback / reference - 1) > ON_STATE_TOLERANCE:
            raise TrimError(f"converter off its on state at {temperature:g} C, code {code}: "
                            f"fb = {feedback:g} V against vref = {reference:g} V")
        (readings if match[1] == "reading" else repeats)[temperature, code] = tuple(biases)

    missing = [(temperature, code) for temperature in temperatures for code in CODES
               if (float(temperature), code) not in readings]
    if missing:
        temperature, code = missing[0]
        raise TrimError(f"{len(missing)} trim readings missing, the first at {temperature:g} C, code {code}")

    first = (float(temperatures[0]), NOMINAL_CODE)
    if first not in repeats:
        raise TrimError("the repeated code 16 reading is missing")
    if repeats[first] != readings[first]:
        raise TrimError(f"code 16 read {readings[first]} and then {repeats[first]}, so the die changed within the run")
    if len(temperatures) > 1 and readings[float(temperatures[1]), NOMINAL_CODE] == readings[first]:
        raise TrimError("code 16 reads the same at both temperatures, so the temperature change did not take effect")
    return readings


def figures(readings, corner_temp, design=LULAD):
    code = search(lambda code: readings[SEARCH_TEMP, code][0])
    at_corner = {code: readings[float(corner_temp), code] for code in CODES}
    names = [figure for figure, _, _ in design.biases]
    results = {"trim_code": code}
    results.update({f"{name}_v": at_corner[code][index] for index, name in enumerate(names)})
    results.update({f"untrimmed_{name}_v": at_corner[NOMINAL_CODE][index] for index, name in enumerate(names)})
    results[f"code31_{names[0]}_v"] = at_corner[HIGHEST_CODE][0]
    return results


def simulate(deck, log):
    # ngspice's notes on stderr would split an echoed line if both shared one pipe
    done = subprocess.run(["ngspice", "-b", str(deck)], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                          text=True, cwd=Path(deck).parent)
    done.stdout = done.stdout + done.stderr
    Path(log).write_text(done.stdout)
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with code {done.returncode}; see {log}")
    return done.stdout


def environment():
    """(folder, header, netlist, vdd, temperature) of a command bench run by signoff."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])


def main(argv):
    if len(argv) > 1 or (argv and argv[0] not in DESIGNS):
        print(f"usage: python3 -m lulad.trim [{'|'.join(DESIGNS)}]", file=sys.stderr)
        return 2
    design = DESIGNS[argv[0] if argv else "lulad"]
    try:
        folder, header, netlist, vdd, corner_temp = environment()
    except (KeyError, ValueError) as error:
        print(f"trim: missing or bad environment variable {error}", file=sys.stderr)
        return 2

    temperatures = [SEARCH_TEMP] if corner_temp == SEARCH_TEMP else [SEARCH_TEMP, corner_temp]
    deck, log = folder / "trim.sp", folder / "trim.log"
    try:
        write_deck(deck, header, netlist, vdd, temperatures, design)
        results = figures(parse(simulate(deck, log), temperatures, design), corner_temp, design)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
