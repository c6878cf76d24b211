#!/usr/bin/env python3
"""Plot the oscillator's tuning curves from a vco bench run folder."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import plots  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco  # noqa: E402


def tuning_curve(path, windows, times, volts):
    """Frequency against vtune over the up and down ramps, averaged in 20 mV bins."""
    data = np.loadtxt(path, skiprows=1)
    time, difference = data[:, 0], data[:, 1] - data[:, 2]
    rising = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    edges = time[rising] - difference[rising] * (time[rising + 1] - time[rising]) / (
        difference[rising + 1] - difference[rising])
    middles, frequency = 0.5 * (edges[1:] + edges[:-1]), 1 / np.diff(edges)
    ramps = [(middles > start) & (middles < end) for start, end in (windows["ramp_up"], windows["ramp_down"])]
    keep = ramps[0] | ramps[1]
    tune = np.interp(middles[keep], times, volts)
    bins = np.arange(vco.WINDOW_LOW, vco.WINDOW_HIGH + 0.01, 0.02)
    index = np.digitize(tune, bins)
    centres = [tune[index == k].mean() for k in np.unique(index)]
    values = [frequency[keep][index == k].mean() for k in np.unique(index)]
    return np.array(centres), np.array(values)


def main(folder, output, title):
    windows, _, _, times, volts = vco.schedule()
    files = sorted(Path(folder).glob("vco_band*.txt"))
    if len(files) != vco.BANDS:
        raise SystemExit(f"{folder} holds {len(files)} band files, {vco.BANDS} expected")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for path in files:
        print(f"reading {path.name}", flush=True)
        tune, frequency = tuning_curve(path, windows, times, volts)
        axes.plot(tune, frequency / 1e9, lw=1)
    axes.axhspan(3.12, 3.28, color="0.9", zorder=0)
    axes.set(xlabel="vtune (V)", ylabel="frequency (GHz)", title=title)
    plots.finish(figure, (axes,), output)


if __name__ == "__main__":
    plots.command(main, "plot_tuning.py")
