"""Loop model parameters fitted from block decks"""
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import tuning  # noqa: E402
from measure import crossings, read_ac, read_raw  # noqa: E402
from model.params import Divider, Filter, Oscillator, Params, Pump, Step  # noqa: E402

DECKS = ROOT / "benches" / "fit"
WINDOW_LOW, WINDOW_HIGH = tuning.WINDOW_LOW, tuning.WINDOW_HIGH
BANDS = 16
CODES = 32

# The oscillator's holds and tuning step run at the whole-IP runs' 12 ps maximum step and
# options, because trap's dispersion at that step moves the tank by a few tenths of a
# percent and the loop runs on these values. The detector runs at a 5 ps and the
# dividers at a 10 ps maximum step, and the pump and filter are DC and AC.
OSCILLATOR_PROBES = tuning.PROBES + ["v(nbias)", "v(pbias)"]

# Tuning step: vtune held at vmid, then raised by STEP_SIZE in one band
STEP_BAND = 8
STEP_SIZE = 0.05
STEP_AT = 60e-9
STEP_EDGE = 50e-12
STEP_LENGTH = 100e-9
STEP_BEFORE = 10e-9
STEP_FINAL = 30e-9
# A slow share below this is not told apart from the fit's noise and is dropped
SLOW_SHARE_FLOOR = 0.01

# Pump: UP/DN mismatch taken over vmid +- PUMP_SPAN at a few codes
PUMP_SPAN = 0.25
MISMATCH_CODES = (12, 31)

# Filter impedance: the fit must reproduce |Z| within this fraction over the sweep
FILTER_START, FILTER_STOP = 10e3, 100e6
FILTER_TOLERANCE = 0.02
FILTER_GUESS = {"r1": 16.7e3, "c1": 123e-12, "c2": 4.7e-12, "r3": 10e3, "c3": 1.33e-12}

# Detector run: coincident 100 MHz edges on ref and fb
DETECTOR_PERIOD = 10e-9
DETECTOR_CYCLES = 4

# Divider runs: 800 MHz clock phases, moduli of the loop divider
CLOCK = 800e6
MODULI = (4, 8, 12)
DELAY_MODULUS = 8
DIVIDER_STOP = 60e-9
DIVIDER_STEP = 10e-12
DIVIDER_EDGES = 2


class FitError(spice.SimulationError):
    pass


def _setting(title, *lines):
    return "\n".join([f"* {title}", *spice.models(), *lines]) + "\n"


# Bias taps

def taps(folder):
    """vlo, vmid and vhi as the bias block makes them at this corner."""
    log = spice.run_plain(DECKS / "bias.cir", _setting("Bias operating point"), Path(folder) / "fit_bias")
    values = spice.printed(log, ["v(vlo)", "v(vmid)", "v(vhi)"])
    result = {name: values[f"v({name})"] for name in ("vlo", "vmid", "vhi")}
    if not WINDOW_LOW < result["vlo"] < result["vmid"] < result["vhi"] < WINDOW_HIGH:
        raise FitError(f"taps out of order or outside the pump window: {result}")
    print("# taps " + ", ".join(f"{name} {value:.4f} V" for name, value in result.items()), flush=True)
    return result


# Oscillator

def step_schedule(vmid):
    """PWL of the tuning step and its stop time."""
    stop = STEP_AT + STEP_LENGTH
    points = [(0.0, vmid), (STEP_AT, vmid), (STEP_AT + STEP_EDGE, vmid + STEP_SIZE), (stop, vmid + STEP_SIZE)]
    return " ".join(f"{t:.6e} {v:.6f}" for t, v in points), stop


def cycle_frequencies(time, difference):
    """Mid-times and frequencies of every oscillator cycle."""
    edges = crossings(time, difference, 0.0, "rise")
    if edges.size < 3:
        raise FitError(f"only {edges.size} oscillator edges")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def step_response(times, frequencies, step_at):
    """Fraction of the final frequency step against time after the step."""
    before = (times > step_at - STEP_BEFORE) & (times < step_at)
    final = times > times[-1] - STEP_FINAL
    if np.count_nonzero(before) < 10 or np.count_nonzero(final) < 10:
        raise FitError("too few cycles before the step or at its end")
    start, end = np.mean(frequencies[before]), np.mean(frequencies[final])
    if abs(end - start) < 1e-4 * start:
        raise FitError(f"the step moved the oscillator by only {end - start:.3g} Hz")
    after = times > step_at
    return times[after] - step_at, (frequencies[after] - start) / (end - start), end - start


