#!/usr/bin/env python3
"""Whole transistor IP: lock, hold and settling after a reference phase step."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import block_fit as fit
import ip
import spice
import tuning
from measure import crossings, freq_error_ppm, read_raw, settle_time, tie
from measure.agreement import agreement_pct, step_response, tail_ppm
from model import loop as linear

NINT, FRAC, SEED = 8, 26214, 0xACE1
RATIO = ip.PRESCALE * (NINT + FRAC / 2**20)
TARGET = RATIO * ip.REFERENCE
# Period of clk_i, a quarter of the oscillator's frequency
PERIOD = ip.PRESCALE / TARGET
# The step's own frequency tail must fall under a quarter of the lock row by the last microsecond
STEP = 100e-12
LOCK_ROW_PPM = 20.0
STEP_EDGE = 8
ENABLE_EDGE = 0
AFTER = 2.7e-6
WINDOW = 1e-6
SETTLE_BAND = 25e-12
SAVED = ["v(clk_i)", "v(div_clk)", "v(ref_clk)", "v(lp)", "v(ln)", "v(xdut.vctrl)", "v(xdut.vtune)",
         "v(xdut.vvar)", "v(xdut.nbias)", "v(xdut.pbias)", "v(xdut.xvco.gp)", "v(xdut.xvco.gn)", "i(vip)"]
BIAS_NODES = ["v(xdut.vvar)", "v(xdut.nbias)", "v(xdut.pbias)", "v(xdut.xvco.gp)", "v(xdut.xvco.gn)"]


def main():
    vdd = spice.vdd()
    print(f"# loop at {spice.corner()}: N = {RATIO:.6f}, target {TARGET / 1e9:.6f} GHz", flush=True)

    # Set band, trim and the lock voltage as the calibration would
    tuned = tuning.tune(TARGET, vdd)
    trim = tuning.trim_code(RATIO, tuned["dcount"])
    print(f"# band {tuned['band']}, trim {trim}, vlock {tuned['vlock']:.4f} V, "
          f"Kvco secant {tuned['kvco_secant'] / 1e6:.1f} MHz/V, local {tuned['kvco_local'] / 1e6:.1f} MHz/V",
          flush=True)
    # Fit the pump, filter and tuning step at this corner beside the transistor runs
    # The fit's decks run in their own folders and only the comparison at the end waits for them.
    with ThreadPoolExecutor(max_workers=1) as pool:
        modelled = pool.submit(model_step, tuned, trim)
        run, step_at, last, seconds, points = transistor_run(tuned, trim)
        model_time, model_response = modelled.result()
    compare(run, step_at, last, seconds, points, tuned, trim, model_time, model_response)


def transistor_run(tuned, trim):
    """Closed loop from the lock point with the step at reference edge STEP_EDGE, checked for a settled bias."""
    word = {"nint": NINT, "frac": FRAC, "seed": SEED}

    # Correct the lock voltage on the whole IP with the pump off, and time the divider
    codes = {"band": tuned["band"], "trim": trim}
    vlock, injection, sink = ip.lock_voltage(TARGET, tuned["vlock"], tuned["kvco_local"], codes, word)
    shift = preset_shift()
    if shift:
        vlock += shift
        print(f"# every preset moved by {shift * 1e3:+.2f} mV, vtune now {vlock:.5f} V", flush=True)
    aligned = ip.divider_timing("timing", vlock, injection, codes, word, sink, raised=sink)
    offset = ip.reference_offset(NINT, FRAC, SEED, int((0.2e-6 + AFTER) * ip.REFERENCE), spice.run_folder())

    # Run the closed loop from the lock point with the step at reference edge STEP_EDGE
    stop = aligned + offset + STEP_EDGE / ip.REFERENCE + AFTER
    pulses = ip.reference_pulses(aligned, offset, stop, STEP_EDGE, STEP)
    enable_at = aligned + offset + ENABLE_EDGE / ip.REFERENCE - ip.ENABLE_LEAD
    print(f"# reference edge 0 at {(aligned + offset) * 1e9:.3f} ns, pump on at {enable_at * 1e9:.3f} ns, "
          f"run to {stop * 1e6:.4f} us", flush=True)
    folder, log = ip.run("loop", **codes, **word, vlock=vlock, injection=injection, sink=sink, raised=sink, stop=stop, saved=SAVED,
                         pulses=pulses,
                         enable_at=enable_at, minutes=90)
    seconds, points = spice.usage(log)

    # Find the step on the reference as the IP sees it
    run = read_raw(folder / "ip.raw", SAVED)
    ip.check_alignment("loop", run["time"], run["v(div_clk)"], aligned)
    step_at = step_edge(run)
    last = (run["time"][-1] - WINDOW, run["time"][-1])
    print(f"# reference step at {step_at * 1e9:.2f} ns, run ends {(last[1] - step_at) * 1e6:.3f} us after it",
          flush=True)

    # Check that the bias did not move over the last microsecond
    edges = ip.tank_edges(run)
    for node in BIAS_NODES:
        drift = ip.window_drift(run["time"], run[node], last, edges)
        print(f"# {node} moves {drift * 1e3:.2f} mV over the last microsecond", flush=True)
        if abs(drift) > ip.BIAS_DRIFT:
            raise spice.SimulationError(f"{node} moves {drift * 1e3:.1f} mV over the last microsecond")

    return run, step_at, last, seconds, points


def compare(run, step_at, last, seconds, points, tuned, trim, model_time, model_response):
    """Lock, hold and settling figures of the transistor run, and its step response against the model's."""
    vdd = spice.vdd()

    # Measure clk_i against the exact target period
    clock = crossings(run["time"], run["v(clk_i)"], 0.5 * vdd, "rise")
    after = clock[clock > step_at]
    error = tie(after, PERIOD)
    in_window = error[after > last[0]]
    settled = settle_time(after, error, step_at, SETTLE_BAND, last)
    vctrl = run["v(xdut.vctrl)"][run["time"] > last[0]]
    vtune = run["v(xdut.vtune)"][run["time"] > last[0]]
    print(f"# vctrl over the last microsecond {vctrl.mean():.4f} V, {np.ptp(vctrl) * 1e3:.1f} mV p-p; "
          f"vtune {vtune.mean():.4f} V, {np.ptp(vtune) * 1e3:.1f} mV p-p", flush=True)
    whole = clock[clock > step_at - 20e-9]
    drift = tie(whole, PERIOD)
    moved = np.mean(drift[whole > last[0]]) - np.mean(drift[whole < step_at])
    print(f"# clk_i moved {moved * 1e12:.1f} ps from the 20 ns before the step to the last microsecond", flush=True)
    print(f"# transistor loop: {points} time points in {seconds:.0f} s of CPU", flush=True)

    # Compare the phase-step response with the model's
    response_time, response = step_response(whole, drift, step_at, STEP)
    agreement = agreement_pct(response_time, response, model_time, model_response)
    own_tail = tail_ppm(model_time, model_response, STEP, (last[0] - step_at, last[1] - step_at))
    print(f"# the model puts the step's own tail at {own_tail:+.2f} ppm over the last microsecond", flush=True)
    if abs(own_tail) > LOCK_ROW_PPM / 4:
        raise spice.SimulationError(f"the step's own tail is {own_tail:+.2f} ppm over the last microsecond, "
                                    f"more than a quarter of the lock row's {LOCK_ROW_PPM:.0f} ppm")
    for at in (0.1e-6, 0.3e-6, 0.6e-6, 1.0e-6, 2.0e-6):
        near = int(np.argmin(np.abs(response_time - at)))
        print(f"# step response at {response_time[near] * 1e6:.2f} us: transistors {response[near]:.3f}, "
              f"model {np.interp(response_time[near], model_time, model_response):.3f}", flush=True)
    spice.figure("freq_error_ppm", freq_error_ppm(clock, PERIOD, last))
    spice.figure("tie_pp_ps", np.ptp(in_window) * 1e12)
    spice.figure("settle_us", settled * 1e6)
    spice.figure("agreement_pct", agreement)
    spice.figure("cpu_s", seconds)
    spice.figure("cpu_ms_per_point", seconds / points * 1e3)
    spice.figure("band", tuned["band"])
    spice.figure("trim", trim)
    spice.figure("kvco_local_mhz_per_v", tuned["kvco_local"] / 1e6)


