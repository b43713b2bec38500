"""Benches at the crossings of the specification's ranges that the three sign-off corners do not reach.

python3 -m lulad.crossings [JOBS [BENCH ...]]: runs the benches at every crossing with signoff sim, one ngspice thread
a run, and writes the figures to doc/corners.rst. Outside CI; the table records what the run gave, misses too.
"""

import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/crossings/lulad_crossings.toml"
OUT = Path("build/crossings")
REPORT = Path("doc/corners.rst")

CROSSINGS = {
    "ff_105C_1v62": "fast and hot at low VDD, rails nominal",
    "ss_105C_1v62_rails_low": "slow and hot at low VDD, rails -5%",
    "ff_n40C_1v98_rails_high": "fast and cold at high VDD, rails +5%",
    "ss_27C_1v62_rails_high": "slow at 27 C, low VDD, rails +5%",
    "tt_27C_1v62_rails_high": "typical at 27 C, low VDD, rails +5%",
    "ff_27C_1v62_rails_high": "fast at 27 C, low VDD, rails +5%",
    "ss_n40C_1v62_passives_low": "slow and cold transistors, resistors and capacitors low",
    "ff_105C_1v98_passives_high": "fast and hot transistors, resistors and capacitors high",
    "ss_105C_1v62_rails_high_passives_low": "slow and hot at low VDD, rails +5%, resistors and capacitors low",
}
BENCHES = ["shifter", "loop", "startup", "trim", "rails_first", "vdd_first", "vdd_first_code31", "vdd_fast",
           "together", "supply_order", "rails_reapplied"]
EXTRA = [("drive", "ss_105C_1v62_rails_low"), ("together", "ff_105C_1v62_rails_low"),
         ("rails_reapplied_2us", "tt_27C_1v80")]
CORNERS = {**CROSSINGS,
           "ff_105C_1v62_rails_low": "fast and hot at low VDD, rails -5%, resistors and capacitors low, for together alone",
           "tt_27C_1v80": "the typical sign-off corner, for the 2 us re-apply alone"}

# sign-off decks with one setting changed, written into build/decks before the runs
DECKS = Path("build/decks")
VARIANTS = {
    "vdd_first_code31": ("benches/vdd_first.sp", "at trim code 31",
                         [("* trim code 16", "* trim code 31")]
                         + [(f"rtrim{bit} trim{bit} 0 1k", f"rtrim{bit} trim{bit} vdd 1k") for bit in range(4)]),
    "rails_reapplied_2us": ("benches/rails_reapplied.sp", "with the rails re-applied in 2 us",
                            [("tramp=10u", "tramp=2u")]),
}


def variant(name, source, words, changes):
    """The text of a deck with each change made exactly once, a title of its own and its includes one level deeper."""
    lines = source.read_text().splitlines(keepends=True)
    text = "".join(lines[1:])
    for old, new in changes:
        if text.count(old) != 1:
            raise SystemExit(f"{source}: '{old}' should appear once")
        text = text.replace(old, new)
    title = f"{name}: {source} {words}, written by lulad.crossings\n"
    return title + text.replace(".include ../", ".include ../../")


def write_variants(folder=DECKS):
    folder.mkdir(parents=True, exist_ok=True)
    for name, (source, words, changes) in VARIANTS.items():
        (folder / f"{name}.sp").write_text(variant(name, Path(source), words, changes))


def runs():
    return [(bench, corner) for corner in CROSSINGS for bench in BENCHES] + EXTRA


def table_rows(text):
    """[(about, limit, worst, unit, status)] from the table.md that signoff sim leaves."""
    rows = []
    for line in text.splitlines():
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != 8 or cells[0] in ("Row", "") or set(cells[0]) <= {"-"}:
            continue
        about, limit, worst, unit, _, _, _, status = cells
        rows.append((about, limit, worst, unit, status))
    return rows


def simulate(bench, corner, config=None, out=None):
    config, out = config or CONFIG, out or OUT
    (out / f"{bench}.{corner}.tree").write_text(revision())
    done = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1",
                           "--out", str(out / f"{bench}.{corner}")], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    (out / f"{bench}.{corner}.log").write_text(done.stdout)
    return collect(bench, corner, out)


def collect(bench, corner, out=None):
    """The rows of one run from its table, or one failed row that quotes the run's log."""
    out = out or OUT
    table = out / f"{bench}.{corner}" / "spec" / "table.md"
    rows = table_rows(table.read_text()) if table.is_file() else []
    if not rows:
        log = out / f"{bench}.{corner}.log"
        last = (log.read_text().strip().splitlines()[-1:] if log.is_file() else []) or ["no output"]
        rows = [("(no figure)", "", "", "", f"failed: {last[0]}")]
    return bench, corner, rows


