"""Noise decks of the jitter estimate"""
import math
import re
import resource
import time
from pathlib import Path

import numpy as np

import spice
from measure import crossings, read_raw
from model import noise

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "noise"

# Kicks into outp, after the tank and the varactor bias have settled
KICKS = 24
KICK_CHARGE = 20e-15
KICK_WIDTH = 10e-12
KICK_EDGE = 5e-12
FIRST_KICK = 30e-9
KICK_CYCLES = 10
ISF_STEP = 2e-12
BIAS_DRIFT = 2e-3

# Phases of the cycle where .noise runs
NOISE_PHASES = 16
WHITE_FREQUENCY = 3.2e9

# Pump switch states in lock as (UP, DN)
PUMP_SWITCHES = {"up": (1, 0), "both": (1, 1), "off": (0, 0)}

# Gate lines inside the pump whose noise reaches the output through more than one cell, as cp names them
# The output cells hang on the filtered lines, so the references' and the filters' own noise reaches
# them there.
PUMP_LINES = ("ireff", "nbiasf", "nbleedf", "pcasf", "ncasf", "nsimp")
# Top-level nets of the pump deck for cp's ports, so a port not named here fails the deck
PUMP_PORTS = {"VDD": "VDD", "VSS": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "iref": "iref_cp",
              "trim0": "trim0", "trim1": "trim1", "trim2": "trim2", "trim3": "trim3", "trim4": "trim4",
              "en": "VDD", "fast": "0", "vctrl": "vctrl"}
# The pump's .noise and AC runs reach the 100th reference harmonic, because line noise near each harmonic folds down
PUMP_SWEEP = "dec 5 1e3 1e10"

# Output buffer and divider edges
CML_SWING = 0.25
EDGE_STEP = 1e-12
EDGE_STOP = 24e-9


# Reading ngspice output

def read_table(path, columns=2):
    """Rows of a wrdata file as a float array; raise on a missing, empty or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise noise.NoiseError(f"{path}: ngspice output not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise noise.NoiseError(f"{path}:{number}: {len(fields)} fields, {columns} expected")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise noise.NoiseError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if not rows:
        raise noise.NoiseError(f"{path}: no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise noise.NoiseError(f"{path}: NaN or infinite values")
    return table


def read_spectrum(path):
    """Frequency and one-sided PSD (unit^2/Hz) from a wrdata file of onoise_spectrum."""
    table = read_table(path)
    frequency, density = table[:, 0], table[:, 1]
    if np.any(density < 0):
        raise noise.NoiseError(f"{path}: negative noise density")
    if frequency.size > 1 and np.any(np.diff(frequency) <= 0):
        raise noise.NoiseError(f"{path}: frequency does not increase")
    return frequency, density ** 2


def read_contributions(path):
    """Frequency, device names and each device's total noise PSD from a wrdata file with names."""
    names, table = named_table(path)
    if np.any(table[:, 1:] < 0):
        raise noise.NoiseError(f"{path}: negative values")

    # Keep device totals, dropping the parts that extend a total's name
    devices = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [name for name in devices
              if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in devices)]
    if not totals:
        raise noise.NoiseError(f"{path}: no device contributions")
    columns = [names.index(name) for name in totals]
    return table[:, 0], totals, table[:, columns].T ** 2


def read_value(path, count=1):
    """The values of an operating point's wrdata file."""
    table = read_table(path, 2 * count)
    if table.shape[0] != 1:
        raise noise.NoiseError(f"{path}: {table.shape[0]} rows, one expected")
    return table[0, 1::2]


def named_table(path):
    """Column names and rows of a wrdata file written with wr_vecnames; the scale must rise."""
    path = Path(path)
    if not path.is_file():
        raise noise.NoiseError(f"{path}: ngspice output not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise noise.NoiseError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise noise.NoiseError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise noise.NoiseError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise noise.NoiseError(f"{path}: NaN or infinite values")
    if table.shape[0] > 1 and np.any(np.diff(table[:, 0]) <= 0):
        raise noise.NoiseError(f"{path}: {names[0]} does not increase")
    return names, table


def read_device_noise(path):
    """Frequency, each device's (total, flicker) PSD and the total PSD from a .noise wrdata file with names.

    A device's total is its own column, and its flicker the sum of its parts named 1overf.
    """
    names, table = named_table(path)
    if "onoise_spectrum" not in names:
        raise noise.NoiseError(f"{path}: no onoise_spectrum")
    if np.any(table[:, 1:] < 0):
        raise noise.NoiseError(f"{path}: negative noise density")
    parts = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [name for name in parts
              if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in parts)]
    if not totals:
        raise noise.NoiseError(f"{path}: no device contributions")
    devices = {}
    for name in totals:
        total = table[:, names.index(name)] ** 2
        flicker = np.zeros_like(total)
        for part in parts:
            if part != name and part.startswith(name) and "1overf" in part[len(name):]:
                flicker = flicker + table[:, names.index(part)] ** 2
        if np.any(flicker > total * (1 + 1e-6) + 1e-300):
            raise noise.NoiseError(f"{path}: {name} has more flicker noise than noise")
        devices[name[len("onoise") + 1:]] = (total, flicker)
    return table[:, 0], devices, table[:, names.index("onoise_spectrum")] ** 2


