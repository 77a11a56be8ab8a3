# Supply step bench figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from read import crossings  # noqa: E402
from wrdata import read_named  # noqa: E402

READS = 36
READ_NS = 100.0
SETTLE_NS = 700.0
LEVEL_TOLERANCE = 1e-3
MIN_STEP = 0.1
SPREAD_LIMIT_PCT = 2.5
TRIGGER_NS = 10.0
LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8
SUPPLY = "v(vdd)"
TRIGGER = "v(trig)"
SIGN = "v(psel_sign)"
MAGNITUDE = ["v(psel_mag0)", "v(psel_mag1)", "v(psel_mag2)"]
OUTPUT = "v(dout_sampled)"
REF_P = "v(xblock.ref_p)"
REF_N = "v(xblock.ref_n)"
WAVE = [SUPPLY, TRIGGER, SIGN] + MAGNITUDE + [OUTPUT, REF_P, REF_N]


def supply_levels(supply):
    """Low and high ends of the supply wave, which must differ by a step."""
    low, high = float(np.min(supply)), float(np.max(supply))
    if high - low < MIN_STEP:
        raise ValueError(f"supply spans {low:.3f} V to {high:.3f} V, no step")
    return low, high


def supply_edges(time, supply, low, high):
    """(start, end, rising) of every stretch where the supply lies between its ends."""
    moving = (supply > low + LEVEL_TOLERANCE) & (supply < high - LEVEL_TOLERANCE)
    edges = []
    index = 0
    while index < len(moving):
        if not moving[index]:
            index += 1
            continue
        first = index
        while index < len(moving) and moving[index]:
            index += 1
        if first == 0 or index == len(moving):
            raise ValueError("the run starts or ends inside a supply step")
        before, after = first - 1, index
        edges.append((time[before], time[after], supply[after] > supply[before]))
    rises = sum(1 for _, _, rising in edges if rising)
    if rises == 0 or rises == len(edges):
        raise ValueError(f"{len(edges)} supply steps with {rises} rising, expected a rise and a fall")
    return edges


def trigger_times(time, trig, low, reads):
    """Rising and falling edges of trig, one pair for each read, spaced by one read period."""
    edges = crossings(time, trig, low / 2)
    ends = crossings(time, trig, low / 2, rising=False)
    if len(edges) != reads or len(ends) != reads:
        raise ValueError(f"{len(edges)} rising and {len(ends)} falling trigger edges, expected {reads}")
    if np.any(np.abs(np.diff(edges) * 1e9 - READ_NS) > 1.0):
        raise ValueError("reads are not spaced by one read period")
    if np.any(np.abs((ends - edges) * 1e9 - TRIGGER_NS) > 1.0):
        raise ValueError("trig is not high for one clock cycle in every read")
    return edges, ends


def logic_shares(time, value, supply, times):
    """Level of a logic pin at each instant, as a share of the supply there."""
    return np.interp(times, time, value) / supply


def decoded_codes(time, wave, supply_at, times):
    """Forced code at each instant, from the sign and magnitude pins, which must be clear."""
    pins = [SIGN] + MAGNITUDE
    shares = np.array([logic_shares(time, wave[name], supply_at, times) for name in pins])
    unclear = np.nonzero(np.any((shares > LOGIC_LOW) & (shares < LOGIC_HIGH), axis=0))[0]
    if len(unclear):
        raise ValueError(f"instants {unclear.tolist()} find a code pin between the logic levels")
    high = shares >= LOGIC_HIGH
    magnitude = high[1] * 1 + high[2] * 2 + high[3] * 4
    return [int(value) if positive else -int(value) for positive, value in zip(high[0], magnitude)]


def read_bits(time, output, supply_at, ends):
    """Bit on dout at the end of each read, None where it lies between the logic levels."""
    shares = logic_shares(time, output, supply_at, ends)
    return [1 if share >= LOGIC_HIGH else 0 if share <= LOGIC_LOW else None for share in shares]


def bit_errors(codes, bits):
    """Reads whose bit is missing or does not follow the sign of the code."""
    return sum(1 for code, bit in zip(codes, bits) if bit != int(code > 0))


