# ----------------------------------------------------------------------------
# test_placement.py   Centroid and end-dummy check of the core's groups
# ----------------------------------------------------------------------------

import importlib.util
import io
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("placement", ROOT / "bench" / "placement.py")
placement = importlib.util.module_from_spec(spec)
spec.loader.exec_module(placement)

NVT = "sky130_fd_pr__nfet_05v0_nvt"
NHV = "sky130_fd_pr__nfet_g5v0d10v5"
PHV = "sky130_fd_pr__pfet_g5v0d10v5"
RES = "sky130_fd_pr__res_high_po_1p41"

PITCH  = 7.0
WIDTH  = 5.0
HEIGHT = 20.0

# ---------------------------------------------------------------- symmetric core

R2_LEFT  = [name for i in range(1, 11) for name in (f"XR2A_{i}", f"XR2B_{i}")]
R1       = ([name for i in range(1, 9) for name in (f"XR1A_{i}", f"XR1B_{i}")]
            + [name for i in range(9, 17) for name in (f"XR1B_{i}", f"XR1A_{i}")])
R2_RIGHT = [name for i in range(11, 21) for name in (f"XR2B_{i}", f"XR2A_{i}")]

ROWS = [
    (NVT,   0, "DA1 XM1A XM2A XM2B XM1B XM1C XM2C XM2D XM1D DA2".split()),
    (NVT,  30, "DB1 XM2E XM1E XM1F XM2F XM2G XM1G XM1H XM2H DB2".split()),
    (PHV,  60, "DF1 XMF1A XMF2A XMF2B XMF1B XMF2C XMF1C XMF1D XMF2D DF2".split()),
    (PHV,  90, "XMC1A XMC2A XMC2B XMC1B".split()),
    (NHV, 120, "XMN11A XMN12A XMN12B XMN11B XMN9A XMN10A XMN10B XMN9B".split()),
    (NHV, 150, "XMTA1 XMTA2 XMRA XMRB XMTB1 XMTB2".split()),
    (RES, 180, ["DR1"] + R2_LEFT + R1 + R2_RIGHT + ["DR2"]),
]


def symmetric():
    """Name to [family, x, y] of every instance."""
    return {name: [family, column * PITCH, y]
            for family, y, names in ROWS for column, name in enumerate(names)}


def write_gds(path, instances, extra=()):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("recalsense_core")
    cells = {}
    for name, (family, x, y) in list(instances.items()) + list(extra):
        if family not in cells:
            cell = layout.create_cell(f"{family}_T{len(cells):05d}")
            cell.shapes(layout.layer(1, 0)).insert(kdb.DBox(0, 0, WIDTH, HEIGHT))
            cells[family] = cell
        prop_id = layout.properties_id([[61, name]])
        top.insert(kdb.DCellInstArray(cells[family].cell_index(), kdb.DTrans(x, y)), prop_id)
    layout.write(str(path))
    return path


def wiring(instances):
    """Nets that agree with the names: one set a transistor side, a string a resistor side."""
    nets = {}
    for group, side_a, side_b, _ in placement.GROUPS:
        for letter, side in (("a", side_a), ("b", side_b)):
            for index, name in enumerate(side):
                if name not in instances:
                    continue
                if instances[name][0] == RES:
                    nets[name] = frozenset({f"{group}_{letter}{index}", f"{group}_{letter}{index + 1}", "VSS"})
                else:
                    nets[name] = frozenset({f"{group}_{letter}", "VSS"})
    return nets


def write_wiring(path, nets):
    lines = [".subckt recalsense_core VDD VSS"]
    for name, members in nets.items():
        lines.append(f"X{name} {' '.join(sorted(members))}")
        lines.append(f"+ cell_{name}")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, instances, *options, nets=None):
    """main() on a written GDS with its wiring."""
    gds = write_gds(tmp_path / "core.gds", instances)
    netlist = write_wiring(tmp_path / "wiring.spice", wiring(instances) if nets is None else nets)
    return placement.main([*options, "--wiring", str(netlist), str(gds)])


