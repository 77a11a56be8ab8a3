# Population bench measurement tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))

import population  # noqa: E402

VDD = 1.8
READS = population.READS
HEADER = "time v(vdd_logic) v(trig) v(dout_sampled)"

# Ones at 20 of the 48 addresses, no two in a row
KNOWN_BITS = [1 if address % 12 in (0, 2, 5, 7, 9) else 0 for address in range(READS)]


def synthetic_run(folder, bits=KNOWN_BITS, triggers=READS, trig_ns=10.0, level=None, name="population_wave.txt"):
    """Write a run folder whose bits are known.

    Read k triggers at 120 ns + k x 100 ns for trig_ns, and the latch takes
    bit k 2 ns after the trigger and holds it until the next trigger. A level
    puts dout there, as a share of the supply, for the whole of read 10.
    """
    time = np.arange(0, 4835e-9, 0.25e-9)
    trig = np.zeros_like(time)
    dout = np.zeros_like(time)
    for read in range(READS):
        trigger = 120e-9 + read * 100e-9
        if read < triggers:
            trig[(time >= trigger) & (time < trigger + trig_ns * 1e-9)] = VDD
        dout[time >= trigger + 2e-9] = VDD * bits[read]
    if level is not None:
        dout[(time >= 1020e-9) & (time < 1120e-9)] = VDD * level
    supply = np.full_like(time, VDD)
    np.savetxt(folder / name, np.column_stack([time, supply, trig, dout]), header=HEADER, comments="")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "population.py")],
                          capture_output=True, text=True, env=environment)


def fraction(folder):
    result = run_script(folder)
    assert result.returncode == 0, result.stderr
    name, _, value = result.stdout.strip().partition(" = ")
    assert name == "ones_fraction"
    return float(value)


def test_known_fraction(tmp_path):
    print("20 ones among 48 reads, none next to another")
    synthetic_run(tmp_path)
    assert fraction(tmp_path) == pytest.approx(20 / 48, abs=1e-4)


def test_ones_counted_not_zeros(tmp_path):
    print("the same reads with every bit inverted")
    synthetic_run(tmp_path, bits=[1 - bit for bit in KNOWN_BITS])
    assert fraction(tmp_path) == pytest.approx(28 / 48, abs=1e-4)


def test_bit_taken_at_end_of_its_own_read(tmp_path):
    print("a single one at address 47, which only the last read end sees")
    synthetic_run(tmp_path, bits=[0] * (READS - 1) + [1])
    assert fraction(tmp_path) == pytest.approx(1 / 48, abs=1e-4)


def test_bits_listed_by_address(tmp_path):
    print("the post log lists the bits in address order")
    synthetic_run(tmp_path)
    result = run_script(tmp_path)
    assert "".join(str(bit) for bit in KNOWN_BITS) in result.stderr


def test_read_ends_found():
    print("read ends at 130 ns + k x 100 ns")
    time = np.arange(0, 4835e-9, 0.25e-9)
    trig = np.zeros_like(time)
    for read in range(READS):
        trig[(time >= 120e-9 + read * 100e-9) & (time < 130e-9 + read * 100e-9)] = VDD
    ends = population.read_ends(time, trig, VDD)
    assert ends == pytest.approx(130e-9 + np.arange(READS) * 100e-9, abs=0.5e-9)


def test_undecided_output_fails(tmp_path):
    print("dout at half the supply at the end of read 10")
    synthetic_run(tmp_path, level=0.5)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ones_fraction" not in result.stdout


@pytest.mark.parametrize("triggers, trig_ns", [(READS - 1, 10.0), (READS, 20.0)])
def test_wrong_trigger_fails(tmp_path, triggers, trig_ns):
    print(f"{triggers} triggers of {trig_ns} ns")
    synthetic_run(tmp_path, triggers=triggers, trig_ns=trig_ns)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ones_fraction" not in result.stdout


def test_missing_wave_fails(tmp_path):
    print("no wave file")
    synthetic_run(tmp_path, name="other.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ones_fraction" not in result.stdout


def test_garbled_wave_fails(tmp_path):
    print("a wave file cut in the middle of a line")
    synthetic_run(tmp_path)
    path = tmp_path / "population_wave.txt"
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ones_fraction" not in result.stdout
