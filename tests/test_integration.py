# ----------------------------------------------------------------------------
# test_integration.py   Integration bench figures on made-up runs
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from test_post import figures, post, run


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], float) for name in names])
    text = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows)
    path.write_text(" " + " ".join(names) + "\n" + text + "\n")


# ---------------------------------------------------------------- noise

def noise_files(folder, levels, skip=()):
    """Flat spectra, one level per file, 1 kHz reading twice the 100 kHz one."""
    freq = np.logspace(2, 6, 81)
    for index, level in enumerate(levels, 1):
        if index in skip:
            continue
        density = np.where(freq < 10e3, 2 * level, level)
        write_table(folder / f"noise_{index}.dat", {"frequency": freq, "inoise_spectrum": density})


# Offset codes 64, 0 and 127 at mid-scale gain, then gain codes 0 and 63
@pytest.mark.parametrize("worst", [5, 8, 10, 14])
def test_noise_worst_over_codes_and_code_64_alone(monkeypatch, tmp_path, capsys, worst):
    levels = [30e-9, 29e-9, 28e-9, 31e-9, 32e-9, 31.5e-9, 31e-9, 32e-9, 31.8e-9] + [31.9e-9] * 6
    levels[worst] = 33e-9
    noise_files(tmp_path, levels)
    assert run(monkeypatch, tmp_path, "noise") == 0
    found = figures(capsys)
    assert found["vn_100k_nv"] == pytest.approx(33.0)
    assert found["vn_1k_nv"] == pytest.approx(66.0)
    assert found["vn_100k_64_nv"] == pytest.approx(30.0)
    assert found["vn_1k_64_nv"] == pytest.approx(60.0)


def test_noise_code_64_worst_of_its_own_three(monkeypatch, tmp_path, capsys):
    noise_files(tmp_path, [28e-9, 29e-9, 30.5e-9] + [27e-9] * 12)
    assert run(monkeypatch, tmp_path, "noise") == 0
    found = figures(capsys)
    assert found["vn_100k_nv"] == pytest.approx(30.5)
    assert found["vn_100k_64_nv"] == pytest.approx(30.5)


def test_noise_with_an_end_code_missing_fails(monkeypatch, tmp_path):
    noise_files(tmp_path, [30e-9] * 15, skip=(15,))
    assert run(monkeypatch, tmp_path, "noise") == 1


# ---------------------------------------------------------------- PSRR

def psrr_file(folder, index, rejections, start=1.0):
    """|dVOUT/dVDD| stepping at the reading points, for the given PSRR (dB) at DC, 10k, 100k, 1M."""
    freq = np.logspace(math.log10(start), 6, 61)
    decibels = np.interp(np.log10(freq), [0, 3.9, 4, 4.9, 5, 5.9, 6],
                         [rejections[0], rejections[0], rejections[1], rejections[1],
                          rejections[2], rejections[2], rejections[3]])
    gain = 20 * 10 ** (-decibels / 20)
    write_table(folder / f"psrr_{index}.dat", {"frequency": freq, "gain": gain})


def test_supply_rejection_is_positive_for_a_small_gain():
    assert post.supply_rejection_db(2e-3) == pytest.approx(80.0)
    assert post.supply_rejection_db(20.0) == pytest.approx(0.0)


@pytest.mark.parametrize("gain", [0.0, -1e-3, float("nan"), None])
def test_supply_rejection_refuses_a_bad_gain(gain):
    with pytest.raises(post.MeasureError):
        post.supply_rejection_db(gain)


@pytest.mark.parametrize("swap", [False, True])
def test_psrr_worst_of_the_two_common_modes(monkeypatch, tmp_path, capsys, swap):
    mid, top = (80, 60, 45, 30), (75, 66, 48, 28)
    if swap:
        mid, top = top, mid
    psrr_file(tmp_path, 1, mid)
    psrr_file(tmp_path, 2, top)
    assert run(monkeypatch, tmp_path, "psrr") == 0
    found = figures(capsys)
    assert found["psrr_dc_db"] == pytest.approx(75, abs=1e-6)
    assert found["psrr_10k_db"] == pytest.approx(60, abs=1e-6)
    assert found["psrr_100k_db"] == pytest.approx(45, abs=1e-6)
    assert found["psrr_1m_db"] == pytest.approx(28, abs=1e-6)
    assert found["psrr_dc_mid_db"] == pytest.approx(mid[0], abs=1e-6)
    assert found["psrr_1m_top_db"] == pytest.approx(top[3], abs=1e-6)


