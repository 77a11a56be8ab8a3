# Read bench figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import read_named  # noqa: E402

READS = 48
READ_NS = 100.0
TRIGGER_NS = 90.0
LATE_AMPLIFY_NS = 5.0
TAIL = "v(xblock.tail)"
MIN_SELECTED_VDS = 0.100
MAX_UNSELECTED_VDS = 0.030
SWING_SHARE = 0.8


def load_log(path, reads=READS):
    """Read the driver's log as rows of (address, sign, magnitude, bit).

    A read whose strobe never came has bit None, and a read returned with the
    address error has bit -1.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    records = []
    strobes = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "#":
            if len(fields) == 3 and fields[1] == "strobes":
                strobes = int(fields[2])
            continue
        if len(fields) != 5:
            raise ValueError(f"{path}: garbled line '{line}'")
        index, address, sign, magnitude = (int(field) for field in fields[:4])
        bit = {"missing": None, "flagged": -1, "0": 0, "1": 1}.get(fields[4], "garbled")
        if index != len(records) or sign not in (0, 1) or bit == "garbled":
            raise ValueError(f"{path}: garbled line '{line}'")
        records.append((address, sign, magnitude, bit))
    if len(records) != reads or strobes is None:
        raise ValueError(f"{path}: {len(records)} reads, expected {reads} and a strobe count")
    return records, strobes


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def trigger_edges(time, trig, vdd, reads=READS):
    """Rising edges of trig at the block pin, one for each read."""
    edges = crossings(time, trig, vdd / 2)
    if len(edges) != reads:
        raise ValueError(f"{len(edges)} trigger edges, expected {reads}")
    spacing = np.diff(edges) * 1e9
    if np.any(np.abs(spacing - READ_NS) > 1.0):
        raise ValueError("reads are not spaced by one read period")
    return edges


def regeneration_times(time, sens_p, sens_n, vdd, edges, limit=READ_NS - TRIGGER_NS):
    """Time from each trigger edge until the sense swing reaches 80% of vdd, in ns.

    A read that never reaches the swing within the trigger phase gets inf.
    """
    result = []
    swing = np.abs(sens_p - sens_n)
    for edge in edges:
        window = (time >= edge) & (time <= edge + limit * 1e-9)
        reached = crossings(time[window], swing[window], SWING_SHARE * vdd)
        if swing[window][:1].size and swing[window][0] >= SWING_SHARE * vdd:
            result.append(0.0)
        elif reached.size:
            result.append((reached[0] - edge) * 1e9)
        else:
            result.append(np.inf)
    return np.array(result)


def sample(time, value, times):
    return np.interp(times, time, value)


def average_current(time, current, start, stop):
    """Mean of current over [start, stop], trapezoidal over the raw points."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("averaging window lies outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def selection_faults(vds, addresses):
    """Reads whose addressed pair is not the only one connected to the sense nodes.

    vds has one row for each read, one column for each cell and one plane for
    each drain (p, n), in volts above the tail, taken late in the amplify phase.
    """
    vds = np.asarray(vds, dtype=float)
    faults = []
    for read, address in enumerate(addresses):
        addressed, others = addressed_and_others(vds[read], address)
        if addressed < MIN_SELECTED_VDS or others > MAX_UNSELECTED_VDS:
            faults.append(read)
    return faults


def addressed_and_others(vds, address):
    """Smaller drain Vds of the addressed pair and largest drain Vds of all the others."""
    others = np.delete(vds, address, axis=0)
    return float(np.min(vds[address])), float(np.max(others))


def drain_vds_matrix(drains, edges):
    """Drain voltages of every pair above the tail, late in the amplify phase."""
    time = drains["time"]
    times = edges - LATE_AMPLIFY_NS * 1e-9
    if times[0] < time[0] or times[-1] > time[-1]:
        raise ValueError("drain samples lie outside the data")
    tail = sample(time, drains[TAIL], times)
    matrix = np.zeros((len(edges), READS, 2))
    for cell in range(READS):
        for plane, side in enumerate(("p", "n")):
            matrix[:, cell, plane] = sample(time, drains[drain_node_name(cell, side)], times) - tail
    return matrix


