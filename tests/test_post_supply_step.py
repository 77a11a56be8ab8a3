# Supply step measurement tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import supply_step  # noqa: E402

READS = supply_step.READS
LOW = 1.62
HIGH = 1.98
TRIGGERS = 120e-9 + np.arange(READS) * 100e-9
RISE = (1438e-9, 1518e-9)
FALL = (3138e-9, 3218e-9)
HEADER = ("time v(vdd) v(trig) v(psel_sign) v(psel_mag0) v(psel_mag1) v(psel_mag2) v(dout_sampled) "
          "v(xblock.ref_p) v(xblock.ref_n)")

# Codes +7, -7, +1, -1 in turn, as the bench forces them
CODES = [(7 if (read + 2) % 4 < 2 else 1) * (1 if read % 2 == 0 else -1) for read in range(READS)]


def supply_wave(time):
    """The bench's supply, a rise during read 14 and a fall during read 31."""
    return np.interp(time, [0, RISE[0], RISE[1], FALL[0], FALL[1], 1],
                     [LOW, LOW, HIGH, HIGH, LOW, LOW])


def synthetic_run(folder, errors=None, high_gain=1.01, flat=False, triggers=READS, codes=CODES,
                  wrong_bits=(), unclear_bits=()):
    """Write a run folder whose figures are known.

    Read k is set at 30 ns + k x 100 ns, triggers 90 ns later for 10 ns, and
    forces its code in mV from its start to the end of its trigger, times
    high_gain where the supply is high at the trigger, times 1 + errors[k]. The
    latch takes the bit of the code's sign 2 ns after the trigger, the wrong
    one on wrong_bits and half the supply on unclear_bits.
    """
    errors = errors or {}
    time = np.arange(0, 3635e-9, 0.5e-9)
    supply = np.full_like(time, LOW) if flat else supply_wave(time)
    trig = np.zeros_like(time)
    sign = np.zeros_like(time)
    magnitude = np.zeros((3, len(time)))
    dout = np.zeros_like(time)
    forced = np.zeros_like(time)
    for read, (code, trigger) in enumerate(zip(codes, TRIGGERS)):
        window = (time >= trigger - 90e-9) & (time < trigger + 10e-9)
        if read < triggers:
            trig[(time >= trigger) & (time < trigger + 10e-9)] = 1.0
        sign[window] = 1.0 if code > 0 else 0.0
        for bit in range(3):
            magnitude[bit, window] = (abs(code) >> bit) & 1
        level = 0.5 if read in unclear_bits else float((code > 0) != (read in wrong_bits))
        dout[time >= trigger + 2e-9] = level
        gain = high_gain if supply_wave(trigger) > (LOW + HIGH) / 2 else 1.0
        forced[window] = code * 1e-3 * gain * (1 + errors.get(read, 0.0))
    columns = [time, supply] + [row * supply for row in [trig, sign, *magnitude, dout]]
    columns += [1.2 + forced / 2, 1.2 - forced / 2]
    np.savetxt(folder / "supply_step_wave.txt", np.column_stack(columns), header=HEADER, comments="")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "supply_step.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(folder):
    result = run_script(folder)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_clean_run(tmp_path):
    print("steady forced offsets through both steps")
    synthetic_run(tmp_path)
    values = figures(tmp_path)
    assert values["read_errors"] == 0
    assert values["offset_error_pct"] == pytest.approx(0, abs=1e-3)
    assert values["settled_spread_pct"] == pytest.approx(0, abs=1e-3)


def test_known_error(tmp_path):
    print("read 14 forces 30% too much, read 31 40% too little")
    synthetic_run(tmp_path, errors={14: 0.30, 31: -0.40})
    values = figures(tmp_path)
    assert values["offset_error_pct"] == pytest.approx(40.0, abs=0.01)
    assert values["worst_read"] == 31


@pytest.mark.parametrize("errors, worst", [({14: 0.1, 32: 0.25}, 32), ({14: 0.25, 32: 0.1}, 14)])
def test_worst_in_both_orders(tmp_path, errors, worst):
    print(f"errors {errors}")
    synthetic_run(tmp_path, errors=errors)
    values = figures(tmp_path)
    assert values["offset_error_pct"] == pytest.approx(25.0, abs=0.01)
    assert values["worst_read"] == worst


def test_reversed_offset(tmp_path):
    print("read 15 forces its code with the wrong sign")
    synthetic_run(tmp_path, errors={15: -2.0})
    assert figures(tmp_path)["offset_error_pct"] == pytest.approx(200.0, abs=0.01)


def test_each_end_has_its_own_settled_value(tmp_path):
    print("offsets 10% larger at the high supply, none disturbed")
    synthetic_run(tmp_path, high_gain=1.10)
    assert figures(tmp_path)["offset_error_pct"] == pytest.approx(0, abs=1e-3)


