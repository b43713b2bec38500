import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_sequencer_bench(tmp_path):
    image = tmp_path / "lulad_seq_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image),
         str(ROOT / "rtl/lulad_seq.sv"), str(ROOT / "tb/lulad_seq_tb.sv")],
        check=True, capture_output=True, text=True)

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr

    counts = re.findall(r"^failures = (\d+)$", log, re.MULTILINE)
    assert counts, "the bench printed no failure count:\n" + log
    assert int(counts[-1]) == 0, log
    assert run.returncode == 0, log