def drain_node_name(cell, side):
    """Vector name of one pair's drain net, as the bench writes it."""
    row, column = divmod(cell, 4)
    level = "xslice" if row < 4 else "xrows"
    return f"v(xblock.xcore.{level}.r{row}c{column}_drain_{side})"


def read_errors(records, strobes, selection):
    """Reads with a wrong or missing bit or a bad selection, and extra strobes."""
    bad = set(selection)
    returned = 0
    for read, (_, sign, _, bit) in enumerate(records):
        if bit is not None:
            returned += 1
        if bit != sign:
            bad.add(read)
    return len(bad) + max(strobes - returned, 0)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise ValueError("SIGNOFF_VDD is not set")
    return float(value)


def main(folder):
    vdd = supply()

    # Load the run
    print(f"read: loading run data from {folder}", file=sys.stderr)
    wave = read_named(folder / "read_wave.txt",
                      ["time", "v(trig)", "v(xblock.xcore.sens_p)", "v(xblock.xcore.sens_n)",
                       TAIL, "i(vdd)"])
    drain_names = [drain_node_name(cell, side) for cell in range(READS) for side in ("p", "n")]
    drains = read_named(folder / "read_drains.txt", ["time", TAIL] + drain_names)
    records, strobes = load_log(folder / "read_log.txt")
    time = wave["time"]

    # Find the reads
    edges = trigger_edges(time, wave["v(trig)"], vdd)
    print(f"read: {len(edges)} reads, first trigger at {edges[0] * 1e9:.2f} ns", file=sys.stderr)

    # Check bits and cell selection
    vds = drain_vds_matrix(drains, edges)
    addresses = [address for address, _, _, _ in records]
    if min(addresses) < 0 or max(addresses) >= READS:
        raise ValueError("log holds an address outside the array")
    selection = selection_faults(vds, addresses)
    for read in selection:
        print(f"read: read {read} at address {addresses[read]} selects other cells",
              file=sys.stderr)
    errors = read_errors(records, strobes, selection)

    # List every read
    print("read: read address code bit pair_vds_mv others_vds_mv", file=sys.stderr)
    for read, (address, sign, magnitude, bit) in enumerate(records):
        code = magnitude if sign else -magnitude
        addressed, others = addressed_and_others(vds[read], address)
        print(f"read: {read:4d} {address:7d} {code:+4d} {str(bit):>3} "
              f"{addressed * 1e3:11.1f} {others * 1e3:13.2f}", file=sys.stderr)

    # Sense amplifier figures
    sens_p = wave["v(xblock.xcore.sens_p)"]
    sens_n = wave["v(xblock.xcore.sens_n)"]
    regeneration = regeneration_times(time, sens_p, sens_n, vdd, edges)
    tail_vds = sample(time, wave[TAIL], edges - LATE_AMPLIFY_NS * 1e-9)
    common_mode = sample(time, (sens_p + sens_n) / 2, edges)

    # Block supply current over whole reads
    start = edges[0] - TRIGGER_NS * 1e-9
    stop = edges[-1] + (READ_NS - TRIGGER_NS) * 1e-9
    idd = -average_current(time, wave["i(vdd)"], start, stop)

    print(f"read_errors = {errors}")
    print(f"idd_ua = {idd * 1e6:.3f}")
    print(f"regen_ns = {np.max(regeneration):.3f}")
    print(f"tail_vds_mv = {np.min(tail_vds) * 1e3:.1f}")
    print(f"sense_cm_mv = {np.min(common_mode) * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except ValueError as error:
        print(f"read: {error}", file=sys.stderr)
        sys.exit(1)
