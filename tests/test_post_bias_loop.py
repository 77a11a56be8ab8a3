# Phase margin post-processing

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import bias_loop  # noqa: E402

FREQUENCY = np.logspace(1, 9, 801)


def two_pole(gain, pole1, pole2, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))


def exact_two_pole(gain, pole1, pole2):
    # Solve |T| = 1 as a quadratic in f squared
    roots = np.roots([1 / (pole1 * pole2) ** 2, 1 / pole1 ** 2 + 1 / pole2 ** 2, 1 - gain ** 2])
    crossing = np.sqrt(roots[roots > 0][0])
    margin = 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))
    return crossing, margin


def write_loop(path, frequency, loop):
    columns = np.column_stack([frequency, loop.real, frequency, loop.imag])
    np.savetxt(path, columns)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "bias_loop.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_one_pole_margin():
    print("one-pole loop, 60 dB at 1 kHz")
    crossing, margin = bias_loop.phase_margin(FREQUENCY, 1000 / (1 + 1j * FREQUENCY / 1e3))
    assert crossing == pytest.approx(1e3 * np.sqrt(1000 ** 2 - 1), rel=0.01)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(1000 ** 2 - 1))), abs=0.3)


def test_two_pole_margin():
    for pole2 in (1e6, 4e6):
        print(f"two-pole loop, second pole {pole2:g} Hz")
        expected_crossing, expected_margin = exact_two_pole(1000, 1e3, pole2)
        crossing, margin = bias_loop.phase_margin(FREQUENCY, two_pole(1000, 1e3, pole2))
        assert crossing == pytest.approx(expected_crossing, rel=0.01)
        assert margin == pytest.approx(expected_margin, abs=0.5)


def test_first_crossing_is_used():
    # Lift the gain above 50 MHz so that it rises through unity a second time
    print("loop with a second rise through unity")
    loop = two_pole(1000, 1e3, 1e6) * np.where(FREQUENCY > 5e7, 1e4, 1.0)
    assert np.abs(loop[FREQUENCY > 5e7][0]) > 1
    expected_crossing, expected_margin = exact_two_pole(1000, 1e3, 1e6)
    crossing, margin = bias_loop.phase_margin(FREQUENCY, loop)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_positive_feedback_fails():
    print("loop with the wrong sign")
    with pytest.raises(ValueError, match="negative feedback"):
        bias_loop.phase_margin(FREQUENCY, -two_pole(1000, 1e3, 1e6))


def test_no_crossing_fails():
    print("loop below unity, then loop above unity everywhere")
    with pytest.raises(ValueError):
        bias_loop.phase_margin(FREQUENCY, two_pole(0.5, 1e3, 1e6))
    with pytest.raises(ValueError):
        bias_loop.phase_margin(FREQUENCY, 1e3 + 0 * FREQUENCY)


def test_script_prints_margin(tmp_path):
    print("script on a written two-pole loop")
    write_loop(tmp_path / "loop.dat", FREQUENCY, two_pole(1000, 1e3, 4e6))
    result = run_script(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    _, expected_margin = exact_two_pole(1000, 1e3, 4e6)
    line = next(text for text in result.stdout.splitlines() if text.startswith("phase_margin_deg ="))
    assert float(line.split("=")[1]) == pytest.approx(expected_margin, abs=0.5)
    line = next(text for text in result.stdout.splitlines() if text.startswith("dc_loop_gain_db ="))
    assert float(line.split("=")[1]) == pytest.approx(60.0, abs=0.01)


def test_script_fails_on_bad_input(tmp_path):
    print("script with no file, then a garbled file")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout
    shutil.copy(ROOT / "tests" / "cases" / "garbled.dat", tmp_path / "loop.dat")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_reader_checks_layout(tmp_path):
    print("wrdata reader on good, short, misaligned and falling files")
    import wrdata
    good = tmp_path / "good.dat"
    write_loop(good, FREQUENCY, two_pole(1000, 1e3, 1e6))
    frequency, loop = bias_loop.read_loop(good)
    assert frequency.size == FREQUENCY.size
    assert loop[0] == pytest.approx(two_pole(1000, 1e3, 1e6)[0])
    with pytest.raises(ValueError):
        wrdata.read_vectors(good, 3)

    misaligned = tmp_path / "misaligned.dat"
    np.savetxt(misaligned, np.column_stack([FREQUENCY, FREQUENCY, 2 * FREQUENCY, FREQUENCY]))
    with pytest.raises(ValueError, match="scale"):
        wrdata.read_vectors(misaligned, 2)

    falling = tmp_path / "falling.dat"
    write_loop(falling, FREQUENCY[::-1], two_pole(1000, 1e3, 1e6))
    with pytest.raises(ValueError, match="rising"):
        bias_loop.read_loop(falling)
