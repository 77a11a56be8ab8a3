# Block model statistics and drift sweep

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import block  # noqa: E402
import block_model  # noqa: E402


def parameters(**changes):
    """Parameters with read noise and a drift, a 1 mV step."""
    values = dict(
        cell_sigma_mv=20.0, sa_mean_mv=0.0, sa_sigma_mv=1.0, step_mv=1.0, enroll_noise_mv=0.3,
        read_noise_mv={temp: 0.4 for temp in block.READ_TEMPS},
        cell_shift_mv={temp: (0.0, 0.1) for temp in block.READ_TEMPS},
        sa_shift_mv={temp: (0.0, 0.1) for temp in block.READ_TEMPS},
        cell_tempco_uv_per_k=30.0,
    )
    values.update(changes)
    return block.Parameters(**values)


# Chi-square and the sigma interval, against tabulated quantiles
@pytest.mark.parametrize("share, freedom, value", [
    (0.025, 39, 23.654), (0.975, 39, 58.120), (0.975, 1, 5.0239), (0.025, 15, 6.2621), (0.5, 2, 1.3863),
])
def test_chi2_quantile_known_answers(share, freedom, value):
    print(f"chi-square quantile {share} with {freedom} degrees of freedom")
    assert block.chi2_quantile(share, freedom) == pytest.approx(value, rel=2e-4)


def test_sigma_interval_known_answer():
    low, high = block.sigma_interval(2.0, 40)
    assert low == pytest.approx(2.0 * 0.8192, rel=1e-3)
    assert high == pytest.approx(2.0 * 1.2840, rel=1e-3)


@pytest.mark.parametrize("sigma, samples", [(1.0, 1), (float("nan"), 40), (-1.0, 40)])
def test_sigma_interval_refuses_bad_input(sigma, samples):
    with pytest.raises(ValueError):
        block.sigma_interval(sigma, samples)


def test_chi2_refuses_bad_input():
    with pytest.raises(ValueError):
        block.chi2_cdf(float("nan"), 3)
    with pytest.raises(ValueError):
        block.chi2_quantile(1.0, 3)


# Exact binomial bound on large populations
def test_upper_bound_of_no_event_in_a_large_population():
    assert block.upper_bound(0, 74500) == pytest.approx(1.0 - 0.05 ** (1.0 / 74500), rel=1e-6)


def test_upper_bound_follows_poisson_for_a_rare_share():
    # For a rare share the bound is the chi-square quantile of 2 (k + 1) over 2 n
    events, trials = 174, 74500
    poisson = block.chi2_quantile(0.95, 2 * (events + 1)) / (2 * trials)
    assert block.upper_bound(events, trials) == pytest.approx(poisson, rel=0.005)
    assert block.upper_bound(events, trials) > events / trials


# Crossing and drift margin
def test_crossing_known_answer():
    assert block.crossing(lambda x: x * x, 2.0, 0.0, 10.0) == pytest.approx(math.sqrt(2.0), abs=1e-6)


def test_crossing_outside_the_values_fails():
    with pytest.raises(ValueError):
        block.crossing(lambda x: x, 20.0, 0.0, 10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_drift_margin_between_the_swept_points(order):
    print("error of d / 50 % against a 1% limit, swept in either order")
    errors = {drift: drift / 50.0 for drift in range(0, 65, 5)[::order]}
    margin = block.drift_margin(errors, 1.0, lambda drift: drift / 50.0)
    assert margin == pytest.approx(50.0, abs=0.05)


def test_drift_margin_of_a_sweep_that_holds_is_none():
    errors = {drift: drift / 500.0 for drift in range(0, 65, 5)}
    assert block.drift_margin(errors, 1.0, lambda drift: drift / 500.0) is None


def test_drift_margin_missed_at_the_first_point_fails():
    with pytest.raises(ValueError):
        block.drift_margin({0: 2.0, 5: 3.0}, 1.0, lambda drift: 2.0)


# Tempco scaling and the errors on one population
def test_tempco_scales_the_unit_draws():
    population = block.draw_population(parameters(), 20, seed=3)
    scaled = block.with_tempco(population, 60.0)
    assert np.allclose(scaled.cell_tempco, 2.0 * population.cell_tempco)
    with pytest.raises(ValueError):
        block.with_tempco(population, -1.0)


def test_worst_error_is_that_of_the_run():
    quiet = parameters()
    enrollment = block.enrolled(quiet, 60, seed=7)
    result = block.run(quiet, seed=7, reads_per_temp=10, enrollment=enrollment)
    worst = block.worst_error(enrollment, quiet, quiet.cell_tempco_uv_per_k, seed=7, reads_per_temp=10)
    assert worst == pytest.approx(result.error_pct[result.worst_temp], rel=1e-12)
    assert result.error_pct[result.worst_temp] > 0


def test_errors_grow_with_the_tempco():
    quiet = parameters()
    enrollment = block.enrolled(quiet, 60, seed=7)
    low = block.worst_error(enrollment, quiet, 10.0, seed=7, reads_per_temp=10)
    high = block.worst_error(enrollment, quiet, 60.0, seed=7, reads_per_temp=10)
    assert high > 2 * low
    unmasked_low = block.worst_unmasked_error(enrollment.population, quiet, 10.0, seed=7, reads_per_temp=10)
    unmasked_high = block.worst_unmasked_error(enrollment.population, quiet, 60.0, seed=7, reads_per_temp=10)
    assert unmasked_high > 1.5 * unmasked_low


def test_pessimistic_end_of_each_interval():
    base = parameters()
    worse = block.pessimistic(base, 40, 45.0)
    assert worse.cell_sigma_mv == pytest.approx(20.0 * 0.8192, rel=1e-3)
    assert worse.sa_sigma_mv == pytest.approx(1.0 * 1.2840, rel=1e-3)
    assert worse.cell_shift_mv[110.0] == (0.0, pytest.approx(0.1 * 1.2840, rel=1e-3))
    assert worse.sa_shift_mv[-40.0] == (0.0, pytest.approx(0.1 * 1.2840, rel=1e-3))
    assert worse.cell_tempco_uv_per_k == 45.0


def test_calibration_reaches_five_percent():
    print("tempco at which the worst error without masking is 5%")
    quiet = parameters()
    tempco = block_model.calibrated_tempco(quiet, 100, seed=5)
    population = block.draw_population(quiet, 100, 5)
    error = block.worst_unmasked_error(population, quiet, tempco, 5, block_model.READS_PER_TEMP)
    assert error == pytest.approx(5.0, abs=0.05)
    assert 10.0 < tempco < 100.0
