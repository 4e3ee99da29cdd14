# ----------------------------------------------------------------------------
# test_asymmetry.py   Input-pair asymmetry on made-up extractions
# ----------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases"
SCRIPT = ROOT / "bench" / "asymmetry.py"
FEMTO  = 1e-15

spec = importlib.util.spec_from_file_location("asymmetry", SCRIPT)
asymmetry = importlib.util.module_from_spec(spec)
spec.loader.exec_module(asymmetry)


def run(*arguments, netlist=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, number = line.split(" = ")
            values[name] = float(number)
    return values


def couplings(name):
    return asymmetry.couplings((CASES / name).read_text())


def row(rows, first, second):
    (found,) = [item for item in rows if item.first == first and item.second == second]
    return found


# ---------------------------------------------------------------- known figures

KNOWN = {
    "asymmetry_inp_gbr_ff":   7.0,
    "asymmetry_inn_gbr_ff":   0.3,
    "asymmetry_inn_rga_ff":   17.5,
    "asymmetry_inp_rga_ff":   0.4,
    "asymmetry_inp_vss_ff":   77.0,
    "asymmetry_inn_vss_ff":   71.3,
    "asymmetry_foldp_vdd_ff": 50.8,
    "asymmetry_foldn_vdd_ff": 29.0,
    "asymmetry_foldp_inn_ff": 6.7,
    "asymmetry_foldn_inp_ff": 0.16,
}


def test_known_figures():
    result = run(CASES / "asym_known.spice")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"asymmetry_worst", "asymmetry_mirrored_worst", *KNOWN}
    for name, expected in KNOWN.items():
        assert values[name] == pytest.approx(expected, rel=1e-6), name

    # INN-rga 17.5 fF against INP-rga 0.4 fF, bound 1.75 fF
    assert values["asymmetry_worst"] == pytest.approx(17.1 / 1.75, rel=1e-6)

    # INP-VREF 2 fF against INN-FB 2.1 fF, under the 0.5 fF floor
    assert values["asymmetry_mirrored_worst"] == pytest.approx(0.2, rel=1e-6)


def test_signoff_netlist_from_environment():
    result = run(netlist=CASES / "asym_known.spice")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["asymmetry_inp_gbr_ff"] == pytest.approx(7.0, rel=1e-6)


def test_table_before_figures():
    lines = run(CASES / "asym_known.spice").stdout.splitlines()
    first_figure = next(index for index, line in enumerate(lines) if " = " in line)
    assert all(" = " in line for line in lines[first_figure:])

    review = [line.split()[0] for line in lines[:first_figure] if line.startswith("  ")][1:6]
    assert review == ["INP-XOTA_GBR", "INN-XOTA_RGA", "INP-VSS", "FOLDP-VDD", "FOLDP-INN"]

    outside = lines[lines.index(next(line for line in lines if line.startswith("judged"))) + 2:first_figure]
    assert any(line.split()[:1] == ["INP-XOTA_RGA"] for line in outside)
    assert not any("VREF" in line for line in outside)


def test_cell_taken_alone():
    # The bias cell in the same file holds 1 pF from inp to VSS.
    assert couplings("asym_known.spice")[frozenset(("inp", "vss"))] == pytest.approx(77 * FEMTO)


def test_totals():
    rows = asymmetry.compare(couplings("asym_known.spice"))
    inputs = row(rows, ("inp", "total"), ("inn", "total"))
    assert inputs.first_farads == pytest.approx(87.16 * FEMTO)
    assert inputs.second_farads == pytest.approx(98.45 * FEMTO)
    folding = row(rows, ("foldp", "total"), ("foldn", "total"))
    assert folding.first_farads == pytest.approx(87.5 * FEMTO)
    assert folding.second_farads == pytest.approx(60.16 * FEMTO)


# ---------------------------------------------------------------- summing and naming

def test_parallel_capacitors_summed():
    # 4 fF and 3e-15 F from inp to xota_gbr, written in both net orders
    assert couplings("asym_known.spice")[frozenset(("inp", "xota_gbr"))] == pytest.approx(7 * FEMTO)


def test_unnamed_nets_lumped():
    rows = asymmetry.compare(couplings("asym_known.spice"))
    lumped = row(rows, ("inp", asymmetry.UNNAMED), ("inn", asymmetry.UNNAMED))
    assert lumped.first_farads == pytest.approx(0.6 * FEMTO)
    assert lumped.second_farads == pytest.approx(0.55 * FEMTO)
    assert not any("net_" in item.first[1] or "#" in item.first[1] for item in rows)


def test_mirror_map():
    assert asymmetry.mirror("vref") == "fb" and asymmetry.mirror("fb") == "vref"
    assert asymmetry.mirror("vsn") == "vsp" and asymmetry.mirror("foldp") == "foldn"
    assert asymmetry.mirror("xnet_pa11") == "xnet_pb11" and asymmetry.mirror("xnet_nb07") == "xnet_na07"
    assert asymmetry.mirror("xota_gbr") == "xota_gbr" and asymmetry.mirror("vss") == "vss"

    rows = asymmetry.compare(couplings("asym_mirror.spice"))
    reference = row(rows, ("inp", "vref"), ("inn", "fb"))
    assert reference.first_farads == pytest.approx(2.0 * FEMTO)
    assert reference.second_farads == pytest.approx(2.2 * FEMTO)

    # Without the map, inp-VREF 2 fF would meet inn-VREF 0 fF at 4 times its bound.
    values = figures(run(CASES / "asym_mirror.spice").stdout)
    assert values["asymmetry_mirrored_worst"] == pytest.approx(0.4, rel=1e-6)
    # Only the totals, 23 fF against 23.2 fF, still differ among the judged rows
    assert values["asymmetry_worst"] == pytest.approx(0.2 / 2.32, rel=1e-6)


