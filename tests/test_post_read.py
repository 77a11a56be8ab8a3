# Read bench measurement tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "post"))

import read  # noqa: E402

VDD = 1.8
READS = read.READS


def pulse_train(time, first_rise, width, period, count, vdd=VDD, edge=100e-12):
    """Trapezoidal pulses of known rising edges."""
    value = np.zeros_like(time)
    for k in range(count):
        rise = first_rise + k * period
        value += vdd * np.clip((time - rise) / edge + 0.5, 0, 1)
        value -= vdd * np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return value


def synthetic_run(folder, tail_low_read=None, regen_slow_read=None, cm_low_read=None,
                  double_read=None, alias=False, last_read_spike=False):
    """Write a run folder whose figures are known.

    Every read triggers at 120 ns + k x 100 ns. The sense swing grows at
    0.8 vdd per 1.5 ns after the trigger (2.0 ns on regen_slow_read), the tail
    sits at 300 mV (250 mV on tail_low_read), the common mode falls from 1000 mV
    80 ns before the trigger to 900 mV at it (850 mV on cm_low_read), and the
    block draws 40 uA with a 60 uA step during every trigger phase, 46 uA on
    average. A last_read_spike adds 4.8 mA over the last trigger phase, 10 uA
    on average.
    """
    time = np.arange(0, 4900e-9, 50e-12)
    edges = 120e-9 + np.arange(READS) * 100e-9
    trig = pulse_train(time, edges[0], 10e-9, 100e-9, READS)

    swing = np.zeros_like(time)
    tail = np.full_like(time, 0.300)
    common = np.full_like(time, 0.900)
    for k, edge in enumerate(edges):
        slope = 0.8 * VDD / ((2.0 if k == regen_slow_read else 1.5) * 1e-9)
        inside = (time >= edge) & (time < edge + 10e-9)
        swing[inside] = np.minimum(slope * (time[inside] - edge), VDD)
        amplify = (time >= edge - 80e-9) & (time < edge)
        common[amplify] = 0.900 + 0.100 * (edge - time[amplify]) / 80e-9
        if k == cm_low_read:
            common[(time >= edge - 90e-9) & (time < edge + 10e-9)] -= 0.050
        if k == tail_low_read:
            window = (time > edge - 20e-9) & (time < edge)
            tail[window] = 0.250
    sens_p = common - swing / 2
    sens_n = common + swing / 2
    current = np.full_like(time, 40e-6)
    for edge in edges:
        current[(time >= edge) & (time < edge + 10e-9)] += 60e-6
    if last_read_spike:
        current[(time >= edges[-1]) & (time < edges[-1] + 10e-9)] += 4.8e-3

    header = "time v(trig) v(xblock.xcore.sens_p) v(xblock.xcore.sens_n) v(xblock.tail) i(vdd)"
    np.savetxt(folder / "read_wave.txt",
               np.column_stack([time, trig, sens_p, sens_n, tail, -current]),
               header=header, comments="")
    write_drains(folder, drain_voltages(edges, double_read=double_read, alias=alias))
    (folder / "read_log.txt").write_text((CASES / "read_log_good.txt").read_text())


def drain_voltages(edges, double_read=None, alias=False):
    """Drains of every pair on a 1 ns grid, cell k addressed by read k.

    Unselected drains sit 4 mV above the tail (300 mV). The addressed pair's
    drains sit at 1.0 V through amplify, and after the trigger its p drain
    falls to 20 mV above the tail as the latch pulls that side down. The alias
    drives row 8 for row 9, and double_read selects cell k + 4 as well.
    """
    grid = np.arange(0, 4900e-9, 1e-9)
    drains = np.full((len(grid), READS, 2), 0.304)
    for k, edge in enumerate(edges):
        selected = [k - 4] if alias and k // 4 == 9 else [k]
        if k == double_read:
            selected.append((k + 4) % READS)
        amplify = (grid >= edge - 90e-9) & (grid < edge)
        latched = (grid >= edge) & (grid < edge + 10e-9)
        for cell in selected:
            drains[amplify, cell, :] = 1.0
            drains[latched, cell, 0] = 0.320
            drains[latched, cell, 1] = 1.0
    return grid, drains


