#!/usr/bin/env python3
"""Ten reference cycles of the whole transistor IP started in lock: count, correction and power."""
import re
import sys

import numpy as np
from scipy.optimize import least_squares

import cosim
import ip
import spice
import tuning
from measure import common_grid, correction_ratio, count_error, crossings, read_ac, read_raw
from measure.incycle import filter_response, pump_output

NINT, FRAC, SEED = 8, 26214, 0xACE1
SHIFT = 100e-12
CYCLES = 10
# Enable the pump just before reference edge 0, and count from edge 4
ENABLE_EDGE = 0
COUNT_EDGE = 4
# Reference cycles after the enable over which its effect on iref and vctrl is judged
ENABLE_CYCLES = COUNT_EDGE
# Open the pump's gate-line bypass half a cycle after reference edge 2, in lock
RELEASE_EDGE = 2.5
FILTERED_LINES = ["v(xdut.xcp.ireff)", "v(xdut.xcp.nbiasf)", "v(xdut.xcp.nbleedf)"]
ERROR_SAMPLES = 400
# A run is in lock when it holds the target within 300 ppm and the divider does not drift
PREMISE_PPM = 300
PREMISE_DRIFT = 100e-12
NOMINAL = {"R1": 16.65e3, "C1": 123e-12, "C2": 4.7e-12, "R3": 10e3, "C3": 1.33e-12}

# Drain currents of the pump's switches on vctrl, with the sign that makes each a current into vctrl
# The kit's PMOS reports [id] out of its drain and its NMOS into it.
PUMP_SWITCHES = {"xmsu": ("pfet", 1), "xmsd": ("nfet", -1), "xmsb": ("nfet", -1)}


def pump_devices(instance, raw=False):
    """Probe names of the pump's output devices; a raw file names each saved one i(probe)."""
    form = "i({})" if raw else "{}"
    return {form.format(f"@m.{instance}.{name}.msky130_fd_pr__{kind}_01v8[id]"): sign
            for name, (kind, sign) in PUMP_SWITCHES.items()}


PROBED = ["v(lp)", "v(ln)", "v(div_clk)", "v(ref_clk)", "v(xdut.vctrl)", "v(xdut.up)", "v(xdut.dn)",
          "v(xdut.iref_cp)", *FILTERED_LINES, "v(m0)", "v(m1)", "v(m2)", "v(m3)", "i(vip)"]
SAVED = [*PROBED, *pump_devices("xdut.xcp")]
READ = [*PROBED, *pump_devices("xdut.xcp", raw=True)]


def impedance(network, frequency):
    """Impedance at vctrl of R1-C1 in parallel with C2 and with R3 into C3."""
    s = 2j * np.pi * frequency
    branch1 = network["R1"] + 1 / (s * network["C1"])
    branch3 = network["R3"] + 1 / (s * network["C3"])
    return 1 / (1 / branch1 + s * network["C2"] + 1 / branch3)


def filter_network():
    """R1, C1, C2, R3 and C3 of the loop filter at this corner, fitted to its AC impedance."""
    deck = spice.deck_head("loop filter impedance") + """
iin 0 vctrl dc 0 ac 1
xfilter vctrl vtune 0 loop_filter
* Give the operating point a path to ground, far above the filter's impedance at 1 kHz
rdc vctrl 0 1e12
.control
ac dec 20 1k 300Meg
set filetype=binary
write filter.raw v(vctrl)
quit
.endc
.end
"""
    spice.run(deck, "filter")
    run = read_ac(spice.run_folder() / "filter.raw", ["v(vctrl)"])
    names = list(NOMINAL)

    def residual(logs):
        model = impedance(dict(zip(names, np.exp(logs))), run["frequency"])
        relative = model / run["v(vctrl)"] - 1
        return np.concatenate([relative.real, relative.imag])

    fit = least_squares(residual, np.log([NOMINAL[name] for name in names]))
    worst = np.max(np.abs(residual(fit.x)))
    if worst > 0.02:
        raise spice.SimulationError(f"the loop filter fits its network only within {worst:.1%}")
    return dict(zip(names, np.exp(fit.x)))


