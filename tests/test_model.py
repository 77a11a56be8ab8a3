# Block model equations and parameter reading

import dataclasses
import math
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import block, sequencer_cases, simulate  # noqa: E402
import model_agreement  # noqa: E402

CASES = ROOT / "tests" / "cases"


def parameters(**changes):
    """Quiet parameters: no noise, no drift, a 1 mV step."""
    values = dict(
        cell_sigma_mv=20.0, sa_mean_mv=0.0, sa_sigma_mv=0.0, step_mv=1.0, enroll_noise_mv=0.0,
        read_noise_mv={temp: 0.0 for temp in block.READ_TEMPS},
        cell_shift_mv={temp: (0.0, 0.0) for temp in block.READ_TEMPS},
        sa_shift_mv={temp: (0.0, 0.0) for temp in block.READ_TEMPS},
        cell_tempco_uv_per_k=0.0,
    )
    values.update(changes)
    return block.Parameters(**values)


def enroll_offsets(offsets, quiet):
    population = sequencer_cases.forced_population(offsets)
    reads = block.enrollment_reads(population, quiet, seed=5)
    return population, block.enroll(reads, population.blocks)


# Known answers
def test_far_offsets_give_no_mask_and_no_error():
    quiet = parameters()
    offsets = np.where(np.arange(block.CELLS) % 2, 30.0, -30.0)[None, :].repeat(3, axis=0)
    population, (steps, masks, keys) = enroll_offsets(offsets, quiet)
    assert list(steps) == [7, 7, 7]
    assert not masks.any()
    assert np.array_equal(keys, (offsets > 0).astype(np.uint8))
    with_own, without_own, erring = block.error_after_masking(population, quiet, steps, masks, keys, 1, 10)
    assert all(count == 0 for count in erring.values())
    assert all(value == 0.0 for value in with_own.values())
    assert all(value == 0.0 for value in without_own.values())


def test_cells_inside_the_step_are_masked():
    quiet = parameters()
    offsets = np.full((1, block.CELLS), 20.0)
    offsets[0, :10] = 3.0
    offsets[0, 10:16] = -3.0
    _, (steps, masks, keys) = enroll_offsets(offsets, quiet)
    assert steps[0] == 7
    assert masks[0, :16].all() and not masks[0, 16:].any()


def test_step_drops_until_32_cells_stay():
    quiet = parameters()
    offsets = np.full((1, block.CELLS), 20.0)
    offsets[0, :17] = 3.5
    _, (steps, masks, keys) = enroll_offsets(offsets, quiet)
    assert steps[0] == 3
    assert not masks.any()
    assert keys[0].all()


def test_block_without_32_stable_cells_fails():
    quiet = parameters()
    offsets = np.full((1, block.CELLS), 20.0)
    offsets[0, :17] = 0.4
    _, (steps, masks, _) = enroll_offsets(offsets, quiet)
    assert steps[0] == 0
    assert masks[0].all()


