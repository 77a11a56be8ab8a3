# Offsets bench search on a stand-in for the block

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import offsets  # noqa: E402

VDD = 1.8

# The sense amplifier input is the cell's input plus its offset, negated by the crossed
# switch, plus the sense amplifier's offset. The operating point's output is zero where
# that input equals the DC term, and a read returns 1 when the input exceeds its trigger
# term, as a latch pair's offset would set it.
STAND_IN = """* offsets search stand-in
Vdd vdd 0 {vdd}
Vstraight straight_in 0 {vdd}
Vcrossed crossed_in 0 0
Vin ref_p 0 dc 0
Bpolarity polarity 0 v = v(straight_in) > v(crossed_in) ? 1 : -1
Binput input 0 v = v(polarity) * (v(ref_p) + {cell}) + {amplifier}
Bterm term 0 v = v(polarity) > 0 ? {straight_term} : {crossed_term}
Bsens_p sens_p 0 v = 1.0 - 0.35 * tanh(40 * (v(input) - {dc_term}))
Bsens_n sens_n 0 v = 1.0 + 0.35 * tanh(40 * (v(input) - {dc_term}))
Bdout dout 0 v = time > 95e-9 ? (v(input) > v(term) ? {vdd} : 0) : 0
"""


def control_section():
    text = (ROOT / "benches" / "offsets.sp").read_text()
    return text[text.index(".control"):]


def run_search(folder, cell, amplifier, dc_term=0.0, straight_term=0.0, crossed_term=0.0):
    """Run the bench's control section on the stand-in and return its log."""
    deck = STAND_IN.format(vdd=VDD, cell=cell, amplifier=amplifier, dc_term=dc_term,
                           straight_term=straight_term, crossed_term=crossed_term)
    (folder / "search.sp").write_text(deck + control_section())
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def counts(log, switch):
    match = re.search(rf"^{switch} search: (\d+) operating points, (\d+) reads", log, re.M)
    assert match, f"no count for the {switch} search"
    return int(match.group(1)), int(match.group(2))



# Offsets and the trigger's move from DC: as designed, then far from the first bracket
@pytest.mark.parametrize("cell, amplifier, trigger, straight_reads, crossed_reads", [
    (0.0123, -0.0011, -0.0002, 4, 2),
    (-0.0274, 0.0019, -0.00061, 4, 2),
    (0.0041, 0.0007, 0.0047, 10, 2),
])
def test_search_finds_known_balance_points(tmp_path, cell, amplifier, trigger, straight_reads, crossed_reads):
    print(f"cell {cell * 1e3} mV, sense amplifier {amplifier * 1e3} mV, trigger {trigger * 1e3} mV from DC")
    log = run_search(tmp_path, cell, amplifier, straight_term=trigger, crossed_term=trigger)
    assert "error" not in log.lower()
    figures = offsets.measure_offsets(tmp_path / "offsets_trace.txt", VDD)

    # The read flips where the input reaches the trigger term
    assert figures["balance_straight_mv"] == pytest.approx(1e3 * (trigger - cell - amplifier), abs=0.063)
    assert figures["balance_crossed_mv"] == pytest.approx(1e3 * (trigger + cell - amplifier), abs=0.063)
    assert figures["cell_mv"] == pytest.approx(1e3 * cell, abs=0.063)
    assert figures["sa_mv"] == pytest.approx(1e3 * (amplifier - trigger), abs=0.063)
    assert figures["resolution_mv"] == pytest.approx(0.125, abs=1e-6)

    # Started near its answer, each search stays short
    assert counts(log, "straight")[1] <= straight_reads
    assert counts(log, "crossed")[1] <= crossed_reads


def test_crossed_search_widens(tmp_path):
    print("crossed trigger 3 mV from the straight one")
    log = run_search(tmp_path, 0.0123, -0.0011, straight_term=0.0, crossed_term=0.003)
    figures = offsets.measure_offsets(tmp_path / "offsets_trace.txt", VDD)
    assert figures["balance_crossed_mv"] == pytest.approx(1e3 * (0.003 + 0.0123 + 0.0011), abs=0.063)
    assert counts(log, "crossed")[1] > 2


def test_dc_point_is_found(tmp_path):
    print("DC term of -37 mV")
    log = run_search(tmp_path, 0.0, 0.0, dc_term=-0.037, straight_term=-0.037, crossed_term=-0.037)
    dc = re.search(r"^dc_straight_mv\s*=\s*(\S+)", log, re.M)
    assert dc and float(dc.group(1)) == pytest.approx(-37.0, abs=0.01)
    assert counts(log, "straight")[1] <= 4


def test_no_balance_point_is_an_error(tmp_path):
    print("a read that never flips")
    log = run_search(tmp_path, 0.0, 0.0, straight_term=-1.0, crossed_term=-1.0)
    assert "error: no straight balance point" in log
    with pytest.raises(ValueError, match="no bracket"):
        offsets.measure_offsets(tmp_path / "offsets_trace.txt", VDD)


def test_balance_at_the_first_point(tmp_path):
    print("DC term of 20 uV, within the closing tolerance at the first operating point")
    log = run_search(tmp_path, 0.0, 0.0, dc_term=2e-5, straight_term=2e-5, crossed_term=2e-5)
    assert "error" not in log.lower()
    dc = re.search(r"^dc_straight_mv\s*=\s*(\S+)", log, re.M)
    assert dc and float(dc.group(1)) == pytest.approx(0.02, abs=0.01)
    figures = offsets.measure_offsets(tmp_path / "offsets_trace.txt", VDD)
    assert figures["cell_mv"] == pytest.approx(0.0, abs=0.063)