def fit_step(elapsed, fraction):
    """Fast and slow first-order parts of a normalised step: Step(tau_fast, tau_slow, slow_share)."""
    if elapsed.size < 20 or not np.all(np.isfinite(fraction)):
        raise FitError("step response too short or not finite")

    def model(x, shares):
        fast, slow, share = np.exp(x[0]), np.exp(x[1]), shares
        return 1 - (1 - share) * np.exp(-elapsed / fast) - share * np.exp(-elapsed / slow)

    single = least_squares(lambda x: model([x[0], x[0] + 1.0], 0.0) - fraction, [np.log(1e-9)])
    double = least_squares(lambda x: model(x[:2], x[2]) - fraction, [single.x[0], np.log(30e-9), 0.1],
                           bounds=([np.log(1e-12), np.log(1e-12), -1.0], [np.log(1e-6), np.log(1e-6), 1.0]))
    fast, slow, share = np.exp(double.x[0]), np.exp(double.x[1]), double.x[2]
    if fast > slow:
        fast, slow, share = slow, fast, 1 - share
    if abs(share) < SLOW_SHARE_FLOOR or double.cost > 0.9 * single.cost:
        fast = float(np.exp(single.x[0]))
        return Step(tau_fast=fast, tau_slow=10 * fast, slow_share=0.0)
    return Step(tau_fast=float(fast), tau_slow=float(slow), slow_share=float(share))


def oscillator(folder, bands=range(BANDS), taps_found=None):
    """Settled frequency of every band at 0.50 V, vlo, vmid, vhi and 1.20 V, and the tuning step response."""
    folder = Path(folder)
    bands = list(bands)
    taps_found = taps_found or taps(folder)
    levels = [WINDOW_LOW, taps_found["vlo"], taps_found["vmid"], taps_found["vhi"], WINDOW_HIGH]

    # Hold every band at each level, at the whole-IP runs' step
    pwl, _, stop = tuning.schedule(levels)
    raw = folder / "fit_oscillator"
    setting = tuning.oscillator_setting(
        pwl, bands, f"{tuning.ip.TIME_STEP:.3g}", f"{stop:.4e}",
        lambda band: f"write {raw / f'band{band:02d}.raw'} {' '.join(OSCILLATOR_PROBES)}",
        control=["set filetype=binary"], options=[tuning.WHOLE_IP_OPTIONS])
    spice.run_plain(tuning.OSCILLATOR_DECK, setting, raw)
    table = []
    for band in bands:
        frequencies = tuning.held_frequencies(raw / f"band{band:02d}.raw", levels, OSCILLATOR_PROBES)
        if np.any(np.diff(frequencies) <= 0):
            raise FitError(f"band {band}: frequency does not rise with vtune: {frequencies}")
        table.append([float(value) for value in frequencies])
        kvco = (frequencies[3] - frequencies[1]) / (levels[3] - levels[1])
        print(f"# band {band}: f(vmid) {frequencies[2] / 1e9:.5f} GHz, Kvco vlo..vhi {kvco / 1e6:.1f} MHz/V",
              flush=True)

    # Step vtune in one band, at the same step
    pwl, stop = step_schedule(taps_found["vmid"])
    raw = folder / "fit_step"
    setting = tuning.oscillator_setting(
        pwl, [STEP_BAND], f"{tuning.ip.TIME_STEP:.3g}", f"{stop:.4e}",
        lambda band: f"write {raw / 'step.raw'} v(outp) v(outn)",
        control=["set filetype=binary"], options=[tuning.WHOLE_IP_OPTIONS])
    spice.run_plain(tuning.OSCILLATOR_DECK, setting, raw)
    run = read_raw(raw / "step.raw", ["v(outp)", "v(outn)"])
    elapsed, fraction, size = step_response(*cycle_frequencies(run["time"], run["v(outp)"] - run["v(outn)"]), STEP_AT)
    step = fit_step(elapsed, fraction)
    print(f"# step in band {STEP_BAND}: {size / STEP_SIZE / 1e6:.1f} MHz/V, tau_fast {step.tau_fast * 1e9:.3f} ns, "
          f"tau_slow {step.tau_slow * 1e9:.2f} ns, slow share {step.slow_share:.4f}", flush=True)
    return Oscillator(levels=[float(level) for level in levels], frequency=table, step=step)