# Closed-form errors of single terms
def phi(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def far_block(offset_mv=20.0, blocks=50):
    return sequencer_cases.forced_population(np.full((blocks, block.CELLS), offset_mv))


def single_read_errors(population, chosen, reads=20):
    steps, masks, keys = block.enroll(block.enrollment_reads(population, chosen, 1), population.blocks)
    assert set(steps.tolist()) == {7} and not masks.any()
    with_own, _, _ = block.error_after_masking(population, chosen, steps, masks, keys, 2, reads)
    return with_own


@pytest.mark.parametrize("sigma", [10.0, 20.0])
def test_read_noise_error_closed_form(sigma):
    chosen = parameters(read_noise_mv={temp: sigma for temp in block.READ_TEMPS})
    errors = single_read_errors(far_block(), chosen)
    for temp in block.READ_TEMPS:
        assert errors[temp] == pytest.approx(100.0 * phi(-20.0 / sigma), rel=0.08)


@pytest.mark.parametrize("tempco", [150.0, 300.0])
def test_own_tempco_error_closed_form(tempco):
    chosen = parameters(cell_tempco_uv_per_k=tempco)
    population = far_block(blocks=400)
    population.cell_tempco = np.random.default_rng(4).normal(0.0, tempco * 1e-3, population.cell.shape)
    errors = single_read_errors(population, chosen, reads=1)
    assert errors[110.0] == pytest.approx(100.0 * phi(-20.0 / (83.0 * tempco * 1e-3)), rel=0.1)
    assert errors[-40.0] == pytest.approx(100.0 * phi(-20.0 / (67.0 * tempco * 1e-3)), rel=0.1)
    assert errors[27.0] == 0.0


@pytest.mark.parametrize("sigma", [0.5, 1.0])
def test_enrollment_noise_masks_as_the_equations_say(sigma):
    chosen = parameters(enroll_noise_mv=sigma)
    population = far_block(offset_mv=8.0, blocks=100)
    reads = block.enrollment_reads(population, chosen, 3)
    both = np.concatenate((reads[7], reads[-7]))
    masked = 1.0 - np.all(both == both[0], axis=0).mean()

    # The read at -7 sees 1 mV, and one wrong read in 16 masks the cell
    expected = 1.0 - (1.0 - phi(-1.0 / sigma)) ** 16
    assert masked == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("name, value", [("cell_sigma_mv", 30.0), ("sa_sigma_mv", 3.0), ("sa_mean_mv", -2.0),
                                         ("cell_tempco_uv_per_k", 40.0)])
def test_population_draws_follow_their_parameters(name, value):
    drawn = block.draw_population(parameters(**{name: value}), blocks=2000, seed=5)
    if name == "cell_sigma_mv":
        assert np.std(drawn.cell) == pytest.approx(value, rel=0.03)
    elif name == "sa_sigma_mv":
        assert np.std(drawn.sa) == pytest.approx(value, rel=0.05)
    elif name == "sa_mean_mv":
        assert np.mean(drawn.sa) == pytest.approx(value, abs=0.01)
    else:
        assert np.std(drawn.cell_tempco) == pytest.approx(value * 1e-3, rel=0.03)


@pytest.mark.parametrize("mean, rms", [(0.0, 2.0), (-3.0, 1.0)])
def test_simulated_shift_draws_follow_their_parameters(mean, rms):
    shift = {temp: (mean, rms) if temp == 110.0 else (0.0, 0.0) for temp in block.READ_TEMPS}
    drawn = block.draw_population(parameters(cell_shift_mv=shift, sa_shift_mv=shift), blocks=2000, seed=6)
    assert np.mean(drawn.cell_shift[110.0]) == pytest.approx(mean, abs=0.02)
    assert np.std(drawn.cell_shift[110.0]) == pytest.approx(rms, rel=0.03)
    assert np.mean(drawn.sa_shift[110.0]) == pytest.approx(mean, abs=0.1)
    assert np.std(drawn.sa_shift[110.0]) == pytest.approx(rms, rel=0.05)
    assert np.std(drawn.cell_shift[-40.0]) == 0.0


def test_step_scales_the_forced_offset():
    chosen = parameters(step_mv=0.8)
    offsets = np.full((1, block.CELLS), 20.0)
    offsets[0, :17] = 2.6
    _, (steps, masks, _) = enroll_offsets(offsets, chosen)
    assert steps[0] == 3
    assert not masks.any()


def test_upper_bound_known_answers():
    assert block.upper_bound(0, 1000) == pytest.approx(1.0 - 0.05 ** (1.0 / 1000.0), rel=1e-6)
    assert block.upper_bound(0, 1000) == pytest.approx(0.003, rel=0.01)
    assert block.upper_bound(1, 1000) == pytest.approx(0.00474, rel=0.01)
    with pytest.raises(ValueError):
        block.upper_bound(3, 2)


# Signs of the forced offset
@pytest.mark.parametrize("offset, forced, bit", [(-3.0, 5.0, 1), (3.0, -5.0, 0), (3.0, 1.0, 1), (-3.0, -1.0, 0)])
def test_forced_offset_sign(offset, forced, bit):
    generator = np.random.default_rng(1)
    bits = block.read(np.array([[offset]]), forced, 0.0, generator, 4)
    assert (bits == bit).all()


def test_key_follows_the_sign_of_the_offset():
    quiet = parameters()
    offsets = np.full((1, block.CELLS), 20.0)
    offsets[0, 0] = -2.5
    offsets[0, 1] = 2.5
    offsets[0, 2:18] = 0.2
    _, (steps, masks, keys) = enroll_offsets(offsets, quiet)
    assert steps[0] == 2
    assert not masks[0, :2].any()
    assert keys[0, 0] == 0 and keys[0, 1] == 1


# A sigma moves the masked share as the equations say
@pytest.mark.parametrize("sigma", [40.0, 80.0])
def test_masked_share_follows_the_cell_sigma(sigma):
    quiet = parameters(cell_sigma_mv=sigma)
    result = block.run(quiet, blocks=400, seed=11, reads_per_temp=1)
    assert set(result.steps.tolist()) == {7}
    expected = 100.0 * math.erf(7.0 / (sigma * math.sqrt(2.0)))
    assert result.masked_pct == pytest.approx(expected, rel=0.08)


def test_noise_masks_more_cells():
    quiet = block.run(parameters(cell_sigma_mv=40.0), blocks=200, seed=3, reads_per_temp=1)
    noisy = block.run(parameters(cell_sigma_mv=40.0, enroll_noise_mv=2.0), blocks=200, seed=3, reads_per_temp=1)
    assert noisy.masked_pct > quiet.masked_pct + 1.0


# Drift and the error after masking
def test_own_drift_term_counts_only_when_asked():
    drifting = parameters(cell_sigma_mv=40.0, cell_tempco_uv_per_k=200.0)
    result = block.run(drifting, blocks=100, seed=4, reads_per_temp=1)
    assert result.error_pct[110.0] > 1.0
    assert result.error_pct[-40.0] > 1.0
    assert result.error_pct[27.0] == 0.0
    assert all(value == 0.0 for value in result.error_no_own_pct.values())


def test_masking_lowers_the_error():
    drifting = parameters(cell_sigma_mv=20.0, cell_tempco_uv_per_k=15.0, enroll_noise_mv=0.5,
                          read_noise_mv={temp: 0.5 for temp in block.READ_TEMPS})
    result = block.run(drifting, blocks=100, seed=9, reads_per_temp=5)
    assert result.error_unmasked_pct[110.0] > 1.0
    assert result.error_pct[110.0] < 0.2 * result.error_unmasked_pct[110.0]


def test_drift_grows_with_the_temperature_distance():
    drifting = parameters(cell_sigma_mv=40.0, cell_tempco_uv_per_k=100.0)
    result = block.run(drifting, blocks=200, seed=6, reads_per_temp=1)
    assert result.error_pct[110.0] > result.error_pct[-40.0] > 0.0
    assert result.worst_temp == 110.0


@pytest.mark.parametrize("hot, cold, worst", [(0.5, 0.2, 110.0), (0.2, 0.5, -40.0)])
def test_worst_temperature_in_both_orders(hot, cold, worst):
    result = block.Result({-40.0: cold, 27.0: 0.0, 110.0: hot}, {}, {}, 0.0, np.array([7]), [], 0.5, 32)
    assert result.worst_temp == worst


def test_sense_amplifier_shift_moves_the_whole_block():
    shifted = parameters(cell_sigma_mv=40.0, sa_shift_mv={-40.0: (0.0, 0.0), 27.0: (0.0, 0.0), 110.0: (-8.0, 0.0)})
    result = block.run(shifted, blocks=100, seed=8, reads_per_temp=1)
    assert result.error_pct[110.0] > 0.5
    assert result.error_no_own_pct[110.0] == result.error_pct[110.0]


# Amplified output before the trigger
def test_amplified_output_known_answer():
    value = block.amplified_output(40.0, 1.5, 150.0, 80.0, 5.0)
    assert value == pytest.approx(5.0 * (40.0 / 1.5) * (1.0 - math.exp(-0.8)), rel=1e-9)
    assert value == pytest.approx(73.43, abs=0.01)
    assert block.amplified_output(40.0, 1.5, 150.0, 80.0, -5.0) == pytest.approx(-value)


def test_amplified_output_without_conductance_integrates():
    assert block.amplified_output(40.0, 0.0, 160.0, 80.0, 1.0) == pytest.approx(20.0)


def test_amplified_output_refuses_bad_input():
    with pytest.raises(ValueError):
        block.amplified_output(40.0, float("nan"), 150.0, 80.0, 5.0)
    with pytest.raises(ValueError):
        block.amplified_output(40.0, 1.5, 0.0, 80.0, 5.0)


# Own drift term from the flip share
def test_tempco_ratio_inverts_the_flip_share():
    ratio = block.tempco_ratio(0.034, -40.0, 120.0, 25.0)
    assert block.flip_share(ratio, -40.0, 120.0, 25.0) == pytest.approx(0.034, rel=1e-6)
    assert ratio == pytest.approx(0.1068 / 160.0, rel=0.03)
    assert block.tempco_ratio(0.068, -40.0, 120.0, 25.0) == pytest.approx(2.0 * ratio, rel=0.03)


def test_tempco_ratio_refuses_a_share_out_of_range():
    with pytest.raises(ValueError):
        block.tempco_ratio(0.6, -40.0, 120.0, 25.0)


# Missing or garbled parameters
@pytest.mark.parametrize("change", [
    {"cell_sigma_mv": float("nan")},
    {"sa_sigma_mv": -1.0},
    {"step_mv": 0.0},
    {"cell_tempco_uv_per_k": "13"},
    {"read_noise_mv": {-40.0: 0.5, 27.0: 0.5}},
    {"sa_shift_mv": {-40.0: (0.0, -0.1), 27.0: (0.0, 0.0), 110.0: (0.0, 0.1)}},
    {"cell_shift_mv": {-40.0: 0.1, 27.0: 0.0, 110.0: 0.1}},
])
def test_bad_parameter_fails(change):
    with pytest.raises(ValueError):
        parameters(**change)


def test_parameter_record_reads(tmp_path):
    loaded = sequencer_cases.load_parameters(CASES / "model_parameters_tt.toml")
    assert loaded.cell_sigma_mv > 10.0
    assert set(loaded.read_noise_mv) == set(block.READ_TEMPS)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("cell_sigma_mv", "cell_sigma"),
    lambda text: text.replace('"110" = ', '"100" = '),
    lambda text: text.replace("step_mv = ", "step_mv = = "),
])
def test_garbled_parameter_record_fails(tmp_path, edit):
    path = tmp_path / "garbled.toml"
    path.write_text(edit((CASES / "model_parameters_tt.toml").read_text()))
    with pytest.raises(ValueError):
        sequencer_cases.load_parameters(path)