def test_psrr_without_a_dc_point_fails(monkeypatch, tmp_path):
    psrr_file(tmp_path, 1, (80, 60, 45, 30), start=100.0)
    psrr_file(tmp_path, 2, (80, 60, 45, 30))
    assert run(monkeypatch, tmp_path, "psrr") == 1


def test_psrr_with_a_common_mode_missing_fails(monkeypatch, tmp_path):
    psrr_file(tmp_path, 1, (80, 60, 45, 30))
    assert run(monkeypatch, tmp_path, "psrr") == 1


# ---------------------------------------------------------------- VREF

RESISTANCES = [10.0, 1000.0, 2700.0, 10000.0]


def linear_gains(floor=4e-6, slope=1.1e-7, sign=1.0):
    return [sign * (floor + slope * resistance) for resistance in RESISTANCES]


def test_largest_source_on_a_linear_gain():
    expected = (post.CMRR_LIMIT - 4e-6) / 1.1e-7
    assert post.largest_source(RESISTANCES, linear_gains()) == pytest.approx(expected)


def test_largest_source_in_any_order_and_sign():
    expected = (post.CMRR_LIMIT - 4e-6) / 1.1e-7
    order = [3, 0, 2, 1]
    shuffled = [RESISTANCES[index] for index in order]
    gains = [linear_gains(sign=-1.0)[index] for index in order]
    assert post.largest_source(shuffled, gains) == pytest.approx(expected)


@pytest.mark.parametrize("gains", [
    [1e-6, 2e-6, 3e-6, 4e-6],            # never reaches the limit
    [4e-4, 5e-4, 6e-4, 7e-4],            # misses at the smallest resistance
    [1e-6, float("nan"), 3e-4, 4e-4],    # garbled run
    [1e-6, 2e-6],                        # runs lost
])
def test_largest_source_refuses_what_it_cannot_bracket(gains):
    with pytest.raises(post.MeasureError):
        post.largest_source(RESISTANCES, gains)


def trim_points(step=0.2e-3, own=0.3e-3, levels=("0.45", "0.5", "0.55"), codes=(0, 64, 127)):
    """Offsets of a part whose correction scales exactly with VREF."""
    offsets, references = {}, {}
    for level in levels:
        for code in codes:
            offsets[code, level] = own + (code - 64) * step * float(level) / 0.5
            references[code, level] = float(level)
    return offsets, references


def test_vref_tolerance_known_answer():
    offsets, references = trim_points()
    step, shifts, tolerance = post.vref_tolerance(offsets, references)
    assert step == pytest.approx(0.2e-3)
    # code 0 carries -12.8 mV of correction, so a 10 % lower VREF leaves +1.28 mV
    assert shifts["0.45"] == pytest.approx(1.28e-3)
    assert shifts["0.55"] == pytest.approx(-1.28e-3)
    assert tolerance == pytest.approx((0.5e-3 - 0.1e-3) / 12.8e-3)


def test_vref_tolerance_missing_point_fails():
    offsets, references = trim_points()
    del offsets[127, "0.55"]
    with pytest.raises(post.MeasureError):
        post.vref_tolerance(offsets, references)


def test_vref_tolerance_falling_offset_fails():
    offsets, references = trim_points(step=-0.2e-3)
    with pytest.raises(post.MeasureError):
        post.vref_tolerance(offsets, references)


