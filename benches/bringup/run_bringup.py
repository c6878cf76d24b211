#!/usr/bin/env python3
"""Behavioural loop bring-up: run the deck and measure the phase step."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import signal

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "benches"))

import cosim  # noqa: E402
from measure import crossings, freq_error_ppm, read_raw, settle_time, tie  # noqa: E402

FREF = 100e6
TREF = 1 / FREF
IP = 75.2e-6
KVCO = 85e6
F0 = 3.2e9
VCENTER = 0.85
R1, C1, C2, R3, C3 = 16.7e3, 82e-12, 4.7e-12, 10e3, 1.33e-12
FIRST_EDGE = 1e-9
EDGE = 50e-12
SHIFT = 200e-12
STEP_CYCLE = 101
RUN_AFTER_STEP = 2.2e-6
SETTLE_BAND = 25e-12
WINDOW = 1e-6
DN_WIDTH = 0.17e-9

# The wrapper holds the modulator in reset for RESET_EDGES divider cycles,
# then its pipeline takes a few more before the carries reach m
MASH_FILL = cosim.RESET_EDGES + 4


def ripple_preset(vlock, steps=2000):
    """Return C1, vctrl and vtune at t = 0 on the locked ripple cycle.

    The UP pulse starts at the first reference edge and lasts the bleed
    charge plus the reset pulse, and the cycle average of vtune is vlock.
    """
    rise = FIRST_EDGE + EDGE / 2
    up_width = 0.3 * TREF + DN_WIDTH
    matrix = np.array([[-1 / (R1 * C1), 1 / (R1 * C1), 0],
                       [1 / (R1 * C2), -1 / (R1 * C2) - 1 / (R3 * C2), 1 / (R3 * C2)],
                       [0, 1 / (R3 * C3), -1 / (R3 * C3)]])
    step = TREF / steps
    times = np.arange(steps) * step
    current = -0.3 * IP * np.ones(steps)
    current[(times >= rise) & (times < rise + up_width)] += IP
    current[(times >= rise + up_width - DN_WIDTH) & (times < rise + up_width)] -= IP
    propagate = np.eye(3) + matrix * step + (matrix @ matrix) * step ** 2 / 2

    def cycle(start):
        states = np.zeros((steps + 1, 3))
        states[0] = start
        for index in range(steps):
            states[index + 1] = propagate @ states[index] + [0, current[index] * step / C2, 0]
        return states

    # Solve for the periodic state, then shift it so that vtune averages vlock.
    # A common shift of all three nodes carries no current, so lstsq picks one.
    drift = cycle(np.zeros(3))[-1]
    start = np.linalg.lstsq(np.eye(3) - np.linalg.matrix_power(propagate, steps),
                            drift, rcond=None)[0]
    return start + vlock - cycle(start)[:-1, 2].mean()


def loaded_moduli(nint, frac_word, live, count, workdir):
    """Return the modulus of each divider cycle, first cycle first."""
    if frac_word == 0 and not live:
        return np.full(count, nint, dtype=int)
    sequence = cosim.reference_sequence(workdir, nint, frac_word, cycles=count + MASH_FILL)
    if live:
        # The divider loads m before the modulator sees the same divider edge,
        # and the first cycle counts from t = 0 to the first divider edge
        return np.array([nint, sequence[0]] + sequence[:count - 2], dtype=int)
    # Drop the reset value and the pipeline fill, which would start the run
    # with a divider phase error of a few hundred picoseconds
    return np.array(sequence[MASH_FILL:MASH_FILL + count], dtype=int)


def phase_preset(moduli, target):
    """Return the oscillator phase at t = 0 that puts the divider edges 3 ns
    after the reference edges on average, and the clk_i edges counted to the
    first divider edge."""
    n_ratio = target / FREF
    sums = 4 * np.cumsum(moduli)
    wander = np.mean(sums - n_ratio * np.arange(1, len(moduli) + 1))
    phase0 = wander + n_ratio - target * (FIRST_EDGE + EDGE / 2 + 0.3 * TREF)
    first_count = moduli[0] - (int(np.ceil(phase0 / 4)) - 1)
    return phase0, first_count


def table_lines(moduli):
    """Return a divider that fires where the oscillator phase reaches 4 times
    the running sum of the moduli."""
    edges = 4 * np.concatenate(([0], np.cumsum(moduli)))
    points = [(-4.0 * moduli[0], -1.0)] + [(float(edge), float(index))
                                          for index, edge in enumerate(edges)]
    pairs = [f"{x:.1f},{y:.1f}" for x, y in points]
    rows = [", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return ["* Divider by modulus table",
            ".func divphase(x) = pwl(x,",
            "+ " + ",\n+ ".join(rows),
            "+ )",
            "Bfb fb 0 V = {vdd/2}*(1 + sin(2*pi*divphase(V(ph))))",
            "afb [fb] [fbd] tocmos"]


def cosim_lines(workdir, nint, frac_word, first_count):
    """Return the behavioural divider and the MASH RTL in one d_cosim."""
    cosim.build(workdir, nint, frac_word)
    image = workdir / "bringup_divider.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "bringup_divider",
                    f"-Pbringup_divider.FIRST_COUNT={first_count}", "-o", str(image),
                    str(cosim.RTL), str(workdir / "mash111_cosim.v"),
                    str(HERE / "bringup_divider.v")], check=True)
    return ["* Divider and modulator in d_cosim",
            "aclk [clk_i] [clkd] tocmos",
            "adivider [clkd] [fbd] divider",
            f".model divider d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"] "
            f"delay={cosim.RTL_DELAY:g}"]


def write_include(path, lines, vpreset, phase0, tstep, tstop):
    """Write the word, the presets and the divider for the deck."""
    preset = ripple_preset(vpreset)
    header = ["* Word, presets and divider",
              f".param vc1={preset[0]:.6f}",
              f".param vctrl0={preset[1]:.6f}",
              f".param vtune0={preset[2]:.6f}",
              f".param phase0={phase0:.4f}",
              f".param tstep={tstep:.6e}",
              f".param tstop={tstop:.6e}"]
    path.write_text("\n".join(header + lines) + "\n")


def closed_loop_step(n_ratio, times):
    """Return the linear loop's phase-step response, crossover and margin."""
    ctotal = C1 + C2
    numerator = IP * KVCO / (n_ratio * ctotal) * np.array([R1 * C1, 1.0])
    denominator = np.polymul(np.polymul([R1 * C1 * C2 / ctotal, 1.0], [R3 * C3, 1.0]),
                             [1.0, 0.0, 0.0])
    frequency = np.logspace(3, 8, 20001)
    _, response = signal.freqs(numerator, denominator, worN=2 * np.pi * frequency)
    cross = np.flatnonzero(np.abs(response) < 1)[0]
    margin = 180 + np.degrees(np.angle(response[cross]))
    closed = signal.lti(numerator, np.polyadd(denominator, numerator))
    _, step = signal.step(closed, T=times)
    return step, frequency[cross], margin


