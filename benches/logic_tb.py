"""abalun_ctrl cases around the edge model"""
import copy
import json
import math
import os
import time
from collections import namedtuple

import cocotb
import numpy
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray

from plant import ROOT, Plant
from model import calibration
from model.edges import MONITOR_CYCLES, QUADRATURE_CYCLES
from model.params import Params, nominal

PERIOD_NS = 10
FREF = 100e6

# Register map
CTRL, FREQ, MANUAL, STATUS, KVCO, DCOUNT, MONITOR = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
START, MANUAL_RUN = 0x1, 0x2
WINDOW_16384 = 2 << 2

VSEL_VMID = 2
CALIBRATION_CYCLES = 45_000
LOCK_CYCLES = 20_000
POLL = 32

# Frequency words of the calibration cases (oscillator, Hz)
RANGE_LOW, RANGE_MID, RANGE_HIGH = 3.12e9, 3.21e9, 3.28e9
OUTSIDE_EVERY_BAND = 3.56e9

# Flat band of the Kvco floor case, about 8 counts from vlo to vhi against a floor of 25
FLAT_BAND = 8
FLAT_KVCO = 15e6

# Headroom left below the band's top before the last step of the slip cases
SLIP_HEADROOM = 2e6

# Pump bypass: cycles that cp_fast stays high after the trim was loaded or last moved
FAST_WAIT = 1024

# Monitor self-test: band held during the bias settle, its wait and the count's window
SELF_TEST_BAND = 8
BIAS_WAIT = 2560
SELF_TEST_WINDOW = 4096
MONITOR_TIMEOUT = 64

# In-lock judgement of the monitor: 16,384-cycle readings, at most 200 ppm from the word
READING_LIMIT_PPM = 200

# Counts path: the calibrator alone with short waits, answered from a table
COUNT_DELAY = 6
TABLES = ("nominal", "tt", "ss_hot", "ff_cold")

Case = namedtuple("Case", "name toplevel")
CASES = [Case(name, "abalun_ctrl") for name in (
    "calibration_low", "calibration_high", "calibration_mid", "calibration_mid_tt", "calibration_mid_ss_hot",
    "calibration_mid_ff_cold", "outside_every_band", "kvco_floor",
    "reset_during_calibration", "slip_10mhz", "slip_3mhz", "word_change", "bypass_calibration",
    "bypass_manual_trim", "monitor_stuck", "monitor_drops_edges", "slip_reading",
    "monitor_plus_150ppm", "monitor_minus_150ppm", "monitor_plus_300ppm", "monitor_minus_300ppm")] + [
    Case(f"trim_every_band_{table}", "calibrator") for table in TABLES]


class CaseFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


# Tables and words

def table(name):
    if name == "nominal":
        return nominal()
    path = ROOT / "tests" / "cases" / f"params_{name}.json"
    check(path.exists(), f"corner table {path.name} is missing")
    return Params.from_json(path)


def word_for(frequency, fref=FREF):
    """Nint and the 20-bit F of the word nearest an oscillator frequency."""
    ratio = frequency / fref / 4
    nint = math.floor(ratio)
    frac = round((ratio - nint) * (1 << 20))
    if frac == 1 << 20:
        nint, frac = nint + 1, 0
    return nint, frac


def word_frequency(nint, frac, fref=FREF):
    return 4 * (nint + frac / (1 << 20)) * fref


def table_counts(params):
    """The monitor's 4,096-cycle counts of every band at the three taps, from the oscillator table."""
    oscillator = params.oscillator
    counts = {band: {level: calibration.ideal_count(oscillator.band_frequency(band, params.taps[level]), params.fref)
                     for level in calibration.LEVELS}
              for band in range(len(oscillator.frequency))}
    return calibration.table_counts(counts)


def flat_band_table():
    params = copy.deepcopy(nominal())
    params.source = "nominal with band 8 flattened to 15 MHz/V (Kvco floor case)"
    vmid = params.taps["vmid"]
    centre = params.oscillator.band_frequency(FLAT_BAND, vmid)
    params.oscillator.frequency[FLAT_BAND] = [centre + FLAT_KVCO * (level - vmid) for level in params.oscillator.levels]
    return params


# Case harness

def record(name, passed, detail, seconds):
    path = os.environ.get("ABALUN_RESULTS")
    if path:
        with open(path, "a") as results:
            results.write(json.dumps({"case": name, "passed": passed, "detail": detail, "seconds": round(seconds, 1)}) + "\n")


def case(function):
    """Run one case, print its result line and record it for the bench."""
    async def run(dut):
        name = function.__name__
        print(f"case {name}: started", flush=True)
        started = time.time()
        try:
            detail = await function(dut)
        except Exception as failure:
            seconds = time.time() - started
            print(f"case {name}: FAIL after {seconds:.0f} s: {failure}", flush=True)
            record(name, False, str(failure), seconds)
            raise
        seconds = time.time() - started
        print(f"case {name}: PASS in {seconds:.0f} s: {detail}", flush=True)
        record(name, True, detail, seconds)

    run.__name__ = run.__qualname__ = function.__name__
    return cocotb.test()(run)


