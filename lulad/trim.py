"""Production trim of the bias chain, simulated on one die.

The code is searched at 27 C on rail minus vbias9 and then applied at the
corner's own temperature. Every reading comes from one ngspice run, because
a reset would draw new mismatch terms.
"""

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
TEMPLATE = ROOT / "benches" / "trim" / "search.sp"
# blocks of the bias chain, taken from their extraction (make netlists) where the netlist handed over lacks them
BIAS_CHAIN = ("lulad_vtoi", "lulad_mirror", "lulad_railgen", "lulad_sinkgate")

READING = re.compile(r"^(reading|repeat)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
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


def step(vdd, temperature, code, label="reading"):
    lines = [f"alter vt{bit} dc={level:g}" for bit, level in enumerate(pin_levels(code, vdd))]
    return lines + [
        "op",
        "let bias9 = v(v9) - v(vbias9)",
        "let bias6 = v(v6) - v(vbias6)",
        "let feedback = v(fb)",
        "let reference = v(vref)",
        f'echo "{label} {temperature:g} {code} $&bias9 $&bias6 $&feedback $&reference"',
        "destroy all",
    ]


def control_script(vdd, temperatures):
    lines = []
    for temperature in temperatures:
        lines.append(f"option temp={temperature:g}")
        for code in CODES:
            lines += step(vdd, temperature, code)

    # back at the search temperature, code 16 must read exactly as before, or the die has changed
    lines.append(f"option temp={temperatures[0]:g}")
    lines += step(vdd, temperatures[0], NOMINAL_CODE, "repeat")
    return "\n".join(lines)


def block_includes(netlist):
    """The extracted netlists of the bias chain's blocks that the configuration did not hand over."""
    text = Path(netlist).read_text(errors="replace")
    lines = []
    for cell in BIAS_CHAIN:
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.IGNORECASE | re.MULTILINE):
            extracted = ROOT / "build" / "merged" / f"{cell}.spice"
            if not extracted.is_file():
                raise TrimError(f"{cell} is not in the netlist handed over, and {extracted} is missing (make netlists)")
            lines.append(f'.include "{extracted}"')
    return "\n".join(lines)


def write_deck(path, header, netlist, vdd, temperatures, template=TEMPLATE):
    text = Path(template).read_text()
    text = text.format(header=header, netlist=netlist, blocks=block_includes(netlist),
                       control=control_script(vdd, temperatures))
    Path(path).write_text(text)


def parse(text, temperatures):
    """{(temperature, code): (bias9, bias6)} from an ngspice log, checked for errors and the on state."""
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
            bias9, bias6, feedback, reference = map(float, match.group(4, 5, 6, 7))
        except ValueError:
            raise TrimError(f"unreadable trim reading: {line.strip()!r}") from None
        if abs(feedback / reference - 1) > ON_STATE_TOLERANCE:
            raise TrimError(f"converter off its on state at {temperature:g} C, code {code}: "
                            f"fb = {feedback:g} V against vref = {reference:g} V")
        (readings if match[1] == "reading" else repeats)[temperature, code] = (bias9, bias6)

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


def figures(readings, corner_temp):
    code = search(lambda code: readings[SEARCH_TEMP, code][0])
    at_corner = {code: readings[float(corner_temp), code] for code in CODES}
    return {
        "trim_code": code,
        "bias9_v": at_corner[code][0],
        "bias6_v": at_corner[code][1],
        "untrimmed_bias9_v": at_corner[NOMINAL_CODE][0],
        "untrimmed_bias6_v": at_corner[NOMINAL_CODE][1],
        "code31_bias9_v": at_corner[HIGHEST_CODE][0],
    }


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


def main():
    try:
        folder, header, netlist, vdd, corner_temp = environment()
    except (KeyError, ValueError) as error:
        print(f"trim: missing or bad environment variable {error}", file=sys.stderr)
        return 2

    temperatures = [SEARCH_TEMP] if corner_temp == SEARCH_TEMP else [SEARCH_TEMP, corner_temp]
    deck, log = folder / "trim.sp", folder / "trim.log"
    try:
        write_deck(deck, header, netlist, vdd, temperatures)
        results = figures(parse(simulate(deck, log), temperatures), corner_temp)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
