# ------------------------------------------------------------------------------
# test_ageing.py    Ageing arithmetic and profile checks
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from kuvas import KuvasError
from kuvas import ageing
from kuvas import defects

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EOL   = ROOT / "profiles" / "test_eol.toml"

# ==============================================================================
# Hand calculation of profiles/test_eol.toml
# ==============================================================================
# Worked outside the code with decimal arithmetic at 30 digits:
#   t            = 10 * 365.25 * 86400             = 315576000 s
#   (0.5 t)^0.29 = 157788000^0.29                  = 238.474228092796
#   0.7^9                                          = 0.040353607
#   dVth_n       = 0.01559 * 238.474228... * 0.04035... = 0.150027173416526 V
#   dVth_p       = 0.02078 * 238.474228... * 0.04035... = 0.199972075920167 V
# When A_n or A_p of the profile change, these literals change with them.
EOL_A_N    = 0.01559
EOL_A_P    = 0.02078
EOL_DVTH_N = 0.150027173416526
EOL_DVTH_P = 0.199972075920167
# tests/cases/profile_base.toml keeps the first sizing, A_n = 0.00935 V and A_p = 0.0125 V:
#   dVth_n       = 0.00935 * 238.474228... * 0.04035... = 0.0899778108687950 V
#   dVth_p       = 0.0125  * 238.474228... * 0.04035... = 0.120291191001063 V
BASE_DVTH_N = 0.0899778108687950
BASE_DVTH_P = 0.120291191001063
#
# tests/cases/profile_two_segments.toml, the base prefactors over 5 years at
# 0.7 V and 5 years at 0.77 V, duty 0.5 in both, Ea = 0:
#   term_i = DF_i t_i (A V_i^m)^(1/n)
#   term_1 (A_n)  = 0.5 * 157788000 * (0.00935 * 0.7^9)^(1/0.29)  = 1.23748637936272e-4
#   term_2 (A_n)  = 0.5 * 157788000 * (0.00935 * 0.77^9)^(1/0.29) = 2.38309305694762e-3
#   dVth_n        = (term_1 + term_2)^0.29                         = 0.176094910332476 V
#   dVth_p        = the same with A_p = 0.0125                     = 0.235421003118284 V
# Segment 2 equals 1519303540 s at 0.7 V, 19.3 times its own time, since (1.1)^(9/0.29) = 19.3.
TWO_DVTH_N = 0.176094910332476
TWO_DVTH_P = 0.235421003118284
#
# tests/cases/profile_arrhenius.toml, the base profile at 100 C with Ea = 0.1 eV
# stated at T_ref = 25 C, k = 8.617333262e-5 eV/K:
#   A(100 C) / A  = exp(-0.1 / k * (1/373.15 - 1/298.15))         = 2.18648276205128
#   A_n(100 C)    = 0.00935 * 2.18648276205128                     = 0.0204436138251795 V
#   dVth_n        = 0.0204436138... * 238.474228092796 * 0.040353607 = 0.196734932431731 V
#   dVth_p        = 0.0125 * 2.18648... * 238.474228... * 0.04035... = 0.263014615550442 V
# Temperatures left in Celsius would give a factor of 1.3e15 instead.
ARRHENIUS_FACTOR = 2.18648276205128
ARRHENIUS_DVTH_N = 0.196734932431731
ARRHENIUS_DVTH_P = 0.263014615550442
#
# tests/cases/profile_mission.toml, n = 0.25, m = 8, Ea = 0.08 eV, T_ref = 25 C:
#   segment  years  vdd   temp  duty  A_n(temp)            term (A_n)
#   1        2      0.77  85    0.3   0.0168478376981785   3.55741968182959e-4
#   2        6      0.7   60    0.5   0.0138697146950270   3.86930186381574e-5
#   3        2      0.63  -10   0     0.00660908559282321  0
#   4        0.5    0.7   25    1     0.01                 1.74265433863600e-6
#   dVth_n = (sum of terms)^0.25                              = 0.141082286782445 V
#   dVth_p = the same with A_p = 0.013                         = 0.183406972817179 V
MISSION_DVTH_N = 0.141082286782445
MISSION_DVTH_P = 0.183406972817179
#
# One-fin 99.9th percentiles of the shift draw, by the Cornish-Fisher
# expansion to the fourth cumulant, which comes within 0.02 mV of the exact
# quantile at these defect counts:
#   sigma_1 = s dVth_p^0.55 sqrt(3),  dVth_p^0.55 = 0.412603725764034
#   N       = 2 dVth_p^2 / sigma_1^2,  skewness g1 = 3 / sqrt(2 N),  excess g2 = 6 / N
#   z       = 3.09023230616781 (normal 99.9th percentile)
#   w       = z + (z^2 - 1) g1/6 + (z^3 - 3z) g2/24 - (2z^3 - 5z) g1^2/36
#   q       = dVth_p + w sigma_1
#
#   s_p     sigma_1 (V)          N                  w                  q (V)
#   0.0388  0.0277284439169222   104.020205952495   3.38289183753275   0.293774402514208
#   0.0467  0.0333741837866049   71.8037951703774   3.44156968453209   0.314831655086149
#   0.0468  0.0334456488482464   71.4972691801466   3.44231046871247   0.315102383083367
#
# The limit is VDD/2 = 0.315 V of ss_aged at 0.63 V, so s_p = 0.0467 passes and
# 0.0468 is refused. A three-fin device at s_p = 0.0468 has sigma_3 = 0.0193098543657568 V,
# N = 214.491807540440, w = 3.29482308092077 and q = 0.263594629773681 V, well
# below the limit.
EOL_TAIL_P  = 0.293774402514208
INSIDE_S_P  = "0.0467"
INSIDE_TAIL = 0.314831655086149
PAST_S_P    = "0.0468"
PAST_TAIL   = 0.315102383083367
PAST_TAIL_3 = 0.263594629773681
# ==============================================================================

