# ------------------------------------------------------------------------------
# defects.py    Defect-centric shift draws and quadrature
# ------------------------------------------------------------------------------

import itertools
import math
import zlib
from dataclasses import dataclass

import numpy as np

from kuvas import KuvasError

# ---- constants ---------------------------------------------------------------

LEAST_NODES      = 5
PERCENTILE_TOL   = 1e-12      # V, well inside the 1e-9 V asked of a percentile
MOMENT_TOL       = 1e-6       # relative, of a rule's own moments
POISSON_SPAN     = 12         # standard deviations of the count summed either side
BOOTSTRAP_SEED   = 20250
LEAST_SAMPLE     = 3
CONTROL_DEGREE   = 7          # powers of each shift taken as control variates


# ---- device distribution -----------------------------------------------------

@dataclass(frozen=True)
class Distribution:
    """Compound Poisson-exponential shift of one device, from its mean and sigma."""
    mean:  float
    sigma: float

    def __post_init__(self):
        for key in ("mean", "sigma"):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
                raise KuvasError(f"shift distribution: {key} = {value!r} is not a number")
            if not math.isfinite(value) or value <= 0:
                raise KuvasError(f"shift distribution: {key} = {value!r} must be a finite "
                                 f"value above 0")

    @property
    def count(self):
        """Mean number of defects N."""
        return 2 * self.mean ** 2 / self.sigma ** 2

    @property
    def impact(self):
        """Mean shift of one defect eta, in V."""
        return self.sigma ** 2 / (2 * self.mean)


def device_distribution(profile, polarity, mean, nfin):
    """Shift distribution of a device of nfin fins whose mean shift is mean (V)."""
    if polarity == "n":
        stated = profile.s_n
    elif polarity == "p":
        stated = profile.s_p
    else:
        raise ValueError(f"polarity {polarity!r} is neither 'n' nor 'p'")
    if stated is None:
        raise KuvasError(f"profile {profile.path}: no s_n and s_p given, so the shift "
                         f"has no distribution")
    if (isinstance(nfin, bool) or not isinstance(nfin, (int, float, np.integer, np.floating))
            or not math.isfinite(nfin) or nfin <= 0):
        raise KuvasError(f"profile {profile.path}: nfin = {nfin!r} must be a number above 0")
    if isinstance(mean, bool) or not isinstance(mean, (int, float, np.floating)) or mean <= 0:
        raise KuvasError(f"profile {profile.path}: dVth_{polarity} = {mean!r} gives no "
                         f"distribution, it must lie above 0")

    sigma = stated * mean ** profile.sigma_exponent * math.sqrt(profile.nfin_ref / nfin)
    return Distribution(mean=float(mean), sigma=sigma)


# ---- seeded draws ------------------------------------------------------------

def generator(base_seed, *keys):
    """Generator of one draw, seeded from the base seed and its cell, arc, point and index.

    Strings are turned into integers by CRC-32 of their UTF-8 bytes, because
    Python's own string hash changes from one run to the next.
    """
    if isinstance(base_seed, bool) or not isinstance(base_seed, (int, np.integer)) \
            or base_seed < 0:
        raise KuvasError(f"seed {base_seed!r} must be a non-negative integer")
    spawn = []
    for key in keys:
        if isinstance(key, str):
            spawn.append(zlib.crc32(key.encode("utf-8")))
        elif isinstance(key, (int, np.integer)) and not isinstance(key, bool) and key >= 0:
            spawn.append(int(key))
        else:
            raise KuvasError(f"seed key {key!r} is neither a string nor a non-negative integer")
    return np.random.default_rng(np.random.SeedSequence(int(base_seed), spawn_key=tuple(spawn)))


def draw(distribution, generator):
    """One shift in V: a Poisson count of defects, each with an exponential impact."""
    count = int(generator.poisson(distribution.count))
    if count == 0:
        return 0.0
    return float(generator.exponential(distribution.impact, size=count).sum())


def draws(distribution, generator, size):
    """size shifts at once, drawn as draw does but in another order of the stream."""
    counts = generator.poisson(distribution.count, size=size)
    impacts = generator.exponential(distribution.impact, size=int(counts.sum()))
    owners = np.repeat(np.arange(size), counts)
    return np.bincount(owners, weights=impacts, minlength=size)


