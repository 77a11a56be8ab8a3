# Bias OTA gain deck

import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias_ota_gain.sp"

# Behavioural stand-ins for the OTA, out rising as vr falls below vref
LINEAR = "Bamp out vss V = 0.5 + 100 * (V(vref) - V(vr))"
INVERTED = "Bamp out vss V = 0.5 - 100 * (V(vref) - V(vr))"
# The slope, 100 + 20000 x, falls as out falls, so the lowest level has the least gain.
CURVED = "Bamp out vss V = 0.5 + 100 * (V(vref) - V(vr)) + 10000 * (V(vref) - V(vr)) ** 2"


# The loop driver's gate that loads out, as a capacitor
LOAD = [".subckt puf_bias_mirrors out vr ref_p ref_n tail sign mag0 mag1 mag2 pd pd_b vdd vss",
        "Cgate out vss 1p", ".ends"]


def run_deck(folder, model):
    body = [line for line in DECK.read_text().splitlines()[1:] if not line.startswith(".include")]
    lines = ["* bias OTA gain deck under test", ".param vdd=1.8 out_level=0.47"] + LOAD
    if model:
        lines += [".subckt puf_bias_ota vref vr out pd pd_b vdd vss", model, ".ends"]
    path = folder / "deck.sp"
    path.write_text("\n".join(lines + body) + "\n")
    print(f"running ngspice on {path}")
    return subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)


def figure(output):
    found = re.findall(r"^ota_gain_db = (\S+)", output, re.MULTILINE)
    assert len(found) == 1, output
    return float(found[0])


def level_gains(output):
    return [float(value) for value in re.findall(r"gain with out at \S+ mV: (\S+) dB", output)]


def test_known_gain(tmp_path):
    result = run_deck(tmp_path, LINEAR)
    assert result.returncode == 0, result.stdout + result.stderr
    assert math.isclose(figure(result.stdout), 40.0, abs_tol=0.05)


def test_wrong_sign_fails_the_row(tmp_path):
    result = run_deck(tmp_path, INVERTED)
    assert "out does not fall as vr rises" in result.stdout
    assert figure(result.stdout) == -100


def test_least_level_is_reported(tmp_path):
    result = run_deck(tmp_path, CURVED)
    gains = level_gains(result.stdout)
    assert len(gains) == 3
    assert gains[0] < gains[1] < gains[2]
    assert figure(result.stdout) == min(gains)


def test_missing_ota_fails(tmp_path):
    result = run_deck(tmp_path, None)
    assert result.returncode != 0
    assert "ota_gain_db" not in result.stdout

