# ------------------------------------------------------------------------------
# extract.py    Device threshold extraction: ELR, constant voltage and current
# ------------------------------------------------------------------------------

import csv
import math
import os
from dataclasses import dataclass, field

import numpy as np

from kuvas import KuvasError
from kuvas import ageing, engine, netlist
from kuvas.library import read_library
from kuvas.rst import table as _table

# ---- study conditions --------------------------------------------------------

DEVICES      = ("nmos_rvt", "nmos_lvt", "nmos_slvt", "pmos_rvt", "pmos_lvt", "pmos_slvt")
STEP         = 0.001       # V, gate step of the sweeps
SWEEP_START  = -0.150      # V, first gate voltage of the sweeps, in the device's own sense
VD_LIN       = 0.1         # V, drain bias of the linear sweep, the points and constant current
SUB_OFFSET   = 0.035       # V below Vth0, recovery gate voltage on the sub-threshold side
ABOVE_OFFSET = 0.130       # V above Vth0, recovery gate voltage above threshold
SHIFTS       = (0.010, 0.030, 0.050, 0.100)
MOBILITY     = (0.050, 0.9)                 # shift (V) and U0MULT of the mobility case
SHIFT_BOUND  = 0.002       # V, round trip of each method
DELTA_BOUND  = 0.01        # abs(delta) of the round trip
GAIN         = 1e6         # constant-current amplifier
DRAIN_ERROR  = 1e-5        # V, largest drain offset the amplifier may leave
SWING_WINDOW = (0.150, 0.050)  # V below Vth0, where the swing is read
REGIONS      = ("sub", "above")


@dataclass(frozen=True)
class State:
    """One device condition: its name, shifts by polarity and mobility ratio."""
    name:     str
    shift_n:  float = 0.0
    shift_p:  float = 0.0
    mobility: float = 1.0
    gated:    bool = False
    aged:     bool = True

    def shift(self, device):
        return self.shift_n if polarity(device) == "n" else self.shift_p


FRESH = State("fresh", aged=False)


@dataclass
class Curve:
    """Magnitudes of gate voltage and drain current on one sweep."""
    vg: np.ndarray
    id: np.ndarray


@dataclass
class Figures:
    """Datasheet figures of one device in one state."""
    vth0:   float
    ss:     float          # mV/dec
    gm_max: float          # S
    id_lin: float          # A at VG = VDD, abs(VD) = 0.1 V
    id_sat: float          # A at VG = VD = VDD
    curves: dict = field(default_factory=dict, repr=False)


def polarity(device):
    if device.startswith("nmos_"):
        return "n"
    if device.startswith("pmos_"):
        return "p"
    raise KuvasError(f"device {device}: neither nmos_* nor pmos_*")


def sign(device):
    return 1 if polarity(device) == "n" else -1


def study_states(shifts=SHIFTS, mobility=MOBILITY, profile=None):
    """Fresh first, then the gated shifts, the mobility case and the profile."""
    states = [FRESH]
    states += [State(f"shift {1000 * value:g} mV", value, value, gated=True) for value in shifts]
    states.append(State(f"shift {1000 * mobility[0]:g} mV U0MULT {mobility[1]:g}",
                        mobility[0], mobility[0], mobility[1]))
    if profile is not None:
        states.append(State(f"profile {profile.name}", ageing.shift(profile, "n"),
                            ageing.shift(profile, "p"), profile.mobility))
    return states


def check_shifts(states, vdd):
    """Each applied shift lies from 0 to VDD/2, as for a profile."""
    for state in states:
        for name, value in (("n", state.shift_n), ("p", state.shift_p)):
            if not 0 <= value <= vdd / 2:
                raise KuvasError(f"state {state.name}: shift of the {name} device "
                                 f"{1000 * value:.6g} mV lies outside 0 to VDD/2 = "
                                 f"{500 * vdd:.6g} mV")


# ---- analysis ----------------------------------------------------------------

def elr(curve):
    """(Vth0, gm_max, gate voltage of gm_max): the tangent at maximum gm meets ID = 0."""
    vg, current = curve.vg, curve.id
    if len(vg) < 3:
        raise KuvasError("ELR needs at least three points")
    gm = (current[2:] - current[:-2]) / (vg[2:] - vg[:-2])
    peak = int(np.argmax(gm))
    if not gm[peak] > 0:
        raise KuvasError("ELR: the drain current never rises with the gate voltage")
    middle = peak + 1
    return vg[middle] - current[middle] / gm[peak], float(gm[peak]), float(vg[middle])