def vref_run(folder, gains=None, skip_raw=None):
    gains = linear_gains() if gains is None else gains
    lines = []
    time = np.concatenate(([0, 10e-6, 20e-6], np.linspace(70e-6, 10.02e-3, 200)))
    common = np.interp(time, [0, 20e-6, 10.02e-3], [0.35, 0.35, 3.3])
    for run_index, (resistance, gain) in enumerate(zip(RESISTANCES, gains), 1):
        lines.append(f"raw rref_{run_index} {resistance:g}")
        output = 1.5 + 20 * gain * (common - 0.35)
        iref = 0.36e-6 - 2.3e-6 * (common - 0.35)
        write_table(folder / f"vref_{run_index}.dat", {
            "time": time, "v(sp)": common, "v(sn)": common - 0.05, "v(out)": output,
            "isp": -iref, "isn": -iref - 1e-6, "iref": iref})
    offsets, references = trim_points()
    for (code, level), offset in offsets.items():
        lines.append(f"raw error_{code}_{level} {offset * 20:.9g}")
        lines.append(f"raw ref_{code}_{level} {references[code, level]:.9g}")
    lines = [line for line in lines if skip_raw is None or skip_raw not in line]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_vref_bench_known_answer(monkeypatch, tmp_path, capsys):
    vref_run(tmp_path)
    assert run(monkeypatch, tmp_path, "vref") == 0
    found = figures(capsys)
    assert found["cmrr_10_ohm_db"] == pytest.approx(-20 * math.log10(4e-6 + 1.1e-6), rel=1e-4)
    assert found["cmrr_2700_ohm_db"] == pytest.approx(-20 * math.log10(4e-6 + 2.97e-4), rel=1e-4)
    assert found["rref_max_kohm"] == pytest.approx((post.CMRR_LIMIT - 4e-6) / 1.1e-7 / 1e3, rel=1e-4)
    assert found["iref_max_ua"] == pytest.approx(0.36, rel=1e-4)
    assert found["iref_min_ua"] == pytest.approx(0.36 - 2.3 * 2.95, rel=1e-4)
    assert found["isp_isn_max_ua"] == pytest.approx(1.0, rel=1e-4)
    assert found["vref_tolerance_pct"] == pytest.approx(100 * 0.4 / 12.8, rel=1e-4)


@pytest.mark.parametrize("skip", ["rref_3", "error_127_0.45"])
def test_vref_bench_missing_raw_value_fails(monkeypatch, tmp_path, skip):
    vref_run(tmp_path, skip_raw=skip)
    assert run(monkeypatch, tmp_path, "vref") == 1


def test_vref_bench_short_ramp_fails(monkeypatch, tmp_path):
    vref_run(tmp_path)
    path = tmp_path / "vref_2.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
    assert run(monkeypatch, tmp_path, "vref") == 1


# ---------------------------------------------------------------- swing

def soft_clip(ideal, knee, slope=0.5):
    return np.where(ideal < knee, ideal, knee + slope * (ideal - knee))


def test_swing_top_known_answer():
    shunt = np.linspace(0, 0.17, 3401)
    ideal = 20 * shunt + 0.5
    # 6 mV of offset near VREF is 1.2 %, which must not end the walk
    output = soft_clip(ideal, 2.8) + 0.006
    knee_ideal = (2.806 - 0.5 * 2.8) / (1 - 0.5 - 0.01)
    expected = 2.8 + 0.5 * (knee_ideal - 2.8) + 0.006
    assert post.swing_top(shunt, np.full(shunt.size, 0.5), output) == pytest.approx(expected, abs=1e-4)


def test_swing_top_never_leaving_the_band_fails():
    shunt = np.linspace(0, 0.15, 301)
    with pytest.raises(post.MeasureError):
        post.swing_top(shunt, np.full(shunt.size, 0.5), 20 * shunt + 0.5)


def test_swing_top_outside_the_band_at_mid_scale_fails():
    shunt = np.linspace(0, 0.17, 341)
    with pytest.raises(post.MeasureError):
        post.swing_top(shunt, np.full(shunt.size, 0.5), soft_clip(20 * shunt + 0.5, 1.2))


def swing_files(folder, knees, supplies=(3.0, 3.0, 3.6, 3.6)):
    time = np.linspace(0, 2.02e-3, 801)
    shunt = np.interp(time, [0, 20e-6, 2.02e-3], [0, 0, 0.17])
    for index, (knee, supply) in enumerate(zip(knees, supplies), 1):
        write_table(folder / f"swing_{index}.dat", {
            "time": time, "v(vdd)": np.full(time.size, supply), "v(sp)": 0.3 + shunt,
            "v(sn)": np.full(time.size, 0.3), "v(ref)": np.full(time.size, 0.5),
            "v(out)": soft_clip(20 * shunt + 0.5, knee)})


@pytest.mark.parametrize("knees, worst_30, worst_36", [
    ((2.8, 2.7, 3.3, 3.4), "top", "low"),
    ((2.7, 2.8, 3.4, 3.3), "low", "top"),
])
def test_swing_worst_common_mode_per_supply(monkeypatch, tmp_path, capsys, knees, worst_30, worst_36):
    swing_files(tmp_path, knees)
    assert run(monkeypatch, tmp_path, "swing") == 0
    found = figures(capsys)
    assert found["swing_30_v"] == pytest.approx(found[f"swing_30_{worst_30}_v"])
    assert found["swing_36_v"] == pytest.approx(found[f"swing_36_{worst_36}_v"])
    assert found["swing_30_v"] < found["swing_36_v"]
    assert 2.7 < found["swing_30_v"] < 2.8


