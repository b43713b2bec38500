import numpy as np
import pytest

from lulad import netlist, soa


def vectors(**nodes):
    time = np.arange(len(next(iter(nodes.values())))) * 1e-9
    return {"time": time} | {f"v({name})": np.asarray(values, dtype=float) for name, values in nodes.items()}


def device(name, kind, drain, gate, source):
    return netlist.Device(name, kind, drain, gate, source, "0")


def test_nmos_in_normal_conduction():
    found = soa.check(vectors(d=[5.0], g=[3.0], s=[0.5]), [device("m1", "n", "d", "g", "s")])
    assert found["vgs"].value == pytest.approx(2.5)
    assert found["vds"].value == pytest.approx(4.5)
    assert found["vgd"].value == pytest.approx(2.0)


def test_pmos_reversed_conduction_takes_source_by_potential():
    # S6 on the 9-to-6 step: labelled source at v6, drain (out) still at 9.45 V, gate already at vbias6.
    found = soa.check(vectors(out=[9.45], g=[1.5], v6=[6.0]), [device("s6", "p", "out", "g", "v6")])
    assert found["vgs"].value == pytest.approx(7.95)
    assert found["vgd"].value == pytest.approx(4.5)
    assert found["vds"].value == pytest.approx(3.45)


def test_nmos_reversed_conduction():
    # S3 on the 0-to-3 step: labelled source v3, drain (out) at 0 V, gate at 6.3 V.
    found = soa.check(vectors(out=[0.0], g=[6.3], v3=[3.0]), [device("s3", "n", "out", "g", "v3")])
    assert found["vgs"].value == pytest.approx(6.3)
    assert found["vgd"].value == pytest.approx(3.3)


def test_worst_device_and_instant_in_both_orders():
    nodes = vectors(a=[0, 4.0, 1.0], b=[0, 0, 5.2], z=[0, 0, 0])
    first, second = device("ma", "n", "z", "a", "z"), device("mb", "n", "z", "b", "z")
    for order in ([first, second], [second, first]):
        found = soa.check(nodes, order)
        assert (found["vgs"].device, found["vgs"].value, found["vgs"].time) == ("mb", 5.2, pytest.approx(2e-9))


def test_negative_gate_counts_by_magnitude():
    found = soa.check(vectors(d=[1.0], g=[-6.0], s=[0.0]), [device("m1", "n", "d", "g", "s")])
    assert found["vgs"].value == pytest.approx(6.0)


def test_bad_input_fails():
    with pytest.raises(ValueError, match="neither"):
        soa.check(vectors(d=[1.0], g=[1.0], s=[0.0]), [device("m1", "x", "d", "g", "s")])
    with pytest.raises(ValueError, match="not saved"):
        soa.check(vectors(d=[1.0], g=[1.0]), [device("m1", "n", "d", "g", "s")])
    with pytest.raises(ValueError, match="no device"):
        soa.check(vectors(d=[1.0]), [])
