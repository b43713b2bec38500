"""Self-checking sequencer bench in Icarus, printed as the figure logic.failures.

Sources are taken from the working directory, which is the project's root
under signoff and a patched copy of it under a planted fault.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

SOURCES = ("rtl/lulad_seq.sv", "tb/lulad_seq_tb.sv")
IMAGE = "lulad_seq_tb.vvp"
LOG = "lulad_seq_tb.log"
COMPILE_TIMEOUT_S = 60
RUN_TIMEOUT_S = 120

COUNT = re.compile(r"^failures = (\d+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def failure_count(log, returncode):
    """The bench's own count, from a run that reached its end."""
    if returncode != 0:
        raise BenchError(f"vvp exited with {returncode}")
    counts = COUNT.findall(log)
    if len(counts) != 1:
        raise BenchError(f"the bench printed {len(counts)} failure counts, expected one")
    return int(counts[0])


def run(workdir, root=Path(".")):
    workdir = Path(workdir)
    image = workdir / IMAGE
    sources = [str(Path(root) / source) for source in SOURCES]

    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *sources],
                                  capture_output=True, text=True, timeout=COMPILE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog ran past {COMPILE_TIMEOUT_S} s") from None
    if compiled.returncode != 0:
        raise BenchError("iverilog failed:\n" + compiled.stdout + compiled.stderr)

    try:
        simulated = subprocess.run(["vvp", "-n", str(image)],
                                   capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp ran past {RUN_TIMEOUT_S} s") from None
    log = simulated.stdout + simulated.stderr
    (workdir / LOG).write_text(log)
    return failure_count(log, simulated.returncode), log


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    try:
        if workdir:
            count, log = run(workdir)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                count, log = run(scratch)
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")

    # failed checks go to stderr, so the figure stands alone on stdout
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"failures = {count}")


if __name__ == "__main__":
    main()
