# Quadrature bench: spacing and duty of the four clock phases
import os
import sys

import numpy as np

import spice
import tuning
from measure import crossings, quadrature, read_raw

DECK = spice.ROOT / "benches" / "quadrature.cir"
PHASES = ["v(clk_i)", "v(clk_q)", "v(clk_ib)", "v(clk_qb)"]
SPACINGS = ["iq", "qib", "ibqb", "qbi"]
BIAS = ["v(vvar)", "v(nbias)", "v(pbias)", "v(xvco.gp)", "v(xvco.gn)"]
SAVED = PHASES + ["v(lp)", "v(ln)"] + BIAS

# Target of the band search at vmid
TARGET = 3.2e9
VMID = tuning.VMID
OSCILLATOR_RANGE = (3.12e9, 3.28e9)

TIME_STEP = 6e-12
# The buffers' duty settles within 0.03 % by 20 ns of a 200 ns run at tt
STOP = 50e-9
MEASURE = (20e-9, 50e-9)
# Largest move of a cycle-averaged bias node over the window, and of the output ratio from 4
BIAS_DRIFT = 2e-3
DRIFT_CYCLES = 16
RATIO_ERROR = 100e-6
# Largest change of a spacing or a duty between the window's halves
SPACING_DRIFT = 0.1
DUTY_DRIFT = 0.1


def fail(message):
    print(f"quadrature bench error: {message}", file=sys.stderr)
    sys.exit(1)


