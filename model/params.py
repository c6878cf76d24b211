"""Loop model parameters"""
import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np


@dataclass
class Step:
    tau_fast: float
    tau_slow: float
    slow_share: float


@dataclass
class Oscillator:
    levels: list
    frequency: list
    step: Step

    def band_frequency(self, band, vtune):
        """Clamped linear oscillator of one band."""
        return float(np.interp(vtune, self.levels, self.frequency[band]))

    def slope(self, band, vtune):
        """Local Kvco (Hz/V) of the segment that holds vtune, zero outside the levels."""
        levels, frequency = self.levels, self.frequency[band]
        if vtune <= levels[0] or vtune >= levels[-1]:
            return 0.0
        index = int(np.searchsorted(levels, vtune, side="right")) - 1
        return (frequency[index + 1] - frequency[index]) / (levels[index + 1] - levels[index])


@dataclass
class Pump:
    up: list
    down: list
    bleed: list
    leakage: float
    reset_delay: float


@dataclass
class Filter:
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float


@dataclass
class Divider:
    delay: float
    monitor_delay: float


@dataclass
class Params:
    corner: str
    vdd: float
    taps: dict
    oscillator: Oscillator
    pump: Pump
    filter: Filter
    divider: Divider
    source: str
    fref: float = 100e6

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        oscillator = data.pop("oscillator")
        oscillator["step"] = Step(**oscillator["step"])
        return cls(oscillator=Oscillator(**oscillator), pump=Pump(**data.pop("pump")),
                   filter=Filter(**data.pop("filter")), divider=Divider(**data.pop("divider")), **data)


# Planned values for the nominal model
UNIT_CURRENT = 4.7e-6
BLEED_RATIO = 0.3
BANDS = 16
BAND_STEP = 29e6
FASTEST_VMID = 3.42e9
LOCAL_KVCO = 110e6
EDGE_KVCO = 50e6


def nominal(vdd=1.8):
    """Round planned values at tt, with no simulation behind them."""
    scale = vdd / 1.8
    taps = {"vlo": 0.65 * scale, "vmid": 0.85 * scale, "vhi": 1.05 * scale}
    levels = [0.50, taps["vlo"], taps["vmid"], taps["vhi"], 1.20]

    # Build each band around its vmid frequency, flatter outside vlo..vhi like the varactor
    frequency = []
    for band in range(BANDS):
        centre = FASTEST_VMID - band * BAND_STEP
        gain = (centre / 3.2e9) ** 3
        row = []
        for level in levels:
            inner = np.clip(level, taps["vlo"], taps["vhi"]) - taps["vmid"]
            outer = level - np.clip(level, taps["vlo"], taps["vhi"])
            row.append(float(centre + gain * (LOCAL_KVCO * inner + EDGE_KVCO * outer)))
        frequency.append(row)

    codes = range(32)
    return Params(
        corner="tt", vdd=vdd,
        taps=taps,
        oscillator=Oscillator(levels=levels, frequency=frequency,
                              step=Step(tau_fast=1e-9, tau_slow=20e-9, slow_share=0.05)),
        pump=Pump(up=[code * UNIT_CURRENT * scale for code in codes],
                  down=[code * UNIT_CURRENT * scale for code in codes],
                  bleed=[BLEED_RATIO * code * UNIT_CURRENT * scale for code in codes],
                  leakage=0.0, reset_delay=150e-12),
        filter=Filter(r1=16.7e3, c1=123e-12, c2=4.7e-12, r3=10e3, c3=1.33e-12),
        divider=Divider(delay=250e-12, monitor_delay=250e-12),
        source="nominal, planned values (no simulation)",
    )
