# ------------------------------------------------------------------------------
# test_defects.py    Shift draws, quadrature and sample statistics
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import zlib
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, special

from kuvas import KuvasError
from kuvas import ageing
from kuvas import defects
from test_ageing import EOL_DVTH_N, EOL_DVTH_P

ROOT = Path(__file__).resolve().parents[1]
EOL  = ROOT / "profiles" / "test_eol.toml"

# ==============================================================================
# Hand calculation of the devices of profiles/test_eol.toml
# ==============================================================================
# Worked outside the code with decimal arithmetic at 30 digits, s_n = 0.0341,
# s_p = 0.0388, sigma_exponent 0.55 and nfin_ref 3:
#   sigma = s dVth^0.55 sqrt(3 / nfin)
#   eta   = sigma^2 / (2 dVth) = 1.5 s^2 dVth^0.1 / nfin
#   N     = 2 dVth^2 / sigma^2 = 2 nfin dVth^0.9 / (3 s^2)
#   dVth_n^0.55 = 0.352284438824486    dVth_p^0.55 = 0.412603725764034
#   dVth_n^0.1  = 0.827212317686792    dVth_p^0.1  = 0.851328035331922
#   dVth_n^0.9  = 0.181364772028613    dVth_p^0.9  = 0.234894268273686
#   s_n^2       = 0.00116281           s_p^2       = 0.00150544
#
#   device  nfin  sigma (V)            N                    eta (V)
#   n       1     0.0208069520445126   103.980743216068     0.00144283613269407
#   n       2     0.0147127368864981   207.961486432135     0.000721418066347034
#   n       3     0.0120128993639150   311.942229648203     0.000480945377564689
#   p       1     0.0277284439169222   104.020205952495     0.00192243491626513
#   p       2     0.0196069707254066   208.040411904990     0.000961217458132567
#   p       3     0.0160090245596445   312.060617857485     0.000640811638755045
# At three fins sigma is 0.08 dVth (0.0120022 and 0.0159978 V before rounding s).
DEVICES = [
    ("n", 1, 0.0208069520445126, 103.980743216068, 0.00144283613269407),
    ("n", 2, 0.0147127368864981, 207.961486432135, 0.000721418066347034),
    ("n", 3, 0.0120128993639150, 311.942229648203, 0.000480945377564689),
    ("p", 1, 0.0277284439169222, 104.020205952495, 0.00192243491626513),
    ("p", 2, 0.0196069707254066, 208.040411904990, 0.000961217458132567),
    ("p", 3, 0.0160090245596445, 312.060617857485, 0.000640811638755045),
]
P1_SIGMA = 0.0277284439169222
P1_COUNT = 104.020205952495
P1_ETA   = 0.00192243491626513
#
# Moments of f(x) = exp(a x), a = 4 /V, over the one-fin p device. The
# compound Poisson MGF is M(t) = exp(N (1 / (1 - t eta) - 1)) = exp(N t eta / (1 - t eta)):
#   M(4)  = 2.23912889059982
#   M(8)  = 5.07722392915886
#   M(12) = 11.6619398866406
#   mean  = M(4)                                  = 2.23912889059982
#   var   = M(8) - M(4)^2                         = 0.0635257404400609
#   third = M(12) - 3 M(8) M(4) + 2 M(4)^3        = 0.00889646138412030
EXP_RATE  = 4.0
EXP_MEAN  = 2.23912889059982
EXP_VAR   = 0.0635257404400609
EXP_THIRD = 0.00889646138412030
#
# Raw moments of the same device from its cumulants kappa_k = N k! eta^k:
#   kappa_1 = 0.199972075920167      kappa_2 = 7.68866602053902e-4
#   kappa_3 = 4.43428800521566e-6    kappa_4 = 3.40985203600090e-8
#   m1 = kappa_1                                                  = 0.199972075920167
#   m2 = kappa_2 + kappa_1^2                                      = 0.0407576977498749
#   m3 = kappa_3 + 3 kappa_2 kappa_1 + kappa_1^3                  = 0.00846233941781123
#   m4 = kappa_4 + 4 kappa_3 kappa_1 + 3 kappa_2^2
#        + 6 kappa_2 kappa_1^2 + kappa_1^4                         = 0.00178893757810348
RAW_MOMENTS = [0.199972075920167, 0.0407576977498749, 0.00846233941781123,
               0.00178893757810348]