def pump_current(trim, vctrl):
    """Currents that UP adds into vctrl and that the bleed takes from it at this corner,
    with the bias block as reference."""
    trim_nodes = " ".join("VDD" if level else "0" for level in ip.bits(trim, 5))
    probes = [*pump_devices("xpump_on"), *pump_devices("xpump_off")]
    deck = spice.deck_head("pump current") + f"""
vdd_ip VDD 0 {{vdd}}
xbias_on VDD 0 VDD nbias_on pbias_on iref_on vlo_on vmid_on vhi_on vvar_on bias
xpump_on VDD 0 VDD 0 0 VDD iref_on {trim_nodes} VDD 0 out_on cp
von out_on 0 {vctrl:.5f}
xbias_off VDD 0 VDD nbias_off pbias_off iref_off vlo_off vmid_off vhi_off vvar_off bias
xpump_off VDD 0 0 VDD 0 VDD iref_off {trim_nodes} VDD 0 out_off cp
voff out_off 0 {vctrl:.5f}
.control
save all {" ".join(probes)}
op
print i(von) i(voff)
{"".join(f"print {name}{chr(10)}" for name in probes)}quit
.endc
.end
"""
    log = spice.run(deck, "pump")
    values = {name: float(value) for name, value in re.findall(r"^i\((von|voff)\)\s*=\s*(\S+)", log, flags=re.M)}
    if set(values) != {"von", "voff"}:
        raise spice.SimulationError("the pump operating point printed no currents")

    # Check the device probes that the in-lock runs read against the sources' currents
    currents = spice.printed(log, probes)
    for state, source in (("on", "von"), ("off", "voff")):
        summed = sum(sign * currents[name] for name, sign in pump_devices(f"xpump_{state}").items())
        if abs(summed - values[source]) > 0.01 * abs(values[source]):
            raise spice.SimulationError(f"pump {state}: its output devices carry {summed * 1e6:.3f} uA into vctrl, "
                                        f"its source {values[source] * 1e6:.3f} uA")
    print(f"# pump output devices match their sources: {values['von'] * 1e6:.3f} and {values['voff'] * 1e6:.3f} uA",
          flush=True)
    # A source's current is taken through it from its positive node, so current the pump pushes out reads positive
    return values["von"] - values["voff"], -values["voff"]


def moduli(run, div_edges, vdd):
    """The modulus of each divider cycle: the word standing 1 ns before the edge that starts it."""
    word = sum((run[f"v(m{bit})"] > 0.5 * vdd).astype(int) << bit for bit in range(4))
    return [int(word[np.searchsorted(run["time"], edge - 1e-9)]) for edge in div_edges]


def pump_charge(run, start, current, vdd, bleed=0.0):
    """vctrl, the pump's measured output current and the current the detector asks for,
    Ip*(UP - DN) - bleed, from `start` on."""
    keep = run["time"] >= start
    up = (run["v(xdut.up)"][keep] > 0.5 * vdd).astype(float)
    down = (run["v(xdut.dn)"][keep] > 0.5 * vdd).astype(float)
    return {"time": run["time"][keep], "vctrl": run["v(xdut.vctrl)"][keep],
            "pump": pump_output(run, pump_devices("xdut.xcp", raw=True))[keep],
            "detector": current * (up - down) - bleed}


def up_widths(run, start, stop, vdd):
    """Widths of the UP pulses that start inside (start, stop)."""
    rises = crossings(run["time"], run["v(xdut.up)"], 0.5 * vdd, "rise")
    falls = crossings(run["time"], run["v(xdut.up)"], 0.5 * vdd, "fall")
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size < 1:
        raise spice.SimulationError("no UP pulse in the counted cycles")
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size < 1:
            raise spice.SimulationError(f"the UP pulse from {rise * 1e9:.2f} ns never ends")
        widths.append(after[0] - rise)
    return np.array(widths)


