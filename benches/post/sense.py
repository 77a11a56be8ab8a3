# Sensing path measurements

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wrdata  # noqa: E402

# Read timing, seconds from the start of a read
READ_PERIOD = 100e-9
AMPLIFY_START = 10e-9
TRIGGER = 90e-9
CAPTURE_END = 95e-9
FORCED_STEP_MV = 5.0

# Column switch words of the bisection trace and the sign each gives the input
SWITCH_POLARITY = {"straight": 1.0, "crossed": -1.0}


def run_dir():
    """Return the run folder that the deck wrote into."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    return folder


def read_waves(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    return wrdata.read_named(path, names, min_rows=10)


def value_at(waves, name, at):
    """Interpolate one wave at one time inside the simulated span."""
    time = waves["time"]
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at:g} s lies outside the simulated span")
    return float(np.interp(at, time, waves[name]))


def window_mean(waves, name, start, stop):
    """Return the time average of a wave between two times."""
    time = waves["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the simulated span")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, waves[name])))


def amplified_read(waves, start, p_node, n_node, ref_p, ref_n):
    """Return forced offset, output and gain of one read, signs in the forced direction.

    The output is v(sens_n) - v(sens_p) at the trigger, which a positive forced
    offset makes positive. Multiplying by the sign of the forced offset makes a
    read that went the wrong way come out negative.
    """
    forced = window_mean(waves, ref_p, start + AMPLIFY_START, start + TRIGGER) - window_mean(
        waves, ref_n, start + AMPLIFY_START, start + TRIGGER
    )
    if forced == 0.0:
        raise ValueError("forced offset is exactly zero")
    output = value_at(waves, n_node, start + TRIGGER) - value_at(waves, p_node, start + TRIGGER)
    output *= math.copysign(1.0, forced)
    gain = output / abs(forced)
    return {"forced_mv": 1e3 * forced, "output_mv": 1e3 * output, "gain": gain}


def worst_amplified(reads):
    """Refer each read to exactly 5 mV and return the worse one."""
    if not reads:
        raise ValueError("no reads")
    referred = [FORCED_STEP_MV * read["gain"] for read in reads]
    worst = int(np.argmin(referred))
    return worst, referred[worst]


def common_mode(waves, p_node, n_node, at):
    """Return the mean of the two sense nodes at one time."""
    return 0.5 * (value_at(waves, p_node, at) + value_at(waves, n_node, at))


def read_bit(waves, dout, start, vdd):
    """Return the captured bit of one read, sampled after the output latch closed."""
    level = value_at(waves, dout, start + READ_PERIOD - 2e-9)
    if 0.2 * vdd < level < 0.8 * vdd:
        raise ValueError(f"dout sits at {level:.3f} V, between logic levels")
    return int(level > 0.5 * vdd)


def count_wrong(bits, expected):
    """Count the reads whose bit differs from the expected one."""
    if len(bits) != len(expected) or not bits:
        raise ValueError("bit lists are empty or of different length")
    return sum(int(bit != want) for bit, want in zip(bits, expected))


def read_spectrum(path):
    """Read frequency and input-referred density from a wrdata file of two columns."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 2 or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: expected two finite columns and 10 or more rows")
    frequency, density = table[:, 0], table[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError(f"{path}: frequency not rising or density negative")
    return frequency, density


def integrated_rms(frequency, density, low, high):
    """Integrate a noise density in V/sqrt(Hz) over [low, high] and return volts rms."""
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ValueError(f"spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")

    # Integrate on a log grid, since the points are log spaced and flicker noise is steep
    grid = np.geomspace(low, high, 4001)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(math.sqrt(np.trapezoid(power, grid)))


def read_trace(path):
    """Read the bisection trace: one line per read with switch, input, bit and output."""
    reads = []
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    for fields in lines:
        if len(fields) != 4 or fields[0] not in SWITCH_POLARITY:
            raise ValueError(f"{path}: bad line {' '.join(fields)}")
        try:
            vin, dout, output = float(fields[1]), float(fields[2]), float(fields[3])
        except ValueError as error:
            raise ValueError(f"{path}: bad number in {' '.join(fields)}") from error
        if not all(math.isfinite(value) for value in (vin, dout, output)):
            raise ValueError(f"{path}: value that is not finite in {' '.join(fields)}")
        reads.append({"switch": fields[0], "vin": vin, "dout": dout, "output": output})
    if not reads:
        raise ValueError(f"{path}: no reads")
    return reads


def balance_point(reads, vdd):
    """Return the input at which the bit flips, referred to the sense amplifier input.

    Through the crossed switch the sense amplifier sees the applied input negated,
    so those inputs change sign here. The bits must form exactly one step.
    """
    points = []
    for read in reads:
        if 0.2 * vdd < read["dout"] < 0.8 * vdd:
            raise ValueError(f"dout at {read['dout']:.3f} V is no logic level")
        sign = SWITCH_POLARITY[read["switch"]]
        points.append((sign * read["vin"], int(read["dout"] > 0.5 * vdd)))
    points.sort()

    # Find the single step from 0 to 1
    bits = [bit for _, bit in points]
    steps = [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    if not steps:
        raise ValueError(f"every read gave bit {bits[0]}, so the search found no bracket")
    if len(steps) != 1:
        raise ValueError(f"bits over the input do not make exactly one step: {bits}")
    index = steps[0]
    if bits[index] != 1:
        raise ValueError("bit falls as the input rises, so the read polarity is wrong")
    return 0.5 * (points[index - 1][0] + points[index][0]), points[index][0] - points[index - 1][0]


def split_offsets(straight, crossed):
    """Return cell and sense amplifier offsets from the two balance points.

    Both balance points are referred to the sense amplifier input. An offset is
    the input that it adds, so it is the negated balance point. Half the sum is
    the sense amplifier's part and half the difference is the cell's.
    """
    sense_amplifier = -0.5 * (straight + crossed)
    cell = -0.5 * (straight - crossed)
    return cell, sense_amplifier


def latched_in_amplify(reads, straight, crossed, window, limit):
    """Count reads near their balance point whose output before the trigger still exceeds a limit.

    A diode pair that is weaker than the cross pair regenerates during the amplify
    phase, so even an input close to balance drives the output far out.
    """
    count = 0
    for read in reads:
        sign = SWITCH_POLARITY[read["switch"]]
        balance = straight if sign > 0 else crossed
        if abs(sign * read["vin"] - balance) <= window and abs(read["output"]) > limit:
            count += 1
    return count


def report(figures):
    """Print figures as name = number lines."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a measurement and exit non-zero on any failure."""
    try:
        measure()
    except (ValueError, RuntimeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