# ---- quadrature --------------------------------------------------------------

def quadrature(distribution, nodes=LEAST_NODES):
    """Gauss nodes (V) and weights of the device's own distribution (Golub-Welsch).

    The moments are taken of the standardised shift z = (x - mean) / sigma, so
    the Hankel matrix stays near that of a normal variable and its Cholesky
    factor stays well conditioned.
    """
    if isinstance(nodes, bool) or not isinstance(nodes, (int, np.integer)) \
            or nodes < LEAST_NODES:
        raise KuvasError(f"quadrature: nodes = {nodes!r} must be an integer of at least "
                         f"{LEAST_NODES}")
    count, sigma = distribution.count, distribution.sigma
    moments = standard_moments(distribution, 2 * nodes)

    # Hankel matrix and Cholesky factor
    hankel = np.array([[moments[i + j] for j in range(nodes + 1)] for i in range(nodes + 1)])
    try:
        upper = np.linalg.cholesky(hankel).T
    except np.linalg.LinAlgError:
        raise KuvasError(f"quadrature: moments of N = {count:.6g} up to order {2 * nodes} "
                         f"give no Cholesky factor") from None

    # Jacobi matrix
    diagonal = np.empty(nodes)
    for j in range(nodes):
        previous = upper[j - 1, j] / upper[j - 1, j - 1] if j > 0 else 0.0
        diagonal[j] = upper[j, j + 1] / upper[j, j] - previous
    off = np.array([upper[j + 1, j + 1] / upper[j, j] for j in range(nodes - 1)])
    jacobi = np.diag(diagonal) + np.diag(off, 1) + np.diag(off, -1)

    # nodes and weights
    points, vectors = np.linalg.eigh(jacobi)
    weights = vectors[0] ** 2
    xs = distribution.mean + sigma * points
    if not np.all(np.isfinite(xs)) or xs[0] <= 0:
        raise KuvasError(f"quadrature: node {xs[0]:.6g} V of mean {distribution.mean:.6g} V "
                         f"and sigma {sigma:.6g} V lies outside the shift's support (above 0)")

    # A Hankel matrix near singular can still factor and give a wrong rule with
    # every node above 0, so the rule must give back its own moments.
    for order in range(2 * nodes):
        error = abs(np.dot(weights, points ** order) - moments[order])
        if error > MOMENT_TOL * max(1.0, abs(moments[order])):
            raise KuvasError(f"quadrature: the {nodes}-node rule of N = {count:.6g} misses "
                             f"moment {order} by {error:.3g}")
    return xs, weights


def standard_moments(distribution, order):
    """E[z^k] for k = 0..order of the standardised shift z = (x - mean) / sigma, from the
    cumulants N k! eta^k."""
    count, impact, sigma = distribution.count, distribution.impact, distribution.sigma
    cumulants = [0.0, 0.0, 1.0]
    for power in range(3, order + 1):
        cumulants.append(count * math.factorial(power) * (impact / sigma) ** power)
    moments = [1.0]
    for power in range(1, order + 1):
        moments.append(math.fsum(math.comb(power - 1, k - 1) * cumulants[k] * moments[power - k]
                                 for k in range(1, power + 1)))
    return moments


def contribution(values, weights):
    """Mean, variance and third central moment of one device's quadrature values."""
    values = _finite("quadrature values", values)
    weights = _finite("quadrature weights", weights)
    if values.shape != weights.shape or values.ndim != 1 or values.size == 0:
        raise KuvasError(f"quadrature: {values.size} values against {weights.size} weights")
    mean = float(np.dot(weights, values))
    deviation = values - mean
    return (mean, float(np.dot(weights, deviation ** 2)), float(np.dot(weights, deviation ** 3)))