class MonitorErrorPlant(Plant):
    """The plant with a monitor divider that runs monitor_ppm fast (or slow) against the oscillator."""

    def __init__(self, dut, params, seed=1):
        super().__init__(dut, params, seed)
        self.monitor_ppm = 0.0

    def advance(self, controls):
        start = self.last_edge
        edge, monitor = super().advance(controls)
        if self.monitor_ppm:
            check(self.monitor == "normal", "a monitor error is only applied to a monitor that keeps its edges")
            monitor = self.scaled_monitor(start, edge)
        return edge, monitor

    def scaled_monitor(self, start, stop):
        """mon_clk rising edges in [start, stop) where the scaled clk_q phase crosses a whole monitor cycle."""
        loop = self.loop
        times, phases = numpy.asarray(loop.history_time), numpy.asarray(loop.history_phase)
        delay = self.params.divider.monitor_delay
        scale = 1 + self.monitor_ppm * 1e-6
        low, high = numpy.interp([start - delay, stop - delay], times, phases) * scale
        first = math.ceil((low - QUADRATURE_CYCLES) / MONITOR_CYCLES)
        last = math.floor((high - QUADRATURE_CYCLES) / MONITOR_CYCLES)
        targets = (numpy.arange(first, last + 1) * MONITOR_CYCLES + QUADRATURE_CYCLES) / scale
        edges = numpy.interp(targets, phases, times) + delay
        return [float(edge) for edge in edges if start <= edge < stop]


class Bench:
    """The DUT with its plant, register access and waits."""

    def __init__(self, dut, params, name, seed=1):
        self.dut = dut
        self.params = params
        self.name = name
        self.plant = MonitorErrorPlant(dut, params, seed)

    def say(self, text):
        print(f"  {self.name}: {text}", flush=True)

    def pin(self, name):
        value = getattr(self.dut, name).value
        try:
            return int(value)
        except ValueError:
            raise CaseFailure(f"{name} is unknown ({value!s})") from None

    async def begin(self):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        self.plant.start()
        await self.cycles(8)
        dut.rst_n.value = 1
        await self.cycles(8)

    def end(self):
        self.plant.stop()

    async def cycles(self, count):
        await Timer(count * PERIOD_NS, "ns")
        self.plant.check()

    async def wait_until(self, condition, limit):
        """Poll a condition every POLL cycles; return the cycles waited, or None past the limit."""
        waited = 0
        while not condition():
            if waited >= limit:
                return None
            await self.cycles(POLL)
            waited += POLL
        return waited

    async def access(self, address, write, data=0):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await ReadOnly()
        check(self.pin("pready") == 1, f"pready low at address {address:#04x}")
        check(self.pin("pslverr") == 0, f"pslverr at address {address:#04x}")
        value = None if write else self.pin("prdata")
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        self.plant.check()
        return value

    async def write(self, address, data):
        await self.access(address, True, data)

    async def read(self, address):
        return await self.access(address, False)

    async def start(self, nint, frac, manual=None):
        await self.write(FREQ, calibration.frequency_word(nint, frac))
        control = START | WINDOW_16384
        if manual is not None:
            band, trim = manual
            await self.write(MANUAL, band | trim << 8)
            control |= MANUAL_RUN
        await self.write(CTRL, control)

    async def finish_calibration(self):
        waited = await self.wait_until(lambda: self.pin("cal_done") or self.pin("cal_fail") or self.pin("mon_fail"),
                                       CALIBRATION_CYCLES)
        check(waited is not None, f"calibration still running after {CALIBRATION_CYCLES} cycles")
        counts = await self.read(KVCO)
        band_count = await self.read(DCOUNT)
        result = {"band": self.pin("band"), "trim": self.pin("trim"), "cal_fail": self.pin("cal_fail"),
                  "mon_fail": self.pin("mon_fail"), "count_vlo": counts & 0xFFFF, "count_vhi": counts >> 16,
                  "count_band": band_count >> 16, "dcount": band_count & 0xFFFF}
        self.say(f"calibration ended after {waited} cycles: band {result['band']} trim {result['trim']} "
                 f"cal_fail {result['cal_fail']} mon_fail {result['mon_fail']} "
                 f"counts {result['count_vlo']}..{result['count_vhi']}")
        return result

    async def wait_lock(self, limit=LOCK_CYCLES):
        waited = await self.wait_until(lambda: self.pin("locked"), limit)
        check(waited is not None, f"no lock within {limit} cycles (vtune {self.plant.loop.vtune:.3f} V, "
                                  f"{self.plant.loop.frequency() / 1e9:.5f} GHz)")
        self.say(f"locked after {waited} cycles at vtune {self.plant.loop.vtune:.3f} V")
        return waited

    async def hold(self, cycles, nint, frac):
        """Run in lock and check that no cycle slips and that the moduli average the word."""
        self.plant.mark()
        await self.cycles(cycles)
        check(self.pin("locked") == 1, "lock lost while holding")
        slips = self.plant.slips()
        check(slips <= 1, f"{slips} divider cycles slipped against the reference while locked")
        mean = self.plant.mean_modulus()
        check(abs(mean - (nint + frac / (1 << 20))) < 0.004,
              f"moduli average {mean:.5f}, the word is {nint + frac / (1 << 20):.5f}")
        vtune = self.plant.loop.vtune
        check(0.50 <= vtune <= 1.20, f"locked with vtune at {vtune:.3f} V, outside the pump's window")
        return mean