def settled_mask(triggers, edges, start, settle=SETTLE_NS * 1e-9):
    """Reads that give the settled values.

    These trigger at least `settle` after the start of the run and before the
    first step, or at least `settle` after the first step and before the
    second. Reads after the second step are judged only, so that a slow
    recovery from it cannot move the values that they are judged against.
    """
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} supply steps, expected two or more")
    stretches = [(start, edges[0][0]), (edges[0][1], edges[1][0])]
    mask = [any(begin + settle <= trigger < end for begin, end in stretches) for trigger in triggers]
    return np.array(mask, dtype=bool)


def settled_values(codes, forced, supply_at, settled, low, high):
    """Mean settled forced offset and its spread for each code at each end of the supply.

    Returns {(code, level): mean} and the largest spread of one group as a
    share of its mean, in percent. Every code needs settled reads at both ends.
    """
    values = {}
    spread = 0.0
    for code in sorted(set(codes)):
        for level, target in (("low", low), ("high", high)):
            group = [forced[read] for read in range(len(codes))
                     if settled[read] and codes[read] == code
                     and abs(supply_at[read] - target) <= LEVEL_TOLERANCE]
            if not group:
                raise ValueError(f"no settled read of code {code:+d} at {target:.2f} V")
            mean = float(np.mean(group))
            if mean == 0 or np.sign(mean) != np.sign(code):
                raise ValueError(f"settled offset of code {code:+d} at {target:.2f} V is {mean * 1e3:.3f} mV")
            values[(code, level)] = mean
            spread = max(spread, (max(group) - min(group)) / abs(mean) * 100)
    return values, spread


def offset_errors(codes, forced, supply_at, values, low, high):
    """Error of each read's forced offset against its settled value, in percent.

    The settled value at a supply between the two ends is interpolated
    linearly, for a trigger that falls inside a step.
    """
    errors = []
    for code, offset, supply in zip(codes, forced, supply_at):
        share = min(max((supply - low) / (high - low), 0.0), 1.0)
        expected = values[(code, "low")] + share * (values[(code, "high")] - values[(code, "low")])
        errors.append(abs(offset - expected) / abs(expected) * 100)
    return np.array(errors)


def main(folder):
    # Load the run
    print(f"supply_step: loading run data from {folder}", file=sys.stderr)
    wave = read_named(folder / "supply_step_wave.txt", ["time"] + WAVE)
    time = wave["time"]

    # Find the steps and the reads
    low, high = supply_levels(wave[SUPPLY])
    edges = supply_edges(time, wave[SUPPLY], low, high)
    for begin, end, rising in edges:
        print(f"supply_step: {'rise' if rising else 'fall'} from {begin * 1e9:.1f} ns "
              f"to {end * 1e9:.1f} ns", file=sys.stderr)
    triggers, ends = trigger_times(time, wave[TRIGGER], low, READS)

    # Codes, bits and forced offsets of the reads
    supply_at = np.interp(triggers, time, wave[SUPPLY])
    codes = decoded_codes(time, wave, supply_at, triggers)
    if 0 in codes:
        raise ValueError("a read at code 0, whose bit has no expected sign")
    bits = read_bits(time, wave[OUTPUT], np.interp(ends, time, wave[SUPPLY]), ends)
    forced = np.interp(triggers, time, wave[REF_P] - wave[REF_N])

    # Settled values at each end of the supply
    settled = settled_mask(triggers, edges, time[0])
    values, spread = settled_values(codes, forced, supply_at, settled, low, high)
    if spread > SPREAD_LIMIT_PCT:
        raise ValueError(f"settled reads of one code differ by {spread:.2f}%, not settled")

    # Judge every read
    errors = offset_errors(codes, forced, supply_at, values, low, high)
    wrong = bit_errors(codes, bits)
    print("supply_step: read trigger_ns supply_v code bit forced_mv error_pct settled", file=sys.stderr)
    for read, bit in enumerate(bits):
        print(f"supply_step: {read:4d} {triggers[read] * 1e9:10.1f} {supply_at[read]:8.3f} "
              f"{codes[read]:+4d} {str(bit):>3} {forced[read] * 1e3:9.4f} {errors[read]:9.2f} "
              f"{'yes' if settled[read] else 'no'}", file=sys.stderr)
    worst = int(np.argmax(errors))

    print(f"read_errors = {wrong}")
    print(f"offset_error_pct = {errors[worst]:.3f}")
    print(f"worst_read = {worst}")
    print(f"settled_spread_pct = {spread:.3f}")
    print(f"settle_ns = {SETTLE_NS:.0f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except ValueError as error:
        print(f"supply_step: {error}", file=sys.stderr)
        sys.exit(1)
