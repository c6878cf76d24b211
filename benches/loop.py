#!/usr/bin/env python3
"""Whole transistor IP: lock, hold and settling after a 200 ps reference step."""
import sys

import numpy as np

import ip
import spice
import tuning
from measure import crossings, freq_error_ppm, read_raw, settle_time, tie

NINT, FRAC, SEED = 8, 26214, 0xACE1
STEP_AT = 0.4e-6
STEP = 200e-12
AFTER = 2.2e-6
WINDOW = 1e-6
TIME_STEP = 6e-12
LEAD = 3e-9
SETTLE_BAND = 25e-12


def main():
    vdd = spice.vdd()
    ratio = ip.PRESCALE * (NINT + FRAC / 2**20)
    target = ratio * ip.REFERENCE
    period = 1 / (target / ip.PRESCALE)
    print(f"# loop at {spice.corner()}: N = {ratio:.6f}, target {target / 1e9:.6f} GHz", flush=True)

    # Set band, trim and the lock voltage as the calibration would
    tuned = tuning.tune(target, vdd)
    trim = tuning.trim_code(ratio, tuned["dcount"])
    print(f"# band {tuned['band']}, trim {trim}, vlock {tuned['vlock']:.4f} V, "
          f"Kvco secant {tuned['kvco_secant'] / 1e6:.1f} MHz/V, local {tuned['kvco_local'] / 1e6:.1f} MHz/V", flush=True)
    setting = {"band": tuned["band"], "trim": trim, "nint": NINT, "frac": FRAC, "seed": SEED}
    vlock = ip.lock_voltage(target, tuned["vlock"], tuned["kvco_local"], setting, TIME_STEP)

    # Put the reference a lock-width ahead of the divider
    _, div_edges = ip.open_loop("phase", vctrl=vlock, vzero=vlock, stop=100e-9, step=TIME_STEP, setting=setting)
    phase = ip.reference_phase(div_edges, LEAD)
    stop = STEP_AT + AFTER
    reference = phase + np.arange(0, stop * ip.REFERENCE + 1) / ip.REFERENCE
    reference = np.where(reference > STEP_AT, reference + STEP, reference)
    reference = reference[reference > 1e-9]
    enable_at = reference[reference > 20e-9][0] - 1e-9
    print(f"# reference edge 0 at {phase * 1e9:.3f} ns, pump on at {enable_at * 1e9:.2f} ns", flush=True)

    # Run the closed loop
    folder = spice.run_folder()
    text = ip.deck("whole IP loop", vctrl=vlock, vzero=vlock, rising_edges=reference, stop=stop, step=TIME_STEP,
                   folder=folder, enable_at=enable_at,
                   saved=["v(clk_i)", "v(div_clk)", "v(xdut.vctrl)", "v(xdut.vtune)", "i(vip)"], raw="loop.raw",
                   **setting)
    log = spice.run(text, "loop", minutes=55)
    seconds, points = spice.usage(log)

    # Measure clk_i against the exact target period
    run = read_raw(folder / "loop.raw", ["v(clk_i)", "v(xdut.vctrl)"])
    clock = crossings(run["time"], run["v(clk_i)"], 0.5 * vdd, "rise")
    last = (stop - WINDOW, stop)
    after = clock[clock > STEP_AT]
    error = tie(after, period)
    in_window = error[after > last[0]]
    settled = settle_time(after, error, STEP_AT, SETTLE_BAND, last)
    vctrl = run["v(xdut.vctrl)"][run["time"] > last[0]]
    print(f"# vctrl over the last microsecond {vctrl.mean():.4f} V, {np.ptp(vctrl) * 1e3:.1f} mV p-p")
    print(f"# transistor loop: {points} time points in {seconds:.0f} s of CPU")
    spice.figure("freq_error_ppm", freq_error_ppm(clock, period, last))
    spice.figure("tie_pp_ps", np.ptp(in_window) * 1e12)
    spice.figure("settle_us", settled * 1e6)
    spice.figure("cpu_s", seconds)
    spice.figure("cpu_ms_per_point", seconds / points * 1e3)
    spice.figure("band", tuned["band"])
    spice.figure("trim", trim)
    spice.figure("kvco_local_mhz_per_v", tuned["kvco_local"] / 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"loop bench error: {error}", file=sys.stderr)
        sys.exit(1)