def test_trigger_inside_a_step_is_interpolated():
    print("trigger at 1.80 V, settled 1.0 mV at 1.62 V and 1.2 mV at 1.98 V")
    values = {(1, "low"): 1.0e-3, (1, "high"): 1.2e-3}
    errors = supply_step.offset_errors([1, 1], [1.1e-3, 1.21e-3], [1.80, 1.80], values, LOW, HIGH)
    assert errors == pytest.approx([0.0, 10.0], abs=1e-6)


def test_read_errors(tmp_path):
    print("a wrong bit on read 5 and an undecided one on read 20")
    synthetic_run(tmp_path, wrong_bits=(5,), unclear_bits=(20,))
    assert figures(tmp_path)["read_errors"] == 2


def test_bit_follows_the_code(tmp_path):
    print("a wrong bit on read 14, the first read at the high supply")
    synthetic_run(tmp_path, wrong_bits=(14,))
    assert figures(tmp_path)["read_errors"] == 1


def test_codes_decoded_from_pins(tmp_path):
    print("codes +7, -7, +1, -1 in turn at the triggers")
    synthetic_run(tmp_path)
    wave = supply_step.read_named(tmp_path / "supply_step_wave.txt", ["time"] + supply_step.WAVE)
    supply_at = np.interp(TRIGGERS, wave["time"], wave[supply_step.SUPPLY])
    assert supply_step.decoded_codes(wave["time"], wave, supply_at, TRIGGERS) == CODES


def test_code_zero_fails(tmp_path):
    print("read 3 at code 0")
    synthetic_run(tmp_path, codes=CODES[:3] + [0] + CODES[4:])
    assert run_script(tmp_path).returncode != 0


def test_settled_reads():
    print("settled reads lie 700 ns or more after the start or the first step, and before the next")
    edges = [(*RISE, True), (*FALL, False)]
    settled = supply_step.settled_mask(TRIGGERS, edges, 0.0)
    assert list(np.nonzero(settled)[0]) == list(range(6, 14)) + list(range(21, 31))


def test_late_reads_are_judged_only(tmp_path):
    print("the last read, 400 ns after the fall, 20% off")
    synthetic_run(tmp_path, errors={35: 0.20})
    values = figures(tmp_path)
    assert values["offset_error_pct"] == pytest.approx(20.0, abs=0.01)
    assert values["settled_spread_pct"] == pytest.approx(0, abs=1e-3)


def test_steps_found_in_order():
    print("a rise and then a fall")
    time = np.arange(0, 3700e-9, 1e-9)
    edges = supply_step.supply_edges(time, supply_wave(time), LOW, HIGH)
    assert [rising for _, _, rising in edges] == [True, False]
    assert edges[0][0] == pytest.approx(RISE[0], abs=1.5e-9)
    assert edges[0][1] == pytest.approx(RISE[1], abs=1.5e-9)
    assert edges[1][0] == pytest.approx(FALL[0], abs=1.5e-9)
    assert edges[1][1] == pytest.approx(FALL[1], abs=1.5e-9)


def test_rise_alone_is_refused():
    print("a supply that only rises")
    time = np.arange(0, 3700e-9, 1e-9)
    supply = np.interp(time, [0, RISE[0], RISE[1], 1], [LOW, LOW, HIGH, HIGH])
    with pytest.raises(ValueError):
        supply_step.supply_edges(time, supply, LOW, HIGH)


def test_unsettled_run_fails(tmp_path):
    print("read 21, settled at the high supply, 5% off the other reads of its code")
    synthetic_run(tmp_path, errors={21: 0.05})
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "not settled" in result.stderr


def test_small_spread_passes(tmp_path):
    print("read 21, settled at the high supply, 2% off the other reads of its code")
    synthetic_run(tmp_path, errors={21: 0.02})
    values = figures(tmp_path)
    assert values["settled_spread_pct"] == pytest.approx(2 / 1.00667, abs=0.01)


def test_flat_supply_fails(tmp_path):
    print("no supply step")
    synthetic_run(tmp_path, flat=True)
    assert run_script(tmp_path).returncode != 0


def test_missing_trigger_fails(tmp_path):
    print("the last read has no trigger")
    synthetic_run(tmp_path, triggers=READS - 1)
    assert run_script(tmp_path).returncode != 0


def test_missing_wave_fails(tmp_path):
    print("no wave file")
    synthetic_run(tmp_path)
    (tmp_path / "supply_step_wave.txt").unlink()
    assert run_script(tmp_path).returncode != 0


def test_garbled_wave_fails(tmp_path):
    print("wave file cut in the middle of a line")
    synthetic_run(tmp_path)
    path = tmp_path / "supply_step_wave.txt"
    text = path.read_text()
    path.write_text(text[:len(text) // 2 + 7])
    assert run_script(tmp_path).returncode != 0