def write_drains(folder, grid_and_drains, leave_out=None):
    grid, drains = grid_and_drains
    names = ["time", "v(xblock.tail)"]
    columns = [grid, np.full_like(grid, 0.300)]
    for cell in range(READS):
        for plane, side in enumerate(("p", "n")):
            name = read.drain_node_name(cell, side)
            if name != leave_out:
                names.append(name)
                columns.append(drains[:, cell, plane])
    np.savetxt(folder / "read_drains.txt", np.column_stack(columns),
               header=" ".join(names), comments="")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "read.py")],
                          capture_output=True, text=True, env=environment)


def figures(output):
    result = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result


def listed_reads(log):
    """Addressed and other drain Vds in mV of each read in the script's listing."""
    listed = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 7 and fields[0] == "read:" and fields[1].isdigit():
            listed[int(fields[1])] = (float(fields[5]), float(fields[6]))
    assert len(listed) == READS
    return listed


# Edges and crossings

def test_crossings_rising_and_falling():
    time = np.linspace(0, 10, 11)
    value = np.array([0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0], dtype=float)
    assert read.crossings(time, value, 2.5) == pytest.approx([2.5])
    assert read.crossings(time, value, 2.5, rising=False) == pytest.approx([7.5])


def test_trigger_edges_found_at_rise():
    time = np.arange(0, 4900e-9, 50e-12)
    trig = pulse_train(time, 120e-9, 10e-9, 100e-9, READS)
    edges = read.trigger_edges(time, trig, VDD)
    assert edges[0] == pytest.approx(120e-9, abs=20e-12)
    assert edges[-1] == pytest.approx(4820e-9, abs=20e-12)


def test_trigger_edges_count_must_match():
    time = np.arange(0, 4900e-9, 50e-12)
    trig = pulse_train(time, 120e-9, 10e-9, 100e-9, READS - 1)
    with pytest.raises(ValueError):
        read.trigger_edges(time, trig, VDD)


def test_trigger_edges_period_must_match():
    time = np.arange(0, 9800e-9, 50e-12)
    trig = pulse_train(time, 120e-9, 10e-9, 200e-9, READS)
    with pytest.raises(ValueError):
        read.trigger_edges(time, trig, VDD)


# Regeneration

def regeneration_case(slopes_ns):
    time = np.arange(0, 400e-9, 10e-12)
    edges = np.array([90e-9, 190e-9])
    swing = np.zeros_like(time)
    for edge, rise_ns in zip(edges, slopes_ns):
        inside = (time >= edge) & (time < edge + 10e-9)
        swing[inside] = np.minimum(0.8 * VDD * (time[inside] - edge) / (rise_ns * 1e-9), VDD)
    return time, edges, swing


def test_regeneration_known_times():
    time, edges, swing = regeneration_case([1.5, 3.0])
    result = read.regeneration_times(time, 0.9 - swing / 2, 0.9 + swing / 2, VDD, edges)
    assert result == pytest.approx([1.5, 3.0], abs=0.02)


def test_regeneration_either_sign():
    time, edges, swing = regeneration_case([2.0, 2.0])
    swing[time > 150e-9] *= -1
    result = read.regeneration_times(time, 0.9 - swing / 2, 0.9 + swing / 2, VDD, edges)
    assert result == pytest.approx([2.0, 2.0], abs=0.02)


def test_regeneration_never_reached_is_inf():
    time, edges, swing = regeneration_case([1.0, 1.0])
    swing = np.clip(swing, 0, 0.5 * VDD)
    result = read.regeneration_times(time, 0.9 - swing / 2, 0.9 + swing / 2, VDD, edges)
    assert np.all(np.isinf(result))


# Supply current