def read_transfer(path, output, line):
    """Frequency and the complex ratio of output to line from an AC wrdata file with names."""
    names, table = named_table(path)
    if names.count(output) != 2 or names.count(line) != 2 or len(names) != 5:
        raise noise.NoiseError(f"{path}: columns {names}, expected frequency and {output} and {line} as complex pairs")
    first, second = names.index(output), names.index(line)
    across = table[:, second] + 1j * table[:, second + 1]
    if np.any(across == 0):
        raise noise.NoiseError(f"{path}: no voltage on {line}")
    return table[:, 0], (table[:, first] + 1j * table[:, first + 1]) / across


def probe_cell(netlist, cell, lines):
    """A cell's subcircuit copied from a netlist as CELL_lines, with its internal lines as extra ports.

    Returns the copy and its port list.
    """
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s((?:[^\n]*)(?:\n\+[^\n]*)*)\n(.*?)^\.ends",
                      netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise noise.NoiseError(f"no subcircuit {cell} in the netlist")
    ports = [word for word in found[1].replace("\n+", " ").split() if "=" not in word]
    nodes = set()
    for line in found[2].splitlines():
        if line.strip() and not line.lstrip().startswith(("*", ".")):
            nodes.update(line.split("$")[0].split()[1:])
    added = [line for line in lines if line not in ports]
    missing = [line for line in added if line not in nodes]
    if missing:
        raise noise.NoiseError(f"{cell} has no node {', '.join(missing)}")
    header = f".subckt {cell}_lines {' '.join(ports + added)}"
    return f"{header}\n{found[2]}.ends\n", ports + added


