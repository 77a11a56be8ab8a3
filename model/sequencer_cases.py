# Enrollment cases for the sequencer bench

import argparse
import dataclasses
import sys
import tomllib
from pathlib import Path

import numpy as np

from model import block

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests" / "cases" / "model_parameters_tt.toml"
CODES = range(-7, 8)


def load_parameters(path):
    """Read a parameter record written from a model run."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    def by_temp(name, pairs):
        values = table.get(name)
        if not isinstance(values, dict):
            raise ValueError(f"{path}: {name} is missing")
        result = {}
        for temp in block.READ_TEMPS:
            key = f"{temp:g}"
            if key not in values:
                raise ValueError(f"{path}: {name} has no entry for {key} C")
            result[temp] = tuple(values[key]) if pairs else values[key]
        return result

    try:
        return block.Parameters(
            cell_sigma_mv=table["cell_sigma_mv"],
            sa_mean_mv=table["sa_mean_mv"],
            sa_sigma_mv=table["sa_sigma_mv"],
            step_mv=table["step_mv"],
            enroll_noise_mv=table["enroll_noise_mv"],
            read_noise_mv=by_temp("read_noise_mv", False),
            cell_shift_mv=by_temp("cell_shift_mv", True),
            sa_shift_mv=by_temp("sa_shift_mv", True),
            cell_tempco_uv_per_k=table["cell_tempco_uv_per_k"],
        )
    except KeyError as error:
        raise ValueError(f"{path}: {error.args[0]} is missing") from error


def forced_population(offsets_mv):
    """Make a population of given V_cell + V_sa for each block, with no drift."""
    cell = np.asarray(offsets_mv, dtype=float)
    blocks = cell.shape[0]
    still_cells = {temp: np.zeros_like(cell) for temp in block.READ_TEMPS}
    still_blocks = {temp: np.zeros(blocks) for temp in block.READ_TEMPS}
    return block.Population(cell, np.zeros(blocks), still_cells, still_blocks, np.zeros_like(cell))


def forced_offsets(step, seed):
    """Offsets, in steps, whose enrollment stops at the given step, or fails at step 0.

    Seventeen cells just above the step are masked one step higher, so that step
    keeps at most 31 cells. Five cells just inside the step are masked there too,
    so the mask differs from one step to the next. Step 7 gets 16 cells inside it
    and keeps exactly 32. Step 0 puts 17 cells inside the smallest step, which no
    step can keep.
    """
    generator = np.random.default_rng(seed)
    offsets = generator.uniform(10.0, 40.0, block.CELLS)
    chosen = generator.permutation(block.CELLS)
    if step == 7:
        offsets[chosen[:16]] = generator.uniform(0.2, 6.8, 16)
    elif step == 0:
        offsets[chosen[:17]] = generator.uniform(0.0, 0.3, 17)
    else:
        offsets[chosen[:17]] = step + 0.5
        offsets[chosen[17:22]] = step - 0.5
    return offsets * generator.choice((-1.0, 1.0), block.CELLS)


def write_block(folder, name, reads, index, step, mask, failed):
    """Write one block's answer table and the enrollment that the model made of it."""
    lines = []
    for address in range(block.CELLS):
        for code in CODES:
            bits = reads[code][:, index, address]
            word = sum(int(bit) << repeat for repeat, bit in enumerate(bits))
            lines.append(f"{word:04x}")
    (folder / f"{name}.reads.hex").write_text("\n".join(lines) + "\n")
    mask_word = sum(int(bit) << cell for cell, bit in enumerate(mask))
    (folder / f"{name}.expect").write_text(f"{mask_word:012x} {step} {int(failed)}\n")


def all_reads(population, parameters, seed):
    """Draw 16 reads of every cell at every code from -7 to +7."""
    reads = block.enrollment_reads(population, parameters, seed)
    generator = np.random.default_rng(seed + 7)
    offset = population.cell + population.sa[:, None]
    reads[0] = block.read(offset, 0.0, parameters.enroll_noise_mv, generator, block.REPEATS)
    return reads


def write_cases(folder, parameters, blocks=22, seed=2026):
    """Write the typical population's blocks and the forced populations, and return the case names."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = []

    # Typical population
    population = block.draw_population(parameters, blocks, seed)
    reads = all_reads(population, parameters, seed + 1)
    steps, masks, _ = block.enroll(reads, blocks)
    for index in range(blocks):
        name = f"typical_{index:02d}"
        write_block(folder, name, reads, index, steps[index], masks[index], steps[index] == 0)
        names.append(name)
    print(f"sequencer_cases: {blocks} typical blocks, steps {sorted(set(steps.tolist()))}")

    # Forced populations, one block for each step and one that fails
    quiet = dataclasses.replace(parameters, enroll_noise_mv=0.05 * parameters.step_mv)
    targets = list(block.STEPS) + [0]
    offsets = np.array([forced_offsets(step, seed + 100 + step) for step in targets]) * parameters.step_mv
    population = forced_population(offsets)
    reads = all_reads(population, quiet, seed + 200)
    steps, masks, _ = block.enroll(reads, len(targets))
    for index, target in enumerate(targets):
        if steps[index] != target:
            raise RuntimeError(f"forced population for step {target} enrolled at step {steps[index]}")
        name = f"forced_step{target}" if target else "forced_fail"
        write_block(folder, name, reads, index, steps[index], masks[index], steps[index] == 0)
        names.append(name)
    print(f"sequencer_cases: {len(targets)} forced blocks, steps {targets}")

    (folder / "cases.txt").write_text("\n".join(names) + "\n")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write enrollment cases for the sequencer bench")
    parser.add_argument("folder")
    parser.add_argument("--parameters", default=str(TYPICAL))
    arguments = parser.parse_args(argv)
    names = write_cases(arguments.folder, load_parameters(arguments.parameters))
    print(f"sequencer_cases: wrote {len(names)} cases to {arguments.folder}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError) as error:
        print(f"sequencer_cases: {error}", file=sys.stderr)
        sys.exit(1)
