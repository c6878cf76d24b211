"""Noise sources of the jitter estimate"""
import json
import math
import resource
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
from measure import crossings, read_raw  # noqa: E402

DECKS = ROOT / "benches" / "noise"
BOLTZMANN = 1.380649e-23
NOTE = ("estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so these "
        "figures combine simulated sensitivities with device noise from .noise at frozen bias points")

# Lock point and offsets
TARGET = 3.21e9
OFFSETS = np.logspace(3, 8, 26)

# Kicks into outp, after the tank and the varactor bias have settled
KICKS = 24
KICK_CHARGE = 20e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 5e-12
FIRST_KICK = 30e-9
KICK_CYCLES = 10
ISF_STEP = 2e-12
ISF_HARMONICS = 3
# Largest allowed difference between the two kick sizes, as a share of the ISF's rms
LINEARITY = 0.1
BIAS_DRIFT = 2e-3

# Phases of the cycle where .noise runs
NOISE_PHASES = 16
WHITE_FREQUENCY = 3.2e9

# Pump switch states in lock
PUMP_STATES = {"up": (1, 0), "both": (1, 1), "off": (0, 0)}

# Output buffer and divider edges
CML_SWING = 0.25
EDGE_STEP = 1e-12
EDGE_STOP = 24e-9


class NoiseError(RuntimeError):
    pass


@dataclass
class NoiseSources:
    corner: str
    source: str
    band: int
    vtune: float
    trim: int
    frequency: float
    offsets: list
    oscillator: list
    oscillator_white: list
    oscillator_low: list
    oscillator_gate: list
    isf_phases: list
    isf_small: list
    isf_large: list
    isf_coefficients: list
    pump: list
    pump_on_share: dict
    divider_jitter_s: float
    buffer_jitter_s: float
    cpu_s: dict = field(default_factory=dict)
    note: str = NOTE

    def oscillator_dbc(self, offset):
        """Free-running L(df) of the oscillator in dBc/Hz, log-interpolated."""
        return float(np.interp(np.log10(offset), np.log10(self.offsets), self.oscillator))

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        return cls(**json.loads(Path(path).read_text()))


# Reading ngspice output

def read_table(path, columns=2):
    """Rows of a wrdata file as a float array; raise on a missing, empty or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: ngspice output not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, {columns} expected")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise NoiseError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: NaN or infinite values")
    return table


def read_spectrum(path):
    """Frequency and one-sided PSD (unit^2/Hz) from a wrdata file of onoise_spectrum."""
    table = read_table(path)
    frequency, density = table[:, 0], table[:, 1]
    if np.any(density < 0):
        raise NoiseError(f"{path}: negative noise density")
    if frequency.size > 1 and np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency does not increase")
    return frequency, density ** 2


def read_contributions(path):
    """Frequency, device names and each device's total noise PSD from a wrdata file with names."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: ngspice output not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise NoiseError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise NoiseError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] < 0):
        raise NoiseError(f"{path}: NaN, infinite or negative values")

    # Keep device totals, dropping the parts that extend a total's name
    devices = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [name for name in devices
              if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in devices)]
    if not totals:
        raise NoiseError(f"{path}: no device contributions")
    columns = [names.index(name) for name in totals]
    return table[:, 0], totals, table[:, columns].T ** 2


def read_value(path, count=1):
    """The values of an operating point's wrdata file."""
    table = read_table(path, 2 * count)
    if table.shape[0] != 1:
        raise NoiseError(f"{path}: {table.shape[0]} rows, one expected")
    return table[0, 1::2]


# Impulse sensitivity