def _case(folder, deck, setting_name, setting):
    """Copy a deck and its setting into a folder of its own and run it there."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.kit_settings()
    (folder / deck).write_text(spice.deck_text(DECKS / deck))
    (folder / setting_name).write_text(setting)
    return spice.run_deck(folder, deck, minutes=20)


def _head(*parents):
    lines = [f'.include "{spice.environment_file("SIGNOFF_HEADER")}"',
             f'.include "{spice.environment_file("SIGNOFF_NETLIST")}"']
    lines += [f'.include "{ROOT / "analog" / (parent + ".sp")}"' for parent in parents]
    return "\n".join(lines) + "\n"


def _band_params(band):
    return " ".join(f"b{bit}={band >> bit & 1}" for bit in range(4))


def kick_offsets(count=KICKS):
    """Kick phases in cycles, one in each of count strata, in a fixed shuffled order.

    The shuffle keeps the phases spread when the oscillator runs a little off
    the period that placed them.
    """
    order = np.random.default_rng(1).permutation(count)
    return (order + 0.5) / count


def _kick_pwl(times, charge):
    current = charge / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{start + KICK_WIDTH - KICK_EDGE:.6e} {current:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return " ".join(points)


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def oscillator(folder, band, vtune, kvco, frequency=noise.TARGET):
    """ISF from kicks, then .noise at phases of the cycle, combined into L(df)."""
    folder = Path(folder)
    vdd = spice.vdd()
    period = 1 / frequency

    # Run the reference and both kicked copies in one transient
    kick_starts = FIRST_KICK + period * (KICK_CYCLES * np.arange(KICKS) + kick_offsets())
    stop = kick_starts[-1] + KICK_CYCLES * period
    setting = _head() + "\n".join([
        f".param vdd={vdd:.4f} vtune={vtune:.5f} {_band_params(band)}",
        f".param tstep={ISF_STEP:.4g} tstop={stop:.6g}",
        f"ikick_small 0 small_p pwl({_kick_pwl(kick_starts, KICK_CHARGE)})",
        f"ikick_large 0 large_p pwl({_kick_pwl(kick_starts, 2 * KICK_CHARGE)})"]) + "\n"
    log = _case(folder / "isf", "isf.cir", "isf_setting.inc", setting)
    cpu = {"isf": spice.usage(log)[0]}
    run = read_raw(folder / "isf" / "isf.raw")
    time_axis = run["time"]

    # Drop the start-up edges
    edges = {}
    for name in ("ref", "small", "large"):
        found = crossings(time_axis, run[f"v({name}_p)"] - run[f"v({name}_n)"], 0.0, "rise")
        edges[name] = found[found > FIRST_KICK - 10e-9]
    settled = edges["ref"][edges["ref"] < FIRST_KICK]
    measured = (settled.size - 1) / (settled[-1] - settled[0])
    print(f"isf: oscillator at {measured / 1e9:.4f} GHz in band {band} at vtune {vtune:.4f} V", flush=True)

    # Check that the bias had settled over the kicks
    cycles = edges["ref"]
    for node in ("v(xreference.vvar)", "v(xreference.xvco.gp)", "v(xreference.xvco.gn)"):
        means = noise.cycle_means(time_axis, run[node], cycles)
        drift = abs(np.mean(means[-4:]) - np.mean(means[:4]))
        if drift > BIAS_DRIFT:
            raise noise.NoiseError(f"{node} moves {drift * 1e3:.1f} mV over the kicks, not settled")

    # Reduce kicks to the ISF
    count = min(edge.size for edge in edges.values())
    centres = kick_starts + KICK_WIDTH / 2
    phases, small = noise.isf_samples(edges["ref"][:count], edges["small"][:count], centres, KICK_CHARGE, measured)
    _, large = noise.isf_samples(edges["ref"][:count], edges["large"][:count], centres, 2 * KICK_CHARGE, measured)
    spread = noise.check_linearity(small, large)
    coefficients = noise.fit_isf(phases, small)
    noise.check_isf_sign(coefficients)
    print(f"isf: rms {noise.isf_rms(coefficients):.4g} rad/C over {phases.size} kicks, two kick sizes differ by "
          f"{spread:.1%} of it", flush=True)

    # Take the tank voltages over one settled cycle of the reference copy
    last = edges["ref"][edges["ref"] < FIRST_KICK][-2:]
    points = []
    for index in range(NOISE_PHASES):
        phase = 2 * np.pi * index / NOISE_PHASES
        instant = last[0] + phase / (2 * np.pi) * (last[1] - last[0])
        hold = [float(np.interp(instant, time_axis, run[f"v(ref_{side})"])) for side in ("p", "n")]
        # Symmetry gives outn the ISF of outp half a cycle later
        weights = [float(noise.isf_value(coefficients, phase)), float(noise.isf_value(coefficients, phase + np.pi))]
        points.append((phase, hold, weights))

    # Run .noise at each phase
    white, into, gate = [], {"p": [], "n": [], "sum": []}, []
    cpu["tank"] = 0.0
    for index, (phase, hold, weights) in enumerate(points):
        setting = _head() + "\n".join([
            f".param vdd={vdd:.4f} vtune={vtune:.5f} {_band_params(band)}",
            f".param hold_p={hold[0]:.6f} hold_n={hold[1]:.6f} isf_p={weights[0]:.6e} isf_n={weights[1]:.6e}"]) + "\n"
        place = folder / f"tank{index:02d}"
        start = _child_cpu()
        _case(place, "tank.cir", "tank_setting.inc", setting)
        cpu["tank"] += _child_cpu() - start
        frequency, density = read_spectrum(place / "tank_white.txt")
        white.append(float(np.interp(WHITE_FREQUENCY, frequency, density)))
        for node in into:
            low_frequency, names, contributions = read_contributions(place / f"tank_low_{node}.txt")
            if index == 0 and node == "p":
                devices = names
            if names != devices:
                raise noise.NoiseError(f"{place}: device list differs between runs")
            into[node].append(contributions)
        gate_frequency, gate_density = read_spectrum(place / "tank_gate.txt")
        gate.append(gate_density)

    white_mean = float(np.mean(white))
    weights = np.array([point[2] for point in points])
    low_density = noise.upconverted(weights[:, 0], weights[:, 1], into["p"], into["n"], into["sum"])
    gate_density = np.mean(gate, axis=0)
    level, white_part, low_part, gate_part = noise.phase_noise(noise.OFFSETS, white_mean, low_frequency, low_density,
                                                        gate_frequency, gate_density, kvco)
    return {"frequency": measured, "level": level, "white": white_part, "low": low_part, "gate": gate_part,
            "phases": phases, "small": small, "large": large, "coefficients": coefficients, "cpu": cpu}


def pump_setting(ports, trim, vctrl, up, dn):
    """Models, cells, the probed pump and the control lines of one switch state's runs."""
    nodes = {line: PUMP_PORTS.get(line, line) for line in PUMP_LINES}
    unknown = [port for port in ports if port not in PUMP_PORTS and port not in PUMP_LINES]
    if unknown:
        raise noise.NoiseError(f"the pump deck does not know cp's ports {', '.join(unknown)}")
    lines = [f".param vdd={spice.vdd():.4f} vctrl={vctrl:.5f} up={up} dn={dn}",
             ".param " + " ".join(f"t{bit}={trim >> bit & 1}" for bit in range(5)),
             f"xcp {' '.join(PUMP_PORTS.get(port, port) for port in ports)} cp_lines"]
    lines += [f"iinj_{line} 0 {node} dc 0 ac 0" for line, node in nodes.items()]

    # Output noise, then each line's noise, each with every device's part
    lines += [".control", "op", "wrdata pump_current.txt vhold#branch", "set wr_vecnames", "set wr_singlescale",
              f"noise v(sense) vhold {PUMP_SWEEP} 1", "setplot noise1", "wrdata pump_output.txt all"]
    for index, (line, node) in enumerate(nodes.items()):
        lines += [f"noise v({node}) vhold {PUMP_SWEEP} 1", f"setplot noise{2 * index + 3}",
                  f"wrdata pump_line_{line}.txt all"]

    # Inject into one line at a time for its transfer to the output
    lines.append("alter vhold acmag=0")
    for line, node in nodes.items():
        lines += [f"alter iinj_{line} acmag=1", f"ac {PUMP_SWEEP}",
                  f"wrdata pump_transfer_{line}.txt vhold#branch v({node})", f"alter iinj_{line} acmag=0"]
    return "\n".join(lines + ["quit", ".endc"]) + "\n"