# Charge pump

STATES = {"idle": (0, 0, 1), "up": (1, 0, 1), "down": (0, 1, 1), "disabled": (0, 0, 0)}


def pump_points(codes, vmid):
    """(code, state, vctrl) of every operating point: each code at vmid, the mismatch codes over the span too."""
    points = [(0, "disabled", vmid)]
    for code in codes:
        levels = [vmid - PUMP_SPAN, vmid, vmid + PUMP_SPAN] if code in MISMATCH_CODES else [vmid]
        points += [(code, state, level) for level in levels for state in ("idle", "up", "down")]
    return points


def read_pump(log, points):
    """Current into the pump at each point, in the order the log prints them."""
    found = re.findall(r"^pump point (\d+)\s*$\s*^i\(vsense\)\s*=\s*(\S+)\s*$", log, re.M | re.I)
    if [int(index) for index, _ in found] != list(range(len(points))):
        raise FitError(f"{len(found)} pump currents in the log for {len(points)} points")
    try:
        return {point: float(value) for point, (_, value) in zip(points, found)}
    except ValueError as error:
        raise FitError(f"garbled pump current: {error}") from None


def pump_currents(currents, code, level):
    """UP, DN and bleed of one code at one vctrl from the currents into the pump's vctrl pin.

    The bleed sinks in every enabled state, UP sources against it and DN sinks beside it.
    """
    idle = currents[(code, "idle", level)]
    return {"bleed": idle, "up": idle - currents[(code, "up", level)], "down": currents[(code, "down", level)] - idle}


def pump(folder, codes=range(CODES), taps_found=None, reset_delay=None):
    """UP, DN and bleed at vmid for each trim code, and the leakage of the disabled pump."""
    folder = Path(folder)
    codes = list(codes)
    vmid = (taps_found or taps(folder))["vmid"]
    if reset_delay is None:
        reset_delay = detector(folder)

    # Step through the operating points, one op each
    points = pump_points(codes, vmid)
    lines = [".param code=0 up=0 dn=0 enable=1", f".param level={vmid:.5f}", ".control"]
    for index, (code, state, level) in enumerate(points):
        up, down, enable = STATES[state]
        lines += [f"alterparam code={code}", f"alterparam up={up}", f"alterparam dn={down}",
                  f"alterparam enable={enable}", f"alterparam level={level:.5f}", "reset", "op",
                  f"echo pump point {index}", "print i(vsense)", "destroy all"]
    lines += ["quit", ".endc"]
    log = spice.run_plain(DECKS / "pump.cir", _setting("Pump currents", *lines), folder / "fit_pump")
    currents = read_pump(log, points)

    # Sort the currents by code, and take the mismatch over the span
    found = {code: pump_currents(currents, code, vmid) for code in codes}
    mismatch = 0.0
    for code in (code for code in MISMATCH_CODES if code in codes):
        for level in (vmid - PUMP_SPAN, vmid, vmid + PUMP_SPAN):
            value = pump_currents(currents, code, level)
            mismatch = max(mismatch, abs(value["up"] - value["down"]) / (0.5 * (value["up"] + value["down"])))
    leakage = currents[(0, "disabled", vmid)]
    print(f"# pump at vmid {vmid:.3f} V: UP/DN at codes 11..13 "
          + ", ".join(f"{found[code]['up'] * 1e6:.2f}/{found[code]['down'] * 1e6:.2f} uA"
                      for code in (11, 12, 13) if code in found)
          + f", largest UP/DN mismatch over vmid +-{PUMP_SPAN} V {mismatch * 100:.2f} %"
          + f", leakage {leakage * 1e12:.1f} pA", flush=True)
    return Pump(up=[found[code]["up"] for code in codes], down=[found[code]["down"] for code in codes],
                bleed=[found[code]["bleed"] for code in codes], leakage=float(leakage), reset_delay=float(reset_delay))


# Phase detector