#
# combine over three devices against a nominal delay of 50 (ps):
#   device  mean    variance  third
#   1       52.0    4.0        1.5
#   2       49.5    9.0       -0.5
#   3       50.25   2.25       0.0
#   mean_shift = 2.0 - 0.5 + 0.25      = 1.75
#   variance   = 4.0 + 9.0 + 2.25      = 15.25
#   third      = 1.5 - 0.5 + 0.0       = 1.0
#   std_dev    = sqrt(15.25)           = 3.90512483795333
#   skewness   = 1.0 / 15.25^1.5       = 0.0167917219584126
# and over the first two only:
#   mean_shift = 1.5, variance = 13, third = 1.0
#   std_dev    = sqrt(13)              = 3.60555127546399
#   skewness   = 1.0 / 13^1.5          = 0.0213346229317396
#
# Sample statistics of 2, 4, 4, 5, 7, 14 (n = 6):
#   mean       = 36 / 6                                   = 6.0
#   deviations = -4, -2, -2, -1, 1, 8
#   sum of squares = 90, so std_dev = sqrt(90 / 5)         = 4.24264068711929
#   m2 = 90 / 6 = 15, m3 = 432 / 6 = 72
#   g1 = 72 / 15^1.5                                      = 1.23935467078637
#   G1 = sqrt(6 * 5) / 4 * g1                             = 1.69705627484771
#   linear quantile 0.7: position 0.7 * 5 = 3.5, 5 + 0.5 (7 - 5)   = 6.0
#   linear quantile 0.9: position 0.9 * 5 = 4.5, 7 + 0.5 (14 - 7)  = 10.5
# and of 1, 2, 6 (n = 3, the least sample):
#   mean 3, deviations -2, -1, 3, std_dev = sqrt(14 / 2)   = 2.64575131106459
#   m2 = 14 / 3, m3 = 18 / 3 = 6, g1 = 6 / (14/3)^1.5      = 0.595170064139497
#   G1 = sqrt(3 * 2) / 1 * g1                             = 1.45786296732131
SAMPLE         = [2.0, 4.0, 4.0, 5.0, 7.0, 14.0]
SAMPLE_STD     = 4.24264068711929
SAMPLE_G1      = 1.69705627484771
LEAST          = [1.0, 2.0, 6.0]
LEAST_STD      = 2.64575131106459
LEAST_G1       = 1.45786296732131
#
# The relative standard error of a normal sample's standard deviation is
# about 1 / sqrt(2 (n - 1)) = 1 / sqrt(1998) = 0.0223719 for n = 1000.
BOOTSTRAP_NORMAL = 0.0223719
# ==============================================================================

TIGHT = 1e-9


def eol_profile():
    return ageing.load_profile(EOL)


def one_fin_p():
    return defects.Distribution(EOL_DVTH_P, P1_SIGMA)


# ---- distribution of a device ------------------------------------------------

@pytest.mark.parametrize("polarity, nfin, sigma, count, impact", DEVICES)
def test_device_against_hand_calculation(polarity, nfin, sigma, count, impact):
    mean = EOL_DVTH_N if polarity == "n" else EOL_DVTH_P
    distribution = defects.device_distribution(eol_profile(), polarity, mean, nfin)
    assert distribution.mean == mean
    assert distribution.sigma == pytest.approx(sigma, rel=TIGHT)
    assert distribution.count == pytest.approx(count, rel=TIGHT)
    assert distribution.impact == pytest.approx(impact, rel=TIGHT)
    assert distribution.count * distribution.impact == pytest.approx(mean, rel=1e-12)


