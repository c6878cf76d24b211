# Pump dummy buffer: tails, offset and kick through missing edges
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path
from time import monotonic

import numpy as np

import noise_sources
import spice
from model import noise

# Corners: name, process, temperature (C)
CORNERS = [
    ("ss_cold", "ss", -40),
    ("tt_cold", "tt", -40),
    ("ff_hot", "ff", 125),
    ("tt_hot", "tt", 125),
]
VDD = 1.71

# Trims of the transients
# The loop locks between trims 9 and 20. The kick's share of a cycle's charge is largest at the
# smallest current and vdum's excursion at the largest, so 9 and 31 bound the lock trims.
TRIMS = (9, 31)
# Trim of the DC sweep and of the UP, DN and bleed currents
REFERENCE_TRIM = 15
LEVELS = (0.50, 1.20)
SWEEP = (0.45, 1.25, 0.05)
CURRENT_LEVELS = (0.50, 0.85, 1.20)

# Limits
TAIL_SHARE_MIN = 0.95
DC_OFFSET_MAX = 5e-3
EXCURSION_MAX = 50e-3
KICK_SHARE_MAX = 0.05
RINGING_MAX = 0.10
# Two steady cycles must agree within this share of a cycle's bleed charge, or the kick is noise
FLOOR_SHARE_MAX = 0.01
BLEED_SHARE = 0.3
# The bleed must hold within 1 % of 0.3 of UP, and DN must match UP within 1 %
BLEED_ERROR_MAX = 0.01
MISMATCH_MAX = 0.01

# Clock schedule (s)
# The reference leads by 0.3 of a cycle, as in lock with the bleed. The first part removes
# divider edges with UP leading. One removed reference edge then turns the detector to DN
# leading by the rest of the cycle, and the second part removes reference edges. Each returning
# edge meets the same detector state as in a steady cycle, so the returning cycle's charge
# differs from a steady one's only by the kick. Each window starts between the edges of its cycle.
PERIOD = 10e-9
LEAD = 0.3 * PERIOD
EDGE = 50e-12
START = 40e-9
# A divider edge and then a reference edge before the first cycle clear whatever state the
# detector's flip-flops took in the operating point
PRIMING = (START - 14e-9, START - 12e-9)
# Both currents flow through the dummy here, so the ammeter reads the bleed alone
IDLE = (PRIMING[0] - 4e-9, PRIMING[0] - 1e-9)
# Cycles before the steady one: the buffer settles from idle within two, from the turn within three
DIVIDER_SETTLE = 2
REFERENCE_SETTLE = 3
MISSING_CYCLES = 10
RECOVERY_CYCLES = 1
DIVIDER_CYCLES = DIVIDER_SETTLE + MISSING_CYCLES + RECOVERY_CYCLES + 1
REFERENCE_CYCLES = REFERENCE_SETTLE + MISSING_CYCLES + RECOVERY_CYCLES + 2

# Step of vctrl for the ringing, before the clocks start
STEP = 20e-3
STEP_TIMES = (1e-9, 12e-9)
STEP_EDGE = 100e-12

# The edges set the step, and a longer one between them moved no kick by over 0.4 fC. Gear
# integrates, because trap at this step rang a flip-flop of the detector into a false edge at ss -40 C.
MAX_STEP = 500e-12

DC_DECK = spice.ROOT / "benches" / "pump_buffer_dc.cir"
EDGES_DECK = spice.ROOT / "benches" / "pump_buffer_edges.cir"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"

TAIL_N = "@m.xcp.xmbt.msky130_fd_pr__nfet_01v8[id]"
TAIL_P = "@m.xcp.xmpt.msky130_fd_pr__pfet_01v8[id]"
UNIT = "@m.xcp.xmns.msky130_fd_pr__nfet_01v8[id]"
DC_VECTORS = ["v(vctrl)", "v(xcp.vdum)", "i(vsense)", TAIL_N, TAIL_P, UNIT]
EDGE_VECTORS = ["v(vctrl)", "v(xcp.vdum)", "i(vsense)", "v(up)", "v(dn)"]