def compare_calibration(result, expected, nint, frac):
    """Band, trim and fail flag of the RTL against the model's calibration on the same table."""
    word = calibration.frequency_word(nint, frac)
    check(result["band"] == expected.band, f"band {result['band']}, the model chose {expected.band}")
    check(bool(result["cal_fail"]) == expected.cal_fail,
          f"cal_fail {result['cal_fail']}, the model gives {int(expected.cal_fail)}")
    check(result["mon_fail"] == 0, "mon_fail set by a working monitor")

    # Counts of one frequency can differ by one edge with the window's phase, so the trim is
    # held to the model's equation on the RTL's own counts and to the table's trim where they agree.
    for level, model_count in (("count_vlo", expected.count_vlo), ("count_vhi", expected.count_vhi)):
        check(abs(result[level] - model_count) <= 1, f"{level} {result[level]}, the table gives {model_count}")
    dcount = result["count_vhi"] - result["count_vlo"]
    if expected.cal_fail:
        return
    check(result["trim"] == calibration.trim_code(word, dcount),
          f"trim {result['trim']}, the model's equation gives {calibration.trim_code(word, dcount)} at dcount {dcount}")
    if dcount == expected.dcount:
        check(result["trim"] == expected.trim, f"trim {result['trim']}, the model chose {expected.trim}")
    else:
        check(abs(result["trim"] - expected.trim) <= 1,
              f"trim {result['trim']} against the table's {expected.trim} with dcount {dcount} against {expected.dcount}")


# Calibration and lock

async def calibration_case(dut, name, frequency, params=None):
    params = params or nominal()
    nint, frac = word_for(frequency)
    counts = table_counts(params)
    expected = calibration.calibrate(counts, nint, frac)
    bench = Bench(dut, params, name)
    try:
        await bench.begin()
        bench.say(f"word {nint} + {frac}/2^20 ({word_frequency(nint, frac) / 1e9:.4f} GHz), "
                  f"model band {expected.band} trim {expected.trim}")
        await bench.start(nint, frac)
        result = await bench.finish_calibration()
        compare_calibration(result, expected, nint, frac)
        check(result["cal_fail"] == 0, "calibration failed")
        check((bench.pin("vsel"), bench.pin("cp_en")) == (0, 1), "the loop was not closed")
        await bench.wait_lock()
        mean = await bench.hold(2048, nint, frac)
        check(bench.pin("mon_fail") == 0, "mon_fail set in lock")
        return (f"band {result['band']} trim {result['trim']} (model {expected.band}, {expected.trim}), "
                f"locked, moduli average {mean:.4f}")
    finally:
        bench.end()


@case
async def calibration_low(dut):
    return await calibration_case(dut, "calibration_low", RANGE_LOW)


@case
async def calibration_high(dut):
    return await calibration_case(dut, "calibration_high", RANGE_HIGH)


@case
async def calibration_mid(dut):
    return await calibration_case(dut, "calibration_mid", RANGE_MID)


@case
async def calibration_mid_tt(dut):
    return await calibration_case(dut, "calibration_mid_tt", RANGE_MID, table("tt"))


@case
async def calibration_mid_ss_hot(dut):
    return await calibration_case(dut, "calibration_mid_ss_hot", RANGE_MID, table("ss_hot"))


@case
async def calibration_mid_ff_cold(dut):
    return await calibration_case(dut, "calibration_mid_ff_cold", RANGE_MID, table("ff_cold"))


async def failed_calibration(dut, name, frequency, params, reason):
    nint, frac = word_for(frequency)
    expected = calibration.calibrate(table_counts(params), nint, frac)
    check(expected.cal_fail, f"the model's calibration does not fail ({reason})")
    bench = Bench(dut, params, name)
    try:
        await bench.begin()
        bench.say(f"word {nint} + {frac}/2^20 ({word_frequency(nint, frac) / 1e9:.4f} GHz), {reason}")
        await bench.start(nint, frac)
        result = await bench.finish_calibration()
        check(result["cal_fail"] == 1, "calibration did not fail")
        check(bench.pin("cal_done") == 0, "cal_done set beside cal_fail")
        compare_calibration(result, expected, nint, frac)

        # Stay parked at vmid with the pump off
        for _ in range(4):
            check((bench.pin("vsel"), bench.pin("cp_en")) == (VSEL_VMID, 0),
                  f"loop not parked at vmid (vsel {bench.pin('vsel')}, cp_en {bench.pin('cp_en')})")
            check(bench.pin("locked") == 0, "locked after a failed calibration")
            check(bench.pin("mon_fail") == 0, "mon_fail set beside cal_fail")
            await bench.cycles(512)
        return f"cal_fail with band {result['band']}, dcount {result['dcount']}, parked at vmid"
    finally:
        bench.end()


@case
async def outside_every_band(dut):
    return await failed_calibration(dut, "outside_every_band", OUTSIDE_EVERY_BAND, nominal(),
                                    "target above every band")


