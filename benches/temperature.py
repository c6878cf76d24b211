# Temperature change one calibration holds
import json
import math
import os
import re
import sys

import numpy as np

import block_fit
import ip
import spice
import tuning
from measure import read_ac, read_raw
from model import calibration, loop
from model.fit import FitError, cycle_frequencies, fit_filter, fit_step, pump_currents, step_response

RANGE = (-40.0, 125.0)
SUPPLY_VARIABLE = "TEMPERATURE_VDD"
SUPPLY_RANGE = (1.71, 1.89)
# Doubling steps from the calibration temperature, then bisection down to RESOLUTION
FIRST_STEP = 1.0
RESOLUTION = 0.5
# Output range whose words the worst lock points are taken from
LOWEST, HIGHEST = 3.12e9, 3.28e9
FREF = 100e6

# Rows that the drifted lock point must stay in
BANDWIDTH = (375e3, 625e3)
MARGIN = 50.0
MATCHING = 0.01
ROWS = ("lock", "bandwidth", "margin", "matching")

# Lock runs hold vtune either side of the expected lock voltage
HALF_SPAN = 0.02
LOCK_TRIES = 3
# First guess of the lock voltage's drift, before two temperatures have been measured
GUESS_DRIFT = 0.012

# Oscillator with its bias and coil, loaded by both dividers and the coil ends' wires as in the IP
# The dividers draw from VDDA, so that i(vvco) stays the oscillator's own current.
LOADED_DECK = """* LC oscillator loaded as in the IP, one transient a band
.include "loaded_oscillator.inc"
.options method=trap

* Band code bits
.param b0={{band-2*floor(band/2)}} b1={{floor(band/2)-2*floor(band/4)}}
.param b2={{floor(band/4)-2*floor(band/8)}} b3={{floor(band/8)}}

* Supplies
vvco VDD 0 {{vdd}}
vaux VDDA 0 {{vdd}}

* Bias block, with a pump-like diode on iref_cp
xbias VDDA 0 VDDA nbias pbias iref_cp vlo vmid vhi vvar bias
xiref iref_cp iref_cp VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Oscillator and coil, with the IP's tank load
.include "{chain}"
xvco VDD 0 vtune band0 band1 band2 band3 outp outn pbias vvar vco
xcoil outp outn 0 coil
xload VDDA 0 outp outn half_p half_n ip in qp qn nbias tank_load

* Band code
vband0 band0 0 {{b0*vdd}}
vband1 band1 0 {{b1*vdd}}
vband2 band2 0 {{b2*vdd}}
vband3 band3 0 {{b3*vdd}}

* Start the tank with a short current kick
ikick outp outn pulse(0 200u 0.2n 50p 50p 0.3n 1)

.end
"""


class PremiseError(spice.SimulationError):
    pass


# Conditions of the run

def supply():
    """The run's supply: TEMPERATURE_VDD when set, else the corner's own."""
    text = os.environ.get(SUPPLY_VARIABLE)
    if text is None:
        return spice.vdd()
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{SUPPLY_VARIABLE}={text!r} is not a voltage") from None
    if not SUPPLY_RANGE[0] - 1e-9 <= value <= SUPPLY_RANGE[1] + 1e-9:
        raise ValueError(f"{SUPPLY_VARIABLE}={value} lies outside {SUPPLY_RANGE[0]} to {SUPPLY_RANGE[1]} V")
    return value


def conditions(temperature, vdd):
    """Lines after the corner's header that set the run's temperature and supply."""
    return [f".temp {temperature:g}", f".param vdd={vdd:.4f}"]


def check_temperature(log, temperature):
    """Fail unless every analysis in the log ran at the given temperature."""
    found = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    if not found:
        raise spice.SimulationError("the log does not state the temperature of its analyses")
    wrong = [value for value in found if abs(float(value) - temperature) > 1e-6]
    if wrong:
        raise spice.SimulationError(f"analyses ran at {wrong[0]} C instead of {temperature} C")


def label(temperature):
    return f"{temperature:+.1f}".replace(".", "p")


# Worst lock points of the band search

def word_of(frequency):
    """The calibrator's word (Nint, F) nearest a frequency."""
    total = frequency / FREF / 4
    nint = int(math.floor(total))
    frac = int(round((total - nint) * (1 << 20)))
    if frac == 1 << 20:
        nint, frac = nint + 1, 0
    return nint, frac


