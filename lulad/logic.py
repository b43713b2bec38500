"""Self-checking sequencer bench in Icarus, printed as the figure logic.failures.

Sources are taken from the working directory, which is the project's root
under signoff and a patched copy of it under a planted fault. The top is
lulad_seq unless another is named, and its bench is tb/<top>_tb.sv.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TOP = "lulad_seq"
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


def files(top):
    """Sources, image and log of a top's bench."""
    return (f"rtl/{top}.sv", f"tb/{top}_tb.sv"), f"{top}_tb.vvp", f"{top}_tb.log"


def run(workdir, root=Path("."), top=TOP):
    workdir = Path(workdir)
    sources, image, log_file = files(top)
    image = workdir / image
    sources = [str(Path(root) / source) for source in sources]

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
    (workdir / log_file).write_text(log)
    return failure_count(log, simulated.returncode), log


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and not re.fullmatch(r"\w+", argv[0])):
        sys.exit("usage: python3 -m lulad.logic [TOP]")
    top = argv[0] if argv else TOP

    workdir = os.environ.get("SIGNOFF_DIR")
    try:
        if workdir:
            count, log = run(workdir, top=top)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                count, log = run(scratch, top=top)
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")

    # failed checks go to stderr, so the figure stands alone on stdout
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    print(f"failures = {count}")


if __name__ == "__main__":
    main()
