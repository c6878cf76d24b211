#!/usr/bin/env python3
"""Reference spur bench."""
import re
import sys

import numpy as np

import ip
import spice
import tuning
from measure import read_raw

NINT = 8
REFERENCE = ip.REFERENCE
PERIOD = 1 / REFERENCE
DECK = spice.ROOT / "benches" / "spur.cir"

# First reference edge, after the bias and the tank have settled from the operating point
START = 40e-9
CYCLES = 60
MEASURED = 10
HARMONICS = 5
SAMPLES_PER_CYCLE = 200

# Premise limits: vtune's cycle mean and each bias node over the measured cycles
DRIFT_LIMIT = 0.1e-3
BIAS_LIMIT = 2e-3

# Capacitors that hold the filter's charge (analog/loop_filter.sp)
FILTER_CAPS = {"v(xfilter.zero)": 123e-12, "v(vctrl)": 4.7e-12, "v(vtune)": 1.33e-12}
BIAS_NODES = ["v(nbias)", "v(pbias)", "v(iref_cp)", "v(vvar)"]
SAVED = [*FILTER_CAPS, *BIAS_NODES, "v(ref_clk)", "v(div_clk)", "v(up)", "v(dn)"]

# Phase search
# A charge left each cycle moves C2 and C3 first, so the search judges it on them.
# The first run lags by 0.3 of a period, where UP meets a bleed of 0.3 of UP.
FAST_CAPACITANCE = FILTER_CAPS["v(vctrl)"] + FILTER_CAPS["v(vtune)"]
FIRST_LEAD = 0.3 * PERIOD

# Operating points of the block fit's pump deck, by the level of UP
PUMP_DECK = spice.ROOT / "benches" / "fit" / "pump.cir"
PUMP_STATES = {"idle": 0, "up": 1}


def clock_pulses(start, count):
    """(rise, fall) times of a 50 % clock with `count` rising edges from `start`."""
    return [(start + index * PERIOD, start + (index + 0.5) * PERIOD) for index in range(count)]


def setting(*, band, trim, vlock, lead, stop):
    """The include that spur.cir reads."""
    enable_at = START - (PERIOD - lead) / 2
    lines = ["* Setting of one reference spur run", *spice.models(),
             *(f"rband{bit} band{bit} {'VDD' if level else '0'} 1" for bit, level in enumerate(ip.bits(band, 4))),
             *(f"rtrim{bit} trim{bit} {'VDD' if level else '0'} 1" for bit, level in enumerate(ip.bits(trim, 5))),
             f".param vctrl0={vlock:.6f} vzero0={vlock:.6f} vtune0={vlock:.6f}",
             f".param tstep={ip.TIME_STEP:.4g} tstop={stop:.6g}",
             f"vref_source ref_source 0 pwl({ip.pulse_pwl(clock_pulses(START, CYCLES + 1), stop)})",
             f"vdiv_source div_source 0 pwl({ip.pulse_pwl(clock_pulses(START + lead, CYCLES + 1), stop)})",
             f"venable_source enable_source 0 pwl({ip.pulse_pwl([(enable_at, 2 * stop)], stop)})",
             ".save " + " ".join(SAVED)]
    return "\n".join(lines) + "\n"


def run(name, *, band, trim, vlock, lead):
    """Run spur.cir in its own folder with the divider `lead` behind the reference; return the vectors."""
    stop = START + CYCLES * PERIOD + 0.2e-9
    folder = spice.run_folder() / name
    spice.run_plain(DECK, setting(band=band, trim=trim, vlock=vlock, lead=lead, stop=stop), folder, minutes=15)
    return read_run(folder / "spur.raw")


def read_run(path):
    return read_raw(path, SAVED)


def measured_edges():
    """Reference edges that bound the measured cycles at the end of a run."""
    return START + np.arange(CYCLES - MEASURED, CYCLES + 1) * PERIOD


def check_presets(data, vlock):
    """Fail a run whose filter nodes do not start at the preset lock voltage."""
    ip.check_presets(data, {node: vlock for node in FILTER_CAPS})


def cycle_slope(time, value, edges):
    """Change of a node's cycle mean per cycle, fitted over the cycles that `edges` bound."""
    means = ip.cycle_means(time, value, edges)
    if means.size < 3:
        raise spice.SimulationError("fewer than three cycles to fit a drift")
    return np.polyfit(np.arange(means.size), means, 1)[0]


def charge_per_cycle(data, edges):
    """Net charge that the pump leaves on the filter capacitors each cycle."""
    return sum(capacitance * cycle_slope(data["time"], data[node], edges) for node, capacitance in FILTER_CAPS.items())


