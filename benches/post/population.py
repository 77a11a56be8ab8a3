# Population bench figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from read import crossings  # noqa: E402
from wrdata import read_named  # noqa: E402

READS = 48
READ_NS = 100.0
TRIGGER_NS = 10.0
LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8
SUPPLY = "v(vdd_logic)"
TRIGGER = "v(trig)"
OUTPUT = "v(dout_sampled)"


def read_ends(time, trig, supply, reads=READS):
    """Falling edges of trig, where the sequencer takes dout, one for each read."""
    rises = crossings(time, trig, supply / 2)
    falls = crossings(time, trig, supply / 2, rising=False)
    if len(rises) != reads or len(falls) != reads:
        raise ValueError(f"{len(rises)} rising and {len(falls)} falling trigger edges, expected {reads}")
    if np.any(np.abs(np.diff(rises) * 1e9 - READ_NS) > 1.0):
        raise ValueError("reads are not spaced by one read period")
    if np.any(np.abs((falls - rises) * 1e9 - TRIGGER_NS) > 1.0):
        raise ValueError("trig is not high for one clock cycle in every read")
    return falls


def bits_at(time, output, supply, ends):
    """Logic level of the output at each read end, which must be a clear 0 or 1."""
    share = np.interp(ends, time, output) / supply
    undecided = np.nonzero((share > LOGIC_LOW) & (share < LOGIC_HIGH))[0]
    if len(undecided):
        raise ValueError(f"reads {undecided.tolist()} end with dout between the logic levels")
    return (share >= LOGIC_HIGH).astype(int)


def main(folder):
    # Load the run
    print(f"population: loading the waves in {folder}", file=sys.stderr)
    wave = read_named(folder / "population_wave.txt", ["time", SUPPLY, TRIGGER, OUTPUT])
    time = wave["time"]
    supply = float(np.median(wave[SUPPLY]))
    if supply <= 0:
        raise ValueError(f"logic supply at {supply:.3f} V")

    # Read the bit of each address
    ends = read_ends(time, wave[TRIGGER], supply)
    bits = bits_at(time, wave[OUTPUT], supply, ends)
    print(f"population: bits of addresses 0 to {READS - 1}: {''.join(str(bit) for bit in bits)}",
          file=sys.stderr)
    print(f"ones_fraction = {bits.mean():.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except ValueError as error:
        print(f"population: {error}", file=sys.stderr)
        sys.exit(1)
