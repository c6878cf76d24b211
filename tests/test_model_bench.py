"""Model bench: words, lock points and the worst of each band."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import params  # noqa: E402

# Load the bench by its path
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_word_of_target():
    assert bench.word_of(3.21e9, 100e6) == (8, 26214)
    assert bench.word_of(3.12e9, 100e6) == (7, 838861)
    assert bench.word_of(3.2e9 - 1e-3, 100e6) == (8, 0)


def test_lock_voltage_inside_and_outside():
    nominal = params.nominal()
    row = nominal.oscillator.frequency[7]
    assert bench.lock_voltage(nominal, 7, row[2]) == pytest.approx(nominal.taps["vmid"])
    assert bench.lock_voltage(nominal, 7, row[-1] + 1e6) is None


def test_every_band_and_its_extremes(capsys):
    rows = bench.dynamics(params.nominal())
    printed = capsys.readouterr().out
    assert len(rows) == 161
    bandwidths = [float(line.split("=")[1]) for line in printed.splitlines() if line.startswith("bandwidth_khz")]
    assert min(bandwidths) == pytest.approx(min(row["bandwidth"] for row in rows) / 1e3, rel=1e-5)
    assert max(bandwidths) == pytest.approx(max(row["bandwidth"] for row in rows) / 1e3, rel=1e-5)
    assert "# lowest bandwidth: band" in printed


def test_half_current_trim_leaves_the_window(capsys):
    # Half the current in every code must take each band out of 375..625 kHz
    halved = params.nominal()
    halved.pump.up = [current / 2 for current in halved.pump.up]
    rows = bench.dynamics(halved)
    capsys.readouterr()
    assert max(row["bandwidth"] for row in rows) < 375e3


def test_unreachable_target_prints_a_failing_figure(capsys):
    narrow = params.nominal()
    # Shift every band up by 200 MHz, so the low end of the range has no band
    narrow.oscillator.frequency = [[value + 200e6 for value in row] for row in narrow.oscillator.frequency]
    bench.dynamics(narrow)
    printed = capsys.readouterr().out
    assert "bandwidth_khz = 0" in printed and "# no lock point for 3.120 GHz" in printed


def test_one_lock_point_against_a_hand_crossover():
    # At 3.2 GHz the nominal table calibrates to band 8 and trim 12: Ip 56.4 uA, local Kvco
    # 108.8 MHz/V, N = 32. The R1-C1 loop alone, |G| = Ip Kvco sqrt(1 + (w R1 C1)^2) / (N w^2 (C1 + C2))
    # with R1 16.7 kOhm, C1 123 pF and C2 4.7 pF, crosses 1 at 496.7 kHz. C2's pole, R3-C3 and
    # the varactors' slow step each take a little phase and gain above the zero, so the whole
    # network must cross a few percent lower, never above.
    rows = bench.dynamics(params.nominal())
    point = next(row for row in rows if row["target"] == 3.2e9)
    assert (point["band"], point["trim"]) == (8, 12)
    ratio = point["bandwidth"] / 496.7e3
    print(f"3.2 GHz: {point['bandwidth'] / 1e3:.1f} kHz, {ratio:.3f} of the R1-C1 loop alone")
    assert 0.93 < ratio < 0.98


@pytest.mark.parametrize("reverse", [False, True])
def test_pump_contributors_are_printed_largest_first(capsys, reverse):
    from types import SimpleNamespace

    import numpy as np

    from model import loop
    offsets = np.logspace(3, 8, 26).tolist()
    parts = {"xmbm": {"line": "", "flicker": [1e-24] * 26, "thermal": [1e-24] * 26},
             "nbleed line: xmlrm": {"line": "nbleed", "flicker": [4e-24] * 26, "thermal": [1e-24] * 26},
             "nbleed line: xmlfm": {"line": "nbleed", "flicker": [1e-34] * 26, "thermal": [1e-34] * 26}}
    if reverse:
        parts = dict(reversed(parts.items()))
    made_up = SimpleNamespace(offsets=offsets, pump_contributors=parts)
    setting = loop.Setting(ip=75e-6, kvco=85e6, n=32, filter=params.nominal().filter)
    frequency = np.logspace(4, np.log10(50e6), 400)
    bench.print_pump(setting, made_up, frequency, "word 8 + 0.2")
    printed = capsys.readouterr().out.splitlines()
    rows = [line for line in printed if line.startswith("#   ")]
    assert rows[0].startswith("#   nbleed line: xmlrm: ") and rows[1].startswith("#   xmbm: ")
    assert rows[2] == "#   1 more under 0.01 ps, 0.000 together"

    # Each row's parts add in power, and the line sums hold the same ratio
    flicker, thermal, together = (float(value) for value in rows[0].split(": ")[-1].split(", "))
    assert flicker == pytest.approx(2 * thermal, rel=0.01)
    assert together == pytest.approx(np.hypot(flicker, thermal), abs=0.002)
    summary = next(line for line in printed if line.startswith("# pump by line: "))
    assert summary.startswith("# pump by line: nbleed line ") and "cells' own noise" in summary
