# Mutation run over the measurement scripts

import os
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORKERS = 6

# File, original line, mutated line, description
MUTATIONS = [
    ("benches/devices.py",
     "if kind != model or len(nets) != 4 or nets[1] != gate.lower():",
     "if kind != model or len(nets) != 4 or nets[0] != gate.lower():",
     "device found by its drain in place of its gate"),
    ("benches/devices.py",
     "if all(net in channel for net in wanted):",
     "if any(net in channel for net in wanted):",
     "device found by one end of its channel"),
    ("benches/headroom.py",
     "if len(paths) != 1:",
     "if len(paths) < 1:",
     "headroom took one of two devices that match a side of the pair"),
    ("benches/crossings.py",
     "return gm_us / g_us * (1 - math.exp(-g_us * WINDOW_NS / c_ff))",
     "return gm_us / g_us * (1 - math.exp(-g_us * WINDOW_NS / c_ff / 2))",
     "sweep's gain formula with half the sensing window"),
    ("benches/crossings.py",
     "if gain(gm_us, middle, c_ff) > GAIN_TARGET:",
     "if gain(gm_us, middle, c_ff) < GAIN_TARGET:",
     "sweep's budget search moved the wrong bound"),
    ("benches/crossings.py",
     'if best is None or (number < best[0] if sense == "min" else number > best[0]):',
     'if best is None or (number > best[0] if sense == "min" else number > best[0]):',
     "sweep's worst point of a lower bound taken as the largest"),
    ("benches/post/preselect.py",
     'print(f"step_min_mv = {steps.min():.4f}")',
     'print(f"step_min_mv = {steps.max():.4f}")',
     "step_min_mv printed from the largest step"),
    ("benches/post/preselect_cells.py",
     "CODE_TOLERANCE = 1",
     "CODE_TOLERANCE = 2",
     "step of a cell allowed two codes from the prediction"),
    ("benches/post/preselect_cells.py",
     "return math.floor(-residual_mv / step_mv) + 1",
     "return math.floor(residual_mv / step_mv) + 1",
     "step code predicted with the residual's sign swapped"),
    ("benches/post/preselect_cells.py",
     "if len(changes) != 1 or bits[changes[0]] != 1:",
     "if not changes or bits[changes[0]] != 1:",
     "a second toggle over the codes let through"),
    ("benches/post/read.py",
     'print(f"sense_cm_mv = {np.min(common_mode) * 1e3:.1f}")',
     'print(f"sense_cm_mv = {np.max(common_mode) * 1e3:.1f}")',
     "sense common mode taken as the maximum over the reads"),
    ("benches/post/read.py",
     "common_mode = sample(time, (sens_p + sens_n) / 2, edges)",
     "common_mode = sample(time, (sens_p + sens_n) / 2, edges - 5e-9)",
     "sense common mode sampled 5 ns before the trigger"),
    ("benches/post/read.py",
     "times = edges - LATE_AMPLIFY_NS * 1e-9",
     "times = edges + LATE_AMPLIFY_NS * 1e-9",
     "drains of the selection check sampled 5 ns after the trigger"),
    ("benches/post/read.py",
     "MIN_SELECTED_VDS = 0.100",
     "MIN_SELECTED_VDS = 0.200",
     "least Vds of the addressed pair doubled"),
    ("benches/post/read.py",
     "MIN_SELECTED_VDS = 0.100",
     "MIN_SELECTED_VDS = 0.050",
     "least Vds of the addressed pair halved"),
    ("benches/post/read.py",
     "MAX_UNSELECTED_VDS = 0.030",
     "MAX_UNSELECTED_VDS = 0.060",
     "largest Vds of the other pairs doubled"),
    ("benches/post/read.py",
     "MAX_UNSELECTED_VDS = 0.030",
     "MAX_UNSELECTED_VDS = 0.015",
     "largest Vds of the other pairs halved"),
    ("benches/post/offsets.py",
     "LATCH_WINDOW = 5e-3",
     "LATCH_WINDOW = 10e-3",
     "latch window of the offsets search doubled"),
    ("benches/post/amplify.py",
     "before = min(sense.common_mode(waves, SENS_P, SENS_N, start + sense.TRIGGER) for start, _ in READS)",
     "before = max(sense.common_mode(waves, SENS_P, SENS_N, start + sense.TRIGGER) for start, _ in READS)",
     "amplify common mode before the trigger taken as the maximum"),
    ("benches/post/amplify.py",
     "after = min(sense.common_mode(waves, SENS_P, SENS_N, start + sense.CAPTURE_END) for start, _ in READS)",
     "after = max(sense.common_mode(waves, SENS_P, SENS_N, start + sense.CAPTURE_END) for start, _ in READS)",
     "amplify common mode after regeneration taken as the maximum"),
    ("benches/post/amplify.py",
     'figures["sens_cm_after_mv"] = 1e3 * after',
     'figures["sens_cm_after_mv"] = 2e3 * after',
     "amplify common mode after regeneration doubled"),
    ("benches/post/offsets.py",
     "return straight, crossed, max(straight_width, crossed_width), straight_reads + crossed_reads",
     "return straight, crossed, min(straight_width, crossed_width), straight_reads + crossed_reads",
     "offsets resolution taken as the finer search"),
    ("benches/post/offsets.py",
     "if width > RESOLUTION * (1 + 1e-6):",
     "if width > 2 * RESOLUTION * (1 + 1e-6):",
     "offsets search allowed to end 0.25 mV wide"),
    ("benches/post/sense.py",
     "if not steps:",
     "if not bits:",
     "search without a bracket reported as a second step"),
    ("benches/offsets.sp",
     "let dc_point = $last - $last_output / $slope",
     "let dc_point = $last + $last_output / $slope",
     "offsets DC balance point extrapolated the wrong way"),
    ("benches/offsets.sp",
     "let beyond = $direction * above",
     "let beyond = -$direction * above",
     "offsets search widened after its bracket held"),
    ("benches/offsets.sp",
     "let trigger_shift = ($low + $high) / 2 - $dc_point",
     "let trigger_shift = ($low + $high) / 2 + $dc_point",
     "crossed offsets search moved by the straight DC point in place of its move"),
    ("benches/headroom.sp",
     "let next = $probe - $output * ($probe - $last) / ($output - $last_output)",
     "let next = $probe + $output * ($probe - $last) / ($output - $last_output)",
     "headroom secant step taken the wrong way"),
    ("benches/headroom.sp",
     "set upper = $probe",
     "set lower = $probe",
     "headroom search moved the lower bound on a high output"),
    ("benches/headroom.sp",
     "let near = abs($output) - 1e-4",
     "let near = abs($output) - 1e-3",
     "headroom balance accepted 1 mV from zero"),
    ("benches/post/preselect_cells.py",
     "if width > RESOLUTION * (1 + 1e-6):",
     "if width > 4 * RESOLUTION * (1 + 1e-6):",
     "pre-selection cell search allowed to end 0.5 mV wide"),
    ("model/simulate.py",
     "if width > RESOLUTION * (1 + 1e-6):",
     "if width > 4 * RESOLUTION * (1 + 1e-6):",
     "model search allowed to end 0.5 mV wide"),
    ("model/simulate.py",
     'f"$trig_enroll_{word} + $dc_read_{word} - $dc_{word}",',
     'f"$trig_enroll_{word} - $dc_read_{word} + $dc_{word}",',
     "model read search moved against the DC point's move"),
    ("model/simulate.py",
     "let beyond = $direction * above",
     "let beyond = -$direction * above",
     "model search widened after its bracket held"),
    ("benches/post/preselect.py",
     "print(f\"tail_ua_min = {sweep['tail_ua'].min():.3f}\")",
     "print(f\"tail_ua_min = {sweep['tail_ua'].max():.3f}\")",
     "tail_ua_min taken as the maximum"),
    ("benches/post/preselect.py",
     "print(f\"tail_vds_min_v = {sweep['tail_v'].min():.4f}\")",
     "print(f\"tail_vds_min_v = {sweep['tail_v'].max():.4f}\")",
     "tail_vds_min_v taken as the maximum"),
    ("benches/post/preselect.py",
     "print(f\"diode_node_move_mv = {movement_mv(sweep['diode_v']):.4f}\")",
     "print(f\"diode_node_move_mv = {2 * movement_mv(sweep['diode_v']):.4f}\")",
     "diode movement doubled"),
    ("benches/post/preselect.py",
     'print(f"offset_plus7_mv = {offset[-1]:.4f}")',
     'print(f"offset_plus7_mv = {-offset[0]:.4f}")',
     "offset_plus7_mv taken from the negated first code"),
    ("benches/post/sense.py",
     "level = value_at(waves, dout, start + READ_PERIOD - 2e-9)",
     "level = value_at(waves, dout, start + READ_PERIOD - 7e-9)",
     "bit sampled at 93 ns in place of 98 ns"),
    ("benches/post/bias_loop.py",
     'print(f"dc_loop_gain_db = {20 * np.log10(abs(loop[0])):.2f}")',
     'print(f"dc_loop_gain_db = {40 * np.log10(abs(loop[0])):.2f}")',
     "DC loop gain doubled in dB"),
    ("benches/post/wake_up.py",
     "return settled, max(settled, ends[-1] - falls[0])",
     "return settled, max(settled, ends[0] - falls[0])",
     "wake-up taken at the end of the first read alone"),
    ("benches/post/wake_up.py",
     "settled = settle_time(time, reference) - falls[0]",
     "settled = settle_time(time, reference)",
     "wake-up timed from the start of the run"),
    ("benches/post/wake_up.py",
     "falls = crossings(time, pd, level, rising=False)",
     "falls = crossings(time, pd, level, rising=True)",
     "wake-up timed from a rise of pd"),
    ("benches/post/startup.py",
     "def check_running(reference, target, tolerance=0.05):",
     "def check_running(reference, target, tolerance=0.10):",
     "start-up running tolerance doubled"),
    ("benches/post/read.py",
     "stop = edges[-1] + (READ_NS - TRIGGER_NS) * 1e-9",
     "stop = edges[-1] + (READ_NS - TRIGGER_NS - 10) * 1e-9",
     "read current window ends 10 ns early"),
    ("model/block.py",
     "return (offset + forced_mv + noise > 0).astype(np.uint8)",
     "return (offset - forced_mv + noise > 0).astype(np.uint8)",
     "forced offset of a read with its sign swapped"),
    ("model/block.py",
     "if stable.sum() >= KEEP:",
     "if stable.sum() > KEEP:",
     "enrollment wants 33 stable cells"),
    ("model/block.py",
     "gain = (gm_us / g_us) * (1.0 - math.exp(-rate))",
     "gain = (gm_us / g_us) * (1.0 - math.exp(-2.0 * rate))",
     "amplify time constant halved"),
    ("model/block.py",
     "cell_tempco = tempco_unit * parameters.cell_tempco_uv_per_k * 1e-3",
     "cell_tempco = tempco_unit * parameters.cell_tempco_uv_per_k * 2e-3",
     "own temperature coefficient doubled"),
    ("model/block.py",
     "noise = parameters.read_noise_mv[temp]",
     "noise = 2 * parameters.read_noise_mv[temp]",
     "read noise doubled"),
    ("model/block.py",
     "reads[code] = read(offset, code * parameters.step_mv, parameters.enroll_noise_mv, generator, REPEATS)",
     "reads[code] = read(offset, code, parameters.enroll_noise_mv, generator, REPEATS)",
     "forced offset of enrollment taken as the code, without the step"),
    ("model/block.py",
     "return (sigma * math.sqrt(freedom / chi2_quantile(1.0 - tail, freedom)),",
     "return (sigma * math.sqrt(freedom / chi2_quantile(tail, freedom)),",
     "sigma interval's low end taken from the lower quantile"),
    ("model/block.py",
     "+ k * math.log(share) + (trials - k) * math.log1p(-share) for k in range(events + 1)]",
     "+ k * math.log(share) + (trials - k) * math.log1p(-share) for k in range(events)]",
     "binomial bound summed without its last term"),
    ("model/block.py",
     "if errors[above] > limit:",
     "if errors[above] >= 0.5 * limit:",
     "drift margin taken at half the limit"),
    ("model/block.py",
     "cell_sigma_mv=sigma_interval(parameters.cell_sigma_mv, samples, confidence)[0],",
     "cell_sigma_mv=sigma_interval(parameters.cell_sigma_mv, samples, confidence)[1],",
     "pessimistic cell sigma taken at the high end"),
    ("benches/block_model.py",
     "UNMASKED_ERROR_PCT = 5.0",
     "UNMASKED_ERROR_PCT = 2.5",
     "drift calibrated to half the silicon's error"),
    ("model/simulate.py",
     "step = (forced_plus7_mv - forced_minus7_mv) / 14.0",
     "step = (forced_plus7_mv - forced_minus7_mv) / 7.0",
     "pre-selection step doubled"),
    ("model/simulate.py",
     '"sa_sigma_mv": float(np.std(column("sa_mv"), ddof=1)),',
     '"sa_sigma_mv": float(np.std(column("cell_mv"), ddof=1)),',
     "sense amplifier sigma taken from the cell offsets"),
    ("benches/model_agreement.py",
     "errors[code] = 100.0 * abs(predictions[code] - value) / abs(value)",
     "errors[code] = 100.0 * abs(predictions[code] - value) / abs(predictions[code])",
     "agreement referred to the model in place of the transient"),
    ("benches/model_agreement.py",
     "return max(errors.values()), errors",
     "return min(errors.values()), errors",
     "agreement taken from the better code"),
    ("flow/run_flow.py",
     "return drc[-1], antenna[-1]",
     "return drc[0], antenna[-1]",
     "routing violations taken after the first iteration"),
    ("flow/run_flow.py",
     "slacks[key] = min(slacks.get(key, math.inf), slack)",
     "slacks[key] = slack",
     "slack of a corner taken from its last path group"),
    ("flow/run_flow.py",
     'expected = required - arrival if check == "setup" else arrival - required',
     "expected = required - arrival",
     "hold rows checked with the sign of setup"),
    ("flow/run_flow.py",
     """print(f"hold_slack_ns = {min(slacks[corner, 'hold'] for corner in CORNERS):.4f}")""",
     """print(f"hold_slack_ns = {max(slacks[corner, 'hold'] for corner in CORNERS):.4f}")""",
     "hold slack taken from the better corner"),
    ("benches/post/supply_step.py",
     "SETTLE_NS = 700.0",
     "SETTLE_NS = 350.0",
     "settling time before a settled read halved"),
    ("benches/post/supply_step.py",
     "SPREAD_LIMIT_PCT = 2.5",
     "SPREAD_LIMIT_PCT = 1.25",
     "spread allowed among settled reads halved"),
    ("benches/post/supply_step.py",
     "worst = int(np.argmax(errors))",
     "worst = int(np.argmin(errors))",
     "supply step error taken from the best read"),
    ("benches/post/supply_step.py",
     "share = min(max((supply - low) / (high - low), 0.0), 1.0)",
     "share = min(max((high - supply) / (high - low), 0.0), 1.0)",
     "settled values of the two supply ends swapped"),
    ("benches/post/supply_step.py",
     "forced = np.interp(triggers, time, wave[REF_P] - wave[REF_N])",
     "forced = np.interp(triggers, time, wave[REF_N] - wave[REF_P])",
     "forced offset taken with the wrong sign"),
    ("benches/post/supply_step.py",
     "bits = read_bits(time, wave[OUTPUT], np.interp(ends, time, wave[SUPPLY]), ends)",
     "bits = read_bits(time, wave[OUTPUT], np.interp(ends, time, wave[SUPPLY]), triggers)",
     "supply step bits taken as trig rises, before the latch has the bit"),
    ("benches/post/supply_step.py",
     "return sum(1 for code, bit in zip(codes, bits) if bit != int(code > 0))",
     "return sum(1 for code, bit in zip(codes, bits) if bit != int(code < 0))",
     "supply step bits judged against the opposite sign"),
    ("benches/post/supply_step.py",
     "magnitude = high[1] * 1 + high[2] * 2 + high[3] * 4",
     "magnitude = high[1] * 4 + high[2] * 2 + high[3] * 1",
     "code magnitude pins read in reverse order"),
    ("benches/post/population.py",
     "return falls",
     "return rises",
     "population bits taken as trig rises, before the latch has the bit"),
    ("benches/post/population.py",
     "return (share >= LOGIC_HIGH).astype(int)",
     "return (share < LOGIC_HIGH).astype(int)",
     "population bits inverted"),
    ("benches/post/population.py",
     'print(f"ones_fraction = {bits.mean():.4f}")',
     'print(f"ones_fraction = {bits.sum() / 24:.4f}")',
     "ones fraction over half the reads"),
    ("benches/post/bias_step.py",
     "times = (FIRST_SAMPLE_NS + SAMPLE_NS * np.arange(count)) * 1e-9",
     "times = (FIRST_SAMPLE_NS - 50 + SAMPLE_NS * np.arange(count)) * 1e-9",
     "bias step sampled in the middle of each code"),
    ("benches/post/bias_step.py",
     "forced = np.interp(times, time, wave[REF_P] - wave[REF_N])",
     "forced = np.interp(times, time, wave[REF_N] - wave[REF_P])",
     "bias step offset taken with the wrong sign"),
    ("benches/post/bias_step.py",
     "worst = int(np.argmax(errors))",
     "worst = int(np.argmin(errors))",
     "bias step error taken from the best sample"),
    ("doc/budget.py",
     'times = [path.lstat().st_mtime for path in folder.rglob("*") if path.is_symlink() or path.is_file()]',
     'times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_symlink() or path.is_file()]',
     "a link timed by the file that it points to"),
    ("doc/budget.py",
     "total += stop - end",
     "total += stop - start",
     "overlapping intervals counted twice in the union"),
    ("doc/budget.py",
     "return stop - start - union_length(spans) + inside",
     "return stop - start",
     "processes of a pool counted as one"),
    ("doc/budget.py",
     "inside = sum(stop_ - start_ for start_, stop_ in spans if stop_ > start_)",
     "inside = sum(core_seconds(child) for child in children)",
     "folders of a tool's output tree counted as processes"),
    ("doc/budget.py",
     "simulated = min(sum(core_seconds(run) for run in runs), copy_cores(folder) * union_length(spans))",
     "simulated = sum(core_seconds(run) for run in runs)",
     "fault's runs that waited for a core counted as running"),
    ("doc/budget.py",
     "if stop <= start:",
     "if stop < start:",
     "run whose files all carry one time taken as a run of no time"),
    ("doc/budget.py",
     'rows.append(("spec", bench, len(runs), sum(core_seconds(run) for run in runs)))',
     'rows.append(("spec", bench, len(runs), max(core_seconds(run) for run in runs)))',
     "bench time taken from its longest run"),
    ("doc/budget.py",
     "serial = copy - union_length(spans)",
     "serial = copy",
     "fault's bench runs counted twice"),
    ("doc/budget.py",
     "value = seconds / 60",
     "value = seconds / 30",
     "core-minutes printed as half-minutes"),
]

