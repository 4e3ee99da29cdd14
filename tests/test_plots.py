# ----------------------------------------------------------------------------
# test_plots.py   Datasheet plot readers on made-up runs
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "bench" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

MeasureError = plots.MeasureError

# A search that ends on the neighbour compare, 62 against 63
TRIM_LOG = (Path(__file__).parent / "cases" / "trim_command.log").read_text()

# Offsets (mV) of code 0 and the single-bit codes, and the measured end codes
WEIGHTS = (0.21, 0.40, 0.80, 1.60, 3.20, 6.40, 12.80)
OFFSETS = {0: -10.0, 63: 2.5, 127: 15.4}
OFFSETS.update({1 << bit: -10.0 + weight for bit, weight in enumerate(WEIGHTS)})


# ---------------------------------------------------------------- made-up runs

def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def sweep(path, column, start, stop, values):
    frequency = np.logspace(np.log10(start), np.log10(stop), 41)
    rows = "".join(f" {point:.10e}  {value:.10e}\n" for point, value in zip(frequency, values(frequency)))
    return write(path, f" frequency  {column}\n" + rows)


def dac_log(offsets):
    return "".join(f"raw offset_{code} {value / 1e3:.6g}\n" for code, value in offsets.items())


def model_transfer(path, slope=0.2):
    rows = "".join(f" {code} {slope * (code - 64) * 1e-3:.9e}\n" for code in range(128))
    return write(path, " code offset\n" + rows)