def test_missing_parameter_record_fails(tmp_path):
    with pytest.raises(ValueError):
        sequencer_cases.load_parameters(tmp_path / "absent.toml")


# Sequencer cases
def test_sequencer_cases_reach_every_step(tmp_path):
    names = sequencer_cases.write_cases(tmp_path, sequencer_cases.load_parameters(CASES / "model_parameters_tt.toml"))
    forced = [name for name in names if name.startswith("forced")]
    assert len(forced) == 8
    for step in range(1, 8):
        mask, chosen, failed = (tmp_path / f"forced_step{step}.expect").read_text().split()
        assert int(chosen) == step and failed == "0"
        assert bin(int(mask, 16)).count("1") <= 16
    mask, chosen, failed = (tmp_path / "forced_fail.expect").read_text().split()
    assert chosen == "0" and failed == "1" and bin(int(mask, 16)).count("1") >= 17
    assert len((tmp_path / "typical_00.reads.hex").read_text().split()) == 48 * 15


def test_answer_table_holds_the_reads(tmp_path):
    quiet = parameters()
    offsets = np.full((1, block.CELLS), 20.0)
    offsets[0, 5] = -2.5
    population = sequencer_cases.forced_population(offsets)
    reads = sequencer_cases.all_reads(population, quiet, 3)
    sequencer_cases.write_block(tmp_path, "one", reads, 0, 7, np.zeros(block.CELLS, dtype=bool), False)
    words = (tmp_path / "one.reads.hex").read_text().split()
    assert words[5 * 15 + (2 + 7)] == "0000"
    assert words[5 * 15 + (3 + 7)] == "ffff"
    assert words[0 * 15 + (-7 + 7)] == "ffff"


