"""Runs of the whole transistor IP from a preset lock point (deck benches/ip.cir)."""
import shutil

import numpy as np

import cosim
import spice
from measure import crossings, read_raw

REFERENCE = 100e6
PRESCALE = 4
DECK = spice.ROOT / "benches" / "ip.cir"
RISE = 50e-12

# One maximum time step for every oscillator run that feeds a whole-IP run
# At 26 points a cycle the integration moves the tank's frequency by a few tenths
# of a percent, so band, lock voltage and Kvco are taken at this same step and with
# the same options as ip.cir, and the loop sees a constant offset.
TIME_STEP = 12e-12

# Divider edge that places the reference, after the modulator's reset
ALIGN_EDGE = cosim.RESET_EDGES + 2
# UP width that the bleed asks for in lock: 0.3 of a reference period
LEAD = 0.3 / REFERENCE
# Enable the pump where the locked vctrl ripple crosses its mean, half way down the bleed's ramp
ENABLE_LEAD = (1 / REFERENCE - LEAD) / 2
# Hold the pump's gate-line bypass closed from the start, as the logic does until the trim is
# loaded, and open it here
# At ff_cold the operating point of the whole IP failed with the filtered lines open (Design
# failures, Operating point with the pump's filtered lines) and converged with the bypass closed.
FAST_RELEASE = 5e-9
# Clearing pulse of the detector after the aligning divider edge
# Every divider edge before the reference leaves DN set. Without this pulse the first
# reference edge would only reset it, and the detector would pair each divider edge
# with the next reference edge.
CLEAR = 1e-9

# Whole-IP runs with the pump off that correct the lock voltage
# The first, of FIRST_OPEN_LOOP, moves the tuning run's lock voltage by the tuning run's Kvco.
# The second starts there. Its tank's start is judged over INJECTION_WINDOW, and over
# LOCK_WINDOW vtune drifts by a few millivolts as the varactors draw their DC current, so the
# same run gives the local Kvco and that current (see lock_point).
FIRST_OPEN_LOOP = 100e-9
OPEN_LOOP = 300e-9
INJECTION_WINDOW = (70e-9, 100e-9)
LOCK_WINDOW = (150e-9, 300e-9)
LOCK_BLOCK = 16
# A local Kvco outside this share of the tuning run's is not believed
KVCO_AGREEMENT = (0.5, 2.0)
OPEN_LOOP_SAVED = ["v(lp)", "v(ln)", "v(div_clk)", "v(xdut.vvar)", "v(xdut.nbias)", "v(xdut.pbias)",
                   "v(xdut.xvco.gp)", "v(xdut.xvco.gn)", "v(xdut.xfilter.zero)", "v(xdut.vctrl)", "v(xdut.vtune)"]
BIAS_SAVED = OPEN_LOOP_SAVED[3:8]
# Nominal R3 and the pump's unit current at NOMINAL_VDD (analog/loop_filter.sp, analog/cp.sp)
NOMINAL_R3 = 10e3
UNIT_CURRENT = 4.7e-6
NOMINAL_VDD = 1.8
# Capacitors of the loop filter (analog/loop_filter.sp): C1, C2 on vctrl, C3 on vtune
FILTER_CAPS = {"v(xdut.xfilter.zero)": 123e-12, "v(xdut.vctrl)": 4.7e-12, "v(xdut.vtune)": 1.33e-12}
# When the tank starts, the varactors push 40 to 100 fC into vtune. It reaches C2 through R3
# within about 30 ns and C1 through R1 only over microseconds, so vctrl and vtune are preset
# below C1 by that charge (lock_voltage measures it).
# In lock the varactors also draw about 0.2 uA of DC from vtune, which the pump supplies
# through R3 and not through R1, so C1 and vctrl sit above vtune by R3 times that current, and
# the divider lags by that current's share of Ip more (sink_lag). The current builds up over
# some 100 to 200 ns after the tank starts, so a bench whose window falls in that time presets
# vctrl with vtune and places the reference with the lag, and a bench that runs for microseconds
# presets vctrl with C1 and lets the loop take up the lag (see the design failures).
# Open-loop run that times the divider from the presets of the closed-loop runs
# Divider edge ALIGN_EDGE came at 50 to 62 ns in every run so far.
TIMING_RUN = 80e-9
# Largest difference of divider edge ALIGN_EDGE between a closed-loop run and its timing run
ALIGN_TOLERANCE = 10e-12

