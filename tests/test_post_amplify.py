# Amplify post-processing

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))
import amplify  # noqa: E402

HEADER = "time v(xcore.sens_p) v(xcore.sens_n) v(ref_p) v(ref_n) v(dout)"


def waves(forced_mv, outputs_mv, regenerate=True, before_v=(1.0, 1.0), after_v=(1.0, 1.0)):
    """Two reads with the given forced offsets and outputs at 90 ns, regenerating after.

    The sense common mode of each read is before_v up to 90.5 ns and after_v later.
    """
    time = np.linspace(0, 200e-9, 4001)
    sens_p = np.full_like(time, 1.0)
    sens_n = np.full_like(time, 1.0)
    ref_p = np.full_like(time, 1.3)
    ref_n = np.full_like(time, 1.3)
    for index, (forced, output) in enumerate(zip(forced_mv, outputs_mv)):
        start = index * 100e-9
        read = (time >= start) & (time < start + 100e-9)
        ref_p[read] += 0.5e-3 * forced
        ref_n[read] -= 0.5e-3 * forced

        # Ramp the output over the amplify phase, then rail it after the trigger
        ramp = np.clip((time - start - 10e-9) / 80e-9, 0, 1) * 1e-3 * output
        if regenerate:
            ramp = np.where(time > start + 90.5e-9, np.sign(output) * 1.7, ramp)
        sens_n[read] += 0.5 * ramp[read]
        sens_p[read] -= 0.5 * ramp[read]

        # Move the common mode of this read
        common = np.where(time > start + 90.5e-9, after_v[index], before_v[index]) - 1.0
        sens_n[read] += common[read]
        sens_p[read] += common[read]
    return np.column_stack([time, sens_p, sens_n, ref_p, ref_n, np.zeros_like(time)])


def write(folder, table):
    path = folder / "amplify_wave.txt"
    np.savetxt(path, table, header=HEADER, comments=" ")
    return path


def test_known_gain_worse_read_second(tmp_path):
    print("gains 16 and 12")
    figures = amplify.measure_amplify(write(tmp_path, waves([5, -5], [80, -60])))
    assert figures["vout5_mv"] == pytest.approx(60, rel=1e-3)
    assert figures["gain"] == pytest.approx(12, rel=1e-3)
    assert figures["forced_pos_mv"] == pytest.approx(5, rel=1e-3)
    assert figures["forced_neg_mv"] == pytest.approx(-5, rel=1e-3)


def test_known_gain_worse_read_first(tmp_path):
    print("gains 12 and 16")
    figures = amplify.measure_amplify(write(tmp_path, waves([5, -5], [60, -80])))
    assert figures["vout5_mv"] == pytest.approx(60, rel=1e-3)


def test_referred_to_measured_forced_offset(tmp_path):
    print("forced offsets of 2.5 mV")
    figures = amplify.measure_amplify(write(tmp_path, waves([2.5, -2.5], [40, -40])))
    assert figures["vout5_mv"] == pytest.approx(80, rel=1e-3)


def test_output_taken_before_trigger(tmp_path):
    print("regenerated output after 90 ns is ignored")
    figures = amplify.measure_amplify(write(tmp_path, waves([5, -5], [70, -70])))
    assert figures["vout5_mv"] == pytest.approx(70, rel=1e-3)


def test_wrong_direction_is_negative(tmp_path):
    print("output against the forced sign")
    figures = amplify.measure_amplify(write(tmp_path, waves([5, -5], [80, 60], regenerate=False)))
    assert figures["vout5_mv"] == pytest.approx(-60, rel=1e-3)


def test_code_of_wrong_sign_fails(tmp_path):
    print("forced offsets swapped")
    with pytest.raises(ValueError, match="code"):
        amplify.measure_amplify(write(tmp_path, waves([-5, 5], [-80, 80])))


def test_common_mode(tmp_path):
    print("common mode before and after the trigger")
    figures = amplify.measure_amplify(write(tmp_path, waves([5, -5], [80, -80])))
    assert figures["sens_cm_before_mv"] == pytest.approx(1000, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_common_mode_least_of_two_reads(tmp_path, order):
    print(f"common modes 950 and 1050 mV before, 850 and 920 mV after, order {order}")
    before = (0.95, 1.05)[::order]
    after = (0.85, 0.92)[::order]
    figures = amplify.measure_amplify(write(tmp_path, waves([5, -5], [80, -80], before_v=before, after_v=after)))
    assert figures["sens_cm_before_mv"] == pytest.approx(950, abs=0.5)
    assert figures["sens_cm_after_mv"] == pytest.approx(850, abs=0.5)


def test_garbled_file_fails():
    print("garbled wave from the cases")
    with pytest.raises(ValueError):
        amplify.measure_amplify(CASES / "sense_wave_garbled.txt")


def test_script_missing_wave_exits_non_zero(tmp_path):
    print("script on an empty folder")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "amplify.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "vout5_mv" not in result.stdout