def swing(curve, vth0):
    """Sub-threshold swing in mV/dec, the steepest log slope from 150 to 50 mV below Vth0.

    The window follows Vth0, so a parallel shift keeps the figure. Nearer VG = 0
    the drain current passes through the leakage floor, where the log slope of
    a shifted curve reads as steep as 40 mV/dec.
    """
    vg, current = curve.vg, curve.id
    inside = (vg >= vth0 - SWING_WINDOW[0] - 1e-12) & (vg <= vth0 - SWING_WINDOW[1] + 1e-12)
    if inside.sum() < 3:
        raise KuvasError(f"swing: fewer than three points from {vth0 - SWING_WINDOW[0]:.4g} to "
                         f"{vth0 - SWING_WINDOW[1]:.4g} V")
    decades = np.log10(current[inside])
    slope = (decades[2:] - decades[:-2]) / (vg[inside][2:] - vg[inside][:-2])
    steepest = slope.max()
    if not steepest > 0:
        raise KuvasError("swing: the drain current does not rise below threshold")
    return 1000 / steepest


def gate_for_current(curve, current):
    """Gate voltage at which the curve carries current, interpolated linearly in log ID.

    The current must lie on the curve and be crossed exactly once.
    """
    vg, values = curve.vg, curve.id
    low, high = values[0], values[-1]
    if not current > 0:
        raise KuvasError(f"log-ID inversion: current {current!r} A is not positive")
    if not min(low, high) <= current <= max(low, high) or not low < high:
        raise KuvasError(f"log-ID inversion: {current:.6g} A lies outside the fresh curve "
                         f"({low:.6g} to {high:.6g} A over {vg[0]:.4g} to {vg[-1]:.4g} V)")
    logs = np.log(values)
    target = math.log(current)
    crossing = np.nonzero((logs[:-1] - target) * (logs[1:] - target) <= 0)[0]
    if len(crossing) == 0:
        raise KuvasError(f"log-ID inversion: {current:.6g} A is not crossed by the fresh curve")
    # a sample that equals the current exactly is the end of two intervals
    if len(crossing) > 1 and not (len(crossing) == 2 and crossing[1] == crossing[0] + 1
                                  and logs[crossing[1]] == target):
        raise KuvasError(f"log-ID inversion: {current:.6g} A is crossed {len(crossing)} times; "
                         f"the fresh curve is not monotonic there")
    k = int(crossing[0])
    if logs[k + 1] == logs[k]:
        return float(vg[k])
    return float(vg[k] + (target - logs[k]) / (logs[k + 1] - logs[k]) * (vg[k + 1] - vg[k]))


def delta(dvth_cc, dvth_cv, applied):
    """(dVth_cc - dVth_cv) / dVth_cc, None where it is undefined at zero shift."""
    if applied == 0 or dvth_cc == 0:
        return None
    return (dvth_cc - dvth_cv) / dvth_cc


def figures(lin, sat):
    vth0, gm_max, _ = elr(lin)
    return Figures(vth0=vth0, ss=swing(lin, vth0), gm_max=gm_max,
                   id_lin=float(lin.id[-1]), id_sat=float(sat.id[-1]),
                   curves={"lin": lin, "sat": sat})


# ---- sweep assembly ----------------------------------------------------------

def sweep_grid(vdd, step=STEP):
    """Gate voltages of a sweep in the device's own sense, from SWEEP_START to VDD.

    The sweeps start below VG = 0 because the sub-threshold current of a profile
    state can lie below the fresh current at VG = 0, on the SLVT devices from a
    shift of about 165 mV. Every fresh curve still rises monotonically from
    -150 mV, and nmos_rvt has its leakage minimum near -200 mV.
    """
    first, last = int(round(SWEEP_START / step)), int(round(vdd / step))
    for name, value, steps in (("sweep start", SWEEP_START, first), ("VDD", vdd, last)):
        if abs(steps * step - value) > 1e-9:
            raise KuvasError(f"{name} {value} V is not a whole number of {step} V steps")
    return np.round(np.arange(first, last + 1) * step, 9)