def swing_file(path, supply, top=0.17):
    """A swing run: VOUT follows 20 * shunt + VREF up to 0.05 V below the supply."""
    shunt = np.linspace(0, top, 200)
    output = np.minimum(20 * shunt + 0.5, supply - 0.05)
    columns = np.column_stack([np.linspace(0, 2e-3, 200), np.full(200, supply), 0.3 + shunt, np.full(200, 0.3),
                               np.full(200, 0.5), output])
    write(path, " time v(vdd) v(sp) v(sn) v(ref) v(out)\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in columns) + "\n")


def gainstep_file(path, step=160.0, carry=0.0):
    codes = np.arange(64)
    resistance = 402e3 + step * codes + carry * (codes >= 32)
    rows = "".join(f" {code:.10e} {value:.10e} {value + 2:.10e} 0 0\n" for code, value in zip(codes, resistance))
    return write(path, " v-sweep rp rn pathp pathn\n" + rows)


def make_run(folder, samples=2):
    for point, _ in plots.LOOP_POINTS:
        sweep(folder / "loop" / f"loop_{point}_c.dat", "closed", 1e3, 100e6,
              lambda frequency: 20 / (1 + (frequency / 700e3) ** 2))
    for point, _ in plots.NOISE_POINTS:
        sweep(folder / "noise" / f"noise_{point}.dat", "inoise_spectrum", 100, 1e6,
              lambda frequency: 30e-9 * np.sqrt(1 + 3e3 / frequency))
    for sample in range(1, samples + 1):
        for temp in plots.TEMPERATURES:
            for vdd in plots.SUPPLIES:
                write(plots.trim_log_path(folder / "trim", temp, vdd, sample), TRIM_LOG)
        write(folder / "dac" / f"tt_sample_{sample}" / "run.log", dac_log(OFFSETS))
    for point, _ in plots.SWING_POINTS:
        swing_file(folder / "swing" / f"swing_{point}.dat", 3.0 + 0.3 * (point - 1))
    for corner in plots.GAIN_CORNERS:
        gainstep_file(folder / "gainstep" / corner / "gainstep.dat")
    (folder / "signoff.commit").write_text("0123456789ab\n")
    (folder / "mismatch.commit").write_text("ba9876543210-dirty\n")
    return ["--loop", str(folder / "loop"), "--noise", str(folder / "noise"), "--swing", str(folder / "swing"),
            "--gainstep", str(folder / "gainstep"),
            "--trim", str(folder / "trim"),
            "--dac", str(folder / "dac"), "--model", str(model_transfer(folder / "model" / "dac_codes.dat")),
            "--signoff-commit", str(folder / "signoff.commit"), "--mismatch-commit", str(folder / "mismatch.commit"),
            "--samples", str(samples), "--out", str(folder / "figures")]


# ---------------------------------------------------------------- trim

def test_trim_record_joins_the_three_temperatures(tmp_path):
    make_run(tmp_path)
    record = plots.read_trim(tmp_path / "trim", 2)
    for vdd in plots.SUPPLIES:
        assert record[vdd] == pytest.approx(np.array([[-0.15, 0.08, -0.15]] * 2))


def test_trim_record_with_runs_that_disagree_fails(tmp_path):
    make_run(tmp_path)
    write(plots.trim_log_path(tmp_path / "trim", 85, 3.6, 2), TRIM_LOG.replace("+1.6000", "+1.7000"))
    with pytest.raises(MeasureError):
        plots.read_trim(tmp_path / "trim", 2)


# ---------------------------------------------------------------- DAC

def test_dac_record_is_in_millivolts(tmp_path):
    make_run(tmp_path, samples=1)
    record = plots.read_dac(tmp_path / "dac", 1)
    assert record[0] == pytest.approx(OFFSETS)


def test_model_transfer_and_its_dnl():
    codes = np.arange(128)
    transfer = 0.2 * (codes - 64.0)
    transfer[64:] += 0.1                 # the 63/64 step is 1.5 steps
    step = (transfer[-1] - transfer[0]) / 127
    assert plots.dnl(transfer)[63] == pytest.approx(0.3 / step - 1)
    assert plots.dnl(transfer)[0] == pytest.approx(0.2 / step - 1)
    with pytest.raises(MeasureError):
        plots.dnl(-transfer)


def test_measured_carry_dnl():
    # step (15.4 + 10) / 127 = 0.2 mV, and code 64 reads 12.8 - 10 = 2.8 mV
    assert plots.carry_dnl(OFFSETS) == pytest.approx((2.8 - 2.5) / 0.2 - 1)
    assert plots.carry_dnl({**OFFSETS, 63: 3.0}) == pytest.approx((2.8 - 3.0) / 0.2 - 1)


def test_model_transfer_that_is_cut_or_falls_fails(tmp_path):
    path = model_transfer(tmp_path / "dac_codes.dat")
    assert plots.read_model_transfer(path)[127] == pytest.approx(0.2 * 63)
    path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
    with pytest.raises(MeasureError):
        plots.read_model_transfer(path)
    model_transfer(path, slope=-0.2)
    with pytest.raises(MeasureError):
        plots.read_model_transfer(path)


# ---------------------------------------------------------------- sweeps

def test_sweeps_are_read(tmp_path):
    make_run(tmp_path)
    curves = plots.read_noise(tmp_path / "noise")
    assert len(curves) == 3
    frequency, density = curves["VSP = 0.35 V"]
    assert frequency[0] == pytest.approx(100)
    assert density[-1] == pytest.approx(30e-9, rel=1e-2)


@pytest.mark.parametrize("mangle", [
    lambda text: text.replace("inoise_spectrum", "onoise_spectrum"),  # column missing
    lambda text: text.replace("e-08", "e-O8", 1),                     # garbled number
    lambda text: "\n".join(text.splitlines()[:20]) + "\n",            # sweep cut short
    lambda text: "",                                                  # empty
])
def test_garbled_sweep_fails(tmp_path, mangle):
    make_run(tmp_path)
    path = tmp_path / "noise" / "noise_2.dat"
    path.write_text(mangle(path.read_text()))
    with pytest.raises(MeasureError):
        plots.read_noise(tmp_path / "noise")


def test_zero_gain_fails(tmp_path):
    make_run(tmp_path)
    sweep(tmp_path / "loop" / "loop_3_c.dat", "closed", 1e3, 100e6, lambda frequency: 0 * frequency)
    with pytest.raises(MeasureError):
        plots.read_loop(tmp_path / "loop")


def test_missing_sweep_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "loop" / "loop_5_c.dat").unlink()
    with pytest.raises(MeasureError):
        plots.read_loop(tmp_path / "loop")


# ---------------------------------------------------------------- limits and figures

