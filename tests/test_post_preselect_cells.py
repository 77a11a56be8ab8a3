# Pre-selection cell reads post-processing

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))
import preselect_cells  # noqa: E402

VDD = 1.62
CODES = range(-7, 8)


def walk_lines(name, offset, start, step=0.5e-3, resolution=0.125e-3):
    """Search lines of a search started at a grid point near the balance, as the deck runs it."""
    lines, low, high = [], None, None
    probe = start
    direction = 0
    while low is None or high is None or high - low > 1.5 * resolution:
        bit = probe + offset > 0
        lines.append(f"search {name} {probe:.9g} 0 {VDD if bit else 0.0:g}")
        if bit:
            high = probe
        else:
            low = probe
        if direction == 0:
            direction = -1 if bit else 1
            probe += direction * step
        elif low is None or high is None:
            step *= 2
            probe += direction * step
        else:
            probe = 0.5 * (low + high)
    return lines, 0.5 * (low + high)


def code_lines(name, offset, vin, step_mv=1.0):
    lines = []
    for code in CODES:
        bit = vin + offset + 1e-3 * step_mv * code > 0
        lines.append(f"code {name} {vin:.9g} {code} {VDD if bit else 0.0:g}")
    return lines


def cell_lines(name, offset, residual, step_mv=1.0, flips=(), steps=11):
    """Trace lines that the deck would write for a cell of known offset.

    The bit is 1 when the input plus the cell's offset plus the forced offset is
    positive. Codes in flips read the other bit.
    """
    lines = []
    low, high = -0.128, 0.128
    for _ in range(steps):
        middle = 0.5 * (low + high)
        bit = middle + offset > 0
        lines.append(f"search {name} {middle:.9g} 0 {VDD if bit else 0.0:g}")
        if bit:
            high = middle
        else:
            low = middle
    vin = 0.5 * (low + high) + residual
    for code in CODES:
        bit = vin + offset + 1e-3 * step_mv * code > 0
        if code in flips:
            bit = not bit
        lines.append(f"code {name} {vin:.9g} {code} {VDD if bit else 0.0:g}")
    return lines


def trace(cells):
    return "\n" + "\n".join(line for cell in cells for line in cell) + "\n"


def write(folder, text):
    path = folder / "preselect_cells_trace.txt"
    path.write_text(text)
    return path


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "preselect_cells.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_predicted_code():
    print("first code that outweighs a residual")
    assert preselect_cells.predicted_code(3.4) == -3
    assert preselect_cells.predicted_code(-4.6) == 5
    assert preselect_cells.predicted_code(-4.6, step_mv=2.0) == 3
    assert preselect_cells.predicted_code(0.4) == 0


def test_step_code():
    print("one rising step, a falling step, two steps, none")
    assert preselect_cells.step_code([0] * 4 + [1] * 11) == -3
    assert preselect_cells.step_code([0] * 12 + [1] * 3) == 5
    assert preselect_cells.step_code([1] * 4 + [0] * 11) is None
    assert preselect_cells.step_code([0] * 4 + [1] * 5 + [0] + [1] * 5) is None
    assert preselect_cells.step_code([0] * 15) is None


def test_good_cells(tmp_path):
    print("two cells of opposite offsets read at nominal steps")
    path = write(tmp_path, trace([cell_lines("r0c0", 0.0213, 0.0034), cell_lines("r5c2", -0.0087, -0.0046)]))
    bad, results = preselect_cells.measure(path, VDD)
    assert bad == 0
    assert results["r0c0"]["offset_mv"] == pytest.approx(21.3, abs=0.07)
    assert results["r5c2"]["offset_mv"] == pytest.approx(-8.7, abs=0.07)
    assert results["r0c0"]["residual_mv"] == pytest.approx(3.4, abs=0.07)
    assert results["r0c0"]["measured"] == -3 and results["r0c0"]["predicted"] == -3
    assert results["r5c2"]["measured"] == 5 and results["r5c2"]["predicted"] == 5


def test_step_one_code_off_is_good(tmp_path):
    print("steps of 1.25 mV move the first cell's step one code")
    path = write(tmp_path, trace([cell_lines("r0c0", 0.004, 0.0034, step_mv=1.25),
                                  cell_lines("r5c2", 0.004, -0.0046)]))
    bad, results = preselect_cells.measure(path, VDD)
    assert bad == 0
    assert results["r0c0"]["measured"] == -2