def read_table(path, names):
    """Scale and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        header, rows = noise_sources.named_table(path)
    except noise.NoiseError as error:
        raise spice.SimulationError(str(error)) from None
    missing = [name for name in names if name not in header]
    if missing:
        raise spice.SimulationError(f"{Path(path).name} lacks {', '.join(missing)}")
    if rows.shape[0] < 2:
        raise spice.SimulationError(f"{Path(path).name} holds {rows.shape[0]} row")
    return rows[:, 0], {name: rows[:, header.index(name)] for name in names}


def charge(time, current, start, stop):
    """Integral of a sampled current from start to stop, by trapezoids, the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise spice.SimulationError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def kick(time, into_pump, steady, returned):
    """Charge into vctrl in the returning cycle beyond that of a steady cycle.

    The ammeter reads a current into the pump as positive, and the pump's charge into vctrl
    is its negative.
    """
    return charge(time, into_pump, *steady) - charge(time, into_pump, *returned)


def tail_share(tail_n, tail_p, unit):
    """The better of the two tails against two units, at its worst point of the sweep."""
    return float(np.min(np.maximum(tail_n, tail_p) / (2 * unit)))


def excursion(time, vdum, vctrl, start, stop):
    """Largest |vdum - vctrl| from start to stop."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise spice.SimulationError(f"no points from {start:.4g} to {stop:.4g} s")
    return float(np.max(np.abs(vdum[inside] - vctrl[inside])))


def ringing(time, vdum, vctrl, step_time, stop, step):
    """Overshoot of vdum past vctrl after a step of vctrl, as a share of the step."""
    offset = vdum - vctrl
    before = float(np.interp(step_time, time, offset))
    inside = (time > step_time) & (time <= stop)
    if not np.any(inside):
        raise spice.SimulationError(f"no points after the step at {step_time:.4g} s")
    return max(0.0, float(np.max(np.sign(step) * (offset[inside] - before))) / abs(step))


def worst(values, key=abs):
    """The value whose key is largest, the first such in order."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return max(values, key=key)


def trim_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def alter_trim(code):
    return [f"alter vtrim{bit} dc = {value * VDD:g}" for bit, value in enumerate(trim_bits(code))]


def header(process, temperature, pump):
    lib = KIT / "libs.tech" / "ngspice" / "sky130.lib.spice"
    cells = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    lines = [f'.lib "{lib}" {process}', f'.include "{cells}"']
    lines += [f'.include "{spice.ROOT / "analog" / name}"' for name in ("bias.sp", "pfd.sp", "vforce.sp")]
    lines += [f'.include "{pump}"', f".param vdd={VDD:g}", f".temp {temperature:g}"]
    return lines


# DC states: name and the steering sources' values
STATES = {
    "idle": {"vup": 0, "vupb": 1, "vdn": 0, "vdnb": 1},
    "up": {"vup": 1, "vupb": 0, "vdn": 0, "vdnb": 1},
    "down": {"vup": 0, "vupb": 1, "vdn": 1, "vdnb": 0},
}