def pulse_widths(time, value, level):
    """Widths of the complete high pulses of a waveform at a level."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def detector(folder):
    """Reset delay: the UP and DN pulse the detector gives on coincident edges, the shorter of their means."""
    folder = Path(folder)
    run = folder / "fit_detector"
    stop = DETECTOR_CYCLES * DETECTOR_PERIOD
    lines = [f".param period={DETECTOR_PERIOD:.4e}", ".control", "set filetype=binary",
             f"tran 2p {stop:.4e} 0 5p", f"write {run / 'detector.raw'} v(up) v(dn) v(ref) v(fb)", "quit", ".endc"]
    spice.run_plain(DECKS / "detector.cir", _setting("Phase detector reset", *lines), run)
    data = read_raw(run / "detector.raw", ["v(up)", "v(dn)", "v(ref)", "v(fb)"])
    half = 0.5 * spice.vdd()
    up, down = (pulse_widths(data["time"], data[name], half) for name in ("v(up)", "v(dn)"))
    if up.size < DETECTOR_CYCLES - 1 or down.size < DETECTOR_CYCLES - 1:
        raise FitError(f"{up.size} UP and {down.size} DN pulses for {DETECTOR_CYCLES} reference edges")
    skew = np.abs(crossings(data["time"], data["v(ref)"], half)[:3] - crossings(data["time"], data["v(fb)"], half)[:3])
    if np.max(skew) > 2e-12:
        raise FitError(f"ref and fb edges {np.max(skew) * 1e12:.1f} ps apart")
    delay = min(np.mean(up[1:]), np.mean(down[1:]))
    print(f"# detector: UP {np.mean(up[1:]) * 1e12:.1f} ps, DN {np.mean(down[1:]) * 1e12:.1f} ps", flush=True)
    return float(delay)


# Loop filter

def impedance(frequency, r1, c1, c2, r3, c3):
    """Impedance of the filter network at vctrl, vtune open."""
    s = 2j * np.pi * np.asarray(frequency)
    admittance = 1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / (r3 + 1 / (s * c3))
    return 1 / admittance


def fit_filter(frequency, measured):
    """R1, C1, C2, R3 and C3 from a complex impedance; fails unless |Z| is met within FILTER_TOLERANCE."""
    frequency, measured = np.asarray(frequency), np.asarray(measured)
    if frequency.size < 10 or not np.all(np.isfinite(measured)):
        raise FitError("impedance sweep too short or not finite")
    names = list(FILTER_GUESS)

    def residual(x):
        error = impedance(frequency, *np.exp(x)) / measured - 1
        return np.concatenate([error.real, error.imag])

    best = None
    for scale in (0.5, 1.0, 2.0):
        start = np.log([FILTER_GUESS[name] * (scale if name.startswith("c") else 1 / scale) for name in names])
        found = least_squares(residual, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
        if best is None or found.cost < best.cost:
            best = found
    values = dict(zip(names, np.exp(best.x)))
    error = np.max(np.abs(np.abs(impedance(frequency, *values.values())) / np.abs(measured) - 1))
    if error > FILTER_TOLERANCE:
        raise FitError(f"filter fit misses |Z| by {error * 100:.2f} % (limit {FILTER_TOLERANCE * 100:.0f} %)")
    return Filter(**{name: float(value) for name, value in values.items()}), float(error)


def filter_network(folder, taps_found=None):
    """R1, C1, C2, R3, C3 fitted to the impedance at vctrl with the pump's and switches' junctions."""
    folder = Path(folder)
    vmid = (taps_found or taps(folder))["vmid"]
    run = folder / "fit_filter"
    lines = [f".param vmid={vmid:.5f}", ".control", "set filetype=binary",
             f"ac dec 20 {FILTER_START:.4g} {FILTER_STOP:.4g}", f"write {run / 'filter.raw'} v(vctrl)", "quit", ".endc"]
    spice.run_plain(DECKS / "filter.cir", _setting("Loop filter impedance", *lines), run)
    data = read_ac(run / "filter.raw", ["v(vctrl)"])
    inside = (data["frequency"] >= FILTER_START * 0.999) & (data["frequency"] <= FILTER_STOP * 1.001)
    found, error = fit_filter(data["frequency"][inside], data["v(vctrl)"][inside])
    print(f"# filter: R1 {found.r1 / 1e3:.2f} k, C1 {found.c1 * 1e12:.2f} p, C2 {found.c2 * 1e12:.3f} p, "
          f"R3 {found.r3 / 1e3:.2f} k, C3 {found.c3 * 1e12:.3f} p, |Z| within {error * 100:.2f} %", flush=True)
    return found


# Dividers

def edge_delays(time, clock, output, level, period):
    """Delay of each output rising edge after the last clock rising edge before it.

    Fails when a delay comes within a tenth of a clock period of either end, because the
    clock edge that made the output edge would then be ambiguous.
    """
    clock_edges = crossings(time, clock, level, "rise")
    output_edges = crossings(time, output, level, "rise")
    output_edges = output_edges[output_edges > clock_edges[0]] if clock_edges.size else output_edges
    if clock_edges.size < 2 or output_edges.size < 2:
        raise FitError(f"{clock_edges.size} clock and {output_edges.size} output edges")
    before = clock_edges[np.searchsorted(clock_edges, output_edges) - 1]
    delays = output_edges - before
    if np.any(delays < 0.1 * period) or np.any(delays > 0.9 * period):
        raise FitError(f"output edges {np.round(delays * 1e12, 1)} ps after the clock: which edge is ambiguous")
    return output_edges, delays


def dividers(folder):
    """clk_i to div_clk delay of the loop divider (at modulus 8) and clk_q to mon_clk of the monitor divider."""
    folder = Path(folder)
    run = folder / "fit_divider"
    period = 1 / CLOCK
    saved = ["v(clk_q)", "v(mon_clk)"] + [f"v({node}{modulus})" for modulus in MODULI for node in ("clk_i", "div_clk")]
    lines = [f".param period={period:.6e}", ".control", "set filetype=binary",
             f"tran 2p {DIVIDER_STOP:.4e} 0 {DIVIDER_STEP:.3g}", "rusage all", f"write {run / 'divider.raw'} {' '.join(saved)}", "quit", ".endc"]
    spice.run_plain(DECKS / "divider.cir", _setting("Divider delays", f'.include "{ROOT / "analog" / "mmd.sp"}"',
                                                    *lines), run)
    data = read_raw(run / "divider.raw", saved)
    half = 0.5 * spice.vdd()
    delays = {}
    for modulus in MODULI:
        edges, found = edge_delays(data["time"], data[f"v(clk_i{modulus})"], data[f"v(div_clk{modulus})"], half, period)
        periods = np.diff(edges[-DIVIDER_EDGES - 1:]) / period
        if np.any(np.abs(periods - modulus) > 0.01):
            raise FitError(f"modulus {modulus}: divider periods of {np.round(periods, 3)} clock cycles")
        delays[modulus] = float(np.mean(found[-DIVIDER_EDGES:]))
    edges, found = edge_delays(data["time"], data["v(clk_q)"], data["v(mon_clk)"], half, period)
    periods = np.diff(edges[-DIVIDER_EDGES - 1:]) / period
    if np.any(np.abs(periods - 8) > 0.01):
        raise FitError(f"monitor: divider periods of {np.round(periods, 3)} clock cycles")
    monitor = float(np.mean(found[-DIVIDER_EDGES:]))
    print("# divider delays: " + ", ".join(f"modulus {m} {d * 1e12:.1f} ps" for m, d in delays.items())
          + f", monitor {monitor * 1e12:.1f} ps", flush=True)
    return Divider(delay=delays[DELAY_MODULUS], monitor_delay=monitor)


# Whole fit

def measure(folder):
    """Every parameter of the loop model from the block decks at the corner of the environment."""
    folder = Path(folder)
    found_taps = taps(folder)
    found_oscillator = oscillator(folder, taps_found=found_taps)
    found_pump = pump(folder, taps_found=found_taps)
    found_filter = filter_network(folder, taps_found=found_taps)
    found_divider = dividers(folder)
    try:
        where = folder.resolve().relative_to(ROOT)
    except ValueError:
        where = folder.resolve()
    return Params(corner=spice.corner(), vdd=spice.vdd(), taps=found_taps, oscillator=found_oscillator,
                  pump=found_pump, filter=found_filter, divider=found_divider,
                  source=f"model/fit.py block decks at {spice.corner()} in {where}, schematic")