@case
async def kvco_floor(dut):
    params = flat_band_table()
    nint, frac = word_for(params.oscillator.band_frequency(FLAT_BAND, params.taps["vmid"]) + 0.5e6)
    expected = calibration.calibrate(table_counts(params), nint, frac)
    check(expected.band == FLAT_BAND and expected.dcount < calibration.DCOUNT_FLOOR,
          f"the model picks band {expected.band} with dcount {expected.dcount}, not the flat band")
    return await failed_calibration(dut, "kvco_floor", word_frequency(nint, frac), params,
                                    f"band {FLAT_BAND} flat, model dcount {expected.dcount}")


@case
async def reset_during_calibration(dut):
    params = nominal()
    nint, frac = word_for(RANGE_MID)
    expected = calibration.calibrate(table_counts(params), nint, frac)
    bench = Bench(dut, params, "reset_during_calibration")
    try:
        await bench.begin()
        await bench.start(nint, frac)
        await bench.cycles(9000)
        check(bench.pin("cal_done") == 0 and bench.pin("cal_fail") == 0, "calibration ended too early")
        status = await bench.read(STATUS)
        check(status >> 4 & 1, "calibrator not busy 9,000 cycles after start")
        bench.say(f"reset asserted in the band search at band {bench.pin('band')}")

        # Assert reset without a clock edge in reach, then check every control output
        dut.rst_n.value = 0
        await Timer(1, "ns")
        outputs = {name: bench.pin(name) for name in ("en", "cp_en", "cp_fast", "vsel", "cal_done", "cal_fail",
                                                      "mon_fail", "locked")}
        check(outputs == {"en": 0, "cp_en": 0, "cp_fast": 1, "vsel": 0, "cal_done": 0, "cal_fail": 0, "mon_fail": 0,
                          "locked": 0}, f"outputs under reset: {outputs}")
        await bench.cycles(16)
        dut.rst_n.value = 1
        await bench.cycles(16)

        # Calibrate again from the start
        await bench.start(nint, frac)
        result = await bench.finish_calibration()
        compare_calibration(result, expected, nint, frac)
        check(result["cal_fail"] == 0, "calibration after reset failed")
        await bench.wait_lock()
        await bench.hold(1024, nint, frac)
        return f"reset in the search, then band {result['band']} trim {result['trim']} and lock"
    finally:
        bench.end()


# Slips and word changes, closed by hand at the model's codes

async def manual_lock(bench, nint, frac):
    expected = calibration.calibrate(table_counts(bench.params), nint, frac)
    check(not expected.cal_fail, "the model's calibration fails at this word")
    await bench.begin()
    await bench.start(nint, frac, manual=(expected.band, expected.trim))
    await bench.wait_lock()
    await bench.hold(1024, nint, frac)
    return expected


async def slip_case(dut, name, error, readings=False):
    params = nominal()
    nint, frac = word_for(RANGE_MID)
    bench = Bench(dut, params, name)
    try:
        expected = await manual_lock(bench, nint, frac)
        target = word_frequency(nint, frac)
        top = params.oscillator.frequency[expected.band][-1]

        # Move the oscillator down until the band's top is only just in reach
        bench.plant.offset_hz = -(top - target) + SLIP_HEADROOM
        bench.say(f"band {expected.band} tops out at {top / 1e9:.4f} GHz, offset {bench.plant.offset_hz / 1e6:.1f} MHz")
        await bench.wait_lock()
        await bench.hold(2048, nint, frac)

        # Take away the headroom and the error, so that the loop clamps error Hz short
        bench.plant.offset_hz -= SLIP_HEADROOM + error
        bench.plant.mark()
        lead = bench.plant.lead
        slip_period = 4 * (nint + frac / (1 << 20)) / error
        window = (1.0 * slip_period, 3.5 * slip_period)
        waited = await bench.wait_until(lambda: not bench.pin("locked"), int(window[1] * FREF) + 64)
        check(waited is not None, f"still locked {window[1] * 1e6:.1f} us after a {error / 1e6:.0f} MHz error")
        dropped = waited / FREF
        slipped = lead - bench.plant.lead
        bench.say(f"lock dropped after {dropped * 1e6:.2f} us, {slipped} cycles slipped, "
                  f"one slip every {slip_period * 1e6:.2f} us expected")
        check(dropped >= window[0] - POLL / FREF, f"lock dropped after {dropped * 1e6:.2f} us, before "
                                                  f"{window[0] * 1e6:.2f} us")
        check(slipped >= 1, "lock dropped before any cycle slipped")

        # Keep slipping against the clamp
        await bench.cycles(int(2 * slip_period * FREF))
        check(bench.pin("locked") == 0, "locked again while cycles slip")
        check(lead - bench.plant.lead >= slipped + 1, "cycles stopped slipping")
        check(bench.plant.loop.control_voltage() >= params.oscillator.levels[-1],
              f"oscillator not clamped (control voltage {bench.plant.loop.control_voltage():.3f} V)")
        check(bench.pin("mon_fail") == 0, "mon_fail set by a slipping loop")
        summary = (f"lock dropped {dropped * 1e6:.2f} us after the error, in {window[0] * 1e6:.2f} to "
                   f"{window[1] * 1e6:.2f} us, {lead - bench.plant.lead} cycles slipped in all")
        if not readings:
            return summary

        # Slip on through the reading in flight at the error and one whole reading after it
        await bench.cycles(2 * READING_CYCLES + 256)
        reading = await bench.read(MONITOR)
        count = reading & 0xFFFF
        deviation = reading_ppm(count, nint, frac)
        bench.say(f"reading {count} while slipping, {deviation:+.0f} ppm from the word, "
                  f"valid {reading >> 30 & 1} locked {reading >> 31 & 1}")
        check(reading >> 30 & 1 and reading >> 16 & 3 == 2,
              f"no valid 16,384-cycle reading while slipping ({reading:#x})")
        check(reading >> 31 & 1 == 0, "a reading taken while slipping is marked locked")
        check(abs(deviation) > READING_LIMIT_PPM, f"the slipping loop reads only {deviation:+.0f} ppm from the word")
        check(bench.pin("locked") == 0 and lead - bench.plant.lead > slipped + 1, "the loop stopped slipping")
        check(bench.pin("mon_fail") == 0, f"mon_fail set by a reading {deviation:+.0f} ppm off taken while slipping")
        return f"{summary}; readings while slipping ({deviation:+.0f} ppm) not judged, mon_fail 0"
    finally:
        bench.end()


