# Wake-up time of the block from power-down

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from startup import settle_time  # noqa: E402
from wrdata import read_vectors  # noqa: E402

# Times of the deck: pd falls at 1 us, and the second read ends 3.2 us later
PD_FALL = 1e-6
READS_END = PD_FALL + 3e-6 + 200e-9


def wake_up(time, reference):
    """Return (settling time, wake-up time) from pd falling, in seconds.

    The reference current, which the reference node follows, must be within 1%
    of its final value, and the first reads must have ended.
    """
    settled = settle_time(time, reference) - PD_FALL
    if settled < 0:
        raise ValueError("the reference was settled before pd fell, so the run shows no wake-up")
    return settled, max(settled, READS_END - PD_FALL)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ".")
    print(f"wake_up post: reading {folder}/wake_up.dat")
    time, (reference,) = read_vectors(os.path.join(folder, "wake_up.dat"), 1)
    try:
        settled, total = wake_up(time, reference)
    except ValueError as error:
        print(f"wake_up post: error: {error}")
        sys.exit(1)
    print(f"wake_settle_us = {settled * 1e6:.4f}")
    print(f"wake_up_us = {total * 1e6:.4f}")


if __name__ == "__main__":
    main()