def test_three_fins_give_eight_percent():
    # s was rounded to three figures, so the ratio is 0.08 only to 0.1%
    profile = eol_profile()
    for polarity, mean in (("n", EOL_DVTH_N), ("p", EOL_DVTH_P)):
        sigma = defects.device_distribution(profile, polarity, mean, 3).sigma
        assert sigma / mean == pytest.approx(0.08, rel=1e-3)


def test_fewer_fins_widen_the_spread():
    profile = eol_profile()
    one, three = (defects.device_distribution(profile, "p", EOL_DVTH_P, nfin).sigma
                  for nfin in (1, 3))
    assert one / three == pytest.approx(math.sqrt(3), rel=1e-12)


def test_device_follows_stated_exponent_and_fin_count(tmp_path):
    # sigma_exponent 0.5 and nfin_ref 2, one fin:
    #   sigma = 0.0341 * 0.150027173416526^0.5 * sqrt(2 / 1)
    #         = 0.0341 * 0.387333413762002 * 1.41421356237310 = 0.0186790308913750 V
    path = tmp_path / "stated.toml"
    path.write_text(EOL.read_text().replace("[[segment]]",
                                            "sigma_exponent = 0.5\nnfin_ref = 2\n\n[[segment]]"))
    distribution = defects.device_distribution(ageing.load_profile(path), "n", EOL_DVTH_N, 1)
    assert distribution.sigma == pytest.approx(0.0186790308913750, rel=TIGHT)


def test_device_without_sigma(tmp_path):
    path = tmp_path / "plain.toml"
    path.write_text(EOL.read_text().replace("s_n  = 0.0341", "").replace("s_p  = 0.0388", ""))
    profile = ageing.load_profile(path)
    with pytest.raises(KuvasError, match="no s_n and s_p"):
        defects.device_distribution(profile, "n", EOL_DVTH_N, 1)


@pytest.mark.parametrize("nfin", [0, -1, math.nan, "3"])
def test_device_fin_count_refused(nfin):
    with pytest.raises(KuvasError, match="nfin"):
        defects.device_distribution(eol_profile(), "n", EOL_DVTH_N, nfin)


def test_device_unknown_polarity():
    with pytest.raises(ValueError):
        defects.device_distribution(eol_profile(), "x", EOL_DVTH_N, 1)


@pytest.mark.parametrize("mean, sigma", [(0.0, 0.01), (0.1, 0.0), (-0.1, 0.01),
                                         (0.1, -0.01), (math.nan, 0.01), (0.1, math.inf),
                                         ("0.1", 0.01)])
def test_distribution_refused(mean, sigma):
    with pytest.raises(KuvasError, match="shift distribution"):
        defects.Distribution(mean, sigma)


# ---- draws -------------------------------------------------------------------

def test_sampler_against_closed_form():
    # mean N eta = 0.199972 V, sigma sqrt(2N) eta = 0.0277284 V
    distribution = one_fin_p()
    rng = defects.generator(7, "sampler")
    values = np.array([defects.draw(distribution, rng) for _ in range(100_000)])
    assert values.mean() == pytest.approx(P1_COUNT * P1_ETA, rel=0.01)
    assert values.std(ddof=1) == pytest.approx(math.sqrt(2 * P1_COUNT) * P1_ETA, rel=0.01)


def test_vectorised_sampler_against_closed_form():
    values = defects.draws(one_fin_p(), defects.generator(7, "draws"), 100_000)
    assert values.shape == (100_000,)
    assert values.mean() == pytest.approx(P1_COUNT * P1_ETA, rel=0.01)
    assert values.std(ddof=1) == pytest.approx(math.sqrt(2 * P1_COUNT) * P1_ETA, rel=0.01)


