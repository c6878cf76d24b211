"""Block decks that the loop model is fitted to"""
import re
from pathlib import Path

import numpy as np

import spice
import tuning
from measure import crossings, read_ac, read_raw
from model.fit import (FitError, cycle_frequencies, edge_delays, fit_filter, fit_step, pulse_widths, pump_currents,
                       step_response)
from model.params import Divider, Oscillator, Params, Pump

ROOT = Path(__file__).resolve().parent.parent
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

# Pump: UP/DN mismatch taken over vmid +- PUMP_SPAN at a few codes
PUMP_SPAN = 0.25
MISMATCH_CODES = (12, 31)

# Filter impedance sweep
FILTER_START, FILTER_STOP = 10e3, 100e6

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
                  source=f"benches/block_fit.py block decks at {spice.corner()} in {where}, schematic")