def pump_part(device, line):
    """Contributor name of a device: its line and its cell's instance without the bit number."""
    path = device.split(".")
    if len(path) < 3:
        raise noise.NoiseError(f"device name {device} has no instance path")
    owner = "bias block" if path[1] == "xbias" else re.sub(r"\d+$", "", path[2])
    return f"{line} line: {owner}" if line else owner


def pump(folder, trim, vctrl, up_current, bleed_current, reset_delay, fref):
    """Output current noise of the pump in lock (A^2/Hz at OFFSETS), its shares and its contributors."""
    folder = Path(folder)
    shares = noise.pump_on_share(up_current, bleed_current, reset_delay, fref)
    probe, ports = probe_cell(spice.environment_file("SIGNOFF_NETLIST").read_text(), "cp", PUMP_LINES)

    # Run each switch state
    states = {}
    for state, (up, dn) in PUMP_SWITCHES.items():
        place = folder / f"pump_{state}"
        _case(place, "pump.cir", "pump_setting.inc", _head() + probe + pump_setting(ports, trim, vctrl, up, dn))
        current = read_value(place / "pump_current.txt")[0]
        frequency, output, total = read_device_noise(place / "pump_output.txt")
        lines, transfer = {}, {}
        for line in PUMP_LINES:
            node = PUMP_PORTS.get(line, line)
            line_frequency, lines[line], _ = read_device_noise(place / f"pump_line_{line}.txt")
            ac_frequency, transfer[line] = read_transfer(place / f"pump_transfer_{line}.txt", "vhold#branch",
                                                         f"v({node})")
            for other in (line_frequency, ac_frequency):
                if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-6):
                    raise noise.NoiseError(f"{place}: line {line} is on another frequency axis")
        states[state] = noise.PumpState(frequency, total, output, lines, transfer)
        print(f"pump {state}: {current * 1e6:.2f} uA into vctrl, "
              f"{math.sqrt(noise.log_interp(np.array([1e5]), frequency, total)[0]) * 1e12:.3g} pA/rtHz at 100 kHz",
              flush=True)

    # Combine the states through each line and cell
    parts, errors = noise.pump_noise(shares, states, fref)
    print("pump: duties " + ", ".join(f"{state} {share:.4f}" for state, share in shares.items())
          + "; lines and devices give each state's .noise total within "
          + ", ".join(f"{error:.1%} ({state})" for state, error in errors.items()), flush=True)
    for line in PUMP_LINES:
        owners = sum(1 for part in parts.values() if part["line"] == line)
        at = {state: noise.complex_interp(np.array([1e4, 1e6]), states[state].frequency, states[state].transfer[line])
              for state in noise.PUMP_STATES}
        low, high = (noise.coherence(shares, {state: values[index] for state, values in at.items()})
                     for index in (0, 1))
        print(f"pump: line {line} carries {owners} devices' noise; its duty-weighted transfer is {low:.3f} of its "
              f"rms at 10 kHz and {high:.3f} at 1 MHz", flush=True)

    contributors = {}
    for device, part in parts.items():
        name = pump_part(device, part["line"])
        entry = contributors.setdefault(name, {"line": part["line"] or "", "flicker": 0.0, "thermal": 0.0})
        entry["flicker"] = entry["flicker"] + part["flicker"]
        entry["thermal"] = entry["thermal"] + part["thermal"]
    contributors = {name: {"line": entry["line"], "flicker": np.asarray(entry["flicker"]).tolist(),
                           "thermal": np.asarray(entry["thermal"]).tolist()} for name, entry in contributors.items()}
    total = sum(part["flicker"] + part["thermal"] for part in parts.values())
    powers = sum(shares[state] * noise.log_interp(noise.OFFSETS, states[state].frequency, states[state].total)
                 for state in noise.PUMP_STATES)
    print(f"pump: {math.sqrt(np.interp(5, np.log10(noise.OFFSETS), total)) * 1e12:.3g} pA/rtHz at 100 kHz through "
          f"the lines and cells, against {math.sqrt(np.interp(5, np.log10(noise.OFFSETS), powers)) * 1e12:.3g} "
          "from the states' powers weighted by duty", flush=True)
    return total, shares, contributors