# Simulation results
def test_conductance_and_capacitance_known_answers():
    assert simulate.net_conductance_us(1.0 / 1.5e-6) == pytest.approx(1.5)
    impedance = 1.0 / (2.0 * math.pi * 1e8 * 135e-15)
    assert simulate.side_capacitance_ff(impedance, 1e8) == pytest.approx(135.0)
    with pytest.raises(simulate.SimulationError):
        simulate.net_conductance_us(-2e5)


def test_pre_selection_step_known_answer():
    assert simulate.pre_selection_step(7.0, -7.0) == pytest.approx(1.0)
    assert simulate.pre_selection_step(5.6, -5.6) == pytest.approx(0.8)
    with pytest.raises(simulate.SimulationError):
        simulate.pre_selection_step(-7.0, 7.0)


def test_sample_offsets_known_answer():
    # Cell -20 mV and amplifier +1 mV at enrollment, amplifier +1.5 mV and cell -19 mV at 110 C
    balances = {("enroll", "straight"): 0.019, ("enroll", "crossed"): -0.021,
                ("read2", "straight"): 0.0175, ("read2", "crossed"): -0.0205,
                ("read0", "straight"): 0.019, ("read0", "crossed"): -0.021}
    result = simulate.sample_offsets(balances)
    assert result["cell_mv"] == pytest.approx(-20.0)
    assert result["sa_mv"] == pytest.approx(1.0)
    assert result["cell_shift_110"] == pytest.approx(1.0)
    assert result["sa_shift_110"] == pytest.approx(0.5)
    assert result["cell_shift_-40"] == 0.0 and result["cell_shift_27"] == 0.0