@pytest.mark.parametrize("first, second", [(2.0, 1.0), (1.0, 2.0)])
def test_step_twice_nominal_is_bad(tmp_path, first, second):
    print(f"steps of {first} and {second} mV")
    path = write(tmp_path, trace([cell_lines("r0c0", 0.004, 0.0034, step_mv=first),
                                  cell_lines("r5c2", -0.004, -0.0046, step_mv=second)]))
    bad, results = preselect_cells.measure(path, VDD)
    assert bad == 1
    wrong = "r0c0" if first == 2.0 else "r5c2"
    assert results[wrong]["bad"]


def test_swapped_sign_is_bad(tmp_path):
    print("forced offset of the wrong sign")
    path = write(tmp_path, trace([cell_lines("r0c0", 0.004, 0.0034, step_mv=-1.0),
                                  cell_lines("r5c2", -0.004, -0.0046)]))
    bad, _ = preselect_cells.measure(path, VDD)
    assert bad == 1


def test_second_toggle_is_bad(tmp_path):
    print("a second toggle far from the step")
    path = write(tmp_path, trace([cell_lines("r0c0", 0.004, 0.0034),
                                  cell_lines("r5c2", -0.004, -0.0046, flips=(-6,))]))
    bad, results = preselect_cells.measure(path, VDD)
    assert bad == 1
    assert results["r5c2"]["measured"] is None


def test_offset_beyond_search_fails(tmp_path):
    print("offset beyond 128 mV")
    path = write(tmp_path, trace([cell_lines("r0c0", 0.2, 0.0034), cell_lines("r5c2", -0.004, -0.0046)]))
    with pytest.raises(ValueError, match="no bracket"):
        preselect_cells.measure(path, VDD)


def test_search_cut_short_fails(tmp_path):
    print("search of 9 steps, 0.5 mV wide")
    path = write(tmp_path, trace([cell_lines("r0c0", 0.013, 0.0034, steps=9), cell_lines("r5c2", -0.004, -0.0046)]))
    with pytest.raises(ValueError, match="coarser"):
        preselect_cells.measure(path, VDD)


@pytest.mark.parametrize("miss", [0.0002, -0.0031])
def test_search_started_near_its_answer(tmp_path, miss):
    print(f"searches started {miss * 1e3} mV from balance")
    cells = []
    for name, offset, residual in (("r0c0", 0.0131, 0.0034), ("r5c2", -0.0207, -0.0046)):
        search, balance = walk_lines(name, offset, round((-offset + miss) / 0.125e-3) * 0.125e-3)
        cells.append(search + code_lines(name, offset, balance + residual))
    bad, results = preselect_cells.measure(write(tmp_path, trace(cells)), VDD)
    assert bad == 0
    assert results["r0c0"]["offset_mv"] == pytest.approx(13.1, abs=0.063)
    assert results["r5c2"]["offset_mv"] == pytest.approx(-20.7, abs=0.063)
    assert results["r0c0"]["predicted"] == -3 and results["r5c2"]["predicted"] == 5


def test_missing_cell_fails(tmp_path):
    print("trace of one cell")
    with pytest.raises(ValueError, match="expected 2 cells"):
        preselect_cells.measure(write(tmp_path, trace([cell_lines("r0c0", 0.004, 0.0034)])), VDD)


def test_short_sweep_fails(tmp_path):
    print("code sweep cut after code +6")
    lines = cell_lines("r5c2", -0.004, -0.0046)[:-1]
    path = write(tmp_path, trace([cell_lines("r0c0", 0.004, 0.0034), lines]))
    with pytest.raises(ValueError, match="-7 to \\+7"):
        preselect_cells.measure(path, VDD)


def test_bit_between_levels_fails(tmp_path):
    print("dout between logic levels")
    text = trace([cell_lines("r0c0", 0.004, 0.0034), cell_lines("r5c2", -0.004, -0.0046)])
    text = text.replace(f" {VDD:g}\n", " 0.8\n", 1)
    with pytest.raises(ValueError, match="logic level"):
        preselect_cells.measure(write(tmp_path, text), VDD)


def test_garbled_trace_fails():
    print("garbled trace from the cases")
    with pytest.raises(ValueError, match="bad"):
        preselect_cells.read_trace(CASES / "preselect_cells_garbled.txt")


def test_script_prints_figures(tmp_path):
    print("script on a good trace")
    write(tmp_path, trace([cell_lines("r0c0", 0.0213, 0.0034), cell_lines("r5c2", -0.0087, -0.0046)]))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "bad_cells = 0" in result.stdout
    assert "cell0_step_code = -3" in result.stdout
    assert "cell1_predicted_code = 5" in result.stdout


def test_script_missing_trace_exits_non_zero(tmp_path):
    print("script on an empty folder")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "bad_cells" not in result.stdout