def combine(nominal, contributions):
    """Mean shift, variance and skewness of a figure summed over the devices."""
    _finite("nominal", [nominal])
    contributions = [tuple(item) for item in contributions]
    if any(len(item) != 3 for item in contributions):
        raise KuvasError("combine: every contribution must be (mean, variance, third)")
    for item in contributions:
        _finite("contribution", item)
        if item[1] < 0:
            raise KuvasError(f"combine: variance {item[1]!r} is negative")

    mean_shift = math.fsum(item[0] - nominal for item in contributions)
    variance = math.fsum(item[1] for item in contributions)
    third = math.fsum(item[2] for item in contributions)
    if variance == 0:
        raise KuvasError("combine: the variance is 0, so the skewness is undefined")
    std_dev = math.sqrt(variance)
    return {"mean_shift": mean_shift, "variance": variance, "third": third,
            "std_dev": std_dev, "skewness": third / std_dev ** 3}


# ---- exact percentile --------------------------------------------------------

def cdf(distribution, shift):
    """P(X <= shift), a Poisson mixture of gamma laws with a point mass at 0."""
    # scipy is loaded here only, so the steps that take no percentile start
    # a second sooner.
    from scipy import special

    if shift < 0:
        return 0.0
    count, impact = distribution.count, distribution.impact
    spread = POISSON_SPAN * math.sqrt(count) + 30
    low = max(1, math.floor(count - spread))
    high = math.ceil(count + spread)
    counts = np.arange(low, high + 1)
    poisson = np.exp(counts * math.log(count) - count - special.gammaln(counts + 1))
    total = np.dot(poisson, special.gammainc(counts, shift / impact))
    return float(math.exp(-count) + total)


def percentile(distribution, probability):
    """Shift in V below which the draw falls with the given probability."""
    if isinstance(probability, bool) or not isinstance(probability, (int, float, np.floating)) \
            or not 0 < probability < 1:
        raise KuvasError(f"percentile: probability {probability!r} lies outside 0 to 1 "
                         f"(both excluded)")
    if probability <= math.exp(-distribution.count):
        return 0.0

    # bracket
    low, high = 0.0, distribution.mean + 20 * distribution.sigma
    while cdf(distribution, high) < probability:
        low, high = high, 2 * high

    # bisection
    while high - low > PERCENTILE_TOL:
        middle = 0.5 * (low + high)
        if cdf(distribution, middle) < probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ---- sample statistics -------------------------------------------------------

def sample_moments(values):
    """Mean, standard deviation (ddof 1) and skewness of a Monte Carlo sample.

    The skewness is the adjusted Fisher-Pearson G1 = sqrt(n (n-1)) / (n-2) g1,
    as scipy.stats.skew gives with bias=False.
    """
    values = _sample(values)
    size = values.size
    mean = float(values.mean())
    deviation = values - mean
    second = float(np.mean(deviation ** 2))
    if second == 0:
        raise KuvasError("sample: every value is the same, so the skewness is undefined")
    g1 = float(np.mean(deviation ** 3)) / second ** 1.5
    return {"mean": mean, "std_dev": float(values.std(ddof=1)),
            "skewness": math.sqrt(size * (size - 1)) / (size - 2) * g1}


def quantile(values, probability):
    """Sample quantile by numpy's default linear method (Hyndman and Fan type 7)."""
    values = _sample(values)
    if isinstance(probability, bool) or not isinstance(probability, (int, float, np.floating)) \
            or not 0 <= probability <= 1:
        raise KuvasError(f"quantile: probability {probability!r} lies outside 0 to 1")
    return float(np.quantile(values, probability))


def bootstrap_error(values, resamples=2000, seed=BOOTSTRAP_SEED):
    """Bootstrap standard error of the standard deviation, relative to the sample's."""
    values = _sample(values)
    if isinstance(resamples, bool) or not isinstance(resamples, (int, np.integer)) \
            or resamples < 2:
        raise KuvasError(f"bootstrap: resamples = {resamples!r} must be an integer of at least 2")
    std_dev = float(values.std(ddof=1))
    if std_dev == 0:
        raise KuvasError("bootstrap: every value is the same, so no relative error")

    rng = np.random.default_rng(seed)
    picks = rng.integers(0, values.size, size=(resamples, values.size))
    spreads = values[picks].std(axis=1, ddof=1)
    return float(spreads.std(ddof=1)) / std_dev


# ---- control variates --------------------------------------------------------

