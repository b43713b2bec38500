"""Long mismatch runs outside CI, summarised in doc/mismatch.rst.

python3 -m lulad.mismatch trim FOLDER | vdd_absent FOLDER: reads the per-die logs that signoff sim left in
FOLDER (its --out) and writes that section of the report. Every die is listed in the counts, failures too.
python3 -m lulad.mismatch spread FOLDER: prints the spread of a sign-off run's trim dies, and writes nothing.
"""

import re
import sys
from pathlib import Path

import numpy as np

from .crossings import revision

REPORT = Path("doc/mismatch.rst")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
LIMITS = {"bias9_v": (4.2, 4.8), "bias6_v": (4.2, 4.8)}
SWITCH_DRIVE_MAX = 0.5


def dies(folder, bench, log):
    """{die number: {figure: value}} from folder/spec/BENCH/CORNER_sample_N/LOG; a die with no figures maps to {}."""
    found = {}
    for run in sorted((Path(folder) / "spec" / bench).glob("*_sample_*")):
        number = int(run.name.rsplit("_", 1)[1])
        figures = {}
        path = run / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    try:
                        figures[match[1]] = float(match[2])
                    except ValueError:
                        raise ValueError(f"{path}: unreadable figure line {line.strip()!r}") from None
        found[number] = figures
    if not found:
        raise ValueError(f"{folder}: no per-die runs of {bench}")
    return found


def spread(values):
    values = np.asarray(values, dtype=float)
    return f"{values.min():.4f} to {values.max():.4f} V (mean {values.mean():.4f}, sigma {values.std(ddof=1) * 1e3:.1f} mV)"


def trim_section(found):
    good = {die: figures for die, figures in found.items() if "trim_code" in figures}
    failed = sorted(set(found) - set(good))
    codes = [int(figures["trim_code"]) for figures in good.values()]
    misses = [die for die, figures in good.items()
              if any(not low <= figures[name] <= high for name, (low, high) in LIMITS.items())]
    histogram = ", ".join(f"{code}: {codes.count(code)}" for code in sorted(set(codes)))
    lines = ["Trim on simulated dies", "----------------------", "",
             f"{len(found)} dies at tt_27C_1v80, the production search at 27 C on each. "
             f"{len(good)} gave figures, {len(failed)} gave none" + (f" (dies {failed})" if failed else "") + ". "
             f"{len(misses)} missed 4.2 to 4.8 V after trim" + (f" (dies {sorted(misses)})" if misses else "") + ".", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Spread over the dies"]
    for name, label in (("untrimmed_bias9_v", "v9 - vbias9 at code 16"), ("untrimmed_bias6_v", "v6 - vbias6 at code 16"),
                        ("bias9_v", "v9 - vbias9 trimmed"), ("bias6_v", "v6 - vbias6 trimmed"),
                        ("code31_bias9_v", "v9 - vbias9 at code 31")):
        lines += [f"   * - {label}", f"     - {spread([figures[name] for figures in good.values()])}"]
    lines += ["", f"Codes found (code: dies): {histogram}.", ""]
    return lines


def vdd_absent_section(found):
    good = {die: figures for die, figures in found.items() if "switch_drive_v" in figures}
    failed = sorted(set(found) - set(good))
    on = sorted(die for die, figures in good.items() if figures["switch_drive_v"] > SWITCH_DRIVE_MAX)
    drives = [figures["switch_drive_v"] for figures in good.values()]
    currents = [figures["rail_current_ua"] for figures in good.values()]
    gates = [figures["vgs_max_v"] for figures in good.values()]
    return ["VDD absent on simulated dies", "----------------------------", "",
            f"{len(found)} dies at tt_27C_1v80, rails ramped and held for 5 s with VDD at 0 V. "
            f"{len(good)} gave figures, {len(failed)} gave none" + (f" (dies {failed})" if failed else "") + ". "
            f"On {len(on)} dies a switch had more than {SWITCH_DRIVE_MAX} V of gate drive in the hold"
            + (f" (dies {on})" if on else "") + ".", "",
            f"Largest gate drive of any switch: {max(drives):.4f} V. Rail current: {min(currents):.4f} to "
            f"{max(currents):.4f} uA. Largest |Vgs|: {max(gates):.4f} V.", ""]


def write(kind, lines, path=REPORT):
    """Replace this kind's section of the report and keep the other."""
    sections = {}
    if path.is_file():
        text = path.read_text()
        for name, title in (("trim", "Trim on simulated dies"), ("vdd_absent", "VDD absent on simulated dies")):
            if title in text:
                body = text[text.index(title):]
                following = [body.find(other) for other in ("Trim on simulated dies", "VDD absent on simulated dies")
                             if other != title and body.find(other) > 0]
                sections[name] = body[:min(following)] if following else body
    sections[kind] = "\n".join(lines[:-1]) + f"\nMade from tree {revision()}, mirror, converter and shifter extracted.\n\n"
    header = ["Mismatch runs", "=============", "",
              "Generated by ``make mismatch-trim`` and ``make mismatch-vdd-absent`` (python3 -m lulad.mismatch); do not edit.", ""]
    path.write_text("\n".join(header) + "\n" + "".join(sections[name] for name in ("trim", "vdd_absent") if name in sections))


def spread_lines(found):
    """Each untrimmed and trimmed figure's spread over the dies; a die without figures is refused."""
    failed = sorted(die for die, figures in found.items() if "trim_code" not in figures)
    if failed:
        raise ValueError(f"dies {failed} gave no trim figures")
    names = sorted(name for name in next(iter(found.values())) if name.endswith("_v"))
    return [f"trim over {len(found)} dies: {name} {spread([figures[name] for figures in found.values()])}"
            for name in names]


def main(argv):
    if len(argv) != 2 or argv[0] not in ("trim", "vdd_absent", "spread"):
        raise SystemExit("usage: python3 -m lulad.mismatch trim|vdd_absent|spread FOLDER")
    kind, folder = argv
    if kind == "spread":
        try:
            print("\n".join(spread_lines(dies(folder, "trim", "command.log"))))
        except ValueError as error:
            raise SystemExit(f"lulad.mismatch: {error}") from None
        return
    try:
        if kind == "trim":
            lines = trim_section(dies(folder, "trim", "command.log"))
        else:
            lines = vdd_absent_section(dies(folder, "vdd_absent", "post.log"))
    except ValueError as error:
        raise SystemExit(f"lulad.mismatch: {error}") from None
    write(kind, lines)
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
