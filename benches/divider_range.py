# Divider range bench: highest input frequency that a CML divider follows
import math
import sys

import numpy as np

import spice
from measure import read_ac, read_raw
from measure.division import division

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

# The oscillator's specified range at the tank. Every grid point inside it is run whatever the
# search finds, so the row's own range is measured point by point, not inferred.
OSCILLATOR = (3.12e9, 3.28e9)
# Required points that the search runs before it checks its premise again
# One, so that a point that contradicts the premise stops the search before the next one runs
BATCH = 1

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


def point_setting(bench, index, frequency, capacitance, drive, common, folder):
    """The include of one point's deck: the sweep's transient of that point, alone in its process."""
    step = 1 / (frequency * POINTS_PER_CYCLE)
    stop = stop_time(bench, frequency)
    lines = [f"* Point {index} of the divider range bench at {frequency / 1e9:.4f} GHz", *includes(bench),
             f".param frequency={frequency:.6e} tank_c={capacitance:.6e} drive={drive:.6e} "
             f"tank_common={common:.4f}", ".control", "set filetype=binary",
             f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
             f"write {folder / point_name(index)}.raw {' '.join(PROBES)}", "quit", ".endc"]
    return "\n".join(lines) + "\n"


def point_name(index):
    return f"point{index:02d}"


def run_points(bench, indices, frequencies, capacitance, drive, common, folder):
    """Run the given points of the grid one after another, one ngspice process each in its own folder."""
    for index in indices:
        setting = point_setting(bench, index, frequencies[index], capacitance[index], drive[index], common, folder)
        spice.run_plain(DECK, setting, folder / point_name(index))


class SearchError(ValueError):
    pass


def required_points(frequencies):
    """Grid points run before the search: the bottom, every tank frequency in the oscillator's range, the top."""
    frequencies = np.asarray(frequencies, dtype=float)
    inside = np.flatnonzero((frequencies >= OSCILLATOR[0]) & (frequencies <= OSCILLATOR[1]))
    return sorted({0, *inside.tolist(), frequencies.size - 1})


def search_top(count, required, evaluate, batch=BATCH):
    """Top of the run of followed points from the bottom of a grid of `count` points, by bisection.

    Premise: the followed points form one run from index 0, so every point up to some index is
    followed and every point above it missed. The `required` points (index 0 among them) are
    run first, `batch` at a time and checked after each batch; a missed point below a followed one contradicts the premise
    and raises SearchError, as does a missed bottom point (nothing followed). Bisection then
    halves the unknown span between the highest followed and the lowest missed point, one point a
    run. evaluate(indices) runs those grid points and returns their verdicts in order.

    Returns (top, whole, verdicts): the top index, whether the whole grid is followed (the top is
    then only a lower bound), and the verdict of each point run, by index, in the order run.
    """
    if count < 1 or int(count) != count:
        raise ValueError(f"a grid needs a whole number of points, got {count}")
    required = sorted(set(int(index) for index in required))
    if not required or required[0] != 0 or required[-1] >= count:
        raise ValueError(f"the required points {required} must start at 0 and lie below {count}")
    if batch < 1:
        raise ValueError(f"need a batch of at least one point, got {batch}")
    verdicts = {}

    def run(indices):
        results = evaluate(list(indices))
        if len(results) != len(indices):
            raise ValueError(f"{len(indices)} points run but {len(results)} verdicts")
        for index, result in zip(indices, results):
            if not isinstance(result, (bool, np.bool_)):
                raise ValueError(f"verdict {result!r} of point {index} is not a boolean")
            verdicts[index] = bool(result)

    def check():
        followed = [index for index, result in verdicts.items() if result]
        missed = [index for index, result in verdicts.items() if not result]
        if 0 in missed:
            raise SearchError("the lowest point of the grid is missed")
        if followed and missed and min(missed) < max(followed):
            raise SearchError(f"point {min(missed)} is missed below point {max(followed)}, which is followed, "
                              "so the followed points are no single run from the bottom")

    # The required points, checked after each batch
    for first in range(0, len(required), batch):
        run(required[first:first + batch])
        check()

    # Bisection between the highest followed and the lowest missed point
    low = max(index for index, result in verdicts.items() if result)
    high = min([index for index, result in verdicts.items() if not result], default=count)
    while high - low > 1:
        middle = (low + high) // 2
        run([middle])
        if verdicts[middle]:
            low = middle
        else:
            high = middle
    return low, high == count, verdicts


def most_runs(count, required):
    """The most runs that search_top can take: the required points and a full bisection after them."""
    required = sorted(set(required))
    spans = [high - low for low, high in zip(required, [*required[1:], count])]
    return len(required) + math.ceil(math.log2(max(spans)))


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

    # Tune the tank over the whole grid
    try:
        capacitance, conductance = tank_tuning(bench, frequencies, common, folder)
    except spice.SimulationError as error:
        fail(str(error))
    drive = swing * conductance
    print("# tank parallel resistance, ohm: " + " ".join(f"{1 / value:.0f}" for value in conductance), flush=True)

    # Run and measure points as the search asks for them
    required = required_points(frequencies)
    print(f"# premise: the followed points form one run from the bottom of the grid; points {required} "
          f"(the bottom, the oscillator's range {OSCILLATOR[0] / 1e9:.2f} to {OSCILLATOR[1] / 1e9:.2f} GHz at "
          f"the tank, the top) check it, then bisection; at most {most_runs(frequencies.size, required)} runs",
          flush=True)
    order = []

    def evaluate(indices):
        try:
            run_points(bench, indices, frequencies, capacitance, drive, common, folder)
        except spice.SimulationError as error:
            fail(str(error))
        results = []
        for index in indices:
            frequency = frequencies[index]
            try:
                result, feed, reached = measure_point(bench, folder / f"{point_name(index)}.raw", frequency, swing)
            except (spice.SimulationError, ValueError, KeyError) as error:
                fail(str(error))
            line = f"# point {index}, tank {frequency / 1e9:.4f} GHz ({reached:.3f} V)"
            if feed is not None:
                line += f", cml_div2 {describe(feed)}"
            input_frequency = frequency / bench["divided"]
            line += f"; {bench['cell']} at {input_frequency / 1e9:.4f} GHz {describe(result)}"
            print(line, flush=True)
            results.append(result.followed and (feed is None or feed.followed))
        order.extend(indices)
        return results

    try:
        top, whole, verdicts = search_top(frequencies.size, required, evaluate)
    except SearchError as error:
        fail(f"{bench['cell']}: {error}")
    pattern = "".join("." if index not in verdicts else "+" if verdicts[index] else "-"
                      for index in range(frequencies.size))
    print(f"# {len(order)} runs, points {order} in that order; grid from the bottom, + followed, - missed, "
          f". not run: {pattern}", flush=True)
    if whole:
        print("# every point was followed, so fmax_ghz is only a lower bound", flush=True)
    spice.figure("fmax_ghz", frequencies[top] / bench["divided"] / 1e9)

if __name__ == "__main__":
    main()