def test_printed_value_is_read_and_missing_one_fails():
    output = "pair_gm_us = 5.388e+01\nnet_g_us = 1.39\n"
    assert simulate.printed(output, "pair_gm_us") == pytest.approx(53.88)
    with pytest.raises(simulate.SimulationError):
        simulate.printed(output, "side_c_ff")
    with pytest.raises(simulate.SimulationError):
        simulate.printed("side_c_ff = nan\n", "side_c_ff")


def test_corner_needs_signoff_environment(tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.Corner({"SIGNOFF_CORNER": "tt"})
    with pytest.raises(simulate.SimulationError):
        simulate.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                         "SIGNOFF_HEADER": str(tmp_path / "none"), "SIGNOFF_NETLIST": str(tmp_path / "none"),
                         "SIGNOFF_DIR": str(tmp_path)})


def write_trace(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return simulate.read_trace(path)


def test_triggered_balance_known_answer(tmp_path):
    reads = write_trace(tmp_path / "trace.txt", [
        "trig_enroll_straight 0.020 0.0 0.001",
        "trig_enroll_straight 0.022 1.8 0.030",
        "trig_enroll_straight 0.0215 0.0 0.015",
        "trig_enroll_straight 0.021625 1.8 0.017",
        "trig_enroll_crossed 0.020 0.0 0.001",
        "trig_enroll_crossed 0.019875 1.8 0.030",
    ])
    assert simulate.triggered_balance(reads, "trig_enroll_straight", 1.8) == pytest.approx(0.0215625)
    assert simulate.triggered_balance(reads, "trig_enroll_crossed", 1.8) == pytest.approx(-0.0199375)


def test_triggered_balance_with_one_bit_fails(tmp_path):
    reads = write_trace(tmp_path / "trace.txt", [
        "trig_read0_straight 0.020 0.0 0.001",
        "trig_read0_straight 0.021 0.0 0.015",
    ])
    with pytest.raises(simulate.SimulationError, match="no bracket"):
        simulate.triggered_balance(reads, "trig_read0_straight", 1.8)
    with pytest.raises(simulate.SimulationError, match="no triggered reads"):
        simulate.triggered_balance(reads, "trig_read1_straight", 1.8)


def test_triggered_balance_coarser_than_the_resolution_fails(tmp_path):
    reads = write_trace(tmp_path / "trace.txt", [
        "trig_read0_crossed 0.0200 0.0 0.001",
        "trig_read0_crossed 0.0197 1.8 0.015",
    ])
    with pytest.raises(simulate.SimulationError, match="coarser"):
        simulate.triggered_balance(reads, "trig_read0_crossed", 1.8)
    reads = write_trace(tmp_path / "trace.txt", [
        "trig_read0_crossed 0.020 0.0 0.001",
        "trig_read0_crossed 0.019875 1.8 0.015",
    ])
    assert simulate.triggered_balance(reads, "trig_read0_crossed", 1.8) == pytest.approx(-0.0199375)


@pytest.mark.parametrize("line", ["trig_enroll_straight 0.02 1.8", "trig_other_straight 0.02 1.8 0.1",
                                  "trig_enroll_straight 0.02 x 0.1", "trig_enroll_crossed 0.02 nan 0.1"])
def test_garbled_trace_fails(tmp_path, line):
    with pytest.raises(simulate.SimulationError):
        write_trace(tmp_path / "trace.txt", [line])


def test_spreads_known_answer():
    samples = []
    for cell, sa, shift in ((10.0, 1.0, 0.3), (-10.0, -1.0, -0.1), (20.0, 3.0, 0.1)):
        sample = {"cell_mv": cell, "sa_mv": sa}
        for temp in block.READ_TEMPS:
            sample[f"cell_shift_{temp:g}"] = 0.0
            sample[f"sa_shift_{temp:g}"] = shift if temp == 110.0 else 0.0
        samples.append(sample)
    values = simulate.spreads(samples)
    assert values["cell_sigma_mv"] == pytest.approx(np.std([10, -10, 20], ddof=1))
    assert values["sa_mean_mv"] == pytest.approx(1.0)
    assert values["sa_sigma_mv"] == pytest.approx(2.0)
    assert values["sa_shift_mv"][110.0] == pytest.approx((0.1, 0.2))
    with pytest.raises(simulate.SimulationError):
        simulate.spreads(samples[:1])


# Model agreement
def small_signal(**changes):
    values = {"pair_gm_us": 40.0, "net_g_us": 1.5, "side_c_ff": 150.0, "output_dc_mv": 0.0,
              "forced_plus5_mv": 5.0, "forced_minus5_mv": -5.0}
    values.update(changes)
    return values


def test_prediction_known_answer():
    predictions, offset = model_agreement.predict(small_signal(), (5, -5))
    assert offset == 0.0
    assert predictions[5] == pytest.approx(73.43, abs=0.01)
    assert predictions[-5] == pytest.approx(-73.43, abs=0.01)


def test_prediction_carries_the_block_offset():
    predictions, offset = model_agreement.predict(small_signal(output_dc_mv=26.6667), (5, -5))
    assert offset == pytest.approx(1.0, rel=1e-4)
    assert predictions[5] / predictions[-5] == pytest.approx(-6.0 / 4.0, rel=1e-4)


def test_prediction_of_a_latching_load_grows():
    predictions, _ = model_agreement.predict(small_signal(net_g_us=-1.5), (5, -5))
    assert predictions[5] == pytest.approx(5.0 * (40.0 / 1.5) * (math.exp(0.8) - 1.0), rel=1e-9)
    assert predictions[5] > 5.0 * 40.0 * 80.0 / 150.0


@pytest.mark.parametrize("plus, minus, worst", [(80.0, -73.43, 8.21), (73.43, -80.0, 8.21)])
def test_disagreement_takes_the_worse_code(plus, minus, worst):
    predictions = {5: 73.43, -5: -73.43}
    value, errors = model_agreement.disagreement(predictions, {5: plus, -5: minus})
    assert value == pytest.approx(worst, abs=0.01)
    assert min(errors.values()) == pytest.approx(0.0)


def test_disagreement_sees_a_swapped_sign():
    value, _ = model_agreement.disagreement({5: 73.43, -5: -73.43}, {5: -73.43, -5: 73.43})
    assert value == pytest.approx(200.0)


def test_disagreement_refuses_a_zero_output():
    with pytest.raises(ValueError):
        model_agreement.disagreement({5: 73.43}, {5: 0.0})


# Searches of a sample deck on a stand-in for the block, whose read flips where the sense
# amplifier input reaches a trigger term. The DC balance point moves with temperature as
# far as the trigger term.
SEARCH_STAND_IN = """* model search stand-in
Vdd vdd 0 1.8
Vlogic vdd_logic 0 1.8
Vstraight straight_in 0 1.8
Vcrossed crossed_in 0 0
Vin ref_p 0 dc 0
Bpolarity polarity 0 v = v(straight_in) > v(crossed_in) ? 1 : -1
Binput input 0 v = v(polarity) * (v(ref_p) + {cell}) + {amplifier}
Bmove move 0 v = {drift} * (temper - 27) * v(polarity)
Bterm term 0 v = {trigger} + v(move)
Bsens_p sens_p 0 v = 1.0 - 0.35 * tanh(40 * (v(input) - v(move)))
Bsens_n sens_n 0 v = 1.0 + 0.35 * tanh(40 * (v(input) - v(move)))
Bdout dout 0 v = time > 95e-9 ? (v(input) > v(term) ? v(vdd) : 0) : 0
"""


@pytest.mark.parametrize("cell, amplifier, trigger, drift", [
    (0.0123, -0.0011, -0.0003, 2e-6), (-0.0274, 0.0019, 0.0041, -9e-6),
])
def test_sample_searches_find_known_points(tmp_path, cell, amplifier, trigger, drift):
    print(f"cell {cell * 1e3} mV, sense amplifier {amplifier * 1e3} mV, trigger {trigger * 1e3} mV, "
          f"{drift * 1e6} uV/K on the cell")
    corner = types.SimpleNamespace(vdd=1.62)
    deck = SEARCH_STAND_IN.format(cell=cell, amplifier=amplifier, trigger=trigger, drift=drift)
    (tmp_path / "sample.sp").write_text(deck + simulate.sample_control(corner) + ".end\n")
    result = subprocess.run(["ngspice", "-b", "sample.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    assert "error" not in (result.stdout + result.stderr).lower()
    reads = simulate.read_trace(tmp_path / "sample_trace.txt")

    # A drift term of the straight switch's sign moves the cell part alone
    for index, temp in enumerate(block.READ_TEMPS):
        straight = simulate.triggered_balance(reads, f"trig_read{index}_straight", 1.62)
        crossed = simulate.triggered_balance(reads, f"trig_read{index}_crossed", 1.62)
        moved = drift * (temp - 27)
        assert straight == pytest.approx(trigger + moved - cell - amplifier, abs=0.063e-3)
        assert crossed == pytest.approx(trigger - moved + cell - amplifier, abs=0.063e-3)
    enroll = simulate.sample_offsets({
        (condition, switch): simulate.triggered_balance(reads, f"trig_{condition}_{switch}", 1.8 if condition == "enroll"
                                                        else 1.62)
        for condition in ("enroll", "read0", "read1", "read2") for switch in ("straight", "crossed")})
    assert enroll["cell_mv"] == pytest.approx(1e3 * cell, abs=0.063)
    assert enroll["sa_mv"] == pytest.approx(1e3 * (amplifier - trigger), abs=0.063)
    assert enroll["cell_shift_-40"] == pytest.approx(1e3 * drift * 67, abs=0.13)

    # Started near their answers, the searches stay short
    enrollment = sum(1 for read in reads if read["word"].startswith("trig_enroll"))
    assert enrollment <= 12
    assert len(reads) - enrollment == 6 * 2