def ripple(time, value, start, frequency, cycles, harmonics=HARMONICS):
    """Amplitudes of the first harmonics of a node over whole cycles from `start`, with its mean and drift.

    The node is resampled evenly and fitted with an offset, a straight line and the
    harmonics together, so that a slow drift does not leak into the harmonics.
    Returns (amplitudes by harmonic from 1, mean, drift per cycle).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise spice.SimulationError("time and value must be vectors of one length")
    if np.any(np.diff(time) <= 0):
        raise spice.SimulationError("time does not increase")
    if cycles < 1 or harmonics < 1:
        raise ValueError("at least one cycle and one harmonic")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise spice.SimulationError(f"{cycles} cycles from {start * 1e9:.2f} ns run past the simulated time")
    if np.count_nonzero((time >= start) & (time <= stop)) < 4 * harmonics * cycles:
        raise spice.SimulationError("too few samples for the harmonics asked for")

    # Resample whole cycles evenly
    count = cycles * SAMPLES_PER_CYCLE
    grid = start + np.arange(count) / (count * frequency / cycles)
    samples = np.interp(grid, time, value)

    # Fit offset, drift and harmonics together
    phase = 2 * np.pi * frequency * (grid - start)
    columns = [np.ones(count), (grid - start) * frequency - cycles / 2]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    coefficients = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)[0]
    amplitudes = np.hypot(coefficients[2::2], coefficients[3::2])
    return amplitudes, coefficients[0], coefficients[1]


def spur_dbc(kvco, amplitude, fref=REFERENCE):
    """Sideband at the reference offset from a sine of `amplitude` on vtune, by narrowband FM."""
    if kvco <= 0 or amplitude <= 0:
        raise ValueError("Kvco and the ripple amplitude must be positive")
    return 20 * np.log10(kvco * amplitude / (2 * fref))


def check_drift(name, slope, limit):
    """Fail a run whose node still drifts by more than `limit` a cycle."""
    if not abs(slope) < limit:
        raise spice.SimulationError(f"{name} drifts {slope * 1e3:+.3f} mV a cycle over the measured cycles, "
                                    f"more than {limit * 1e3:.2f} mV, so the run is not in a periodic steady state")


def check_bias(data, edges):
    """Fail a run whose bias nodes move by more than BIAS_LIMIT over the measured cycles; return the moves."""
    moves = {}
    for node in BIAS_NODES:
        means = ip.cycle_means(data["time"], data[node], edges)
        moves[node] = means.max() - means.min()
        if moves[node] > BIAS_LIMIT:
            raise spice.SimulationError(f"{node} moves {moves[node] * 1e3:.2f} mV over the measured cycles")
    return moves


def pump_current(trim, level):
    """UP current and bleed of the pump at one trim code with vctrl held at `level`, from two operating points."""
    lines = ["* Pump current at the lock voltage", *spice.models(),
             f".param code={trim} up=0 dn=0 enable=1 level={level:.6f}", ".control"]
    for state, up in PUMP_STATES.items():
        lines += [f"alterparam up={up}", "reset", "op", f"echo pump {state}", "print i(vsense)", "destroy all"]
    lines += ["quit", ".endc"]
    log = spice.run_plain(PUMP_DECK, "\n".join(lines) + "\n", spice.run_folder() / "pump")
    currents = read_pump(log)

    # Take UP against the bleed, both as currents into the pump's vctrl pin
    up, bleed = currents["idle"] - currents["up"], currents["idle"]
    if not (np.isfinite(up) and up > 0 and np.isfinite(bleed) and bleed > 0):
        raise spice.SimulationError(f"the pump gives UP {up * 1e6:.3g} uA against a bleed of {bleed * 1e6:.3g} uA")
    return up, bleed


def read_pump(log):
    """Current into the pump in each state of PUMP_STATES, as the log prints them."""
    found = re.findall(r"^pump (\w+)\s*$\s*^i\(vsense\)\s*=\s*(\S+)\s*$", log, re.M | re.I)
    if [state for state, _ in found] != list(PUMP_STATES):
        raise spice.SimulationError(f"pump currents of {[state for state, _ in found]} in the log, "
                                    f"not of {list(PUMP_STATES)}")
    try:
        return {state: float(value) for state, value in found}
    except ValueError as error:
        raise spice.SimulationError(f"garbled pump current: {error}") from None


def balancing_lag(lag, charge, current):
    """Divider lag that cancels the `charge` a cycle that a run at `lag` left, for a pump of UP `current`.

    A longer lag keeps UP on for longer, so the charge a cycle grows by the UP current times the lag.
    """
    if not (np.isfinite(charge) and charge != 0):
        raise spice.SimulationError(f"a charge of {charge!r} C a cycle gives no correction of the lag")
    if not (np.isfinite(current) and current > 0):
        raise spice.SimulationError(f"a pump current of {current!r} A gives no correction of the lag")
    return lag - charge / current


def lock_run(name, codes, vlock, lead):
    """One lock run at a divider lag; return its vectors and the charge it leaves a cycle."""
    data = run(name, **codes, vlock=vlock, lead=lead)
    check_presets(data, vlock)
    charge = charge_per_cycle(data, measured_edges())
    print(f"# {name}: divider {lead * 1e9:.4f} ns behind the reference, {charge * 1e15:+.2f} fC a cycle "
          f"({charge / FAST_CAPACITANCE * 1e3:+.4f} mV a cycle on C2 and C3)", flush=True)
    return data, charge


def search_lead(codes, vlock, current):
    """Divider lag behind the reference at which the pump's charge balances the bleed, and its run.

    A first run whose charge moves C2 and C3 by less than half the drift limit a cycle is
    measured. Otherwise one more run at the lag that cancels its charge through the pump's
    UP current is measured, whatever it leaves, and the premise check judges it.
    """
    lead = FIRST_LEAD
    data, charge = lock_run("lock0", codes, vlock, lead)
    if abs(charge) / FAST_CAPACITANCE < DRIFT_LIMIT / 2:
        print("# phase search: 1 lock run", flush=True)
        return lead, data

    # Correct the lag in one step
    lead = balancing_lag(lead, charge, current)
    if not 0 < lead < 0.8 * PERIOD:
        raise spice.SimulationError(f"the phase search left the reference period ({lead * 1e9:.3f} ns)")
    data, _ = lock_run("lock1", codes, vlock, lead)
    print("# phase search: 2 lock runs", flush=True)
    return lead, data


def check_premise(data):
    """Fail a measured run that is not in a periodic steady state; return vtune's drift a cycle."""
    edges = measured_edges()
    drift = cycle_slope(data["time"], data["v(vtune)"], edges)
    control_drift = cycle_slope(data["time"], data["v(vctrl)"], edges)
    moves = check_bias(data, edges)
    print(f"# premise: vtune drifts {drift * 1e3:+.4f} mV a cycle, vctrl {control_drift * 1e3:+.4f} mV a cycle "
          f"(limit {DRIFT_LIMIT * 1e3:.2f}); bias moves " +
          ", ".join(f"{node} {move * 1e3:.3f} mV" for node, move in moves.items()) +
          f" (limit {BIAS_LIMIT * 1e3:.0f})", flush=True)
    check_drift("vtune", drift, DRIFT_LIMIT)
    return drift