def test_no_defect_gives_zero():
    # N = 2 * 0.01^2 / 0.02^2 = 0.5, so exp(-0.5) = 0.6065 of the draws are 0
    distribution = defects.Distribution(0.01, 0.02)
    assert distribution.count == pytest.approx(0.5)
    rng = defects.generator(3, "zero")
    values = [defects.draw(distribution, rng) for _ in range(10_000)]
    zeros = sum(1 for value in values if value == 0.0)
    assert all(isinstance(value, float) for value in values)
    assert zeros / len(values) == pytest.approx(math.exp(-0.5), abs=0.02)


def test_generator_repeats_and_separates():
    first = defects.generator(1, "INVx1_ASAP7_75t_R", "A_rise", 4, 0).random(3)
    again = defects.generator(1, "INVx1_ASAP7_75t_R", "A_rise", 4, 0).random(3)
    assert np.array_equal(first, again)
    for other in [(2, "INVx1_ASAP7_75t_R", "A_rise", 4, 0),
                  (1, "INVx1_ASAP7_75t_L", "A_rise", 4, 0),
                  (1, "INVx1_ASAP7_75t_R", "A_fall", 4, 0),
                  (1, "INVx1_ASAP7_75t_R", "A_rise", 5, 0),
                  (1, "INVx1_ASAP7_75t_R", "A_rise", 4, 1)]:
        assert not np.array_equal(first, defects.generator(*other).random(3))


def test_generator_string_key_is_crc32():
    by_text = defects.generator(1, "NAND2xp33_ASAP7_75t_R").random(2)
    by_number = defects.generator(1, zlib.crc32(b"NAND2xp33_ASAP7_75t_R")).random(2)
    assert np.array_equal(by_text, by_number)


def test_generator_ignores_hash_seed():
    code = ("from kuvas import defects; "
            "print(repr(defects.generator(1, 'INVx1_ASAP7_75t_R', 'A', 2).random()))")
    printed = set()
    for hash_seed in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=hash_seed)
        result = subprocess.run([sys.executable, "-c", code], env=environment, cwd=ROOT,
                                capture_output=True, text=True, check=True)
        printed.add(result.stdout.strip())
    assert len(printed) == 1


@pytest.mark.parametrize("seed, keys", [(-1, ()), (1.5, ()), (True, ()), (1, (-2,)),
                                        (1, (2.0,)), (1, (None,)), (1, (False,))])
def test_generator_refused(seed, keys):
    with pytest.raises(KuvasError, match="seed"):
        defects.generator(seed, *keys)


# ---- quadrature --------------------------------------------------------------

@pytest.mark.parametrize("nodes", [5, 7])
def test_quadrature_of_exponential_against_closed_form(nodes):
    # The five-node rule misses the third central moment by 8e-7 relative, the
    # truncation of exp(12 x) past degree 9.
    xs, ws = defects.quadrature(one_fin_p(), nodes)
    mean, variance, third = defects.contribution(np.exp(EXP_RATE * xs), ws)
    assert mean == pytest.approx(EXP_MEAN, rel=1e-6)
    assert variance == pytest.approx(EXP_VAR, rel=1e-6)
    assert third == pytest.approx(EXP_THIRD, rel=1e-6)


@pytest.mark.parametrize("nodes", [5, 6, 9])
def test_quadrature_raw_moments_against_cumulants(nodes):
    xs, ws = defects.quadrature(one_fin_p(), nodes)
    assert len(xs) == len(ws) == nodes
    assert ws.sum() == pytest.approx(1, rel=1e-12)
    for order, expected in enumerate(RAW_MOMENTS, 1):
        assert np.dot(ws, xs ** order) == pytest.approx(expected, rel=TIGHT)


def test_quadrature_follows_the_skew():
    # A normal rule is symmetric about the mean, this one leans to the right tail
    xs, ws = defects.quadrature(one_fin_p())
    assert np.all(np.diff(xs) > 0) and np.all(ws > 0)
    assert xs[-1] - EOL_DVTH_P > EOL_DVTH_P - xs[0]


@pytest.mark.parametrize("nodes", [4, 0, 5.0, True])
def test_quadrature_nodes_refused(nodes):
    with pytest.raises(KuvasError, match="nodes"):
        defects.quadrature(one_fin_p(), nodes)


