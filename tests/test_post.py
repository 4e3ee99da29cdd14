# ----------------------------------------------------------------------------
# test_post.py   Bench post-processing on made-up runs
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("post", ROOT / "bench" / "post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def run(monkeypatch, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return post.main(["post.py", bench])


def transfer_log(slopes):
    lines = []
    for side, slope in zip(("low", "mid", "top"), slopes):
        lines += [f"raw {side}_in1 0.005", f"raw {side}_out1 0.6",
                  f"raw {side}_in2 0.1", f"raw {side}_out2 {0.6 + slope * 0.095}"]
    return "\n".join(lines) + "\n"


def test_transfer_prints_worst_error(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.log").write_text(transfer_log([20.0, 19.9, 20.04]))
    assert run(monkeypatch, tmp_path, "transfer") == 0
    assert capsys.readouterr().out.strip() == "gain_error_pct = 0.5"


def test_transfer_with_a_missing_point_fails(monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text(transfer_log([20.0, 19.9, 20.04]).replace("raw top_out2", "top_out2"))
    assert run(monkeypatch, tmp_path, "transfer") == 1


def test_every_bench_fails_on_an_empty_run(monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text("")
    for bench in post.BENCHES:
        assert run(monkeypatch, tmp_path, bench) == 1, bench


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post.py", "transfer"]) == 1


def test_unknown_bench_fails():
    assert post.main(["post.py", "nobench"]) == 2


def test_ota_ac_takes_the_larger_variation(monkeypatch, tmp_path, capsys):
    # Five amplifiers from 10 MHz to 11 MHz; a second pole at 8 MHz
    # compresses the crossing but not the product at 600 kHz.
    freq = np.logspace(1, 8.3, 200)
    for index, unity in enumerate((10e6, 10.5e6, 11e6, 10.2e6, 10.8e6), 1):
        magnitude = unity / freq / np.sqrt(1 + (freq / 8e6) ** 2)
        rows = "\n".join(f"{f:.9e} {m:.9e}" for f, m in zip(freq, magnitude))
        (tmp_path / f"ota_{index}.dat").write_text(" frequency mag\n" + rows + "\n")
    assert run(monkeypatch, tmp_path, "ota_ac") == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["ugf_variation_pct"]) == pytest.approx(10.0, abs=0.1)
    assert float(figures["gm1_spread_pct"]) == pytest.approx(10.0, abs=0.01)
    pole, unity = 8e6, 10e6
    crossing = ((-pole**2 + (pole**4 + 4 * pole**2 * unity**2) ** 0.5) / 2) ** 0.5
    assert float(figures["ugf_min_mhz"]) == pytest.approx(crossing / 1e6, rel=0.01)


def test_ota_ac_gm1_spread_reads_the_product_alone(monkeypatch, tmp_path, capsys):
    # One unity-gain product of 10 MHz, second poles from 8 MHz to 20 MHz:
    # the crossing moves a lot, the product at 600 kHz by 0.24 %.
    freq = np.logspace(1, 8.3, 400)
    poles = (8e6, 20e6, 12e6, 9e6, 15e6)
    for index, pole in enumerate(poles, 1):
        magnitude = 10e6 / freq / np.sqrt(1 + (freq / pole) ** 2)
        rows = "\n".join(f"{f:.9e} {m:.9e}" for f, m in zip(freq, magnitude))
        (tmp_path / f"ota_{index}.dat").write_text(" frequency mag\n" + rows + "\n")
    assert run(monkeypatch, tmp_path, "ota_ac") == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    products = [1 / np.sqrt(1 + (600e3 / pole) ** 2) for pole in poles]
    expected = (max(products) - min(products)) / min(products) * 100
    assert float(figures["gm1_spread_pct"]) == pytest.approx(expected, rel=0.05)
    assert float(figures["ugf_variation_pct"]) > 10 * expected


def test_ota_ac_with_a_common_mode_missing_fails(monkeypatch, tmp_path):
    freq = np.logspace(1, 8.3, 200)
    rows = "\n".join(f"{f:.9e} {1e7 / f:.9e}" for f in freq)
    for index in (1, 2, 3, 5):
        (tmp_path / f"ota_{index}.dat").write_text(" frequency mag\n" + rows + "\n")
    assert run(monkeypatch, tmp_path, "ota_ac") == 1


# ---------------------------------------------------------------- pins

def pins_table(folder, outputs, currents, stop=120e-6, off_current=1.5e-6):
    """A made-up pins.dat, VOUT and supply current held in each phase, then EN at VIL."""
    time = np.arange(0, stop + 1e-9, 0.2e-6)
    output = np.full(time.size, 0.04)
    supply = np.zeros(time.size)
    for start, value, current in zip((20e-6, 40e-6, 60e-6, 80e-6), outputs, currents):
        output[time >= start] = value
        supply[time >= start] = current + value / 10e3
    output[time >= 100e-6] = 0.04
    supply[time >= 100e-6] = off_current
    rows = "\n".join(f"{t:.9e} {i:.9e} {v:.9e}" for t, i, v in zip(time, supply, output))
    (folder / "pins.dat").write_text(" time supply v(out)\n" + rows + "\n")


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines() if " = " in line)}


def test_pins_known_answer(monkeypatch, tmp_path, capsys):
    # phases: code 85 at the levels, at the rails, code 42 at the rails, at the levels
    pins_table(tmp_path, [0.593, 0.596, 0.411, 0.404], [300e-6, 270e-6, 272e-6, 310e-6])
    assert run(monkeypatch, tmp_path, "pins") == 0
    result = figures(capsys)
    assert result["vout_shift_mv"] == pytest.approx(7.0, abs=1e-3)
    assert result["idd_ua"] == pytest.approx(310.0, abs=1e-3)
    assert result["idd_rails_ua"] == pytest.approx(272.0, abs=1e-3)
    assert result["idd_off_ua"] == pytest.approx(1.5, abs=1e-4)


def test_pins_worst_comes_from_either_code(monkeypatch, tmp_path, capsys):
    pins_table(tmp_path, [0.586, 0.596, 0.411, 0.413], [320e-6, 270e-6, 272e-6, 305e-6])
    assert run(monkeypatch, tmp_path, "pins") == 0
    result = figures(capsys)
    assert result["vout_shift_mv"] == pytest.approx(10.0, abs=1e-3)
    assert result["idd_ua"] == pytest.approx(320.0, abs=1e-3)


@pytest.mark.parametrize("outputs, stop, reason", [
    ([0.04, 0.04, 0.04, 0.04], 120e-6, "not within"),        # dead front end
    ([0.411, 0.411, 0.596, 0.596], 120e-6, "does not rise"), # codes swapped
    ([0.3, 0.2, 0.1, 0.11], 120e-6, "not within"),           # rails far from VREF
    ([0.596, 0.596, 0.411, 0.411], 115e-6, "ends at"),       # transient cut short
])
def test_pins_bad_run_fails(monkeypatch, tmp_path, capsys, outputs, stop, reason):
    pins_table(tmp_path, outputs, [270e-6] * 4, stop)
    assert run(monkeypatch, tmp_path, "pins") == 1
    assert reason in capsys.readouterr().err


def test_pins_unsettled_output_fails(monkeypatch, tmp_path, capsys):
    pins_table(tmp_path, [0.596, 0.596, 0.411, 0.411], [270e-6] * 4)
    path = tmp_path / "pins.dat"
    lines = path.read_text().splitlines()
    # one sample 5 mV off at 95 us, inside the last input-level window
    row = next(index for index, line in enumerate(lines[1:], 1) if abs(float(line.split()[0]) - 95e-6) < 1e-9)
    time, supply, output = lines[row].split()
    lines[row] = f"{time} {supply} {float(output) + 0.005:.9e}"
    path.write_text("\n".join(lines) + "\n")
    assert run(monkeypatch, tmp_path, "pins") == 1
    assert "moves by" in capsys.readouterr().err


# ---------------------------------------------------------------- start-up

STARTUP_RUNS = {"fast": (240e-6, 0.1e-6), "ramped": (60e-6, 0.1e-6),
                "slow": (1100e-6, 1e-6), "slowramped": (1100e-6, 1e-6)}
TOP_FAST_STOP = 420e-6
STARTUP_COLUMNS = ("time", "v(out)", "su_bias", "su_tail", "su_kick")


def startup_run(folder, settled=1.5, late=None, events=None, currents=None, idd=None,
                columns=STARTUP_COLUMNS, stops=None, skip=()):
    """A made-up start-up run.

    VOUT sits at 40 mV until its run's ramp ends, plus late[(run, point)], and
    at settled after that. events[(event, point)] = (start, length) holds VOUT
    100 mV off for that stretch of the long run. currents[(device, run, point)]
    sets a start-up device's settled current, idd[(phase, point)] the
    power-down current.
    """
    late, events, currents = late or {}, events or {}, currents or {}
    idd = idd or {}
    log = ["raw target 1.5"]
    for point in (1, 2, 3):
        for phase in ("levels", "rails"):
            log.append(f"raw idd_{phase}_{point} {idd.get((phase, point), -2e-10)}")
    (folder / "run.log").write_text("\n".join(log) + "\n")
    for point in (1, 2, 3):
        for run, (stop, step) in STARTUP_RUNS.items():
            if (run, point) in skip:
                continue
            if run == "fast" and point == 3:
                stop = TOP_FAST_STOP
            stop = (stops or {}).get((run, point), stop)
            time = np.arange(0, stop + step / 2, step)
            ramp_end = 2e-6 if run in ("fast", "ramped") else 1001e-6
            output = np.where(time < ramp_end + late.get((run, point), 0.0), 0.04, settled)
            if run == "fast":
                for (event, where), (begin, length) in events.items():
                    if where == point:
                        output = np.where((time >= begin) & (time < begin + length), settled + 0.1, output)
            table = [time, output]
            for device in ("bias", "tail", "kick"):
                table.append(np.where(time < 5e-6, 50e-6, currents.get((device, run, point), 1e-12)))
            data = np.column_stack(table)[:, :len(columns)]
            rows = "\n".join(" ".join(f"{x:.9e}" for x in row) for row in data)
            (folder / f"startup_{run}_{point}.dat").write_text(" " + " ".join(columns) + "\n" + rows + "\n")


def test_startup_settled_at_once_is_zero(monkeypatch, tmp_path, capsys):
    startup_run(tmp_path)
    assert run(monkeypatch, tmp_path, "startup") == 0
    result = figures(capsys)
    for name in ("fast", "slow", "en", "pulse", "supply"):
        assert result[f"settle_{name}_us"] == 0.0
    assert result["idd_pd_ua"] == pytest.approx(2e-4)


@pytest.mark.parametrize("first, third", [(12e-6, 30e-6), (30e-6, 12e-6)])
def test_startup_fast_is_the_worst_common_mode(monkeypatch, tmp_path, capsys, first, third):
    startup_run(tmp_path, late={("fast", 1): first, ("fast", 3): third})
    assert run(monkeypatch, tmp_path, "startup") == 0
    result = figures(capsys)
    assert result["settle_fast_us"] == pytest.approx(30.0, abs=0.11)
    assert result["settle_fast_low_us"] == pytest.approx(first * 1e6, abs=0.11)
    assert result["settle_fast_top_us"] == pytest.approx(third * 1e6, abs=0.11)
    assert result["settle_fast_mid_us"] == 0.0


def test_startup_fast_includes_the_pins_ramping_with_the_supply(monkeypatch, tmp_path, capsys):
    startup_run(tmp_path, late={("ramped", 2): 21e-6, ("fast", 2): 4e-6})
    assert run(monkeypatch, tmp_path, "startup") == 0
    result = figures(capsys)
    assert result["settle_fast_us"] == pytest.approx(21.0, abs=0.11)
    assert result["settle_fast_mid_us"] == pytest.approx(21.0, abs=0.11)


@pytest.mark.parametrize("slow, ramped", [(40e-6, 9e-6), (9e-6, 40e-6)])
def test_startup_slow_is_the_worst_of_both_slow_ramps(monkeypatch, tmp_path, capsys, slow, ramped):
    startup_run(tmp_path, late={("slow", 3): slow, ("slowramped", 1): ramped})
    assert run(monkeypatch, tmp_path, "startup") == 0
    assert figures(capsys)["settle_slow_us"] == pytest.approx(40.0, abs=1.01)


def test_startup_events_are_timed_from_their_own_edges(monkeypatch, tmp_path, capsys):
    events = {("en", 2): (120.01e-6, 7e-6), ("pulse", 1): (180e-6, 11e-6), ("supply", 3): (360e-6, 3e-6)}
    startup_run(tmp_path, events=events)
    assert run(monkeypatch, tmp_path, "startup") == 0
    result = figures(capsys)
    assert result["settle_en_us"] == pytest.approx(7.0, abs=0.11)
    assert result["settle_en_mid_us"] == pytest.approx(7.0, abs=0.11)
    assert result["settle_en_low_us"] == 0.0
    assert result["settle_pulse_us"] == pytest.approx(11.0, abs=0.11)
    assert result["settle_supply_us"] == pytest.approx(3.0, abs=0.11)
    assert result["settle_fast_us"] == 0.0


@pytest.mark.parametrize("levels, rails", [(-3e-7, -1e-8), (-1e-8, -3e-7)])
def test_startup_power_down_is_the_worse_of_levels_and_rails(monkeypatch, tmp_path, capsys, levels, rails):
    startup_run(tmp_path, idd={("levels", 2): levels, ("rails", 3): rails})
    assert run(monkeypatch, tmp_path, "startup") == 0
    result = figures(capsys)
    assert result["idd_pd_ua"] == pytest.approx(0.3)
    assert result["idd_pd_levels_ua"] == pytest.approx(abs(levels) * 1e6)
    assert result["idd_pd_rails_ua"] == pytest.approx(abs(rails) * 1e6)


@pytest.mark.parametrize("device, run_name, point", [("bias", "slow", 1), ("tail", "ramped", 3), ("kick", "slowramped", 2)])
def test_startup_released_current_is_the_worst_device_and_run(monkeypatch, tmp_path, capsys, device, run_name, point):
    startup_run(tmp_path, currents={(device, run_name, point): 4e-9, ("bias", "fast", 1): 1e-9})
    assert run(monkeypatch, tmp_path, "startup") == 0
    result = figures(capsys)
    ramp = "slow" if run_name.startswith("slow") else "fast"
    assert result["su_worst_na"] == pytest.approx(4.0, rel=1e-3)
    assert result[f"su_{device}_{ramp}_na"] == pytest.approx(4.0, rel=1e-3)
    assert result["su_bias_fast_na"] == pytest.approx(1.0 if (device, ramp) != ("bias", "fast") else 4.0, rel=1e-3)


def test_startup_stuck_output_gives_the_window_as_a_failing_figure(monkeypatch, tmp_path, capsys):
    # VOUT dead at 1.7 mV: each window's length after its start, a lower bound
    startup_run(tmp_path, settled=0.0017)
    assert run(monkeypatch, tmp_path, "startup") == 0
    out = capsys.readouterr().out
    result = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}
    assert result["settle_fast_us"] == pytest.approx(58.0 - 2.0, abs=0.11)
    assert result["settle_slow_us"] == pytest.approx(1100.0 - 1001.0, abs=1.01)
    assert result["settle_en_us"] == pytest.approx(178.0 - 120.01, abs=0.11)
    assert "lower bound" in out