@case
async def slip_10mhz(dut):
    return await slip_case(dut, "slip_10mhz", 10e6)


@case
async def slip_3mhz(dut):
    return await slip_case(dut, "slip_3mhz", 3e6)


@case
async def slip_reading(dut):
    return await slip_case(dut, "slip_reading", 10e6, readings=True)


@case
async def word_change(dut):
    params = nominal()
    nint, frac = word_for(RANGE_MID)
    new_nint, new_frac = word_for(RANGE_MID + 20e6)
    bench = Bench(dut, params, "word_change")
    try:
        await manual_lock(bench, nint, frac)
        await bench.write(FREQ, calibration.frequency_word(new_nint, new_frac))
        changed = round(bench.plant.now() * FREF)
        bench.say(f"word moved to {word_frequency(new_nint, new_frac) / 1e9:.4f} GHz")
        await bench.cycles(2000)
        await bench.wait_lock()
        mean = await bench.hold(2048, new_nint, new_frac)
        frequency = bench.plant.loop.frequency()

        # The reading in flight at the change is dropped, and the next is judged against the new word
        await bench.cycles(max(0, changed + 2 * READING_CYCLES + 64 - round(bench.plant.now() * FREF)))
        count, _ = await locked_reading(bench)
        await bench.cycles(4)
        deviation = reading_ppm(count, new_nint, new_frac)
        check(abs(deviation) <= READING_LIMIT_PPM, f"the reading at the new word lies {deviation:+.1f} ppm from it")
        check(bench.pin("mon_fail") == 0, "mon_fail set after a word change")
        return (f"locked at the new word, moduli average {mean:.4f}, oscillator {frequency / 1e9:.4f} GHz, "
                f"reading {deviation:+.1f} ppm from the new word, mon_fail 0")
    finally:
        bench.end()


# Monitor self-test before the band search

def status_flags(status):
    return {name: status >> bit & 1 for name, bit in (("locked", 0), ("cal_done", 1), ("cal_fail", 2),
                                                         ("mon_fail", 3), ("busy", 4))}


async def broken_monitor_case(dut, name, monitor, drop_every=4):
    params = nominal()
    nint, frac = word_for(RANGE_MID)
    expected = calibration.calibrate(table_counts(params), nint, frac)
    bench = Bench(dut, params, name)
    changes = None
    try:
        bench.plant.monitor = monitor
        bench.plant.drop_every = drop_every
        await bench.begin()
        changes = Changes(bench, {"band": dut.band, "vsel": dut.vsel, "mon_fail": dut.mon_fail})
        started = round(bench.plant.now() * FREF)
        await bench.start(nint, frac)
        waited = await bench.wait_until(lambda: bench.pin("mon_fail") or bench.pin("cal_done") or bench.pin("cal_fail"),
                                        CALIBRATION_CYCLES)
        check(waited is not None, f"the sequence still running after {CALIBRATION_CYCLES} cycles")
        flags = status_flags(await bench.read(STATUS))
        bench.say(f"sequence ended after {waited} cycles: {flags}")
        check(flags == {"locked": 0, "cal_done": 0, "cal_fail": 0, "mon_fail": 1, "busy": 0}, f"status {flags}")

        # Set after the bias settle and one count, with a stuck monitor's time-out at most
        failed = changes.only("mon_fail", "1") - started
        earliest = BIAS_WAIT + SELF_TEST_WINDOW
        check(earliest <= failed <= earliest + MONITOR_TIMEOUT + 32,
              f"mon_fail set {failed} cycles after the start, not {earliest} to {earliest + MONITOR_TIMEOUT + 32}")

        # Parked at vmid in band 8 with the pump off, and no band search
        for _ in range(4):
            outputs = {signal: bench.pin(signal) for signal in ("en", "vsel", "cp_en", "band", "cal_fail", "mon_fail")}
            check(outputs == {"en": 1, "vsel": VSEL_VMID, "cp_en": 0, "band": SELF_TEST_BAND, "cal_fail": 0,
                              "mon_fail": 1}, f"outputs after the self-test failed: {outputs}")
            await bench.cycles(1024)
        moves = {signal: [value for _, value in changes.log[signal]] for signal in ("band", "vsel")}
        check(moves == {"band": [str(LogicArray(SELF_TEST_BAND, 4))], "vsel": [str(LogicArray(VSEL_VMID, 2))]},
              f"band or vsel moved after the start: {moves}")

        # A new start with a working monitor clears mon_fail and calibrates
        bench.plant.monitor = "normal"
        await bench.start(nint, frac)
        await bench.cycles(2)
        check(bench.pin("mon_fail") == 0, "mon_fail still set after a new start")
        result = await bench.finish_calibration()
        compare_calibration(result, expected, nint, frac)
        check(result["cal_fail"] == 0, "calibration with a working monitor failed")
        return (f"mon_fail {failed} cycles after the start, cal_fail 0, parked at vmid in band {SELF_TEST_BAND}; "
                f"a new start cleared it and calibrated to band {result['band']} trim {result['trim']}")
    finally:
        if changes is not None:
            changes.stop()
        bench.end()


