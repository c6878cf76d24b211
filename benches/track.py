# Tracking integrator bench
import sys

import numpy as np

import spice
from measure import read_raw
from measure.track import (average_power, fit_line, flag_levels, line_step, settled_end, transconductance,
                           window_means, worst)

DECK = spice.ROOT / "benches" / "track.cir"

# Bench dividers in the deck, as shares of VDD
VMID_SHARE = 51 / 108
VPARK_SHARE = 54 / 108
# Required reach of vtrack: down to this level and up to VDD less the headroom
RANGE_BOTTOM = 0.30
RANGE_HEADROOM = 0.35
# Ends of the pump's window, where vctrl drives the integrator to its rails
VCTRL_LOW, VCTRL_HIGH = 0.50, 1.20
# vctrl far from vmid while the output must be open
FAR = 0.30

# Staircase of vctrl about vmid with vtrack held at mid-range
STAIRS = np.arange(-30e-3, 30.5e-3, 5e-3)
STAIR_START = 40e-6
STAIR_LENGTH = 10e-6
SPAN = 20e-3

# Timeline of the free run
# The park settles over about ten time constants of 750 kOhm and 22 pF before the check.
PARK_CHECK = (170e-6, 218e-6)
CTRL_AT_VMID = 220e-6
HOLD_FALL = 250e-6
HOLD_BEFORE = (230e-6, 249.5e-6)
HOLD_AFTER = (250.5e-6, 270e-6)
FREEZE_RISE = 300e-6
FREEZE_RISE_BEFORE = (275e-6, 299.5e-6)
FREEZE_RISE_AFTER = (300.5e-6, 320e-6)
FREEZE_CTRL = (330e-6, 570e-6)
DRIFT = (335e-6, 595e-6)
FREEZE_FALL = 600e-6
FREEZE_FALL_BEFORE = (580e-6, 599.5e-6)
FREEZE_FALL_AFTER = (600.5e-6, 620e-6)
POWER = (275e-6, 299e-6)
UP = (650e-6, 4.65e-3)
DOWN = (4.65e-3, 11.65e-3)
BACK = (11.65e-3, 14.65e-3)
STOP = BACK[1]
MAX_STEP = 2e-6
EDGE = 0.2e-9
END_TAIL = 200e-6

# Premises
PARK_TOLERANCE = 2e-3
# A parked or tracking line must change by less than this over its fit window
FLAT = 0.2e-3
# Fit residual above which a step is not a step between two lines
RESIDUAL = 20e-6
# At the end of a drive, the slope must have fallen below this share of its peak
SETTLED_SHARE = 0.05

# Noise of the parking path on vtrack with hold high
NOISE_FROM, NOISE_TO = 500e3, 10e6

FREE_PROBES = ["v(vtrack)", "v(vpark)", "v(vmid)", "v(vctrl)", "v(range)", "v(vdd)", "i(vsupply)"]
STAIR_PROBES = ["v(vctrl)", "v(vmid)", "i(vforce)"]