# Largest move of a cycle-averaged bias node over a measurement window
BIAS_DRIFT = 2e-3
# Largest distance of a preset node from its preset at the run's first point
PRESET_TOLERANCE = 1e-3
DRIFT_SPAN = 10e-9


def bits(value, count):
    """A control word as 0/1 levels, LSB first."""
    return [value >> bit & 1 for bit in range(count)]


def reference_offset(nint, frac, seed, edges, folder, extra=0.0):
    """Reference edge 0 after the aligning divider edge, so that the divider lags by LEAD + extra on average."""
    deviation = cosim.divider_deviation(folder, nint, frac, seed, ALIGN_EDGE, edges)
    return (1 + deviation.mean()) / REFERENCE - LEAD - extra


def sink_lag(sink, trim, vdd):
    """Extra divider lag in lock by which UP supplies the varactors' DC current, sink / R3.

    The pump's unit current is k*VDD over a res_high_po reference, so the nominal R3 and unit
    current hold their ratio at every corner.
    """
    return sink / NOMINAL_R3 / nominal_pump(trim, vdd) / REFERENCE


def nominal_pump(trim, vdd):
    """UP current of a trim code from the nominal unit current, which scales with VDD."""
    return trim * UNIT_CURRENT * vdd / NOMINAL_VDD


def reference_pulses(aligned, offset, stop, step_edge=None, step=0.0):
    """(rise, fall) times of the reference: the clearing pulse, then edge k at aligned + offset + k/f,
    `step` later from edge step_edge on."""
    if not 2 * CLEAR + RISE < offset < 1 / REFERENCE + 2 * CLEAR:
        raise ValueError(f"reference edge 0 at {offset * 1e9:.3f} ns after the aligning edge overlaps "
                         f"the clearing pulse or skips a divider edge")
    if not stop > aligned + offset:
        raise ValueError("the run stops before reference edge 0")
    pulses = [(aligned + CLEAR, aligned + 2 * CLEAR)]
    index = 0
    while True:
        rise = aligned + offset + index / REFERENCE
        if step_edge is not None and index >= step_edge:
            rise += step
        if rise >= stop:
            return pulses
        pulses.append((rise, rise + 0.5 / REFERENCE))
        index += 1


def pulse_pwl(pulses, stop):
    """PWL points of a 0 to VDD signal with RISE edges centred on the given (rise, fall) times."""
    points = [(0.0, 0)]
    for rise, fall in pulses:
        for time, level in ((rise - RISE / 2, 0), (rise + RISE / 2, 1), (fall - RISE / 2, 1), (fall + RISE / 2, 0)):
            if points[-1][0] < time < stop:
                points.append((time, level))
    return " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)


def release_pwl(release, stop):
    """PWL points of a signal at VDD from the start that falls with a RISE edge centred on `release`."""
    if not release > RISE:
        raise ValueError(f"a release at {release * 1e9:.3f} ns leaves no time high from the start")
    points = [(0.0, 1)]
    if release + RISE / 2 < stop:
        points += [(release - RISE / 2, 1), (release + RISE / 2, 0)]
    return " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)