def test_startup_with_a_short_record_fails(monkeypatch, tmp_path):
    # a transient cut short is a missing result, not an unsettled output
    startup_run(tmp_path, settled=0.0017, stops={("fast", 3): 400e-6})


def test_startup_top_run_without_its_supply_steps_fails(monkeypatch, tmp_path):
    # the top common mode's long run must reach past both supply steps
    startup_run(tmp_path, stops={("fast", 3): 360e-6})
    assert run(monkeypatch, tmp_path, "startup") == 1
    assert run(monkeypatch, tmp_path, "startup") == 1


def test_startup_with_a_missing_run_fails(monkeypatch, tmp_path):
    startup_run(tmp_path, skip={("slowramped", 2)})
    assert run(monkeypatch, tmp_path, "startup") == 1


def test_startup_without_the_kick_current_fails(monkeypatch, tmp_path):
    startup_run(tmp_path, columns=STARTUP_COLUMNS[:4])
    assert run(monkeypatch, tmp_path, "startup") == 1


def test_startup_without_a_power_down_reading_fails(monkeypatch, tmp_path):
    startup_run(tmp_path)
    log = (tmp_path / "run.log").read_text().replace("raw idd_rails_3", "idd_rails_3")
    (tmp_path / "run.log").write_text(log)
    assert run(monkeypatch, tmp_path, "startup") == 1