@case
async def monitor_stuck(dut):
    return await broken_monitor_case(dut, "monitor_stuck", "stuck")


@case
async def monitor_drops_edges(dut):
    return await broken_monitor_case(dut, "monitor_drops_edges", "drop", drop_every=4)


# Monitor judged in lock against the word

def reading_ppm(count, nint, frac):
    """A 16,384-cycle reading's deviation from the word's 2048*(Nint + F), in ppm."""
    expected = 2048 * (nint + frac / (1 << 20))
    return (count - expected) / expected * 1e6


async def monitor_error_case(dut, name, ppm):
    params = nominal()
    nint, frac = word_for(RANGE_MID)
    bench = Bench(dut, params, name)
    try:
        bench.plant.monitor_ppm = ppm
        await manual_lock(bench, nint, frac)
        count, frequency = await locked_reading(bench)
        await bench.cycles(4)

        # The reading follows the monitor's error within the count's quantization
        model_count = frequency * (1 + ppm * 1e-6) * READING_CYCLES / (MONITOR_CYCLES * FREF)
        deviation = reading_ppm(count, nint, frac)
        bench.say(f"monitor {ppm:+.0f} ppm: reading {count}, {model_count:.2f} from the model, "
                  f"{deviation:+.1f} ppm from the word")
        check(abs(count - model_count) <= 1.25, f"reading {count}, the model's monitor gives {model_count:.2f}")
        outside = abs(deviation) > READING_LIMIT_PPM
        check(outside == (abs(ppm) > READING_LIMIT_PPM),
              f"a monitor {ppm:+.0f} ppm off reads {deviation:+.1f} ppm from the word")

        # Judged once the reading is in, with the loop left locked
        flags = status_flags(await bench.read(STATUS))
        check(flags["mon_fail"] == int(outside) and bench.pin("mon_fail") == int(outside),
              f"mon_fail {flags['mon_fail']} after a reading {deviation:+.1f} ppm from the word")
        check((flags["locked"], flags["cal_fail"], flags["busy"]) == (1, 0, 0), f"status {flags}")
        await bench.hold(1024, nint, frac)
        return f"reading {count}, {deviation:+.1f} ppm from the word, mon_fail {flags['mon_fail']}, still locked"
    finally:
        bench.end()


@case
async def monitor_plus_150ppm(dut):
    return await monitor_error_case(dut, "monitor_plus_150ppm", 150)


@case
async def monitor_minus_150ppm(dut):
    return await monitor_error_case(dut, "monitor_minus_150ppm", -150)


@case
async def monitor_plus_300ppm(dut):
    return await monitor_error_case(dut, "monitor_plus_300ppm", 300)


@case
async def monitor_minus_300ppm(dut):
    return await monitor_error_case(dut, "monitor_minus_300ppm", -300)


# Pump bypass after the trim load and after manual trim writes

class Changes:
    """Reference cycle and value of every change of some signals, from the plant's start."""

    def __init__(self, bench, signals):
        self.bench = bench
        self.log = {name: [] for name in signals}
        self.tasks = [cocotb.start_soon(self.watch(name, signal)) for name, signal in signals.items()]

    async def watch(self, name, signal):
        while True:
            await signal.value_change
            self.log[name].append((round(self.bench.plant.now() * FREF), str(signal.value)))

    def stop(self):
        for task in self.tasks:
            task.cancel()

    def only(self, name, value, after=-1):
        """The cycle of the one change of a signal to a value after a cycle; a case failure otherwise."""
        found = [cycle for cycle, seen in self.log[name] if cycle > after and seen == value]
        check(len(found) == 1, f"{name} changed {self.log[name]}, not once to {value} after cycle {after}")
        return found[0]