def controlled_moments(values, shifts, distributions, center, degree=CONTROL_DEGREE, resamples=1000,
                       seed=BOOTSTRAP_SEED):
    """Mean, standard deviation and skewness of values drawn with the given shifts (draws by
    devices), with the bootstrap standard error of each.

    Each device's standardised shift to the powers 1..degree serves as a control variate, its
    mean known from the cumulants. The raw moments of (value - center) are each regressed on
    the controls and read at their known means. A delay steep in one device's shift has a
    sample skewness that moves by 0.34 between samples of 1,000 draws; its part that follows
    one device's shift is taken exactly, and the draws carry only the rest.
    """
    values = _sample(values)
    shifts = np.asarray(shifts, dtype=float)
    if shifts.shape != (values.size, len(distributions)) or not np.all(np.isfinite(shifts)):
        raise KuvasError(f"control variates: shifts of shape {shifts.shape} for {values.size} values of "
                         f"{len(distributions)} devices")
    _finite("center", [center])
    columns, standards, knowns = [np.ones(values.size)], [], []
    for number, law in enumerate(distributions):
        knowns.append(standard_moments(law, degree))
        standards.append((shifts[:, number] - law.mean) / law.sigma)
        columns += [standards[-1] ** power - knowns[-1][power] for power in range(1, degree + 1)]
    # products of two devices' first and second powers, for devices that act together
    for first, second in itertools.combinations(range(len(distributions)), 2):
        for a, b in ((1, 1), (2, 1), (1, 2), (2, 2)):
            columns.append(standards[first] ** a * standards[second] ** b - knowns[first][a] * knowns[second][b])
    controls = np.column_stack(columns)
    if values.size < 5 * controls.shape[1]:
        raise KuvasError(f"control variates: {values.size} draws for {controls.shape[1]} terms; at least "
                         f"{5 * controls.shape[1]} are needed")
    scale = float(values.std(ddof=1))
    if scale == 0:
        raise KuvasError("control variates: every value is the same")

    def estimate(rows):
        offset = (values[rows] - center) / scale
        targets = np.column_stack([offset, offset ** 2, offset ** 3])
        coefficients, *_ = np.linalg.lstsq(controls[rows], targets, rcond=None)
        first, second, third = coefficients[0]
        variance = second - first ** 2
        if not variance > 0:
            return math.nan, math.nan, math.nan
        central = third - 3 * first * second + 2 * first ** 3
        return center + scale * first, scale * math.sqrt(variance), central / variance ** 1.5

    mean, std_dev, skewness = estimate(np.arange(values.size))
    if not all(math.isfinite(value) for value in (mean, std_dev, skewness)):
        raise KuvasError("control variates: the estimate is not finite")
    generator = np.random.default_rng(seed)
    found = np.array([estimate(generator.integers(0, values.size, values.size)) for _ in range(resamples)])
    found = found[np.all(np.isfinite(found), axis=1)]
    if len(found) < 0.99 * resamples:
        raise KuvasError(f"control variates: {resamples - len(found)} of {resamples} resamples give no estimate")
    return {"mean": mean, "std_dev": std_dev, "skewness": skewness,
            "mean_error": float(found[:, 0].std(ddof=1)), "std_dev_error": float(found[:, 1].std(ddof=1)) / std_dev,
            "skewness_error": float(found[:, 2].std(ddof=1))}


# ---- input checks ------------------------------------------------------------

def _finite(what, values):
    # numpy would read the text "52" as a number, so every item is checked first.
    if not (isinstance(values, np.ndarray) and values.dtype.kind in "fiu"):
        values = list(values)
        if not all(isinstance(item, (int, float, np.integer, np.floating))
                   and not isinstance(item, bool) for item in values):
            raise KuvasError(f"{what}: {values!r} is not a list of numbers")
    array = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise KuvasError(f"{what}: {values!r} holds a value that is not finite")
    return array


def _sample(values):
    array = _finite("sample", values)
    if array.ndim != 1 or array.size < LEAST_SAMPLE:
        raise KuvasError(f"sample: {array.size} values, at least {LEAST_SAMPLE} are needed")
    return array