def fail(message):
    print(f"track bench error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def pwl(points):
    """A PWL source body through (time, value) corners."""
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def levels(schedule, initial):
    """Corners of a stepped waveform: `initial` at 0, then each (time, value) jump with an edge of EDGE."""
    points = [(0.0, initial)]
    value = initial
    for time, new in schedule:
        points += [(time, value), (time + EDGE, new)]
        value = new
    return points


def staircase_setting(vdd, folder):
    vmid = VMID_SHARE * vdd
    held = (RANGE_BOTTOM + vdd - RANGE_HEADROOM) / 2
    schedule = [(STAIR_START + index * STAIR_LENGTH, vmid + step) for index, step in enumerate(STAIRS)]
    stop = STAIR_START + STAIRS.size * STAIR_LENGTH
    lines = ["* Staircase of the track bench: vtrack held, vctrl stepped about vmid", *spice.models(),
             f"vctrl_drive ctrl_drive 0 dc {vmid + STAIRS[0]:.6f} {pwl(levels(schedule[1:], vmid + STAIRS[0]))}",
             "vhold_drive hold_drive 0 dc 0", "vfreeze_drive freeze_drive 0 dc 0",
             f"vforce vtrack 0 dc {held:.6f}",
             ".control", "set filetype=binary", f"tran {MAX_STEP / 4:.4e} {stop:.4e} 0 {MAX_STEP / 4:.4e}",
             f"write {folder / 'staircase.raw'} {' '.join(STAIR_PROBES)}", "quit", ".endc"]
    return "\n".join(lines) + "\n", held


def free_setting(vdd, folder, balance):
    """The free run's include; `balance` is the vctrl at which the staircase gave no output current."""
    ctrl = levels([(CTRL_AT_VMID, balance), (FREEZE_CTRL[0], balance + FAR), (FREEZE_CTRL[1], balance),
                   (UP[0], VCTRL_HIGH), (DOWN[0], VCTRL_LOW), (BACK[0], VCTRL_HIGH)], balance + FAR)
    hold = levels([(HOLD_FALL, 0.0)], vdd)
    freeze = levels([(FREEZE_RISE, vdd), (FREEZE_FALL, 0.0)], 0.0)
    lines = ["* Free run of the track bench: park, track, freeze, then the integrator to each end", *spice.models(),
             f"vctrl_drive ctrl_drive 0 dc {balance + FAR:.6f} {pwl(ctrl)}",
             f"vhold_drive hold_drive 0 dc {vdd:.6f} {pwl(hold)}",
             f"vfreeze_drive freeze_drive 0 dc 0 {pwl(freeze)}",
             ".control", "set filetype=binary", f"tran {MAX_STEP:.4e} {STOP:.4e} 0 {MAX_STEP:.4e}",
             f"write {folder / 'free.raw'} {' '.join(FREE_PROBES)}", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def noise_setting(vdd):
    vmid = VMID_SHARE * vdd
    lines = ["* Noise of the track bench's parking path, hold high", *spice.models(),
             f"vctrl_drive ctrl_drive 0 dc {vmid:.6f} ac 1",
             f"vhold_drive hold_drive 0 dc {vdd:.6f}", "vfreeze_drive freeze_drive 0 dc 0",
             ".control", "op", "let parked_offset = v(vtrack) - v(vpark)", "print parked_offset",
             f"noise v(vtrack) vctrl_drive dec 20 {NOISE_FROM:.4e} {NOISE_TO:.4e}", "setplot noise1",
             "let park_noise = vecmax(onoise_spectrum)", "let park_noise_start = onoise_spectrum[0]",
             "print park_noise park_noise_start", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def measure_staircase(path, held):
    run = read_raw(path, STAIR_PROBES)
    time = run["time"]
    windows = [(STAIR_START + index * STAIR_LENGTH + STAIR_LENGTH / 2, STAIR_START + (index + 1) * STAIR_LENGTH)
               for index in range(STAIRS.size)]
    difference = window_means(time, run["v(vctrl)"] - run["v(vmid)"], windows)
    current = window_means(time, run["i(vforce)"], windows)
    for step, value in zip(difference, current):
        print(f"# vtrack held at {held:.3f} V: vctrl - vmid {step * 1e3:+7.2f} mV, output {value * 1e9:+8.4f} nA",
              flush=True)
    gm, offset = transconductance(difference, current, SPAN)
    vmid = window_means(time, run["v(vmid)"], windows).mean()
    return gm, offset, vmid + offset


def check_flat(name, line, window):
    change = abs(line.slope) * (window[1] - window[0])
    if change > FLAT or line.residual > RESIDUAL:
        raise spice.SimulationError(f"vtrack is not settled {name}: it moves {change * 1e3:.3f} mV over the fit "
                                    f"window, rms residual {line.residual * 1e6:.1f} uV")


def measure_free(path, vdd):
    """Figures of the free run; slopes in V/s print as mV/ms."""
    run = read_raw(path, FREE_PROBES)
    time, vtrack = run["time"], run["v(vtrack)"]

    # Park
    parked = window_means(time, vtrack - run["v(vpark)"], [PARK_CHECK])[0]
    print(f"# parked with vctrl {FAR * 1e3:.0f} mV above vmid: vtrack - vpark {parked * 1e3:+.3f} mV", flush=True)
    if abs(parked) > PARK_TOLERANCE:
        raise spice.SimulationError(f"vtrack parks {parked * 1e3:.2f} mV from vpark with hold high")

    # Hold and freeze steps
    hold = line_step(time, vtrack, HOLD_FALL, HOLD_BEFORE, HOLD_AFTER)
    check_flat("before hold falls", hold.before, HOLD_BEFORE)
    rise = line_step(time, vtrack, FREEZE_RISE, FREEZE_RISE_BEFORE, FREEZE_RISE_AFTER)
    fall = line_step(time, vtrack, FREEZE_FALL, FREEZE_FALL_BEFORE, FREEZE_FALL_AFTER)
    for name, step in (("hold falls", hold), ("freeze rises", rise), ("freeze falls", fall)):
        print(f"# step as {name}: {step.step * 1e3:+.4f} mV (slope {step.before.slope:+.4f} then "
              f"{step.after.slope:+.4f} mV/ms)", flush=True)
        for line in (step.before, step.after):
            if line.residual > RESIDUAL:
                raise spice.SimulationError(f"vtrack is no straight line around the step as {name}: "
                                            f"rms residual {line.residual * 1e6:.1f} uV")
    check_flat("before freeze rises", rise.before, FREEZE_RISE_BEFORE)

    # Drift while frozen with vctrl far from vmid
    frozen = fit_line(time, vtrack, DRIFT[0], DRIFT[1], DRIFT[0])
    ctrl = window_means(time, run["v(vctrl)"] - run["v(vmid)"], [FREEZE_CTRL])[0]
    print(f"# frozen with vctrl {ctrl * 1e3:+.0f} mV from vmid: drift {frozen.slope:+.5f} mV/ms", flush=True)

    # Ends of the integrator
    top = settled_end(time, vtrack, UP[0], UP[1], END_TAIL)
    bottom = settled_end(time, vtrack, DOWN[0], DOWN[1], END_TAIL)
    for name, window, end, sign in (("high", UP, top, 1), ("low", DOWN, bottom, -1)):
        start = float(np.interp(window[0], time, vtrack))
        if sign * (end.value - start) < 0.1:
            raise spice.SimulationError(f"vctrl at the {name} end of its window moved vtrack from {start:.3f} V "
                                        f"to {end.value:.3f} V, the wrong way or too little")
        print(f"# vtrack driven {name}: {end.value:.4f} V, slope at the end {end.end_slope:+.5f} mV/ms, "
              f"peak {end.peak_slope:.4f} mV/ms", flush=True)
        if abs(end.end_slope) > SETTLED_SHARE * end.peak_slope:
            raise spice.SimulationError(f"the integrator is still moving at the {name} end")

    # Window thresholds, each crossed both ways
    logic = vdd / 2
    found = {
        "upper, vtrack rising": flag_levels(time, run["v(range)"], vtrack, logic, UP[0], UP[1], "rise"),
        "upper, vtrack falling": flag_levels(time, run["v(range)"], vtrack, logic, DOWN[0], DOWN[1], "fall"),
        "lower, vtrack falling": flag_levels(time, run["v(range)"], vtrack, logic, DOWN[0], DOWN[1], "rise"),
        "lower, vtrack rising": flag_levels(time, run["v(range)"], vtrack, logic, BACK[0], BACK[1], "fall"),
    }
    for name, values in found.items():
        print(f"# range flag at vtrack, {name}: " + " ".join(f"{value:.4f} V ({value / vdd:.4f} VDD)"
                                                              for value in values), flush=True)
        if values.size != 1:
            raise spice.SimulationError(f"the range flag switched {values.size} times for the {name} threshold")
    high = [found["upper, vtrack rising"][0], found["upper, vtrack falling"][0]]
    low = [found["lower, vtrack rising"][0], found["lower, vtrack falling"][0]]
    print(f"# hysteresis: upper {(high[0] - high[1]) * 1e3:+.2f} mV, lower {(low[0] - low[1]) * 1e3:+.2f} mV", flush=True)

    power = average_power(time, run["v(vdd)"], -run["i(vsupply)"], POWER[0], POWER[1])
    return {"hold_step_mv": hold.step * 1e3, "freeze_step_mv": worst([rise.step, fall.step]) * 1e3,
            "freeze_drift_mv_per_ms": frozen.slope, "vtrack_min_v": bottom.value, "vtrack_max_v": top.value,
            "range_low_v": float(np.mean(low)), "range_high_v": float(np.mean(high)), "power_uw": power * 1e6}


def main():
    try:
        spice.environment_file("SIGNOFF_HEADER")
        spice.environment_file("SIGNOFF_NETLIST")
        spice.kit_settings()
        corner = spice.corner()
        vdd = spice.vdd()
        folder = spice.run_folder()
    except (spice.SimulationError, KeyError, ValueError) as error:
        fail(f"the environment of a signoff run is missing: {error}")
    print(f"# track at {corner}: VDD {vdd:g} V, vmid {VMID_SHARE * vdd:.4f} V and vpark {VPARK_SHARE * vdd:.4f} V "
          f"from bench dividers", flush=True)

    try:
        setting, held = staircase_setting(vdd, folder / "staircase")
        spice.run_plain(DECK, setting, folder / "staircase", minutes=5)
        gm, offset, balance = measure_staircase(folder / "staircase" / "staircase.raw", held)
        print(f"# vctrl held at {balance:.5f} V, where the output current is zero, while it tracks", flush=True)

        spice.run_plain(DECK, free_setting(vdd, folder / "free", balance), folder / "free", minutes=10)
        figures = measure_free(folder / "free" / "free.raw", vdd)

        log = spice.run_plain(DECK, noise_setting(vdd), folder / "noise", minutes=5)
        noise = spice.printed(log, ["parked_offset", "park_noise", "park_noise_start"])
    except (spice.SimulationError, ValueError, KeyError) as error:
        fail(str(error))
    if abs(noise["parked_offset"]) > PARK_TOLERANCE:
        fail(f"vtrack parks {noise['parked_offset'] * 1e3:.2f} mV from vpark in the noise run's operating point")
    print(f"# parked in DC: vtrack - vpark {noise['parked_offset'] * 1e3:+.3f} mV; noise on vtrack "
          f"{noise['park_noise_start'] * 1e9:.3f} nV/rtHz at {NOISE_FROM / 1e3:g} kHz, at most "
          f"{noise['park_noise'] * 1e9:.3f} up to {NOISE_TO / 1e6:g} MHz", flush=True)

    # Ranges the premises need
    if not vdd * 0.1 < figures["range_low_v"] < figures["range_high_v"] < vdd * 0.9:
        fail("the window thresholds are out of order")

    spice.figure("gm_us", gm * 1e6)
    spice.figure("offset_mv", offset * 1e3)
    for name in ("vtrack_min_v", "vtrack_max_v", "hold_step_mv", "freeze_step_mv", "freeze_drift_mv_per_ms",
                 "range_low_v", "range_high_v", "power_uw"):
        spice.figure(name, figures[name])

    # Give the supply-relative figures too, so that one row holds at every corner
    spice.figure("vtrack_headroom_v", vdd - figures["vtrack_max_v"])
    spice.figure("range_low_share", figures["range_low_v"] / vdd)
    spice.figure("range_high_share", figures["range_high_v"] / vdd)
    spice.figure("park_noise_nv", noise["park_noise"] * 1e9)


if __name__ == "__main__":
    main()