TIGHT = 1e-9


def variant(tmp_path, replace=None, drop=(), add_top=(), add_segment=()):
    """profile_base.toml with lines replaced, dropped or added, by key."""
    lines = (CASES / "profile_base.toml").read_text().splitlines()
    replace = replace or {}
    out = []
    for line in lines:
        key = re.match(r"^(\w+)\s*=", line)
        key = key.group(1) if key else None
        if key in drop:
            continue
        out.append(f"{key} = {replace[key]}" if key in replace else line)
        if key == "A_p":
            out += list(add_top)
        if key == "duty":
            out += list(add_segment)
    path = tmp_path / "variant.toml"
    path.write_text("\n".join(out) + "\n")
    return path


def rejected(path, *words):
    with pytest.raises(KuvasError) as caught:
        ageing.load_profile(path)
    message = str(caught.value)
    assert str(path) in message
    for word in words:
        assert word in message
    return message


# ---- arithmetic ----------------------------------------------------------------

def test_year_in_seconds():
    assert 10 * ageing.SECONDS_PER_YEAR == 315576000


def test_test_profile_shift_against_hand_calculation():
    profile = ageing.load_profile(EOL)
    assert profile.A_n == EOL_A_N
    assert profile.A_p == EOL_A_P
    for polarity, expected in (("n", EOL_DVTH_N), ("p", EOL_DVTH_P)):
        value = ageing.shift(profile, polarity)
        assert value == pytest.approx(expected, rel=TIGHT), \
            (f"dVth_{polarity} of profiles/test_eol.toml is {value:.6g} V, "
             f"the hand calculation gives {expected:.6g} V")


def test_test_profile_shifts_unequal_and_in_range():
    profile = ageing.load_profile(EOL)
    assert EOL_DVTH_N != pytest.approx(EOL_DVTH_P, rel=0.1)
    assert 0 < ageing.shift(profile, "n") < ageing.shift(profile, "p") < 0.35


def test_planted_faults_differ_from_hand_calculation():
    """The faults of the sign-off differ from the literals by far more than TIGHT."""
    t = 10 * 365.25 * 86400
    exchanged    = EOL_A_N * (0.5 * t) ** 9 * 0.7 ** 0.29
    duty_shifted = EOL_A_N * 0.5 * t ** 0.29 * 0.7 ** 9
    assert exchanged    != pytest.approx(EOL_DVTH_N, rel=0.5)
    assert duty_shifted != pytest.approx(EOL_DVTH_N, rel=0.3)
    assert -EOL_DVTH_P  != pytest.approx(EOL_DVTH_P, rel=0.5)


