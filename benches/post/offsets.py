# Cell and sense amplifier offsets from the bisection trace

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sense  # noqa: E402

# A read this close to balance with this much output has regenerated before the trigger
LATCH_WINDOW = 5e-3
LATCH_LIMIT = 0.5

# The deck repeats the search at 110 C only at corners below this temperature
HOT_SEARCH_BELOW_C = 100.0


def search(reads, straight_word, crossed_word, vdd):
    """Return the balance points, their widths and the reads of one straight and crossed search."""
    straight_reads = [read for read in reads if read["switch"] == straight_word]
    crossed_reads = [read for read in reads if read["switch"] == crossed_word]
    straight, straight_width = sense.balance_point(straight_reads, vdd)
    crossed, crossed_width = sense.balance_point(crossed_reads, vdd)
    return straight, crossed, max(straight_width, crossed_width), straight_reads + crossed_reads


def measure_offsets(path, vdd, temperature):
    """Return the signed offsets of this sample and the reads that latched during amplify.

    The offsets and the resolution come from the search at the corner's
    temperature. The latched count covers the hot search as well.
    """
    reads = sense.read_trace(path)
    straight, crossed, width, corner_reads = search(reads, "straight", "crossed", vdd)
    cell, sense_amplifier = sense.split_offsets(straight, crossed)
    latched = sense.latched_in_amplify(corner_reads, straight, crossed, LATCH_WINDOW, LATCH_LIMIT)
    figures = {
        "cell_mv": 1e3 * cell,
        "sa_mv": 1e3 * sense_amplifier,
        "balance_straight_mv": 1e3 * straight,
        "balance_crossed_mv": 1e3 * crossed,
        "resolution_mv": 1e3 * width,
    }

    # Check the hot search against the corner's temperature
    hot_lines = any(read["switch"].endswith("_hot") for read in reads)
    if temperature >= HOT_SEARCH_BELOW_C:
        if hot_lines:
            raise ValueError(f"trace holds a hot search at a corner of {temperature:g} C")
        print(f"hot search not run, since the corner is already at {temperature:g} C "
              f"({HOT_SEARCH_BELOW_C:g} C or above)")
    elif not hot_lines:
        raise ValueError(f"trace holds no hot search at a corner of {temperature:g} C")
    else:
        hot_straight, hot_crossed, _, hot_reads = search(reads, "straight_hot", "crossed_hot", vdd)
        hot_cell, hot_sense_amplifier = sense.split_offsets(hot_straight, hot_crossed)
        latched += sense.latched_in_amplify(hot_reads, hot_straight, hot_crossed, LATCH_WINDOW, LATCH_LIMIT)
        figures["sa_hot_mv"] = 1e3 * hot_sense_amplifier
        figures["cell_hot_mv"] = 1e3 * hot_cell
        figures["sa_shift_mv"] = 1e3 * (hot_sense_amplifier - sense_amplifier)

    figures["latched_in_amplify"] = latched
    return figures


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    path = os.path.join(sense.run_dir(), "offsets_trace.txt")
    print(f"reading {path}")
    sense.report(measure_offsets(path, vdd, temperature))


if __name__ == "__main__":
    sense.main(main)
