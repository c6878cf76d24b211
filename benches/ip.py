"""Deck of the whole transistor IP for the loop and in-lock benches."""
import numpy as np

import cosim
import spice
from measure import crossings, frequency_by_regression, read_raw

REFERENCE = 100e6
PRESCALE = 4
RISE = 50e-12


def reference_pwl(rising_edges, stop):
    """A 100 MHz square wave with 50 ps edges whose rising edges fall at the given times."""
    half = 0.5 / REFERENCE
    points = [(0.0, 0.0)]
    for edge in rising_edges:
        for time, level in ((edge - RISE / 2, 0), (edge + RISE / 2, 1), (edge + half - RISE / 2, 1),
                            (edge + half + RISE / 2, 0)):
            if time > points[-1][0] and time < stop:
                points.append((time, level))
    return " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)


def bits(value, count, high="vdd_static", low="0"):
    """Node names that tie a control word to the rails, LSB first."""
    return [high if value >> bit & 1 else low for bit in range(count)]


def enable_pwl(enable_at, stop):
    """The pump's enable from the logic: low, then high from enable_at (None keeps it low)."""
    if enable_at is None or enable_at >= stop:
        return "0 0"
    return f"0 0 {enable_at:.6e} 0 {enable_at + RISE:.6e} {{vdd}}"


def deck(title, *, band, trim, nint, frac, seed, vctrl, vzero, rising_edges, stop, step, folder,
         enable_at, saved, raw):
    """Deck that runs the whole IP from preset filter voltages with the given reference edges.

    vctrl and vzero preset the pump output and the R1-C1 node; vtune starts at vctrl. The pump
    is enabled at enable_at, and stays off if that is None.
    """
    mash = cosim.spice_lines(folder, nint, frac, seed, clock="div_clk_buf",
                             outputs=("m0", "m1", "m2", "m3"), vdd="vdd_bench", vss="0", level="vdd")
    band_nodes, trim_nodes = bits(band, 4), bits(trim, 5)
    return spice.deck_head(title, parents=("mmd", "abalun")) + f"""
* Supplies of the IP and of the bench's own gates
vip VDD 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}
vstatic vdd_static 0 {{vdd}}

* Reference through kit inverters
vref ref_source 0 pwl({reference_pwl(rising_edges, stop)})
rref ref_source ref_in 50
xref1 ref_in 0 0 vdd_bench vdd_bench ref_mid sky130_fd_sc_hd__inv_2
xref2 ref_mid 0 0 vdd_bench vdd_bench ref_clk sky130_fd_sc_hd__inv_2

* Pump enable through a kit buffer
venable enable_source 0 pwl({enable_pwl(enable_at, stop)})
xenable enable_source 0 0 vdd_bench vdd_bench cp_en sky130_fd_sc_hd__buf_2

* IP with its coil
xdut VDD 0 ref_clk clk_i clk_q clk_ib clk_qb div_clk mon_clk {' '.join(band_nodes)}
+ {' '.join(trim_nodes)} m0 m1 m2 m3 cp_en 0 0 vdd_static lp ln abalun
xcoil lp ln 0 coil

* Phase loads and the logic's clock inputs
cload_i clk_i 0 100f
cload_ib clk_ib 0 100f
cload_q clk_q 0 100f
cload_qb clk_qb 0 100f
xdiv_buf div_clk 0 0 vdd_bench vdd_bench div_clk_buf sky130_fd_sc_hd__clkbuf_2
xmon_buf mon_clk 0 0 vdd_bench vdd_bench mon_clk_buf sky130_fd_sc_hd__clkbuf_2

{mash}
* Start at the preset control voltage with the tank unbalanced
.ic v(xdut.vctrl)={vctrl} v(xdut.xfilter.zero)={vzero} v(xdut.vtune)={vctrl} v(lp)={{0.5*vdd+0.1}} v(ln)={{0.5*vdd-0.1}}
.options method=trap klu
.save {' '.join(saved)}

.control
tran {step:.4g} {stop:.6g} 0 {step:.4g}
rusage all
set filetype=binary
write {raw} {' '.join(saved)}
.endc
.end
"""


def edges(path, node, level, edge="rise"):
    """Crossing times of a saved node in a raw file."""
    run = read_raw(path, [node])
    return crossings(run["time"], run[node], level, edge)


def open_loop(label, *, vctrl, vzero, stop, step, setting, rising_edges=()):
    """Run the IP with the pump off; return the clk_i and div_clk rising edges."""
    folder = spice.run_folder()
    text = deck(f"open loop {label}", vctrl=vctrl, vzero=vzero, rising_edges=rising_edges, stop=stop, step=step,
                folder=folder, enable_at=None, saved=["v(clk_i)", "v(div_clk)"], raw=f"{label}.raw", **setting)
    spice.run(text, label)
    level = 0.5 * spice.vdd()
    return (edges(folder / f"{label}.raw", "v(clk_i)", level), edges(folder / f"{label}.raw", "v(div_clk)", level))


def lock_voltage(target, vlock, kvco, setting, step, attempts=3, tolerance_ppm=20):
    """Correct the tuning run's lock voltage on the whole IP with the pump off."""
    for attempt in range(attempts):
        clk, _ = open_loop(f"frequency{attempt}", vctrl=vlock, vzero=vlock, stop=100e-9, step=step, setting=setting)
        settled = clk[clk > 40e-9]
        if settled.size < 20:
            raise spice.SimulationError(f"only {settled.size} clk_i edges in the open-loop run")
        frequency = PRESCALE * frequency_by_regression(settled)[0]
        error = (frequency / target - 1) * 1e6
        print(f"# open loop at vctrl {vlock:.5f} V: {frequency / 1e9:.6f} GHz, {error:+.1f} ppm", flush=True)
        if abs(error) < tolerance_ppm:
            break
        vlock += (target - frequency) / kvco
    return vlock


def reference_phase(div_edges, lead, after=20e-9):
    """Time of reference edge 0 that puts the mean divider edge `lead` after the reference."""
    period = 1 / REFERENCE
    chosen = div_edges[div_edges > after]
    if chosen.size < 4:
        raise spice.SimulationError(f"only {chosen.size} divider edges after {after * 1e9:.0f} ns")
    index = np.round((chosen - chosen[0]) / period)
    if np.any(np.abs(chosen - chosen[0] - index * period) > 0.4 * period):
        raise spice.SimulationError("divider edges are not 10 ns apart: the loop divider does not count right")
    phase = np.mean(chosen - index * period) - lead
    return phase - np.floor(phase / period) * period
