# Block model at one corner, with its 1056-cell population

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import block, simulate  # noqa: E402

SAMPLES = 16
BLOCKS = 22
SEED = 2026
READS_PER_TEMP = 100

# Own drift term of the cell pair. "A Reliable Low-area Low-power PUF-based Key
# Generator", Section II: Monte Carlo of the TSID cell at -40 and +120 C leaves
# 3.4% of the cells with opposite signs, from the mismatch of the threshold
# voltage's temperature coefficient. Both mismatches scale as 1/sqrt(W L), so
# the ratio of their sigmas carries over to this pair.
FLIP_SHARE = 0.034
FLIP_LOW_C = -40.0
FLIP_HIGH_C = 120.0
FLIP_REFERENCE_C = 25.0


def log(message):
    print(f"model: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def measure(corner):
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
    samples = []
    started = time.time()
    log(f"{SAMPLES} mismatch samples")
    for seed in range(1, SAMPLES + 1):
        sample, reads = simulate.mismatch_sample(corner, seed)
        samples.append(sample)
        log(f"sample {seed} of {SAMPLES}: cell {sample['cell_mv']:+.3f} mV, sense amplifier "
            f"{sample['sa_mv']:+.3f} mV, {reads} triggered reads, {time.time() - started:.0f} s")
    spread = simulate.spreads(samples)

    # Own drift term, scaled to this corner's cell sigma
    ratio = block.tempco_ratio(FLIP_SHARE, FLIP_LOW_C, FLIP_HIGH_C, FLIP_REFERENCE_C)
    tempco = 1e3 * ratio * spread["cell_sigma_mv"]

    parameters = block.Parameters(
        cell_sigma_mv=spread["cell_sigma_mv"],
        sa_mean_mv=spread["sa_mean_mv"],
        sa_sigma_mv=spread["sa_sigma_mv"],
        step_mv=noise["step_mv"],
        enroll_noise_mv=noise["enroll_noise_mv"],
        read_noise_mv=noise["read_noise_mv"],
        cell_shift_mv=spread["cell_shift_mv"],
        sa_shift_mv=spread["sa_shift_mv"],
        cell_tempco_uv_per_k=tempco,
    )
    return parameters, small, gain, ratio


def report_parameters(parameters, small, gain, ratio):
    """Print every parameter that the model uses, with where it came from."""
    log("parameters, all referred to the cell inputs")
    figure("pair_gm_us", small["pair_gm_us"])
    figure("net_g_us", small["net_g_us"])
    figure("side_c_ff", small["side_c_ff"])
    figure("gain", gain)
    figure("vout5_model_mv", 5.0 * gain)
    log("  gm from the operating point of pair r4c0, G and C from an AC current into the sense nodes, "
        f"A = (gm/G)(1 - exp(-G T / C)) with T = {simulate.AMPLIFY_NS:g} ns")
    figure("cell_sigma_mv", parameters.cell_sigma_mv)
    figure("sa_mean_mv", parameters.sa_mean_mv)
    figure("sa_sigma_mv", parameters.sa_sigma_mv)
    log(f"  from triggered balance points of {SAMPLES} mismatch samples (seeds 1 to {SAMPLES}) through a "
        "straight and a crossed column switch at enrollment, so the NMOS latch pair counts")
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
    log(f"  own term, not simulated because the kit's mismatch varies the threshold voltage alone: "
        f"{FLIP_SHARE * 100:g}% of TSID cells change sign between {FLIP_LOW_C:g} and {FLIP_HIGH_C:g} C "
        "(A Reliable Low-area Low-power PUF-based Key Generator, Section II), "
        f"which gives a tempco sigma of {ratio * 1e3:.4f} thousandths of the offset sigma per kelvin")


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
        "below the upper figure with 95% confidence, and 100 reads of a bit add no resolution to it")
    log("steps by block: " + " ".join(str(step) for step in result.steps))
    if result.failed_blocks:
        log("blocks that kept fewer than 32 cells: " + " ".join(str(index) for index in result.failed_blocks))


def main():
    corner = simulate.Corner()
    parameters, small, gain, ratio = measure(corner)
    report_parameters(parameters, small, gain, ratio)
    log(f"population of {BLOCKS} blocks of {block.CELLS} cells, seed {SEED}, "
        f"{READS_PER_TEMP} single reads of every kept bit at each temperature")
    result = block.run(parameters, blocks=BLOCKS, seed=SEED, reads_per_temp=READS_PER_TEMP)
    report_population(result)


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