def frequency_of(nint, frac):
    return 4 * (nint + frac / (1 << 20)) * FREF


def worst_words(count_high, count_low):
    """Words either side of the point where the band search turns from one band to the next.

    count_high is the vmid count of the faster band (lower code), count_low that of the next code.
    At and above the midpoint the search keeps the faster band, so its lock point lies furthest
    below vmid; one word lower it takes the slower band, whose lock point lies furthest above.
    Returns (word kept by the faster band, word taken by the slower band) as (Nint, F) pairs.
    """
    for value in (count_high, count_low):
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise ValueError(f"counts must be positive integers: {count_high}, {count_low}")
    if count_high <= count_low:
        raise ValueError(f"the faster band counts {count_high}, not above the next band's {count_low}")
    middle = (count_high + count_low) * 1024
    return tuple((word >> 20, word & 0xFFFFF) for word in (middle, middle - 1))


def candidate_words(vmid_counts, lowest, highest):
    """Words that can put a lock point furthest from vmid: each turn between adjacent bands, and the range's ends.

    vmid_counts maps each band code that the range reaches to its vmid count; lowest and highest
    are the range's end words as (Nint, F). Turning words outside the range are left out.
    """
    bands = sorted(vmid_counts)
    if not bands or bands != list(range(bands[0], bands[-1] + 1)):
        raise ValueError(f"the bands must be adjacent codes: {bands}")
    low, high = (nint << 20 | frac for nint, frac in (lowest, highest))
    if low > high:
        raise ValueError(f"the range's ends are reversed: {lowest}, {highest}")
    words = {low, high}
    for band in bands[:-1]:
        for nint, frac in worst_words(vmid_counts[band], vmid_counts[band + 1]):
            if low <= nint << 20 | frac <= high:
                words.add(nint << 20 | frac)
    return [(word >> 20, word & 0xFFFFF) for word in sorted(words)]


def worst_places(places, vmid):
    """The place with its lock voltage furthest below vmid and the one furthest above, in that order.

    places are dicts with an estimated "lock_v"; of equal ones the first is kept.
    """
    if not places:
        raise ValueError("no place to choose from")
    below = min(places, key=lambda place: place["lock_v"] - vmid)
    above = max(places, key=lambda place: place["lock_v"] - vmid)
    if not below["lock_v"] < vmid < above["lock_v"]:
        raise ValueError(f"the places do not lie either side of vmid {vmid:.3f} V: "
                         f"{below['lock_v']:.3f} and {above['lock_v']:.3f} V")
    return below, above


# Lock voltage and gain from one held segment

def lock_on_segment(levels, frequencies, target):
    """vtune where the straight line through two held levels reaches the target, and its slope."""
    (low, high), (f_low, f_high) = np.asarray(levels, dtype=float), np.asarray(frequencies, dtype=float)
    if not (np.isfinite(f_low) and np.isfinite(f_high) and high > low):
        raise ValueError(f"unusable segment: {levels}, {frequencies}")
    slope = (f_high - f_low) / (high - low)
    if slope <= 0:
        raise ValueError(f"frequency does not rise with vtune on {low:.3f}..{high:.3f} V: {frequencies}")
    return float(low + (target - f_low) / slope), float(slope)


def inside_window(voltage):
    return tuning.WINDOW_LOW <= voltage <= tuning.WINDOW_HIGH


def guess_lock(history, temperature):
    """Expected lock voltage at a temperature from those measured: the nearest two, else a typical drift."""
    if not history:
        raise ValueError("no measured lock voltage to start from")
    nearest = sorted(history, key=lambda known: (abs(known - temperature), known))
    if len(nearest) == 1:
        return history[nearest[0]] + GUESS_DRIFT * (temperature - nearest[0])
    first, second = nearest[:2]
    slope = (history[second] - history[first]) / (second - first)
    return history[first] + slope * (temperature - first)


# Pump matching and loop dynamics

def matching(up, down):
    """|UP - DN| over their mean."""
    if not (up > 0 and down > 0):
        raise ValueError(f"UP {up} A and DN {down} A must both be positive")
    return abs(up - down) / (0.5 * (up + down))