async def fall_after(bench, changes, start):
    """Wait for cp_fast to fall and return the reference cycles from a start cycle to the fall."""
    waited = await bench.wait_until(lambda: not bench.pin("cp_fast"), FAST_WAIT + 4 * POLL)
    check(waited is not None, f"cp_fast still high {FAST_WAIT + 4 * POLL} cycles after cycle {start}")
    cycles = changes.only("cp_fast", "0", start) - start
    bench.say(f"cp_fast fell {cycles} reference cycles after cycle {start}")
    check(abs(cycles - FAST_WAIT) <= 1, f"cp_fast fell {cycles} cycles after cycle {start}, not {FAST_WAIT}")
    return cycles


@case
async def bypass_calibration(dut):
    params = nominal()
    nint, frac = word_for(RANGE_MID)
    bench = Bench(dut, params, "bypass_calibration")
    changes = None
    try:
        await bench.begin()
        check(bench.pin("cp_fast") == 1, "cp_fast low out of reset")
        changes = Changes(bench, {"cp_fast": dut.cp_fast, "trim": dut.trim, "cal_done": dut.cal_done})
        await bench.start(nint, frac)
        result = await bench.finish_calibration()
        check(result["cal_fail"] == 0, "calibration failed")

        # High through the whole sequence, low FAST_WAIT cycles after the load
        load = changes.only("cal_done", "1")
        check(not changes.log["cp_fast"] or changes.log["cp_fast"][0][0] > load,
              f"cp_fast moved during the calibration: {changes.log['cp_fast']}")
        check(all(cycle == load for cycle, _ in changes.log["trim"]),
              f"the trim moved away from the load at cycle {load}: {changes.log['trim']}")
        cycles = await fall_after(bench, changes, load)

        # Quiet in lock
        await bench.wait_lock()
        await bench.cycles(1024)
        check(len(changes.log["cp_fast"]) == 1, f"cp_fast moved again in lock: {changes.log['cp_fast']}")
        check(bench.pin("mon_fail") == 0, "mon_fail set in lock")
        return (f"cp_fast high from reset through the calibration to trim {result['trim']}, fell {cycles} cycles "
                f"after the load, low through lock")
    finally:
        if changes is not None:
            changes.stop()
        bench.end()


@case
async def bypass_manual_trim(dut):
    params = nominal()
    nint, frac = word_for(RANGE_MID)
    bench = Bench(dut, params, "bypass_manual_trim")
    changes = None
    try:
        expected = await manual_lock(bench, nint, frac)
        check(bench.pin("cp_fast") == 0, "cp_fast still high in lock after the manual closing")
        changes = Changes(bench, {"cp_fast": dut.cp_fast, "trim": dut.trim,
                                  "manual_trim": dut.registers.manual_trim})

        # Move the trim by hand
        trim = expected.trim + 4 if expected.trim <= 27 else expected.trim - 4
        await bench.write(MANUAL, expected.band | trim << 8)
        await bench.cycles(4)
        written = changes.only("manual_trim", str(LogicArray(trim, 5)))
        moved = changes.only("trim", str(LogicArray(trim, 5)))
        rose = changes.only("cp_fast", "1")
        bench.say(f"trim {expected.trim} to {trim}: register at cycle {written}, output at {moved}, "
                  f"cp_fast high at {rose}")
        check(1 <= rose - written <= 2, f"cp_fast rose {rose - written} cycles after the write")
        cycles = await fall_after(bench, changes, moved)

        # Write the same codes again
        await bench.write(MANUAL, expected.band | trim << 8)
        await bench.hold(1024, nint, frac)
        check(len(changes.log["cp_fast"]) == 2 and bench.pin("cp_fast") == 0,
              f"cp_fast moved after a write of the same trim: {changes.log['cp_fast']}")
        check(bench.pin("mon_fail") == 0, "mon_fail set in lock")
        return (f"trim {expected.trim} to {trim} by hand: cp_fast rose {rose - written} cycles after the write "
                f"and fell {cycles} cycles after the trim moved; the same write again left it low, still locked")
    finally:
        if changes is not None:
            changes.stop()
        bench.end()


# Trim in every band through the counts path

async def counts_path(dut, table_name):
    params = table(table_name)
    counts = table_counts(params)
    bands = len(params.oscillator.frequency)
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.manual.value = 0
    dut.manual_band.value = 0
    dut.manual_trim.value = 16
    dut.monitor_busy.value = 0
    dut.monitor_done.value = 0
    dut.monitor_count.value = 0
    dut.word.value = 0
    clock = Clock(dut.clk, PERIOD_NS, "ns")
    clock.start()
    mismatches = []
    codes = []
    try:
        await Timer(4 * PERIOD_NS, "ns")
        dut.rst_n.value = 1
        for band in range(bands):
            nint, frac = word_for(params.oscillator.band_frequency(band, params.taps["vmid"]))
            expected = calibration.calibrate(counts, nint, frac)
            result, steps = await counts_calibration(dut, counts, calibration.frequency_word(nint, frac))

            # The monitor's self-test in band 8 at vmid, then the model's steps
            model_steps = [(SELF_TEST_BAND, "vmid", counts(SELF_TEST_BAND, "vmid"))]
            model_steps += [(step.band, step.level, step.count) for step in expected.steps]
            model = {"band": expected.band, "trim": expected.trim, "cal_fail": int(expected.cal_fail),
                     "dcount": expected.dcount, "monitor_fail": 0}
            codes.append(f"{band}:{result['trim']}")
            if result != model or steps != model_steps:
                mismatches.append(f"word for band {band}: RTL {result}, model {model}")
            print(f"  trim_every_band_{table_name}: band {band} target, RTL band {result['band']} trim {result['trim']}, "
                  f"model band {expected.band} trim {expected.trim}", flush=True)
    finally:
        clock.stop()
    check(not mismatches, "; ".join(mismatches))
    return f"{params.source}: band:trim {' '.join(codes)}"