def dc_setting(process, temperature, pump, currents):
    """The idle sweep, and with currents the UP and DN states at the current levels."""
    lines = header(process, temperature, pump)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(DC_VECTORS)]
    lines += alter_trim(REFERENCE_TRIM)
    for state, values in STATES.items():
        if state != "idle" and not currents:
            continue
        lines += [f"alter {name} dc = {value * VDD:g}" for name, value in values.items()]
        sweep = SWEEP if state == "idle" else (CURRENT_LEVELS[0], CURRENT_LEVELS[-1], CURRENT_LEVELS[1] - CURRENT_LEVELS[0])
        lines += [f"dc vlevel {sweep[0]:g} {sweep[1]:g} {sweep[2]:g}",
                  f"wrdata dc_{state}.txt " + " ".join(DC_VECTORS), "destroy all"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def schedule():
    """Rising edges of ref and fb, and the windows that the measurements use."""
    def rise(cycle):
        return START + cycle * PERIOD

    fb, ref = [PRIMING[0]], [PRIMING[1]]
    windows = {}

    # UP leads, divider edges go missing
    for cycle in range(DIVIDER_CYCLES):
        ref.append(rise(cycle))
        if not DIVIDER_SETTLE <= cycle < DIVIDER_SETTLE + MISSING_CYCLES:
            fb.append(rise(cycle) + LEAD)
    offset = LEAD / 2
    steady = rise(DIVIDER_SETTLE - 1) + offset
    returned = rise(DIVIDER_SETTLE + MISSING_CYCLES) + offset
    windows["divider"] = {"floor": (steady - PERIOD, steady), "steady": (steady, steady + PERIOD),
                          "returned": (returned, returned + PERIOD), "span": (steady, rise(DIVIDER_CYCLES))}
    windows["held"] = (rise(DIVIDER_SETTLE + 2), rise(DIVIDER_SETTLE + MISSING_CYCLES - 1))

    # DN leads after one removed reference edge, reference edges go missing
    base = DIVIDER_CYCLES
    for cycle in range(REFERENCE_CYCLES):
        if cycle and not REFERENCE_SETTLE < cycle <= REFERENCE_SETTLE + MISSING_CYCLES:
            ref.append(rise(base + cycle))
        fb.append(rise(base + cycle) + LEAD)
    offset = (LEAD + PERIOD) / 2
    steady = rise(base + REFERENCE_SETTLE - 1) + offset
    returned = rise(base + REFERENCE_SETTLE + MISSING_CYCLES) + offset
    end = rise(base + REFERENCE_CYCLES)
    windows["reference"] = {"floor": (steady - PERIOD, steady), "steady": (steady, steady + PERIOD),
                            "returned": (returned, returned + PERIOD), "span": (steady, end)}
    return ref, fb, windows, end


def clock(name, rises):
    points = [(0.0, 0.0)]
    for time in rises:
        points += [(time, 0.0), (time + EDGE, VDD), (time + PERIOD / 2, VDD), (time + PERIOD / 2 + EDGE, 0.0)]
    text = " ".join(f"{time:.6g} {value:g}" for time, value in points)
    return f"v{name} {name}_source 0 pwl({text})"


def step_source():
    (up, down) = STEP_TIMES
    points = [(0, 0), (up, 0), (up + STEP_EDGE, STEP), (down, STEP), (down + STEP_EDGE, 0)]
    return "vstep stepped level pwl(" + " ".join(f"{time:.6g} {value:g}" for time, value in points) + ")"


def edges_setting(process, temperature, pump):
    ref, fb, _, stop = schedule()
    lines = header(process, temperature, pump)
    lines += [clock("ref", ref), clock("fb", fb), step_source(), ".options method=gear"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(EDGE_VECTORS)]
    for level in LEVELS:
        for code in TRIMS:
            lines += [f"alter vlevel dc = {level:g}", *alter_trim(code),
                      f"tran 50p {stop:.6g} 0 {MAX_STEP:g}",
                      f"wrdata edges_{level:.2f}_{code}.txt " + " ".join(EDGE_VECTORS), "destroy all"]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


# The kit's poly resistor overflows on a rejected Newton step of an operating point, and ngspice
# reports it as an error and goes on. Only these two lines are taken out before the log is judged.
OVERFLOW = re.compile(r"^Error: \S+, \S+ out of range for (\^|pow)\n\s*in line b\.\S+\n", re.MULTILINE)


def run(deck, setting, folder, outputs):
    """Run a deck in its folder; raise on a failed run or on any error but the resistor's overflow."""
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / deck.name).write_text(spice.deck_text(deck))
    (folder / f"{deck.stem}.inc").write_text(setting)
    print(f"{folder.name}/{deck.stem}: ngspice started", flush=True)
    start = monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=20 * 60)
    except subprocess.TimeoutExpired:
        raise spice.SimulationError(f"{deck.stem}: ngspice ran past 20 minutes") from None
    log = done.stdout + done.stderr
    log_path = folder / f"{deck.stem}.log"
    log_path.write_text(log)
    print(f"{folder.name}/{deck.stem}: ngspice finished in {monotonic() - start:.0f} s", flush=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"{deck.stem}: ngspice exited with {done.returncode}; see {log_path}")
    fatal = spice.FATAL.search(OVERFLOW.sub("", log))
    if fatal:
        raise spice.SimulationError(f"{deck.stem}: {fatal[0].strip()}; see {log_path}")


def dc_figures(folder, currents):
    """Tail share and offset of the idle sweep, and the steering currents."""
    _, idle = read_table(folder / "dc_idle.txt", DC_VECTORS)
    level = idle["v(vctrl)"]
    expected = np.arange(SWEEP[0], SWEEP[1] + SWEEP[2] / 2, SWEEP[2])
    if level.size != expected.size or not np.allclose(level, expected, atol=1e-6):
        raise spice.SimulationError(f"the idle sweep ran at {level} V, not from {SWEEP[0]} to {SWEEP[1]} V")
    figures = {"share": tail_share(idle[TAIL_N], idle[TAIL_P], idle[UNIT]),
               "offset": float(np.max(np.abs(idle["v(xcp.vdum)"] - level)))}
    if currents:
        tables = {state: read_table(folder / f"dc_{state}.txt", DC_VECTORS)[1] for state in ("up", "down")}
        points = tables["up"]["v(vctrl)"]
        if not (np.allclose(points, CURRENT_LEVELS, atol=1e-6) and np.allclose(tables["down"]["v(vctrl)"], points)):
            raise spice.SimulationError(f"the UP and DN sweeps ran at {points} V, not at {CURRENT_LEVELS}")
        bleed = np.interp(points, level, idle["i(vsense)"])
        figures["currents"] = {"level": points, "bleed": bleed, "up": bleed - tables["up"]["i(vsense)"],
                               "down": tables["down"]["i(vsense)"] - bleed}
    return figures