# ---------------------------------------------------------------- loop and common-mode step

def loop_files(folder, bands, skip=()):
    freq = np.logspace(3, 8, 101)
    loop_gain = 1e3 / (1 + 1j * freq / 1e3)
    for index, band in enumerate(bands, 1):
        if index in skip:
            continue
        closed = 20 / np.sqrt(1 + (freq / band) ** 2)
        voltage = "\n".join(f"{f:.9e} {t.real:.9e} {t.imag:.9e}" for f, t in zip(freq, loop_gain))
        current = "\n".join(f"{f:.9e} 1e12 0" for f in freq)
        (folder / f"loop_{index}_v.dat").write_text(" frequency tvre tvim\n" + voltage + "\n")
        (folder / f"loop_{index}_i.dat").write_text(" frequency tire tiim\n" + current + "\n")
        (folder / f"loop_{index}_c.dat").write_text(" frequency closed\n" +
                                                    "\n".join(f"{f:.9e} {c:.9e}" for f, c in zip(freq, closed)) + "\n")


SPREAD = (520e3, 500e3, 550e3, 600e3, 540e3)
FLAT = (540e3,) * 5


# Three GTRIM codes (32, 0, 63) of five common modes each
@pytest.mark.parametrize("bands, at_32, at_63", [(SPREAD + (530e3,) * 5 + FLAT, 500, 540),
                                                 (FLAT + (530e3,) * 5 + SPREAD[::-1], 540, 500)])
