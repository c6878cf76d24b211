#!/usr/bin/env python3
"""Settling run with behavioural oscillator and dividers."""
import shutil
import sys

import numpy as np

import cosim
import ip
import spice
from measure import crossings, freq_error_ppm, read_raw, settle_time, tie

NINT, FRAC, SEED = 8, 26214, 0xACE1
RATIO = 4 * (NINT + FRAC / 2**20)
TARGET = RATIO * ip.REFERENCE
PERIOD = 4 / TARGET
DECK = spice.ROOT / "benches" / "settle.cir"
LOGIC = [spice.ROOT / "benches" / "behavioural" / name for name in ("mmd_counter.sv", "settle_logic.sv")]

OFFSET = 50e-3
RUN = 12e-6
WINDOW = 1e-6
SETTLE_BAND = 25e-12
TIME_STEP = 100e-12

# Open-loop run that checks the oscillator and times the divider
OPEN_RUN = 200e-9
OPEN_SKIP = 20e-9
# clk_i's crossings are interpolated between time points, the oscillator output's lie on straight ramps
OPEN_TIE_LIMIT = 8e-12
OPEN_SOURCE_LIMIT = 1e-12
OPEN_FREQUENCY_LIMIT = 0.5
# Counter delay of the open-loop run; the closed-loop run adds the rest of the fitted delay
PROBE_DELAY = 1e-12
ALIGN_TOLERANCE = 20e-12
DELAY_TOLERANCE = 10e-12

# Runaway watch of the closed-loop run, checked by the deck's control block
# It arms at 250 times the +-20 ppm row, well above the 50 mV preset's own offset (about 1,900 ppm at
# tt), so that a clean run is never paused: every pause and resume moves the later time steps.
WATCH_LIMIT = 5000e-6
# A correct loop is back within a few hundred ppm by then: in the clean-clone CI run of 2c50669 the
# closed-loop runs stayed within 651 ppm of their end from 0.5 us on at every corner, where the
# swapped pump of the updn_swap fault was beyond 5,000 ppm from 0.1 us on. A watch that ends the
# run at 1 us rather than 3 us saves two thirds of a runaway's closed-loop run.
WATCH_FROM = 0.5e-6
WATCH_WINDOW = 0.5e-6
# A stop condition met at the run's last point does not pause it
FINISHED = 1e-12

BIAS_LIMIT = 2e-3
# Reference edge from which the bias is judged
BIAS_FROM = 10
BIAS_NODES = ["v(nbias)", "v(pbias)", "v(iref_cp)"]
# Filter nodes that the deck presets (.ic in settle.cir)
FILTER_NODES = ["v(vctrl)", "v(xfilter.zero)", "v(vtune)"]
SAVED = ["v(clock_source)", "v(clk_i)", "v(div_clk)", "v(ref_clk)", "v(vctrl)", "v(vtune)", "v(xfilter.zero)", "v(osc_ghz)",
         *BIAS_NODES]


def lock_voltage(levels, frequencies, target):
    """Tuning voltage at which a band of the clamped linear oscillator reaches the target."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.shape != frequencies.shape or levels.size < 2:
        raise ValueError("levels and frequencies must be two or more values of one length")
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError(f"frequency must rise with vtune: {frequencies}")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError(f"target {target / 1e9:.4f} GHz outside the band, "
                         f"{frequencies[0] / 1e9:.4f}..{frequencies[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, frequencies, levels))


def edge_delays(clock, divider):
    """Delay of each divider edge from the nearest clock edge, either side."""
    clock = np.asarray(clock, dtype=float)
    divider = np.asarray(divider, dtype=float)
    if clock.size < 2 or divider.size < 1:
        raise ValueError("clock and divider edges are needed")
    divider = divider[divider > clock[0]]
    if divider.size == 0:
        raise ValueError("no divider edge after the first clock edge")
    divider = divider[divider < clock[-1]]
    if divider.size == 0:
        raise ValueError("no divider edge inside the clock's edges")
    after = np.searchsorted(clock, divider, side="left")
    early = divider - clock[after - 1]
    late = divider - clock[after]
    return np.where(np.abs(early) <= np.abs(late), early, late)


def tie_spread(edges):
    """Peak-to-peak time-interval error of edges against their own regression period."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise ValueError(f"{edges.size} edges, at least 3 needed")
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    return float(np.ptp(edges - (intercept + slope * index)))


def cycle_spread(time, value, edges):
    """Largest less smallest mean of a node over the periods between successive edges."""
    if len(edges) < 3:
        raise ValueError("at least three edges are needed")
    means = ip.cycle_means(np.asarray(time), np.asarray(value), np.asarray(edges))
    return float(np.ptp(means))


