# Cell and sense amplifier offsets from the bisection trace

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sense  # noqa: E402

# A read this close to balance with this much output has regenerated before the trigger
LATCH_WINDOW = 5e-3
LATCH_LIMIT = 0.5

# Both searches end on adjacent reads this far apart
RESOLUTION = 0.125e-3

def search(reads, straight_word, crossed_word, vdd):
    """Return the balance points, their widths and the reads of one straight and crossed search."""
    straight_reads = [read for read in reads if read["switch"] == straight_word]
    crossed_reads = [read for read in reads if read["switch"] == crossed_word]
    straight, straight_width = sense.balance_point(straight_reads, vdd)
    crossed, crossed_width = sense.balance_point(crossed_reads, vdd)
    return straight, crossed, max(straight_width, crossed_width), straight_reads + crossed_reads


def measure_offsets(path, vdd):
    """Return the signed offsets of this sample and the reads that latched during amplify."""
    reads = sense.read_trace(path)
    straight, crossed, width, corner_reads = search(reads, "straight", "crossed", vdd)
    if width > RESOLUTION * (1 + 1e-6):
        raise ValueError(f"a search ended {1e3 * width:g} mV wide, coarser than {1e3 * RESOLUTION:g} mV")
    cell, sense_amplifier = sense.split_offsets(straight, crossed)
    latched = sense.latched_in_amplify(corner_reads, straight, crossed, LATCH_WINDOW, LATCH_LIMIT)
    return {
        "cell_mv": 1e3 * cell,
        "sa_mv": 1e3 * sense_amplifier,
        "balance_straight_mv": 1e3 * straight,
        "balance_crossed_mv": 1e3 * crossed,
        "resolution_mv": 1e3 * width,
        "latched_in_amplify": latched,
    }


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = os.path.join(sense.run_dir(), "offsets_trace.txt")
    print(f"reading {path}")
    sense.report(measure_offsets(path, vdd))


if __name__ == "__main__":
    sense.main(main)
