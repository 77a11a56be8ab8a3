# Offsets post-processing

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))
import offsets  # noqa: E402
import sense  # noqa: E402

VDD = 1.8


def search(switch, polarity, cell, sense_amplifier, gain, steps, span=0.16):
    """Trace lines of one bisection for known offsets."""
    lines = []
    low, high = -span, span
    for _ in range(steps):
        middle = 0.5 * (low + high)
        # The crossed switch swaps the cell, input included, at the sense amplifier
        total = polarity * (middle + cell) + sense_amplifier
        bit = VDD if total > 0 else 0.0
        output = max(-0.7, min(0.7, gain * total))
        lines.append(f"{switch} {middle:.6g} {bit:g} {output:.6g}")
        if polarity * (bit - VDD / 2) > 0:
            high = middle
        else:
            low = middle
    return lines


def bisect(cell, sense_amplifier, gain=16.0, steps=(12, 12)):
    """Write the trace lines that the deck would write for known offsets."""
    lines = search("straight", 1.0, cell, sense_amplifier, gain, steps[0])
    lines += search("crossed", -1.0, cell, sense_amplifier, gain, steps[1])
    return "\n" + "\n".join(lines) + "\n"


def write(folder, text):
    path = folder / "offsets_trace.txt"
    path.write_text(text)
    return path


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "offsets.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


@pytest.mark.parametrize("cell, amplifier", [(0.0123, -0.0011), (-0.0011, 0.0123), (-0.031, 0.0024)])
def test_known_offsets_both_ways(tmp_path, cell, amplifier):
    print(f"cell {cell * 1e3} mV, sense amplifier {amplifier * 1e3} mV")
    figures = offsets.measure_offsets(write(tmp_path, bisect(cell, amplifier)), VDD)
    assert figures["cell_mv"] == pytest.approx(1e3 * cell, abs=0.1)
    assert figures["sa_mv"] == pytest.approx(1e3 * amplifier, abs=0.1)
    assert figures["resolution_mv"] == pytest.approx(0.078, abs=0.001)
    assert figures["latched_in_amplify"] == 0


def test_balance_points_in_amplifier_frame(tmp_path):
    print("balance points of a cell offset alone")
    figures = offsets.measure_offsets(write(tmp_path, bisect(0.02, 0.0)), VDD)
    assert figures["balance_straight_mv"] == pytest.approx(-20.0, abs=0.1)
    assert figures["balance_crossed_mv"] == pytest.approx(20.0, abs=0.1)


def test_latched_reads_counted(tmp_path):
    print("a gain far above the diode load's")
    figures = offsets.measure_offsets(write(tmp_path, bisect(0.005, 0.001, gain=1000.0)), VDD)
    assert figures["latched_in_amplify"] >= 4


def test_wrong_polarity_fails(tmp_path):
    print("bits inverted")
    text = bisect(0.005, 0.001).replace(" 1.8 ", " x ").replace(" 0 ", " 1.8 ").replace(" x ", " 0 ")
    with pytest.raises(ValueError):
        offsets.measure_offsets(write(tmp_path, text), VDD)


def test_balance_outside_span_fails(tmp_path):
    print("offset beyond the search span")
    with pytest.raises(ValueError, match="one step"):
        offsets.measure_offsets(write(tmp_path, bisect(0.2, 0.0)), VDD)


def test_bit_between_levels_fails(tmp_path):
    print("dout between logic levels")
    text = bisect(0.005, 0.001).replace(" 1.8 ", " 0.9 ", 1)
    with pytest.raises(ValueError, match="logic level"):
        offsets.measure_offsets(write(tmp_path, text), VDD)


def test_garbled_trace_fails():
    print("garbled trace from the cases")
    with pytest.raises(ValueError):
        sense.read_trace(CASES / "sense_trace_garbled.txt")


def test_script_missing_trace_exits_non_zero(tmp_path):
    print("script on an empty folder")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "cell_mv" not in result.stdout


def test_script_prints_figures(tmp_path):
    print("script on a good trace")
    write(tmp_path, bisect(-0.0105, 0.0017))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "cell_mv = -10.5" in result.stdout
    assert "sa_mv = 1.7" in result.stdout


@pytest.mark.parametrize("steps", [(12, 10), (10, 12)])
def test_resolution_is_the_coarser_search(tmp_path, steps):
    print(f"straight and crossed searches of {steps} steps")
    figures = offsets.measure_offsets(write(tmp_path, bisect(0.0123, -0.0011, steps=steps)), VDD)
    assert figures["resolution_mv"] == pytest.approx(0.3125, abs=0.001)


def test_latched_count_exact():
    # Four reads within 5 mV of balance latched, and three more within 10 mV
    print("hand-written trace of known latched reads")
    figures = offsets.measure_offsets(CASES / "offsets_latched.txt", VDD)
    assert figures["latched_in_amplify"] == 4
    assert figures["balance_straight_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["resolution_mv"] == pytest.approx(1.0, abs=1e-6)


def test_unknown_switch_word_fails(tmp_path):
    print("switch word straight_hot")
    text = bisect(-0.0105, 0.0017).replace("straight", "straight_hot", 1)
    with pytest.raises(ValueError, match="bad line"):
        sense.read_trace(write(tmp_path, text))
