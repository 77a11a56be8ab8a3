# Resolve post-processing

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))
import resolve  # noqa: E402

VDD = 1.8
HEADER = "time v(xcore.sens_p) v(xcore.sens_n) v(dout)"
EXPECTED = [want for _, _, want in resolve.READS]


def waves(bits, output=0.03, settle=92e-9):
    """Sixteen reads whose output latch takes each bit at `settle` and holds it."""
    time = np.linspace(0, 1600e-9, 32001)
    sens_p = np.full_like(time, 1.0)
    sens_n = np.full_like(time, 1.0)
    dout = np.zeros_like(time)
    previous = 1 - bits[0]
    for index, bit in enumerate(bits):
        start = index * 100e-9
        read = (time >= start) & (time < start + 100e-9)
        sign = 1.0 if bit else -1.0
        sens_n[read] += 0.5 * sign * output
        sens_p[read] -= 0.5 * sign * output
        dout[read] = np.where(time[read] < start + settle, previous, bit) * VDD
        previous = bit
    return np.column_stack([time, sens_p, sens_n, dout])


def write(folder, table):
    path = folder / "resolve_wave.txt"
    np.savetxt(path, table, header=HEADER, comments=" ")
    return path


def test_all_correct(tmp_path):
    print("every read right")
    figures = resolve.measure_resolve(write(tmp_path, waves(EXPECTED)), VDD)
    assert figures["wrong_bits"] == 0
    assert figures["reads"] == 16
    assert figures["min_output_mv"] == pytest.approx(30, rel=1e-3)


@pytest.mark.parametrize("index", [0, 5, 15])
def test_one_wrong_bit(tmp_path, index):
    print(f"read {index} wrong")
    bits = list(EXPECTED)
    bits[index] = 1 - bits[index]
    figures = resolve.measure_resolve(write(tmp_path, waves(bits)), VDD)
    assert figures["wrong_bits"] == 1
    assert figures["min_output_mv"] == pytest.approx(-30, rel=1e-3)


def test_bit_taken_after_late_latch(tmp_path):
    print("output latch settles at 94.5 ns, just before capture closes")
    figures = resolve.measure_resolve(write(tmp_path, waves(EXPECTED, settle=94.5e-9)), VDD)
    assert figures["wrong_bits"] == 0


def test_all_inverted(tmp_path):
    print("polarity swapped")
    bits = [1 - bit for bit in EXPECTED]
    assert resolve.measure_resolve(write(tmp_path, waves(bits)), VDD)["wrong_bits"] == 16


def test_bit_between_levels_fails(tmp_path):
    print("dout at half supply")
    table = waves(EXPECTED)
    table[:, 3] = 0.5 * VDD
    with pytest.raises(ValueError, match="between logic levels"):
        resolve.measure_resolve(write(tmp_path, table), VDD)


def test_short_wave_fails(tmp_path):
    print("wave that ends early")
    table = waves(EXPECTED)
    with pytest.raises(ValueError, match="outside"):
        resolve.measure_resolve(write(tmp_path, table[: len(table) // 2]), VDD)


def test_script_missing_wave_exits_non_zero(tmp_path):
    print("script on an empty folder")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "resolve.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "wrong_bits" not in result.stdout
