# Model against transistors on the amplified output before the trigger

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import block, simulate  # noqa: E402

CODES = (5, -5)


def log(message):
    print(f"model_agreement: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def predict(small, codes):
    """Return the model's output before the trigger for each code, in mV.

    The block's own offset comes from the DC output at code 0 over the DC gain
    gm/G. A negative G, a load that latches, makes the gain grow without bound.
    """
    gm, g, c = small["pair_gm_us"], small["net_g_us"], small["side_c_ff"]
    offset = small["output_dc_mv"] * g / gm
    predictions = {}
    for code in codes:
        forced = small[f"forced_{'plus' if code > 0 else 'minus'}{abs(code)}_mv"]
        predictions[code] = block.amplified_output(gm, g, c, simulate.AMPLIFY_NS, forced + offset)
    return predictions, offset


def disagreement(predictions, simulated):
    """Return the larger relative difference of the two codes, in %, and each code's."""
    errors = {}
    for code, value in simulated.items():
        if value == 0.0:
            raise ValueError(f"transient output at code {code:+d} is exactly zero")
        errors[code] = 100.0 * abs(predictions[code] - value) / abs(value)
    return max(errors.values()), errors


def main():
    corner = simulate.Corner()
    log(f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C")

    log("operating point, AC and forced offsets of codes +5 and -5")
    small = simulate.small_signal(corner, codes=CODES, refuse_latched=False)
    if small["latched"]:
        log(f"the operating point at code 0 is latched ({small['output_dc_mv']:.1f} mV between the sense nodes), "
            "so the formula below takes a gain that the amplify state does not have")
    predictions, offset = predict(small, CODES)
    figure("pair_gm_us", small["pair_gm_us"])
    figure("net_g_us", small["net_g_us"])
    figure("side_c_ff", small["side_c_ff"])
    figure("block_offset_mv", offset)
    for code in CODES:
        label = "plus" if code > 0 else "minus"
        figure(f"forced_{label}5_mv", small[f"forced_{label}5_mv"])

    log("transistor transient of two reads, codes +5 and -5")
    simulated = simulate.amplify_transient(corner)
    worst, errors = disagreement(predictions, simulated)
    for code in CODES:
        label = "plus" if code > 0 else "minus"
        figure(f"vout_{label}5_model_mv", predictions[code])
        figure(f"vout_{label}5_transient_mv", simulated[code])
        figure(f"error_{label}5_pct", errors[code])
    figure("error_pct", worst)


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationError, ValueError, OSError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        sys.exit(1)
