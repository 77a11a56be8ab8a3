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
ROOM_C = 27.0
HOT_C = 110.0
HOT_SHIFT = 0.0007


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


def bisect(cell, sense_amplifier, gain=16.0, steps=(12, 12), hot=(0.0, HOT_SHIFT)):
    """Write the trace lines that the deck would write for known offsets.

    hot holds the cell's and the sense amplifier's offset changes at 110 C,
    or None for a corner without the hot search.
    """
    lines = search("straight", 1.0, cell, sense_amplifier, gain, steps[0])
    lines += search("crossed", -1.0, cell, sense_amplifier, gain, steps[1])
    if hot is not None:
        lines += search("straight_hot", 1.0, cell + hot[0], sense_amplifier + hot[1], gain, 12)
        lines += search("crossed_hot", -1.0, cell + hot[0], sense_amplifier + hot[1], gain, 12)
    return "\n" + "\n".join(lines) + "\n"


def write(folder, text):
    path = folder / "offsets_trace.txt"
    path.write_text(text)
    return path


def run_script(folder, temperature=ROOM_C):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD),
                       SIGNOFF_TEMP=str(temperature))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "offsets.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


@pytest.mark.parametrize("cell, amplifier", [(0.0123, -0.0011), (-0.0011, 0.0123), (-0.031, 0.0024)])
def test_known_offsets_both_ways(tmp_path, cell, amplifier):
    print(f"cell {cell * 1e3} mV, sense amplifier {amplifier * 1e3} mV")
    figures = offsets.measure_offsets(write(tmp_path, bisect(cell, amplifier)), VDD, ROOM_C)
    assert figures["cell_mv"] == pytest.approx(1e3 * cell, abs=0.1)
    assert figures["sa_mv"] == pytest.approx(1e3 * amplifier, abs=0.1)
    assert figures["resolution_mv"] == pytest.approx(0.078, abs=0.001)
    assert figures["latched_in_amplify"] == 0


def test_balance_points_in_amplifier_frame(tmp_path):
    print("balance points of a cell offset alone")
    figures = offsets.measure_offsets(write(tmp_path, bisect(0.02, 0.0)), VDD, ROOM_C)
    assert figures["balance_straight_mv"] == pytest.approx(-20.0, abs=0.1)
    assert figures["balance_crossed_mv"] == pytest.approx(20.0, abs=0.1)


def test_latched_reads_counted(tmp_path):
    print("a gain far above the diode load's")
    figures = offsets.measure_offsets(write(tmp_path, bisect(0.005, 0.001, gain=1000.0)), VDD, ROOM_C)
    assert figures["latched_in_amplify"] >= 4


def test_wrong_polarity_fails(tmp_path):
    print("bits inverted")
    text = bisect(0.005, 0.001).replace(" 1.8 ", " x ").replace(" 0 ", " 1.8 ").replace(" x ", " 0 ")
    with pytest.raises(ValueError):
        offsets.measure_offsets(write(tmp_path, text), VDD, ROOM_C)


def test_balance_outside_span_fails(tmp_path):
    print("offset beyond the search span")
    with pytest.raises(ValueError, match="one step"):
        offsets.measure_offsets(write(tmp_path, bisect(0.2, 0.0)), VDD, ROOM_C)


def test_bit_between_levels_fails(tmp_path):
    print("dout between logic levels")
    text = bisect(0.005, 0.001).replace(" 1.8 ", " 0.9 ", 1)
    with pytest.raises(ValueError, match="logic level"):
        offsets.measure_offsets(write(tmp_path, text), VDD, ROOM_C)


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
    assert "sa_shift_mv = 0.7" in result.stdout


@pytest.mark.parametrize("steps", [(12, 10), (10, 12)])
def test_resolution_is_the_coarser_search(tmp_path, steps):
    print(f"straight and crossed searches of {steps} steps")
    figures = offsets.measure_offsets(write(tmp_path, bisect(0.0123, -0.0011, steps=steps)), VDD, ROOM_C)
    assert figures["resolution_mv"] == pytest.approx(0.3125, abs=0.001)


def test_latched_count_exact():
    # Four corner reads within 5 mV of balance latched, three more within 10 mV, two hot ones
    print("hand-written trace of known latched reads")
    figures = offsets.measure_offsets(CASES / "offsets_latched.txt", VDD, ROOM_C)
    assert figures["latched_in_amplify"] == 6
    assert figures["balance_straight_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["resolution_mv"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("shift", [0.0007, -0.0021])
def test_hot_search(tmp_path, shift):
    print(f"sense amplifier offset moves by {shift * 1e3} mV and the cell's by 1.5 mV at 110 C")
    text = bisect(-0.0105, 0.0017, hot=(0.0015, shift))
    figures = offsets.measure_offsets(write(tmp_path, text), VDD, ROOM_C)
    assert figures["sa_mv"] == pytest.approx(1.7, abs=0.1)
    assert figures["cell_mv"] == pytest.approx(-10.5, abs=0.1)
    assert figures["sa_hot_mv"] == pytest.approx(1.7 + 1e3 * shift, abs=0.1)
    assert figures["cell_hot_mv"] == pytest.approx(-9.0, abs=0.1)
    assert figures["sa_shift_mv"] == pytest.approx(1e3 * shift, abs=0.1)


def test_hot_search_absent_at_hot_corner(tmp_path):
    print("trace without the hot search at 110 C")
    write(tmp_path, bisect(-0.0105, 0.0017, hot=None))
    result = run_script(tmp_path, HOT_C)
    assert result.returncode == 0, result.stderr
    assert "hot search not run, since the corner is already at 110 C" in result.stdout
    assert "cell_mv = -10.5" in result.stdout
    for name in ("sa_hot_mv", "cell_hot_mv", "sa_shift_mv"):
        assert name not in result.stdout


def test_hot_search_missing_below_100_c(tmp_path):
    print("trace without the hot search at 27 C")
    write(tmp_path, bisect(-0.0105, 0.0017, hot=None))
    result = run_script(tmp_path, ROOM_C)
    assert result.returncode != 0
    assert "cell_mv" not in result.stdout


def test_hot_search_at_hot_corner_fails(tmp_path):
    print("hot search lines at a corner of 110 C")
    with pytest.raises(ValueError, match="hot search"):
        offsets.measure_offsets(write(tmp_path, bisect(-0.0105, 0.0017)), VDD, HOT_C)


def test_half_hot_search_fails(tmp_path):
    print("straight_hot lines without crossed_hot")
    text = "\n".join(line for line in bisect(-0.0105, 0.0017).splitlines() if not line.startswith("crossed_hot"))
    with pytest.raises(ValueError):
        offsets.measure_offsets(write(tmp_path, text), VDD, ROOM_C)


def test_unknown_switch_word_fails(tmp_path):
    print("switch word warm")
    text = bisect(-0.0105, 0.0017).replace("crossed_hot", "crossed_warm")
    with pytest.raises(ValueError, match="bad line"):
        sense.read_trace(write(tmp_path, text))


def test_script_without_temperature_fails(tmp_path):
    write(tmp_path, bisect(-0.0105, 0.0017))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    environment.pop("SIGNOFF_TEMP", None)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "offsets.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "cell_mv" not in result.stdout
