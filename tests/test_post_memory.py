# Memory post-processing

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))
import memory  # noqa: E402

VDD = 1.8
HEADER = "time v(xcore.sens_p) v(xcore.sens_n) v(ref_p) v(ref_n) v(dout)"


def waves(forced_mv, outputs_mv, bits, settle=92e-9):
    """Four reads with known forced offsets, outputs at 90 ns and bits taken at `settle`."""
    time = np.linspace(0, 400e-9, 8001)
    sens_p = np.full_like(time, 1.0)
    sens_n = np.full_like(time, 1.0)
    ref_p = np.full_like(time, 1.3)
    ref_n = np.full_like(time, 1.3)
    dout = np.zeros_like(time)
    previous = 0
    for index, (forced, output, bit) in enumerate(zip(forced_mv, outputs_mv, bits)):
        start = index * 100e-9
        read = (time >= start) & (time < start + 100e-9)
        ref_p[read] += 0.5e-3 * forced
        ref_n[read] -= 0.5e-3 * forced

        # Ramp the output over the amplify phase, then rail it the bit's way
        ramp = np.clip((time - start - 10e-9) / 80e-9, 0, 1) * 1e-3 * output
        ramp = np.where(time > start + 90.5e-9, (1.7 if bit else -1.7), ramp)
        sens_n[read] += 0.5 * ramp[read]
        sens_p[read] -= 0.5 * ramp[read]
        dout[read] = np.where(time[read] < start + settle, previous, bit) * VDD
        previous = bit
    return np.column_stack([time, sens_p, sens_n, ref_p, ref_n, dout])


def write(folder, table):
    path = folder / "memory_wave.txt"
    np.savetxt(path, table, header=HEADER, comments=" ")
    return path


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "memory.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


@pytest.mark.parametrize("forced, outputs", [([4, 0, -6, 0], [64, 3, -72, -1]),
                                             ([6, 0, -4, 0], [72, 3, -64, -1])])
def test_known_memory(tmp_path, forced, outputs):
    # Gains 16 and 12 in either order, referred to the measured forced offsets
    print(f"forced {forced} mV, outputs {outputs} mV")
    figures = memory.measure_memory(write(tmp_path, waves(forced, outputs, [1, 1, 0, 0])), VDD)
    assert figures["gain"] == pytest.approx(14.0, rel=1e-3)
    assert figures["out_after_one_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["out_after_zero_mv"] == pytest.approx(-1.0, abs=1e-3)
    assert figures["memory_signed_uv"] == pytest.approx(1e3 * 4.0 / 2 / 14, rel=1e-3)
    assert figures["memory_uv"] == pytest.approx(1e3 * 4.0 / 2 / 14, rel=1e-3)
    assert [figures[name] for _, _, name in memory.READS] == [1, 1, 0, 0]


def test_opposing_memory_is_negative(tmp_path):
    print("code-0 outputs against the previous bit")
    figures = memory.measure_memory(write(tmp_path, waves([5, 0, -5, 0], [80, -2, -80, 5], [1, 0, 0, 1])), VDD)
    assert figures["memory_signed_uv"] == pytest.approx(-1e3 * 7.0 / 2 / 16, rel=1e-3)
    assert figures["memory_uv"] == pytest.approx(1e3 * 7.0 / 2 / 16, rel=1e-3)
    assert [figures[name] for _, _, name in memory.READS] == [1, 0, 0, 1]


def test_bits_taken_after_late_latch(tmp_path):
    print("output latch settles at 94.5 ns")
    figures = memory.measure_memory(write(tmp_path, waves([5, 0, -5, 0], [80, 1, -80, -1], [1, 0, 0, 1],
                                                         settle=94.5e-9)), VDD)
    assert [figures[name] for _, _, name in memory.READS] == [1, 0, 0, 1]


@pytest.mark.parametrize("bits", [[0, 1, 0, 0], [1, 1, 1, 0]])
def test_wrong_forced_bit_fails(tmp_path, bits):
    print(f"bits {bits}")
    with pytest.raises(ValueError, match="read"):
        memory.measure_memory(write(tmp_path, waves([5, 0, -5, 0], [80, 1, -80, -1], bits)), VDD)


@pytest.mark.parametrize("forced", [[-5, 0, -5, 0], [5, 0, 5, 0]])
def test_forced_offset_of_wrong_sign_fails(tmp_path, forced):
    print(f"forced {forced} mV")
    with pytest.raises(ValueError, match="forced"):
        memory.measure_memory(write(tmp_path, waves(forced, [80, 1, -80, -1], [1, 1, 0, 0])), VDD)


def test_short_wave_fails(tmp_path):
    print("wave that ends in the third read")
    table = waves([5, 0, -5, 0], [80, 1, -80, -1], [1, 1, 0, 0])
    with pytest.raises(ValueError, match="outside"):
        memory.measure_memory(write(tmp_path, table[table[:, 0] < 250e-9]), VDD)


def test_garbled_file_fails():
    print("garbled wave from the cases")
    with pytest.raises(ValueError):
        memory.measure_memory(CASES / "sense_wave_garbled.txt", VDD)


def test_script_prints_figures(tmp_path):
    print("script on a good wave")
    write(tmp_path, waves([5, 0, -5, 0], [80, 3, -80, -1], [1, 1, 0, 0]))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "memory_uv = 125" in result.stdout
    assert "bit_minus5 = 0" in result.stdout


def test_script_missing_wave_exits_non_zero(tmp_path):
    print("script on an empty folder")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "memory_uv" not in result.stdout