def curves_from_points(points, device, state, vdd, step=STEP):
    """(lin, sat) Curves from a sweep deck's points; every point must be there and sensible."""
    grid = sweep_grid(vdd, step)
    where = f"device {device} {state.name}"
    if len(points) != 2 * len(grid):
        raise KuvasError(f"{where}: the sweep holds {len(points)} points, not {2 * len(grid)}")
    curves = []
    for bias, offset in (("lin", 0), ("sat", len(grid))):
        vg = np.empty(len(grid))
        current = np.empty(len(grid))
        for index, expected in enumerate(grid):
            point = points[offset + index]
            if not point.ok:
                raise KuvasError(f"{where}: {bias} sweep point at VG {expected:.3f} V failed: "
                                 f"{point.reason}")
            vg[index], current[index] = point.values["vg"], point.values["id"]
            if abs(vg[index] - expected) > step / 100:
                raise KuvasError(f"{where}: {bias} sweep point {index} lies at VG {vg[index]:.6g} V, "
                                 f"not {expected:.3f} V")
        if not current[-1] > 0:
            raise KuvasError(f"{where}: {bias} drain current {current[-1]:.6g} A at abs(VG) = "
                             f"VDD has the wrong sign for a {polarity(device)} device")
        if not np.all(current > 0):
            first = vg[int(np.argmax(current <= 0))]
            raise KuvasError(f"{where}: {bias} drain current is not positive at VG {first:.3f} V")
        curves.append(Curve(vg, current))
    return tuple(curves)


# ---- decks -------------------------------------------------------------------

def _conditions(library):
    fresh = [name for name in library["corners"] if not library["corner"][name]["aged"]]
    if not fresh:
        raise KuvasError("library.toml names no fresh corner for the device study")
    corner = library["corner"][fresh[0]]
    return corner, engine.model_card(corner["process"])


def _device_text(device, state):
    if not state.aged:
        return netlist.device_netlist(device)
    return netlist.device_netlist(device, state.shift(device), state.mobility)


def sweep_deck(device, state, corner, model):
    count = 2 * len(sweep_grid(corner["vdd"]))
    return engine.render("idvg.sp.j2", f"{device}/{state.name}/sweep", ("vg", "id"), count, [model],
                         title=f"{device} {state.name}", model=model, temp=corner["temp"],
                         device=_device_text(device, state), sign=sign(device), vdd=corner["vdd"],
                         start=SWEEP_START, step=STEP)


def point_deck(device, state, corner, model, gates):
    return engine.render("idpoint.sp.j2", f"{device}/{state.name}/points", ("vg", "id"), len(gates),
                         [model], title=f"{device} {state.name}", model=model, temp=corner["temp"],
                         device=_device_text(device, state), sign=sign(device),
                         gates=[engine.spice_number(sign(device) * gate) for gate in gates])


def current_deck(device, state, corner, model, currents, guesses):
    """Constant-current points; each guess is the gate voltage expected for its current."""
    points = [(engine.spice_number(sign(device) * current), engine.spice_number(current),
               engine.spice_number(sign(device) * guess)) for current, guess in zip(currents, guesses)]
    return engine.render("idcc.sp.j2", f"{device}/{state.name}/cc", ("vg", "id", "vd"), len(currents),
                         [model], title=f"{device} {state.name}", model=model, temp=corner["temp"],
                         device=_device_text(device, state), sign=sign(device), currents=points,
                         gain=engine.spice_number(GAIN), half=engine.spice_number(corner["vdd"] / 2),
                         drain_error=engine.spice_number(DRAIN_ERROR))


def _values(points, deck, name):
    values = []
    for index, point in enumerate(points):
        if not point.ok:
            raise KuvasError(f"deck {deck.name}: point {index} failed: {point.reason}")
        values.append(point.values[name])
    return values


# ---- study -------------------------------------------------------------------

@dataclass
class Result:
    device:  str
    state:   State
    region:  str
    applied: float
    vg_cv:   float
    id_cc:   float
    vg_cc:   tuple         # gate voltage under constant current, fresh and aged
    dvth_cv: float

    @property
    def dvth_cc(self):
        return self.vg_cc[1] - self.vg_cc[0]

    @property
    def delta(self):
        return delta(self.dvth_cc, self.dvth_cv, self.applied)

    def misses(self):
        """Round-trip bounds this result misses, as text."""
        found = []
        for method, value in (("cv", self.dvth_cv), ("cc", self.dvth_cc)):
            error = value - self.applied
            if not abs(error) <= SHIFT_BOUND:
                found.append(f"dVth_{method} {1000 * value:.3f} mV against "
                             f"{1000 * self.applied:.3f} mV applied")
        if self.delta is None or not abs(self.delta) <= DELTA_BOUND:
            shown = "undefined" if self.delta is None else f"{100 * self.delta:+.3f}%"
            found.append(f"delta {shown}")
        return found