def test_loop_prints_worst_bandwidth_and_spread(monkeypatch, tmp_path, capsys, bands, at_32, at_63):
    loop_files(tmp_path, bands)
    assert run(monkeypatch, tmp_path, "loop") == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["bw_khz"]) == pytest.approx(500, rel=0.01)
    assert float(figures["bw_spread_pct"]) == pytest.approx(20, abs=0.3)
    assert float(figures["pm_deg"]) == pytest.approx(90, abs=0.5)
    assert float(figures["bw_32_khz"]) == pytest.approx(at_32, rel=0.01)
    assert float(figures["bw_63_khz"]) == pytest.approx(at_63, rel=0.01)
    assert float(figures["bw_0_khz"]) == pytest.approx(530, rel=0.01)


def test_loop_spread_is_taken_within_each_code(monkeypatch, tmp_path, capsys):
    loop_files(tmp_path, (500e3,) * 5 + (550e3,) * 5 + (600e3,) * 5)
    assert run(monkeypatch, tmp_path, "loop") == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["bw_spread_pct"]) == pytest.approx(0, abs=0.3)


def test_loop_with_a_common_mode_missing_fails(monkeypatch, tmp_path):
    loop_files(tmp_path, SPREAD * 3, skip=(14,))
    assert run(monkeypatch, tmp_path, "loop") == 1