def test_average_current_known_area():
    time = np.arange(0, 200e-9, 10e-12)
    current = np.where((time >= 90e-9) & (time < 100e-9), 100e-6, 40e-6)
    assert read.average_current(time, current, 0, 100e-9) == pytest.approx(46e-6, rel=1e-3)


def test_average_current_window_outside():
    time = np.arange(0, 200e-9, 10e-12)
    with pytest.raises(ValueError):
        read.average_current(time, np.ones_like(time), 100e-9, 300e-9)


# Cell selection

def selection_matrix(addressed=0.7, others=0.004):
    matrix = np.full((READS, READS, 2), others)
    for k in range(READS):
        matrix[k, k, :] = addressed
    return matrix


def test_selection_clean():
    assert read.selection_faults(selection_matrix(), list(range(READS))) == []


def test_selection_addressed_threshold():
    print("addressed drains 60 mV and 150 mV above the tail")
    assert read.selection_faults(selection_matrix(addressed=0.060), list(range(READS))) == list(range(READS))
    assert read.selection_faults(selection_matrix(addressed=0.150), list(range(READS))) == []


def test_selection_others_threshold():
    print("other drains 40 mV and 20 mV above the tail")
    assert read.selection_faults(selection_matrix(others=0.040), list(range(READS))) == list(range(READS))
    assert read.selection_faults(selection_matrix(others=0.020), list(range(READS))) == []


@pytest.mark.parametrize("plane", [0, 1])
def test_selection_either_drain(plane):
    print(f"one drain low on the addressed pair, one drain high on another, plane {plane}")
    matrix = selection_matrix()
    matrix[6, 6, plane] = 0.010
    matrix[20, 33, plane] = 0.500
    assert read.selection_faults(matrix, list(range(READS))) == [6, 20]


def test_selection_alias():
    print("row 8 driven for row 9")
    matrix = selection_matrix()
    for k in range(36, 40):
        matrix[k, k, :] = 0.004
        matrix[k, k - 4, :] = 0.7
    assert read.selection_faults(matrix, list(range(READS))) == [36, 37, 38, 39]


def test_selection_vds_reported():
    matrix = selection_matrix()
    matrix[5, 5, 1] = 0.650
    matrix[5, 40, 0] = 0.012
    assert read.addressed_and_others(matrix[5], 5) == pytest.approx((0.650, 0.012))


def test_drains_sampled_before_trigger():
    print("drains 5 ns before each trigger, not after")
    edges = 120e-9 + np.arange(READS) * 100e-9
    grid, drains = drain_voltages(edges)
    columns = {"time": grid, "v(xblock.tail)": np.full_like(grid, 0.300)}
    for cell in range(READS):
        for plane, side in enumerate(("p", "n")):
            columns[read.drain_node_name(cell, side)] = drains[:, cell, plane]
    vds = read.drain_vds_matrix(columns, edges)
    assert vds[7, 7] == pytest.approx([0.700, 0.700])
    assert vds[7, 8] == pytest.approx([0.004, 0.004])


def test_drain_names_follow_levels():
    assert read.drain_node_name(0, "p") == "v(xblock.xcore.xslice.r0c0_drain_p)"
    assert read.drain_node_name(15, "n") == "v(xblock.xcore.xslice.r3c3_drain_n)"
    assert read.drain_node_name(16, "p") == "v(xblock.xcore.xrows.r4c0_drain_p)"
    assert read.drain_node_name(47, "n") == "v(xblock.xcore.xrows.r11c3_drain_n)"


# Driver log

def test_log_good():
    records, strobes = read.load_log(CASES / "read_log_good.txt")
    assert strobes == READS
    assert records[0] == (0, 1, 7, 1)
    assert records[11] == (11, 0, 2, 0)
    assert read.read_errors(records, strobes, []) == 0


def test_log_wrong_and_missing_bits():
    records, strobes = read.load_log(CASES / "read_log_faults.txt")
    assert read.read_errors(records, strobes, []) == 2
    assert read.read_errors(records, strobes, [5, 30]) == 3