def fitted(folder):
    """Taps, oscillator and divider delay from the block benches at this corner."""
    import block_fit as fit
    taps = fit.taps(folder)
    oscillator = fit.oscillator(folder, taps_found=taps)
    divider = fit.dividers(folder)
    print(f"# oscillator table, step response and divider delay fitted by benches/block_fit.py from this run's "
          f"block decks at {spice.corner()}", flush=True)
    return taps, oscillator, divider.delay


def calibrate(taps, oscillator):
    """Band and trim as the calibration sets them on the fitted table."""
    from model import calibration

    def counts(band, level):
        return calibration.ideal_count(oscillator.band_frequency(band, taps[level]))

    return calibration.calibrate(counts, NINT, FRAC)


def table_lines(oscillator, band):
    levels, frequencies = oscillator.levels, oscillator.frequency[band]
    step = oscillator.step
    # Give a dropped slow part the fast time constant, so that its node still has a finite one
    tau_slow = step.tau_slow if step.slow_share > 0 and step.tau_slow > 0 else step.tau_fast
    return [".param " + " ".join(f"l{index}={level:.6f}" for index, level in enumerate(levels)),
            ".param " + " ".join(f"f{index}={value:.6e}" for index, value in enumerate(frequencies)),
            f".param tau_fast={step.tau_fast:.4e} tau_slow={tau_slow:.4e} slow_share={step.slow_share:.5f}"]


def spice_number(value):
    """A value as the control block's $& substitution prints it, to six significant digits."""
    return float(f"{value:.6g}")


def watch_levels(target):
    """Frequencies in GHz above and below which the runaway watch arms."""
    if not target > 0:
        raise ValueError(f"target must be positive, got {target}")
    return spice_number(target * (1 + WATCH_LIMIT) * 1e-9), spice_number(target * (1 - WATCH_LIMIT) * 1e-9)