def rows_left(point):
    """Rows that one case's drifted lock point leaves, in the order of ROWS."""
    if not inside_window(point["lock_v"]):
        return ["lock"]
    left = []
    if not BANDWIDTH[0] <= point["bandwidth"] <= BANDWIDTH[1]:
        left.append("bandwidth")
    if not point["margin"] >= MARGIN:
        left.append("margin")
    if not point["matching"] <= MATCHING:
        left.append("matching")
    return left


# Temperature search

def changes_to_try(calibrated, direction, resolution=RESOLUTION):
    """Doubling changes from FIRST_STEP in one direction, the last one ending at the range's end."""
    if direction not in (-1, 1):
        raise ValueError(f"direction must be -1 or 1, not {direction}")
    if not RANGE[0] <= calibrated <= RANGE[1]:
        raise ValueError(f"calibration temperature {calibrated} C outside {RANGE[0]:g} to {RANGE[1]:g} C")
    room = RANGE[1] - calibrated if direction > 0 else calibrated - RANGE[0]
    changes, change = [], FIRST_STEP
    while room >= resolution:
        if change >= room:
            changes.append(room)
            break
        changes.append(change)
        change *= 2
    return changes


def search(holds, calibrated, direction, resolution=RESOLUTION):
    """Smallest change in one direction at which holds(temperature) is false.

    Steps out by doubling, then bisects between the last change that held and the first that
    did not until they lie `resolution` apart. Returns (largest change held, smallest change
    failed or None when every change up to the range's end held, temperatures tried in order).
    """
    tried = []

    def check(change):
        temperature = calibrated + direction * change
        tried.append(temperature)
        return holds(temperature)

    held, failed = 0.0, None
    for change in changes_to_try(calibrated, direction, resolution):
        if check(change):
            held = change
        else:
            failed = change
            break
    if failed is None:
        return held, None, tried
    while failed - held > resolution:
        middle = held + resolution * math.floor((failed - held) / 2 / resolution)
        if middle <= held:
            middle = held + resolution
        if check(middle):
            held = middle
        else:
            failed = middle
    return held, failed, tried


# Simulations

