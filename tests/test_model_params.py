"""Model parameters: nominal values and JSON round trip."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import params  # noqa: E402


def test_round_trip(tmp_path):
    nominal = params.nominal()
    path = tmp_path / "params.json"
    nominal.to_json(path)
    print("wrote", path)
    assert params.Params.from_json(path) == nominal


def test_nominal_bands():
    nominal = params.nominal()
    table = nominal.oscillator.frequency
    assert len(table) == 16 and all(len(row) == len(nominal.oscillator.levels) for row in table)
    assert 2.9e9 < table[15][0] < 3.0e9 and 3.4e9 < table[0][-1] < 3.5e9

    # Band 0 is the fastest and every band rises with vtune
    assert all(table[band][2] > table[band + 1][2] for band in range(15))
    assert all(row == sorted(row) for row in table)
    width = [row[-1] - row[0] for row in table]
    assert 45e6 < min(width) and max(width) < 75e6


def test_nominal_pump():
    pump = params.nominal().pump
    assert pump.up[16] == pytest.approx(75.2e-6)
    assert pump.bleed[16] == pytest.approx(0.3 * 75.2e-6)


def test_clamped_oscillator():
    oscillator = params.nominal().oscillator
    top = oscillator.frequency[3][-1]
    assert oscillator.band_frequency(3, 1.5) == top
    assert oscillator.slope(3, 1.5) == 0.0
    assert oscillator.slope(3, 0.8) == pytest.approx(
        (oscillator.frequency[3][2] - oscillator.frequency[3][1]) / 0.2, rel=1e-9)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    params.nominal().to_json(path)
    data = json.loads(path.read_text())
    del data["pump"]["bleed"]
    path.write_text(json.dumps(data))
    with pytest.raises(TypeError):
        params.Params.from_json(path)
