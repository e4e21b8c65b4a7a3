#!/usr/bin/env python3
"""Parameters of the channel model from block simulations at one corner."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from comparator_figures import noise_na, residual  # noqa: E402
from measure import MeasureError, read_required  # noqa: E402

BENCHES = ROOT / "model" / "benches"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
LINES = ["g3p", "g3m", "g2p", "g2m", "g1p", "g1m", "hap", "ham", "hbp", "hbm"]
PAIRS = ["g3", "g2", "g1", "ha", "hb"]
TCLK = 5e-9
FRAME = 8 * TCLK
FIRST = FRAME

# Conversions of the units deck (model/benches/units.sp): held input, tap of
# s8 and tap of s4. Conversion 0 follows power-up and is not fitted.
CONVERSIONS = [(0.85, 0.70, 0.55), (0.85, 0.70, 0.55), (1.00, 0.70, 0.40),
               (0.72, 0.70, 0.745), (0.46, 0.43, 0.50), (0.95, 0.93, 0.97)]
HALF_TAP = 0.4
HALF_LEVEL = 1.0

STEP_FRACTION = 0.1


class FitError(Exception):
    pass


# simulations

def run_deck(name, template, outdir, substitutions):
    """Writes a deck from model/benches, runs ngspice on it in outdir and gives back its log.

    The header carries models, options and parameters but not the kit's OSDI
    set-up, so .spiceinit is copied beside the deck and PDK is set."""
    text = (BENCHES / template).read_text()
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z]+@", text)
    if leftover:
        raise FitError(f"{template}: no value for {', '.join(leftover)}")
    deck = outdir / f"{name}.sp"
    deck.write_text(text)
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit.is_file():
        raise FitError(f"no .spiceinit of the kit under PDK_ROOT ({kit})")
    shutil.copy(kit, outdir / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=outdir, env=environment,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (outdir / f"{name}.log").write_text(log)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise FitError(f"{name}: ngspice exited with {result.returncode} (see {name}.log)")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered \
                or "timestep too small" in lowered or "failed" in lowered and "meas" in lowered:
            raise FitError(f"{name}: {line.strip()}")
    return log, seconds


def read_waves(path):
    """Columns of an ngspice wrdata file with one time scale and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FitError(f"no waveforms: {error}") from None
    if len(lines) < 100:
        raise FitError(f"{path}: {len(lines)} lines, too short for a run")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise FitError(f"{path} line {number}: {len(words)} columns, not {len(names)}")
        for name, word in zip(names, words):
            value = float(word)
            if not math.isfinite(value):
                raise FitError(f"{path} line {number}: {word}")
            columns[name].append(value)
    return columns


def find_column(columns, name):
    for key in columns:
        if key.lower() == name.lower():
            return columns[key]
    raise FitError(f"no vector {name} in the waveforms (have {', '.join(columns)})")


def value_at(times, values, t):
    """Linear interpolation of a waveform at t."""
    low, high = 0, len(times) - 1
    if not times[low] <= t <= times[high]:
        raise FitError(f"time {t:.4g} s outside the run")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (t - times[low]) / span


def crossing(times, values, level, start, stop, rising):
    """First time in [start, stop] at which a waveform crosses level in one direction."""
    for k in range(1, len(times)):
        if times[k] < start or times[k - 1] > stop:
            continue
        a, b = values[k - 1] - level, values[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return times[k - 1] + (times[k] - times[k - 1]) * a / (a - b)
    raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V "
                   f"between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")


# the unit, as model/rubato_model.sv integrates it

def softplus(y):
    if y > 30.0:
        return y + math.exp(-y)
    if y < -30.0:
        return math.exp(y)
    return math.log1p(math.exp(y))


def inversion(unit, vg, vs, vd):
    return ((vg - unit["vt0"] + unit["dibl"] * (vd - vs)) / unit["n"] - vs) / (2.0 * unit["ut"])


def drain_current(unit, ispec, vg, vs, vd):
    q = softplus(inversion(unit, vg, vs, vd))
    return ispec * q * q