def main():
    vdd = spice.vdd()
    ratio = ip.PRESCALE * NINT
    target = ratio * REFERENCE
    print(f"# spur at {spice.corner()}: N = {ratio}, integer word, target {target / 1e9:.4f} GHz", flush=True)

    # Set band and trim as the calibration would, and take Kvco at the lock voltage
    tuned = tuning.tune(target, vdd)
    trim = tuning.trim_code(ratio, tuned["dcount"])
    codes = {"band": tuned["band"], "trim": trim}
    vlock, kvco = tuned["vlock"], tuned["kvco_local"]
    print(f"# band {tuned['band']}, trim {trim}, lock voltage {vlock:.4f} V, Kvco {kvco / 1e6:.2f} MHz/V local, "
          f"{tuned['kvco_secant'] / 1e6:.2f} MHz/V secant", flush=True)

    # Measure the pump's UP current at the lock voltage
    current, bleed = pump_current(trim, vlock)
    print(f"# pump at trim {trim}, vctrl {vlock:.4f} V: UP {current * 1e6:.3f} uA, bleed {bleed * 1e6:.3f} uA "
          f"({bleed / current:.4f} of UP)", flush=True)

    # Find the divider phase that holds vctrl
    lead, data = search_lead(codes, vlock, current)

    # Check the periodic steady state and the bias
    check_premise(data)
    edges = measured_edges()

    # Take the ripple on vtune and the spur
    amplitudes, mean, _ = ripple(data["time"], data["v(vtune)"], edges[0], REFERENCE, MEASURED)
    control, _, _ = ripple(data["time"], data["v(vctrl)"], edges[0], REFERENCE, MEASURED)
    spur = spur_dbc(kvco, amplitudes[0])
    print(f"# vtune mean {mean:.4f} V, divider {lead * 1e9:.4f} ns behind the reference", flush=True)
    print("# vtune ripple by harmonic of 100 MHz, uV: " + " ".join(f"{a * 1e6:.3f}" for a in amplitudes), flush=True)
    print("# vctrl ripple by harmonic of 100 MHz, uV: " + " ".join(f"{a * 1e6:.2f}" for a in control), flush=True)
    print(f"# spur at 800 MHz, 12 dB below the oscillator's: {spur - 20 * np.log10(4):.2f} dBc", flush=True)
    spice.figure("ref_spur_dbc", spur)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError, KeyError) as error:
        print(f"spur bench error: {error}", file=sys.stderr)
        sys.exit(1)