# The logic benches are left out, since no mutation touches the RTL
PYTEST = [sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", "tests",
          "--ignore=tests/test_read_ctrl.py", "--ignore=tests/test_sequencer.py"]


def copy_tree(folder):
    """Copy the scripts and tests into a scratch folder."""
    for part in ("benches", "doc", "flow", "model", "tests"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))


def apply(folder, path, original, mutated):
    """Replace the one line whose text is `original`, keeping its indentation."""
    target = folder / path
    lines = target.read_text().splitlines(keepends=True)
    matches = [index for index, line in enumerate(lines) if line.strip() == original]
    if len(matches) != 1:
        raise RuntimeError(f"{path}: line '{original}' found {len(matches)} times, expected once")
    index = matches[0]
    indent = lines[index][:len(lines[index]) - len(lines[index].lstrip())]
    lines[index] = indent + mutated + "\n"
    target.write_text("".join(lines))


def run_pytest(folder):
    """Run the tests in a scratch folder and return the first failed test, or None."""
    # Hold numpy to one thread, so that each worker uses one core
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", OMP_NUM_THREADS="1",
                       OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")
    result = subprocess.run(PYTEST, cwd=folder, capture_output=True, text=True, env=environment)
    if result.returncode == 0:
        return None
    failed = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("FAILED ")]
    if result.returncode != 1 or not failed:
        raise RuntimeError(f"pytest exited with {result.returncode} in {folder}:\n{result.stdout}{result.stderr}")
    return failed[0]