def current_scale(unit, vg, vs, vd):
    y = inversion(unit, vg, vs, vd)
    source = 1.0 + unit["dibl"] / unit["n"]
    if y < -30.0:
        return unit["ut"] / source
    return unit["ut"] * softplus(y) * (1.0 + math.exp(-y)) / source


def gate_voltage(unit, tap, level, droop, t, t_edge):
    if t <= t_edge:
        return tap
    return level - droop * (t - t_edge) + (tap - level) * math.exp(-(t - t_edge) / unit["tau"])


def drain_voltage(unit, t, t_release):
    return unit["held"] if t < t_release else unit["line"]


def integrate(unit, ispec, c, tap, level, droop, vs, t, t_edge, t_release, t_end):
    """Source voltage at t_end from vs at t, by the midpoint rule with the model's steps."""
    tau = unit["tau"]
    while t < t_end:
        vg = gate_voltage(unit, tap, level, droop, t, t_edge)
        vd = drain_voltage(unit, t, t_release)
        current = drain_current(unit, ispec, vg, vs, vd)
        dt = STEP_FRACTION * c * current_scale(unit, vg, vs, vd) / current
        if t_edge <= t < t_edge + 5.0 * tau and dt > 0.5 * tau:
            dt = 0.5 * tau
        if t < t_release < t + dt:
            dt = t_release - t
        if t + dt > t_end:
            dt = t_end - t
        dt = max(dt, 1e-16)
        middle = t + 0.5 * dt
        current = drain_current(unit, ispec, gate_voltage(unit, tap, level, droop, middle, t_edge),
                                vs + 0.5 * dt * current / c, drain_voltage(unit, middle, t_release))
        vs += dt * current / c
        t += dt
    return vs


def unit_curve(unit, ispec, c, tap, level, droop, t_reset, t_edge, t_release, times, sources=None):
    """Current of a unit at each of the given times (ascending, after t_reset).

    The model integrates the tap interval to t_edge and then the input
    interval, so a time before t_edge is reached in the same way. With
    sources, the source voltage at each time is appended to it."""
    currents = []
    vs, t = 0.0, t_reset
    for sample in times:
        if t < t_edge < sample:
            vs = integrate(unit, ispec, c, tap, level, droop, vs, t, t_edge, t_release, t_edge)
            t = t_edge
        vs = integrate(unit, ispec, c, tap, level, droop, vs, t, t_edge, t_release, sample)
        t = sample
        currents.append(drain_current(unit, ispec, gate_voltage(unit, tap, level, droop, t, t_edge),
                                      vs, drain_voltage(unit, t, t_release)))
        if sources is not None:
            sources.append(vs)
    return currents


# fitting

def nelder_mead(cost, start, scales, rounds=400, tolerance=1e-10):
    """Minimum of cost near start by the downhill simplex, a fixed number of rounds at most."""
    points = [list(start)]
    for k, scale in enumerate(scales):
        point = list(start)
        point[k] += scale
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(rounds):
        order = sorted(range(len(points)), key=values.__getitem__)
        points = [points[k] for k in order]
        values = [values[k] for k in order]
        if abs(values[-1] - values[0]) <= tolerance * (abs(values[0]) + tolerance):
            break
        centre = [sum(p[k] for p in points[:-1]) / (len(points) - 1) for k in range(len(start))]
        worst = points[-1]
        reflected = [c + (c - w) for c, w in zip(centre, worst)]
        value = cost(reflected)
        if value < values[0]:
            expanded = [c + 2 * (c - w) for c, w in zip(centre, worst)]
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = [c + 0.5 * (w - c) for c, w in zip(centre, worst)]
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                best = points[0]
                points = [best] + [[b + 0.5 * (p - b) for b, p in zip(best, point)] for point in points[1:]]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = min(range(len(points)), key=values.__getitem__)
    return points[best], values[best]


