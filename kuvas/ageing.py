# ------------------------------------------------------------------------------
# ageing.py    Threshold shift from a stress profile
# ------------------------------------------------------------------------------

import hashlib
import math
import tomllib
from dataclasses import dataclass

from kuvas import KuvasError
from kuvas import defects

# ---- model constants ---------------------------------------------------------

SECONDS_PER_YEAR = 365.25 * 86400      # Julian year, 31 557 600 s
BOLTZMANN_EV     = 8.617333262e-5      # eV/K
ZERO_CELSIUS     = 273.15              # K
DEFAULT_N        = 0.29
DEFAULT_M        = 9.0
DEFAULT_EXPONENT = 0.55                # sigma against the mean shift
DEFAULT_NFIN_REF = 3.0
TAIL_PROBABILITY = 0.999

PROFILE_KEYS = {"name", "A_n", "A_p", "n", "m", "Ea", "T_ref", "mobility",
                "s_n", "s_p", "sigma_exponent", "nfin_ref", "segment"}
SEGMENT_KEYS = {"years", "vdd", "temp", "duty"}


@dataclass(frozen=True)
class Segment:
    years: float
    vdd:   float
    temp:  float
    duty:  float


@dataclass(frozen=True)
class Profile:
    name:           str
    path:           str
    sha256:         str
    n:              float
    m:              float
    A_n:            float
    A_p:            float
    Ea:             float
    T_ref:          float
    mobility:       float
    segments:       tuple
    s_n:            float | None = None
    s_p:            float | None = None
    sigma_exponent: float        = DEFAULT_EXPONENT
    nfin_ref:       float        = DEFAULT_NFIN_REF


# ---- profile reading ---------------------------------------------------------

