# Wiring balance of the drawn slice

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BALANCED = CASES / "wiring_balanced.spice"
sys.path.insert(0, str(ROOT / "benches"))

import wiring_balance  # noqa: E402

LAST_SLICE_LINE = "C16 tail VSUBS 3.0f\n"


def run_script(netlist):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "wiring_balance.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


def judged(netlist):
    result = run_script(netlist)
    print(result.stderr)
    assert result.returncode == 0
    return figures(result.stdout)


def balanced_with(folder, *lines):
    """Write the balanced slice with extra lines just before its .ends."""
    text = BALANCED.read_text()
    assert LAST_SLICE_LINE in text
    path = folder / "slice.spice"
    path.write_text(text.replace(LAST_SLICE_LINE, LAST_SLICE_LINE + "".join(line + "\n" for line in lines)))
    return path


def test_balanced_totals():
    print("balanced slice")
    values = judged(BALANCED)
    assert values["sense_p_ff"] == pytest.approx(5.55)
    assert values["sense_n_ff"] == pytest.approx(5.55)
    expected = {0: 2.3, 1: 2.35, 2: 2.2, 3: 2.3}
    for column, total in expected.items():
        assert values[f"col_p{column}_ff"] == pytest.approx(total)
        assert values[f"col_n{column}_ff"] == pytest.approx(total)
    assert values["sense_imbalance_pct"] == 0
    assert values["col_imbalance_pct"] == 0
    assert values["sense_coupling_ff"] == 0


def test_capacitors_outside_slice_ignored():
    print("capacitors in puf_rows and at top level")
    text = BALANCED.read_text()
    assert "C0 col_p0 VSUBS 9.0f" in text and "C100 sens_p 0 20f" in text
    assert len(wiring_balance.capacitors(BALANCED)) == 17
    values = judged(BALANCED)
    assert values["sense_p_ff"] == pytest.approx(5.55)
    assert values["col_p0_ff"] == pytest.approx(2.3)


def test_imbalance_same_on_either_side(tmp_path):
    results = {}
    for net in ("sens_p", "sens_n", "col_p2", "col_n2"):
        for extra in (0.2, 0.4):
            print(f"extra {extra} fF on {net}")
            results[net, extra] = judged(balanced_with(tmp_path, f"C90 {net} VSUBS {extra}f"))

    # Sense nodes at 5.55 fF, column 2 at 2.2 fF
    for p_net, n_net, name, base in (("sens_p", "sens_n", "sense_imbalance_pct", 5.55),
                                     ("col_p2", "col_n2", "col_imbalance_pct", 2.2)):
        for extra in (0.2, 0.4):
            percent = results[p_net, extra][name]
            assert percent == pytest.approx(100 * extra / (base + extra / 2), rel=1e-5)
            assert results[n_net, extra][name] == pytest.approx(percent, rel=1e-5)
        assert results[p_net, 0.4][name] / results[p_net, 0.2][name] == pytest.approx(2, rel=0.05)
    assert results["sens_p", 0.2]["sense_p_ff"] == pytest.approx(5.75)
    assert results["sens_n", 0.2]["sense_n_ff"] == pytest.approx(5.75)
    assert results["sens_p", 0.2]["col_imbalance_pct"] == 0


def test_sense_coupling_counts_for_both(tmp_path):
    print("coupling capacitor between the sense nodes")
    values = judged(balanced_with(tmp_path, "C91 sens_p sens_n 0.5f", "C92 sens_n sens_p 0.1f"))
    assert values["sense_coupling_ff"] == pytest.approx(0.6)
    assert values["sense_p_ff"] == pytest.approx(6.15)
    assert values["sense_n_ff"] == pytest.approx(6.15)
    assert values["sense_imbalance_pct"] == 0


def test_value_forms():
    print("value forms and a continuation line")
    assert wiring_balance.spice_value("3.4fF") == pytest.approx(3.4e-15)
    assert wiring_balance.spice_value("1.2e-15") == pytest.approx(1.2e-15)
    assert wiring_balance.spice_value("0.0005p") == pytest.approx(0.5e-15)
    assert wiring_balance.spice_value("2MEG") == pytest.approx(2e6)
    values = judged(CASES / "wiring_units.spice")
    assert values["sense_p_ff"] == pytest.approx(2.0)
    assert values["sense_n_ff"] == pytest.approx(2.0)
    assert values["col_p0_ff"] == pytest.approx(2.0)
    assert values["col_n0_ff"] == pytest.approx(2.0)
    assert values["col_n1_ff"] == pytest.approx(1.0)
    assert values["col_n3_ff"] == pytest.approx(1.0)


def test_failures(tmp_path):
    no_slice = tmp_path / "no_slice.spice"
    no_slice.write_text(BALANCED.read_text().replace(".subckt puf_slice", ".subckt puf_other"))
    cases = {
        "unset": (None, "SIGNOFF_NETLIST is not set"),
        "missing file": (tmp_path / "absent.spice", "does not exist"),
        "no slice": (no_slice, "no .subckt puf_slice"),
        "missing net": (CASES / "wiring_missing_net.spice", "no capacitor on col_n3"),
        "garbled": (CASES / "wiring_garbled.spice", "cannot parse capacitor line"),
    }
    for index, value in enumerate(("0f", "-1f", "nan", "1e999f", "1.2q")):
        folder = tmp_path / f"value{index}"
        folder.mkdir()
        cases[f"value {value}"] = (balanced_with(folder, f"C93 sens_p VSUBS {value}"), "C93")

    for case, (netlist, message) in cases.items():
        print(f"script with {case}")
        result = run_script(netlist)
        assert result.returncode != 0
        assert "error:" in result.stderr and message in result.stderr
        assert " = " not in result.stdout
