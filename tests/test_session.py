# ----------------------------------------------------------------------------
# test_session.py   ngspice session tests
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from recalsense.session import Session, SessionError, find_library   # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

MODEL_FILES = (
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "continuous/models_diodes.spice",
    "corners/tt.spice",
    "rescap/res_typical__cap_typical.spice",
)

DIVIDER = """* divider
vin   a  0  dc 1
r1    a  b  1k
r2    b  0  3k
.end
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def kit_deck(folder, name, temp, seed=None):
    """An nvt follower into a res_high_po load, with mismatch when seeded."""
    switch = 0 if seed is None else 1
    lines = [f"* {name}",
             f".param MC_MM_SWITCH={switch} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for model in MODEL_FILES:
        path = PDK / model
        assert path.is_file(), f"kit model file missing: {path}"
        lines.append(f".include {path}")
    lines += [
        f".option seed={seed or 1}",
        f".temp {temp}",
        "vd d 0 3.3",
        "vg g 0 1.2",
        "xm d g s 0 sky130_fd_pr__nfet_05v0_nvt w=20 l=1 nf=1 ad=5 as=5 pd=21 ps=21",
        "xr s 0 0 sky130_fd_pr__res_high_po w=1 l=50",
        ".end",
    ]
    return write(folder, f"{name}.sp", "\n".join(lines) + "\n")


# ---------------------------------------------------------------- basics

def test_library_found():
    assert Path(find_library()).name.startswith("libngspice")


def test_alter_and_read(tmp_path):
    with Session(write(tmp_path, "divider.sp", DIVIDER)) as session:
        session.op()
        assert session.value("v(b)") == pytest.approx(0.75, rel=1e-9)
        session.alter("vin", -2.0)
        session.op()
        assert session.value("v(b)") == pytest.approx(-1.5, rel=1e-9)
        assert session.value("v(a)") == pytest.approx(-2.0, rel=1e-9)


def test_dc_sweep(tmp_path):
    with Session(write(tmp_path, "divider.sp", DIVIDER)) as session:
        session.dc("vin", 0.35, 3.3, 0.05)
        swept = session.vector("v(a)")
        divided = session.vector("v(b)")
        assert len(swept) == 60
        assert swept[0] == pytest.approx(0.35, abs=1e-12)
        assert swept[-1] == pytest.approx(3.3, abs=1e-9)
        assert divided == pytest.approx([0.75 * volts for volts in swept], rel=1e-9)

        # the swept source keeps its own value afterwards
        session.op()
        assert session.value("v(b)") == pytest.approx(0.75, rel=1e-9)

        session.alter("vin", 2.0)
        session.dc("vin", 3.0, 0.35, -0.05)
        falling = session.vector("v(a)")
        assert len(falling) == 54
        assert falling[0] == pytest.approx(3.0, abs=1e-12)
        assert falling[-1] == pytest.approx(0.35, abs=1e-9)


# ---------------------------------------------------------------- failures

def test_missing_deck(tmp_path):
    with pytest.raises(SessionError, match="not found"):
        Session(tmp_path / "absent.sp")


def test_unknown_subcircuit(tmp_path):
    deck = write(tmp_path, "bad.sp", "* bad\nv1 a 0 1\nx1 a 0 nosuchcell\n.end\n")
    with pytest.raises(SessionError, match="nosuchcell"):
        Session(deck)


def test_missing_vector(tmp_path):
    with Session(write(tmp_path, "divider.sp", DIVIDER)) as session:
        session.op()
        with pytest.raises(SessionError, match="v\\(nowhere\\)"):
            session.value("v(nowhere)")


def test_value_before_op(tmp_path):
    with Session(write(tmp_path, "divider.sp", DIVIDER)) as session:
        with pytest.raises(SessionError):
            session.value("v(b)")


def test_reading_the_wrong_analysis(tmp_path):
    with Session(write(tmp_path, "divider.sp", DIVIDER)) as session:
        with pytest.raises(SessionError):
            session.vector("v(b)")
        session.op()
        with pytest.raises(SessionError, match="dc sweep"):
            session.vector("v(b)")
        session.dc("vin", 0, 1, 0.5)
        with pytest.raises(SessionError, match="needs an op"):
            session.value("v(b)")
        with pytest.raises(SessionError, match="v\\(nowhere\\)"):
            session.vector("v(nowhere)")


def test_dc_of_an_unknown_source(tmp_path):
    with Session(write(tmp_path, "divider.sp", DIVIDER)) as session:
        with pytest.raises(SessionError):
            session.dc("vnone", 0, 1, 0.5)
        with pytest.raises(SessionError):
            session.vector("v(b)")


def test_failed_op(tmp_path):
    deck = write(tmp_path, "loop.sp", "* source loop\nv1 a 0 1\nv2 a 0 2\nr1 a 0 1k\n.end\n")
    with Session(deck) as session:
        with pytest.raises(SessionError, match="op"):
            session.op()


def test_unknown_device(tmp_path):
    with Session(write(tmp_path, "divider.sp", DIVIDER)) as session:
        with pytest.raises(SessionError, match="vnone"):
            session.alter("vnone", 1.0)


def test_one_session_at_a_time(tmp_path):
    deck = write(tmp_path, "divider.sp", DIVIDER)
    with Session(deck):
        with pytest.raises(SessionError, match="still open"):
            Session(deck)
    with Session(deck) as session:
        session.op()


def test_exit_raises(tmp_path):
    # ngspice cannot be restarted in the same process after it exits, so this runs apart.
    deck = write(tmp_path, "divider.sp", DIVIDER)
    script = ("import sys; sys.path.insert(0, sys.argv[1])\n"
              "from recalsense.session import Session, SessionError\n"
              "session = Session(sys.argv[2])\n"
              "try:\n    session.command('quit')\nexcept SessionError:\n    pass\n"
              "try:\n    session.op()\nexcept SessionError as exc:\n    print('raised', exc)\n")
    run = subprocess.run([sys.executable, "-c", script, str(ROOT), str(deck)],
                         capture_output=True, text=True, timeout=60)
    assert "raised ngspice has exited" in run.stdout


# ---------------------------------------------------------------- temperature and mismatch

def test_temperature_change_matches_fresh_deck(tmp_path):
    with Session(kit_deck(tmp_path, "cold", -40)) as session:
        session.op()
        fresh = session.value("v(s)")

    with Session(kit_deck(tmp_path, "room", 27)) as session:
        session.op()
        room = session.value("v(s)")
        session.set_temperature(-40)
        session.op()
        cold = session.value("v(s)")

    assert abs(room - fresh) > 10e-3
    assert cold == pytest.approx(fresh, abs=1e-6)


def test_mismatch_kept_across_session(tmp_path):
    values = {}
    for seed in (3, 4):
        with Session(kit_deck(tmp_path, f"seed{seed}", 27, seed)) as session:
            session.op()
            first = session.value("v(s)")
            session.set_temperature(85)
            session.alter("vd", 3.0)
            session.op()
            session.set_temperature(27)
            session.alter("vd", 3.3)
            session.op()
            assert session.value("v(s)") == pytest.approx(first, abs=1e-9)
            values[seed] = first
    assert abs(values[3] - values[4]) > 1e-5
