import numpy as np
import pytest

from lulad import raw
from rawfile import write


@pytest.mark.parametrize("binary", [True, False])
def test_reads_back(tmp_path, binary):
    path = tmp_path / "run.raw"
    time = np.linspace(0, 1e-6, 7)
    write(path, {"time": time, "v(out)": 3 * time / 1e-6, "i(vvdd)": -np.ones(7) * 2e-6}, binary)
    vectors = raw.read(path)
    assert np.allclose(raw.voltage(vectors, "OUT"), 3 * time / 1e-6)
    assert np.allclose(raw.current(vectors, "vvdd"), -2e-6)
    assert np.all(raw.voltage(vectors, "0") == 0)


def test_missing_node_and_source(tmp_path):
    path = tmp_path / "run.raw"
    write(path, {"time": [0, 1], "v(a)": [0, 1]})
    vectors = raw.read(path)
    with pytest.raises(ValueError, match="not saved"):
        raw.voltage(vectors, "b")
    with pytest.raises(ValueError, match="not saved"):
        raw.current(vectors, "vvdd")


def test_cut_short_and_garbled(tmp_path):
    path = tmp_path / "run.raw"
    write(path, {"time": [0, 1, 2], "v(a)": [0, 1, 2]})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ValueError, match="cut short"):
        raw.read(path)
    path.write_text("this is not a raw file\n")
    with pytest.raises(ValueError, match="no variables"):
        raw.read(path)
    with pytest.raises(ValueError, match="no such"):
        raw.read(tmp_path / "absent.raw")


def test_time_backwards_fails(tmp_path):
    path = tmp_path / "run.raw"
    write(path, {"time": [0, 2, 1], "v(a)": [0, 1, 2]})
    with pytest.raises(ValueError, match="backwards"):
        raw.read(path)