def figures(path, nets=None):
    out = io.StringIO()
    instances = symmetric()
    placement.judge(path, out=out, nets=wiring(instances) if nets is None else nets)
    lines = [line for line in out.getvalue().splitlines() if " = " in line]
    assert len(lines) == 3
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# ---------------------------------------------------------------- figures

def test_area_weighted_centroid():
    x, y = placement.centroid([(0, 0, 1, 1), (4, 0, 6, 1.5)])
    assert x == pytest.approx(3.875)
    assert y == pytest.approx(0.6875)


def test_symmetric_core_gives_zero(tmp_path):
    result = figures(write_gds(tmp_path / "core.gds", symmetric()))
    assert result == {"placement_centroid_um": 0.0, "placement_end_dummies_missing": 0,
                      "placement_wiring_errors": 0}


def test_known_shift(tmp_path):
    instances = symmetric()
    # One of four equal instances moved by 10 um moves its side by 2.5 um
    instances["XMF1B"][1] += 6.0
    instances["XMF1B"][2] += 8.0
    result = figures(write_gds(tmp_path / "core.gds", instances))
    assert result["placement_centroid_um"] == pytest.approx(2.5, abs=1e-3)


def test_swapped_pair_fingers_split_by_a_quarter_pitch(tmp_path):
    instances = symmetric()
    instances["XM1A"], instances["XM2A"] = instances["XM2A"], instances["XM1A"]
    result = figures(write_gds(tmp_path / "core.gds", instances))
    assert result["placement_centroid_um"] == pytest.approx(PITCH / 4, abs=1e-3)
    assert result["placement_end_dummies_missing"] == 0