def setting(*, band, trim, vlock, injection, sink, raised, stop, image, saved, pulses, enable_at, fast_until):
    """The include that ip.cir reads: models, cells, codes, presets, stimulus and saved vectors."""
    enable = [(enable_at, 2 * stop)] if enable_at is not None else []
    lines = ["* Setting of one whole-IP run",
             f'.include "{spice.environment_file("SIGNOFF_HEADER")}"',
             f'.include "{spice.environment_file("SIGNOFF_NETLIST")}"',
             f'.include "{spice.ROOT / "analog" / "mmd.sp"}"',
             f'.include "{spice.ROOT / "analog" / "abalun.sp"}"',
             *(f"rband{bit} band{bit} {'VDD' if level else '0'} 1" for bit, level in enumerate(bits(band, 4))),
             *(f"rtrim{bit} trim{bit} {'VDD' if level else '0'} 1" for bit, level in enumerate(bits(trim, 5))),
             f".param vctrl0={vlock + raised - injection:.6f} vzero0={vlock + sink:.6f} "
             f"vtune0={vlock - injection:.6f}",
             f".param tstep={TIME_STEP:.4g} tstop={stop:.6g}",
             f'.model modulator d_cosim simulation="ivlng" sim_args=["{image}"] delay={cosim.RTL_DELAY:g}',
             f"vref_source ref_source 0 pwl({pulse_pwl(pulses, stop)})",
             f"venable_source enable_source 0 pwl({pulse_pwl(enable, stop)})",
             f"vfast_source fast_source 0 pwl({release_pwl(fast_until, stop)})",
             ".save " + " ".join(saved)]
    return "\n".join(lines) + "\n"


def run(name, *, band, trim, nint, frac, seed, vlock, stop, saved, pulses=(), enable_at=None, minutes=60,
        injection=0.0, sink=0.0, raised=0.0, fast_until=FAST_RELEASE):
    """Run ip.cir in its own folder from vtune preset at vlock - injection, vctrl at
    vlock + raised - injection and C1 at vlock + sink; return the folder and the log.

    pulses are the reference's (rise, fall) times; the pump is enabled at enable_at (never for None)
    and its gate-line bypass opens at fast_until.
    """
    folder = spice.run_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    image = cosim.build(folder, nint, frac, seed)
    (folder / "setting.inc").write_text(setting(band=band, trim=trim, vlock=vlock, injection=injection, sink=sink,
                                                raised=raised,
                                                stop=stop, image=image, saved=saved, pulses=pulses,
                                                enable_at=enable_at, fast_until=fast_until))
    shutil.copy(DECK, folder / "ip.cir")
    log = spice.run_deck(folder, "ip.cir", minutes=minutes)
    return folder, log


def edges(path, node, level, edge="rise"):
    """Crossing times of a saved node in a raw file."""
    run_data = read_raw(path, [node])
    return crossings(run_data["time"], run_data[node], level, edge)


def cycle_means(time, value, edge_times):
    """Mean of a node over each period between successive edges."""
    if np.any(edge_times < time[0]) or np.any(edge_times > time[-1]):
        raise spice.SimulationError("an edge lies outside the simulated time")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))))
    return np.diff(np.interp(edge_times, time, integral)) / np.diff(edge_times)


def reference_edges(data):
    """Rising edges of ref_clk after the clearing pulse, which comes first."""
    found = crossings(data["time"], data["v(ref_clk)"], 0.5 * spice.vdd(), "rise")
    if found.size < 1:
        raise spice.SimulationError("no reference edge, not even the clearing pulse")
    return found[1:]


def check_presets(data, presets, tolerance=PRESET_TOLERANCE):
    """Fail a run whose preset nodes do not start at their presets, given as {node: volts}.

    When Newton and its stepping fail at the operating point, ngspice's transient operating
    point can drop the .ic lines and start the run elsewhere (see the design failures).
    """
    for node, preset in presets.items():
        start = data[node][0]
        if not abs(start - preset) <= tolerance:
            raise spice.SimulationError(f"{node} starts at {start:.4f} V, not at its preset {preset:.4f} V, "
                                        "so the operating point dropped the presets")