def settle_to(edges, error, level, start):
    """Return the time from start after which error stays within the band
    around level, or nan if it never does."""
    outside = np.flatnonzero((edges >= start) & (np.abs(error - level) > SETTLE_BAND))
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 == edges.size:
        return np.nan
    return edges[outside[-1] + 1] - start


def figures(edges, target, step_time):
    """Measure frequency error, TIE and settling from clk_i edge times."""
    period = 4 / target
    count = np.round((edges - edges[0]) / period)
    if np.any(np.diff(count) != 1):
        raise RuntimeError("clk_i edge missed or doubled")

    # Take the offset from the half microsecond before the step
    error = tie(edges, period)
    before = (edges > step_time - 0.5e-6) & (edges < step_time)
    error -= error[before].mean()

    last = edges > edges[-1] - WINDOW
    try:
        settle = settle_time(edges, error, step_time, SETTLE_BAND, WINDOW)
    except ValueError:
        settle = np.nan
    return {"tie": error,
            "freq_error_ppm": freq_error_ppm(edges, period, (edges[-1] - WINDOW, edges[-1])),
            "tie_pp_ps": np.ptp(error[last]) * 1e12,
            "final_mean_ps": error[last].mean() * 1e12,
            "settle_us": settle * 1e6,
            "settle_to_shift_us": settle_to(edges, error, SHIFT, step_time) * 1e6,
            "pre_step_pp_ps": np.ptp(error[before]) * 1e12}


def model_edges(edges, n_ratio, target, step_time):
    """Return ideal clk_i edges moved by the linear loop's step response."""
    period = 4 / target
    ideal = edges[0] + np.round((edges - edges[0]) / period) * period
    after = ideal >= step_time
    response, crossover, margin = closed_loop_step(n_ratio, ideal[after] - step_time)
    moved = ideal.copy()
    moved[after] += SHIFT * response
    return moved, crossover, margin


