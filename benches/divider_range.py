# Divider range bench: highest input frequency that a CML divider follows
import os
import sys

import numpy as np

import spice
from measure import read_ac, read_raw
from measure.division import division, highest_followed

DECK = spice.ROOT / "benches" / "divider_range.cir"
ANALOG = spice.ROOT / "analog"

# Tank swing (V, peak differential) and common mode (V) by corner
# Each is the smallest amplitude_v over the 16 bands (band 15 at every corner) and that band's
# common_mode_v, from one signoff sim run of the vco bench a corner on the schematic oscillator.
TANK = {
    "tt": (1.0783, 0.5463),
    "ss_hot": (0.9730, 0.5585),
    "ff_cold": (1.1555, 0.5437),
}

# Each bench's cell under test, the schematic of the other divider, its output and input
BENCHES = {
    "div2": {"cell": "cml_div2", "other": "cml_quad_div2", "output": ("half_p", "half_n"),
             "divided": 1, "bottom": 2.5e9, "points": 36},
    "quad": {"cell": "cml_quad_div2", "other": "cml_div2", "output": ("ip", "in"),
             "divided": 2, "bottom": 1.25e9, "points": 36},
}
STEP = 0.02

# Transient per point: settling in tank cycles, window and margin in input cycles of the cell under test
# The tank rings up with a time constant of Q/pi cycles, under 5 cycles at 5 GHz, so 30 cycles
# leave its swing within 0.3 %.
POINTS_PER_CYCLE = 50
SETTLE_CYCLES = 30
WINDOW_CYCLES = 24
MARGIN_CYCLES = 4

# Both dividers feed a clock pair through 206 fF, of which 0.69 reaches the gates. The pair steers
# its whole 1 mA tail from about 0.2 V peak differential at its gates, so 0.3 V at the pins.
# The buffers' self-biased inverters see one side each, 0.15 V at the pin or 0.1 V at the gate,
# which their gain of about 10 takes to the rails.
THRESHOLD = 0.3
HYSTERESIS = 0.1
# The tank must reach the oscillator's swing within this share
SWING_TOLERANCE = 0.1
COMMON_MODE_RESISTANCE = 20e3

OTHER_CELLS = ["cml2cmos", "bias", "coil", "div23"]
PROBES = ["v(lp)", "v(ln)", "v(half_p)", "v(half_n)", "v(ip)", "v(in)"]