def test_log_flagged_read_is_error(tmp_path):
    text = (CASES / "read_log_good.txt").read_text()
    path = tmp_path / "read_log.txt"
    path.write_text(text.replace("\n3 3 0 6 0\n", "\n3 3 0 6 flagged\n"))
    records, strobes = read.load_log(path)
    assert records[3] == (3, 0, 6, -1)
    assert read.read_errors(records, strobes, []) == 1
    path.write_text(text.replace("\n3 3 0 6 0\n", "\n3 3 0 6 2\n"))
    with pytest.raises(ValueError):
        read.load_log(path)


def test_extra_strobes_count():
    records, _ = read.load_log(CASES / "read_log_good.txt")
    assert read.read_errors(records, READS + 2, []) == 2


@pytest.mark.parametrize("name", ["read_log_garbled.txt", "read_log_short.txt",
                                  "no_such_log.txt"])
def test_log_bad_input(name):
    with pytest.raises(ValueError):
        read.load_log(CASES / name)


# Whole script

def test_script_known_figures(tmp_path):
    synthetic_run(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["read_errors"] == 0
    assert values["idd_ua"] == pytest.approx(46.0, rel=0.01)
    assert values["regen_ns"] == pytest.approx(1.5, abs=0.03)
    assert values["tail_vds_mv"] == pytest.approx(300.0, abs=0.5)
    assert values["sense_cm_mv"] == pytest.approx(900.0, abs=0.5)
    assert listed_reads(result.stderr)[7] == pytest.approx((700.0, 4.0))


def test_script_current_covers_last_read(tmp_path):
    print("4.8 mA through the last trigger phase adds 10 uA")
    synthetic_run(tmp_path, last_read_spike=True)
    values = figures(run_script(tmp_path).stdout)
    assert values["idd_ua"] == pytest.approx(56.0, rel=0.002)


@pytest.mark.parametrize("read_index", [3, 40])
def test_script_picks_worst_read(tmp_path, read_index):
    synthetic_run(tmp_path, tail_low_read=read_index, regen_slow_read=47 - read_index,
                  cm_low_read=read_index)
    values = figures(run_script(tmp_path).stdout)
    assert values["regen_ns"] == pytest.approx(2.0, abs=0.03)
    assert values["tail_vds_mv"] == pytest.approx(250.0, abs=0.5)
    assert values["sense_cm_mv"] == pytest.approx(850.0, abs=0.5)


def test_script_counts_double_selection(tmp_path):
    synthetic_run(tmp_path, double_read=12)
    result = run_script(tmp_path)
    assert figures(result.stdout)["read_errors"] == 1
    assert "read 12 at address 12 selects other cells" in result.stderr


def test_script_counts_row_alias(tmp_path):
    print("row 8 driven for row 9, every bit right")
    synthetic_run(tmp_path, alias=True)
    result = run_script(tmp_path)
    assert figures(result.stdout)["read_errors"] == 4
    listed = listed_reads(result.stderr)
    assert listed[36] == pytest.approx((4.0, 700.0))
    assert listed[35] == pytest.approx((700.0, 4.0))


@pytest.mark.parametrize("name", ["read_wave.txt", "read_drains.txt", "read_log.txt"])
def test_script_fails_without_input(tmp_path, name):
    synthetic_run(tmp_path)
    (tmp_path / name).unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "read_errors" not in result.stdout


def test_script_fails_without_one_drain(tmp_path):
    synthetic_run(tmp_path)
    edges = 120e-9 + np.arange(READS) * 100e-9
    write_drains(tmp_path, drain_voltages(edges), leave_out="v(xblock.xcore.xrows.r9c2_drain_n)")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "r9c2_drain_n" in result.stderr
    assert "read_errors" not in result.stdout


def test_script_fails_on_garbled_drains(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "read_drains.txt").write_text((CASES / "read_drains_garbled.txt").read_text())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "read_errors" not in result.stdout
