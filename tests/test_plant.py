"""Edge scheduling of the logic benches' plant."""
import pytest

from benches.plant import Controls, PlantError, Stepper, read_controls
from model.params import nominal

WINDOW = 20e-6
EDGES = 2200


def run(offset_hz=0.0, band=7, monitor="normal", drop_every=2, m=8):
    """Open loop at vmid for EDGES divider periods; monitor edges and the mean frequency inside WINDOW."""
    stepper = Stepper(nominal())
    stepper.offset_hz = offset_hz
    stepper.monitor = monitor
    stepper.drop_every = drop_every
    controls = Controls(band=band, trim=16, cp_en=0, vsel=2, m=m)
    monitor_edges = []
    for _ in range(EDGES):
        _, edges = stepper.advance(controls)
        monitor_edges += edges
    start = 1e-6
    counted = [edge for edge in monitor_edges if start <= edge < start + WINDOW]
    return stepper, counted


def vmid_frequency(band):
    params = nominal()
    return params.oscillator.band_frequency(band, params.taps["vmid"])


def test_monitor_edges_of_a_known_frequency():
    # Band 7 at vmid is 3.217 GHz, so mon_clk is f/32
    _, counted = run()
    expected = vmid_frequency(7) / 32 * WINDOW
    print(f"band 7: {len(counted)} monitor edges in 20 us, expected {expected:.1f}")
    assert abs(len(counted) - expected) <= 1


def test_edges_are_rising_and_ordered():
    _, counted = run()
    assert all(later > earlier for earlier, later in zip(counted, counted[1:]))
    period = 32 / vmid_frequency(7)
    gaps = [later - earlier for earlier, later in zip(counted, counted[1:])]
    assert max(gaps) == pytest.approx(period, rel=1e-6)
    assert min(gaps) == pytest.approx(period, rel=1e-6)


@pytest.mark.parametrize("offset_hz", [10e6, -10e6, 3e6])
def test_oscillator_offset_moves_the_count_its_way(offset_hz):
    _, plain = run()
    _, moved = run(offset_hz=offset_hz)
    expected = offset_hz / 32 * WINDOW
    print(f"offset {offset_hz / 1e6:+.0f} MHz: {len(moved) - len(plain)} edges, expected {expected:+.1f}")
    assert abs(len(moved) - len(plain) - expected) <= 2


def test_higher_band_is_slower():
    _, fast = run(band=3)
    _, slow = run(band=12)
    assert len(fast) > len(slow)
    expected = (vmid_frequency(3) - vmid_frequency(12)) / 32 * WINDOW
    assert abs(len(fast) - len(slow) - expected) <= 2


def test_stuck_monitor_gives_no_edges():
    _, counted = run(monitor="stuck")
    assert counted == []


@pytest.mark.parametrize("drop_every", [2, 4])
def test_dropping_monitor_loses_its_share(drop_every):
    _, plain = run()
    _, dropped = run(monitor="drop", drop_every=drop_every)
    expected = len(plain) * (drop_every - 1) / drop_every
    print(f"one edge in {drop_every} dropped: {len(dropped)} of {len(plain)}")
    assert abs(len(dropped) - expected) <= 1


def test_unknown_monitor_hook_fails():
    with pytest.raises(PlantError):
        run(monitor="slow")


def test_divider_lead_follows_the_frequency():
    # Band 3 runs fast and band 12 slow against 32 x 100 MHz at modulus 8
    fast, _ = run(band=3)
    slow, _ = run(band=12)
    for stepper, band in ((fast, 3), (slow, 12)):
        expected = (vmid_frequency(band) / 32 - 100e6) * stepper.last_edge
        print(f"band {band}: lead {stepper.lead}, expected {expected:+.1f}")
        assert abs(stepper.lead - expected) <= 1.5
    assert fast.lead > 0 > slow.lead
    assert fast.slips() == pytest.approx(abs(fast.lead), abs=2)


def test_divider_period_follows_the_modulus():
    for m in (5, 12):
        stepper, _ = run(m=m)
        assert stepper.period == pytest.approx(4 * m / vmid_frequency(7), rel=1e-6)
        assert stepper.mean_modulus() == m


def test_mean_modulus_needs_an_edge():
    stepper = Stepper(nominal())
    with pytest.raises(PlantError):
        stepper.mean_modulus()


@pytest.mark.parametrize("values", [
    {"band": "x", "trim": 16, "cp_en": 0, "vsel": 2, "m": 8},
    {"band": 7, "trim": 16, "cp_en": "z", "vsel": 2, "m": 8},
    {"band": 7, "trim": 16, "cp_en": 0, "vsel": 2, "m": 3},
    {"band": 7, "trim": 16, "cp_en": 0, "vsel": 2, "m": 16},
    {"band": 7, "trim": 16, "cp_en": 0, "vsel": 4, "m": 8},
    {"band": 7, "trim": 16, "cp_en": 0, "vsel": 2, "m": None},
])
def test_garbled_controls_fail(values):
    with pytest.raises(PlantError):
        read_controls(values)


def test_controls_map_to_the_model():
    controls = read_controls({"band": 5, "trim": 21, "cp_en": 1, "vsel": 0, "m": 9})
    stepper = Stepper(nominal())
    stepper.apply(controls)
    assert (stepper.loop.band, stepper.loop.trim, stepper.loop.pump_on, stepper.loop.force) == (5, 21, True, None)
    for code, tap in ((1, "vlo"), (2, "vmid"), (3, "vhi")):
        stepper.apply(read_controls({"band": 5, "trim": 21, "cp_en": 0, "vsel": code, "m": 9}))
        assert stepper.loop.force == tap