def cmstep_file(folder, rise, fall):
    time = np.linspace(0, 100e-6, 20001)
    value = np.full_like(time, 1.5)
    for edge, height in ((20e-6, rise), (60e-6, fall)):
        after = time >= edge
        value[after] += height * np.exp(-(time[after] - edge) / 1e-6)
    rows = "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, value))
    (folder / "cmstep.dat").write_text(" time v(out)\n" + rows + "\n")


@pytest.mark.parametrize("rise, fall", [(0.015, -0.006), (0.006, -0.015)])
def test_cmstep_prints_the_larger_glitch(monkeypatch, tmp_path, capsys, rise, fall):
    cmstep_file(tmp_path, rise, fall)
    assert run(monkeypatch, tmp_path, "cmstep") == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["glitch_mv"]) == pytest.approx(15, rel=0.01)
    assert float(figures["glitch_rise_mv"]) == pytest.approx(abs(rise) * 1e3, rel=0.01)
    assert float(figures["glitch_fall_mv"]) == pytest.approx(abs(fall) * 1e3, rel=0.01)


def test_cmstep_with_a_short_record_fails(monkeypatch, tmp_path):
    time = np.linspace(0, 50e-6, 101)
    rows = "\n".join(f"{t:.9e} 1.5" for t in time)
    (tmp_path / "cmstep.dat").write_text(" time v(out)\n" + rows + "\n")
    assert run(monkeypatch, tmp_path, "cmstep") == 1


