# Block model at one corner, with its population of 2200 blocks

import argparse
import sys
import time
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import block, simulate  # noqa: E402

SAMPLES = 40
BLOCKS = 2200
SEED = 2026
READS_PER_TEMP = 100
LIMIT_PCT = 1.0

# Own drift term of the cell pair, calibrated to silicon. "A Reliable Low-area Low-power
# PUF-based Key Generator", Sections I and IV: the measured error without pre-selection
# stays below 5% in the worst case. The ratio of the tempco sigma to the cell's offset
# sigma is set so that the model's error without masking at tt, at the worse read
# temperature, is 5%. The tt run finds the ratio again and prints how far it lies
# from this one.
CALIBRATION_CORNER = "tt"
UNMASKED_ERROR_PCT = 5.0
CALIBRATED_RATIO = 1.8530e-3

# Monte Carlo end of the drift term, the optimistic one. The same paper, Section II: 3.4%
# of TSID cells change sign between -40 and +120 C in Monte Carlo. Both mismatches
# scale as 1/sqrt(W L), so the ratio of their sigmas carries over to this pair.
FLIP_SHARE = 0.034
FLIP_LOW_C = -40.0
FLIP_HIGH_C = 120.0
FLIP_REFERENCE_C = 25.0

# Tempco sigmas of the drift sweep, uV/K
DRIFTS = tuple(range(0, 85, 5))