class Bench:
    """Runs at one corner and supply, at any temperature."""

    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        self.deck = folder / "loaded_oscillator.cir"
        self.deck.write_text(LOADED_DECK.format(chain=spice.ROOT / "analog" / "output_chain.sp"))
        self.runs = 0

    def setting(self, title, temperature, *lines):
        return "\n".join([f"* {title}", *spice.models(), *conditions(temperature, self.vdd), *lines]) + "\n"

    def oscillator(self, name, band, levels, temperature, probes=tuning.PROBES):
        """Frequency at each held level of one band, with the settling premise checked."""
        folder = self.folder / name
        pwl, _, stop = tuning.schedule(levels)
        setting = tuning.oscillator_setting(
            pwl, [band], f"{ip.TIME_STEP:.3g}", f"{stop:.4e}",
            lambda code: f"write {folder / 'band.raw'} {' '.join(probes)}",
            control=["set filetype=binary"], options=[tuning.WHOLE_IP_OPTIONS, *conditions(temperature, self.vdd)])
        log = spice.run_plain(self.deck, setting, folder)
        check_temperature(log, temperature)
        self.runs += 1
        try:
            return tuning.held_frequencies(folder / "band.raw", levels, probes)
        except spice.SimulationError as error:
            if "not settled" not in str(error):
                raise
            if len(levels) == 1:
                raise PremiseError(f"premise: band {band} at {temperature:g} C: {error}") from None

        # Hold each level from the tank's start when a later level has not settled after the one before
        # The first hold is more than twice as long as the others.
        print(f"# {name}: not settled after the level before, so each level is held from the start", flush=True)
        return np.array([self.oscillator(f"{name}_level{index}", band, [level], temperature, probes)[0]
                         for index, level in enumerate(levels)])

    def taps(self, temperature):
        """vlo, vmid and vhi of the ladder, which also shows the supply the decks ran at."""
        log = spice.run_plain(block_fit.DECKS / "bias.cir", self.setting("Bias operating point", temperature),
                              self.folder / "bias")
        check_temperature(log, temperature)
        values = spice.printed(log, ["v(vlo)", "v(vmid)", "v(vhi)"])
        taps = {name: values[f"v({name})"] for name in calibration.LEVELS}
        if abs(taps["vmid"] / self.vdd - tuning.VMID) > 0.01:
            raise spice.SimulationError(f"vmid {taps['vmid']:.4f} V is not {tuning.VMID} of {self.vdd} V: "
                                        "the supply did not reach the deck")
        return taps

    def lock(self, name, band, target, temperature, guess):
        """Lock voltage and local Kvco in a band, from runs either side of the expected lock voltage.

        A lock voltage outside the pump's window is taken from the segment at the window's edge,
        extended, since only its side of the edge is used.
        """
        for attempt in range(LOCK_TRIES):
            centre = min(max(guess, tuning.WINDOW_LOW + HALF_SPAN), tuning.WINDOW_HIGH - HALF_SPAN)
            levels = [centre - HALF_SPAN, centre + HALF_SPAN]
            frequencies = self.oscillator(f"{name}_{attempt}", band, levels, temperature)
            voltage, kvco = lock_on_segment(levels, frequencies, target)
            if abs(voltage - centre) <= 1.5 * HALF_SPAN or not inside_window(voltage):
                return voltage, kvco
            guess = voltage
        raise spice.SimulationError(f"{name}: no lock voltage within {LOCK_TRIES} runs, last {voltage:.3f} V")

    def pump(self, temperature, points):
        """UP and DN currents at (trim, vctrl) points, from the pump deck's operating points."""
        states = [(code, state, level) for code, level in points for state in ("idle", "up", "down")]
        lines = [".param code=0 up=0 dn=0 enable=1 level=0.85", ".control"]
        for index, (code, state, level) in enumerate(states):
            up, down, enable = block_fit.STATES[state]
            lines += [f"alterparam code={code}", f"alterparam up={up}", f"alterparam dn={down}",
                      f"alterparam enable={enable}", f"alterparam level={level:.5f}", "reset", "op",
                      f"echo pump point {index}", "print i(vsense)", "destroy all"]
        lines += ["quit", ".endc"]
        log = spice.run_plain(block_fit.DECKS / "pump.cir", self.setting("Pump currents", temperature, *lines),
                              self.folder / f"pump_{label(temperature)}")
        check_temperature(log, temperature)
        currents = block_fit.read_pump(log, states)
        return [pump_currents(currents, code, level) for code, level in points]

    def filter(self, temperature, vmid):
        """The filter network fitted to its impedance at this temperature."""
        folder = self.folder / f"filter_{label(temperature)}"
        lines = [f".param vmid={vmid:.5f}", ".control", "set filetype=binary",
                 f"ac dec 20 {block_fit.FILTER_START:.4g} {block_fit.FILTER_STOP:.4g}",
                 f"write {folder / 'filter.raw'} v(vctrl)", "quit", ".endc"]
        log = spice.run_plain(block_fit.DECKS / "filter.cir",
                              self.setting("Loop filter impedance", temperature, *lines), folder)
        check_temperature(log, temperature)
        data = read_ac(folder / "filter.raw", ["v(vctrl)"])
        inside = (data["frequency"] >= block_fit.FILTER_START * 0.999) & (
            data["frequency"] <= block_fit.FILTER_STOP * 1.001)
        found, _ = fit_filter(data["frequency"][inside], data["v(vctrl)"][inside])
        return found

    def step(self, band, vmid, temperature):
        """The tuning step's fast and slow parts in one band at vmid."""
        folder = self.folder / "step"
        pwl, stop = block_fit.step_schedule(vmid)
        setting = tuning.oscillator_setting(
            pwl, [band], f"{ip.TIME_STEP:.3g}", f"{stop:.4e}", lambda code: f"write {folder / 'step.raw'} v(outp) v(outn)",
            control=["set filetype=binary"], options=[tuning.WHOLE_IP_OPTIONS, *conditions(temperature, self.vdd)])
        log = spice.run_plain(self.deck, setting, folder)
        check_temperature(log, temperature)
        run = read_raw(folder / "step.raw", ["v(outp)", "v(outn)"])
        elapsed, fraction, _ = step_response(*cycle_frequencies(run["time"], run["v(outp)"] - run["v(outn)"]),
                                             block_fit.STEP_AT)
        return fit_step(elapsed, fraction)