def main():
    vdd = spice.vdd()
    ratio = ip.PRESCALE * (NINT + FRAC / 2**20)
    target = ratio * ip.REFERENCE
    word = {"nint": NINT, "frac": FRAC, "seed": SEED}
    print(f"# incycle at {spice.corner()}: N = {ratio:.6f}, target {target / 1e9:.6f} GHz", flush=True)

    # Set band, trim and the lock voltage as the calibration would
    tuned = tuning.tune(target, vdd)
    trim = tuning.trim_code(ratio, tuned["dcount"])
    codes = {"band": tuned["band"], "trim": trim}
    print(f"# band {tuned['band']}, trim {trim}, vlock {tuned['vlock']:.4f} V", flush=True)
    network = filter_network()
    current, bleed = pump_current(trim, tuned["vlock"])
    print("# filter " + " ".join(f"{name} {value:.4g}" for name, value in network.items()) +
          f", pump {current * 1e6:.2f} uA, bleed {bleed * 1e6:.2f} uA", flush=True)

    # Correct the lock voltage on the whole IP with the pump off, and time the divider
    deviation = cosim.divider_deviation(spice.run_folder(), NINT, FRAC, SEED, ip.ALIGN_EDGE, 40) / ip.REFERENCE
    vlock, injection, sink = ip.lock_voltage(target, tuned["vlock"], tuned["kvco_local"], codes, word)
    lag = ip.sink_lag(sink, trim, vdd)
    offset = ip.reference_offset(NINT, FRAC, SEED, 40, spice.run_folder(), lag)
    print(f"# divider lags {lag * 1e12:.1f} ps more for the varactors' DC current", flush=True)
    aligned = ip.divider_timing("timing", vlock, injection, codes, word, sink, fast_until=2 * ip.TIMING_RUN)
    enable_at = aligned + offset + ENABLE_EDGE / ip.REFERENCE - ip.ENABLE_LEAD
    release_at = aligned + offset + RELEASE_EDGE / ip.REFERENCE
    if release_at < ip.TIMING_RUN:
        raise spice.SimulationError(f"the bypass opens at {release_at * 1e9:.1f} ns, inside the timing run")
    count_from = aligned + offset + COUNT_EDGE / ip.REFERENCE
    stop = aligned + offset + (COUNT_EDGE + CYCLES + 1) / ip.REFERENCE + 2e-9

    # Run on time, early and late
    runs = {}
    for name, shift in (("on_time", 0.0), ("early", -SHIFT), ("late", SHIFT)):
        pulses = ip.reference_pulses(aligned, offset + shift, stop)
        folder, log = ip.run(name, **codes, **word, vlock=vlock, injection=injection, sink=sink, stop=stop, saved=SAVED,
                             pulses=pulses, enable_at=enable_at, fast_until=release_at)
        runs[name] = read_raw(folder / "ip.raw", READ)
        ip.check_alignment(name, runs[name]["time"], runs[name]["v(div_clk)"], aligned)
        if name == "on_time":
            seconds, points = spice.usage(log)

    # Count oscillator cycles over ten divider cycles in each run
    for name, run in runs.items():
        oscillator = crossings(run["time"], run["v(lp)"] - run["v(ln)"], 0.0, "rise")
        divider = crossings(run["time"], run["v(div_clk)"], 0.5 * vdd, "rise")
        reference = ip.reference_edges(run)
        bounds = divider[divider > count_from][:CYCLES + 1]
        if bounds.size < CYCLES + 1:
            raise spice.SimulationError(f"{name}: only {bounds.size} divider edges after reference edge {COUNT_EDGE}")
        check_premise(name, oscillator, bounds, reference, target, deviation[COUNT_EDGE:COUNT_EDGE + CYCLES + 1])
        loaded = moduli(run, bounds[:-1], vdd)
        print(f"# {name}: moduli {loaded}", flush=True)
        spice.figure("count_error", count_error(oscillator, bounds, loaded, CYCLES, ip.PRESCALE))
        if name == "on_time":
            tenth = bounds[-1]
            inside = (run["time"] >= bounds[0]) & (run["time"] <= bounds[-1])
            power = -np.trapezoid(run["i(vip)"][inside], run["time"][inside]) / (bounds[-1] - bounds[0]) * vdd
            widths = up_widths(run, bounds[0], bounds[-1], vdd)
            print(f"# {name}: mean UP width {widths.mean() * 1e9:.3f} ns over {widths.size} counted cycles, "
                  f"{widths.mean() * ip.REFERENCE:.3f} of a reference period", flush=True)
            report_enable(run, enable_at, reference[:ENABLE_CYCLES + 1], reference[-ENABLE_CYCLES - 1:],
                          current, bleed, network, vdd)
            report_release(run, release_at, bounds[0], reference[-1], current, bleed, network, vdd)

    # Compare the vctrl difference with the filter's response to the measured pump charge difference
    time, early, late = common_grid(pump_charge(runs["early"], enable_at, current, vdd),
                                    pump_charge(runs["late"], enable_at, current, vdd))
    at = tenth + 2e-9
    ratio_found = correction_ratio(time, early["vctrl"], late["vctrl"], early["pump"], late["pump"], network, at)
    ratio_detector = correction_ratio(time, early["vctrl"], late["vctrl"], early["detector"], late["detector"],
                                      network, at)
    difference = np.interp(at, time, early["vctrl"]) - np.interp(at, time, late["vctrl"])
    print(f"# vctrl early less late at {at * 1e9:.2f} ns: {difference * 1e3:.3f} mV; ratio to the detector's "
          f"time times the DC current {ratio_detector:.4f}", flush=True)
    spice.figure("correction_ratio", ratio_found)
    spice.figure("power_mw", power * 1e3)
    spice.figure("cpu_ms_per_point", seconds / points * 1e3)


