# Memory of the previous bit in a code-0 read

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sense  # noqa: E402

SENS_P = "v(xcore.sens_p)"
SENS_N = "v(xcore.sens_n)"
REF_P = "v(ref_p)"
REF_N = "v(ref_n)"
DOUT = "v(dout)"

# Read start times, codes and the figure name of each bit
READS = [(0.0, "+5", "bit_plus5"), (100e-9, "0", "bit_after_one"),
         (200e-9, "-5", "bit_minus5"), (300e-9, "0", "bit_after_zero")]


def output_before_trigger(waves, start):
    """Return v(sens_n) - v(sens_p) at the trigger of the read starting at `start`."""
    at = start + sense.TRIGGER
    return sense.value_at(waves, SENS_N, at) - sense.value_at(waves, SENS_P, at)


def measure_memory(path, vdd):
    """Return the gain, the two code-0 outputs, the memory referred to the input and the bits."""
    waves = sense.read_waves(path, [SENS_P, SENS_N, REF_P, REF_N, DOUT])
    bits = [sense.read_bit(waves, DOUT, start, vdd) for start, _, _ in READS]
    outputs = [output_before_trigger(waves, start) for start, _, _ in READS]
    for (_, code, _), bit, output in zip(READS, bits, outputs):
        print(f"code {code}: bit {bit}, output {1e3 * output:.2f} mV")

    # Check that the forced reads went the way of their codes
    plus = sense.amplified_read(waves, READS[0][0], SENS_P, SENS_N, REF_P, REF_N)
    minus = sense.amplified_read(waves, READS[2][0], SENS_P, SENS_N, REF_P, REF_N)
    if plus["forced_mv"] <= 0 or minus["forced_mv"] >= 0:
        raise ValueError(f"codes +5 and -5 forced {plus['forced_mv']:.3f} and {minus['forced_mv']:.3f} mV")
    if bits[0] != 1 or bits[2] != 0:
        raise ValueError(f"codes +5 and -5 read {bits[0]} and {bits[2]}")
    gain = 0.5 * (plus["gain"] + minus["gain"])
    if gain <= 0:
        raise ValueError(f"gain before the trigger is {gain:.3g}, not positive")

    # Refer half the difference of the code-0 outputs to the input
    after_one, after_zero = outputs[1], outputs[3]
    signed = (after_one - after_zero) / 2 / gain
    figures = {
        "gain": gain,
        "out_after_one_mv": 1e3 * after_one,
        "out_after_zero_mv": 1e3 * after_zero,
        "memory_signed_uv": 1e6 * signed,
        "memory_uv": 1e6 * abs(signed),
    }
    for (_, _, name), bit in zip(READS, bits):
        figures[name] = bit
    return figures


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = os.path.join(sense.run_dir(), "memory_wave.txt")
    print(f"reading {path}")
    sense.report(measure_memory(path, vdd))


if __name__ == "__main__":
    sense.main(main)