def window_mean(time, value, begin, finish):
    """Time average of a node over the samples from begin to finish, over the span they cover."""
    inside = (time >= begin) & (time <= finish)
    if np.count_nonzero(inside) < 10:
        raise spice.SimulationError(f"fewer than ten samples in {begin * 1e9:.1f}..{finish * 1e9:.1f} ns")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def edge_frequency(edges, begin, end):
    """Mean frequency of the edges inside (begin, end]: their count less one over their span."""
    inside = edges[(edges > begin) & (edges <= end)]
    if inside.size < 2:
        raise spice.SimulationError(f"fewer than two edges in {begin * 1e9:.1f}..{end * 1e9:.1f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def tank_edges(data):
    """Rising zero crossings of the tank's differential voltage."""
    return crossings(data["time"], data["v(lp)"] - data["v(ln)"], 0.0, "rise")


def cycles_mean(time, value, edges, begin, finish):
    """Mean of a node over the whole tank cycles that lie inside begin..finish."""
    inside = edges[(edges >= begin) & (edges <= finish)]
    if inside.size < 2:
        raise spice.SimulationError(f"fewer than two tank edges in {begin * 1e9:.1f}..{finish * 1e9:.1f} ns")
    means = cycle_means(time, value, inside)
    return float(np.sum(means * np.diff(inside)) / (inside[-1] - inside[0]))


def window_drift(time, value, window, edges):
    """Mean of a node over the tank cycles in the last DRIFT_SPAN of a window less that over the first.

    The varactor gates swing about 1 V peak to peak at the tank's frequency. Over a span that
    holds a fraction of a cycle more or less, that swing moved their mean by up to about 1 mV,
    so each span is cut to whole tank cycles.
    """
    start, end = window
    return (cycles_mean(time, value, edges, end - DRIFT_SPAN, end)
            - cycles_mean(time, value, edges, start, start + DRIFT_SPAN))


def lock_point(time, tank, vctrl, vtune, window, target, block=LOCK_BLOCK):
    """vtune at which the tank runs at target, the local Kvco and the DC offset of vctrl above vtune,
    from an open-loop record whose vtune drifts over `window`.

    Over blocks of `block` tank cycles, the frequency is fitted as a line in vtune, and
    vctrl - vtune as an offset plus a term in vtune's slope, which carries the current that
    charges vtune's own capacitance through R3.
    """
    edges = crossings(time, tank, 0.0, "rise")
    edges = edges[(edges >= window[0]) & (edges <= window[1])][::block]
    if edges.size < 4:
        raise spice.SimulationError(f"only {edges.size} blocks of {block} tank cycles in the open-loop window")
    frequency = block / np.diff(edges)
    tuned = cycle_means(time, vtune, edges)
    offset = cycle_means(time, vctrl, edges) - tuned
    middle = 0.5 * (edges[1:] + edges[:-1])
    if np.ptp(tuned) < 0.5e-3:
        raise spice.SimulationError(f"vtune drifts only {np.ptp(tuned) * 1e3:.2f} mV over the open-loop window, "
                                    "too little for a local Kvco")
    kvco, intercept = np.polyfit(tuned, frequency, 1)
    slope = np.gradient(tuned, middle)
    (sink, _), *_ = np.linalg.lstsq(np.vstack([np.ones_like(slope), slope]).T, offset, rcond=None)
    return (target - intercept) / kvco, float(kvco), float(sink)


def check_bias_settled(name, data, windows):
    """Fail an open-loop run whose bias nodes move by more than BIAS_DRIFT over any window."""
    edges = tank_edges(data)
    for window in windows:
        for node in BIAS_SAVED:
            drift = window_drift(data["time"], data[node], window, edges)
            if abs(drift) > BIAS_DRIFT:
                raise spice.SimulationError(f"{name}: {node} moves {drift * 1e3:.1f} mV over "
                                            f"{window[0] * 1e9:.0f}..{window[1] * 1e9:.0f} ns, "
                                            "so the oscillator is not settled")


def lock_voltage(target, vlock, kvco, codes, word):
    """Correct the tuning run's lock voltage on the whole IP with the pump off.

    Returns the lock voltage of vtune; the charge that the tank's start pushed into the filter,
    as the voltage by which vctrl and vtune are preset below it so that they reach it once that
    charge has arrived; and the offset of C1 above vtune that carries the varactors' DC current
    through R3.
    """
    # Move the tuning run's lock voltage by the tuning run's Kvco
    folder, _ = run("open_loop_first", **codes, **word, vlock=vlock, stop=FIRST_OPEN_LOOP, saved=OPEN_LOOP_SAVED)
    data = read_raw(folder / "ip.raw", OPEN_LOOP_SAVED)
    check_bias_settled("first open loop", data, [INJECTION_WINDOW])
    oscillator = tank_edges(data)
    frequency = edge_frequency(oscillator, *INJECTION_WINDOW)
    tuned = window_mean(data["time"], data["v(xdut.vtune)"], *INJECTION_WINDOW)
    start = tuned + (target - frequency) / kvco
    print(f"# first open loop from {vlock:.5f} V: vtune {tuned:.5f} V, {(frequency / target - 1) * 1e6:+.0f} ppm; "
          f"second from {start:.5f} V", flush=True)

    # Run again from there, long enough for the varactors' DC current
    folder, _ = run("open_loop", **codes, **word, vlock=start, stop=OPEN_LOOP, saved=OPEN_LOOP_SAVED)
    data = read_raw(folder / "ip.raw", OPEN_LOOP_SAVED)
    check_bias_settled("open loop", data, [INJECTION_WINDOW, LOCK_WINDOW])

    # Take the tank's start charge once it has spread over C2 and C3
    means = {node: window_mean(data["time"], data[node], *INJECTION_WINDOW) for node in FILTER_CAPS}
    charge = sum(capacitance * (means[node] - start) for node, capacitance in FILTER_CAPS.items())
    injection = charge / (FILTER_CAPS["v(xdut.vctrl)"] + FILTER_CAPS["v(xdut.vtune)"])

    # Find the lock point of vtune and the varactors' DC offset from the later drift
    corrected, local, sink = lock_point(data["time"], data["v(lp)"] - data["v(ln)"], data["v(xdut.vctrl)"],
                                        data["v(xdut.vtune)"], LOCK_WINDOW, target)
    if not KVCO_AGREEMENT[0] * kvco <= local <= KVCO_AGREEMENT[1] * kvco:
        raise spice.SimulationError(f"open loop: local Kvco {local / 1e6:.1f} MHz/V against {kvco / 1e6:.1f} MHz/V "
                                    "from the tuning run")
    print(f"# open loop from {start:.5f} V: lock voltage of vtune {corrected:.5f} V by a local Kvco of "
          f"{local / 1e6:.1f} MHz/V; C1 above vtune by {sink * 1e3:.2f} mV in lock; tank start put "
          f"{charge * 1e15:.1f} fC into the filter, so vctrl and vtune start {injection * 1e3:.2f} mV low",
          flush=True)
    return corrected, injection, sink


def aligning_edge(time, divider, name):
    """Time of divider edge ALIGN_EDGE in a run's div_clk."""
    found = crossings(time, divider, 0.5 * spice.vdd(), "rise")
    if found.size < ALIGN_EDGE:
        raise spice.SimulationError(f"{name}: only {found.size} divider edges, fewer than {ALIGN_EDGE}")
    return found[ALIGN_EDGE - 1]


def divider_timing(name, vlock, injection, codes, word, sink=0.0, fast_until=FAST_RELEASE, raised=0.0):
    """Time of divider edge ALIGN_EDGE in an open-loop run from the presets at vlock.

    The dividers start from an operating point that changes with the presets: a few
    millivolts on vtune moved the divider edges by three oscillator cycles. A
    closed-loop run from the same presets is the same deck until its first reference
    or enable edge, so it repeats this edge.
    """
    folder, _ = run(name, **codes, **word, vlock=vlock, injection=injection, sink=sink, raised=raised,
                    stop=TIMING_RUN, saved=["v(div_clk)"], fast_until=fast_until)
    data = read_raw(folder / "ip.raw", ["v(div_clk)"])
    aligned = aligning_edge(data["time"], data["v(div_clk)"], name)
    print(f"# {name}: divider edge {ALIGN_EDGE} at {aligned * 1e9:.3f} ns from vtune {vlock:.5f} V", flush=True)
    return aligned


def check_alignment(name, time, divider, aligned):
    """Fail a closed-loop run whose divider edge ALIGN_EDGE is not where its timing run put it."""
    found = aligning_edge(time, divider, name)
    if abs(found - aligned) > ALIGN_TOLERANCE:
        raise spice.SimulationError(f"{name}: divider edge {ALIGN_EDGE} at {found * 1e9:.3f} ns, "
                                    f"{(found - aligned) * 1e12:+.0f} ps from its timing run")