def run_study(library, states, devices=DEVICES, cache=None, run_root="build/run/extract", costs=None):
    """(figures {(device, state name): Figures}, [Result]) from three rounds of decks."""
    corner, model = _conditions(library)
    check_shifts(states, corner["vdd"])
    if states[0] is not FRESH:
        raise KuvasError("the study's first state must be the fresh device")
    cache = cache or engine.Cache("build/cache/extract")

    def run(decks):
        results = engine.run_decks([(cache, deck) for deck in decks], run_root, costs)
        return [results[deck.key] for deck in decks]

    # sweeps of every device in every state
    keys = [(device, state) for device in devices for state in states]
    decks = [sweep_deck(device, state, corner, model) for device, state in keys]
    datasheet = {}
    for (device, state), points in zip(keys, run(decks)):
        lin, sat = curves_from_points(points, device, state, corner["vdd"])
        datasheet[(device, state.name)] = figures(lin, sat)

    # drain current at the recovery gate voltages
    gates = {}
    for device in devices:
        vth0 = datasheet[(device, FRESH.name)].vth0
        gates[device] = (vth0 - SUB_OFFSET, vth0 + ABOVE_OFFSET)
    decks = [point_deck(device, state, corner, model, gates[device]) for device, state in keys]
    currents = {}
    for (device, state), deck, points in zip(keys, decks, run(decks)):
        currents[(device, state.name)] = _values(points, deck, "id")

    # gate voltage at the fresh currents under constant current
    decks = [current_deck(device, state, corner, model, currents[(device, FRESH.name)],
                          [gate + state.shift(device) for gate in gates[device]])
             for device, state in keys]
    held = {}
    for (device, state), deck, points in zip(keys, decks, run(decks)):
        held[(device, state.name)] = _values(points, deck, "vg")

    results = []
    for device, state in keys:
        if state is FRESH:
            continue
        fresh_lin = datasheet[(device, FRESH.name)].curves["lin"]
        for index, region in enumerate(REGIONS):
            vg_cv = gates[device][index]
            try:
                converted = gate_for_current(fresh_lin, currents[(device, state.name)][index])
            except KuvasError as error:
                raise KuvasError(f"device {device} {state.name} {region}: {error}") from None
            results.append(Result(
                device=device, state=state, region=region, applied=state.shift(device),
                vg_cv=vg_cv, id_cc=currents[(device, FRESH.name)][index],
                vg_cc=(held[(device, FRESH.name)][index], held[(device, state.name)][index]),
                dvth_cv=vg_cv - converted))
    return datasheet, results


# ---- output ------------------------------------------------------------------

def write_devices(path, datasheet):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "state", "vth0_mV", "ss_mV_per_dec", "gm_max_uS",
                         "id_lin_uA", "id_sat_uA"])
        for (device, state), sheet in datasheet.items():
            writer.writerow([device, state, f"{1000 * sheet.vth0:.3f}", f"{sheet.ss:.3f}",
                             f"{1e6 * sheet.gm_max:.4f}", f"{1e6 * sheet.id_lin:.4f}",
                             f"{1e6 * sheet.id_sat:.4f}"])


def write_roundtrip(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "state", "region", "gated", "applied_mV", "vg_cv_mV",
                         "id_cc_A", "dvth_cv_mV", "dvth_cc_mV", "error_cv_mV", "error_cc_mV",
                         "delta_pct"])
        for result in results:
            writer.writerow([
                result.device, result.state.name, result.region,
                "yes" if result.state.gated else "no",
                f"{1000 * result.applied:.3f}", f"{1000 * result.vg_cv:.3f}",
                f"{result.id_cc:.6g}", f"{1000 * result.dvth_cv:.4f}",
                f"{1000 * result.dvth_cc:.4f}",
                f"{1000 * (result.dvth_cv - result.applied):+.4f}",
                f"{1000 * (result.dvth_cc - result.applied):+.4f}",
                "undefined" if result.delta is None else f"{100 * result.delta:+.4f}"])