# ---------------------------------------------------------------- short

SHORT_CASES = [f"{kind}_{common_mode}" for kind in ("source", "sink") for common_mode in ("low", "mid", "top")]


def short_files(folder, currents, stop=30e-6, skip=(), ripple=0.0):
    """Made-up short runs: iout steps to its value at 1 us, signed as the deck writes it."""
    time = np.arange(0, stop + 1e-9, 0.1e-6)
    for case, current in zip(SHORT_CASES, currents):
        if case in skip:
            continue
        value = np.where(time < 1e-6, 0.0, current) + ripple * np.sin(2 * np.pi * time / 1e-6)
        rows = "\n".join(f"{t:.9e} {i:.9e}" for t, i in zip(time, value))
        (folder / f"short_{case}.dat").write_text(" time iout\n" + rows + "\n")


@pytest.mark.parametrize("source, sink", [
    ((2.0e-3, 1.5e-3, 1.8e-3), (-1.2e-3, -1.6e-3, -1.4e-3)),
    ((1.8e-3, 1.5e-3, 2.0e-3), (-1.4e-3, -1.2e-3, -1.6e-3)),
])
def test_short_prints_the_worst_magnitudes(monkeypatch, tmp_path, capsys, source, sink):
    short_files(tmp_path, source + sink)
    assert run(monkeypatch, tmp_path, "short") == 0
    result = figures(capsys)
    assert result["short_source_ma"] == pytest.approx(2.0, abs=1e-3)
    assert result["short_sink_ma"] == pytest.approx(1.6, abs=1e-3)
    assert result["short_source_mid_ma"] == pytest.approx(1.5, abs=1e-3)
    assert result["short_sink_low_ma"] == pytest.approx(-sink[0] * 1e3, abs=1e-3)


@pytest.mark.parametrize("skip", [("source_mid",), ("sink_top",)])
def test_short_with_a_case_missing_fails(monkeypatch, tmp_path, skip):
    short_files(tmp_path, (2e-3, 2e-3, 2e-3, -1e-3, -1e-3, -1e-3), skip=skip)
    assert run(monkeypatch, tmp_path, "short") == 1


def test_short_with_a_swapped_sign_fails(monkeypatch, tmp_path, capsys):
    short_files(tmp_path, (2e-3, 2e-3, 2e-3, 1e-3, 1e-3, 1e-3))
    assert run(monkeypatch, tmp_path, "short") == 1
    assert "wrong way" in capsys.readouterr().err


def test_short_with_a_short_record_fails(monkeypatch, tmp_path):
    short_files(tmp_path, (2e-3, 2e-3, 2e-3, -1e-3, -1e-3, -1e-3), stop=25e-6)
    assert run(monkeypatch, tmp_path, "short") == 1


def test_short_ringing_limit_fails(monkeypatch, tmp_path, capsys):
    short_files(tmp_path, (2e-3, 2e-3, 2e-3, -1e-3, -1e-3, -1e-3), ripple=0.2e-3)
    assert run(monkeypatch, tmp_path, "short") == 1
    assert "moves by" in capsys.readouterr().err


def test_short_garbled_file_fails(monkeypatch, tmp_path):
    short_files(tmp_path, (2e-3, 2e-3, 2e-3, -1e-3, -1e-3, -1e-3))
    path = tmp_path / "short_sink_mid.dat"
    path.write_text(path.read_text().replace("e-03", "e-0x", 1))
    assert run(monkeypatch, tmp_path, "short") == 1


def test_constants_are_defined_once():
    # Benches share this module, so a name set twice changes another bench's timing
    import ast
    tree = ast.parse((ROOT / "bench" / "post.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.Assign):
            for target in node.targets:
                elements = target.elts if isinstance(target, ast.Tuple) else [target]
                names += [element.id for element in elements if isinstance(element, ast.Name)]
    assert sorted(name for name in set(names) if names.count(name) > 1) == []