def cycle_means(time_axis, value, edge_times):
    """Mean of a node over each period between successive edges."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time_axis) * 0.5 * (value[1:] + value[:-1]))))
    return np.diff(np.interp(edge_times, time_axis, integral)) / np.diff(edge_times)


def isf_samples(reference_edges, kicked_edges, kick_times, charge, frequency):
    """Phase of each kick in the cycle and its phase shift per charge (rad/C).

    Phase 0 is the rising zero crossing of the differential tank voltage. A kick
    that advances the oscillator moves its edges earlier and has a positive shift.
    """
    reference_edges = np.asarray(reference_edges, float)
    kicked_edges = np.asarray(kicked_edges, float)
    kick_times = np.asarray(kick_times, float)
    period = 1 / frequency
    if charge == 0:
        raise NoiseError("kick charge is zero")
    if reference_edges.size < 8 or kicked_edges.size < 8:
        raise NoiseError("too few oscillator edges")
    if kicked_edges.size != reference_edges.size:
        raise NoiseError(f"{kicked_edges.size} kicked edges against {reference_edges.size} reference edges")
    delay = kicked_edges - reference_edges
    if np.max(np.abs(delay)) > period / 4:
        raise NoiseError(f"kicked run moved by {np.max(np.abs(delay)) * 1e12:.2f} ps, past a quarter cycle")

    # Take the delay just before each kick and at the end
    marks = np.append(kick_times, reference_edges[-1] + 1e-15)
    before = []
    for mark in marks:
        inside = np.flatnonzero(reference_edges < mark - 0.1 * period)
        if inside.size < 2:
            raise NoiseError(f"no settled edge before {mark * 1e9:.3f} ns")
        before.append(np.mean(delay[inside[-2:]]))
    shift = -2 * np.pi * frequency * np.diff(before)

    # Place each kick in its cycle
    last = np.searchsorted(kicked_edges, kick_times) - 1
    if np.any(last < 0):
        raise NoiseError("a kick comes before the first edge")
    phases = 2 * np.pi * (kick_times - kicked_edges[last]) / period
    return np.mod(phases, 2 * np.pi), shift / charge


def fit_isf(phases, values, harmonics=ISF_HARMONICS):
    """Fourier coefficients [c0, a1, b1, a2, b2, ...] of the ISF from scattered samples."""
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    if phases.size < 2 * harmonics + 4:
        raise NoiseError(f"{phases.size} ISF samples for {harmonics} harmonics")
    gaps = np.diff(np.sort(np.append(phases, phases.min() + 2 * np.pi)))
    if gaps.max() > 2 * np.pi / 5:
        raise NoiseError(f"kick phases leave a gap of {gaps.max() / (2 * np.pi):.2f} cycle")
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def isf_value(coefficients, phases):
    phases = np.asarray(phases, float)
    result = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * order - 1] * np.cos(order * phases)
        result += coefficients[2 * order] * np.sin(order * phases)
    return result


def isf_rms(coefficients):
    return float(math.sqrt(coefficients[0] ** 2 + 0.5 * np.sum(np.square(coefficients[1:]))))


def check_isf_sign(coefficients):
    """Require a positive charge at the rising zero crossing of outp to advance the phase.

    A kick of the wrong sign, or reference and kicked runs swapped, flips the
    fundamental and fails here.
    """
    cosine, sine = coefficients[1], coefficients[2]
    if cosine <= 0 or cosine < 0.5 * math.hypot(cosine, sine):
        raise NoiseError(f"ISF fundamental at {math.degrees(math.atan2(sine, cosine)):.0f} deg from the rising "
                         "crossing, expected near 0: kick sign or reference and kicked runs swapped")


def check_linearity(small, large):
    """The two kick sizes must give the same ISF."""
    small, large = np.asarray(small), np.asarray(large)
    spread = np.sqrt(np.mean((large - small) ** 2)) / np.sqrt(np.mean(small ** 2))
    if spread > LINEARITY:
        raise NoiseError(f"kicks of one and two units differ by {spread:.1%} of the ISF rms, not linear")
    return float(spread)


# Phase noise

def phase_noise(offsets, white, low_frequency, low_density, gate_frequency, gate_density, kvco):
    """L(df) in dBc/Hz and its three parts, from the cycle-averaged sources.

    white is the mean over the cycle of the ISF-weighted noise at the tank frequency,
    ((rad/s)^2/Hz); low_density the upconverted low-frequency part on low_frequency,
    in the same unit; gate_density the varactor gate noise (V^2/Hz), turned into
    frequency noise by kvco (Hz/V).
    """
    offsets = np.asarray(offsets, float)
    omega = 2 * np.pi * offsets
    white_part = white / (2 * omega ** 2) * np.ones_like(offsets)
    low_part = _log_interp(offsets, low_frequency, low_density) / (2 * omega ** 2)
    gate_part = kvco ** 2 * _log_interp(offsets, gate_frequency, gate_density) / (2 * offsets ** 2)
    total = white_part + low_part + gate_part
    return 10 * np.log10(total), white_part, low_part, gate_part


def upconverted(weights_p, weights_n, into_p, into_n, into_both):
    """Low-frequency noise that the cycle average of the ISF turns into phase noise.

    weights_* are the ISF of outp and outn at each phase (rad/C); into_* the
    PSDs (A^2/Hz) of each device's noise current into outp, into outn and into
    both, shaped (phase, device, frequency). Only the signed cycle average of a
    device's weighted current upconverts. .noise gives magnitudes, so the sign
    between the two nodes comes from the sum, and each device's current into its
    main node is taken to keep its sign over the cycle. Returns (rad/s)^2/Hz.
    """
    into_p, into_n, into_both = (np.asarray(array, float) for array in (into_p, into_n, into_both))
    weights_p = np.asarray(weights_p, float)[:, None, None]
    weights_n = np.asarray(weights_n, float)[:, None, None]
    relative = np.where(into_both - into_p - into_n < 0, -1.0, 1.0)
    to_p, to_n = np.sqrt(into_p), np.sqrt(into_n)
    main_is_p = np.mean(into_p, axis=0) >= np.mean(into_n, axis=0)
    current_p = np.where(main_is_p, to_p, relative * to_p)
    current_n = np.where(main_is_p, relative * to_n, to_n)
    average = np.mean(weights_p * current_p + weights_n * current_n, axis=0)
    return np.sum(average ** 2, axis=0)


def _log_interp(x, xp, fp):
    xp, fp = np.asarray(xp, float), np.asarray(fp, float)
    if np.any(x < xp[0] * 0.999) or np.any(x > xp[-1] * 1.001):
        raise NoiseError(f"offsets outside the simulated {xp[0]:g}..{xp[-1]:g} Hz")
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(np.maximum(fp, 1e-300))))


# Pump and edges

def pump_on_share(up, bleed, reset_delay, fref):
    """Share of the reference period in each switch state, in lock with the bleed."""
    up_only = bleed / up
    both = reset_delay * fref
    if up_only + both >= 1:
        raise NoiseError("pump on for the whole reference period")
    return {"up": up_only, "both": both, "off": 1 - up_only - both}


def edge_jitter(density, current, transition):
    """rms timing error of an edge: the noise charge over its transition, over the charging current.

    density is the one-sided current noise (A^2/Hz) into the held output, white
    over the transition; current the output current at that instant.
    """
    if current == 0 or transition <= 0:
        raise NoiseError("edge without current or transition")
    return math.sqrt(density * transition / 2) / abs(current)


# Running the decks

def lock_point(params, target=TARGET):
    """Band, vtune, local Kvco and trim code at the target, as the calibration chooses them."""
    from model import calibration

    # Calibrate on the fitted table's counts
    total = target / params.fref / 4
    nint = int(total)
    frac = int(round((total - nint) * (1 << 20)))
    oscillator = params.oscillator

    def counts(band, level):
        return calibration.ideal_count(oscillator.band_frequency(band, params.taps[level]), params.fref)
    result = calibration.calibrate(counts, nint, frac)
    row = oscillator.frequency[result.band]
    if result.cal_fail or not row[0] <= target <= row[-1]:
        raise NoiseError(f"no band holds {target / 1e9:.3f} GHz")
    vtune = float(np.interp(target, row, oscillator.levels))
    return result.band, vtune, oscillator.slope(result.band, vtune), result.trim


def _case(folder, deck, setting_name, setting):
    """Copy a deck and its setting into a folder of its own and run it there."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_settings()
    (folder / deck).write_text(spice.deck_text(DECKS / deck))
    (folder / setting_name).write_text(setting)
    return spice.run_deck(folder, deck, minutes=20)


