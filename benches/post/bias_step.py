# Bias step bench figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from supply_step import (MAGNITUDE, REF_N, REF_P, SIGN, SPREAD_LIMIT_PCT, SUPPLY, decoded_codes,  # noqa: E402
                         offset_errors, settled_mask, settled_values, supply_edges, supply_levels)
from wrdata import read_named  # noqa: E402

SAMPLES = 37
FIRST_SAMPLE_NS = 120.0
SAMPLE_NS = 100.0
CODES = {1, -1, 7}
# Settled values are taken 1 us after a step, 300 ns later than the supply step bench's.
SETTLE_NS = 1000.0
WAVE = [SUPPLY, SIGN] + MAGNITUDE + [REF_P, REF_N]


def sample_times(time, count=SAMPLES):
    """Sample instants, one a code period, which must all lie inside the run."""
    times = (FIRST_SAMPLE_NS + SAMPLE_NS * np.arange(count)) * 1e-9
    if time[-1] < times[-1]:
        raise ValueError(f"the run ends at {time[-1] * 1e9:.1f} ns, before sample {count - 1}")
    return times


def main(folder):
    # Load the run
    print(f"bias_step: loading the waves in {folder}", file=sys.stderr)
    wave = read_named(folder / "bias_step_wave.txt", ["time"] + WAVE)
    time = wave["time"]

    # Find the steps and the samples
    low, high = supply_levels(wave[SUPPLY])
    edges = supply_edges(time, wave[SUPPLY], low, high)
    for begin, end, rising in edges:
        print(f"bias_step: {'rise' if rising else 'fall'} from {begin * 1e9:.1f} ns "
              f"to {end * 1e9:.1f} ns", file=sys.stderr)
    times = sample_times(time)
    supply_at = np.interp(times, time, wave[SUPPLY])
    codes = decoded_codes(time, wave, supply_at, times)
    if set(codes) != CODES:
        raise ValueError(f"codes {sorted(set(codes))} at the samples, expected {sorted(CODES)}")
    forced = np.interp(times, time, wave[REF_P] - wave[REF_N])

    # Settled values at each end of the supply
    settled = settled_mask(times, edges, time[0], SETTLE_NS * 1e-9)
    values, spread = settled_values(codes, forced, supply_at, settled, low, high)
    if spread > SPREAD_LIMIT_PCT:
        raise ValueError(f"settled samples of one code differ by {spread:.2f}%, not settled")

    # Judge every sample
    errors = offset_errors(codes, forced, supply_at, values, low, high)
    print("bias_step: sample time_ns supply_v code forced_mv error_pct settled", file=sys.stderr)
    for sample in range(len(times)):
        print(f"bias_step: {sample:6d} {times[sample] * 1e9:7.1f} {supply_at[sample]:8.3f} "
              f"{codes[sample]:+4d} {forced[sample] * 1e3:9.4f} {errors[sample]:9.2f} "
              f"{'yes' if settled[sample] else 'no'}", file=sys.stderr)
    worst = int(np.argmax(errors))

    print(f"offset_error_pct = {errors[worst]:.3f}")
    print(f"worst_sample = {worst}")
    print(f"settled_spread_pct = {spread:.3f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except ValueError as error:
        print(f"bias_step: {error}", file=sys.stderr)
        sys.exit(1)
