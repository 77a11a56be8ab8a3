# Pre-selection post-processing

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))
import preselect  # noqa: E402

CODES = np.arange(-7, 8)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "preselect.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def test_ideal_steps():
    print("ideal 1 mV steps")
    steps = preselect.steps_mv(CODES * 1.0)
    assert steps.size == 14
    assert steps.min() == pytest.approx(1.0) and steps.max() == pytest.approx(1.0)
    assert preselect.reversals(steps) == 0


def test_uneven_steps_both_orders():
    # One wide and one narrow step, placed at either end
    for wide, narrow in ((1, 12), (12, 1)):
        print(f"wide step at {wide}, narrow step at {narrow}")
        offset = CODES * 1.0
        offset[wide + 1:] += 0.3
        offset[narrow + 1:] -= 0.6
        steps = preselect.steps_mv(offset)
        assert steps.max() == pytest.approx(1.3)
        assert steps.min() == pytest.approx(0.4)
        assert preselect.reversals(steps) == 0


def test_swapped_sign_reverses_every_step():
    print("offset of the wrong sign")
    assert preselect.reversals(preselect.steps_mv(-CODES * 1.0)) == 14


def test_single_reversal():
    print("one step going the wrong way")
    offset = CODES * 1.0
    offset[9] -= 1.5
    steps = preselect.steps_mv(offset)
    assert preselect.reversals(steps) == 1
    with pytest.raises(ValueError):
        preselect.steps_mv(offset[:14])


def test_movement():
    print("movement of a node over the codes")
    assert preselect.movement_mv([1.3, 1.302, 1.299]) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        preselect.movement_mv([])


def test_script_on_ideal_sweep(tmp_path):
    print("script on the ideal sweep case")
    shutil.copy(CASES / "preselect_ideal.dat", tmp_path / "preselect.dat")
    result = run_script(tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["step_min_mv"] == pytest.approx(1.0, abs=1e-3)
    assert values["step_max_mv"] == pytest.approx(1.0, abs=1e-3)
    assert values["reversals"] == 0
    assert values["offset_plus7_mv"] == pytest.approx(7.0, abs=1e-3)
    assert values["diode_node_move_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["tail_ua_min"] == pytest.approx(20.0)
    assert values["ref_common_move_mv"] == pytest.approx(3.5, abs=1e-3)
    assert values["tail_vds_min_v"] == pytest.approx(0.3)


def test_script_fails_on_bad_input(tmp_path):
    for case in (None, "preselect_short.dat", "garbled.dat"):
        print(f"script with input {case}")
        if case:
            shutil.copy(CASES / case, tmp_path / "preselect.dat")
        result = run_script(tmp_path)
        assert result.returncode != 0
        assert "step_min_mv" not in result.stdout


@pytest.mark.parametrize("case", ["preselect_uneven.dat", "preselect_uneven_swapped.dat"])
def test_script_on_uneven_sweep(tmp_path, case):
    # Steps of 1.2 and 0.8 mV, and the tail extremes, sit at either end in the two cases
    print(f"script on {case}")
    shutil.copy(CASES / case, tmp_path / "preselect.dat")
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["step_min_mv"] == pytest.approx(0.8, abs=1e-3)
    assert values["step_max_mv"] == pytest.approx(1.2, abs=1e-3)
    assert values["reversals"] == 0
    assert values["offset_plus7_mv"] == pytest.approx(7.2, abs=1e-3)
    assert values["offset_minus7_mv"] == pytest.approx(-6.8, abs=1e-3)
    assert values["diode_node_move_mv"] == pytest.approx(0.6, abs=0.01)
    assert values["tail_ua_min"] == pytest.approx(19.5)
    assert values["tail_ua_max"] == pytest.approx(20.4)
    assert values["tail_vds_min_v"] == pytest.approx(0.28)
