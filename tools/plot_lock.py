#!/usr/bin/env python3
"""Plot the whole transistor loop's response to the reference step from a loop bench run folder."""
import os
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import plots  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import ip  # noqa: E402
import loop  # noqa: E402
from measure import crossings, read_raw, tie  # noqa: E402

# The loop bench runs at tt only, whose supply is 1.8 V
VDD = 1.8
os.environ.setdefault("SIGNOFF_VDD", str(VDD))


def main(folder, output, title):
    run = read_raw(Path(folder) / "loop" / "ip.raw", loop.SAVED)
    time = run["time"]
    step_at = loop.step_edge(run)
    clock = crossings(time, run["v(clk_i)"], 0.5 * VDD, "rise")
    after = clock[clock > step_at]
    error = tie(after, loop.PERIOD)
    error -= error[after > time[-1] - loop.WINDOW].mean()
    # vtune averaged over each reference cycle
    bounds = np.arange(step_at - 80e-9, time[-1], 1 / ip.REFERENCE)
    middles = 0.5 * (bounds[1:] + bounds[:-1])
    vtune = [ip.window_mean(time, run["v(xdut.vtune)"], begin, begin + 1 / ip.REFERENCE) for begin in bounds[:-1]]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    upper.plot((after - step_at) * 1e6, error * 1e12, lw=0.6)
    upper.axhspan(-25, 25, color="0.9", zorder=0)
    upper.set(ylabel="TIE of clk_i (ps)", title=title)
    lower.plot((middles - step_at) * 1e6, np.array(vtune) * 1e3, lw=1)
    lower.set(xlabel=f"time after the {loop.STEP * 1e12:.0f} ps reference step (us)", ylabel="vtune, cycle mean (mV)")
    plots.finish(figure, (upper, lower), output)


if __name__ == "__main__":
    plots.command(main, "plot_lock.py")
