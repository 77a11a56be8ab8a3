# Bias step measurement tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import bias_step  # noqa: E402

SAMPLES = bias_step.SAMPLES
LOW = 1.62
HIGH = 1.98
RISE = (1538e-9, 1618e-9)
FALL = (3138e-9, 3218e-9)
SCHEDULE = [1, -1, 7]
HEADER = ("time v(vdd) v(psel_sign) v(psel_mag0) v(psel_mag1) v(psel_mag2) "
          "v(xblock.ref_p) v(xblock.ref_n)")


def supply_wave(time):
    """The bench's supply, a rise before sample 15 and a fall before sample 31."""
    return np.interp(time, [0, RISE[0], RISE[1], FALL[0], FALL[1], 1],
                     [LOW, LOW, HIGH, HIGH, LOW, LOW])


def synthetic_run(folder, errors=None, high_gain=1.01, flat=False, end=3730e-9, late_only=False,
                  unclear=None):
    """Write a run folder whose figures are known.

    Slot k runs from 30 ns + k x 100 ns for 100 ns at code SCHEDULE[k % 3], and
    forces that code in mV, times high_gain where the supply is high at its
    sample, times 1 + errors[k]. With late_only, the error covers only the last
    20 ns of the slot. An unclear slot has psel_sign at half the supply.
    """
    errors = errors or {}
    time = np.arange(0, end, 0.5e-9)
    supply = np.full_like(time, LOW) if flat else supply_wave(time)
    sign = np.zeros_like(time)
    magnitude = np.zeros((3, len(time)))
    forced = np.zeros_like(time)
    for slot in range(SAMPLES + 1):
        code = SCHEDULE[slot % 3]
        begin = 30e-9 + slot * 100e-9
        window = (time >= begin) & (time < begin + 100e-9)
        sign[window] = 1.0 if code > 0 else 0.0
        if unclear == slot:
            sign[window] = 0.5
        for bit in range(3):
            magnitude[bit, window] = (abs(code) >> bit) & 1
        gain = high_gain if supply_wave(begin + 90e-9) > (LOW + HIGH) / 2 else 1.0
        forced[window] = code * 1e-3 * gain
        error_window = window & (time >= begin + 80e-9) if late_only else window
        forced[error_window] *= 1 + errors.get(slot, 0.0)
    columns = [time, supply, sign * supply] + [row * supply for row in magnitude]
    columns += [1.2 + forced / 2, 1.2 - forced / 2]
    np.savetxt(folder / "bias_step_wave.txt", np.column_stack(columns), header=HEADER, comments="")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "bias_step.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(folder):
    result = run_script(folder)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_clean_run(tmp_path):
    print("steady forced offsets through both steps")
    synthetic_run(tmp_path)
    values = figures(tmp_path)
    assert values["offset_error_pct"] == pytest.approx(0, abs=1e-3)
    assert values["settled_spread_pct"] == pytest.approx(0, abs=1e-3)


def test_known_error(tmp_path):
    print("sample 15 forces 30% too much, sample 32 40% too little")
    synthetic_run(tmp_path, errors={15: 0.30, 32: -0.40})
    values = figures(tmp_path)
    assert values["offset_error_pct"] == pytest.approx(40.0, abs=0.01)
    assert values["worst_sample"] == 32


def test_reversed_offset(tmp_path):
    print("sample 16 forces its code with the wrong sign")
    synthetic_run(tmp_path, errors={16: -2.0})
    assert figures(tmp_path)["offset_error_pct"] == pytest.approx(200.0, abs=0.01)


def test_sampled_late_in_the_slot(tmp_path):
    print("sample 31 is 50% off in the last 20 ns of its slot only")
    synthetic_run(tmp_path, errors={31: 0.5}, late_only=True)
    values = figures(tmp_path)
    assert values["offset_error_pct"] == pytest.approx(50.0, abs=0.01)
    assert values["worst_sample"] == 31


def test_each_end_has_its_own_settled_value(tmp_path):
    print("offsets 10% larger at the high supply, none disturbed")
    synthetic_run(tmp_path, high_gain=1.10)
    assert figures(tmp_path)["offset_error_pct"] == pytest.approx(0, abs=1e-3)


def test_codes_decoded_from_pins(tmp_path):
    print("codes +1, -1, +7 in turn at the samples")
    synthetic_run(tmp_path)
    wave = bias_step.read_named(tmp_path / "bias_step_wave.txt", ["time"] + bias_step.WAVE)
    times = bias_step.sample_times(wave["time"])
    supply_at = np.interp(times, wave["time"], wave[bias_step.SUPPLY])
    codes = bias_step.decoded_codes(wave["time"], wave, supply_at, times)
    assert codes == [SCHEDULE[sample % 3] for sample in range(SAMPLES)]


def test_unsettled_run_fails(tmp_path):
    print("sample 27, settled at the high supply, 5% off the other samples of its code")
    synthetic_run(tmp_path, errors={27: 0.05})
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "not settled" in result.stderr


def test_unclear_code_fails(tmp_path):
    print("psel_sign at half the supply in slot 7")
    synthetic_run(tmp_path, unclear=7)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "offset_error_pct" not in result.stdout


def test_short_run_fails(tmp_path):
    print("the run ends before the last sample")
    synthetic_run(tmp_path, end=3700e-9)
    assert run_script(tmp_path).returncode != 0


def test_flat_supply_fails(tmp_path):
    print("no supply step")
    synthetic_run(tmp_path, flat=True)
    assert run_script(tmp_path).returncode != 0


def test_missing_wave_fails(tmp_path):
    print("no wave file")
    assert run_script(tmp_path).returncode != 0


def test_garbled_wave_fails(tmp_path):
    print("a wave file cut in the middle of a line")
    synthetic_run(tmp_path)
    path = tmp_path / "bias_step_wave.txt"
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 7])
    assert run_script(tmp_path).returncode != 0