@pytest.mark.parametrize("cascode_split, mirror_split", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_group_in_either_order(tmp_path, cascode_split, mirror_split):
    instances = symmetric()
    instances["XMC1A"][1] += 2 * cascode_split
    instances["XMN11A"][1] += 2 * mirror_split
    result = figures(write_gds(tmp_path / "core.gds", instances))
    assert result["placement_centroid_um"] == pytest.approx(2.0, abs=1e-3)


# ---------------------------------------------------------------- end dummies

def rename(instances, old, new):
    instances[new] = instances.pop(old)


@pytest.mark.parametrize("change", [
    lambda instances: rename(instances, "DA2", "XMSPARE"),
    lambda instances: instances["DR1"].__setitem__(0, NHV),
    lambda instances: instances.pop("DF1"),
])
def test_run_without_an_end_dummy_is_counted(tmp_path, change):
    instances = symmetric()
    change(instances)
    result = figures(write_gds(tmp_path / "core.gds", instances))
    assert result["placement_end_dummies_missing"] == 1


@pytest.mark.parametrize("space, missing", [(6.0, 0), (3.0, 1)])
def test_wide_space_ends_a_run(tmp_path, space, missing):
    instances = symmetric()
    family, x, y = instances["DR2"]
    extra = [("XRL", (family, x + WIDTH + space, y))]
    result = figures(write_gds(tmp_path / "core.gds", instances, extra=extra))
    assert result["placement_end_dummies_missing"] == missing


# ---------------------------------------------------------------- bounds

def test_check_passes_a_symmetric_core(tmp_path):
    assert run(tmp_path, symmetric(), "--check") == 0


@pytest.mark.parametrize("shift, status", [(0.3, placement.OUTSIDE), (0.1, 0)])
def test_check_bounds_the_split(tmp_path, shift, status):
    # Both B fingers of the folding sources move, so the split is the shift
    instances = symmetric()
    instances["XMF2A"][1] += shift
    instances["XMF2B"][1] += shift
    instances["XMF2C"][1] += shift
    instances["XMF2D"][1] += shift
    assert run(tmp_path, instances, "--check") == status


def test_check_counts_a_missing_dummy(tmp_path):
    instances = symmetric()
    rename(instances, "DA2", "XMSPARE")
    assert run(tmp_path, instances) == 0
    assert run(tmp_path, instances, "--check") == placement.OUTSIDE


# ---------------------------------------------------------------- wiring

def test_names_that_disagree_with_the_wiring_are_counted(tmp_path):
    # XM1B drawn with the nets of side B: names and centroids agree, wiring not
    instances = symmetric()
    nets = wiring(instances)
    nets["XM1B"] = nets["XM2A"]
    assert figures(write_gds(tmp_path / "core.gds", instances), nets)["placement_wiring_errors"] == 1
    assert run(tmp_path, instances, nets=nets) == 0
    assert run(tmp_path, instances, "--check", nets=nets) == placement.OUTSIDE


def test_sides_on_the_same_nets_are_counted(tmp_path):
    instances = symmetric()
    nets = wiring(instances)
    for name in ("XMC2A", "XMC2B"):
        nets[name] = nets["XMC1A"]
    assert figures(write_gds(tmp_path / "core.gds", instances), nets)["placement_wiring_errors"] == 1


def test_resistor_unit_in_the_other_string_is_counted(tmp_path):
    instances = symmetric()
    nets = wiring(instances)
    nets["XR1A_3"] = frozenset({"network_r1_b0", "network_r1_b1", "VSS"})
    assert figures(write_gds(tmp_path / "core.gds", instances), nets)["placement_wiring_errors"] == 1


def test_substrate_shared_by_every_unit_is_no_error(tmp_path):
    assert figures(write_gds(tmp_path / "core.gds", symmetric()))["placement_wiring_errors"] == 0


def test_netlist_reading():
    text = ("* made up\n.subckt other A\nXXM1A a b\n+ c cellx\n.ends\n"
            ".subckt recalsense_core VDD\nXXM1A tail inp\n+ foldp cell1\nXDA1 VSS VSS cell2\n.ends\n")
    nets = placement.instance_nets(text)
    assert nets == {"XM1A": frozenset({"tail", "inp", "foldp"}), "DA1": frozenset({"VSS"})}


@pytest.mark.parametrize("text", ["", ".subckt other A\nXXM1A a b c\n.ends\n",
                                  ".subckt recalsense_core VDD\n.ends\n",
                                  "+ a b\n", ".subckt recalsense_core VDD\nXXM1A\n.ends\n"])
def test_bad_netlist_fails(text):
    with pytest.raises(placement.PlacementError):
        placement.instance_nets(text)


def test_instance_missing_from_the_wiring_fails(tmp_path):
    instances = symmetric()
    nets = wiring(instances)
    del nets["XMN12B"]
    assert run(tmp_path, instances, nets=nets) == 1


def test_missing_wiring_file_fails(tmp_path):
    gds = write_gds(tmp_path / "core.gds", symmetric())
    assert placement.main(["--wiring", str(tmp_path / "absent.spice"), str(gds)]) == 1


def test_no_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(placement.shutil, "which", lambda name: None)
    with pytest.raises(placement.PlacementError, match="magic"):
        placement.extract_wiring(tmp_path / "core.gds")


# ---------------------------------------------------------------- failures

def test_missing_instance_fails(tmp_path, capsys):
    instances = symmetric()
    del instances["XR2B_7"]
    assert run(tmp_path, instances) != 0
    captured = capsys.readouterr()
    assert "XR2B_7" in captured.err
    assert " = " not in captured.out


def test_duplicate_instance_fails(tmp_path, capsys):
    path = write_gds(tmp_path / "core.gds", symmetric(), extra=[("XM1C", (NVT, 0.0, 300.0))])
    assert placement.main([str(path)]) != 0
    assert "XM1C" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert placement.main([str(tmp_path / "absent.gds")]) != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "core.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    assert placement.main([str(path)]) != 0


def test_command_prints_the_figures(tmp_path):
    path = write_gds(tmp_path / "core.gds", symmetric())
    netlist = write_wiring(tmp_path / "wiring.spice", wiring(symmetric()))
    result = subprocess.run([sys.executable, "bench/placement.py", "--wiring", str(netlist), str(path)],
                            cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-3:] == ["placement_centroid_um = 0.000",
                                               "placement_end_dummies_missing = 0",
                                               "placement_wiring_errors = 0"]