def load_profile(path):
    """Read and check a stress profile; every fault names the file and value."""
    path = str(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise KuvasError(f"profile {path}: cannot be read ({error.strerror})") from None
    try:
        table = tomllib.loads(data.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise KuvasError(f"profile {path}: not valid TOML ({error})") from None

    _check_keys(path, table, PROFILE_KEYS, ("name", "A_n", "A_p", "segment"), "")

    name = table["name"]
    if not isinstance(name, str) or not name.strip():
        raise KuvasError(f"profile {path}: name = {name!r} must be a non-empty string")

    A_n = _number(path, "A_n", table["A_n"])
    A_p = _number(path, "A_p", table["A_p"])
    n   = _number(path, "n", table.get("n", DEFAULT_N))
    m   = _number(path, "m", table.get("m", DEFAULT_M))
    Ea  = _number(path, "Ea", table.get("Ea", 0.0))

    # A zero exponent n would make the shift independent of time and duty.
    if n == 0:
        raise KuvasError(f"profile {path}: n = {n!r} must be above 0")

    # The prefactor holds at every temperature when Ea is 0, so T_ref is then optional.
    if "T_ref" in table:
        T_ref = _temperature(path, "T_ref", table["T_ref"])
    elif Ea > 0:
        raise KuvasError(f"profile {path}: missing key 'T_ref', needed with Ea = {Ea!r}")
    else:
        T_ref = math.nan

    # A ratio above 1 would strengthen the aged device.
    mobility = _number(path, "mobility", table.get("mobility", 1.0))
    if not 0 < mobility <= 1:
        raise KuvasError(f"profile {path}: mobility = {mobility!r} lies outside "
                         f"0 (excluded) to 1")

    s_n, s_p, sigma_exponent, nfin_ref = _spread(path, table)

    segments = table["segment"]
    if not isinstance(segments, list) or not all(isinstance(item, dict) for item in segments):
        raise KuvasError(f"profile {path}: segment must be written as [[segment]] tables")
    if not segments:
        raise KuvasError(f"profile {path}: no [[segment]] given")

    return Profile(name=name, path=path, sha256=hashlib.sha256(data).hexdigest(),
                   n=n, m=m, A_n=A_n, A_p=A_p, Ea=Ea, T_ref=T_ref, mobility=mobility,
                   segments=tuple(_segment(path, index, item)
                                  for index, item in enumerate(segments, 1)),
                   s_n=s_n, s_p=s_p, sigma_exponent=sigma_exponent, nfin_ref=nfin_ref)


def _spread(path, table):
    """s_n, s_p, sigma_exponent and nfin_ref, the last two allowed only beside the pair."""
    given = [key for key in ("s_n", "s_p") if key in table]
    if len(given) == 1:
        missing = "s_p" if given == ["s_n"] else "s_n"
        raise KuvasError(f"profile {path}: missing key {missing!r}, needed with "
                         f"{given[0]} = {table[given[0]]!r}")
    if not given:
        for key in ("sigma_exponent", "nfin_ref"):
            if key in table:
                raise KuvasError(f"profile {path}: {key} = {table[key]!r} is given without "
                                 f"s_n and s_p, so it would have no effect")
        return None, None, DEFAULT_EXPONENT, DEFAULT_NFIN_REF

    # A zero prefactor would give a zero sigma and so an infinite defect count.
    prefactors = []
    for key in ("s_n", "s_p"):
        value = _number(path, key, table[key])
        if value == 0:
            raise KuvasError(f"profile {path}: {key} = {value!r} must be above 0")
        prefactors.append(value)

    exponent = _number(path, "sigma_exponent", table.get("sigma_exponent", DEFAULT_EXPONENT))
    nfin_ref = _number(path, "nfin_ref", table.get("nfin_ref", DEFAULT_NFIN_REF))
    if nfin_ref == 0:
        raise KuvasError(f"profile {path}: nfin_ref = {nfin_ref!r} must be above 0")
    return prefactors[0], prefactors[1], exponent, nfin_ref


def _check_keys(path, table, allowed, required, where):
    """Unknown keys and missing keys, each named."""
    place = f"{where}: " if where else ""
    unknown = sorted(set(table) - allowed)
    if unknown:
        raise KuvasError(f"profile {path}: {place}unknown key {unknown[0]!r}")
    for key in required:
        if key not in table:
            raise KuvasError(f"profile {path}: {place}missing key {key!r}")


def _segment(path, index, table):
    where = f"segment {index}"
    _check_keys(path, table, SEGMENT_KEYS, ("years", "vdd", "temp", "duty"), where)

    years = _number(path, f"{where} years", table["years"])
    vdd   = _number(path, f"{where} vdd", table["vdd"])
    duty  = _number(path, f"{where} duty", table["duty"])
    temp  = _temperature(path, f"{where} temp", table["temp"])

    if years == 0:
        raise KuvasError(f"profile {path}: {where} years = {years!r} must be above 0")
    if vdd == 0:
        raise KuvasError(f"profile {path}: {where} vdd = {vdd!r} must be above 0")
    if duty > 1:
        raise KuvasError(f"profile {path}: {where} duty = {duty!r} lies outside 0 to 1")
    return Segment(years=years, vdd=vdd, temp=temp, duty=duty)


def _temperature(path, key, value):
    """Degrees Celsius strictly above absolute zero, so 1/T stays finite."""
    value = _number(path, key, value, least=-math.inf)
    if value <= -ZERO_CELSIUS:
        raise KuvasError(f"profile {path}: {key} = {value!r} must lie above -273.15 C")
    return value


def _number(path, key, value, least=0.0):
    """A finite number not below least; TOML booleans do not count."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KuvasError(f"profile {path}: {key} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise KuvasError(f"profile {path}: {key} = {value!r} is not finite")
    if value < least:
        raise KuvasError(f"profile {path}: {key} = {value!r} is negative")
    return value


# ---- threshold shift ---------------------------------------------------------

def prefactor(profile, polarity, temp):
    """A of an n or p device at temp (C), Arrhenius in kelvin from T_ref."""
    if polarity == "n":
        stated = profile.A_n
    elif polarity == "p":
        stated = profile.A_p
    else:
        raise ValueError(f"polarity {polarity!r} is neither 'n' nor 'p'")
    if profile.Ea == 0:
        return stated
    inverse = 1 / (temp + ZERO_CELSIUS) - 1 / (profile.T_ref + ZERO_CELSIUS)
    return stated * math.exp(-profile.Ea / BOLTZMANN_EV * inverse)


def shift(profile, polarity):
    """Threshold shift in volts of an n or p device; positive weakens both.

    Each segment is turned into the stress time that gives its shift under
    unit prefactor and supply, DF t (A V^m)^(1/n), and the shift of the sum
    is taken. Logarithms keep (A V^m)^(1/n) from underflowing.
    """
    logs = []
    for segment in profile.segments:
        A = prefactor(profile, polarity, segment.temp)
        if segment.duty == 0 or A == 0:
            continue
        seconds = segment.years * SECONDS_PER_YEAR
        logs.append(math.log(segment.duty * seconds)
                    + (math.log(A) + profile.m * math.log(segment.vdd)) / profile.n)
    if not logs:
        return 0.0
    top = max(logs)
    total = math.fsum(math.exp(value - top) for value in logs)
    return math.exp(profile.n * (top + math.log(total)))


def check_corners(profile, corners):
    """Reject a shift above half the supply of any corner (name -> {"vdd": V})."""
    shifts = {polarity: shift(profile, polarity) for polarity in ("n", "p")}
    for corner, conditions in corners.items():
        vdd = conditions.get("vdd") if isinstance(conditions, dict) else None
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not vdd > 0:
            raise KuvasError(f"corner {corner}: vdd = {vdd!r} is not a positive number")
        for polarity, value in shifts.items():
            if value > vdd / 2:
                raise KuvasError(f"profile {profile.path}: dVth_{polarity} = {value:.6g} V "
                                 f"exceeds VDD/2 = {vdd / 2:.6g} V at corner {corner}")


def has_sigma(profile):
    """True when the profile gives a shift distribution (s_n and s_p)."""
    return profile.s_n is not None and profile.s_p is not None


def check_tail(profile, corners):
    """Reject a one-fin 99.9th percentile at or above half the lowest aged supply.

    corners maps a name to {"vdd": V, "aged": bool}. Only aged corners count,
    and with none of them there is no limit.
    """
    if not has_sigma(profile):
        return
    aged = {}
    for corner, conditions in corners.items():
        flag = conditions.get("aged") if isinstance(conditions, dict) else None
        if not isinstance(flag, bool):
            raise KuvasError(f"corner {corner}: aged = {flag!r} is not true or false")
        if not flag:
            continue
        vdd = conditions.get("vdd")
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not vdd > 0:
            raise KuvasError(f"corner {corner}: vdd = {vdd!r} is not a positive number")
        aged[corner] = vdd
    if not aged:
        return

    lowest = min(aged, key=aged.get)
    limit = aged[lowest] / 2
    for polarity in ("n", "p"):
        mean = shift(profile, polarity)
        if mean == 0:
            continue
        tail = defects.percentile(defects.device_distribution(profile, polarity, mean, 1),
                                  TAIL_PROBABILITY)
        if tail >= limit:
            raise KuvasError(f"profile {profile.path}: one-fin dVth_{polarity} 99.9th "
                             f"percentile = {tail:.6g} V reaches VDD/2 = {limit:.6g} V "
                             f"at corner {lowest}")


def describe(profile):
    """One line for Liberty and netlist comments."""
    line = (f"profile {profile.name} sha256 {profile.sha256[:12]} "
            f"dVth_n {1000 * shift(profile, 'n'):.2f} mV "
            f"dVth_p {1000 * shift(profile, 'p'):.2f} mV")
    if profile.mobility != 1:
        line += f" U0MULT {profile.mobility:.6g}"
    return line


def describe_sigma(profile):
    """Phrase on the shift distribution for library comments."""
    if not has_sigma(profile):
        return "no s_n and s_p, no sigma tables"
    unit = 1 - profile.sigma_exponent
    return (f"s_n {profile.s_n:.6g} s_p {profile.s_p:.6g} V^{unit:.6g}, "
            f"exponent {profile.sigma_exponent:.6g}, nfin_ref {profile.nfin_ref:.6g}")