def calibrate(bench, taps, temperature):
    """The calibrator's cases with the lock point furthest below and above vmid over the output range."""
    frequencies = {}

    # Count the bands as the logic asks for them, vmid alone and vlo with vhi
    def counts(band, level):
        if (band, level) not in frequencies:
            levels = ["vmid"] if level == "vmid" else ["vlo", "vhi"]
            found = bench.oscillator(f"count_b{band:02d}_{'_'.join(levels)}", band, [taps[name] for name in levels],
                                     temperature)
            frequencies.update({(band, name): float(value) for name, value in zip(levels, found)})
        return calibration.ideal_count(frequencies[(band, level)], FREF)

    # Find the bands that the range's ends resolve to, and count every band between them
    ends = [word_of(LOWEST), word_of(HIGHEST)]
    found = [calibration.calibrate(counts, *word) for word in ends]
    if any(result.cal_fail for result in found):
        raise spice.SimulationError(f"calibration fails at an end of the range: {found}")
    bands = range(found[1].band, found[0].band + 1)
    vmid_counts = {band: counts(band, "vmid") for band in bands}

    # Calibrate for every word that can put the lock point furthest from vmid
    places = []
    for nint, frac in candidate_words(vmid_counts, *ends):
        result = calibration.calibrate(counts, nint, frac)
        if result.cal_fail:
            raise spice.SimulationError(f"calibration fails for word {nint} + {frac}: {result}")
        target = frequency_of(nint, frac)
        table = [frequencies[(result.band, level)] for level in calibration.LEVELS]
        places.append({"band": result.band, "trim": result.trim, "nint": nint, "frac": frac, "target": target,
                       "dcount": result.dcount, "n": 4 * (nint + frac / (1 << 20)),
                       "vmid_hz": frequencies[(result.band, "vmid")],
                       "lock_v": float(np.interp(target, table, [taps[level] for level in calibration.LEVELS])),
                       "secant": (table[2] - table[0]) / (taps["vhi"] - taps["vlo"])})
    print(f"# band search at {temperature:g} C: f(vmid) by band, GHz: "
          + ", ".join(f"{band} {value / 1e9:.5f}" for (band, level), value in sorted(frequencies.items())
                      if level == "vmid"), flush=True)
    print("# places, band at GHz: lock voltage from vlo, vmid and vhi: "
          + ", ".join(f"{place['band']} at {place['target'] / 1e9:.5f}: {place['lock_v']:.3f} V" for place in places),
          flush=True)

    # Keep the place furthest below vmid and the one furthest above as the cases
    cases = []
    for place in worst_places(places, taps["vmid"]):
        case = dict(place)
        case["guess_v"] = case.pop("lock_v")
        cases.append(case)
    return cases


def evaluate(bench, cases, histories, temperature, vmid):
    """Every case's drifted lock point at one temperature, with the rows it leaves."""
    points = []
    for index, case in enumerate(cases):
        guess = guess_lock(histories[index], temperature) if histories[index] else case["guess_v"]
        voltage, kvco = bench.lock(f"lock{index}_{label(temperature)}", case["band"], case["target"], temperature, guess)
        histories[index][temperature] = voltage
        points.append({"temperature": temperature, "band": case["band"], "lock_v": voltage, "kvco": kvco})

    # Pump and filter at the lock points still inside the window
    inside = [point for point in points if inside_window(point["lock_v"])]
    if inside:
        currents = bench.pump(temperature, [(case["trim"], point["lock_v"]) for case, point in zip(cases, points)
                                            if inside_window(point["lock_v"])])
        network = bench.filter(temperature, vmid)
        for case, point in zip(cases, points):
            if not inside_window(point["lock_v"]):
                continue
            found = currents.pop(0)
            setting = loop.Setting(ip=found["up"], kvco=point["kvco"], n=case["n"], filter=network,
                                   step=bench.held_step, fref=FREF)
            point.update(up=found["up"], down=found["down"], matching=matching(found["up"], found["down"]),
                         bandwidth=loop.crossover(setting), margin=loop.phase_margin(setting))
    for index, point in enumerate(points):
        point["left"] = rows_left(point)
        shown = (f", Ip {point['up'] * 1e6:.2f} uA, UP/DN {point['matching'] * 100:.2f} %, "
                 f"{point['bandwidth'] / 1e3:.1f} kHz, {point['margin']:.1f} deg") if "up" in point else ""
        print(f"# {temperature:+.1f} C, case {index} (band {cases[index]['band']}): lock {point['lock_v']:.4f} V, "
              f"Kvco {point['kvco'] / 1e6:.1f} MHz/V{shown}; "
              + (f"leaves {', '.join(point['left'])}" if point["left"] else "holds every row"), flush=True)
    return points