def setting(band, level, raw):
    lines = [
        "* Setting of one quadrature run",
        *spice.models(),
        f'.include "{spice.ROOT / "analog" / "mmd.sp"}"',
        f".param band={band} vlevel={level:.6f}",
        ".control",
        "set filetype=binary",
        f"tran {TIME_STEP:.4g} {STOP:.4g} 0 {TIME_STEP:.4g}",
        "rusage all",
        f"write {raw} {' '.join(SAVED)}",
        "quit",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def cycle_means(time, value, edges):
    """Mean of a node over each period between successive edges."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))))
    return np.diff(np.interp(edges, time, integral)) / np.diff(edges)


def measure_run(data, vdd):
    """Spacing and duty of a run's phases, after its premises are checked."""
    # Check the oscillator's frequency and that each phase runs at a quarter of it
    time = data["time"]
    start, end = MEASURE
    tank = crossings(time, data["v(lp)"] - data["v(ln)"], 0.0, "rise")
    tank = tank[(tank >= start) & (tank <= end)]
    if tank.size < 4 * DRIFT_CYCLES:
        raise spice.SimulationError(f"only {tank.size} oscillator edges in the window: the tank did not start")
    oscillator = (tank.size - 1) / (tank[-1] - tank[0])
    print(f"# oscillator {oscillator / 1e9:.5f} GHz", flush=True)
    if not OSCILLATOR_RANGE[0] <= oscillator <= OSCILLATOR_RANGE[1]:
        raise spice.SimulationError(f"oscillator at {oscillator / 1e9:.4f} GHz, outside "
                                    f"{OSCILLATOR_RANGE[0] / 1e9:.2f} to {OSCILLATOR_RANGE[1] / 1e9:.2f} GHz")

    # Check that the bias has settled
    for node in BIAS:
        means = cycle_means(time, data[node], tank)
        drift = np.mean(means[-DRIFT_CYCLES:]) - np.mean(means[:DRIFT_CYCLES])
        print(f"# {node} {np.mean(means):.4f} V, drift {drift * 1e3:+.2f} mV over the window", flush=True)
        if abs(drift) > BIAS_DRIFT:
            raise spice.SimulationError(f"{node} moves {drift * 1e3:.1f} mV over the window, "
                                        "so the bias has not settled")

    # Measure the phases
    try:
        result = quadrature(time, [data[name] for name in PHASES], 0.5 * vdd, MEASURE)
    except ValueError as error:
        raise spice.SimulationError(f"the phases cannot be measured: {error}") from None
    middle = 0.5 * (start + end)
    try:
        early = quadrature(time, [data[name] for name in PHASES], 0.5 * vdd, (start, middle))
        late = quadrature(time, [data[name] for name in PHASES], 0.5 * vdd, (middle, end))
    except ValueError as error:
        raise spice.SimulationError(f"the phases cannot be measured in half the window: {error}") from None
    spacing_drift = np.max(np.abs(np.subtract(late.spacing_deg, early.spacing_deg)))
    duty_drift = np.max(np.abs(np.subtract(late.duty_pct, early.duty_pct)))
    print(f"# between the window's halves spacing moves {spacing_drift:.3f} deg, duty {duty_drift:.3f} %",
          flush=True)
    if spacing_drift > SPACING_DRIFT or duty_drift > DUTY_DRIFT:
        raise spice.SimulationError("the phases have not settled: spacing or duty moves between "
                                    "the window's halves")
    ratio = oscillator * result.period / 4 - 1
    print(f"# output {1e-6 / result.period:.3f} MHz, {ratio * 1e6:+.1f} ppm from a quarter of the oscillator",
          flush=True)
    if abs(ratio) > RATIO_ERROR:
        raise spice.SimulationError(f"the outputs run {ratio * 1e6:+.0f} ppm from a quarter of "
                                    "the oscillator's frequency")

    return result


def main():
    try:
        spice.kit_settings()
        netlist = spice.environment_file("SIGNOFF_NETLIST")
        spice.environment_file("SIGNOFF_HEADER")
        folder = spice.run_folder()
        vdd = spice.vdd()
        corner = spice.corner()
    except (spice.SimulationError, KeyError, ValueError) as error:
        fail(f"the environment of a signoff run is missing: {error}")
    print(f"# corner {corner}, VDD {vdd:g} V, seed {os.environ.get('SIGNOFF_SEED', 'none')}", flush=True)

    # Check the cells before simulating
    text = netlist.read_text().lower()
    for cell in ("bias", "coil", "vco", "cml_div2", "cml_quad_div2", "cml2cmos", "div23", "loop_filter"):
        if f".subckt {cell} " not in text:
            fail(f"subcircuit {cell} is not in {netlist}")

    # Find the band as the calibration would, then simulate from the held tuning level
    before = spice.cpu_seconds()[1]
    try:
        band = tuning.search_band(TARGET, vdd, label="band")
    except (spice.SimulationError, ValueError, KeyError) as error:
        fail(f"band search: {error}")
    print(f"# the band search took {spice.cpu_seconds()[1] - before:.1f} s of CPU", flush=True)
    level = VMID * vdd
    raw = folder / "quadrature" / "quadrature.raw"
    if raw.exists():
        raw.unlink()
    print(f"# band {band}, vctrl held at {level:.4f} V, {STOP * 1e9:.0f} ns at {TIME_STEP * 1e12:g} ps", flush=True)
    before = spice.cpu_seconds()[1]
    try:
        log = spice.run_plain(DECK, setting(band, level, raw), folder / "quadrature")
    except spice.SimulationError as error:
        fail(str(error))
    cpu = spice.cpu_seconds()[1] - before
    try:
        _, points = spice.usage(log)
        data = read_raw(raw, SAVED)
    except (spice.SimulationError, ValueError, KeyError) as error:
        fail(str(error))
    print(f"# ngspice took {cpu:.1f} s of CPU for {points} time points", flush=True)

    # Check the premises and measure
    try:
        result = measure_run(data, vdd)
    except spice.SimulationError as error:
        fail(str(error))

    # Report the figures, each spacing to the next phase
    # Each spacing is printed once more under its own name, because the sigma rows
    # take one value a sample and the mismatch budget is a spacing's own.
    for name, label, value in zip(PHASES, SPACINGS, result.spacing_deg):
        print(f"# spacing from {name}")
        spice.figure("spacing_deg", value)
        spice.figure(f"spacing_{label}_deg", value)
    for name, value in zip(PHASES, result.duty_pct):
        print(f"# duty of {name}")
        spice.figure("duty_pct", value)


if __name__ == "__main__":
    main()