def _edge_instant(time_axis, value, level, rising=True):
    """Time, slope and 10-90 % transition of the last complete edge of a node."""
    found = crossings(time_axis, value, level, "rise" if rising else "fall")
    if found.size < 2:
        raise noise.NoiseError("too few edges")
    instant = found[-2]
    low, high = np.min(value), np.max(value)
    ten = crossings(time_axis, value, low + 0.1 * (high - low), "rise")
    ninety = crossings(time_axis, value, low + 0.9 * (high - low), "rise")
    start = ten[ten <= instant][-1]
    finish = ninety[ninety >= instant][0]
    return instant, finish - start


def edges(folder):
    """rms jitter of the buffer's clk_i edge and of the divider's div_clk edge, at 800 MHz."""
    folder = Path(folder)
    vdd = spice.vdd()
    middle = vdd - CML_SWING
    setting = _head("mmd") + "\n".join([
        f".param vdd={vdd:.4f} cml_mid={middle:.4f} cml_swing={CML_SWING:.4f}",
        f".param tstep={EDGE_STEP:.4g} tstop={EDGE_STOP:.6g}"]) + "\n"
    _case(folder / "edges", "edges.cir", "edges_setting.inc", setting)
    run = read_raw(folder / "edges" / "edges.raw")
    time_axis = run["time"]
    divider_edges = crossings(time_axis, run["v(div_clk)"], vdd / 2, "rise")
    if divider_edges.size < 2 or abs(np.diff(divider_edges)[-1] - 10e-9) > 0.1e-9:
        raise noise.NoiseError(f"divider edges {divider_edges} are not 10 ns apart at modulus 8")

    result = {}
    for name, node in (("buffer", "v(clk_i)"), ("divider", "v(div_clk)")):
        instant, transition = _edge_instant(time_axis, run[node], vdd / 2)
        cml = [float(np.interp(instant, time_axis, middle + CML_SWING * np.sin(2 * np.pi * 800e6 * time_axis + shift)))
               for shift in (0.0, np.pi)]
        lines = [f".param vdd={vdd:.4f} cml_p={cml[0]:.6f} cml_n={cml[1]:.6f}"]
        if name == "buffer":
            lines.append(f"vhold clk_i 0 dc {vdd / 2:.6f} ac 1")
        else:
            clock = float(np.interp(instant, time_axis, run["v(clk_i)"]))
            lines += [f"vclock clk_i 0 dc {clock:.6f}", f"vhold div_clk 0 dc {vdd / 2:.6f} ac 1"]
        place = folder / f"edge_{name}"
        _case(place, "edge_point.cir", "edge_point_setting.inc", _head("mmd") + "\n".join(lines) + "\n")
        current = read_value(place / "edge_current.txt")[0]
        frequency, density = read_spectrum(place / "edge_noise.txt")
        white = noise.log_interp(np.array([0.5 / transition]), frequency, density)[0]
        result[name] = noise.edge_jitter(white, current, transition)
        print(f"{name}: edge of {transition * 1e12:.1f} ps, {current * 1e6:.1f} uA, "
              f"{result[name] * 1e15:.1f} fs rms", flush=True)
    return result["divider"], result["buffer"]