def test_quadrature_outside_support_refused():
    # N = 0.5: twenty nodes lose the Hankel matrix to rounding and put a node below 0
    with pytest.raises(KuvasError, match="outside the shift's support"):
        defects.quadrature(defects.Distribution(0.01, 0.02), 20)


def test_quadrature_without_cholesky_refused():
    with pytest.raises(KuvasError, match="no Cholesky factor"):
        defects.quadrature(defects.Distribution(0.02 * math.sqrt(0.5), 0.02), 20)


def test_contribution_against_hand_calculation():
    # values 1, 2, 4 at 0.25, 0.5, 0.25: mean 2.25, deviations -1.25, -0.25, 1.75
    # variance 0.25 * 1.5625 + 0.5 * 0.0625 + 0.25 * 3.0625    = 1.1875
    # third    0.25 * -1.953125 + 0.5 * -0.015625 + 0.25 * 5.359375 = 0.84375
    assert defects.contribution([1.0, 2.0, 4.0], [0.25, 0.5, 0.25]) == \
        pytest.approx((2.25, 1.1875, 0.84375), rel=1e-12)


@pytest.mark.parametrize("values, weights", [([1.0, 2.0], [0.5, 0.3, 0.2]),
                                             ([1.0, math.nan], [0.5, 0.5]),
                                             (["a", 2.0], [0.5, 0.5]), ([], [])])
def test_contribution_refused(values, weights):
    with pytest.raises(KuvasError):
        defects.contribution(values, weights)


# ---- combination -------------------------------------------------------------

THREE = [(52.0, 4.0, 1.5), (49.5, 9.0, -0.5), (50.25, 2.25, 0.0)]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_combine_three_devices(order):
    result = defects.combine(50.0, [THREE[index] for index in order])
    assert result["mean_shift"] == pytest.approx(1.75, rel=1e-12)
    assert result["variance"] == pytest.approx(15.25, rel=1e-12)
    assert result["third"] == pytest.approx(1.0, rel=1e-12)
    assert result["std_dev"] == pytest.approx(3.90512483795333, rel=1e-12)
    assert result["skewness"] == pytest.approx(0.0167917219584126, rel=1e-12)


def test_combine_two_devices():
    result = defects.combine(50.0, THREE[:2])
    assert result["mean_shift"] == pytest.approx(1.5, rel=1e-12)
    assert result["std_dev"] == pytest.approx(3.60555127546399, rel=1e-12)
    assert result["skewness"] == pytest.approx(0.0213346229317396, rel=1e-12)


@pytest.mark.parametrize("nominal, contributions, words", [
    (50.0, [(50.0, 0.0, 0.0), (51.0, 0.0, 0.0)], "variance is 0"),
    (50.0, [], "variance is 0"),
    (math.nan, THREE, "nominal"),
    (50.0, [(52.0, math.inf, 1.5)], "not finite"),
    (50.0, [(52.0, 4.0)], "(mean, variance, third)"),
    (50.0, [(52.0, -4.0, 1.5)], "negative"),
    (50.0, [("52", 4.0, 1.5)], "not a list of numbers"),
])
def test_combine_refused(nominal, contributions, words):
    with pytest.raises(KuvasError) as caught:
        defects.combine(nominal, contributions)
    assert words in str(caught.value)


# ---- percentile --------------------------------------------------------------

def bessel_tail(distribution, shift):
    """P(X > shift) from the density e^(-N - x/eta) sqrt(N / (x eta)) I_1(2 sqrt(N x / eta))."""
    count, impact = distribution.count, distribution.impact

    def density(x):
        argument = 2 * math.sqrt(count * x / impact)
        return (math.sqrt(count / (x * impact)) * special.ive(1, argument)
                * math.exp(-count - x / impact + argument))
    return integrate.quad(density, shift, np.inf, epsabs=0, epsrel=1e-10, limit=200)[0]


