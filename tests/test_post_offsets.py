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


def bisect(cell, sense_amplifier, gain=16.0, steps=(12, 12), span=0.16):
    """Write the trace lines of a bisection over the whole span for known offsets."""
    lines = search("straight", 1.0, cell, sense_amplifier, gain, steps[0], span)
    lines += search("crossed", -1.0, cell, sense_amplifier, gain, steps[1], span)
    return "\n" + "\n".join(lines) + "\n"


def read_line(switch, polarity, point, cell, sense_amplifier, gain):
    """One read at a point referred to the sense amplifier input, and whether its bit is 1."""
    vin = polarity * point
    total = polarity * (vin + cell) + sense_amplifier
    output = max(-0.7, min(0.7, gain * total))
    return f"{switch} {vin:.9g} {VDD if total > 0 else 0.0:g} {output:.6g}", total > 0


def walk(switch, polarity, cell, sense_amplifier, start, step, gain=16.0, resolution=0.125e-3):
    """Trace lines of a search as the deck runs it: start, widen until the bit changes, bisect."""
    lines = []
    line, above = read_line(switch, polarity, start, cell, sense_amplifier, gain)
    lines.append(line)
    low, high = (None, start) if above else (start, None)
    direction = -1 if above else 1
    probe = start + direction * step
    while True:
        line, above = read_line(switch, polarity, probe, cell, sense_amplifier, gain)
        lines.append(line)
        if above:
            high = probe
        else:
            low = probe
        if low is not None and high is not None:
            break
        step *= 2
        probe += direction * step
    while high - low > 1.5 * resolution:
        middle = 0.5 * (low + high)
        line, above = read_line(switch, polarity, middle, cell, sense_amplifier, gain)
        lines.append(line)
        if above:
            high = middle
        else:
            low = middle
    return lines


def walked(cell, sense_amplifier, straight_start, crossed_start, straight_step=0.5e-3, crossed_step=0.125e-3):
    """Write the trace lines of both searches started near their answers."""
    lines = walk("straight", 1.0, cell, sense_amplifier, straight_start, straight_step)
    lines += walk("crossed", -1.0, cell, sense_amplifier, crossed_start, crossed_step)
    return "\n".join(lines) + "\n"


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
    with pytest.raises(ValueError, match="no bracket"):
        offsets.measure_offsets(write(tmp_path, bisect(0.2, 0.0)), VDD)


def test_two_steps_fail(tmp_path):
    print("a read that went the other way inside the bracket")
    text = bisect(0.005, 0.001).replace("straight 0 1.8", "straight 0 0", 1)
    with pytest.raises(ValueError, match="one step"):
        offsets.measure_offsets(write(tmp_path, text), VDD)


# Straight and crossed balance points of a cell offset and a sense amplifier offset
@pytest.mark.parametrize("cell, amplifier, miss", [
    (0.0123, -0.0011, 0.0003), (-0.0123, 0.0011, -0.0003), (0.0021, 0.0017, 0.0042), (-0.0305, -0.0019, -0.0061),
])
def test_walked_searches_find_known_offsets(tmp_path, cell, amplifier, miss):
    print(f"cell {cell * 1e3} mV, sense amplifier {amplifier * 1e3} mV, starts {miss * 1e3} mV off")
    straight, crossed = -cell - amplifier, cell - amplifier
    text = walked(cell, amplifier, round((straight + miss) / 0.125e-3) * 0.125e-3,
                  (round((crossed - miss) / 0.125e-3 - 0.5) + 0.5) * 0.125e-3)
    figures = offsets.measure_offsets(write(tmp_path, text), VDD)
    assert figures["cell_mv"] == pytest.approx(1e3 * cell, abs=0.07)
    assert figures["sa_mv"] == pytest.approx(1e3 * amplifier, abs=0.07)
    assert figures["balance_straight_mv"] == pytest.approx(1e3 * straight, abs=0.063)
    assert figures["balance_crossed_mv"] == pytest.approx(1e3 * crossed, abs=0.063)
    assert figures["resolution_mv"] == pytest.approx(0.125, abs=1e-6)


def test_walked_latched_reads_counted(tmp_path):
    print("walked searches, every read far out before the trigger, then none")
    lines = walked(0.005, 0.001, -0.0055, 0.0041).splitlines()
    latched = [" ".join(line.split()[:3] + ["0.7" if " 1.8 " in line else "-0.7"]) for line in lines]
    figures = offsets.measure_offsets(write(tmp_path, "\n".join(latched) + "\n"), VDD)
    assert figures["latched_in_amplify"] == len(lines)
    quiet = [" ".join(line.split()[:3] + ["0.3" if " 1.8 " in line else "-0.3"]) for line in lines]
    figures = offsets.measure_offsets(write(tmp_path, "\n".join(quiet) + "\n"), VDD)
    assert figures["latched_in_amplify"] == 0


def test_reads_on_one_side_fail(tmp_path):
    print("a crossed search whose reads all gave 1")
    lines = walked(0.005, 0.001, -0.0055, 0.0041).splitlines()
    text = "\n".join(line for line in lines if not (line.startswith("crossed") and " 0 " in line)) + "\n"
    with pytest.raises(ValueError, match="no bracket"):
        offsets.measure_offsets(write(tmp_path, text), VDD)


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


@pytest.mark.parametrize("steps", [(12, 11), (11, 12)])
def test_resolution_is_the_coarser_search(tmp_path, steps):
    print(f"straight and crossed searches of {steps} steps over 128 mV either side")
    figures = offsets.measure_offsets(write(tmp_path, bisect(0.0123, -0.0011, steps=steps, span=0.128)), VDD)
    assert figures["resolution_mv"] == pytest.approx(0.125, abs=1e-6)


@pytest.mark.parametrize("steps", [(12, 10), (10, 12)])
def test_coarse_search_fails(tmp_path, steps):
    print(f"straight and crossed searches of {steps} steps, one of them 0.25 mV wide")
    with pytest.raises(ValueError, match="coarser"):
        offsets.measure_offsets(write(tmp_path, bisect(0.0123, -0.0011, steps=steps, span=0.128)), VDD)


def test_latched_count_exact():
    # Four reads within 5 mV of balance latched, and three more within 10 mV
    print("hand-written trace of known latched reads")
    figures = offsets.measure_offsets(CASES / "offsets_latched.txt", VDD)
    assert figures["latched_in_amplify"] == 4
    assert figures["balance_straight_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["resolution_mv"] == pytest.approx(0.125, abs=1e-6)


def test_unknown_switch_word_fails(tmp_path):
    print("switch word straight_hot")
    text = bisect(-0.0105, 0.0017).replace("straight", "straight_hot", 1)
    with pytest.raises(ValueError, match="bad line"):
        sense.read_trace(write(tmp_path, text))