def main():
    folder = spice.run_folder()
    vdd = supply()
    calibrated = spice.temperature()
    bench = Bench(folder, vdd)
    print(f"# temperature bench at {spice.corner()}: process {os.environ.get('SIGNOFF_PROCESS')}, {vdd:g} V, "
          f"calibrated at {calibrated:g} C; oscillator with bias, coil and the IP's tank load (first and quadrature "
          "dividers, 15 fF on each coil end), schematic except the extracted dividers", flush=True)

    # Calibrate at the corner's temperature with the lock point at its worst allowed place
    taps = bench.taps(calibrated)
    cases = calibrate(bench, taps, calibrated)
    bench.held_step = bench.step(cases[0]["band"], taps["vmid"], calibrated)
    for case in cases:
        print(f"# case band {case['band']}: word {case['nint']} + {case['frac']}, {case['target'] / 1e9:.6f} GHz, "
              f"f(vmid) {case['vmid_hz'] / 1e9:.5f} GHz, dcount {case['dcount']}, trim {case['trim']}", flush=True)
    histories = [{} for _ in cases]
    start = evaluate(bench, cases, histories, calibrated, taps["vmid"])
    for case, point in zip(cases, start):
        case["lock_v"] = point["lock_v"]

    # Step the temperature each way until a row is left
    summary = {"corner": spice.corner(), "process": os.environ.get("SIGNOFF_PROCESS"), "vdd": vdd,
               "calibrated_c": calibrated, "vmid_v": taps["vmid"], "cases": cases, "directions": {}}
    premise = []
    for direction, name in ((1, "warmer"), (-1, "cooler")):
        points = []

        def holds(temperature):
            found = evaluate(bench, cases, histories, temperature, taps["vmid"])
            points.extend(found)
            return not any(point["left"] for point in found)

        # A calibration that already leaves a row holds no change at all
        if any(point["left"] for point in start):
            held, failed, tried, points = 0.0, 0.0, [calibrated], start
        else:
            try:
                held, failed, tried = search(holds, calibrated, direction)
            except PremiseError as error:
                print(f"# {name}: {error}", flush=True)
                premise.append(str(error))
                summary["directions"][name] = {"premise": str(error), "points": points}
                continue
        leaving = [point for point in points if point["left"] and abs(point["temperature"] - calibrated) == failed]
        rows = sorted({row for point in leaving for row in point["left"]}, key=ROWS.index)
        bands = sorted({point["band"] for point in leaving})
        summary["directions"][name] = {"held_k": held, "failed_k": failed, "rows": rows, "bands": bands,
                                       "tried_c": tried, "points": points}
        if failed is None:
            print(f"# {name}: every row holds to the range's end, {held:g} K from {calibrated:g} C", flush=True)
        else:
            print(f"# {name}: holds {held:g} K, band {', '.join(map(str, bands))} leaves {', '.join(rows)} "
                  f"at {failed:g} K ({len(tried)} temperatures tried)", flush=True)
            spice.figure(f"held_{name}_k", held)
            spice.figure(f"failed_{name}_k", failed)

    # Keep the figures for the table and fail on any premise that did not hold
    (folder / "temperature.json").write_text(json.dumps(summary, indent=1) + "\n")
    for index, case in enumerate(cases):
        spice.figure(f"lock_case{index}_v", case["lock_v"])
    spice.figure("oscillator_runs", bench.runs)
    if premise:
        raise spice.SimulationError("premise failed: " + "; ".join(premise))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, FitError, ValueError) as error:
        print(f"temperature bench error: {error}", file=sys.stderr)
        sys.exit(1)