def pump_current(time, into_pump, idle, held):
    """UP current: the bleed alone while idle, less the bleed and UP while UP is held on."""
    return charge(time, into_pump, *idle) / (idle[1] - idle[0]) - charge(time, into_pump, *held) / (held[1] - held[0])


def edge_figures(path, windows, end):
    time, table = read_table(path, EDGE_VECTORS)
    if time[-1] < end * (1 - 1e-6):
        raise spice.SimulationError(f"{Path(path).name} stops at {time[-1]:.4g} s, before {end:.4g} s")
    into_pump = table["i(vsense)"]
    vdum, vctrl = table["v(xcp.vdum)"], table["v(vctrl)"]
    current = pump_current(time, into_pump, IDLE, windows["held"])
    if not current > 0:
        raise spice.SimulationError(f"{Path(path).name}: no UP current while UP is held ({current:.3g} A)")
    result = {"current": current, "cycle_charge": BLEED_SHARE * current * PERIOD}
    for case in ("divider", "reference"):
        window = windows[case]
        result[case] = {
            "excursion": excursion(time, vdum, vctrl, *window["span"]),
            "kick": kick(time, into_pump, window["steady"], window["returned"]),
            "floor": kick(time, into_pump, window["steady"], window["floor"]),
        }
    up, down = STEP_TIMES
    result["ringing"] = max(ringing(time, vdum, vctrl, up, down, STEP),
                            ringing(time, vdum, vctrl, down, PRIMING[0], -STEP))
    return result


def corner_run(name, process, temperature, pump, out, currents):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)

    print(f"{name}: DC sweep at trim {REFERENCE_TRIM}", flush=True)
    outputs = [f"dc_{state}.txt" for state in STATES]
    run(DC_DECK, dc_setting(process, temperature, pump, currents), folder, outputs)
    dc = dc_figures(folder, currents)
    if currents:
        return dc, None

    print(f"{name}: transients at vctrl {', '.join(f'{level:.2f}' for level in LEVELS)} V, "
          f"trims {', '.join(map(str, TRIMS))}", flush=True)
    outputs = [f"edges_{level:.2f}_{code}.txt" for level in LEVELS for code in TRIMS]
    run(EDGES_DECK, edges_setting(process, temperature, pump), folder, outputs)
    _, _, windows, end = schedule()
    edges = {(level, code): edge_figures(folder / f"edges_{level:.2f}_{code}.txt", windows, end)
             for level in LEVELS for code in TRIMS}
    return dc, edges


def currents_lines(name, dc):
    """One line per level with the steering currents, and the misses of the bleed and of DN against UP."""
    figures = dc["currents"]
    lines, misses = [], []
    for index, level in enumerate(figures["level"]):
        up, down, bleed = (float(figures[key][index]) for key in ("up", "down", "bleed"))
        if not (up > 0 and down > 0 and bleed > 0):
            raise spice.SimulationError(f"{name} at {level:.2f} V: UP {up:.3g}, DN {down:.3g}, bleed {bleed:.3g} A")
        ratio, mismatch = bleed / up, down / up - 1
        lines.append(f"{name} trim {REFERENCE_TRIM} vctrl {level:.2f} V: UP {up * 1e6:.3f} uA, DN {down * 1e6:.3f} uA, "
                     f"bleed {bleed * 1e6:.3f} uA, bleed/UP {ratio:.4f}, DN/UP - 1 {mismatch * 100:+.2f} %")
        if abs(ratio / BLEED_SHARE - 1) > BLEED_ERROR_MAX:
            misses.append(f"{name} {level:.2f} V: bleed/UP {ratio:.4f}, more than 1 % from {BLEED_SHARE}")
        if abs(mismatch) > MISMATCH_MAX:
            misses.append(f"{name} {level:.2f} V: DN differs from UP by {mismatch * 100:+.2f} %")
    return lines, misses