async def counts_calibration(dut, counts, word):
    """One calibration of the calibrator alone, each count request answered from the table."""
    dut.word.value = word
    await FallingEdge(dut.clk)
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    steps = []
    for _ in range(20_000):
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(dut.cal_done.value) or int(dut.cal_fail.value):
            break
        if int(dut.monitor_start.value):
            band, vsel = int(dut.band.value), int(dut.vsel.value)
            check(vsel in (1, 2, 3) and int(dut.en.value), f"count requested with vsel {vsel}")
            level = ("vlo", "vmid", "vhi")[vsel - 1]
            count = counts(band, level)
            steps.append((band, level, count))
            await FallingEdge(dut.clk)
            dut.monitor_busy.value = 1
            for _ in range(COUNT_DELAY):
                await FallingEdge(dut.clk)
            dut.monitor_count.value = count
            dut.monitor_done.value = 1
            dut.monitor_busy.value = 0
            await FallingEdge(dut.clk)
            dut.monitor_done.value = 0
    else:
        raise CaseFailure("the calibrator did not finish")
    result = {"band": int(dut.band.value), "trim": int(dut.trim.value), "cal_fail": int(dut.cal_fail.value),
              "dcount": int(dut.dcount.value), "monitor_fail": int(dut.monitor_fail.value)}
    await FallingEdge(dut.clk)
    return result, steps


@case
async def trim_every_band_nominal(dut):
    return await counts_path(dut, "nominal")


@case
async def trim_every_band_tt(dut):
    return await counts_path(dut, "tt")


@case
async def trim_every_band_ss_hot(dut):
    return await counts_path(dut, "ss_hot")


@case
async def trim_every_band_ff_cold(dut):
    return await counts_path(dut, "ff_cold")


# Monitor reading in lock, for the monitor bench at each corner

READING_CYCLES = 16_384
READING_WAIT = 40_000
READING_POLL = 256


async def locked_reading(bench):
    """Wait for a 16,384-cycle reading taken wholly in lock; return its count and the model's mean frequency."""
    waited = 0
    while waited <= READING_WAIT:
        reading = await bench.read(MONITOR)
        if reading >> 31 & 1 and reading >> 30 & 1 and reading >> 16 & 3 == 2:
            stop = bench.plant.now() - READING_POLL / FREF / 2
            frequency = bench.plant.mean_frequency(stop - READING_CYCLES / FREF, stop)
            return reading & 0xFFFF, frequency
        await bench.cycles(READING_POLL)
        waited += READING_POLL
    raise CaseFailure(f"no locked 16,384-cycle reading within {READING_WAIT} cycles")


@cocotb.test()
async def monitor_words(dut):
    params = Params.from_json(os.environ["ABALUN_PARAMS"])
    words = [float(value) for value in os.environ["ABALUN_WORDS"].split(",")]
    counts = table_counts(params)
    for frequency in words:
        nint, frac = word_for(frequency)
        expected = calibration.calibrate(counts, nint, frac)
        bench = Bench(dut, params, f"monitor at {frequency / 1e9:.2f} GHz")
        entry = {"frequency": frequency, "model_band": expected.band, "model_trim": expected.trim,
                 "model_cal_fail": int(expected.cal_fail), "model_dcount": expected.dcount}
        started = time.time()
        try:
            await bench.begin()
            await bench.start(nint, frac)
            result = await bench.finish_calibration()
            entry.update(band=result["band"], trim=result["trim"], cal_fail=result["cal_fail"],
                         dcount=result["count_vhi"] - result["count_vlo"])
            if not result["cal_fail"]:
                await bench.wait_lock()
                count, model_frequency = await locked_reading(bench)
                expected_count = model_frequency * READING_CYCLES / (32 * params.fref)
                entry.update(count=count, model_frequency=model_frequency, expected_count=expected_count,
                             error_ppm=(count - expected_count) / expected_count * 1e6)
                bench.say(f"reading {count} against {expected_count:.2f} from the model's "
                          f"{model_frequency / 1e9:.6f} GHz")

            # The self-test and the judged reading have both had their say by now
            await bench.cycles(4)
            entry["mon_fail"] = bench.pin("mon_fail")
        finally:
            bench.end()
            entry["seconds"] = round(time.time() - started, 1)
            with open(os.environ["ABALUN_READINGS"], "a") as readings:
                readings.write(json.dumps(entry) + "\n")