def _head(*parents):
    lines = [f'.include "{spice.environment_file("SIGNOFF_HEADER")}"',
             f'.include "{spice.environment_file("SIGNOFF_NETLIST")}"']
    lines += [f'.include "{ROOT / "analog" / (parent + ".sp")}"' for parent in parents]
    return "\n".join(lines) + "\n"


def _band_params(band):
    return " ".join(f"b{bit}={band >> bit & 1}" for bit in range(4))


def kick_offsets(count=KICKS):
    """Kick phases in cycles, one in each of count strata, in a fixed shuffled order.

    The shuffle keeps the phases spread when the oscillator runs a little off
    the period that placed them.
    """
    order = np.random.default_rng(1).permutation(count)
    return (order + 0.5) / count


def _kick_pwl(times, charge):
    current = charge / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{start + KICK_WIDTH - KICK_EDGE:.6e} {current:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return " ".join(points)


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def oscillator(folder, band, vtune, kvco, frequency=TARGET):
    """ISF from kicks, then .noise at phases of the cycle, combined into L(df)."""
    folder = Path(folder)
    vdd = spice.vdd()
    period = 1 / frequency

    # Run the reference and both kicked copies in one transient
    kick_starts = FIRST_KICK + period * (KICK_CYCLES * np.arange(KICKS) + kick_offsets())
    stop = kick_starts[-1] + KICK_CYCLES * period
    setting = _head() + "\n".join([
        f".param vdd={vdd:.4f} vtune={vtune:.5f} {_band_params(band)}",
        f".param tstep={ISF_STEP:.4g} tstop={stop:.6g}",
        f"ikick_small 0 small_p pwl({_kick_pwl(kick_starts, KICK_CHARGE)})",
        f"ikick_large 0 large_p pwl({_kick_pwl(kick_starts, 2 * KICK_CHARGE)})"]) + "\n"
    log = _case(folder / "isf", "isf.cir", "isf_setting.inc", setting)
    cpu = {"isf": spice.usage(log)[0]}
    run = read_raw(folder / "isf" / "isf.raw")
    time_axis = run["time"]

    # Drop the start-up edges
    edges = {}
    for name in ("ref", "small", "large"):
        found = crossings(time_axis, run[f"v({name}_p)"] - run[f"v({name}_n)"], 0.0, "rise")
        edges[name] = found[found > FIRST_KICK - 10e-9]
    settled = edges["ref"][edges["ref"] < FIRST_KICK]
    measured = (settled.size - 1) / (settled[-1] - settled[0])
    print(f"isf: oscillator at {measured / 1e9:.4f} GHz in band {band} at vtune {vtune:.4f} V", flush=True)

    # Check that the bias had settled over the kicks
    cycles = edges["ref"]
    for node in ("v(xreference.vvar)", "v(xreference.xvco.gp)", "v(xreference.xvco.gn)"):
        means = cycle_means(time_axis, run[node], cycles)
        drift = abs(np.mean(means[-4:]) - np.mean(means[:4]))
        if drift > BIAS_DRIFT:
            raise NoiseError(f"{node} moves {drift * 1e3:.1f} mV over the kicks, not settled")

    # Reduce kicks to the ISF
    count = min(edge.size for edge in edges.values())
    centres = kick_starts + KICK_WIDTH / 2
    phases, small = isf_samples(edges["ref"][:count], edges["small"][:count], centres, KICK_CHARGE, measured)
    _, large = isf_samples(edges["ref"][:count], edges["large"][:count], centres, 2 * KICK_CHARGE, measured)
    spread = check_linearity(small, large)
    coefficients = fit_isf(phases, small)
    check_isf_sign(coefficients)
    print(f"isf: rms {isf_rms(coefficients):.4g} rad/C over {phases.size} kicks, two kick sizes differ by "
          f"{spread:.1%} of it", flush=True)

    # Take the tank voltages over one settled cycle of the reference copy
    last = edges["ref"][edges["ref"] < FIRST_KICK][-2:]
    points = []
    for index in range(NOISE_PHASES):
        phase = 2 * np.pi * index / NOISE_PHASES
        instant = last[0] + phase / (2 * np.pi) * (last[1] - last[0])
        hold = [float(np.interp(instant, time_axis, run[f"v(ref_{side})"])) for side in ("p", "n")]
        # Symmetry gives outn the ISF of outp half a cycle later
        weights = [float(isf_value(coefficients, phase)), float(isf_value(coefficients, phase + np.pi))]
        points.append((phase, hold, weights))

    # Run .noise at each phase
    white, into, gate = [], {"p": [], "n": [], "sum": []}, []
    cpu["tank"] = 0.0
    for index, (phase, hold, weights) in enumerate(points):
        setting = _head() + "\n".join([
            f".param vdd={vdd:.4f} vtune={vtune:.5f} {_band_params(band)}",
            f".param hold_p={hold[0]:.6f} hold_n={hold[1]:.6f} isf_p={weights[0]:.6e} isf_n={weights[1]:.6e}"]) + "\n"
        place = folder / f"tank{index:02d}"
        start = _child_cpu()
        _case(place, "tank.cir", "tank_setting.inc", setting)
        cpu["tank"] += _child_cpu() - start
        frequency, density = read_spectrum(place / "tank_white.txt")
        white.append(float(np.interp(WHITE_FREQUENCY, frequency, density)))
        for node in into:
            low_frequency, names, contributions = read_contributions(place / f"tank_low_{node}.txt")
            if index == 0 and node == "p":
                devices = names
            if names != devices:
                raise NoiseError(f"{place}: device list differs between runs")
            into[node].append(contributions)
        gate_frequency, gate_density = read_spectrum(place / "tank_gate.txt")
        gate.append(gate_density)

    white_mean = float(np.mean(white))
    weights = np.array([point[2] for point in points])
    low_density = upconverted(weights[:, 0], weights[:, 1], into["p"], into["n"], into["sum"])
    gate_density = np.mean(gate, axis=0)
    level, white_part, low_part, gate_part = phase_noise(OFFSETS, white_mean, low_frequency, low_density,
                                                        gate_frequency, gate_density, kvco)
    return {"frequency": measured, "level": level, "white": white_part, "low": low_part, "gate": gate_part,
            "phases": phases, "small": small, "large": large, "coefficients": coefficients, "cpu": cpu}


def pump(folder, trim, vctrl, up_current, bleed_current, reset_delay, fref):
    """Cycle-averaged output current noise of the pump in lock (A^2/Hz at OFFSETS)."""
    folder = Path(folder)
    vdd = spice.vdd()
    shares = pump_on_share(up_current, bleed_current, reset_delay, fref)
    total = np.zeros_like(OFFSETS)
    for state, (up, dn) in PUMP_STATES.items():
        setting = _head() + "\n".join([
            f".param vdd={vdd:.4f} vctrl={vctrl:.5f} up={up} dn={dn}",
            ".param " + " ".join(f"t{bit}={trim >> bit & 1}" for bit in range(5))]) + "\n"
        place = folder / f"pump_{state}"
        _case(place, "pump.cir", "pump_setting.inc", setting)
        current = read_value(place / "pump_current.txt")[0]
        frequency, density = read_spectrum(place / "pump_noise.txt")
        print(f"pump {state}: {current * 1e6:.2f} uA into vctrl, {np.sqrt(np.interp(1e5, frequency, density)) * 1e12:.3g} "
              f"pA/rtHz at 100 kHz", flush=True)
        total += shares[state] * _log_interp(OFFSETS, frequency, density)
    return total, shares


def _edge_instant(time_axis, value, level, rising=True):
    """Time, slope and 10-90 % transition of the last complete edge of a node."""
    found = crossings(time_axis, value, level, "rise" if rising else "fall")
    if found.size < 2:
        raise NoiseError("too few edges")
    instant = found[-2]
    low, high = np.min(value), np.max(value)
    ten = crossings(time_axis, value, low + 0.1 * (high - low), "rise")
    ninety = crossings(time_axis, value, low + 0.9 * (high - low), "rise")
    start = ten[ten <= instant][-1]
    finish = ninety[ninety >= instant][0]
    return instant, finish - start


def edges(folder):
    """rms jitter of the buffer's clk_i edge and of the divider's div_clk edge, at 800 MHz."""
    folder = Path(folder)
    vdd = spice.vdd()
    middle = vdd - CML_SWING
    setting = _head("mmd") + "\n".join([
        f".param vdd={vdd:.4f} cml_mid={middle:.4f} cml_swing={CML_SWING:.4f}",
        f".param tstep={EDGE_STEP:.4g} tstop={EDGE_STOP:.6g}"]) + "\n"
    _case(folder / "edges", "edges.cir", "edges_setting.inc", setting)
    run = read_raw(folder / "edges" / "edges.raw")
    time_axis = run["time"]
    divider_edges = crossings(time_axis, run["v(div_clk)"], vdd / 2, "rise")
    if divider_edges.size < 2 or abs(np.diff(divider_edges)[-1] - 10e-9) > 0.1e-9:
        raise NoiseError(f"divider edges {divider_edges} are not 10 ns apart at modulus 8")

    result = {}
    for name, node in (("buffer", "v(clk_i)"), ("divider", "v(div_clk)")):
        instant, transition = _edge_instant(time_axis, run[node], vdd / 2)
        cml = [float(np.interp(instant, time_axis, middle + CML_SWING * np.sin(2 * np.pi * 800e6 * time_axis + shift)))
               for shift in (0.0, np.pi)]
        lines = [f".param vdd={vdd:.4f} cml_p={cml[0]:.6f} cml_n={cml[1]:.6f}"]
        if name == "buffer":
            lines.append(f"vhold clk_i 0 dc {vdd / 2:.6f} ac 1")
        else:
            clock = float(np.interp(instant, time_axis, run["v(clk_i)"]))
            lines += [f"vclock clk_i 0 dc {clock:.6f}", f"vhold div_clk 0 dc {vdd / 2:.6f} ac 1"]
        place = folder / f"edge_{name}"
        _case(place, "edge_point.cir", "edge_point_setting.inc", _head("mmd") + "\n".join(lines) + "\n")
        current = read_value(place / "edge_current.txt")[0]
        frequency, density = read_spectrum(place / "edge_noise.txt")
        white = _log_interp(np.array([0.5 / transition]), frequency, density)[0]
        result[name] = edge_jitter(white, current, transition)
        print(f"{name}: edge of {transition * 1e12:.1f} ps, {current * 1e6:.1f} uA, "
              f"{result[name] * 1e15:.1f} fs rms", flush=True)
    return result["divider"], result["buffer"]


def measure(folder, params=None, *, band=None, vtune=None, kvco=None, trim=None):
    """Every noise source of the jitter estimate at the corner of the environment."""
    folder = Path(folder) / "noise"
    if params is not None:
        band, vtune, kvco, trim = lock_point(params)
        pump_args = (params.pump.up[trim], params.pump.bleed[trim], params.pump.reset_delay, params.fref)
        corner = params.corner
    else:
        if None in (band, vtune, kvco, trim):
            raise NoiseError("give params, or band, vtune, kvco and trim")
        pump_args = (trim * 4.7e-6, 0.3 * trim * 4.7e-6, 150e-12, 100e6)
        corner = spice.corner()
    print(f"noise: {corner}, band {band}, vtune {vtune:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, trim {trim}", flush=True)

    start = time.time()
    tank = oscillator(folder, band, vtune, kvco)
    oscillator_s = time.time() - start
    start = time.time()
    pump_density, shares = pump(folder, trim, vtune, *pump_args)
    pump_s = time.time() - start
    start = time.time()
    divider_jitter, buffer_jitter = edges(folder)
    edges_s = time.time() - start

    sources = NoiseSources(
        corner=corner, source=f"noise.measure at {corner}, schematic", band=band, vtune=vtune, trim=trim,
        frequency=tank["frequency"], offsets=OFFSETS.tolist(), oscillator=tank["level"].tolist(),
        oscillator_white=tank["white"].tolist(), oscillator_low=tank["low"].tolist(),
        oscillator_gate=tank["gate"].tolist(), isf_phases=tank["phases"].tolist(),
        isf_small=tank["small"].tolist(), isf_large=tank["large"].tolist(),
        isf_coefficients=tank["coefficients"].tolist(), pump=pump_density.tolist(), pump_on_share=shares,
        divider_jitter_s=divider_jitter, buffer_jitter_s=buffer_jitter,
        cpu_s={"oscillator_wall": oscillator_s, "pump_wall": pump_s, "edges_wall": edges_s, **tank["cpu"]})
    for offset in (1e5, 1e6, 1e7):
        print(f"noise estimate: L({offset:.0e} Hz) = {sources.oscillator_dbc(offset):.1f} dBc/Hz at the oscillator, "
              "free running", flush=True)
    print(f"noise estimate: pump {np.sqrt(np.interp(5, np.log10(OFFSETS), pump_density)) * 1e12:.3g} pA/rtHz "
          f"at 100 kHz, divider {divider_jitter * 1e15:.0f} fs, buffer {buffer_jitter * 1e15:.0f} fs rms", flush=True)
    return sources


def main():
    import argparse
    from model.params import Params
    parser = argparse.ArgumentParser(description="noise sources at the corner of the environment")
    parser.add_argument("--params", help="fitted parameters (JSON); otherwise give the lock point")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vtune", type=float)
    parser.add_argument("--kvco", type=float, help="local Kvco at vtune, Hz/V")
    parser.add_argument("--trim", type=int)
    arguments = parser.parse_args()
    folder = spice.run_folder()
    start = _child_cpu()
    params = Params.from_json(arguments.params) if arguments.params else None
    sources = measure(folder, params, band=arguments.band, vtune=arguments.vtune, kvco=arguments.kvco,
                      trim=arguments.trim)
    sources.cpu_s["ngspice_total"] = _child_cpu() - start
    sources.to_json(folder / "noise.json")
    print(f"noise: ngspice CPU {sources.cpu_s['ngspice_total']:.0f} s, sources in {folder / 'noise.json'}", flush=True)


if __name__ == "__main__":
    main()
