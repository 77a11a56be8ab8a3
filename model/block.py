# PUF block model

import math
from dataclasses import dataclass, field, replace

import numpy as np

CELLS = 48
KEEP = 32
STEPS = (7, 6, 5, 4, 3, 2, 1)
REPEATS = 16
ENROLL_TEMP = 27.0
READ_TEMPS = (-40.0, 27.0, 110.0)


@dataclass(frozen=True)
class Parameters:
    """Spreads, noise and drift of one process corner, all referred to the cell inputs in mV.

    Offsets are those of a triggered read at enrollment (27 C, nominal supply).
    A shift maps each read temperature to the offset's move from enrollment,
    as (mean, rms) over mismatch samples.
    """

    cell_sigma_mv: float
    sa_mean_mv: float
    sa_sigma_mv: float
    step_mv: float
    enroll_noise_mv: float
    read_noise_mv: dict
    cell_shift_mv: dict
    sa_shift_mv: dict
    cell_tempco_uv_per_k: float
    sources: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("cell_sigma_mv", "sa_sigma_mv", "step_mv", "enroll_noise_mv", "cell_tempco_uv_per_k"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ValueError(f"{name} = {value!r} is not a finite number of at least 0")
        if not self.step_mv > 0:
            raise ValueError("step_mv must be above 0")
        if not isinstance(self.sa_mean_mv, (int, float)) or not math.isfinite(self.sa_mean_mv):
            raise ValueError(f"sa_mean_mv = {self.sa_mean_mv!r} is not a finite number")
        for name in ("read_noise_mv", "cell_shift_mv", "sa_shift_mv"):
            table = getattr(self, name)
            if not isinstance(table, dict) or set(table) != set(READ_TEMPS):
                raise ValueError(f"{name} must hold exactly the read temperatures {READ_TEMPS}")
            for temp, value in table.items():
                values = value if isinstance(value, tuple) else (value,)
                if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
                    raise ValueError(f"{name} at {temp} C = {value!r} is not finite")
        if any(value < 0 for value in self.read_noise_mv.values()):
            raise ValueError("read noise must be at least 0")
        for name in ("cell_shift_mv", "sa_shift_mv"):
            for temp, value in getattr(self, name).items():
                if not (isinstance(value, tuple) and len(value) == 2 and value[1] >= 0):
                    raise ValueError(f"{name} at {temp} C must be (mean, rms) with rms at least 0")


@dataclass
class Population:
    """Drawn offsets of a set of blocks, in mV at enrollment, with the drift of each read temperature."""

    cell: np.ndarray
    sa: np.ndarray
    cell_shift: dict
    sa_shift: dict
    cell_tempco: np.ndarray
    tempco_unit: np.ndarray = None

    @property
    def blocks(self):
        return self.cell.shape[0]


def draw_population(parameters, blocks, seed):
    """Draw V_cell for each cell and V_sa once for each block, with their drift."""
    generator = np.random.default_rng(seed)
    cell = generator.normal(0.0, parameters.cell_sigma_mv, (blocks, CELLS))
    sa = generator.normal(parameters.sa_mean_mv, parameters.sa_sigma_mv, blocks)
    cell_shift = {}
    sa_shift = {}
    for temp in READ_TEMPS:
        mean, rms = parameters.cell_shift_mv[temp]
        cell_shift[temp] = generator.normal(mean, rms, (blocks, CELLS))
        mean, rms = parameters.sa_shift_mv[temp]
        sa_shift[temp] = generator.normal(mean, rms, blocks)
    tempco_unit = generator.standard_normal((blocks, CELLS))
    cell_tempco = tempco_unit * parameters.cell_tempco_uv_per_k * 1e-3
    return Population(cell, sa, cell_shift, sa_shift, cell_tempco, tempco_unit)


def with_tempco(population, tempco_uv_per_k):
    """The same population with every cell's own temperature coefficient scaled to a new sigma."""
    if not math.isfinite(tempco_uv_per_k) or tempco_uv_per_k < 0:
        raise ValueError(f"a tempco sigma of {tempco_uv_per_k!r} uV/K is not a finite number of at least 0")
    return replace(population, cell_tempco=population.tempco_unit * tempco_uv_per_k * 1e-3)


def offset_at(population, temp, own_drift=True):
    """Return V_cell + V_sa of every cell at a read temperature, in mV.

    The simulated shift covers the move of the sense amplifier and of the cell
    from enrollment. The own term adds a random temperature coefficient to each
    cell pair, which the kit's mismatch models leave out.
    """
    offset = population.cell + population.cell_shift[temp] + (population.sa + population.sa_shift[temp])[:, None]
    if own_drift:
        offset = offset + population.cell_tempco * (temp - ENROLL_TEMP)
    return offset


def read(offset, forced_mv, noise_mv, generator, repeats=1):
    """Read every cell: the bit is the sign of V_cell + V_sa + V_forced + n, with n new for each read.

    Returns bits of shape (repeats,) + offset.shape.
    """
    shape = (repeats,) + offset.shape
    noise = generator.normal(0.0, noise_mv, shape) if noise_mv > 0 else np.zeros(shape)
    return (offset + forced_mv + noise > 0).astype(np.uint8)


def enrollment_reads(population, parameters, seed):
    """Draw the reads that enrollment makes: 16 at +step and 16 at -step for every step.

    Returns a dict from code (-7 to +7, 0 left out) to bits of shape (16, blocks, 48).
    """
    generator = np.random.default_rng(seed)
    offset = population.cell + population.sa[:, None]
    reads = {}
    for step in STEPS:
        for code in (step, -step):
            reads[code] = read(offset, code * parameters.step_mv, parameters.enroll_noise_mv, generator, REPEATS)
    return reads


def enroll(reads, blocks):
    """Pick each block's step and mask from the enrollment reads.

    A cell is masked at a step when its 32 reads there are not all equal. The
    largest step that keeps at least 32 of 48 cells is chosen. A block that no
    step serves fails, with step 0 and every cell masked, as the sequencer
    publishes it.
    """
    steps = np.zeros(blocks, dtype=int)
    masks = np.ones((blocks, CELLS), dtype=bool)
    keys = np.zeros((blocks, CELLS), dtype=np.uint8)
    for block in range(blocks):
        for step in STEPS:
            both = np.concatenate((reads[step][:, block, :], reads[-step][:, block, :]))
            stable = np.all(both == both[0], axis=0)
            masks[block] = ~stable
            keys[block] = both[0]
            if stable.sum() >= KEEP:
                steps[block] = step
                break
        else:
            masks[block] = True
    return steps, masks, keys


@dataclass
class Result:
    error_pct: dict
    error_no_own_pct: dict
    error_unmasked_pct: dict
    masked_pct: float
    steps: np.ndarray
    failed_blocks: list
    ones_fraction: float
    kept_bits: int
    erring_cells: dict = field(default_factory=dict)

    @property
    def worst_temp(self):
        return max(self.error_pct, key=lambda temp: (self.error_pct[temp], abs(temp - ENROLL_TEMP)))


def error_after_masking(population, parameters, steps, masks, keys, seed, reads_per_temp):
    """Return the share of kept bits, in %, that differ from enrollment in single reads at each read temperature.

    Each kept bit is read reads_per_temp times at code 0, and every read counts.
    Blocks that failed enrollment keep no bits.
    """
    kept = ~masks & (steps > 0)[:, None]
    if not kept.any():
        raise ValueError("no block kept a bit, so the error after masking is undefined")
    with_own = {}
    without_own = {}
    erring = {}
    for index, temp in enumerate(READ_TEMPS):
        noise = parameters.read_noise_mv[temp]
        for own, table in ((True, with_own), (False, without_own)):
            generator = np.random.default_rng((seed, index))
            bits = read(offset_at(population, temp, own), 0.0, noise, generator, reads_per_temp)
            wrong = (bits != keys[None]) & kept[None]
            table[temp] = 100.0 * wrong.sum() / (kept.sum() * reads_per_temp)
            if own:
                erring[temp] = int(wrong.any(axis=0).sum())
    return with_own, without_own, erring


def upper_bound(events, trials, confidence=0.95):
    """One-sided upper bound of a binomial share from events in trials (Clopper-Pearson)."""
    if trials <= 0 or not 0 <= events <= trials:
        raise ValueError(f"{events} events in {trials} trials")
    if events == trials:
        return 1.0

    # Sum the binomial terms in logarithms, which stay finite for any number of trials
    def below(share):
        logs = [math.lgamma(trials + 1) - math.lgamma(k + 1) - math.lgamma(trials - k + 1)
                + k * math.log(share) + (trials - k) * math.log1p(-share) for k in range(events + 1)]
        top = max(logs)
        return math.exp(top) * sum(math.exp(value - top) for value in logs)

    lower, upper = events / trials, 1.0
    for _ in range(100):
        middle = 0.5 * (lower + upper)
        if below(middle) > 1.0 - confidence:
            lower = middle
        else:
            upper = middle
    return upper


def chi2_cdf(value, freedom):
    """Chi-square distribution function, the regularized lower incomplete gamma P(k/2, x/2)."""
    if freedom <= 0 or not math.isfinite(value):
        raise ValueError(f"chi-square of {value!r} with {freedom} degrees of freedom")
    if value <= 0:
        return 0.0
    a, x = 0.5 * freedom, 0.5 * value
    prefix = math.exp(a * math.log(x) - x - math.lgamma(a))

    # Series below a + 1, continued fraction above (Lentz)
    if x < a + 1.0:
        term = total = 1.0 / a
        for n in range(1, 1000):
            term *= x / (a + n)
            total += term
            if abs(term) < abs(total) * 1e-15:
                break
        return prefix * total
    tiny = 1e-300
    b = x + 1.0 - a
    c, d = 1.0 / tiny, 1.0 / b
    fraction = d
    for n in range(1, 1000):
        an = -n * (n - a)
        b += 2.0
        d = an * d + b
        d = tiny if abs(d) < tiny else d
        c = b + an / c
        c = tiny if abs(c) < tiny else c
        d = 1.0 / d
        fraction *= d * c
        if abs(d * c - 1.0) < 1e-15:
            break
    return 1.0 - prefix * fraction


def chi2_quantile(share, freedom):
    """Value below which a chi-square variable falls with the given probability."""
    if not 0.0 < share < 1.0:
        raise ValueError(f"a probability of {share} is outside 0 to 1")
    lower, upper = 0.0, max(1.0, freedom)
    while chi2_cdf(upper, freedom) < share:
        upper *= 2.0
    for _ in range(200):
        middle = 0.5 * (lower + upper)
        if chi2_cdf(middle, freedom) < share:
            lower = middle
        else:
            upper = middle
    return 0.5 * (lower + upper)


def sigma_interval(sigma, samples, confidence=0.95):
    """Two-sided interval of a Gaussian sigma estimated from samples, (low, high)."""
    if samples < 2 or not math.isfinite(sigma) or sigma < 0:
        raise ValueError(f"a sigma of {sigma!r} from {samples} samples has no interval")
    freedom = samples - 1
    tail = 0.5 * (1.0 - confidence)
    return (sigma * math.sqrt(freedom / chi2_quantile(1.0 - tail, freedom)),
            sigma * math.sqrt(freedom / chi2_quantile(tail, freedom)))


def error_without_masking(population, parameters, seed, reads_per_temp):
    """Return the share of all cells, in %, whose read at code 0 differs from one read at enrollment."""
    generator = np.random.default_rng((seed, 99))
    enrolled = population.cell + population.sa[:, None]
    reference = read(enrolled, 0.0, parameters.enroll_noise_mv, generator, 1)[0]
    errors = {}
    for temp in READ_TEMPS:
        bits = read(offset_at(population, temp), 0.0, parameters.read_noise_mv[temp], generator, reads_per_temp)
        errors[temp] = 100.0 * (bits != reference[None]).mean()
    return errors


@dataclass
class Enrolled:
    """A drawn population with the step, mask and key that enrollment gave each block."""

    population: Population
    steps: np.ndarray
    masks: np.ndarray
    keys: np.ndarray


def enrolled(parameters, blocks=22, seed=2026):
    """Draw a population and enroll it at 27 C."""
    population = draw_population(parameters, blocks, seed)
    reads = enrollment_reads(population, parameters, seed + 1)
    return Enrolled(population, *enroll(reads, blocks))


def run(parameters, blocks=22, seed=2026, reads_per_temp=100, enrollment=None):
    """Draw a population, enroll it at 27 C and return its error after masking."""
    enrollment = enrollment or enrolled(parameters, blocks, seed)
    population, steps, masks, keys = enrollment.population, enrollment.steps, enrollment.masks, enrollment.keys
    with_own, without_own, erring = error_after_masking(population, parameters, steps, masks, keys, seed + 2,
                                                        reads_per_temp)
    kept = ~masks & (steps > 0)[:, None]
    return Result(
        error_pct=with_own,
        error_no_own_pct=without_own,
        error_unmasked_pct=error_without_masking(population, parameters, seed + 3, reads_per_temp),
        masked_pct=100.0 * masks[steps > 0].mean() if (steps > 0).any() else 100.0,
        steps=steps,
        failed_blocks=[int(block) for block in np.flatnonzero(steps == 0)],
        ones_fraction=float(keys[kept].mean()),
        kept_bits=int(kept.sum()),
        erring_cells=erring,
    )


def worst_error(enrollment, parameters, tempco_uv_per_k, seed=2026, reads_per_temp=100):
    """Worst error after masking over the read temperatures, in %, with the own tempco at a given sigma."""
    population = with_tempco(enrollment.population, tempco_uv_per_k)
    kept = ~enrollment.masks & (enrollment.steps > 0)[:, None]
    if not kept.any():
        raise ValueError("no block kept a bit, so the error after masking is undefined")
    worst = 0.0
    for index, temp in enumerate(READ_TEMPS):
        generator = np.random.default_rng((seed + 2, index))
        bits = read(offset_at(population, temp), 0.0, parameters.read_noise_mv[temp], generator, reads_per_temp)
        wrong = (bits != enrollment.keys[None]) & kept[None]
        worst = max(worst, 100.0 * wrong.sum() / (kept.sum() * reads_per_temp))
    return worst


def worst_unmasked_error(population, parameters, tempco_uv_per_k, seed=2026, reads_per_temp=100):
    """Worst error without masking over the read temperatures, in %, with the own tempco at a given sigma."""
    errors = error_without_masking(with_tempco(population, tempco_uv_per_k), parameters, seed + 3, reads_per_temp)
    return max(errors.values())


def crossing(function, target, low, high, steps=40):
    """Bisect a rising function of one variable for the point where it reaches the target."""
    if not low < high:
        raise ValueError(f"the interval {low} to {high} is empty")
    if function(low) > target or function(high) < target:
        raise ValueError(f"the target {target} lies outside the function's values from {low} to {high}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def drift_margin(errors, limit, refine):
    """Largest tempco sigma at which the worst error after masking holds the limit.

    errors maps each swept tempco to its worst error. The margin lies between the
    last swept tempco that holds the limit and the next one, where refine (a
    function of the tempco) bisects it. None means that every swept tempco holds it.
    """
    drifts = sorted(errors)
    if not drifts or errors[drifts[0]] > limit:
        raise ValueError("the smallest swept tempco already misses the limit")
    for below, above in zip(drifts, drifts[1:]):
        if errors[above] > limit:
            return crossing(refine, limit, below, above, steps=8)
    return None


def pessimistic(parameters, samples, tempco_uv_per_k, confidence=0.95):
    """Parameters at the ends of their sigma intervals that raise the error after masking.

    The cell sigma is taken at its low end, where more cells lie near the step, and
    the sense amplifier sigma and every shift's rms at their high ends. The own
    tempco is held at the given sigma, since it does not come from the samples.
    """
    def high(value):
        return sigma_interval(value, samples, confidence)[1]

    return replace(
        parameters,
        cell_sigma_mv=sigma_interval(parameters.cell_sigma_mv, samples, confidence)[0],
        sa_sigma_mv=high(parameters.sa_sigma_mv),
        cell_shift_mv={temp: (mean, high(rms)) for temp, (mean, rms) in parameters.cell_shift_mv.items()},
        sa_shift_mv={temp: (mean, high(rms)) for temp, (mean, rms) in parameters.sa_shift_mv.items()},
        cell_tempco_uv_per_k=tempco_uv_per_k,
    )


def amplified_output(gm_us, g_us, c_ff, time_ns, input_mv):
    """Differential output before the trigger, A (V_forced + V_offset), in mV.

    A = (gm/G)(1 - exp(-G T / C)) is the gain of one side's net conductance G
    and capacitance C, charged by the pair's differential current gm V for T.
    """
    if not (gm_us > 0 and c_ff > 0 and time_ns > 0) or not math.isfinite(g_us):
        raise ValueError("gm, C and T must be above 0 and G finite")
    rate = g_us * 1e-6 * time_ns * 1e-9 / (c_ff * 1e-15)
    if abs(rate) < 1e-9:
        gain = gm_us * 1e-6 * time_ns * 1e-9 / (c_ff * 1e-15)
    else:
        gain = (gm_us / g_us) * (1.0 - math.exp(-rate))
    return gain * input_mv


def flip_share(ratio, low, high, reference):
    """Share of cells whose sign differs between two temperatures.

    An offset V0 + k (T - reference), with V0 and k Gaussian of sigmas s0 and
    ratio * s0, differs in sign between low and high with the probability
    arccos(rho) / pi, rho being the correlation of the two offsets.
    """
    a, b = (low - reference) * ratio, (high - reference) * ratio
    rho = (1.0 + a * b) / math.sqrt((1.0 + a * a) * (1.0 + b * b))
    return math.acos(max(-1.0, min(1.0, rho))) / math.pi


def tempco_ratio(share, low, high, reference):
    """Invert flip_share for the ratio of the tempco sigma to the offset sigma, per kelvin."""
    if not 0.0 < share < 0.5:
        raise ValueError(f"flip share {share} must lie between 0 and 0.5")
    lower, upper = 0.0, 1.0
    for _ in range(200):
        middle = 0.5 * (lower + upper)
        if flip_share(middle, low, high, reference) < share:
            lower = middle
        else:
            upper = middle
    return 0.5 * (lower + upper)
