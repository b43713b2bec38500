import pytest

from lulad.merge import main, merge

NETLIST = """* cell, extracted
.subckt cell vdd vss a b g
X0 a g b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.3 pd=1.6 as=0.5 ps=2.0 w=1.08 l=3
X1 b g a vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=3.0 as=0.1 ps=0.4 w=1.08 l=3
X2 a vss b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.3 pd=1.6 as=0.3 ps=1.6 w=1.08 l=3
X3 a g b vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.3 pd=1.6 as=0.3 ps=1.6 w=1.08 l=0.5
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=9 pd=1.2k as=0 ps=0 w=1.08 l=3
X5 a a a vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.3 pd=1.6 as=0.3 ps=1.6 w=1.08 l=3
X6 a b vss sky130_fd_pr__res_high_po_0p69 l=52
C0 a b 1.5f
.ends
"""


def cards(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in "XC"}


def params(card):
    return dict(word.split("=") for word in card.split()[6:])


def test_parallel_fingers_in_either_orientation_merge():
    text, (fingers, devices) = merge(NETLIST)
    found = cards(text)
    assert (fingers, devices) == (6, 4)
    merged = params(found["X0"])
    assert found["X0"].split()[1:5] == ["a", "g", "b", "vdd"]
    assert float(merged["w"]) == pytest.approx(2.16)
    assert merged["nf"] == "2"
    # junction area at a: ad of X0 and as of X1; at b: as of X0 and ad of X1
    assert float(merged["ad"]) == pytest.approx(0.4)
    assert float(merged["as"]) == pytest.approx(1.2)
    assert float(merged["pd"]) == pytest.approx(2.0)
    assert float(merged["ps"]) == pytest.approx(5.0)


def test_other_gate_or_length_stays_apart_and_inert_dummies_go():
    found = cards(merge(NETLIST)[0])
    assert "X1" not in found and "X4" not in found
    assert params(found["X2"])["nf"] == "1" and params(found["X3"])["l"] == "0.5"
    # a finger tied to a with its body at vdd still loads a, so it stays
    assert "X5" in found
    assert found["X6"].endswith("l=52") and found["C0"] == "C0 a b 1.5f"


@pytest.mark.parametrize("bad", ["X0 a g b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=banana",
                                 "X0 a g b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1",
                                 "X0 a g b vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=3 stray"])
def test_garbled_device_fails(bad):
    with pytest.raises(ValueError):
        merge(f".subckt cell a g b vdd\n{bad}\n.ends\n")


def test_unterminated_subcircuit_fails():
    with pytest.raises(ValueError, match="inside"):
        merge(".subckt cell a b\nC0 a b 1f\n")


def test_missing_or_empty_netlist_exits(tmp_path):
    with pytest.raises(SystemExit, match="no such"):
        main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a b\nC0 a b 1f\n.ends\n")
    with pytest.raises(SystemExit, match="no MOS"):
        main([str(empty), str(tmp_path / "out.spice")])
