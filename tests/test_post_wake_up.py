# Wake-up post-processing

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import wake_up  # noqa: E402

TIME = np.linspace(0, 20e-6, 10001)


def first_order(constant, final=0.4):
    """Reference node off until pd falls at 1 us, then rising with one time constant."""
    return np.where(TIME < 1e-6, 0.0, final * (1 - np.exp(-(TIME - 1e-6) / constant)))


# pd high until 1 us, and two reads whose trig is high from 4.09 to 4.10 us and 4.19 to 4.20 us
PD = np.where(TIME < 1e-6, 1.8, 0.0)
TRIG = np.where(((TIME > 4.09e-6) & (TIME < 4.10e-6)) | ((TIME > 4.19e-6) & (TIME < 4.20e-6)), 1.8, 0.0)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "wake_up.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


# A 1% band is reached after ln(100) time constants, before and after the reads end at 3.2 us
@pytest.mark.parametrize("constant, total", [(0.3e-6, 3.2e-6), (1.0e-6, 4.605e-6)])
def test_wake_up_known_answers(constant, total):
    print(f"first-order wake-up, tau {constant * 1e6:g} us")
    settled, whole = wake_up.wake_up(TIME, first_order(constant), PD, TRIG)
    assert settled == pytest.approx(constant * np.log(100), rel=0.01)
    assert whole == pytest.approx(total, rel=0.01)


def test_reference_settled_before_pd_fails():
    print("reference already at its value when pd falls")
    with pytest.raises(ValueError, match="before pd fell"):
        wake_up.wake_up(TIME, np.full(TIME.shape, 0.4), PD, TRIG)


def test_script_prints_figures(tmp_path):
    np.savetxt(tmp_path / "wake_up.dat", np.column_stack([TIME, first_order(0.3e-6), TIME, PD, TIME, TRIG]))
    result = run_script(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(values["wake_settle_us"]) == pytest.approx(1.3816, rel=0.01)
    assert float(values["wake_up_us"]) == pytest.approx(3.2, rel=0.001)


def test_pd_that_never_falls_fails():
    print("pd held high through the run")
    with pytest.raises(ValueError, match="pd falls 0 times"):
        wake_up.wake_up(TIME, first_order(0.3e-6), np.full(TIME.shape, 1.8), TRIG)


def test_no_read_after_pd_fails():
    print("reads only before pd falls")
    early = np.where((TIME > 0.5e-6) & (TIME < 0.51e-6), 1.8, 0.0)
    with pytest.raises(ValueError, match="no read ends"):
        wake_up.wake_up(TIME, first_order(0.3e-6), PD, early)


@pytest.mark.parametrize("content", [None, "garbled\n", "0 0.1\n"])
def test_missing_or_garbled_wave_fails(tmp_path, content):
    if content is not None:
        (tmp_path / "wake_up.dat").write_text(content)
    result = run_script(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert " = " not in result.stdout