def test_default_exponents(tmp_path):
    profile = ageing.load_profile(CASES / "profile_base.toml")
    assert (profile.n, profile.m) == (0.29, 9)
    assert ageing.shift(profile, "n") == pytest.approx(BASE_DVTH_N, rel=TIGHT)
    assert ageing.shift(profile, "p") == pytest.approx(BASE_DVTH_P, rel=TIGHT)


def test_stated_exponents_are_used(tmp_path):
    profile = ageing.load_profile(variant(tmp_path, add_top=["n = 0.5", "m = 2"]))
    # 0.00935 * (0.5 * 315576000)^0.5 * 0.7^2 = 0.00935 * 12561.3694 * 0.49
    assert ageing.shift(profile, "n") == pytest.approx(57.5499136866685, rel=1e-9)


def test_duty_zero_gives_no_shift(tmp_path):
    profile = ageing.load_profile(variant(tmp_path, replace={"duty": "0"}))
    assert ageing.shift(profile, "n") == 0
    assert ageing.shift(profile, "p") == 0


def test_duty_one(tmp_path):
    profile = ageing.load_profile(variant(tmp_path, replace={"duty": "1.0"}))
    # twice the time: 0.0899778108687950 * 2^0.29 = 0.110010495666748
    assert ageing.shift(profile, "n") == pytest.approx(0.110010495666748, rel=1e-9)


def test_unknown_polarity():
    with pytest.raises(ValueError):
        ageing.shift(ageing.load_profile(EOL), "x")


def test_profile_record():
    profile = ageing.load_profile(EOL)
    assert profile.name == "test_eol"
    assert profile.path == str(EOL)
    assert len(profile.sha256) == 64
    assert len(profile.segments) == 1
    assert profile.segments[0].temp == 25


def test_describe():
    profile = ageing.load_profile(EOL)
    line = ageing.describe(profile)
    assert "\n" not in line
    assert "test_eol" in line
    assert profile.sha256[:12] in line
    assert "150.03 mV" in line
    assert "199.97 mV" in line


# ---- segments, temperature and mobility ----------------------------------------

def test_one_segment_is_the_power_law(tmp_path):
    profile = ageing.load_profile(variant(tmp_path, add_top=["n = 0.31", "m = 7.5"],
                                          replace={"years": "3.0", "vdd": "0.75",
                                                   "duty": "0.2"}))
    seconds = 3.0 * 365.25 * 86400
    for polarity, A in (("n", 0.00935), ("p", 0.0125)):
        assert ageing.shift(profile, polarity) == pytest.approx(
            A * (0.2 * seconds) ** 0.31 * 0.75 ** 7.5, rel=1e-12)


def test_two_segments_against_hand_calculation():
    profile = ageing.load_profile(CASES / "profile_two_segments.toml")
    assert len(profile.segments) == 2
    assert ageing.shift(profile, "n") == pytest.approx(TWO_DVTH_N, rel=TIGHT)
    assert ageing.shift(profile, "p") == pytest.approx(TWO_DVTH_P, rel=TIGHT)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_segment_order_does_not_matter(tmp_path, order):
    text = (CASES / "profile_two_segments.toml").read_text()
    head, *blocks = text.split("[[segment]]")
    path = tmp_path / "swapped.toml"
    path.write_text(head + "".join("[[segment]]" + blocks[index] for index in order))
    assert ageing.shift(ageing.load_profile(path), "n") == pytest.approx(TWO_DVTH_N, rel=TIGHT)


def test_split_segment_equals_whole(tmp_path):
    half = "[[segment]]\nyears = 5.0\nvdd = 0.7\ntemp = 25\nduty = 0.5\n"
    text = (CASES / "profile_base.toml").read_text().split("[[segment]]")[0]
    path = tmp_path / "split.toml"
    path.write_text(text + half + half)
    profile = ageing.load_profile(path)
    assert ageing.shift(profile, "n") == pytest.approx(BASE_DVTH_N, rel=1e-12)
    assert ageing.shift(profile, "p") == pytest.approx(BASE_DVTH_P, rel=1e-12)


