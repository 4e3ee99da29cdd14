# ----------------------------------------------------------------------------
# test_saturation.py   Saturation margins on made-up netlists and runs
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from recalsense.saturation import (Device, Drawn, Reading, Row, SaturationError, kit_mosfets,
                                   margin, read_points, schematic_names, tightest, worst)

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("margins", ROOT / "bench" / "margins.py")
margins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(margins)

NETLIST = """
* two levels
.subckt inner d g s b
XM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=10
+ l=1 nf=2
XR1 d s b sky130_fd_pr__res_high_po w=1 l=10
.ends inner
.SUBCKT outer a b
XN a b 0 0 sky130_fd_pr__nfet_05v0_nvt w = 4 l = 1
XI a b a b inner
.ends
"""
TOP = "XTOP n1 n2 outer\nXN0 n1 n2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n"

NMOS = Device("xn", "sky130_fd_pr__nfet_g5v0d10v5", 1)
PMOS = Device("xa.xm1", "sky130_fd_pr__pfet_g5v0d10v5", -1)


def printed(vds_n="9.000000e-01", pmos_vds="2.800000e+00"):
    """Print lines of one point as ngspice writes them."""
    return "\n".join([
        "margins point p1",
        "v(out) = 1.500000e+00",
        f"@m.xn.msky130_fd_pr__nfet_g5v0d10v5[vds] = {vds_n}",
        "@m.xn.msky130_fd_pr__nfet_g5v0d10v5[vdsat] = 2.000000e-01",
        "@m.xn.msky130_fd_pr__nfet_g5v0d10v5[id] = 1.000000e-05",
        f"@m.xa.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds] = {pmos_vds}",
        "@m.xa.xm1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] = 3.000000e-01",
        "@m.xa.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] = 2.000000e-05",
    ]) + "\n"


def row(path, value):
    return Row("p1", Device(path, "sky130_fd_pr__nfet_g5v0d10v5", 1), Reading(1.0, 0.2, 1e-6), value)


# ---------------------------------------------------------------- netlist

def test_devices_carry_their_paths_and_polarity():
    devices = kit_mosfets([NETLIST, TOP])
    assert [(device.path, device.polarity) for device in devices] == [
        ("xtop.xn", 1), ("xtop.xi.xm1", -1), ("xn0", 1)]
    assert devices[1].vector("vds") == "@m.xtop.xi.xm1.msky130_fd_pr__pfet_g5v0d10v5[vds]"


@pytest.mark.parametrize("text", [
    ".subckt open a\nXN a a 0 0 sky130_fd_pr__nfet_g5v0d10v5\n",   # no .ends
    ".ends\n",                                                       # no .subckt
    "+ w=1\n",                                                       # nothing to continue
])
def test_broken_netlist_fails(text):
    with pytest.raises(SaturationError):
        kit_mosfets([text])


# ---------------------------------------------------------------- margin

def test_nmos_margin():
    assert margin(1, 0.9, 0.2) == pytest.approx(0.7)


def test_pmos_margin_is_magnitude_difference():
    assert margin(-1, -0.9, -0.2) == pytest.approx(0.7)


def test_triode_and_reversed_devices_read_negative():
    assert margin(1, 0.1, 0.2) == pytest.approx(-0.1)
    assert margin(-1, 0.1, -0.2) == pytest.approx(-0.3)


def test_vdsat_of_the_wrong_sign_fails():
    with pytest.raises(SaturationError):
        margin(-1, -0.9, 0.2)


# ---------------------------------------------------------------- reading

def test_printed_values_are_read_in_terminal_convention():
    readings, outputs = read_points(printed(), [NMOS, PMOS], ["p1"])
    assert outputs == {"p1": 1.5}
    assert readings["p1"]["xn"] == Reading(0.9, 0.2, 1e-5)
    assert readings["p1"]["xa.xm1"] == Reading(-2.8, -0.3, -2e-5)


@pytest.mark.parametrize("text", [
    printed(vds_n="9.0.0e-01"),                                            # garbled
    printed(vds_n="nan"),                                                  # not finite
    printed().replace("@m.xa.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] = 2.000000e-05\n", ""),
    printed().replace("v(out) = 1.500000e+00\n", ""),                      # no VOUT
    printed() + "@m.xn.msky130_fd_pr__nfet_g5v0d10v5[id] = 1e-5\n",        # twice
    printed().replace("margins point p1\n", ""),                           # no marker
    printed().replace("point p1", "point p9"),                             # unknown point
    "",
])
def test_missing_or_garbled_reading_fails(text):
    with pytest.raises(SaturationError):
        read_points(text, [NMOS, PMOS], ["p1"])


# ---------------------------------------------------------------- worst

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_takes_the_smaller_margin_in_either_order(order):
    values = {"a": 0.030, "b": 0.052}
    picked = worst([row(name, values[name]) for name in order])
    assert picked.device.path == "a"


def test_worst_of_nothing_fails():
    with pytest.raises(SaturationError):
        worst([])


def test_tightest_keeps_each_device_once():
    table = [row("a", 0.3), row("b", 0.1), row("a", 0.05), row("c", 0.2)]
    assert [(entry.device.path, entry.margin) for entry in tightest(table, 2)] == [("a", 0.05), ("b", 0.1)]


