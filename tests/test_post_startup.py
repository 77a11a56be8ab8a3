# Start-up post-processing

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import startup  # noqa: E402

TIME = np.linspace(0, 12e-6, 2401)


def first_order(start, constant, final=0.4):
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / constant)))


def write_startup(path, reference, vref, supply):
    np.savetxt(path, np.column_stack([TIME, reference, TIME, vref, TIME, supply]))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "startup.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_first_order_settling():
    # A 1% band is reached after ln(100) time constants
    for constant in (0.2e-6, 0.4e-6):
        print(f"first-order rise, tau {constant * 1e6:g} us")
        expected = 1e-6 + constant * np.log(100)
        assert startup.settle_time(TIME, first_order(1e-6, constant)) == pytest.approx(expected, rel=0.02)


def test_last_excursion_counts():
    # An early overshoot is followed by a later dip, in both orders
    base = first_order(0.5e-6, 0.1e-6)
    for early, late in ((2e-6, 4e-6), (4e-6, 2e-6)):
        print(f"excursions at {early * 1e6:g} and {late * 1e6:g} us")
        wave = base.copy()
        wave[np.argmin(abs(TIME - early))] *= 1.5
        wave[np.argmin(abs(TIME - late))] *= 0.9
        settled = startup.settle_time(TIME, wave)
        assert max(early, late) < settled < max(early, late) + 2 * (TIME[1] - TIME[0])


def test_unsettled_run_fails():
    print("rise too slow for the run")
    with pytest.raises(ValueError, match="before the end"):
        startup.settle_time(TIME, first_order(1e-6, 3e-6))


def test_zero_current_state_fails():
    print("reference stuck at zero")
    with pytest.raises(ValueError):
        startup.check_running(0.0, 0.4)
    with pytest.raises(ValueError):
        startup.check_running(0.2, 0.4)
    startup.check_running(0.401, 0.4)


def test_running_tolerance_is_five_percent():
    print("reference 7.5% above, 7.5% below and 4.75% off its target")
    with pytest.raises(ValueError):
        startup.check_running(0.43, 0.4)
    with pytest.raises(ValueError):
        startup.check_running(0.37, 0.4)
    startup.check_running(0.419, 0.4)
    startup.check_running(0.381, 0.4)


def test_script_prints_settling(tmp_path):
    print("script on a written first-order rise")
    write_startup(tmp_path / "startup.dat", first_order(1e-6, 0.3e-6), 0.4 + 0 * TIME,
                  np.minimum(TIME / 1e-6, 1) * 1.8)
    result = run_script(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    line = next(text for text in result.stdout.splitlines() if text.startswith("settle_us ="))
    assert float(line.split("=")[1]) == pytest.approx(1 + 0.3 * np.log(100), rel=0.02)


def test_script_fails_on_bad_input(tmp_path):
    print("script with a stuck loop, no file and a garbled file")
    write_startup(tmp_path / "startup.dat", 0 * TIME, 0.4 + 0 * TIME, 1.8 + 0 * TIME)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
    (tmp_path / "startup.dat").unlink()
    assert run_script(tmp_path).returncode != 0
    shutil.copy(ROOT / "tests" / "cases" / "garbled.dat", tmp_path / "startup.dat")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