def test_arrhenius_against_hand_calculation():
    profile = ageing.load_profile(CASES / "profile_arrhenius.toml")
    assert ageing.prefactor(profile, "n", 100) / 0.00935 == pytest.approx(ARRHENIUS_FACTOR,
                                                                           rel=TIGHT)
    assert ageing.shift(profile, "n") == pytest.approx(ARRHENIUS_DVTH_N, rel=TIGHT)
    assert ageing.shift(profile, "p") == pytest.approx(ARRHENIUS_DVTH_P, rel=TIGHT)


def test_arrhenius_at_reference_and_below(tmp_path):
    profile = ageing.load_profile(CASES / "profile_arrhenius.toml")
    assert ageing.prefactor(profile, "p", 25) == 0.0125
    assert ageing.prefactor(profile, "p", 0) < 0.0125 < ageing.prefactor(profile, "p", 26)


def test_zero_activation_energy_ignores_temperature(tmp_path):
    profile = ageing.load_profile(variant(tmp_path, add_top=["Ea = 0", "T_ref = -40"],
                                          replace={"temp": "125"}))
    assert ageing.shift(profile, "n") == pytest.approx(BASE_DVTH_N, rel=1e-12)


def test_mission_profile_against_hand_calculation():
    profile = ageing.load_profile(CASES / "profile_mission.toml")
    assert profile.mobility == 0.9
    assert ageing.shift(profile, "n") == pytest.approx(MISSION_DVTH_N, rel=TIGHT)
    assert ageing.shift(profile, "p") == pytest.approx(MISSION_DVTH_P, rel=TIGHT)


def test_all_segments_unstressed_give_no_shift(tmp_path):
    path = variant(tmp_path, replace={"duty": "0"},
                   add_segment=["[[segment]]", "years = 1.0", "vdd = 0.7", "temp = 25",
                                "duty = 0.0"])
    profile = ageing.load_profile(path)
    assert len(profile.segments) == 2
    assert ageing.shift(profile, "n") == 0


def test_tiny_prefactor_does_not_underflow(tmp_path):
    # (1e-30 * 0.7^9)^(1/0.29) is about 1e-108, past the float range of a direct product
    profile = ageing.load_profile(variant(tmp_path, replace={"A_n": "1e-30"}))
    assert ageing.shift(profile, "n") == pytest.approx(1e-30 * 238.474228092796 * 0.040353607,
                                                       rel=1e-9)


def test_default_mobility_and_describe():
    profile = ageing.load_profile(EOL)
    assert profile.mobility == 1.0
    assert "U0MULT" not in ageing.describe(profile)
    assert "U0MULT 0.9" in ageing.describe(ageing.load_profile(CASES / "profile_mission.toml"))


# ---- file faults -------------------------------------------------------------------

def test_missing_file(tmp_path):
    rejected(tmp_path / "absent.toml", "cannot be read")


def test_garbled_file():
    rejected(CASES / "profile_garbled.toml", "not valid TOML")


@pytest.mark.parametrize("key", ["name", "A_n", "A_p", "years", "vdd", "temp", "duty"])
def test_missing_key(tmp_path, key):
    rejected(variant(tmp_path, drop=[key]), "missing key", repr(key))


def test_missing_segment(tmp_path):
    path = tmp_path / "no_segment.toml"
    path.write_text('name = "x"\nA_n = 0.01\nA_p = 0.01\n')
    rejected(path, "missing key", "'segment'")


@pytest.mark.parametrize("line, where", [("colour = 1", "top"), ("stress = 1", "segment")])
def test_unknown_key(tmp_path, line, where):
    extra = {"add_top": [line]} if where == "top" else {"add_segment": [line]}
    rejected(variant(tmp_path, **extra), "unknown key", line.split()[0])


@pytest.mark.parametrize("key, value", [("A_n", "-0.001"), ("A_p", "-1e-06"),
                                        ("years", "-1.0"), ("vdd", "-0.7"),
                                        ("duty", "-0.0001")])
def test_negative_value(tmp_path, key, value):
    rejected(variant(tmp_path, replace={key: value}), key, value, "negative")


