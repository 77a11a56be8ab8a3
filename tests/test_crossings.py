# Tests of the sweep's figures and record

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

POINT = ("sf_1v62_m40c_low", "sf", 1.62, -40, "low")


def results(**figures):
    return {("headroom", POINT[0]): {None: figures}}


def test_budget_of_a_fast_side_is_gm_over_the_gain():
    # With C far below G T, the exponential vanishes and A = gm / G.
    assert crossings.g_budget(130.0, 1.0) == pytest.approx(10.0, rel=1e-3)


def test_budget_meets_the_gain_exactly():
    budget = crossings.g_budget(45.0, 155.0)
    assert crossings.gain(45.0, budget, 155.0) == pytest.approx(13.0, rel=1e-6)
    assert 2.4 < budget < 2.7


def test_budget_grows_with_gm_and_falls_with_c():
    assert crossings.g_budget(68.0, 131.0) > crossings.g_budget(45.0, 131.0)
    assert crossings.g_budget(45.0, 131.0) > crossings.g_budget(45.0, 155.0)


def test_no_budget_where_integration_alone_falls_short():
    # gm T / C = 10 is below the target gain, so no G reaches it.
    assert crossings.g_budget(20.0, 160.0) == 0.0


def test_ratio_marks_a_side_over_its_budget():
    over = results(pair_gm_us=45.0, side_c_ff=155.0, net_g_us=2.88)
    under = results(pair_gm_us=68.0, side_c_ff=131.0, net_g_us=4.5)
    over_ratio = crossings.value(over, POINT, "headroom", "g_over_budget", None)
    under_ratio = crossings.value(under, POINT, "headroom", "g_over_budget", None)
    assert over_ratio == pytest.approx(2.88 / crossings.g_budget(45.0, 155.0))
    assert crossings.missed("g_over_budget", over_ratio)
    assert not crossings.missed("g_over_budget", under_ratio)


def test_ratio_needs_every_figure():
    partial = results(pair_gm_us=45.0, net_g_us=2.88)
    assert crossings.value(partial, POINT, "headroom", "g_over_budget", None) is None
    assert crossings.missed("g_over_budget", None)


def test_missed_in_both_senses():
    assert crossings.missed("vout5_mv", 64.9)
    assert not crossings.missed("vout5_mv", 65.1)
    assert crossings.missed("switch_drop_mv", 100.1)
    assert not crossings.missed("switch_drop_mv", 99.9)


def test_worst_point_in_either_order():
    first = ("tt", "tt", 1.8, 27, None)
    runs_a = {("amplify", "tt"): {None: {"vout5_mv": 115.0}}, ("amplify", POINT[0]): {None: {"vout5_mv": 70.0}}}
    runs_b = {("amplify", "tt"): {None: {"vout5_mv": 70.0}}, ("amplify", POINT[0]): {None: {"vout5_mv": 115.0}}}
    lines_a, _ = crossings.section("Test", "note", [first, POINT], runs_a)
    lines_b, _ = crossings.section("Test", "note", [first, POINT], runs_b)
    assert "- 5 mV out (mV): 70 at sf_1v62_m40c_low, at least 65, met" in lines_a
    assert "- 5 mV out (mV): 70 at tt, at least 65, met" in lines_b


def test_parse_reads_each_run_by_its_settings():
    text = ("amplify sf_1v62_m40c_low vdd=1.62: vout5_mv=70.11, gain=14.02\n"
            "amplify sf_1v62_m40c_low ref_shift=0.03 vdd=1.62: vout5_mv=64.2, gain=12.84\n"
            "row amplified_output, met on the schematic: 70.11 mV\n")
    runs = crossings.parse(text, "amplify")
    assert runs[None]["vout5_mv"] == 70.11
    assert runs["ref_shift=0.03"]["vout5_mv"] == 64.2


def test_parse_of_garbled_output_finds_nothing():
    assert crossings.parse("amplify tt vout5_mv 70\nerror: no such corner\n", "amplify") == {}


def test_missing_run_counts_as_a_miss():
    lines, misses = crossings.section("Test", "note", [POINT], {})
    assert "     - not run (miss)" in lines
    assert misses == sum(1 for _, _, figure, _ in crossings.COLUMNS if figure in crossings.TARGETS)


def test_points_cover_the_range_once():
    names = [point[0] for point in crossings.points()]
    assert len(names) == 41 and len(set(names)) == 41
    assert "fs_1v62_110c_low" in names and math.isclose(crossings.points()[0][2], 1.8)


def test_bias_device_is_read_from_the_headroom_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("headroom: loop driver: 8 devices\n"
                   "headroom: least saturation margin in the bias generator: OTA feedback input\n")
    assert crossings.bias_device(log) == "OTA feedback input"


def test_bias_device_fails_without_a_device(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("headroom: least saturation margin in the bias generator: none\n")
    with pytest.raises(RuntimeError):
        crossings.bias_device(log)
    with pytest.raises(RuntimeError):
        crossings.bias_device(tmp_path / "missing.log")


def test_bias_margin_under_its_target_is_a_miss():
    assert crossings.missed("bias_margin_mv", 49.0)
    assert not crossings.missed("bias_margin_mv", 51.0)
