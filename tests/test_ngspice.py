import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from volbias.ngspice import NgspiceError, Session

DIVIDER = """* divider
.param lower=3k
v1 a 0 1.2
r1 a b 1k
r2 b 0 {lower}
.end
"""


def test_divider(tmp_path):
    with Session(tmp_path) as session:
        session.load(DIVIDER)
        session.op()
        assert session.vector("b")[0] == pytest.approx(0.9, rel=1e-9)
        assert session.vector("v(b)")[0] == pytest.approx(0.9, rel=1e-9)
        assert session.vector("i(v1)")[0] == pytest.approx(-0.3e-3, rel=1e-9)
        assert not session.used_transient_op
        assert session.command("echo $num_threads") == ["stdout 1"]
    assert (tmp_path / "deck.sp").read_text() == DIVIDER


def test_names_of_the_operating_point(tmp_path):
    with Session(tmp_path) as session:
        session.load(DIVIDER)
        session.op()
        names = session.names()
        assert {"a", "b", "v1#branch"} <= set(names)
        assert "c" not in names


def test_many_readings_in_one_session(tmp_path):
    with Session(tmp_path) as session:
        session.load(DIVIDER)
        for supply in [0.6, 1.2, 2.4]:
            session.alter("v1", supply, "dc")
            session.op()
            assert session.vector("b")[0] == pytest.approx(0.75 * supply, rel=1e-9)

        session.alter("r2", "1k")
        session.op()
        assert session.vector("b")[0] == pytest.approx(1.2, rel=1e-9)

        session.alterparam("lower", "1k")
        session.op()
        assert session.vector("b")[0] == pytest.approx(0.6, rel=1e-9)


TWO_SUPPLIES = """* two supplies
v1 a 0 1
v2 c 0 0
r1 a b 1k
r2 b c 1k
.end
"""


def test_steps_of_a_paused_sweep(tmp_path):
    with Session(tmp_path) as session:
        session.load(TWO_SUPPLIES)
        session.begin_steps("v1", 1.2)
        assert session.vector("b")[-1] == pytest.approx(0.6, rel=1e-9)

        # each step takes the swept value and any source altered since the last one
        session.step(2.4)
        assert session.vector("b")[-1] == pytest.approx(1.2, rel=1e-9)
        session.alter("v2", 1)
        session.step(-0.4)
        assert session.vector("b")[-1] == pytest.approx(0.3, rel=1e-9)
        assert list(session.vector("v-sweep").real) == pytest.approx([1.2, 2.4, -0.4])

        # no breakpoint is left to stop a later analysis
        session.command("dc v1 0 1 0.25")
        assert session.vector("v-sweep").size == 5


def test_step_without_a_paused_sweep_raises(tmp_path):
    with Session(tmp_path) as session:
        session.load(TWO_SUPPLIES)
        with pytest.raises(NgspiceError, match="no paused sweep"):
            session.step(1)
        session.begin_steps("v1", 1)
        session.load(TWO_SUPPLIES)
        with pytest.raises(NgspiceError, match="no paused sweep"):
            session.step(1)
        with pytest.raises(NgspiceError):
            session.begin_steps("vnone", 1)


def test_complex_vector(tmp_path):
    with Session(tmp_path) as session:
        session.load("* rc\nv1 in 0 dc 0 ac 1\nr1 in out 1k\nc1 out 0 1n\n.end\n")
        session.command("ac dec 1 1k 1meg")
        frequency = session.vector("frequency").real
        assert frequency == pytest.approx([1e3, 1e4, 1e5, 1e6])
        assert session.vector("out") == pytest.approx(1 / (1 + 2j * np.pi * frequency * 1e-6), rel=1e-9)


def test_unknown_subcircuit_raises(tmp_path):
    with Session(tmp_path) as session:
        session.load(DIVIDER)
        session.op()
        with pytest.raises(NgspiceError, match="unknown subckt"):
            session.load("* broken\nv1 a 0 1.2\nx1 a b nosuch\nr2 b 0 3k\n.end\n")

        # the divider must not answer for the broken deck
        with pytest.raises(NgspiceError):
            session.op()


def test_failed_operating_point_raises(tmp_path):
    with Session(tmp_path) as session:
        session.load("* fighting sources\nv1 a 0 1\nv2 a 0 2\n.end\n")
        with pytest.raises(NgspiceError):
            session.op()


def test_transient_fallback_flagged(tmp_path):
    with Session(tmp_path) as session:
        session.load("* no dc path\ni1 0 a 1u\nc1 a 0 1p\n.end\n")
        session.op()
        assert session.used_transient_op
        session.load(DIVIDER)
        session.op()
        assert not session.used_transient_op


def test_missing_vector_and_bad_command_raise(tmp_path):
    with Session(tmp_path) as session:
        session.load(DIVIDER)
        session.op()
        with pytest.raises(NgspiceError):
            session.vector("nowhere")
        with pytest.raises(NgspiceError):
            session.command("nosuchcommand")
        with pytest.raises(NgspiceError):
            session.alterparam("absent", 1)


def test_kit_models_loaded(tmp_path):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    deck = f"""* one nmos
.lib {models} mos_tt
vd d 0 1.2
vg g 0 1.2
xm1 d g 0 0 sg13_lv_nmos w=1u l=1u
.end
"""
    with Session(tmp_path) as session:
        session.load(deck)
        session.op()
        drain = -session.vector("i(vd)")[0]
    assert 20e-6 < drain < 500e-6


def test_one_session_at_a_time(tmp_path):
    first = Session(tmp_path / "first")
    try:
        with pytest.raises(NgspiceError):
            Session(tmp_path / "second")
    finally:
        first.close()
    with pytest.raises(NgspiceError):
        first.op()
    Session(tmp_path / "second").close()


def test_missing_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NgspiceError, match="OSDI"):
        Session(tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(NgspiceError, match="PDK_ROOT"):
        Session(tmp_path)


EXIT_SCRIPT = """
import sys
from volbias.ngspice import NgspiceError, Session

session = Session(sys.argv[1])
try:
    session.command("source nowhere.sp")
except NgspiceError as error:
    print("raised", "exited" in str(error))
session.close()
try:
    Session(sys.argv[1])
except NgspiceError:
    print("refused")
"""


def test_controlled_exit_raises(tmp_path):
    # ngspice cannot recover in the process that saw the exit, so the test runs in its own
    root = Path(__file__).resolve().parents[1]
    result = subprocess.run(
        [sys.executable, "-c", EXIT_SCRIPT, str(tmp_path)],
        cwd=root,
        env={**os.environ, "PYTHONPATH": str(root)},
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["raised True", "refused"]