@pytest.mark.parametrize("line", ["n = -0.29", "m = -9"])
def test_negative_exponent(tmp_path, line):
    key, _, value = line.split()
    rejected(variant(tmp_path, add_top=[line]), key, value, "negative")


def test_zero_exponent_n(tmp_path):
    rejected(variant(tmp_path, add_top=["n = 0"]), "n = 0.0", "above 0")


@pytest.mark.parametrize("key, value, shown", [("A_n", '"big"', "'big'"),
                                               ("duty", "true", "True"),
                                               ("years", "[10]", "[10]"),
                                               ("vdd", "nan", "nan"),
                                               ("A_p", "inf", "inf")])
def test_not_a_finite_number(tmp_path, key, value, shown):
    rejected(variant(tmp_path, replace={key: value}), key, shown)


def test_name_must_be_text(tmp_path):
    rejected(variant(tmp_path, replace={"name": "3"}), "name = 3")


@pytest.mark.parametrize("key", ["years", "vdd"])
def test_zero_rejected(tmp_path, key):
    rejected(variant(tmp_path, replace={key: "0.0"}), key, "0.0", "above 0")


@pytest.mark.parametrize("key", ["years", "vdd"])
def test_small_positive_accepted(tmp_path, key):
    profile = ageing.load_profile(variant(tmp_path, replace={key: "1e-06"}))
    assert ageing.shift(profile, "p") > 0


@pytest.mark.parametrize("key, value, edit", [("A_n", "0.0", "replace"), ("m", "0", "add"),
                                              ("Ea", "0.0", "add"), ("n", "1e-06", "add")])
def test_lowest_values_accepted(tmp_path, key, value, edit):
    if edit == "replace":
        path = variant(tmp_path, replace={key: value})
    else:
        path = variant(tmp_path, add_top=[f"{key} = {value}"])
    profile = ageing.load_profile(path)
    assert getattr(profile, key) == float(value)
    assert ageing.shift(profile, "n") >= 0


def test_duty_just_past_one(tmp_path):
    rejected(variant(tmp_path, replace={"duty": "1.0001"}), "duty = 1.0001", "0 to 1")


def test_cold_segment_accepted_absolute_zero_rejected(tmp_path):
    assert ageing.load_profile(variant(tmp_path, replace={"temp": "-40"})).segments[0].temp == -40
    assert ageing.load_profile(variant(tmp_path, replace={"temp": "-273.14"})).segments[0].temp \
        == -273.14
    rejected(variant(tmp_path, replace={"temp": "-273.15"}), "temp = -273.15", "above -273.15")