def measure(folder, params=None, *, band=None, vtune=None, kvco=None, trim=None):
    """Every noise source of the jitter estimate at the corner of the environment."""
    folder = Path(folder) / "noise"
    if params is not None:
        band, vtune, kvco, trim = noise.lock_point(params)
        pump_args = (params.pump.up[trim], params.pump.bleed[trim], params.pump.reset_delay, params.fref)
        corner = params.corner
    else:
        if None in (band, vtune, kvco, trim):
            raise noise.NoiseError("give params, or band, vtune, kvco and trim")
        pump_args = (trim * 4.7e-6, 0.3 * trim * 4.7e-6, 150e-12, 100e6)
        corner = spice.corner()
    print(f"noise: {corner}, band {band}, vtune {vtune:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, trim {trim}", flush=True)

    start = time.time()
    tank = oscillator(folder, band, vtune, kvco)
    oscillator_s = time.time() - start
    start = time.time()
    pump_density, shares, contributors = pump(folder, trim, vtune, *pump_args)
    pump_s = time.time() - start
    start = time.time()
    divider_jitter, buffer_jitter = edges(folder)
    edges_s = time.time() - start

    sources = noise.NoiseSources(
        corner=corner, source=f"benches/noise_sources.py at {corner}, schematic", band=band, vtune=vtune, trim=trim,
        frequency=tank["frequency"], offsets=noise.OFFSETS.tolist(), oscillator=tank["level"].tolist(),
        oscillator_white=tank["white"].tolist(), oscillator_low=tank["low"].tolist(),
        oscillator_gate=tank["gate"].tolist(), isf_phases=tank["phases"].tolist(),
        isf_small=tank["small"].tolist(), isf_large=tank["large"].tolist(),
        isf_coefficients=tank["coefficients"].tolist(), pump=pump_density.tolist(), pump_on_share=shares,
        divider_jitter_s=divider_jitter, buffer_jitter_s=buffer_jitter, pump_contributors=contributors,
        cpu_s={"oscillator_wall": oscillator_s, "pump_wall": pump_s, "edges_wall": edges_s, **tank["cpu"]})
    for offset in (1e5, 1e6, 1e7):
        print(f"noise estimate: L({offset:.0e} Hz) = {sources.oscillator_dbc(offset):.1f} dBc/Hz at the oscillator, "
              "free running", flush=True)
    print(f"noise estimate: pump {np.sqrt(np.interp(5, np.log10(noise.OFFSETS), pump_density)) * 1e12:.3g} pA/rtHz "
          f"at 100 kHz, divider {divider_jitter * 1e15:.0f} fs, buffer {buffer_jitter * 1e15:.0f} fs rms", flush=True)
    return sources


def main():
    import argparse
    from model.params import Params
    parser = argparse.ArgumentParser(description="noise sources at the corner of the environment")
    parser.add_argument("--params", help="fitted parameters (JSON); otherwise give the lock point")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vtune", type=float)
    parser.add_argument("--kvco", type=float, help="local Kvco at vtune, Hz/V")
    parser.add_argument("--trim", type=int)
    arguments = parser.parse_args()
    folder = spice.run_folder()
    start = _child_cpu()
    params = Params.from_json(arguments.params) if arguments.params else None
    sources = measure(folder, params, band=arguments.band, vtune=arguments.vtune, kvco=arguments.kvco,
                      trim=arguments.trim)
    sources.cpu_s["ngspice_total"] = _child_cpu() - start
    sources.to_json(folder / "noise.json")
    print(f"noise: ngspice CPU {sources.cpu_s['ngspice_total']:.0f} s, sources in {folder / 'noise.json'}", flush=True)


if __name__ == "__main__":
    main()