def test_mirrored_neighbours_reported_not_judged():
    assert asymmetry.mirror("xota_ga") == "xota_xm" and asymmetry.mirror("xota_xm") == "xota_ga"
    assert not asymmetry.gated("vref") and not asymmetry.gated(asymmetry.UNNAMED)
    assert asymmetry.gated("xota_gbr") and asymmetry.gated("vss") and asymmetry.gated("inn")

    # FOLDP-ga 4.5 fF against FOLDN-xm 5.0 fF is 1.0 of its bound, and a
    # gbr pair 1 fF apart is 2.0; each lands in its own figure.
    text = (CASES / "asym_mirror.spice").read_text().replace(".ends", "C90 FOLDP xota_ga 4.5f\n"
            "C91 FOLDN xota_xm 5.0f\nC92 FOLDP xota_gbr 1.5f\nC93 FOLDN xota_gbr 0.5f\n.ends")
    capacitance = asymmetry.couplings(text)
    rows = asymmetry.compare(capacitance)
    cascode = row(rows, ("foldp", "xota_ga"), ("foldn", "xota_xm"))
    assert not cascode.gated and cascode.ratio == pytest.approx(1.0)
    values = figures(asymmetry.report(capacitance))
    assert values["asymmetry_worst"] == pytest.approx(2.0, rel=1e-6)
    assert values["asymmetry_mirrored_worst"] == pytest.approx(1.0, rel=1e-6)


# ---------------------------------------------------------------- bound and worst

def test_floor_decides():
    # 0.4 fF apart: inside the 0.5 fF floor, outside 10 % of 1 fF
    assert asymmetry.bound_ratio(1.0 * FEMTO, 0.6 * FEMTO) == pytest.approx(0.8)
    assert asymmetry.bound_ratio(1.0 * FEMTO, 0.4 * FEMTO) == pytest.approx(1.2)


def test_fraction_decides():
    # 1.5 fF apart: inside 10 % of 20 fF, outside the floor
    assert asymmetry.bound_ratio(20 * FEMTO, 18.5 * FEMTO) == pytest.approx(0.75)
    assert asymmetry.bound_ratio(20 * FEMTO, 17.5 * FEMTO) == pytest.approx(1.25)


def test_bound_in_both_orders():
    assert asymmetry.bound_ratio(0.6 * FEMTO, 1.0 * FEMTO) == pytest.approx(0.8)
    assert asymmetry.bound_ratio(17.5 * FEMTO, 20 * FEMTO) == pytest.approx(1.25)
    inside = asymmetry.Comparison(("inp", "a"), ("inn", "a"), 18.5 * FEMTO, 20 * FEMTO)
    outside = asymmetry.Comparison(("inp", "b"), ("inn", "b"), 20 * FEMTO, 17.5 * FEMTO)
    assert inside.within and not outside.within


def test_worst_in_both_orders():
    larger = asymmetry.Comparison(("inp", "a"), ("inn", "a"), 0.2 * FEMTO, 3.2 * FEMTO)
    smaller = asymmetry.Comparison(("foldp", "b"), ("foldn", "b"), 2.2 * FEMTO, 0.2 * FEMTO)
    assert asymmetry.worst([larger, smaller]) is larger
    assert asymmetry.worst([smaller, larger]) is larger
    assert asymmetry.worst([larger, smaller]).ratio == pytest.approx(6.0)


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("name, message", [
    ("asym_missing_net.spice",   "FOLDN"),
    ("asym_garbled.spice",       "1.o5f"),
    ("asym_short_line.spice",    "not understood"),
    ("asym_no_capacitors.spice", "no capacitors"),
    ("asym_no_core.spice",       "recalsense_core"),
    ("asym_no_gbr.spice",        "gbr"),
])
def test_bad_netlist_fails(name, message):
    result = run(CASES / name)
    assert result.returncode != 0
    assert message in result.stderr
    assert "asymmetry_worst" not in result.stdout


def test_missing_file_fails():
    result = run(CASES / "asym_absent.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_no_netlist_given_fails():
    result = run()
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr


@pytest.mark.parametrize("text", ["1.2.3f", "f", "1e", "-1f", "nan", "2x"])
def test_garbled_values(text):
    with pytest.raises(asymmetry.AsymmetryError):
        asymmetry.value(text)


@pytest.mark.parametrize("text, farads", [("1f", 1e-15), ("2.5fF", 2.5e-15), ("3e-15", 3e-15),
                                          ("0.029p", 29e-15), ("1.5E-14", 15e-15)])
def test_values(text, farads):
    assert asymmetry.value(text) == pytest.approx(farads)