def test_empty_segment_list(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('name = "x"\nA_n = 0.01\nA_p = 0.01\nsegment = []\n')
    rejected(path, "no [[segment]]")


def test_second_segment_named(tmp_path):
    path = variant(tmp_path, add_segment=["[[segment]]", "years = 1.0", "vdd = 0.7",
                                          "temp = 25", "duty = 1.5"])
    rejected(path, "segment 2 duty = 1.5", "0 to 1")


def test_unknown_key_in_second_segment(tmp_path):
    path = variant(tmp_path, add_segment=["[[segment]]", "years = 1.0", "vdd = 0.7",
                                          "temp = 25", "duty = 0.5", "hours = 3"])
    rejected(path, "segment 2", "unknown key 'hours'")


def test_activation_energy_needs_reference_temperature(tmp_path):
    rejected(variant(tmp_path, add_top=["Ea = 0.1"]), "missing key 'T_ref'", "Ea = 0.1")


def test_activation_energy_negative(tmp_path):
    rejected(variant(tmp_path, add_top=["Ea = -0.001", "T_ref = 25"]), "Ea = -0.001",
             "negative")


def test_reference_temperature_limit(tmp_path):
    ageing.load_profile(variant(tmp_path, add_top=["Ea = 0.1", "T_ref = -273.14"]))
    rejected(variant(tmp_path, add_top=["Ea = 0.1", "T_ref = -273.15"]), "T_ref = -273.15",
             "above -273.15")


@pytest.mark.parametrize("value", ["1.0", "0.999", "1e-06"])
def test_mobility_inside(tmp_path, value):
    profile = ageing.load_profile(variant(tmp_path, add_top=[f"mobility = {value}"]))
    assert profile.mobility == float(value)


@pytest.mark.parametrize("value, words", [("1.0001", ("mobility = 1.0001", "0 (excluded) to 1")),
                                          ("0.0", ("mobility = 0.0", "0 (excluded) to 1")),
                                          ("-0.9", ("mobility = -0.9", "negative")),
                                          ('"low"', ("mobility = 'low'", "not a number"))])
def test_mobility_outside(tmp_path, value, words):
    rejected(variant(tmp_path, add_top=[f"mobility = {value}"]), *words)


def test_mission_profile_over_half_supply_at_a_low_corner():
    # dVth_p of the mission profile is 0.183407 V, so VDD 0.3669 passes and 0.3667 fails
    profile = ageing.load_profile(CASES / "profile_mission.toml")
    ageing.check_corners(profile, {"tt": {"vdd": 0.7}, "low": {"vdd": 0.3669}})
    with pytest.raises(KuvasError, match="dVth_p = 0.18340"):
        ageing.check_corners(profile, {"tt": {"vdd": 0.7}, "low": {"vdd": 0.3667}})


# ---- half-supply limit -----------------------------------------------------------------

# dVth_p of test_eol is 0.199972076 V, so the limit VDD/2 falls between 0.3999 and 0.4000 V
JUST_ABOVE = {"vdd": 0.4000}
JUST_BELOW = {"vdd": 0.3999}


def test_shift_just_under_half_supply():
    ageing.check_corners(ageing.load_profile(EOL), {"low": JUST_ABOVE, "tt": {"vdd": 0.7}})


@pytest.mark.parametrize("corners", [{"tt": {"vdd": 0.7}, "low": JUST_BELOW},
                                     {"low": JUST_BELOW, "tt": {"vdd": 0.7}}])
def test_shift_just_over_half_supply(corners):
    profile = ageing.load_profile(EOL)
    with pytest.raises(KuvasError) as caught:
        ageing.check_corners(profile, corners)
    message = str(caught.value)
    assert str(EOL) in message
    assert "dVth_p = 0.199972" in message
    assert "corner low" in message


def test_half_supply_checks_n_as_well(tmp_path):
    # A_n and A_p exchanged, so now the n device holds the larger shift
    profile = ageing.load_profile(variant(tmp_path, replace={"A_n": "0.02078", "A_p": "0.01559"}))
    with pytest.raises(KuvasError, match="dVth_n = 0.199972"):
        ageing.check_corners(profile, {"low": JUST_BELOW})
    ageing.check_corners(profile, {"low": JUST_ABOVE})


def test_half_supply_from_prefactor(tmp_path):
    # 0.35 / 9.6232953 = 0.036370 V, so A_p 0.03636 lies just under and 0.03638 just over
    corners = {"tt": {"vdd": 0.7}}
    ageing.check_corners(ageing.load_profile(variant(tmp_path, replace={"A_p": "0.03636"})),
                         corners)
    with pytest.raises(KuvasError, match="exceeds VDD/2 = 0.35 V at corner tt"):
        ageing.check_corners(ageing.load_profile(variant(tmp_path, replace={"A_p": "0.03638"})),
                             corners)


def test_corner_without_supply():
    with pytest.raises(KuvasError, match="corner tt: vdd = None"):
        ageing.check_corners(ageing.load_profile(EOL), {"tt": {"temp": 25}})


# ---- shift distribution keys -------------------------------------------------

PAIR = ["s_n = 0.0341", "s_p = 0.0388"]


def test_profile_without_spread():
    profile = ageing.load_profile(CASES / "profile_base.toml")
    assert not ageing.has_sigma(profile)
    assert (profile.s_n, profile.s_p) == (None, None)
    assert (profile.sigma_exponent, profile.nfin_ref) == (0.55, 3)
    assert "no sigma tables" in ageing.describe_sigma(profile)


def test_test_profile_spread():
    profile = ageing.load_profile(EOL)
    assert ageing.has_sigma(profile)
    assert (profile.s_n, profile.s_p, profile.sigma_exponent, profile.nfin_ref) == \
        (0.0341, 0.0388, 0.55, 3)
    assert ageing.describe_sigma(profile) == \
        "s_n 0.0341 s_p 0.0388 V^0.45, exponent 0.55, nfin_ref 3"
    assert "s_n" not in ageing.describe(profile)


def test_stated_exponent_and_fin_count(tmp_path):
    profile = ageing.load_profile(variant(tmp_path, add_top=PAIR + ["sigma_exponent = 0.5",
                                                                    "nfin_ref = 2"]))
    assert (profile.sigma_exponent, profile.nfin_ref) == (0.5, 2)
    assert ageing.describe_sigma(profile).endswith("V^0.5, exponent 0.5, nfin_ref 2")


@pytest.mark.parametrize("given, missing", [("s_n = 0.0341", "s_p"), ("s_p = 0.0388", "s_n")])
def test_half_given_pair(tmp_path, given, missing):
    rejected(variant(tmp_path, add_top=[given]), f"missing key {missing!r}", given)


@pytest.mark.parametrize("line", ["sigma_exponent = 0.55", "nfin_ref = 3"])
def test_spread_options_without_pair(tmp_path, line):
    rejected(variant(tmp_path, add_top=[line]), line.split()[0], "without s_n and s_p")


@pytest.mark.parametrize("line", ["s_n = -0.0341", "s_p = -1e-06", "sigma_exponent = -0.55",
                                  "nfin_ref = -3"])
def test_spread_negative(tmp_path, line):
    key, _, value = line.split()
    lines = [item for item in PAIR if not item.startswith(key)] + [line]
    rejected(variant(tmp_path, add_top=lines), key, value, "negative")


@pytest.mark.parametrize("line, shown", [('s_n = "wide"', "s_n = 'wide'"),
                                         ("s_p = true", "s_p = True"),
                                         ("sigma_exponent = [0.55]", "sigma_exponent = [0.55]"),
                                         ('nfin_ref = "3"', "nfin_ref = '3'")])
def test_spread_garbled(tmp_path, line, shown):
    key = line.split()[0]
    lines = [item for item in PAIR if not item.startswith(key)] + [line]
    rejected(variant(tmp_path, add_top=lines), shown, "not a number")


@pytest.mark.parametrize("line, shown", [("s_n = nan", "s_n = nan"), ("s_p = inf", "s_p = inf"),
                                         ("sigma_exponent = inf", "sigma_exponent = inf"),
                                         ("nfin_ref = nan", "nfin_ref = nan")])
def test_spread_not_finite(tmp_path, line, shown):
    key = line.split()[0]
    lines = [item for item in PAIR if not item.startswith(key)] + [line]
    rejected(variant(tmp_path, add_top=lines), shown, "not finite")


@pytest.mark.parametrize("line", ["s_n = 0.0", "s_p = 0", "nfin_ref = 0"])
def test_spread_zero_rejected(tmp_path, line):
    key = line.split()[0]
    lines = [item for item in PAIR if not item.startswith(key)] + [line]
    rejected(variant(tmp_path, add_top=lines), f"{key} = 0.0", "above 0")


@pytest.mark.parametrize("line", ["s_n = 1e-06", "s_p = 1e-06", "nfin_ref = 1e-06",
                                  "sigma_exponent = 0"])
def test_spread_lowest_accepted(tmp_path, line):
    key, _, value = line.split()
    lines = [item for item in PAIR if not item.startswith(key)] + [line]
    assert getattr(ageing.load_profile(variant(tmp_path, add_top=lines)), key) == float(value)


# ---- tail limit --------------------------------------------------------------

AGED_CORNERS = {"ss_aged": {"vdd": 0.63, "aged": True}, "tt_aged": {"vdd": 0.7, "aged": True},
                "tt": {"vdd": 0.7, "aged": False}}
REVERSED_CORNERS = dict(reversed(list(AGED_CORNERS.items())))


def spread_variant(tmp_path, s_p, exchanged=False):
    """profiles/test_eol.toml with another s_p, or with the n and p keys exchanged."""
    values = {"s_p": s_p}
    if exchanged:
        values = {"A_n": "0.02078", "A_p": "0.01559", "s_n": s_p, "s_p": "0.0341"}
    text = re.sub(r"^(\w+)(\s*=\s*)(\S+)",
                  lambda found: found[1] + found[2] + values.get(found[1], found[3]),
                  EOL.read_text(), flags=re.MULTILINE)
    path = tmp_path / "spread.toml"
    path.write_text(text)
    return ageing.load_profile(path)


def one_fin_tail(profile, polarity, nfin=1):
    mean = ageing.shift(profile, polarity)
    return defects.percentile(defects.device_distribution(profile, polarity, mean, nfin), 0.999)


def test_test_profile_tail_passes():
    profile = ageing.load_profile(EOL)
    assert one_fin_tail(profile, "p") == pytest.approx(EOL_TAIL_P, abs=5e-5)
    ageing.check_tail(profile, AGED_CORNERS)


def test_tail_just_inside(tmp_path):
    profile = spread_variant(tmp_path, INSIDE_S_P)
    assert one_fin_tail(profile, "p") == pytest.approx(INSIDE_TAIL, abs=5e-5)
    assert one_fin_tail(profile, "p") < 0.315
    ageing.check_tail(profile, AGED_CORNERS)


@pytest.mark.parametrize("corners", [AGED_CORNERS, REVERSED_CORNERS])
def test_tail_just_past(tmp_path, corners):
    profile = spread_variant(tmp_path, PAST_S_P)
    assert one_fin_tail(profile, "p") == pytest.approx(PAST_TAIL, abs=5e-5)
    with pytest.raises(KuvasError) as caught:
        ageing.check_tail(profile, corners)
    message = str(caught.value)
    assert profile.path in message
    assert "one-fin dVth_p 99.9th percentile = 0.3151" in message
    assert "VDD/2 = 0.315 V at corner ss_aged" in message


def test_tail_set_by_one_fin_device(tmp_path):
    profile = spread_variant(tmp_path, PAST_S_P)
    three_fins = one_fin_tail(profile, "p", nfin=3)
    assert three_fins == pytest.approx(PAST_TAIL_3, abs=5e-5)
    assert three_fins < 0.315 <= one_fin_tail(profile, "p")


def test_tail_checks_n_as_well(tmp_path):
    # A_n, A_p and s_n, s_p exchanged, so the n device carries the wide tail
    profile = spread_variant(tmp_path, PAST_S_P, exchanged=True)
    assert (profile.s_n, profile.s_p) == (0.0468, 0.0341)
    with pytest.raises(KuvasError, match="one-fin dVth_n 99.9th percentile = 0.3151"):
        ageing.check_tail(profile, AGED_CORNERS)
    ageing.check_tail(spread_variant(tmp_path, INSIDE_S_P, exchanged=True), AGED_CORNERS)


def test_tail_ignores_fresh_corners(tmp_path):
    # the fresh corner at 0.5 V would set 0.25 V, the aged one at 0.7 V sets 0.35 V
    profile = spread_variant(tmp_path, PAST_S_P)
    corners = {"low": {"vdd": 0.5, "aged": False}, "tt_aged": {"vdd": 0.7, "aged": True}}
    ageing.check_tail(profile, corners)
    ageing.check_tail(profile, dict(reversed(list(corners.items()))))
    ageing.check_tail(profile, {"tt": {"vdd": 0.7, "aged": False}})
    ageing.check_tail(profile, {})


def test_tail_of_profile_without_spread():
    ageing.check_tail(ageing.load_profile(CASES / "profile_base.toml"),
                      {"low": {"vdd": 0.1, "aged": True}})


@pytest.mark.parametrize("conditions, words", [({"vdd": 0.63}, "aged = None"),
                                               ({"vdd": 0.63, "aged": "yes"}, "aged = 'yes'"),
                                               ({"aged": True}, "vdd = None"),
                                               ({"vdd": -0.63, "aged": True}, "vdd = -0.63"),
                                               ("ss", "aged = None")])
def test_tail_garbled_corner(conditions, words):
    with pytest.raises(KuvasError) as caught:
        ageing.check_tail(ageing.load_profile(EOL), {"tt": {"vdd": 0.7, "aged": True},
                                                     "ss_aged": conditions})
    assert "corner ss_aged" in str(caught.value)
    assert words in str(caught.value)