def window_error(oscillator, bounds, target):
    """Oscillator frequency over the divider cycles that `bounds` enclose, in ppm of target."""
    return (ip.edge_frequency(oscillator, bounds[0], bounds[-1]) / target - 1) * 1e6


def report_enable(run, enable_at, first, last, current, bleed, network, vdd):
    """Print how far the pump's enable moves iref and vctrl in one run.

    iref is judged by its reference-cycle means after the enable against its mean over the
    cycle before it. vctrl is judged by the filter's response to the pump's current error
    (measured output less Ip*(UP - DN) - bleed) over the cycles `first` after the enable,
    beside the same over the cycles `last`, in lock, so the modulator's own ripple is left out.
    """
    before = ip.window_mean(run["time"], run["v(xdut.iref_cp)"], enable_at - 1 / ip.REFERENCE, enable_at)
    means = ip.cycle_means(run["time"], run["v(xdut.iref_cp)"], np.concatenate(([enable_at], first)))
    iref_move = means[np.argmax(np.abs(means - before))] - before
    charge = pump_charge(run, run["time"][0], current, vdd, bleed)
    error = charge["pump"] - charge["detector"]
    moves = {}
    for label, (begin, finish) in (("enable", (enable_at, first[-1])), ("lock", (last[0], last[-1]))):
        inside = (charge["time"] >= begin) & (charge["time"] <= finish)
        moves[label] = vctrl_error(charge["time"][inside], error[inside], network)
    print(f"# pump enable: iref moves {iref_move * 1e3:+.3f} mV in its cycle means over {first.size - 1} cycles; "
          f"the pump's current error moves vctrl by at most {moves['enable'] * 1e3:+.3f} mV over those cycles "
          f"and {moves['lock'] * 1e3:+.3f} mV over the last {last.size - 1} cycles, so the enable adds "
          f"{(abs(moves['enable']) - abs(moves['lock'])) * 1e3:+.3f} mV", flush=True)
    return iref_move, moves


