#!/usr/bin/env python3
"""Ten reference cycles of the whole transistor IP started in lock: count, correction and power."""
import re
import sys

import numpy as np
from scipy.optimize import least_squares

import ip
import spice
import tuning
from measure import common_grid, correction_ratio, count_error, crossings, read_ac, read_raw

NINT, FRAC, SEED = 8, 26214, 0xACE1
SHIFT = 100e-12
CYCLES = 10
TIME_STEP = 6e-12
LEAD = 3e-9
NOMINAL = {"R1": 16.65e3, "C1": 123e-12, "C2": 4.7e-12, "R3": 10e3, "C3": 1.33e-12}
SAVED = ["v(lp)", "v(ln)", "v(div_clk)", "v(xdut.vctrl)", "v(xdut.up)", "v(xdut.dn)",
         "v(m0)", "v(m1)", "v(m2)", "v(m3)", "i(vip)"]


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
    """Current that UP adds into vctrl at this corner, with the bias block as reference."""
    trim_nodes = " ".join(ip.bits(trim, 5, high="VDD"))
    deck = spice.deck_head("pump current") + f"""
vdd_ip VDD 0 {{vdd}}
xbias_on VDD 0 VDD nbias_on pbias_on iref_on vlo_on vmid_on vhi_on vvar_on bias
xpump_on VDD 0 VDD 0 0 VDD iref_on {trim_nodes} VDD out_on cp
von out_on 0 {vctrl:.5f}
xbias_off VDD 0 VDD nbias_off pbias_off iref_off vlo_off vmid_off vhi_off vvar_off bias
xpump_off VDD 0 0 VDD 0 VDD iref_off {trim_nodes} VDD out_off cp
voff out_off 0 {vctrl:.5f}
.control
op
print i(von) i(voff)
quit
.endc
.end
"""
    log = spice.run(deck, "pump")
    values = {name: float(value) for name, value in re.findall(r"^i\((von|voff)\)\s*=\s*(\S+)", log, flags=re.M)}
    if set(values) != {"von", "voff"}:
        raise spice.SimulationError("the pump operating point printed no currents")
    # A source's current is taken through it from its positive node, so current the pump pushes out reads positive
    return values["von"] - values["voff"]


def moduli(run, div_edges, vdd):
    """The modulus of each divider cycle: the word standing 1 ns before the edge that starts it."""
    word = sum((run[f"v(m{bit})"] > 0.5 * vdd).astype(int) << bit for bit in range(4))
    return [int(word[np.searchsorted(run["time"], edge - 1e-9)]) for edge in div_edges]


def detector_charge(run, start, current, vdd):
    """vctrl and the pump current that the detector asks for, Ip*(UP - DN), from `start` on."""
    keep = run["time"] >= start
    up = (run["v(xdut.up)"][keep] > 0.5 * vdd).astype(float)
    down = (run["v(xdut.dn)"][keep] > 0.5 * vdd).astype(float)
    return {"time": run["time"][keep], "vctrl": run["v(xdut.vctrl)"][keep], "pump": current * (up - down)}


def main():
    vdd = spice.vdd()
    folder = spice.run_folder()
    ratio = ip.PRESCALE * (NINT + FRAC / 2**20)
    target = ratio * ip.REFERENCE
    print(f"# incycle at {spice.corner()}: N = {ratio:.6f}, target {target / 1e9:.6f} GHz", flush=True)

    # Set band, trim and the lock voltage as the calibration would
    tuned = tuning.tune(target, vdd)
    trim = tuning.trim_code(ratio, tuned["dcount"])
    vlock = tuned["vlock"]
    setting = {"band": tuned["band"], "trim": trim, "nint": NINT, "frac": FRAC, "seed": SEED}
    print(f"# band {tuned['band']}, trim {trim}, vlock {vlock:.4f} V", flush=True)
    network = filter_network()
    current = pump_current(trim, vlock)
    print("# filter " + " ".join(f"{name} {value:.4g}" for name, value in network.items()) +
          f", pump {current * 1e6:.2f} uA", flush=True)

    # Put the reference a lock-width ahead of the divider
    _, div_edges = ip.open_loop("phase", vctrl=vlock, vzero=vlock, stop=70e-9, step=TIME_STEP, setting=setting)
    phase = ip.reference_phase(div_edges, LEAD)
    reference = phase + np.arange(0, 16) / ip.REFERENCE
    enable_at = reference[reference > 30e-9][0] - 1e-9
    stop = enable_at + (CYCLES + 1) / ip.REFERENCE + 2e-9

    # Start vctrl at the foot of its ripple, where the first UP pulse finds it
    ripple = 0.3 * current / ip.REFERENCE / network["C2"]
    relax = network["R1"] * network["C1"] * network["C2"] / (network["C1"] + network["C2"])
    vctrl = vlock - 0.5 * ripple * np.exp(enable_at / relax)

    # Run on time, early and late
    runs = {}
    for name, shift in (("on_time", 0.0), ("early", -SHIFT), ("late", SHIFT)):
        edges = reference + shift
        text = ip.deck(f"in-lock run {name}", vctrl=vctrl, vzero=vlock, rising_edges=edges[edges > 1e-9],
                       stop=stop, step=TIME_STEP, folder=folder, enable_at=enable_at, saved=SAVED,
                       raw=f"{name}.raw", **setting)
        log = spice.run(text, name)
        runs[name] = read_raw(folder / f"{name}.raw", SAVED)
        if name == "on_time":
            seconds, points = spice.usage(log)

    # Count oscillator cycles over ten divider cycles in each run
    for name, run in runs.items():
        oscillator = crossings(run["time"], run["v(lp)"] - run["v(ln)"], 0.0, "rise")
        divider = crossings(run["time"], run["v(div_clk)"], 0.5 * vdd, "rise")
        bounds = divider[divider > enable_at][:CYCLES + 1]
        if bounds.size < CYCLES + 1:
            raise spice.SimulationError(f"{name}: only {bounds.size} divider edges after the pump starts")
        loaded = moduli(run, bounds[:-1], vdd)
        print(f"# {name}: moduli {loaded}", flush=True)
        spice.figure("count_error", count_error(oscillator, bounds, loaded, CYCLES, ip.PRESCALE))
        if name == "on_time":
            tenth = bounds[-1]
            inside = (run["time"] >= bounds[0]) & (run["time"] <= bounds[-1])
            power = -np.trapezoid(run["i(vip)"][inside], run["time"][inside]) / (bounds[-1] - bounds[0]) * vdd

    # Compare the vctrl difference with the filter's response to the detector's charge difference
    time, early, late = common_grid(detector_charge(runs["early"], enable_at, current, vdd),
                                    detector_charge(runs["late"], enable_at, current, vdd))
    at = tenth + 2e-9
    ratio_found = correction_ratio(time, early["vctrl"], late["vctrl"], early["pump"], late["pump"], network, at)
    difference = np.interp(at, time, early["vctrl"]) - np.interp(at, time, late["vctrl"])
    print(f"# vctrl early less late at {at * 1e9:.2f} ns: {difference * 1e3:.3f} mV", flush=True)
    spice.figure("correction_ratio", ratio_found)
    spice.figure("power_mw", power * 1e3)
    spice.figure("cpu_ms_per_point", seconds / points * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"incycle bench error: {error}", file=sys.stderr)
        sys.exit(1)