# ---------------------------------------------------------------- bench

def test_sense_pins_put_the_core_at_its_common_mode():
    positive, negative = margins.sense_pins(1.65, 0.0975)
    assert (20 * positive + margins.REFERENCE) / 21 == pytest.approx(1.65)
    assert margins.GAIN * (positive - negative) + margins.REFERENCE == pytest.approx(2.45)


def test_exclusions_match_the_circuit():
    deck = margins.deck_text("header.spice", "cells.spice", [], 3.3)
    texts = [(ROOT / "ip" / f"{cell}.spice").read_text()
             for cell in ("recalsense_bias", "recalsense_ota", "recalsense_diffnet",
                          "recalsense_trimdac", "recalsense_gaintrim", "recalsense_core")]
    devices = kit_mosfets(texts + [(ROOT / "ip" / "wireload.spice").read_text(), deck])
    margins.check_exclusions([device.path for device in devices])
    assert margins.exclusion("xcore.xota.xmw") == "replica-loop switch"
    assert margins.exclusion("xcore.xota.xm1a") is None
    assert margins.exclusion("xgain.xwfn3p") == "gain trim"


def test_stale_exclusion_fails():
    with pytest.raises(margins.BenchError):
        margins.check_exclusions([NMOS.path, PMOS.path])


# ---------------------------------------------------------------- extracted cells

SCHEMATIC = """
.subckt amp vdd vss in out
xst vdd vss in mid stage
xm3 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends amp
.subckt stage vdd vss a y
xm1 y a vss vss sky130_fd_pr__nfet_05v0_nvt w=4 l=1
xm2 y y p vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
xm4 p p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
.ends stage
"""

EXTRACTED = """
* amp, extracted
.subckt amp vdd vss in out
X0 mid in vss vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1
X1 vss in mid vss sky130_fd_pr__nfet_05v0_nvt w=2 l=1
X2 mid mid xst_p vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
X3 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X4 vss vss vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=1
X5 mid out vss sky130_fd_pr__res_high_po_1p41 l=10
X6 xst_p xst_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
.ends amp
"""


def test_extracted_devices_take_their_schematic_names():
    names = schematic_names(EXTRACTED, SCHEMATIC, "amp")
    assert names == {"x0": Drawn("xst.xm1", False), "x1": Drawn("xst.xm1", True),
                     "x2": Drawn("xst.xm2", False), "x3": Drawn("xm3", False),
                     "x4": Drawn(None, False), "x6": Drawn("xst.xm4", False)}


def test_extracted_device_on_the_wrong_net_fails():
    wrong = EXTRACTED.replace("X3 out mid", "X3 out in")
    with pytest.raises(SaturationError, match="x3"):
        schematic_names(wrong, SCHEMATIC, "amp")


def test_extracted_device_of_the_wrong_kind_fails():
    wrong = EXTRACTED.replace("X3 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5",
                              "X3 out mid vss vss sky130_fd_pr__nfet_05v0_nvt")
    with pytest.raises(SaturationError, match="x3"):
        schematic_names(wrong, SCHEMATIC, "amp")


def test_extracted_ports_must_agree():
    with pytest.raises(SaturationError, match="ports"):
        schematic_names(EXTRACTED.replace("amp vdd vss in out", "amp vdd vss out in"), SCHEMATIC, "amp")


def test_missing_extracted_cell_fails():
    with pytest.raises(SaturationError, match="missing"):
        schematic_names(EXTRACTED, SCHEMATIC, "other")


def test_bench_names_the_core_devices_and_keeps_the_others(monkeypatch, tmp_path):
    (tmp_path / "amp.spice").write_text(SCHEMATIC)
    monkeypatch.setattr(margins, "ROOT", tmp_path)
    monkeypatch.setattr(margins, "CORE", "amp")
    monkeypatch.setattr(margins, "SCHEMATIC", ("amp.spice",))
    devices = [Device("xcore.x3", "sky130_fd_pr__nfet_g5v0d10v5", 1),
               Device("xcore.x4", "sky130_fd_pr__nfet_05v0_nvt", 1),
               Device("xbias.xm1", "sky130_fd_pr__nfet_g5v0d10v5", 1)]
    paths, reversed_paths = margins.schematic_paths(devices, EXTRACTED)
    assert paths == {"xcore.x3": "xcore.xm3", "xcore.x4": None, "xbias.xm1": "xbias.xm1"}
    assert reversed_paths == set()
    assert margins.exclusion(paths["xcore.x4"]) == "layout dummies"
    with pytest.raises(margins.BenchError):
        margins.schematic_paths([Device("xcore.x9", "sky130_fd_pr__nfet_05v0_nvt", 1)], EXTRACTED)


def test_reversed_device_reads_in_the_schematic_orientation():
    readings = {"p": {"xcore.x1": Reading(-0.5, 0.1, 2e-6), "xcore.x0": Reading(0.5, 0.1, 2e-6)}}
    oriented = margins.orient(readings, {"xcore.x1"})
    assert oriented["p"]["xcore.x1"] == Reading(0.5, 0.1, 2e-6)
    assert oriented["p"]["xcore.x0"] == Reading(0.5, 0.1, 2e-6)
    assert margin(1, oriented["p"]["xcore.x1"].vds, 0.1) == pytest.approx(0.4)