def judge(mutation):
    path, original, mutated, _ = mutation
    with tempfile.TemporaryDirectory(prefix="mutation") as scratch:
        folder = Path(scratch)
        copy_tree(folder)
        apply(folder, path, original, mutated)
        return run_pytest(folder)


def main():
    started = time.monotonic()

    # Check the unmutated tree first, so that a failure means the mutation
    print(f"mutations: {len(MUTATIONS)} listed, running the unmutated tests first", flush=True)
    with tempfile.TemporaryDirectory(prefix="mutation") as scratch:
        copy_tree(Path(scratch))
        failed = run_pytest(Path(scratch))
        if failed:
            raise RuntimeError(f"{failed} fails without any mutation")

    # Run each mutation in its own copy
    caught = 0
    with ThreadPoolExecutor(WORKERS) as pool:
        for (path, _, _, description), failed in zip(MUTATIONS, pool.map(judge, MUTATIONS)):
            if failed:
                caught += 1
                print(f"caught  {Path(path).name}: {description}, by {failed}", flush=True)
            else:
                print(f"missed  {Path(path).name}: {description} (listed miss)", flush=True)

    minutes = (time.monotonic() - started) / 60
    print(f"mutations: {caught} of {len(MUTATIONS)} caught, {len(MUTATIONS) - caught} missed, {minutes:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as error:
        print(f"mutations: {error}", file=sys.stderr)
        sys.exit(1)