def model_step(tuned, trim):
    """Linear model's response to the reference step, as a share of the step, over the run after it."""
    folder = spice.run_folder()
    taps = fit.taps(folder)
    pump = fit.pump(folder, codes=[trim], taps_found=taps)
    network = fit.filter_network(folder, taps_found=taps)
    oscillator = fit.oscillator(folder, bands=[tuned["band"]], taps_found=taps)
    setting = linear.Setting(ip=pump.up[0], kvco=tuned["kvco_local"], n=RATIO, filter=network,
                             step=oscillator.step, fref=ip.REFERENCE)
    print(f"# model: Ip {setting.ip * 1e6:.2f} uA, Kvco {setting.kvco / 1e6:.1f} MHz/V, "
          f"crossover {linear.crossover(setting) / 1e3:.1f} kHz, margin {linear.phase_margin(setting):.1f} deg",
          flush=True)
    times = np.linspace(0.0, AFTER + 0.2e-6, 4001)
    return times, linear.step_response(setting, 1.0, times)


def preset_shift():
    """Shift (V) of every preset from LOOP_PRESET_SHIFT_MV, which make loop-presets sets."""
    text = os.environ.get("LOOP_PRESET_SHIFT_MV", "0")
    try:
        shift = float(text)
    except ValueError:
        raise ValueError(f"LOOP_PRESET_SHIFT_MV is {text!r}, not a number of millivolts") from None
    if not abs(shift) <= 5:
        raise ValueError(f"LOOP_PRESET_SHIFT_MV is {text}, outside +-5 mV")
    return shift * 1e-3


def step_edge(run):
    """Time of reference edge STEP_EDGE as the IP sees it, once the step is found before it."""
    reference = ip.reference_edges(run)
    if reference.size <= STEP_EDGE + 2:
        raise spice.SimulationError(f"only {reference.size} reference edges")
    intervals = np.diff(reference) - 1 / ip.REFERENCE
    moved = int(np.argmax(intervals))
    if moved != STEP_EDGE - 1 or abs(intervals[moved] - STEP) > 20e-12:
        raise spice.SimulationError(f"the reference step is {intervals[moved] * 1e12:.0f} ps before edge {moved + 1}, "
                                    f"expected {STEP * 1e12:.0f} ps before edge {STEP_EDGE}")
    return reference[STEP_EDGE]


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"loop bench error: {error}", file=sys.stderr)
        sys.exit(1)
