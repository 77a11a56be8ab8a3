# Wake-up time of the block from power-down

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from startup import settle_time  # noqa: E402
from wrdata import read_vectors  # noqa: E402


def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated between samples."""
    above = value > level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    return [time[k] + (level - value[k]) / (value[k + 1] - value[k]) * (time[k + 1] - time[k]) for k in edges]


def wake_up(time, reference, pd, trig):
    """Return (settling time, wake-up time) from pd falling, in seconds.

    The reference current, which the reference node follows, must be within 1%
    of its final value, and the reads must have ended, at the last fall of trig.
    """
    level = 0.5 * max(np.max(pd), np.max(trig))
    falls = crossings(time, pd, level, rising=False)
    if len(falls) != 1:
        raise ValueError(f"pd falls {len(falls)} times, expected once")
    ends = [end for end in crossings(time, trig, level, rising=False) if end > falls[0]]
    if not ends:
        raise ValueError("no read ends after pd falls")
    settled = settle_time(time, reference) - falls[0]
    if settled < 0:
        raise ValueError("the reference was settled before pd fell, so the run shows no wake-up")
    return settled, max(settled, ends[-1] - falls[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ".")
    print(f"wake_up post: reading {folder}/wake_up.dat")
    try:
        time, (reference, pd, trig) = read_vectors(os.path.join(folder, "wake_up.dat"), 3)
        settled, total = wake_up(time, reference, pd, trig)
    except ValueError as error:
        print(f"wake_up post: error: {error}")
        sys.exit(1)
    print(f"wake_settle_us = {settled * 1e6:.4f}")
    print(f"wake_up_us = {total * 1e6:.4f}")


if __name__ == "__main__":
    main()