def log(message):
    print(f"model: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def measure(corner, samples):
    """Simulate the block at the corner and return the model's parameters and the amplify gain figures."""
    log(f"corner {corner.name}, {corner.vdd:g} V, process as named; enrollment at "
        f"{simulate.ENROLL_TEMP:g} C and {simulate.NOMINAL_VDD:g} V, reads at {corner.vdd:g} V")

    # Small-signal quantities of the amplify state
    log("operating point and AC of the amplify state")
    small = simulate.small_signal(corner, codes=(5,))
    gain = block.amplified_output(small["pair_gm_us"], small["net_g_us"], small["side_c_ff"],
                                  simulate.AMPLIFY_NS, 1.0)

    # Noise and the pre-selection step
    log("noise at enrollment and at -40, 27 and 110 C, and the step of codes +7 and -7")
    noise = simulate.noise_and_step(corner)

    # Offsets over mismatch samples, one after another
    # signoff already runs the corners side by side, one core each, so a pool here would
    # put several ngspice runs on each core.
    results = []
    started = time.time()
    log(f"{samples} mismatch samples")
    for seed in range(1, samples + 1):
        sample, reads = simulate.mismatch_sample(corner, seed)
        results.append(sample)
        log(f"sample {seed} of {samples}: cell {sample['cell_mv']:+.3f} mV, sense amplifier "
            f"{sample['sa_mv']:+.3f} mV, {reads} triggered reads, {time.time() - started:.0f} s")
    spread = simulate.spreads(results)

    parameters = block.Parameters(
        cell_sigma_mv=spread["cell_sigma_mv"],
        sa_mean_mv=spread["sa_mean_mv"],
        sa_sigma_mv=spread["sa_sigma_mv"],
        step_mv=noise["step_mv"],
        enroll_noise_mv=noise["enroll_noise_mv"],
        read_noise_mv=noise["read_noise_mv"],
        cell_shift_mv=spread["cell_shift_mv"],
        sa_shift_mv=spread["sa_shift_mv"],
        cell_tempco_uv_per_k=1e3 * CALIBRATED_RATIO * spread["cell_sigma_mv"],
    )
    return parameters, small, gain


def calibrated_tempco(parameters, blocks, seed):
    """Tempco sigma in uV/K at which the worst error without masking is the silicon's 5%."""
    population = block.draw_population(parameters, blocks, seed)
    return block.crossing(
        lambda tempco: block.worst_unmasked_error(population, parameters, tempco, seed, READS_PER_TEMP),
        UNMASKED_ERROR_PCT, 0.0, 100.0, steps=14)


def report_parameters(parameters, small, gain, samples):
    """Print every parameter that the model uses, with where it came from."""
    log("parameters, all referred to the cell inputs")
    figure("pair_gm_us", small["pair_gm_us"])
    figure("net_g_us", small["net_g_us"])
    figure("side_c_ff", small["side_c_ff"])
    figure("gain", gain)
    figure("vout5_model_mv", 5.0 * gain)
    log("  gm from the operating point of pair r4c0, G and C from an AC current into the sense nodes, "
        f"A = (gm/G)(1 - exp(-G T / C)) with T = {simulate.AMPLIFY_NS:g} ns")
    figure("samples", samples)
    for name in ("cell_sigma_mv", "sa_sigma_mv"):
        value = getattr(parameters, name)
        low, high = block.sigma_interval(value, samples)
        figure(name, value)
        figure(name.replace("_mv", "_low_mv"), low)
        figure(name.replace("_mv", "_high_mv"), high)
    figure("sa_mean_mv", parameters.sa_mean_mv)
    log(f"  from triggered balance points of {samples} mismatch samples (seeds 1 to {samples}) through a "
        "straight and a crossed column switch at enrollment, so the NMOS latch pair counts; each sigma "
        "with its 95% interval from the chi-square distribution")
    figure("step_mv", parameters.step_mv)
    log("  from the forced offsets of codes +7 and -7 at enrollment")
    figure("enroll_noise_mv", parameters.enroll_noise_mv)
    for temp in block.READ_TEMPS:
        label = f"{temp:g}".replace("-", "m")
        figure(f"read_noise_{label}_mv", parameters.read_noise_mv[temp])
        figure(f"cell_shift_{label}_mv", parameters.cell_shift_mv[temp][1])
        figure(f"cell_shift_mean_{label}_mv", parameters.cell_shift_mv[temp][0])
        figure(f"sa_shift_{label}_mv", parameters.sa_shift_mv[temp][1])
        figure(f"sa_shift_mean_{label}_mv", parameters.sa_shift_mv[temp][0])
    log(f"  noise from .noise, 1 Hz to 6.25 MHz, an estimate for a clocked circuit; shifts are the rms move "
        "of the triggered balance points from enrollment to each read, over the same samples")
    figure("cell_tempco_uv_per_k", parameters.cell_tempco_uv_per_k)
    log(f"  own term, {CALIBRATED_RATIO * 1e3:.4f} thousandths of the offset sigma per kelvin, set so that the error "
        f"without masking at {CALIBRATION_CORNER} is {UNMASKED_ERROR_PCT:g}% at the worse read temperature, as the "
        "silicon of A Reliable Low-area Low-power PUF-based Key Generator (Sections I and IV) gives it. The "
        "sign-off models vary only the threshold (delvto) under mismatch, and the kit's per-device models also "
        "toxe, voff and nfactor, but neither varies a temperature coefficient, so the simulated shifts leave "
        "this term out")


def report_population(result):
    """Print the population's error after masking and its enrollment."""
    worst = result.worst_temp
    for temp in block.READ_TEMPS:
        label = f"{temp:g}".replace("-", "m")
        log(f"  {temp:+5.0f} C: error {result.error_pct[temp]:.4f}% with the own drift term, "
            f"{result.error_no_own_pct[temp]:.4f}% without")
        figure(f"error_{label}_pct", result.error_pct[temp])
        figure(f"error_no_own_{label}_pct", result.error_no_own_pct[temp])
        figure(f"error_unmasked_{label}_pct", result.error_unmasked_pct[temp])
    figure("error_pct", result.error_pct[worst])
    figure("worst_temp_c", worst)
    figure("error_no_own_drift_pct", max(result.error_no_own_pct.values()))
    figure("masked_pct", result.masked_pct)
    figure("failed_blocks", len(result.failed_blocks))
    figure("ones_fraction", result.ones_fraction)
    figure("kept_bits", result.kept_bits)

    # Bound the share of cells that drift across, since drift is fixed for each cell
    erring = result.erring_cells[worst]
    figure("erring_cells", erring)
    figure("erring_cells_upper_pct", 100.0 * block.upper_bound(erring, result.kept_bits))
    log(f"  {erring} of {result.kept_bits} kept cells erred at {worst:g} C; the share of cells that err is "
        "below the upper figure with 95% confidence (exact binomial), and 100 reads of a bit add no resolution to it")
    steps = {step: int((result.steps == step).sum()) for step in sorted(set(result.steps.tolist()), reverse=True)}
    log("blocks by step: " + ", ".join(f"{count} at {step}" for step, count in steps.items()))
    if result.failed_blocks:
        log(f"{len(result.failed_blocks)} blocks kept fewer than 32 cells")


def report_drift(parameters, enrollment, seed):
    """Print the error after masking over the drift sweep, the margin and the Monte Carlo end."""
    log(f"error after masking against the own tempco sigma, {DRIFTS[0]} to {DRIFTS[-1]} uV/K, on the same population")
    errors = {}
    for drift in DRIFTS:
        errors[drift] = block.worst_error(enrollment, parameters, drift, seed, READS_PER_TEMP)
        figure(f"error_drift_{drift}_pct", errors[drift])
    margin = block.drift_margin(
        errors, LIMIT_PCT, lambda drift: block.worst_error(enrollment, parameters, drift, seed, READS_PER_TEMP))
    if margin is None:
        log(f"  every swept tempco holds {LIMIT_PCT:g}%, so the margin is at least {DRIFTS[-1]} uV/K")
        margin = float(DRIFTS[-1])
    figure("drift_margin_uv_per_k", margin)
    figure("drift_margin_ratio", margin / parameters.cell_tempco_uv_per_k)
    ratio = block.tempco_ratio(FLIP_SHARE, FLIP_LOW_C, FLIP_HIGH_C, FLIP_REFERENCE_C)
    optimistic = 1e3 * ratio * parameters.cell_sigma_mv
    figure("mc_tempco_uv_per_k", optimistic)
    figure("error_mc_drift_pct", block.worst_error(enrollment, parameters, optimistic, seed, READS_PER_TEMP))
    log(f"  Monte Carlo end: {FLIP_SHARE * 100:g}% of TSID cells change sign between {FLIP_LOW_C:g} and "
        f"{FLIP_HIGH_C:g} C (A Reliable Low-area Low-power PUF-based Key Generator, Section II), "
        f"{ratio * 1e3:.4f} thousandths of the offset sigma per kelvin")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block model at the corner that signoff names")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the population")
    parser.add_argument("--blocks", type=int, default=BLOCKS, help="blocks of the population")
    arguments = parser.parse_args(argv)
    if arguments.blocks < 1:
        raise ValueError("the population needs at least one block")

    corner = simulate.Corner()
    samples = SAMPLES
    parameters, small, gain = measure(corner, samples)
    report_parameters(parameters, small, gain, samples)

    # Check the committed drift ratio against this run's calibration
    if corner.name == CALIBRATION_CORNER:
        tempco = calibrated_tempco(parameters, arguments.blocks, arguments.seed)
        figure("drift_calibrated_uv_per_k", tempco)
        figure("drift_calibration_error_pct", 100.0 * abs(parameters.cell_tempco_uv_per_k - tempco) / tempco)
        log(f"  the calibration of this run gives {1e-3 * tempco / parameters.cell_sigma_mv * 1e3:.4f} thousandths "
            "of the offset sigma per kelvin")

    log(f"population of {arguments.blocks} blocks of {block.CELLS} cells, seed {arguments.seed}, "
        f"{READS_PER_TEMP} single reads of every kept bit at each temperature")
    enrollment = block.enrolled(parameters, arguments.blocks, arguments.seed)
    result = block.run(parameters, seed=arguments.seed, reads_per_temp=READS_PER_TEMP, enrollment=enrollment)
    report_population(result)
    report_drift(parameters, enrollment, arguments.seed)

    # Error again with every spread at the unfavourable end of its interval
    worse = block.pessimistic(parameters, samples, parameters.cell_tempco_uv_per_k)
    pessimistic = block.run(worse, blocks=arguments.blocks, seed=arguments.seed, reads_per_temp=READS_PER_TEMP)
    figure("error_pessimistic_pct", pessimistic.error_pct[pessimistic.worst_temp])
    log(f"  pessimistic end: cell sigma {worse.cell_sigma_mv:.3f} mV, sense amplifier sigma {worse.sa_sigma_mv:.3f} mV, "
        "every shift's rms at the high end of its 95% interval, the own tempco as above")


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