def watch(time, ghz, *, high, low, since, stop, window=WATCH_WINDOW):
    """Sample at which the deck's runaway watch ends the run, or None when it lets the run finish.

    The watch arms when osc_ghz leaves the band between low and high, waits until `since`, and ends
    the run when the frequency has stayed out on the same side for a whole window and is no nearer
    the target at the window's end than at its start. A return into the band rearms it.
    """
    time = np.asarray(time, dtype=float)
    ghz = np.asarray(ghz, dtype=float)
    if time.ndim != 1 or time.shape != ghz.shape or time.size < 2:
        raise ValueError(f"time and osc_ghz must be 1-D of one length, got {time.shape} and {ghz.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(ghz))):
        raise ValueError("time or osc_ghz holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if not (low < high and window > 0):
        raise ValueError(f"watch band {low}..{high} GHz or window {window} s is not valid")
    outside = (ghz > high).astype(int) - (ghz < low)

    # Step from one pause of the control block to the next
    state, side, level, end = 0, 0, 0.0, 0.0
    found = np.flatnonzero(outside != 0)
    while found.size:
        pause = found[0]
        if time[pause] >= stop - FINISHED:
            return None
        if state == 0:
            side = outside[pause]
        if outside[pause] != side:
            state = 0
        elif time[pause] < since:
            state, end = 1, since
        else:
            if state == 2 and side * (ghz[pause] - level) >= 0:
                return int(pause)
            state, level, end = 2, ghz[pause], spice_number(time[pause] + window)
        later = slice(pause + 1, None)
        if state == 0:
            found = pause + 1 + np.flatnonzero(outside[later] != 0)
        else:
            found = pause + 1 + np.flatnonzero((time[later] > end) | (outside[later] != side))
    return None


def setting(*, band, trim, preset, oscillator, image, delay, stop, pulses, enable_at, watch_from):
    """The include that settle.cir reads."""
    enable = [(enable_at, 2 * stop)] if enable_at is not None else []
    high, low = watch_levels(TARGET)
    lines = ["* Setting of one settling run",
             f'.include "{spice.environment_file("SIGNOFF_HEADER")}"',
             f'.include "{spice.environment_file("SIGNOFF_NETLIST")}"',
             *(f"rband{bit} band{bit} {'VDD' if level else '0'} 1" for bit, level in enumerate(ip.bits(band, 4))),
             *(f"rtrim{bit} trim{bit} {'VDD' if level else '0'} 1" for bit, level in enumerate(ip.bits(trim, 5))),
             *table_lines(oscillator, band),
             f".param vctrl0={preset:.6f} vzero0={preset:.6f} vtune0={preset:.6f}",
             f".param tstep={TIME_STEP:.4g} tstop={stop:.6g}",
             ".csparam tstop={tstop}",
             f".csparam watch_high={high:.6g} watch_low={low:.6g} watch_from={watch_from:.6g} "
             f"watch_window={WATCH_WINDOW:.6g}",
             f'.model logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={cosim.RTL_DELAY:g}',
             f".model divider_delay d_buffer rise_delay={delay:.4e} fall_delay={delay:.4e}",
             f"vref_source ref_source 0 pwl({ip.pulse_pwl(pulses, stop)})",
             f"venable_source enable_source 0 pwl({ip.pulse_pwl(enable, stop)})",
             ".save " + " ".join(SAVED)]
    return "\n".join(lines) + "\n"




def logic_image(folder):
    """Compile the modulator's wrapper and the divider into one image."""
    wrapper = cosim.build(folder, NINT, FRAC, SEED).with_suffix(".v")
    return cosim._compile([cosim.RTL, wrapper, *LOGIC], folder / "settle_logic.vvp", "settle_logic")


def run(name, *, stop, pulses=(), enable_at=None, watch_from=None, delay, **codes):
    """Run settle.cir in its own folder and return the folder and the log.

    Without watch_from the runaway watch never ends the run.
    """
    folder = spice.run_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_settings()
    image = logic_image(folder)
    (folder / "setting.inc").write_text(setting(image=image, delay=delay, stop=stop, pulses=pulses,
                                                enable_at=enable_at,
                                                watch_from=stop if watch_from is None else watch_from,
                                                **codes))
    shutil.copy(DECK, folder / "settle.cir")
    # The closed-loop run took 1,455 s of ngspice at tt under CI's full load, so the
    # guard sits just under the bench's own 60 minutes.
    return folder, spice.run_deck(folder, "settle.cir", minutes=50)


def clock_edges(data):
    return crossings(data["time"], data["v(clk_i)"], 0.5 * spice.vdd(), "rise")


def source_edges(data):
    return crossings(data["time"], data["v(clock_source)"], 0.5 * spice.vdd(), "rise")


def divider_edges(data):
    return crossings(data["time"], data["v(div_clk)"], 0.5 * spice.vdd(), "rise")


def check_presets(data, preset):
    """Fail a run whose filter nodes do not start at the preset."""
    ip.check_presets(data, {node: preset for node in FILTER_NODES})


def open_loop(codes, expected):
    """Pump off at the presets: check the oscillator against its control and time the divider."""
    folder, _ = run("open_loop", stop=OPEN_RUN, delay=PROBE_DELAY, **codes)
    data = read_raw(folder / "settle.raw", SAVED)
    check_presets(data, codes["preset"])
    clock = clock_edges(data)
    clock = clock[clock > OPEN_SKIP]
    source = source_edges(data)
    source = source[source > OPEN_SKIP]
    spread = tie_spread(clock)
    source_spread = tie_spread(source)
    commanded = 1e9 * ip.window_mean(data["time"], data["v(osc_ghz)"], OPEN_SKIP, OPEN_RUN)
    error = freq_error_ppm(source, 4 / commanded)
    vtune = ip.window_mean(data["time"], data["v(vtune)"], OPEN_SKIP, OPEN_RUN)
    print(f"# open loop: vtune {(vtune - codes['preset']) * 1e3:+.3f} mV from its preset, oscillator "
          f"{(commanded / expected - 1) * 1e6:+.2f} ppm from the table at the preset", flush=True)
    divider = divider_edges(data)
    chain = float(np.median(edge_delays(clock, divider[divider > OPEN_SKIP])))
    print(f"# open loop: oscillator output {error:+.3f} ppm from its commanded f/4, TIE spread "
          f"{source_spread * 1e12:.3f} ps; clk_i TIE spread {spread * 1e12:.2f} ps over {clock.size} edges; "
          f"clk_i to div_clk {chain * 1e12:.1f} ps with the counter's buffer at {PROBE_DELAY * 1e12:.0f} ps",
          flush=True)
    if spread > OPEN_TIE_LIMIT or source_spread > OPEN_SOURCE_LIMIT:
        raise spice.SimulationError("open loop: the TIE spreads at a constant vtune")
    if abs(error) > OPEN_FREQUENCY_LIMIT:
        raise spice.SimulationError(f"open loop: the oscillator is {error:+.1f} ppm from its commanded frequency")
    if divider.size < ip.ALIGN_EDGE:
        raise spice.SimulationError(f"open loop: only {divider.size} divider edges")
    return spread, error, chain, divider[ip.ALIGN_EDGE - 1]



def settling(edges, error, start, last):
    """Settling time, or the run's length after the start when the output is still outside the band at its end.

    A loop that never settles (the UP/DN swap, for one) must still give a figure that fails its row,
    so the run's length stands in as a lower bound.
    """
    final = error[(edges >= last[0]) & (edges <= last[1])]
    if final.size and abs(error[-1] - final.mean()) > SETTLE_BAND:
        print(f"# the output is {abs(error[-1] - final.mean()) * 1e12:.0f} ps from its final mean at the end of "
              f"the run, so it never settled; settle_us is the run's length after the start, a lower bound",
              flush=True)
        return float(edges[-1] - start)
    return settle_time(edges, error, start, SETTLE_BAND, last)


def runaway_check(data, log, start, since, stop):
    """Check the runaway watch's verdict against the run's own osc_ghz; return where it ended the run, or None.

    The deck stops a run that has run away and says so in its log. The same rule is replayed here
    on the saved samples, so that a run cut short for any other reason fails.
    """
    time, ghz = data["time"], data["v(osc_ghz)"]
    high, low = watch_levels(TARGET)
    stopped = watch(time, ghz, high=high, low=low, since=spice_number(since), stop=spice_number(stop))
    said = "runaway watch: stopped" in log
    short = time[-1] < stop - TIME_STEP

    # Report what the watch saw
    error = (ghz * 1e9 / TARGET - 1) * 1e6
    held = time >= since
    worst = int(np.argmax(np.abs(error[held])))
    armed = np.flatnonzero((ghz > high) | (ghz < low))
    print(f"# runaway watch at +-{WATCH_LIMIT * 1e6:.0f} ppm: osc_ghz {error[0]:+.0f} ppm at the start, "
          f"{float(np.interp(since, time, error)):+.0f} ppm at {WATCH_FROM * 1e6:.1f} us after reference edge 0, "
          f"at most {error[held][worst]:+.0f} ppm after it (at {(time[held][worst] - start) * 1e6:.3f} us); "
          + (f"armed first at {(time[armed[0]] - start) * 1e6:.3f} us" if armed.size else "never armed"),
          flush=True)

    if stopped is None and not said and not short:
        return None
    if stopped is None or not said or not short or stopped != time.size - 1:
        raise spice.SimulationError(f"settle: the run ends at {time[-1] * 1e6:.4f} us of {stop * 1e6:.4f} us, "
                                    f"the log {'reports' if said else 'has no'} runaway, and the watch's rule "
                                    f"{'stops at sample ' + str(stopped) if stopped is not None else 'never stops'}")
    print(f"# the runaway watch ended the run early at {(time[-1] - start) * 1e6:.3f} us after reference edge 0: "
          f"osc_ghz had stayed {error[-1]:+.0f} ppm off, beyond +-{WATCH_LIMIT * 1e6:.0f} ppm, for "
          f"{WATCH_WINDOW * 1e6:.1f} us without pulling back", flush=True)
    return float(time[-1])


def main(source=fitted):
    folder = spice.run_folder()
    target = TARGET
    print(f"# settle at {spice.corner()}: one word and dither seed in ngspice, N = {RATIO:.6f} "
          f"(Nint {NINT}, F {FRAC}, seed 0x{SEED:04X}), target {target / 1e9:.6f} GHz", flush=True)

    # Fit the oscillator and dividers, then calibrate on the fitted table
    taps, oscillator, fitted_delay = source(folder)
    result = calibrate(taps, oscillator)
    if result.cal_fail:
        raise spice.SimulationError(f"calibration fails on the fitted table: band {result.band}, "
                                    f"dcount {result.dcount}")
    band, trim = result.band, result.trim
    vlock = lock_voltage(oscillator.levels, oscillator.frequency[band], target)
    kvco = oscillator.slope(band, vlock)
    preset = vlock + OFFSET
    expected = oscillator.band_frequency(band, preset)
    print(f"# band {band}, trim {trim}, dcount {result.dcount}, lock at {vlock:.4f} V, local Kvco "
          f"{kvco / 1e6:.1f} MHz/V; preset {preset:.4f} V, {(expected / target - 1) * 1e6:+.0f} ppm; "
          f"taps {taps['vlo']:.4f} {taps['vmid']:.4f} {taps['vhi']:.4f} V; divider delay "
          f"{fitted_delay * 1e12:.1f} ps", flush=True)
    codes = {"band": band, "trim": trim, "preset": preset, "oscillator": oscillator}

    # Check the behavioural oscillator and time the divider with the loop open
    spread, error, chain, probe_edge = open_loop(codes, expected)
    delay = fitted_delay - chain + PROBE_DELAY
    if delay < PROBE_DELAY:
        raise spice.SimulationError(f"fitted divider delay {fitted_delay * 1e12:.0f} ps is shorter than the "
                                    f"bench's own {chain * 1e12:.0f} ps")
    aligned = probe_edge + delay - PROBE_DELAY

    # Close the loop with the reference placed as the bleed's lock point asks
    offset = ip.reference_offset(NINT, FRAC, SEED, int(RUN * ip.REFERENCE) + 20, folder)
    start = aligned + offset
    stop = start + RUN
    pulses = ip.reference_pulses(aligned, offset, stop)
    enable_at = start - ip.ENABLE_LEAD
    print(f"# reference edge 0 at {start * 1e9:.3f} ns, pump on at {enable_at * 1e9:.3f} ns, "
          f"run to {stop * 1e6:.4f} us", flush=True)
    since = start + WATCH_FROM
    run_folder, log = run("settle", stop=stop, pulses=pulses, enable_at=enable_at, watch_from=since,
                          delay=delay, **codes)
    seconds, points = spice.usage(log)
    data = read_raw(run_folder / "settle.raw", SAVED)
    check_presets(data, codes["preset"])
    ended = runaway_check(data, log, start, since, stop)
    end = stop if ended is None else ended

    # Check the divider edge that placed the reference
    divider = divider_edges(data)
    if divider.size < ip.ALIGN_EDGE or abs(divider[ip.ALIGN_EDGE - 1] - aligned) > ALIGN_TOLERANCE:
        raise spice.SimulationError("settle: the divider edge that places the reference moved from the "
                                    "open-loop run")
    clock = clock_edges(data)
    measured_delay = float(np.median(edge_delays(clock, divider) % PERIOD))
    if abs(measured_delay - fitted_delay) > DELAY_TOLERANCE:
        raise spice.SimulationError(f"settle: clk_i to div_clk {measured_delay * 1e12:.1f} ps against the fitted "
                                    f"{fitted_delay * 1e12:.1f} ps")

    # Check the bias over the closed loop, cycle by cycle
    reference = ip.reference_edges(data)
    drift = {}
    for node in BIAS_NODES:
        drift[node] = cycle_spread(data["time"], data[node], reference[BIAS_FROM:])
        print(f"# {node} spans {drift[node] * 1e3:.2f} mV from reference edge {BIAS_FROM} to the end, "
              f"reference cycle means", flush=True)

    # Measure the oscillator's output against the exact target period
    last = (end - WINDOW, end)
    output = source_edges(data)
    after = output[output >= start]
    spice.figure("freq_error_ppm", freq_error_ppm(output, PERIOD, last))
    if ended is not None:
        print(f"# freq_error_ppm is taken over the last microsecond simulated, to {(end - start) * 1e6:.3f} us; "
              f"settle_us is the run's full length, {RUN * 1e6:.1f} us", flush=True)
        settled = RUN
    else:
        settled = settling(after, tie(after, PERIOD), start, last)
    vtune = data["v(vtune)"][data["time"] > last[0]]
    print(f"# vtune over the last microsecond {vtune.mean():.4f} V, {np.ptp(vtune) * 1e3:.1f} mV p-p; "
          f"clk_i to div_clk {measured_delay * 1e12:.1f} ps", flush=True)
    print(f"# settling run: {points} time points in {seconds:.0f} s of CPU", flush=True)
    spice.figure("settle_us", settled * 1e6)
    spice.figure("band", band)
    spice.figure("trim", trim)
    spice.figure("lock_v", vlock)
    spice.figure("kvco_local_mhz_per_v", kvco / 1e6)
    spice.figure("open_tie_pp_ps", spread * 1e12)
    spice.figure("open_error_ppm", error)
    spice.figure("divider_delay_ps", measured_delay * 1e12)
    for node in BIAS_NODES:
        spice.figure(f"{node[2:-1]}_span_mv", drift[node] * 1e3)
    spice.figure("cpu_s", seconds)
    spice.figure("cpu_ms_per_point", seconds / points * 1e3)
    for node in BIAS_NODES:
        if drift[node] > BIAS_LIMIT:
            raise spice.SimulationError(f"{node} moves {drift[node] * 1e3:.1f} mV over the run")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError, ImportError) as error:
        print(f"settle bench error: {error}", file=sys.stderr)
        sys.exit(1)