def test_limits_come_from_the_configurations():
    assert plots.limit("noise_100k") == 40
    assert plots.limit("noise_1k") == 150
    assert plots.limit("offset_trimmed") == 0.5
    assert plots.limit("offset_trimmed_tight") == 0.25
    assert plots.limit("dac_dnl") == 0.5
    with pytest.raises(MeasureError):
        plots.limit("no_such_row")


def test_figures_of_a_made_up_run(tmp_path):
    assert plots.main(make_run(tmp_path)) == 0
    for name in ("closed_loop_gain", "input_noise", "output_swing", "gain_code", "offset_temperature", "dac_offset"):
        with Image.open(tmp_path / "figures" / f"{name}.png") as image:
            assert image.size == (640, 420)
            assert image.info["Comment"].startswith("Generated by bench/plots.py from ")
    with Image.open(tmp_path / "figures" / "input_noise.png") as image:
        assert "recalsense.toml at 0123456789ab," in image.info["Comment"]
    with Image.open(tmp_path / "figures" / "offset_temperature.png") as image:
        assert "make mismatch at ba9876543210-dirty," in image.info["Comment"]


def test_run_without_its_commit_fails(tmp_path, capsys):
    arguments = make_run(tmp_path)
    (tmp_path / "mismatch.commit").unlink()
    assert plots.main(arguments) == 1
    assert not (tmp_path / "figures").exists()


def test_run_with_a_missing_log_fails(tmp_path, capsys):
    arguments = make_run(tmp_path)
    (tmp_path / "dac" / "tt_sample_2" / "run.log").unlink()
    assert plots.main(arguments) == 1
    assert "tt_sample_2" in capsys.readouterr().err
    assert not (tmp_path / "figures").exists()


def test_swing_curves_are_read_by_supply(tmp_path):
    for point, _ in plots.SWING_POINTS:
        swing_file(tmp_path / f"swing_{point}.dat", 3.0 + 0.3 * (point - 1))
    curves = plots.read_swing(tmp_path)
    shunt, reference, output = curves["VDD = 3.6 V"]
    assert output[-1] == pytest.approx(3.55)
    assert curves["VDD = 3.0 V"][2][-1] == pytest.approx(2.95)
    assert output[np.argmin(abs(shunt - 0.05))] == pytest.approx(1.5, abs=0.01)


def test_swing_that_stops_short_fails(tmp_path):
    for point, _ in plots.SWING_POINTS:
        swing_file(tmp_path / f"swing_{point}.dat", 3.0, top=0.08)
    with pytest.raises(MeasureError):
        plots.read_swing(tmp_path)


def test_only_the_sign_off_figures(tmp_path):
    arguments = make_run(tmp_path)
    (tmp_path / "mismatch.commit").unlink()
    assert plots.main(arguments + ["--only", "signoff"]) == 0
    assert sorted(path.name for path in (tmp_path / "figures").iterdir()) == [
        "closed_loop_gain.png", "gain_code.png", "input_noise.png", "output_swing.png"]


# ---------------------------------------------------------------- gain code

def test_gain_codes_are_percent_of_mid_scale(tmp_path):
    for corner in plots.GAIN_CORNERS:
        gainstep_file(tmp_path / corner / "gainstep.dat", step=200.0)
    curves = plots.read_gain_codes(tmp_path)
    codes, change = curves["ff"]
    middle = 402e3 + 200.0 * 32 + 1
    assert change[32] == pytest.approx(0.0, abs=1e-12)
    assert change[63] == pytest.approx(200.0 * 31 / middle * 100, rel=1e-9)
    assert change[0] == pytest.approx(-200.0 * 32 / middle * 100, rel=1e-9)


def test_gain_codes_out_of_order_or_missing_fail(tmp_path):
    for corner in plots.GAIN_CORNERS:
        gainstep_file(tmp_path / corner / "gainstep.dat")
    text = (tmp_path / "ff" / "gainstep.dat").read_text().splitlines()
    (tmp_path / "ff" / "gainstep.dat").write_text("\n".join([text[0]] + text[2:] + [text[1]]) + "\n")
    with pytest.raises(MeasureError):
        plots.read_gain_codes(tmp_path)
    (tmp_path / "ss" / "gainstep.dat").unlink()
    with pytest.raises(MeasureError):
        plots.read_gain_codes(tmp_path, corners=("ss",))