def fail(message):
    print(f"divider_range bench error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def includes(bench):
    """Models, the cell under test and the schematics around it."""
    lines = spice.models()
    for cell in [bench["other"], *OTHER_CELLS]:
        lines.append(f'.include "{ANALOG / (cell + ".sp")}"')
    return lines


def tank_frequencies(bench):
    """The sweep at the tank; the cell under test sees it divided by `divided`."""
    return bench["bottom"] * bench["divided"] * (1 + STEP) ** np.arange(bench["points"])


def tank_tuning(bench, frequencies, common, folder):
    """Tuning capacitance and drive current that put the tank at resonance at each frequency.

    An AC run of the tank with every load and no tuning capacitance gives its admittance. The
    capacitance cancels the susceptance, and the drive is the swing times the conductance left.
    """
    low, high = frequencies[0] * 0.95, frequencies[-1] * 1.05
    setting = "\n".join(["* Tank admittance of the divider range bench", *includes(bench),
                         f".param frequency={frequencies[0]:.6e} tank_c=0 drive=0 tank_common={common:.4f}",
                         ".control", "set filetype=binary", f"ac dec 2000 {low:.6e} {high:.6e}",
                         f"write {folder / 'tank_ac.raw'} v(lp) v(ln)", "quit", ".endc"]) + "\n"
    spice.run_plain(DECK, setting, folder / "tank_ac")
    sweep = read_ac(folder / "tank_ac.raw", ["v(lp)", "v(ln)"])
    admittance = 1.0 / (sweep["v(lp)"] - sweep["v(ln)"])
    conductance = np.interp(frequencies, sweep["frequency"], admittance.real)
    susceptance = np.interp(frequencies, sweep["frequency"], admittance.imag)
    capacitance = -susceptance / (2 * np.pi * frequencies)
    if np.any(capacitance <= 0) or np.any(conductance <= 0):
        raise spice.SimulationError("the tank cannot be tuned: its loads resonate the coil below the sweep")
    return capacitance, conductance


def run_sweep(bench, frequencies, capacitance, drive, common, folder):
    """Every point of the sweep in one ngspice process, one raw file a point."""
    lines = ["* Sweep of the divider range bench", *includes(bench),
             f".param frequency={frequencies[0]:.6e} tank_c={capacitance[0]:.6e} drive={drive[0]:.6e} "
             f"tank_common={common:.4f}", ".control", "set filetype=binary"]
    for index, frequency in enumerate(frequencies):
        step = 1 / (frequency * POINTS_PER_CYCLE)
        stop = stop_time(bench, frequency)
        lines += [f"echo point {index} at {frequency / 1e9:.4f} GHz",
                  f"alterparam frequency={frequency:.6e}", f"alterparam tank_c={capacitance[index]:.6e}",
                  f"alterparam drive={drive[index]:.6e}", "reset",
                  f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                  f"write {folder / f'point{index:02d}.raw'} {' '.join(PROBES)}", "destroy all"]
    lines += ["quit", ".endc"]
    spice.run_plain(DECK, "\n".join(lines) + "\n", folder / "sweep")


def stop_time(bench, frequency):
    cycles = SETTLE_CYCLES + bench["divided"] * (WINDOW_CYCLES + MARGIN_CYCLES)
    return cycles / frequency


def measure_point(bench, path, frequency, swing):
    """Division at the output of the cell under test and, for the second divider, at its input."""
    run = read_raw(path, PROBES)
    time = run["time"]
    start = SETTLE_CYCLES / frequency
    tank = run["v(lp)"] - run["v(ln)"]
    settled = time >= start
    reached = 0.5 * (np.max(tank[settled]) - np.min(tank[settled]))
    if abs(reached / swing - 1) > SWING_TOLERANCE:
        raise spice.SimulationError(f"{path.name}: the tank swings {reached:.3f} V, not {swing:.3f} V")
    half = division(time, run["v(half_p)"] - run["v(half_n)"], frequency, start, WINDOW_CYCLES,
                    threshold=THRESHOLD, hysteresis=HYSTERESIS)
    if bench["divided"] == 1:
        return half, None, reached
    quad = division(time, run["v(ip)"] - run["v(in)"], frequency / 2, start, WINDOW_CYCLES,
                    threshold=THRESHOLD, hysteresis=HYSTERESIS)
    return quad, half, reached


def describe(result):
    state = "follows" if result.followed else "misses"
    return (f"{state}, {result.crossings} of {result.expected} crossings, ratio {result.ratio:.4f}, "
            f"swing {result.swing:.3f} V")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        fail(f"usage: divider_range.py {'|'.join(BENCHES)}")
    name = sys.argv[1]
    bench = BENCHES[name]
    try:
        spice.environment_file("SIGNOFF_HEADER")
        spice.environment_file("SIGNOFF_NETLIST")
        spice.kit_settings()
        corner = spice.corner()
        folder = spice.run_folder()
    except (spice.SimulationError, KeyError) as error:
        fail(f"the environment of a signoff run is missing: {error}")
    if corner not in TANK:
        fail(f"no oscillator swing is recorded for corner {corner}")
    swing, common = TANK[corner]
    frequencies = tank_frequencies(bench)
    print(f"# {name} at {corner}: {bench['cell']} under test, tank {swing:.3f} V peak differential "
          f"at {common:.3f} V, {frequencies.size} points from {frequencies[0] / 1e9:.3f} GHz", flush=True)

    # Tune the tank, then run the sweep
    try:
        capacitance, conductance = tank_tuning(bench, frequencies, common, folder)
        drive = swing * conductance
        print("# tank parallel resistance, ohm: " + " ".join(f"{1 / value:.0f}" for value in conductance),
              flush=True)
        run_sweep(bench, frequencies, capacitance, drive, common, folder)
    except spice.SimulationError as error:
        fail(str(error))

    # Measure each point
    followed = []
    for index, frequency in enumerate(frequencies):
        try:
            result, feed, reached = measure_point(bench, folder / f"point{index:02d}.raw", frequency, swing)
        except (spice.SimulationError, ValueError, KeyError) as error:
            fail(str(error))
        line = f"# tank {frequency / 1e9:.4f} GHz ({reached:.3f} V)"
        if feed is not None:
            line += f", cml_div2 {describe(feed)}"
        input_frequency = frequency / bench["divided"]
        line += f"; {bench['cell']} at {input_frequency / 1e9:.4f} GHz {describe(result)}"
        print(line, flush=True)
        followed.append(result.followed and (feed is None or feed.followed))

    # Pick the top of the contiguous run
    try:
        top, whole = highest_followed(frequencies / bench["divided"], followed, STEP)
    except ValueError as error:
        fail(str(error))
    if top is None:
        fail(f"{bench['cell']} does not follow the lowest input of the sweep, "
             f"{frequencies[0] / bench['divided'] / 1e9:.3f} GHz")
    if whole:
        print("# every point was followed, so fmax_ghz is only a lower bound", flush=True)
    spice.figure("fmax_ghz", top / 1e9)


if __name__ == "__main__":
    main()
