# ----------------------------------------------------------------------------
# test_startup.py   Start-up deck on made-up netlists
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("startup", ROOT / "bench" / "startup.py")
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

SCHEMATIC = """
.subckt recalsense_core vdd vss pg
xota vdd vss pg recalsense_ota
.ends recalsense_core
.subckt recalsense_ota vdd vss pg
xmsl pg lsu vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
xmss lsu pg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xmsn vdd lsu nt vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends recalsense_ota
"""

EXTRACTED = """
* recalsense_core, extracted by Magic
.subckt recalsense_core vdd vss pg
X0 xota_lsu pg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
X1 pg xota_lsu vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
X2 vdd xota_lsu xota_nt vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
.ends recalsense_core
"""

TEMPLATE = """startup.sp   title
.include ip/wireload.spice
.include ip/recalsense.spice
VDD vdd 0 {vdd}
.control
let su_tail = @m.xdut.xcore.xota.xmsl.msky130_fd_pr__nfet_g5v0d10v5[id]
let su_kick = @m.xdut.xcore.xota.xmsn.msky130_fd_pr__nfet_g5v0d10v5[id]
.endc
.end
"""


DRAWN = {"xota.xmsl": "x1", "xota.xmsn": "x2"}


def test_extracted_start_up_devices_are_found_by_their_nets():
    assert startup.extracted_instances(EXTRACTED, SCHEMATIC) == DRAWN


def test_schematic_core_keeps_its_names():
    assert startup.extracted_instances(SCHEMATIC, SCHEMATIC) is None


def test_missing_core_fails():
    with pytest.raises(startup.BenchError):
        startup.extracted_instances(".subckt other a\n.ends other\n", SCHEMATIC)


def test_start_up_device_drawn_twice_fails():
    # Probing one of two parallel fingers would read half the current
    twice = EXTRACTED.replace(".ends", "X3 pg xota_lsu vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2\n.ends")
    with pytest.raises(startup.BenchError, match="2 extracted"):
        startup.extracted_instances(twice, SCHEMATIC)


def test_start_up_device_not_drawn_fails():
    missing = EXTRACTED.replace("X2 vdd xota_lsu xota_nt", "X2 vdd xota_lsu xota_ng")
    with pytest.raises((startup.BenchError, startup.SaturationError)):
        startup.extracted_instances(missing, SCHEMATIC)


def test_deck_takes_the_sign_off_files_and_the_extracted_names():
    text = startup.deck_text(TEMPLATE, "h.spice", "n.spice", ["w.spice"], DRAWN)
    lines = text.splitlines()
    assert lines[0] == "startup.sp   title"
    assert lines[1:4] == ['.include "h.spice"', '.include "n.spice"', '.include "w.spice"']
    assert "ip/" not in text
    assert "su_tail = @m.xdut.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5[id]" in text
    assert "su_kick = @m.xdut.xcore.x2.msky130_fd_pr__nfet_g5v0d10v5[id]" in text
    assert "xota.xms" not in text


@pytest.mark.parametrize("device", ["xota.xmsl", "xota.xmsn"])
def test_deck_without_a_probe_fails(device):
    with pytest.raises(startup.BenchError):
        startup.deck_text(TEMPLATE.replace(device, "xota.xmss"), "h", "n", [], DRAWN)


def test_deck_without_a_title_fails():
    with pytest.raises(startup.BenchError):
        startup.deck_text(".include a\n" + TEMPLATE, "h", "n", [], None)


def test_batch_run_returns_the_output_and_fails_on_an_error(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    output = startup.run_batch(tmp_path, good, "good.log")
    value = next(line for line in output.splitlines() if line.startswith("v(b) = "))
    assert float(value.split("=")[1]) == pytest.approx(1.0)
    assert (tmp_path / "good.log").is_file()
    bad = tmp_path / "bad.sp"
    bad.write_text("broken\nv1 a 0 2\nq9 a b\n.control\nop\n.endc\n.end\n")
    with pytest.raises(startup.BenchError):
        startup.run_batch(tmp_path, bad, "bad.log")