def judge(name, dc, edges):
    """Print the detail of every run and one line per level; return the misses."""
    misses = []
    share, offset = dc["share"], dc["offset"]
    if share < TAIL_SHARE_MIN:
        misses.append(f"{name}: a tail share of {share:.3f}")
    if offset > DC_OFFSET_MAX:
        misses.append(f"{name}: {offset * 1e3:.2f} mV between vdum and vctrl in DC")
    for level in LEVELS:
        rows = []
        for code in TRIMS:
            result = edges[level, code]
            for case in ("reference", "divider"):
                figures = result[case]
                share_kick = figures["kick"] / result["cycle_charge"]
                share_floor = figures["floor"] / result["cycle_charge"]
                rows.append((case, code, figures["excursion"], figures["kick"], share_kick, share_floor))
                print(f"  {name} vctrl {level:.2f} trim {code:2d} Ip {result['current'] * 1e6:5.1f} uA missing {case:9s} edges: "
                      f"excursion {figures['excursion'] * 1e3:6.2f} mV, kick {figures['kick'] * 1e15:7.2f} fC "
                      f"({share_kick * 100:+6.2f} %), steady cycles differ by {share_floor * 100:+.2f} %", flush=True)
                if abs(share_floor) > FLOOR_SHARE_MAX:
                    misses.append(f"{name} {level:.2f} V trim {code} {case}: steady cycles differ by "
                                  f"{share_floor * 100:.2f} %")
            if result["ringing"] > RINGING_MAX:
                misses.append(f"{name} {level:.2f} V trim {code}: vdum overshoots a vctrl step by "
                              f"{result['ringing'] * 100:.1f} %")
        largest = worst(rows, key=lambda row: row[2])
        strongest = worst(rows, key=lambda row: abs(row[4]))
        ring = max(edges[level, code]["ringing"] for code in TRIMS)
        print(f"{name} vctrl {level:.2f} V: tails at least {share * 100:.1f} % of nominal, "
              f"DC |vdum-vctrl| {offset * 1e3:.2f} mV, transient |vdum-vctrl| {largest[2] * 1e3:.2f} mV "
              f"(trim {largest[1]}, {largest[0]}), kick {strongest[3] * 1e15:+.2f} fC = {strongest[4] * 100:+.2f} % "
              f"of 0.3*Ip*T (trim {strongest[1]}, {strongest[0]}), ringing {ring * 100:.1f} %", flush=True)
        if largest[2] > EXCURSION_MAX:
            misses.append(f"{name} {level:.2f} V: vdum moves {largest[2] * 1e3:.1f} mV from vctrl")
        if abs(strongest[4]) > KICK_SHARE_MAX:
            misses.append(f"{name} {level:.2f} V: a kick of {strongest[4] * 100:.1f} % of a cycle's bleed charge")
    return misses


def main():
    parser = argparse.ArgumentParser(description="Dummy buffer of the pump through missing edges")
    parser.add_argument("--out", type=Path, default=spice.ROOT / "build" / "pump-buffer")
    parser.add_argument("--pump", type=Path, default=spice.ROOT / "analog" / "cp.sp")
    parser.add_argument("--corner", action="append", choices=[name for name, _, _ in CORNERS])
    parser.add_argument("--currents", action="store_true",
                        help="run the DC decks alone and print the UP, DN and bleed currents")
    arguments = parser.parse_args()
    if not (KIT / "libs.tech" / "ngspice" / "sky130.lib.spice").is_file():
        print(f"pump_buffer bench error: no SKY130 kit under {KIT}", file=sys.stderr)
        return 1
    pump = arguments.pump.resolve()
    print(f"pump_buffer: {pump}", flush=True)

    misses = []
    currents = []
    try:
        for name, process, temperature in CORNERS:
            if arguments.corner and name not in arguments.corner:
                continue
            dc, edges = corner_run(name, process, temperature, pump, arguments.out.resolve(), arguments.currents)
            if arguments.currents:
                lines, found = currents_lines(name, dc)
                currents += lines
                misses += found
            else:
                misses += judge(name, dc, edges)
    except spice.SimulationError as error:
        print(f"pump_buffer bench error: {error}", file=sys.stderr, flush=True)
        spice.report_usage()
        return 1
    spice.report_usage()
    for line in currents:
        print(line, flush=True)
    for miss in misses:
        print(f"pump_buffer miss: {miss}", flush=True)
    print("pump_buffer: " + ("FAIL" if misses else "PASS"), flush=True)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
