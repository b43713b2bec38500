import pytest

from lulad import trip

CELL = """.subckt lulad_fshift vdd vss hv vb in out
XUP2 outb out hv hv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
.ends lulad_fshift
.subckt lulad6_fshift vdd vss hv vb in out
XDN2 outb out vb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
.ends lulad6_fshift
"""


def log(values):
    return "\n".join(f"{kind}_{side}_{name}          =  {value:e}" for (kind, side, name), value in values.items())


def readings(level=1.6, trip_v=2.0):
    return {(kind, side, name): (level if kind == "level" else trip_v)
            for name in trip.DOMAINS for side in "ab" for kind in ("level", "trip")}


def test_probe_brings_outb_out_of_each_cell():
    text = trip.probe_cell(CELL, "lulad6_fshift")
    assert text.startswith(".subckt lulad6_fshift_probe vdd vss hv vb in out outb\n")
    assert "l=2" in text and "l=1" not in text


def test_probe_refuses_a_cell_without_outb():
    with pytest.raises(trip.TripError, match="no node outb"):
        trip.probe_cell(CELL.replace("outb", "nb"), "lulad_fshift")


def test_probe_refuses_other_ports():
    with pytest.raises(trip.TripError, match="ports"):
        trip.probe_cell(CELL.replace("vb in out\nXUP2", "vb in\nXUP2"), "lulad_fshift")


def test_deck_probes_both_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    trip.write_deck(tmp_path / "trip.sp", tmp_path / "header.spice", netlist)
    text = (tmp_path / "trip.sp").read_text()
    assert "lulad_fshift_probe" in text and "lulad6_fshift_probe" in text
    assert text.count("meas dc") == 4 * len(trip.DOMAINS)


def test_margin_is_the_worse_side():
    found = readings()
    found["trip", "b", "5"] = 1.7
    lines = trip.figures(found)
    assert "margin5_v = 0.1" in lines
    assert "margin9_v = 0.4" in lines


def test_a_failed_measurement_is_refused():
    found = readings()
    del found["trip", "a", "7"]
    with pytest.raises(trip.TripError, match="trip_a_7"):
        trip.parse(log(found))


def test_an_error_is_refused():
    with pytest.raises(trip.TripError, match="error"):
        trip.parse(log(readings()) + "\nError: measure  trip_a_9  when(WHEN) : bad syntax\n")