def test_percentile_against_bessel_density():
    distribution = one_fin_p()
    shift = defects.percentile(distribution, 0.999)
    assert bessel_tail(distribution, shift) == pytest.approx(0.001, rel=1e-6)


def test_percentile_against_large_sample():
    # N = 5, eta = 0.01 V, far from normal; 400,000 draws
    distribution = defects.Distribution(0.05, 0.05 * math.sqrt(2 / 5))
    values = defects.draws(distribution, defects.generator(11, "percentile"), 400_000)
    for probability, tolerance in ((0.1, 0.01), (0.5, 0.01), (0.9, 0.01), (0.99, 0.01),
                                   (0.999, 0.02)):
        assert defects.percentile(distribution, probability) == \
            pytest.approx(np.quantile(values, probability), rel=tolerance)


def test_percentile_point_mass_at_zero():
    # N = 2, so P(X = 0) = exp(-2) = 0.1353
    distribution = defects.Distribution(0.02, 0.02)
    assert defects.percentile(distribution, 0.1) == 0.0
    assert defects.percentile(distribution, 0.1353) == 0.0
    assert defects.percentile(distribution, 0.1354) > 0.0


def test_percentile_monotonic():
    distribution = one_fin_p()
    probabilities = [0.001, 0.1, 0.5, 0.9, 0.99, 0.999, 0.9999]
    shifts = [defects.percentile(distribution, probability) for probability in probabilities]
    assert all(low < high for low, high in zip(shifts, shifts[1:]))
    assert shifts[2] == pytest.approx(EOL_DVTH_P, rel=0.02)


def test_percentile_resolution():
    distribution = one_fin_p()
    shift = defects.percentile(distribution, 0.999)
    assert defects.cdf(distribution, shift - 1e-9) < 0.999 < defects.cdf(distribution,
                                                                           shift + 1e-9)


@pytest.mark.parametrize("probability", [0.0, 1.0, -0.1, 1.5, math.nan, "0.5"])
def test_percentile_refused(probability):
    with pytest.raises(KuvasError, match="probability"):
        defects.percentile(one_fin_p(), probability)


# ---- sample statistics -------------------------------------------------------

@pytest.mark.parametrize("values", [SAMPLE, SAMPLE[::-1]])
def test_sample_moments_against_hand_calculation(values):
    found = defects.sample_moments(values)
    assert found["mean"] == pytest.approx(6.0, rel=1e-12)
    assert found["std_dev"] == pytest.approx(SAMPLE_STD, rel=1e-12)
    assert found["skewness"] == pytest.approx(SAMPLE_G1, rel=1e-12)


def test_least_sample():
    found = defects.sample_moments(LEAST)
    assert found == pytest.approx({"mean": 3.0, "std_dev": LEAST_STD, "skewness": LEAST_G1},
                                  rel=1e-12)


@pytest.mark.parametrize("values", [SAMPLE, SAMPLE[::-1]])
def test_quantile_against_hand_calculation(values):
    assert defects.quantile(values, 0.7) == pytest.approx(6.0, rel=1e-12)
    assert defects.quantile(values, 0.9) == pytest.approx(10.5, rel=1e-12)


def test_bootstrap_error_of_a_normal_sample():
    values = np.random.default_rng(5).normal(size=1000)
    error = defects.bootstrap_error(values)
    assert 0.85 * BOOTSTRAP_NORMAL < error < 1.15 * BOOTSTRAP_NORMAL
    assert defects.bootstrap_error(values) == error


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, math.nan, 3.0], [1.0, math.inf, 3.0],
                                    ["a", "b", "c"], []])
def test_sample_refused(values):
    for function in (defects.sample_moments, defects.bootstrap_error,
                     lambda sample: defects.quantile(sample, 0.5)):
        with pytest.raises(KuvasError, match="sample"):
            function(values)


def test_constant_sample_refused():
    with pytest.raises(KuvasError, match="same"):
        defects.sample_moments([2.0, 2.0, 2.0])