def tree(bench, corner, out=None):
    out = out or OUT
    path = out / f"{bench}.{corner}.tree"
    return path.read_text().strip() if path.is_file() else "unknown"


def provenance(results, out=None):
    """One sentence naming the tree of every run, by bench where the runs came from more than one."""
    trees = {}
    for bench, corner, _ in results:
        trees.setdefault(tree(bench, corner, out), []).append(bench)
    if len(trees) == 1:
        return f"Made from tree {next(iter(trees))}"
    parts = [f"{', '.join(dict.fromkeys(benches))} from tree {name}" for name, benches in trees.items()]
    commits = sorted({name.split()[0] for name in trees})
    same = all(subprocess.run(["git", "diff", "--quiet", commits[0], commit, "--", "spice", "layout"]).returncode == 0
               for commit in commits[1:])
    circuit = " The committed spice/ and layout/ of these trees are equal." if same else ""
    return "Runs of " + "; ".join(parts) + "." + circuit + " Every run was made"


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], stdout=subprocess.PIPE, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], stdout=subprocess.PIPE,
                           text=True).stdout.strip()
    return f"{head} with uncommitted changes" if dirty else head


def circuit(config="signoff/lulad.toml"):
    """How the configuration simulates its cells: the extracted ones and those left as schematics."""
    data = tomllib.loads(Path(config).read_text())
    extracted = [cell["name"] for cell in data.get("cell", []) if cell.get("extracted")]
    schematic = [name for name in data["library"]["cells"] if name not in extracted and not name.endswith("_seq")]
    text = f"with {', '.join(extracted)} simulated from their extracted layouts"
    if schematic:
        text += f", {', '.join(schematic)} from their schematics"
    return text + ", and the sequencer from its synthesised netlist"


def write_report(results, path=REPORT):
    lines = ["Corner crossings", "================", "",
             "Generated by ``make crossings`` (python3 -m lulad.crossings); do not edit.",
             f"{provenance(results)} {circuit()}.", "",
             "Each bench runs once at each crossing, with the specification's limit beside its figure. "
             "A figure that misses its limit is listed as it came. vdd_first_code31 is vdd_first at trim code 31, "
             "and rails_reapplied_2us is rails_reapplied with the rails re-applied in 2 us, faster than the "
             "specification's 10 us ramp, recorded at tt_27C_1v80 whatever it gives.", "",
             "doc/bench_time.rst gives the run time of the whole-circuit benches and compares their figures with "
             "the longer decks of bf90816.", ""]
    for corner, words in CORNERS.items():
        lines += corner_lines(corner, words, results)
    path.write_text("\n".join(lines))


def corner_lines(corner, words, results):
    """One corner's section: a heading, its description and a table of every row of its runs."""
    lines = [f"{corner}", "-" * len(corner), "", words[0].upper() + words[1:] + ".", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Row", "     - Limit",
              "     - Figure", "     - Status"]
    for bench, where, rows in results:
        if where != corner:
            continue
        for about, limit, worst, unit, status in rows:
            lines += [f"   * - {bench}", f"     - {about}", f"     - {limit} {unit}".rstrip(),
                      f"     - {worst}", f"     - {status}"]
    return lines + [""]


def main(argv):
    """python3 -m lulad.crossings [JOBS [BENCH ...] | report]: runs the named benches, or all, and tables every run
    in build/crossings, so a bench left out keeps its earlier runs; report runs nothing."""
    OUT.mkdir(parents=True, exist_ok=True)
    if argv[:1] != ["report"]:
        chosen = [item for item in runs() if not argv[1:] or item[0] in argv[1:]]
        unknown = set(argv[1:]) - {bench for bench, _ in runs()}
        if unknown:
            raise SystemExit(f"no crossing runs of {sorted(unknown)}")
        write_variants()
        with ThreadPoolExecutor(int(argv[0]) if argv else 6) as pool:
            list(pool.map(lambda item: simulate(*item), chosen))
    results = [collect(*item) for item in runs()]
    write_report(results)
    missed = [(bench, corner) for bench, corner, rows in results for *_, status in rows if not status.startswith("met")]
    print(f"{len(results)} runs, {len(missed)} rows not met: {missed}")


if __name__ == "__main__":
    main(sys.argv[1:])