def line_fit(xs, ys):
    """Slope and intercept of a least-squares straight line."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx <= 0:
        raise FitError("no spread in the fitted levels")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return slope, mean_y - slope * mean_x


def bounded(value, low, high, name):
    """A fitted value, refused when it ends within 0.1% of the range from a bound."""
    margin = 1e-3 * (high - low)
    if not low + margin < value < high - margin:
        raise FitError(f"{name} = {value:.4g} is on or beyond its bound ({low:.4g} to {high:.4g})")
    return value


# units, half unit and track-and-hold

def conversion_times(columns, vdd):
    """End of reset, start of input select, hold release, sampling and decision of conversions 1 to 5."""
    times = columns["time"]
    phase = {name: find_column(columns, f"v({name})") for name in
             ("ph_rst", "ph_sel", "ph_hold", "ph_intg", "ph_track")}
    result = []
    for k in range(1, len(CONVERSIONS)):
        start = FIRST + k * FRAME
        result.append(dict(
            k=k,
            reset=crossing(times, phase["ph_rst"], vdd / 2, start, start + 4 * TCLK, False),
            select=crossing(times, phase["ph_sel"], vdd / 2, start, start + 4 * TCLK, True),
            sample=crossing(times, phase["ph_track"], vdd / 2, start, start + 4 * TCLK, False),
            hold_end=crossing(times, phase["ph_hold"], vdd / 2, start + 3 * TCLK, start + 5 * TCLK, False),
            decision=crossing(times, phase["ph_intg"], vdd / 2, start, start + 6 * TCLK, True)))
    return result


def gate_path(columns, conversions):
    """Delay and time constant of the gate's move from its tap, from the large steps of s8 and s4."""
    times = columns["time"]
    delays, constants = [], []
    for conversion in conversions:
        for unit in ("xs8", "xs4"):
            gate = find_column(columns, f"v(xa.{unit}_gate)")
            select = conversion["select"]
            tap = value_at(times, gate, select - 0.05e-9)
            final = value_at(times, gate, select + 2.4e-9)
            step = final - tap
            if abs(step) < 0.1:
                continue
            t10 = crossing(times, gate, tap + 0.1 * step, select - 0.2e-9, select + 2.4e-9, step > 0)
            t63 = crossing(times, gate, tap + 0.632 * step, select - 0.2e-9, select + 2.4e-9, step > 0)
            tau = (t63 - t10) / (1 - math.log(1 / 0.9))
            delays.append(t63 - tau - select)
            constants.append(tau)
    if len(delays) < 3:
        raise FitError(f"{len(delays)} large gate steps, too few for the gate path")
    delays.sort()
    constants.sort()
    return delays[len(delays) // 2], constants[len(constants) // 2]


def held_levels(columns, conversions, delay):
    """Held level after the gates have taken their charge, and its droop, for every conversion."""
    times = columns["time"]
    hold = find_column(columns, "v(hold)")
    for conversion in conversions:
        settled = conversion["select"] + delay + 1.5e-9
        late = conversion["select"] + 4e-9
        conversion["droop"] = (value_at(times, hold, late) - value_at(times, hold, conversion["decision"])) \
            / (conversion["decision"] - late)
        conversion["level"] = value_at(times, hold, settled) + conversion["droop"] * (settled - conversion["select"] - delay)
        conversion["settled"] = settled
        conversion["input"] = value_at(times, find_column(columns, "v(src)"), conversion["sample"])


def track_fit(conversions):
    """Gain, offset and droop of the track-and-hold as the model uses them."""
    droop = sum(c["droop"] for c in conversions) / len(conversions)
    held = [c["level"] + droop * (c["select"] - c["sample"]) for c in conversions]
    gain, offset = line_fit([c["input"] for c in conversions], held)
    bounded(gain, 0.8, 1.1, "track_gain")
    return gain, offset, droop


def charge_capacitance(columns, conversions, unit, line):
    """Source capacitance as the charge of the unit's current over its source's rise, late in the input interval."""
    times = columns["time"]
    source = find_column(columns, f"v(xa.{unit}_source)")
    current = find_column(columns, f"i({line})")
    values = []
    for conversion in conversions:
        start, stop = conversion["select"] + 4e-9, conversion["decision"]
        charge = 0.0
        for k in range(1, len(times)):
            if times[k] <= start or times[k - 1] >= stop:
                continue
            a, b = max(times[k - 1], start), min(times[k], stop)
            charge += 0.5 * (value_at(times, current, a) + value_at(times, current, b)) * (b - a)
        rise = value_at(times, source, stop) - value_at(times, source, start)
        if rise > 0.005:
            values.append(charge / rise)
    if not values:
        raise FitError(f"{unit}: no source rise to read its capacitance from")
    values.sort()
    return values[len(values) // 2]


# Sample times of a fitted curve: the end of the tap interval and the input
# interval once the lines have settled after their release, with the decision
# weighted most since the comparators read it.
TAP_SAMPLES = (4e-9, 5e-9)
INPUT_SAMPLES = (4e-9, 5e-9, 6e-9, 7e-9, 8e-9, 9e-9)
WEIGHTS = [0.5, 3] + [0.5] * len(INPUT_SAMPLES) + [10]

# The source voltage is fitted too, at the same times, so that the static law
# holds where the unit actually sits and not only in its current. A miss of
# SOURCE_SCALE counts as much as a factor e in the current.
SOURCE_SCALE = 0.05


def fit_cases(columns, conversions, unit, line, taps, level=None):
    times = columns["time"]
    current = find_column(columns, f"i({line})")
    source = find_column(columns, f"v(xa.{unit}_source)")
    cases = []
    for conversion, tap in zip(conversions, taps):
        samples = [conversion["reset"] + t for t in TAP_SAMPLES] \
            + [conversion["select"] + t for t in INPUT_SAMPLES] + [conversion["decision"]]
        cases.append(dict(tap=tap, level=conversion["level"] if level is None else level,
                          droop=conversion["droop"] if level is None else 0.0,
                          conversion=conversion, times=samples,
                          simulated=[value_at(times, current, t) for t in samples],
                          sources=[value_at(times, source, t) for t in samples]))
    for case in cases:
        if min(case["simulated"]) <= 0:
            raise FitError(f"{unit}: no current at a sample time of conversion {case['conversion']['k']}")
    return cases


def curve_errors(unit, ispec, capacitance, cases, delay):
    """Weighted rms of the fit (current and source together), of the log current and of the source (V)."""
    current_total, source_total, weight = 0.0, 0.0, 0.0
    for case in cases:
        conversion = case["conversion"]
        sources = []
        model = unit_curve(unit, ispec, capacitance, case["tap"], case["level"], case["droop"],
                           conversion["reset"], conversion["select"] + delay, conversion["hold_end"] + delay,
                           case["times"], sources)
        for value, simulated, source, simulated_source, w in zip(model, case["simulated"], sources,
                                                                 case["sources"], WEIGHTS):
            current_total += w * math.log(value / simulated) ** 2
            source_total += w * (source - simulated_source) ** 2
            weight += w
    return (math.sqrt((current_total + source_total / SOURCE_SCALE ** 2) / (2 * weight)),
            math.sqrt(current_total / weight), math.sqrt(source_total / weight))


def curve_error(unit, ispec, capacitance, cases, delay):
    return curve_errors(unit, ispec, capacitance, cases, delay)[0]


# Ranges of the fitted unit. n and Vt0 are effective values: the fit lumps the
# gate path's kicks and the drain step into them, and n below 1 has been seen.
N_RANGE = (0.6, 2.0)
VT0_RANGE = (-0.5, 0.8)
DIBL_RANGE = (-0.1, 0.3)


def fit_full(cases, common, delay):
    """Ispec, n, Vt0, barrier lowering and source capacitance of the full unit."""
    def cost(p):
        if not (N_RANGE[0] < p[1] < N_RANGE[1] and VT0_RANGE[0] < p[2] < VT0_RANGE[1]
                and 20 < p[3] < 150 and DIBL_RANGE[0] < p[4] < DIBL_RANGE[1]):
            return 1e9
        unit = dict(common, n=p[1], vt0=p[2], dibl=p[4])
        return curve_error(unit, math.exp(p[0]), p[3] * 1e-15, cases, delay)

    start = [math.log(2e-6), 1.3, 0.33, 60.0, 0.05]
    best, _ = nelder_mead(cost, start, [0.5, 0.1, 0.05, 5.0, 0.03], rounds=1500)
    best, _ = nelder_mead(cost, best, [0.1, 0.02, 0.01, 1.0, 0.01], rounds=1500)
    full = dict(ispec=math.exp(best[0]), n=bounded(best[1], *N_RANGE, "unit_n"),
                vt0=bounded(best[2], *VT0_RANGE, "unit_vt0"), c=bounded(best[3], 20, 150, "unit_c") * 1e-15,
                dibl=bounded(best[4], *DIBL_RANGE, "unit_dibl"))
    unit = dict(common, n=full["n"], vt0=full["vt0"], dibl=full["dibl"])
    _, full["error"], full["source_error"] = curve_errors(unit, full["ispec"], full["c"], cases, delay)
    return full


def fit_half(cases, common, full, delay):
    """Ispec and source capacitance of the half unit, on the full unit's n, Vt0 and barrier lowering."""
    unit = dict(common, n=full["n"], vt0=full["vt0"], dibl=full["dibl"])

    def cost(p):
        if not 5 < p[1] < 150:
            return 1e9
        return curve_error(unit, math.exp(p[0]), p[1] * 1e-15, cases, delay)

    best, _ = nelder_mead(cost, [math.log(full["ispec"] / 2), full["c"] * 0.5e15], [0.3, 3.0], rounds=800)
    half = dict(ispec=math.exp(best[0]), c=bounded(best[1], 5, 150, "half_c") * 1e-15)
    _, half["error"], half["source_error"] = curve_errors(unit, half["ispec"], half["c"], cases, delay)
    return half


def fit_units(columns, conversions, ut, vdd, line_level, delay, tau):
    """The full unit from s8 and s4, then the half unit from the one on g3m."""
    full_cases = fit_cases(columns, conversions, "xs8", "Vg3p", [c[1] for c in CONVERSIONS[1:]]) \
        + fit_cases(columns, conversions, "xs4", "Vg2p", [c[2] for c in CONVERSIONS[1:]])
    half_cases = fit_cases(columns, conversions, "xh3", "Vg3m", [HALF_TAP] * len(conversions), HALF_LEVEL)
    common = dict(ut=ut, tau=tau, held=vdd, line=line_level)
    full = fit_full(full_cases, common, delay)
    return full, fit_half(half_cases, common, full, delay)


# netlist and comparator

def pair_loads(netlist):
    """Plus-line minus minus-line capacitance of each pair to nets other than the lines.

    All ten lines fall together at the hold release, so a capacitor between
    two lines carries no charge then and is left out."""
    text = Path(netlist).read_text()
    start = text.find(".subckt rubato_array")
    stop = text.find(".ends rubato_array", start)
    if start < 0 or stop < 0:
        raise FitError("no rubato_array in the netlist")
    static = {line: 0.0 for line in LINES}
    found = 0
    for line in text[start:stop].splitlines():
        words = line.split()
        if len(words) < 4 or not words[0][0] in "Cc":
            continue
        try:
            value = float(words[3].lower().replace("f", "e-15").replace("p", "e-12"))
        except ValueError:
            raise FitError(f"unreadable capacitor: {line.strip()}") from None
        found += 1
        for a, b in ((words[1], words[2]), (words[2], words[1])):
            if a in static and b not in static:
                static[a] += value
    if found == 0:
        raise FitError("no wiring capacitors in the array: not an extracted netlist")
    return {pair: static[pair + "p"] - static[pair + "m"] for pair in PAIRS}


RESIDUAL_ROUNDS = 9
RESIDUAL_WINDOW_NA = 40.96
RESIDUAL_EXTRA = 2e-15


def residual_measures(rounds):
    lines = []
    for k in range(1, rounds + 1):
        middle = f"{(FRAME * k + TCLK + 4 * TCLK) * 1e9:.3f}e-9"
        after = f"{(FRAME * (k + 1) + TCLK + 1.5 * TCLK) * 1e9:.3f}e-9"
        for path in ("a", "b"):
            lines.append(f"meas tran word_{path}{k:02d} find v(delta_{path}) at={middle}")
            lines.append(f"meas tran q_{path}{k:02d} find v(q{path}) at={after}")
    lines.append(f"meas tran supply find v(vdda) at={(FRAME * 2) * 1e9:.3f}e-9")
    return "\n".join(lines)


def bisection(values, path, rounds, supply):
    """Final bracket (nA) of one path's bisection, checking that every round played its midpoint.

    The logic works in units of 10 pA and halves with an arithmetic shift."""
    low, high = -round(RESIDUAL_WINDOW_NA * 100), round(RESIDUAL_WINDOW_NA * 100)
    for k in range(1, rounds + 1):
        word = round(values[f"word_{path}{k:02d}"] * 100)
        q = values[f"q_{path}{k:02d}"]
        if word != (low + high) >> 1:
            raise FitError(f"path {path} round {k} played {word / 100} nA, not the midpoint "
                           f"{((low + high) >> 1) / 100} nA")
        if q > 0.9 * supply:
            high = word
        elif q < 0.1 * supply:
            low = word
        else:
            raise FitError(f"path {path} round {k}: undecided latch ({q:.3f} V)")
    middle, _ = residual(low / 100, high / 100, RESIDUAL_WINDOW_NA, rounds)
    return middle


def write_params(path, values, command):
    order = ["ut", "vrefl", "vrefh", "unit_ispec", "unit_n", "unit_vt0", "unit_dibl", "unit_c",
             "line_held", "line_level", "half_ispec", "half_c", "gate_delay", "gate_tau",
             "track_gain", "track_offset", "track_droop"] \
        + [f"residual_{pair}" for pair in PAIRS] + [f"pair_load_{pair}" for pair in PAIRS] \
        + ["load_residual", "noise_rms", "decision_delay", "step_fraction"]
    lines = [f"# Generated by {command}; do not edit.",
             f"# Corner {os.environ.get('SIGNOFF_CORNER')}: process {os.environ.get('SIGNOFF_PROCESS')}, "
             f"{os.environ.get('SIGNOFF_VDD')} V, {os.environ.get('SIGNOFF_TEMP')} C.",
             "# noise_rms is an estimate from .noise of the comparator's tracking state."]
    lines += [f"{name} {values[name]:.6g}" for name in order]
    Path(path).write_text("\n".join(lines) + "\n")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"${name} is not set")
    return value


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: model_params.py OUTDIR")
    outdir = Path(sys.argv[1]).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        vdd = float(environment("SIGNOFF_VDD"))
        temperature = float(environment("SIGNOFF_TEMP"))
        ut = BOLTZMANN_OVER_CHARGE * (temperature + 273.15)
        line_level = vdd - 0.27

        # logic for the co-simulations, compiled here so the run stands alone
        for name, top, sources in (("control", "rubato_ctrl", ["rtl/rubato_ctrl.sv"]),
                                   ("residual_logic", "rubato_residual_logic",
                                    ["model/benches/residual_logic.sv", "rtl/rubato_ctrl.sv"])):
            result = subprocess.run(["iverilog", "-g2012", "-o", str(outdir / f"{name}.vvp"), "-s", top,
                                     *[str(ROOT / s) for s in sources]], capture_output=True, text=True)
            if result.returncode != 0:
                raise FitError(f"iverilog {name}: {result.stderr.strip()}")

        # units, half unit and track-and-hold
        common = dict(HEADER=header, NETLIST=netlist)
        _, units_seconds = run_deck("units", "units.sp", outdir,
                                    dict(common, CONTROL=outdir / "control.vvp", WAVES="units.txt"))
        fit_started = time.process_time()
        columns = read_waves(outdir / "units.txt")
        conversions = conversion_times(columns, vdd)
        delay, tau = gate_path(columns, conversions)
        held_levels(columns, conversions, delay)
        gain, offset, droop = track_fit(conversions)
        full, half = fit_units(columns, conversions, ut, vdd, line_level, delay, tau)
        fit_seconds = time.process_time() - fit_started
        for name, fit in (("full", full), ("half", half)):
            if fit["error"] > 0.08 or fit["source_error"] > 0.03:
                raise FitError(f"{name} unit fitted to {100 * fit['error']:.1f}% in current and "
                               f"{1000 * fit['source_error']:.1f} mV in source voltage (limits 8% and 30 mV)")
        charge_full = charge_capacitance(columns, conversions, "xs8", "Vg3p")
        charge_half = charge_capacitance(columns, conversions, "xh3", "Vg3m")
        times = columns["time"]
        decision = conversions[1]["decision"]
        half_ratio = 2 * value_at(times, find_column(columns, "i(Vg3m)"), decision) \
            / value_at(times, find_column(columns, "i(Vg2p)"), decision)

        # comparator residual, with equal lines and with extra load on one line
        log, residual_seconds = run_deck("residual", "residual.sp", outdir, dict(
            common, LOGIC=outdir / "residual_logic.vvp", ROUNDS=RESIDUAL_ROUNDS,
            EXTRA=f"{RESIDUAL_EXTRA * 1e15:g}f", MEASURES=residual_measures(RESIDUAL_ROUNDS)))
        names = [f"{kind}_{path}{k:02d}" for kind in ("word", "q") for path in ("a", "b")
                 for k in range(1, RESIDUAL_ROUNDS + 1)] + ["supply"]
        values = read_required(log, names)
        residual_equal = bisection(values, "a", RESIDUAL_ROUNDS, values["supply"]) * 1e-9
        residual_loaded = bisection(values, "b", RESIDUAL_ROUNDS, values["supply"]) * 1e-9
        load_residual = (residual_loaded - residual_equal) / -RESIDUAL_EXTRA

        # comparator noise estimate
        log, noise_seconds = run_deck("noise", "noise.sp", outdir, common)
        values = read_required(log, ["noise_gm_us", "noise_output_uv"])
        noise = noise_na(values["noise_gm_us"], values["noise_output_uv"]) * 1e-9

        loads = pair_loads(netlist)
    except (FitError, MeasureError, OSError) as error:
        sys.exit(f"model_params: {error}")

    params = dict(ut=ut, vrefl=0.4, vrefh=1.0, unit_ispec=full["ispec"], unit_n=full["n"],
                  unit_vt0=full["vt0"], unit_dibl=full["dibl"], unit_c=full["c"], line_held=vdd,
                  line_level=line_level, half_ispec=half["ispec"], half_c=half["c"], gate_delay=delay,
                  gate_tau=tau, track_gain=gain, track_offset=offset, track_droop=droop,
                  load_residual=load_residual, noise_rms=noise, decision_delay=0.0,
                  step_fraction=STEP_FRACTION)
    for pair in PAIRS:
        params[f"residual_{pair}"] = residual_equal
        params[f"pair_load_{pair}"] = loads[pair]
    write_params(outdir / "params.txt", params,
                 f"scripts/model_params.py at corner {corner} (signoff sim signoff/rubato.toml model --corner {corner})")

    figures = {
        "unit_ispec_ua": 1e6 * full["ispec"], "unit_n": full["n"], "unit_vt0_v": full["vt0"],
        "unit_dibl": full["dibl"], "unit_c_ff": 1e15 * full["c"], "unit_charge_c_ff": 1e15 * charge_full,
        "unit_fit_error_pct": 100 * full["error"], "unit_fit_source_mv": 1000 * full["source_error"], "half_ispec_ua": 1e6 * half["ispec"],
        "half_c_ff": 1e15 * half["c"], "half_charge_c_ff": 1e15 * charge_half,
        "half_fit_error_pct": 100 * half["error"], "half_fit_source_mv": 1000 * half["source_error"], "half_ratio_pct": 100 * (half_ratio - 1),
        "gate_delay_ps": 1e12 * delay, "gate_tau_ps": 1e12 * tau, "track_gain": gain,
        "track_offset_mv": 1e3 * offset, "track_droop_mv_us": 1e-3 * droop,
        "residual_na": 1e9 * residual_equal, "load_residual_na_ff": 1e9 * 1e-15 * load_residual,
        "noise_na_rms_estimate": 1e9 * noise,
        "units_cpu_s": units_seconds, "fit_cpu_s": fit_seconds, "residual_cpu_s": residual_seconds,
        "noise_cpu_s": noise_seconds, "params_wall_s": time.time() - started,
    }
    for pair in PAIRS:
        figures[f"pair_load_{pair}_ff"] = 1e15 * loads[pair]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