def agreement(edges, error, model_error, step_time):
    """Return the largest TIE difference after the step in % of the step,
    edge by edge and averaged over each reference cycle."""
    after = edges >= step_time
    difference = error[after] - model_error[after]
    cycle = np.floor((edges[after] - step_time) / TREF).astype(int)
    full = cycle < cycle.max()
    averaged = np.bincount(cycle[full], difference[full]) / np.bincount(cycle[full])
    return (np.max(np.abs(difference)) / SHIFT * 100,
            np.max(np.abs(averaged)) / SHIFT * 100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nint", type=int, default=8)
    parser.add_argument("--frac", type=float, default=0.0)
    parser.add_argument("--cosim", action="store_true",
                        help="run the divider and the MASH RTL live in d_cosim")
    parser.add_argument("--after", type=float, default=RUN_AFTER_STEP * 1e6,
                        help="run length after the step in microseconds")
    parser.add_argument("--offset", type=float, default=0.0,
                        help="preset offset from lock on the filter nodes in volts")
    parser.add_argument("--workdir", type=Path, default=Path("bringup_run"))
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args()

    workdir = args.workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    frac_word = int(round(args.frac * 2 ** 20))
    n_ratio = 4 * (args.nint + args.frac)
    target = n_ratio * FREF
    vlock = VCENTER + (target - F0) / KVCO
    step_time = FIRST_EDGE + STEP_CYCLE * TREF
    tstep = step_time - 0.25 * TREF
    tstop = step_time + args.after * 1e-6

    # Build the divider
    kind = "d_cosim" if args.cosim else "MASH table" if frac_word else "fixed modulus"
    print(f"run_bringup: N = {n_ratio:.4f}, target {target / 1e9:.4f} GHz, "
          f"vlock {vlock:.4f} V, divider by {kind}")
    moduli = loaded_moduli(args.nint, frac_word, args.cosim, int(tstop / TREF) + 40, workdir)
    print(f"run_bringup: moduli {moduli.min()}..{moduli.max()}, mean {moduli.mean():.4f}")
    phase0, first_count = phase_preset(moduli, target)
    if args.cosim:
        lines = cosim_lines(workdir, args.nint, frac_word, first_count)
    else:
        lines = table_lines(moduli)
    write_include(workdir / "divider.inc", lines, vlock + args.offset, phase0, tstep,
                  tstop)
    shutil.copy(HERE / "loop_bringup.cir", workdir / "loop_bringup.cir")
    shutil.copy(HERE / ".spiceinit", workdir / ".spiceinit")

    # Run the deck
    print(f"run_bringup: ngspice in {workdir}")
    run = subprocess.run([args.ngspice, "-b", "loop_bringup.cir"], cwd=workdir,
                         capture_output=True, text=True)
    (workdir / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (workdir / "loop_bringup.raw").exists():
        sys.exit(f"run_bringup: ngspice failed, see {workdir / 'ngspice.log'}")
    usage = dict(re.findall(r"^Transient (analysis time|timepoints) = ([0-9.eE+-]+)",
                            run.stdout, re.M))
    cpu = float(usage["analysis time"])
    points = float(usage["timepoints"])

    # Measure the run and the linear model on the same edges
    raw = read_raw(workdir / "loop_bringup.raw", ["clk_i"])
    edges = crossings(raw["time"], raw["clk_i"], 0.9)
    edges = edges[edges > 20e-9]
    result = figures(edges, target, step_time)
    moved, crossover, margin = model_edges(edges, n_ratio, target, step_time)
    model = figures(moved, target, step_time)
    worst, worst_cycle = agreement(edges, result["tie"], model["tie"], step_time)
    np.savetxt(workdir / "tie.txt", np.column_stack((edges, result["tie"], model["tie"])),
               header="edge_s tie_s model_tie_s")

    # Report
    print(f"run_bringup: linear model crossover {crossover / 1e3:.1f} kHz, "
          f"margin {margin:.1f} deg")
    print(f"{'figure':<20}{'deck':>10}{'model':>10}")
    for name in ("freq_error_ppm", "tie_pp_ps", "final_mean_ps", "settle_us",
                 "settle_to_shift_us", "pre_step_pp_ps"):
        print(f"{name:<20}{result[name]:>10.3f}{model[name]:>10.3f}")
    print(f"agreement_pct {worst:.2f}")
    print(f"agreement_cycle_pct {worst_cycle:.2f}")
    print(f"cpu_s {cpu:.2f}")
    print(f"points {points:.0f}")
    print(f"us_per_point {cpu / points * 1e6:.2f}")


if __name__ == "__main__":
    main()
