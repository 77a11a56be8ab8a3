# Devices found by their terminals

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "devices"
sys.path.insert(0, str(ROOT / "benches"))

import devices  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def found():
    return devices.bench_devices([CASES / "hierarchy.spice"], (CASES / "deck.sp").read_text())


def test_flatten_names_and_nets():
    print("flattening the stand-in deck")
    result = {path: (model, nets) for path, model, nets in found()}
    assert len(result) == 11
    assert result["xrows.xr4.xmp"] == (NFET, ["xrows.r4_drain_p", "ref_p", "tail", "0"])
    assert result["xrows.xr5.xsn"][1] == ["col_n", "low", "xrows.r5_drain_n", "0"]
    assert result["xsink.x1"] == (NFET, ["tail", "gate", "0", "0"])


def test_find_pair_either_way_round():
    print("finding each side of the pair of row 4")
    everything = found()
    assert devices.find(everything, NFET, "ref_p", ["xrows.r4_drain_p", "tail"]) == ["xrows.xr4.xmp"]
    assert devices.find(everything, NFET, "ref_p", ["tail", "xrows.r4_drain_p"]) == ["xrows.xr4.xmp"]
    assert devices.find(everything, NFET, "ref_n", ["xrows.r4_drain_n", "tail"]) == ["xrows.xr4.xmn"]
    assert devices.find(everything, NFET, "ref_n", ["xrows.r4_drain_p", "tail"]) == []


def test_find_swapped_fingers_and_model():
    print("finding both fingers of the sink, one drawn source first")
    everything = found()
    assert devices.find(everything, NFET, "gate", ["tail", "0"]) == ["xsink.x1", "xsink.x2"]
    assert devices.find(everything, NFET + "_lvt", "gate", ["tail", "0"]) == []
    assert devices.find(everything, "sky130_fd_pr__pfet_01v8", "gate", ["gate"]) == ["xsink.x0"]


def test_probe_name():
    assert devices.probe("xcore.xrows.x95", NFET) == "m.xcore.xrows.x95.msky130_fd_pr__nfet_01v8"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("xr5 col_p col_n ref_p ref_n tail row5 vss r5_drain_p r5_drain_n pair_cell",
                               "xr5 col_p col_n ref_p ref_n tail row5 vss r5_drain_p pair_cell"), "has 9 ports"),
    (lambda text: text.replace("pair_cell\n.ends", "pair_other\n.ends"), "not defined"),
    (lambda text: text + ".subckt sink a b\n.ends\n", "second definition"),
    (lambda text: text.rstrip().rsplit(".ends", 1)[0], "has no .ends"),
    (lambda text: "+ l=4\n" + text, "continuation"),
])
def test_broken_netlists_fail(tmp_path, change, message):
    print(f"a broken netlist: {message}")
    broken = tmp_path / "broken.spice"
    broken.write_text(change((CASES / "hierarchy.spice").read_text()))
    with pytest.raises(devices.DeviceError, match=message):
        devices.bench_devices([broken], (CASES / "deck.sp").read_text())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="cannot read"):
        devices.bench_devices([tmp_path / "absent.spice"], (CASES / "deck.sp").read_text())