def write_tables(path, datasheet, results):
    """The report's tables: datasheet per device, round trip, mobility case."""
    lines = [".. Generated by kuvas extract --tables; do not edit.", ""]
    devices = list(dict.fromkeys(device for device, _ in datasheet))
    for device in devices:
        rows = [[state, f"{1000 * sheet.vth0:.2f}", f"{sheet.ss:.2f}", f"{1e6 * sheet.gm_max:.2f}",
                 f"{1e6 * sheet.id_lin:.3f}", f"{1e6 * sheet.id_sat:.3f}"]
                for (name, state), sheet in datasheet.items() if name == device]
        lines += _table(f"The table below gives the figures of {device}.",
                        ["State", "Vth0 (mV)", "SS (mV/dec)", "gm_max (uS)", "ID_lin (uA)", "ID_sat (uA)"],
                        rows)

    by_key = {(r.device, r.state.name, r.region): r for r in results}
    rows = []
    for result in results:
        if not result.state.gated or result.region != REGIONS[0]:
            continue
        row = [result.device, f"{1000 * result.applied:g}"]
        for region in REGIONS:
            item = by_key[(result.device, result.state.name, region)]
            row += [f"{1000 * (item.dvth_cv - item.applied):+.4f}",
                    f"{1000 * (item.dvth_cc - item.applied):+.4f}",
                    "undefined" if item.delta is None else f"{100 * item.delta:+.4f}"]
        rows.append(row)
    lines += _table("The table below gives the round trip, as the error of each method in mV and "
                    "delta in percent, in the sub-threshold (sub) and above-threshold (above) region.",
                    ["Device", "Shift (mV)", "cv sub", "cc sub", "delta sub",
                     "cv above", "cc above", "delta above"], rows)

    rows = [[r.device, r.state.name, r.region, f"{1000 * r.dvth_cv:.3f}", f"{1000 * r.dvth_cc:.3f}",
             "undefined" if r.delta is None else f"{100 * r.delta:+.3f}"]
            for r in results if not r.state.gated]
    lines += _table("The table below gives the states outside the gate, the mobility case and the "
                    "profile.", ["Device", "State", "Region", "dVth_cv (mV)", "dVth_cc (mV)", "delta (%)"],
                    rows)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def summary(results):
    """Lines for the console: the gate's largest figures, the other states' delta."""
    gated = [result for result in results if result.state.gated]
    lines = []
    if gated:
        worst_mv = max(gated, key=lambda r: max(abs(r.dvth_cv - r.applied),
                                                abs(r.dvth_cc - r.applied)))
        error = max(abs(worst_mv.dvth_cv - worst_mv.applied), abs(worst_mv.dvth_cc - worst_mv.applied))
        defined = [result for result in gated if result.delta is not None]
        lines.append(f"round trip: {len(gated)} results of {len(SHIFTS)} shifts; largest error "
                     f"{1000 * error:.4f} mV ({worst_mv.device} {worst_mv.state.name} "
                     f"{worst_mv.region}); bound {1000 * SHIFT_BOUND:g} mV")
        if defined:
            worst = max(defined, key=lambda r: abs(r.delta))
            lines.append(f"round trip: largest abs(delta) {100 * abs(worst.delta):.4f}% "
                         f"({worst.device} {worst.state.name} {worst.region}); "
                         f"bound {100 * DELTA_BOUND:g}%")
    for result in results:
        if not result.state.gated:
            shown = "undefined" if result.delta is None else f"{100 * result.delta:+.3f}%"
            lines.append(f"{result.device} {result.state.name} {result.region}: delta {shown}")
    return lines


def round_trip_misses(results):
    return [f"{result.device} {result.state.name} {result.region}: " + ", ".join(result.misses())
            for result in results if result.state.gated and result.misses()]


# ---- command line ------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--library", default="library.toml", help="library description")
    parser.add_argument("--profile", help="stress profile added as a state (default: the library's)")
    parser.add_argument("--out", default=os.path.join("build", "extract"))
    parser.add_argument("--cache", default=os.path.join("build", "cache", "extract"))
    parser.add_argument("--run", default=os.path.join("build", "run", "extract"))
    parser.add_argument("--tables", metavar="FILE", help="also write the report's tables here")


def command(args):
    library = read_library(args.library)
    profile_path = args.profile or os.path.join(os.path.dirname(args.library), library["profile"])
    profile = ageing.load_profile(profile_path)
    ageing.check_corners(profile, {name: library["corner"][name] for name in library["corners"]})
    states = study_states(profile=profile)

    engine.clear_run_folders(args.run)
    cache = engine.Cache(args.cache)
    costs = []
    datasheet, results = run_study(library, states, cache=cache, run_root=args.run, costs=costs)
    cache.prune()

    os.makedirs(args.out, exist_ok=True)
    write_devices(os.path.join(args.out, "devices.csv"), datasheet)
    write_roundtrip(os.path.join(args.out, "roundtrip.csv"), results)
    if args.tables:
        write_tables(args.tables, datasheet, results)
    for line in summary(results):
        print(line)
    seconds = sum(cost["cpu_s"] for cost in costs)
    print(f"device study: {len(costs)} decks simulated in this run, {seconds:.1f} core-seconds")

    misses = round_trip_misses(results)
    if misses:
        raise KuvasError("round trip missed:\n  " + "\n  ".join(misses))
    return 0
