import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def post(run):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise_post.py")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(run)})


def case(name, run):
    """A hand-written case in a run folder, its noise table under the name the noise bench writes."""
    shutil.copytree(CASES / name, run, dirs_exist_ok=True)
    (run / "noise_sources.txt").rename(run / "noise_sources.raw")
    return run


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_known_split(tmp_path):
    result = post(case("noise_known", tmp_path))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["enc_front_end_e"] == 260.0   # input device 240 e, leakage 100 e
    assert printed["enc_back_end_e"] == 100.0    # shaper resistor 60 e, bias device 80 e
    assert printed["enc_xcsa_gate_in_e"] == 240.0


def test_device_in_neither_group_fails(tmp_path):
    result = post(case("noise_stray", tmp_path))
    assert result.returncode != 0
    assert "in neither the front end nor the back end: xdisc.xm1" in result.stderr


def test_totals_that_do_not_add_up_fail(tmp_path):
    case("noise_known", tmp_path)
    (tmp_path / "run.log").write_text("gain_v_per_electron = 1.00000E-06\nenc_e = 290.000\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "do not add in quadrature" in result.stderr


def test_missing_enc_fails(tmp_path):
    case("noise_known", tmp_path)
    (tmp_path / "run.log").write_text("gain_v_per_electron = 1.00000E-06\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "no gain or ENC" in result.stderr