def test_swing_at_the_wrong_supply_fails(monkeypatch, tmp_path):
    swing_files(tmp_path, (2.8, 2.8, 3.4, 3.4), supplies=(3.0, 3.0, 3.3, 3.6))
    assert run(monkeypatch, tmp_path, "swing") == 1


# ---------------------------------------------------------------- above VDD

def above_log(folder, outputs, drop=None):
    lines = []
    for point, output in zip(post.ABOVE_POINTS, outputs):
        lines += [f"raw shunt_{point} 0.05", f"raw ref_{point} 0.5", f"raw out_{point} {output}"]
    (folder / "run.log").write_text("\n".join(line for line in lines if line != drop) + "\n")


def test_above_known_answer(monkeypatch, tmp_path, capsys):
    above_log(tmp_path, [1.5004, 1.4948, 1.463, 1.345])
    assert run(monkeypatch, tmp_path, "above") == 0
    found = figures(capsys)
    assert found["above_0_mv"] == pytest.approx(0.4)
    assert found["above_100_mv"] == pytest.approx(-5.6)
    assert found["above_150_mv"] == pytest.approx(-37.4)
    assert found["above_200_mv"] == pytest.approx(-155.4)


def test_above_missing_point_fails(monkeypatch, tmp_path):
    above_log(tmp_path, [1.5004, 1.4948, 1.463, 1.345], drop="raw out_150 1.463")
    assert run(monkeypatch, tmp_path, "above") == 1


def test_above_garbled_value_fails(monkeypatch, tmp_path):
    above_log(tmp_path, [1.5004, "nan", 1.463, 1.345])
    assert run(monkeypatch, tmp_path, "above") == 1


# ---------------------------------------------------------------- shutdown

def shutdown_log(folder, isn_top=9.3e-6, isp_top=-9.5e-6, enable=(0.99, 0.0), drop=None):
    lines = []
    for level, en in zip(("0.3", "0"), enable):
        for point, common in zip((1, 2, 3), (0.35, 1.65, 3.6)):
            isp = isp_top if point == 3 else -0.36e-6
            isn = isn_top if point == 3 else 0.7e-6
            lines += [f"raw {level}_{point}_en {en}", f"raw {level}_{point}_isp {isp}",
                      f"raw {level}_{point}_isn {isn}", f"raw {level}_{point}_iref {-8.3e-6 if point == 3 else 0.36e-6}",
                      f"raw {level}_{point}_vout {0.025 * common}"]
    (folder / "run.log").write_text("\n".join(line for line in lines if drop is None or not line.startswith(drop)) + "\n")


@pytest.mark.parametrize("isn_top, isp_top, worst", [(9.3e-6, -9.5e-6, -9.5), (9.6e-6, -9.5e-6, 9.6)])
def test_shutdown_figures_and_largest_current(monkeypatch, tmp_path, capsys, isn_top, isp_top, worst):
    shutdown_log(tmp_path, isn_top, isp_top)
    assert run(monkeypatch, tmp_path, "shutdown") == 0
    found = figures(capsys)
    assert found["off_vil_top_isn_ua"] == pytest.approx(isn_top * 1e6)
    assert found["off_zero_top_iref_ua"] == pytest.approx(-8.3)
    assert found["off_zero_mid_vout_mv"] == pytest.approx(41.25)
    assert found["off_pin_max_ua"] == pytest.approx(worst)
    assert found["off_vout_max_mv"] == pytest.approx(90.0)


def test_largest_magnitude_keeps_its_sign():
    assert post.largest_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert post.largest_magnitude([-1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(post.MeasureError):
        post.largest_magnitude([])


def test_shutdown_with_en_high_fails(monkeypatch, tmp_path):
    shutdown_log(tmp_path, enable=(0.99, 0.99))
    assert run(monkeypatch, tmp_path, "shutdown") == 1


def test_shutdown_missing_point_fails(monkeypatch, tmp_path):
    shutdown_log(tmp_path, drop="raw 0_2_iref")
    assert run(monkeypatch, tmp_path, "shutdown") == 1
