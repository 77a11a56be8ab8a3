# Headroom bench balance search on a stand-in for the block

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# The output rises through zero at the balance input with the given gain, and saturates
# at 0.7 V either way as the sense nodes of a mismatched cell do.
STAND_IN = """* headroom search stand-in
Vin ref_p 0 dc 0
Bsens_p sens_p 0 v = 1.0 - 0.35 * tanh({slope} * (v(ref_p) - {balance}) / 0.7)
Bsens_n sens_n 0 v = 1.0 + 0.35 * tanh({slope} * (v(ref_p) - {balance}) / 0.7)
"""


def search_section():
    """Return the bench's balance search and its residual check, with the block's net names made top level."""
    text = (ROOT / "benches" / "headroom.sp").read_text()
    section = text[text.index("* balance the sense nodes"):text.index("* pair and switches")]
    return section.replace("xcore.sens_", "sens_")


def run_search(folder, balance, slope):
    """Run the search on the stand-in and return its log."""
    deck = STAND_IN.format(balance=balance, slope=slope)
    deck += ".control\noption noopiter\n" + search_section() + ".endc\n.end\n"
    (folder / "search.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def found(log):
    balance = re.search(r"^balance_mv\s*=\s*(\S+)", log, re.M)
    points = re.search(r"^balance search: (\d+) operating points", log, re.M)
    assert balance and points, "the search printed no balance"
    return float(balance.group(1)), int(points.group(1))


# Balance near zero, far out at either side, and with a steep output
@pytest.mark.parametrize("balance, slope, most_points", [
    (0.0123, 30.0, 8),
    (-0.1374, 30.0, 12),
    (0.0917, 30.0, 12),
    (-0.0042, 2000.0, 16),
])
def test_search_finds_known_balance(tmp_path, balance, slope, most_points):
    print(f"balance {balance * 1e3} mV, gain {slope}")
    log = run_search(tmp_path, balance, slope)
    assert "error" not in log.lower()
    balance_mv, points = found(log)

    # 0.1 mV of output is 3.3 uV of input at a gain of 30
    assert balance_mv == pytest.approx(1e3 * balance, abs=1e-4 / slope * 1e3 * 1.01)
    assert points <= most_points


def test_balance_at_the_first_point(tmp_path):
    print("balance 1 uV from zero, within the tolerance at the first operating point")
    log = run_search(tmp_path, 1e-6, 30.0)
    assert "error" not in log.lower()
    assert found(log) == (0.0, 1)


def test_balance_outside_the_span_is_an_error(tmp_path):
    print("balance at 200 mV, outside the 150 mV span")
    log = run_search(tmp_path, 0.2, 30.0)
    assert "error: the sense nodes stay apart" in log


def test_falling_output_is_an_error(tmp_path):
    print("output that falls through its zero")
    log = run_search(tmp_path, 0.0123, -30.0)
    assert "error:" in log
