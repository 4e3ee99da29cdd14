# ----------------------------------------------------------------------------
# test_mim_effect.py   MIM double count taken off an extraction
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("mim_effect", ROOT / "layout" / "mim_effect.py")
effect = importlib.util.module_from_spec(spec)
spec.loader.exec_module(effect)

TYPICAL = {"camimc": 2.0e-15, "cpmimc": 0.19e-15, "m3_dw": -0.025e-6, "tol_m3": 0.0,
           "sw_cap_mim_ca": 2.0e-15, "sw_cap_mim_dw": 0.15e-6}


def capacitors_of(text):
    _, capacitors = effect.parse_netlist(text)
    return {tuple(sorted(pair)): value for _, pair, value in capacitors}


def strip_case(units_path=CASES / "mim_units.csv"):
    return effect.strip_double_count((CASES / "mim_core.spice").read_text(), effect.read_units(units_path))


# ---------------------------------------------------------------- lone unit

def test_extra_of_a_lone_unit():
    w, l, extra = effect.measure_unit(CASES / "mim_unit.spice")
    assert (w, l) == (21.64, 21.64)
    assert extra == pytest.approx(41.7634e-15)


def test_models_of_the_miller_unit():
    # 2 fF/um2 over 21.785 um square, and over 21.61 um square plus 0.19 fF/um around it
    assert effect.bench_capacitance(21.635, 21.635, TYPICAL) == pytest.approx(949.172e-15, rel=1e-5)
    assert effect.card_capacitance(21.635, 21.635, TYPICAL) == pytest.approx(950.408e-15, rel=1e-5)
    assert effect.bench_capacitance(15, 20, TYPICAL) == pytest.approx(2e-15 * 15.15 * 20.15, rel=1e-9)


def test_unit_without_plate_capacitor_fails(tmp_path):
    path = tmp_path / "unit.spice"
    path.write_text("X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=15 w=15\nC1 top VSUBS 1.5f\n")
    with pytest.raises(effect.EffectError, match="no capacitor"):
        effect.measure_unit(path)


# ---------------------------------------------------------------- correction

def test_known_extra_is_removed():
    text, pairs = strip_case()
    capacitors = capacitors_of(text)
    # Two 40 fF units off 100 fF, one 20 fF unit off 15 fF and 10 fF in two lines
    assert capacitors[("VOUT", "ga")] == pytest.approx(20e-15)
    assert capacitors[("VDD", "pg")] == pytest.approx(5e-15)
    assert capacitors[("VOUT", "VSS")] == pytest.approx(33e-15)
    assert "Cw3" not in text
    assert "X2 nd ga VSS VSS" in text
    assert sorted((nets, count) for nets, count, _, _ in pairs) == [(["VDD", "pg"], 1), (["VOUT", "ga"], 2)]


def test_pair_with_less_than_the_extra_fails(tmp_path):
    units = tmp_path / "units.csv"
    units.write_text("size_um,w_um,l_um,bench_ff,card_ff,extra_ff\n21.635,21.64,21.64,949.2,950.4,50.1\n15,15,15,459,459.9,20\n")
    with pytest.raises(effect.EffectError, match="less than the 100.20 fF of 2 units"):
        strip_case(units)


def test_unit_size_never_measured_fails(tmp_path):
    units = tmp_path / "units.csv"
    units.write_text("size_um,w_um,l_um,bench_ff,card_ff,extra_ff\n21.635,21.64,21.64,949.2,950.4,40\n")
    with pytest.raises(effect.EffectError, match="no unit was measured at w = 15"):
        strip_case(units)


def test_netlist_without_mim_fails():
    with pytest.raises(effect.EffectError, match="no MIM"):
        effect.strip_double_count("Cw0 VOUT ga 1e-13\n", effect.read_units(CASES / "mim_units.csv"))


def test_garbled_capacitor_fails():
    text = (CASES / "mim_core.spice").read_text().replace("1.0e-13", "lots")
    with pytest.raises(effect.EffectError, match="not a SPICE number"):
        effect.strip_double_count(text, effect.read_units(CASES / "mim_units.csv"))


def test_missing_files_fail(tmp_path):
    output = tmp_path / "out.spice"
    assert effect.main(["strip", str(tmp_path / "none.spice"), str(CASES / "mim_units.csv"), str(output)]) == 1
    assert effect.main(["strip", str(CASES / "mim_core.spice"), str(tmp_path / "none.csv"), str(output)]) == 1
    assert not output.exists()
    with pytest.raises(effect.EffectError, match="cannot read"):
        effect.measure_unit(tmp_path / "none.spice")


def test_strip_writes_the_copy(tmp_path):
    output = tmp_path / "out.spice"
    assert effect.main(["strip", str(CASES / "mim_core.spice"), str(CASES / "mim_units.csv"), str(output)]) == 0
    assert capacitors_of(output.read_text())[("VOUT", "ga")] == pytest.approx(20e-15)


# ---------------------------------------------------------------- figures

def test_missing_figure_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nbandwidth,tt,721,kHz,schematic\n")
    assert effect.read_figure(tmp_path, "bandwidth") == 721
    with pytest.raises(effect.EffectError, match="no phase_margin"):
        effect.read_figure(tmp_path, "phase_margin")
    with pytest.raises(effect.EffectError, match="cannot read"):
        effect.read_figure(tmp_path / "none", "bandwidth")


@pytest.mark.parametrize("text", [
    "size_um,w_um,l_um,extra_ff\n15,15,15,20\n",
    "size_um,w_um,l_um,bench_ff,card_ff,extra_ff\n15,15,15,459,459.9,-20\n",
    "size_um,w_um,l_um,bench_ff,card_ff,extra_ff\n15,15,15,459,459.9,twenty\n",
])
def test_garbled_units_fail(tmp_path, text):
    path = tmp_path / "units.csv"
    path.write_text(text)
    with pytest.raises(effect.EffectError):
        effect.read_units(path)
