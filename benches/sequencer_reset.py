# Controller reset bench

import os
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sequencer import RTL, ROOT, compile_bench, simulate  # noqa: E402

BENCH = ROOT / "benches" / "sequencer_reset_tb.sv"
SUMMARY = re.compile(r"^sequencer_reset_tb: (\d+) samples, (\d+) unknown outputs$", re.MULTILINE)

# Sampled twice a cycle over at least the two enrollments and the three resets
MINIMUM_SAMPLES = 30_000


def parse_summary(text):
    """Return (samples, unknown outputs) from the bench's summary line."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise ValueError(f"the bench printed {len(found)} summary lines, expected one")
    samples, unknown = (int(value) for value in found[0])
    if samples < MINIMUM_SAMPLES:
        raise ValueError(f"the bench took {samples} samples, expected at least {MINIMUM_SAMPLES}")
    return samples, unknown


def main():
    try:
        with tempfile.TemporaryDirectory(prefix="sequencer_reset_") as scratch:
            work = Path(os.environ.get("SIGNOFF_DIR") or scratch).resolve()
            image = work / "sequencer_reset_tb.vvp"
            print("sequencer_reset: compiling the controller and its reset bench", file=sys.stderr)
            compile_bench(image, RTL + [BENCH])
            text = simulate(image, [])
            for line in text.splitlines():
                print(f"sequencer_reset: {line}", file=sys.stderr)
            samples, unknown = parse_summary(text)
    except ValueError as error:
        print(f"sequencer_reset: error: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