def report_release(run, release_at, until, lock_end, current, bleed, network, vdd):
    """Print how far opening the bypass moves the filtered gate lines and vctrl in one run.

    Each line is judged by its means over whole reference cycles after the release against
    its mean over the cycle before it, so each mean holds one UP pulse. vctrl is judged as at
    the enable, by the filter's response to the pump's current error from the release to `until`,
    beside the same over as long a span in lock ending at `lock_end`, so the lock's own
    cycles are left out of the release's share.
    """
    period = 1 / ip.REFERENCE
    cycles = int((run["time"][-1] - release_at) / period)
    if cycles < 1:
        raise spice.SimulationError("no whole reference cycle after the bypass opens")
    edges = release_at + period * np.arange(cycles + 1)
    moves = {}
    for node in FILTERED_LINES:
        before = ip.window_mean(run["time"], run[node], release_at - period, release_at)
        after = ip.cycle_means(run["time"], run[node], edges) - before
        moves[node] = float(after[np.argmax(np.abs(after))])

    # Compare vctrl's response after the release with as long a span in lock
    span = until - release_at
    if not span > 0 or lock_end - span < until:
        raise spice.SimulationError(f"no span in lock as long as the {span * 1e9:.1f} ns after the release")
    charge = pump_charge(run, run["time"][0], current, vdd, bleed)
    error = charge["pump"] - charge["detector"]
    spans = {}
    for label, (begin, finish) in (("release", (release_at, until)), ("lock", (lock_end - span, lock_end))):
        inside = (charge["time"] >= begin) & (charge["time"] <= finish)
        spans[label] = vctrl_error(charge["time"][inside], error[inside], network)
    moves["v(xdut.vctrl)"] = abs(spans["release"]) - abs(spans["lock"])
    print("# bypass release: " + ", ".join(f"{node[2:-1]} {moves[node] * 1e3:+.3f} mV" for node in FILTERED_LINES)
          + f" at most in cycle means over {cycles} cycles; the pump's current error moves vctrl by at most "
          f"{spans['release'] * 1e3:+.3f} mV until the count and {spans['lock'] * 1e3:+.3f} mV over as long in "
          f"lock, so the release adds {moves['v(xdut.vctrl)'] * 1e3:+.3f} mV", flush=True)
    return moves


def vctrl_error(time, error, network):
    """Largest response of vctrl, signed, to a current error that starts at time[0], sampled at
    ERROR_SAMPLES instants over the error's span."""
    samples = np.linspace(time[0], time[-1], ERROR_SAMPLES + 1)[1:]
    responses = np.array([filter_response(time, error, network, at) for at in samples])
    return float(responses[np.argmax(np.abs(responses))])


def check_premise(name, oscillator, bounds, reference, target, expected):
    """Fail a run that does not start in lock: oscillator off target, or divider drifting from the reference.

    The divider's lag behind the reference less the modulator's own deviation (`expected`, one
    value for each bound) must not drift over the run.
    """
    error = window_error(oscillator, bounds, target)
    lags = np.array([edge - reference[reference < edge][-1] for edge in bounds])
    drift = np.polyfit(np.arange(lags.size), lags - expected, 1)[0] * (lags.size - 1)
    print(f"# {name}: oscillator {error:+.0f} ppm off target over the ten cycles; divider lag "
          f"{lags.mean() * 1e9:.3f} ns, drifting {drift * 1e12:+.0f} ps over the run", flush=True)
    if abs(error) > PREMISE_PPM:
        raise spice.SimulationError(f"{name}: the oscillator runs {error:+.0f} ppm off target, so the run "
                                    f"did not start in lock")
    if abs(drift) > PREMISE_DRIFT:
        raise spice.SimulationError(f"{name}: the divider drifts {drift * 1e12:+.0f} ps against the reference "
                                    f"over ten cycles, so the run did not start in lock")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"incycle bench error: {error}", file=sys.stderr)
        sys.exit(1)
