"""python3 -m lulad.flow timing | reset, run by signoff on the routed sequencer of make flow, in the project's root."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "lulad_seq" / "base"
LOGS = WORK / "logs" / "sky130hd" / "lulad_seq" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "lulad_seq" / "base"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TESTBENCH = ROOT / "tb" / "lulad_seq_reset_tb.sv"
CORNERS = ("slow", "fast")
TIMEOUT_S = 300

ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
REPORT_ENTRY = re.compile(r"^violation type: \S")
REPORT_DETAIL = re.compile(r"^\s+(srcs:|bbox = )")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")


class FlowError(RuntimeError):
    pass


def route_violations(log_text, report_text):
    """Violations left by the last detailed routing of the log, which its DRC report must list too."""
    finished = [match.start() for match in ROUTE_DONE.finditer(log_text)]
    if not finished:
        raise FlowError("the route log has no completed detailed routing")
    counts = ROUTE_COUNT.findall(log_text[:finished[-1]])
    if not counts:
        raise FlowError("the route log gives no violation count before the end of detailed routing")
    count = int(counts[-1])

    entries = 0
    for line in report_text.splitlines():
        if REPORT_ENTRY.match(line):
            entries += 1
        elif line.strip() and not REPORT_DETAIL.match(line):
            raise FlowError(f"unparsed line in the DRC report: {line!r}")
    if entries != count:
        raise FlowError(f"the route log counts {count} violations and its DRC report lists {entries}")
    return count


def worst_slacks(sta_text):
    """Worst setup and hold slack from report_worst_slack; any other output is an error."""
    slacks = {}
    for line in sta_text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"unexpected OpenSTA output: {line!r}")
        kind, value = match.groups()
        if kind in slacks:
            raise FlowError(f"OpenSTA printed the {kind} slack twice")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise FlowError(f"unparsed {kind} slack {value!r}") from None
        if not math.isfinite(slacks[kind]):
            raise FlowError(f"the {kind} slack is {value}, so no path was timed")
    missing = {"max", "min"} - set(slacks)
    if missing:
        raise FlowError(f"OpenSTA printed no {' or '.join(sorted(missing))} slack")
    return slacks["max"], slacks["min"]


def unknown_outputs(simulation_text):
    counts = [int(match.group(1)) for line in simulation_text.splitlines()
              if (match := UNKNOWN.match(line.strip()))]
    if len(counts) != 1:
        raise FlowError(f"the reset test printed {len(counts)} unknown_outputs lines, expected one")
    return counts[0]


def required(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{path} is missing or empty")
    return path


def run(command, log_path, **options):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, **options)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} did not finish in {TIMEOUT_S} s") from None
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited {result.returncode}, see {log_path}")
    return result.stdout + result.stderr


def corner_libraries(folder):
    """Liberty of each corner as the flow's configuration names it, expanded by make itself."""
    rule = "show:\n" + "".join(f"\t@echo {corner} $({corner.upper()}_LIB_FILES)\n" for corner in CORNERS)
    environment = dict(os.environ, LULAD_ROOT=str(ROOT))
    try:
        result = subprocess.run(["make", "-s", "--no-print-directory", "-f", str(CONFIG), "-f", "-", "show"],
                                input=rule, capture_output=True, text=True, timeout=60, env=environment)
    except FileNotFoundError:
        raise FlowError("make is not installed") from None
    (folder / "corners.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"make could not read {CONFIG.relative_to(ROOT)}")
    libraries = {}
    for line in result.stdout.splitlines():
        corner, *files = line.split()
        if not files:
            raise FlowError(f"{CONFIG.relative_to(ROOT)} names no Liberty for the {corner} corner")
        for name in files:
            if not Path(name).is_file():
                raise FlowError(f"the {corner} Liberty {name} is missing")
        libraries[corner] = files
    if set(libraries) != set(CORNERS):
        raise FlowError(f"make printed corners {sorted(libraries)}, expected {list(CORNERS)}")
    return libraries


def sta_script(libraries, netlist, spef):
    lines = [f"read_liberty {name}" for name in libraries]
    lines += [
        f"read_verilog {netlist}",
        "link_design lulad_seq",
        f"read_spef {spef}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
    ]
    return "\n".join(lines) + "\n"


def timing(folder):
    log = required(LOGS / "5_2_route.log")
    report = REPORTS / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"{report.relative_to(ROOT)} is missing: run make flow")
    netlist = required(RESULTS / "6_final.v")
    spef = required(RESULTS / "6_final.spef")
    required(SDC)

    figures = {"route_violations": route_violations(log.read_text(), report.read_text())}

    # one corner loaded at a time
    for corner, libraries in corner_libraries(folder).items():
        script = folder / f"sta_{corner}.tcl"
        script.write_text(sta_script(libraries, netlist, spef))
        output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder / f"sta_{corner}.log")
        setup, hold = worst_slacks(output)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures


def reset(folder):
    netlist = required(RESULTS / "6_final.v")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [required(kit / "primitives.v"), required(kit / "sky130_fd_sc_hd.v")]
    required(TESTBENCH)

    # the kit's functional models take UNIT_DELAY as a delay prefix, and without
    # USE_POWER_PINS their supplies are tied inside each cell
    image = folder / "reset.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
         *map(str, models), str(netlist), str(TESTBENCH)], folder / "iverilog.log")
    output = run(["vvp", "-n", str(image)], folder / "reset.log")
    if "$finish called" not in output:
        raise FlowError("the reset test did not reach its end")
    return {"unknown_outputs": unknown_outputs(output)}


def main(argv):
    benches = {"timing": timing, "reset": reset}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m lulad.flow {' | '.join(benches)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", WORK / "bench" / argv[1]))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = benches[argv[1]](folder)
    except FlowError as error:
        print(f"lulad.flow {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
