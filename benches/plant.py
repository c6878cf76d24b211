"""Edge-model plant around abalun_ctrl"""
import heapq
import math
import sys
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import cocotb
import numpy
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.edges import MONITOR_CYCLES, Loop  # noqa: E402

# Divider edges of oscillator phase kept for the mean frequency, a little over 16,384 reference cycles
PHASE_RECORD = 20_000

# The simulator's time step, set by the bench's timescale
STEP = 1e-12
REFERENCE_PERIOD_STEPS = 10_000

FORCE = {0: "off", 1: "vlo", 2: "vmid", 3: "vhi"}
MODULI = range(4, 16)


class PlantError(RuntimeError):
    pass


@dataclass
class Controls:
    band: int
    trim: int
    cp_en: int
    vsel: int
    m: int


def read_controls(values):
    """Controls from the DUT's output values; raise on an unknown bit or a modulus the divider lacks."""
    numbers = {}
    for name in ("band", "trim", "cp_en", "vsel", "m"):
        value = values[name]
        try:
            numbers[name] = int(value)
        except (TypeError, ValueError):
            raise PlantError(f"{name} is {value!s}, not a number") from None
    controls = Controls(**numbers)
    if controls.m not in MODULI:
        raise PlantError(f"modulus {controls.m} is outside the divider's {MODULI.start}..{MODULI.stop - 1}")
    if controls.vsel not in FORCE:
        raise PlantError(f"vsel {controls.vsel} is not a two-bit code")
    return controls


def steps(seconds):
    return int(round(seconds / STEP))


class Stepper:
    """The edge model taken one divider period at a time, with the monitor's hooks."""

    def __init__(self, params, seed=1):
        self.loop = Loop(params, seed=seed)
        self.params = params
        self.last_edge = 0.0
        self.period = 0.0

        # Monitor hooks: "normal", "stuck" (mon_clk never moves) or "drop" (every drop_every-th edge lost)
        self.monitor = "normal"
        self.drop_every = 2
        self.monitor_index = 0

        # Divider record for slips and the mean modulus
        self.divider_edges = 0
        self.lead = 0
        self.lead_low = self.lead_high = None
        self.modulus_sum = 0
        self.modulus_count = 0
        self.phases = deque(maxlen=PHASE_RECORD)

    @property
    def offset_hz(self):
        return self.loop.offset_hz

    @offset_hz.setter
    def offset_hz(self, value):
        self.loop.offset_hz = value

    def apply(self, controls):
        self.loop.set(band=controls.band, trim=controls.trim, pump_on=bool(controls.cp_en),
                      force=FORCE[controls.vsel])

    def advance(self, controls):
        """Run to the next divider edge with these controls; return its time and the monitor edges before it."""
        self.apply(controls)
        start = self.last_edge
        edge = self.loop.next_divider_edge(controls.m)
        monitor = self.loop.monitor_edges(start, edge)
        self.loop.forget(start - self.params.divider.monitor_delay - 1e-9)
        self.period = edge - start
        self.last_edge = edge

        # Record the divider's lead on the reference and the loaded modulus
        self.divider_edges += 1
        lead = self.divider_edges - self.reference_edges(edge)
        self.lead = lead
        self.lead_low = lead if self.lead_low is None else min(self.lead_low, lead)
        self.lead_high = lead if self.lead_high is None else max(self.lead_high, lead)
        self.modulus_sum += controls.m
        self.modulus_count += 1
        self.phases.append((edge, self.loop.phase))
        return edge, self.keep_monitor(monitor)

    def reference_edges(self, time):
        """Reference rising edges at or before `time` (edge 0 is at t = 0)."""
        return math.floor(time * self.params.fref + 1e-9) + 1

    def keep_monitor(self, edges):
        if self.monitor == "stuck":
            return []
        if self.monitor == "drop":
            kept = [edge for index, edge in enumerate(edges, self.monitor_index)
                    if (index + 1) % self.drop_every]
            self.monitor_index += len(edges)
            return kept
        if self.monitor != "normal":
            raise PlantError(f"unknown monitor hook {self.monitor!r}")
        return list(edges)

    def mark(self):
        """Start a new record of slips and moduli."""
        self.lead_low = self.lead_high = None
        self.modulus_sum = self.modulus_count = 0

    def slips(self):
        """Divider cycles gained or lost against the reference since the mark."""
        if self.lead_low is None:
            return 0
        return self.lead_high - self.lead_low

    def mean_frequency(self, start, stop):
        """Oscillator cycles per second between two times, from the divider edges' phase record."""
        times = [edge for edge, _ in self.phases]
        if not self.phases or start < times[0] or stop > times[-1] or stop <= start:
            raise PlantError(f"no phase record over {start:.4e} to {stop:.4e} s")
        phases = [phase for _, phase in self.phases]
        lower, upper = (float(numpy.interp(time, times, phases)) for time in (start, stop))
        return (upper - lower) / (stop - start)

    def mean_modulus(self):
        if not self.modulus_count:
            raise PlantError("no divider edge since the mark")
        return self.modulus_sum / self.modulus_count


class Plant(Stepper):
    """Reference clock, divider and monitor clocks of abalun_ctrl, driven from the edge model."""

    def __init__(self, dut, params, seed=1):
        super().__init__(params, seed)
        self.dut = dut
        self.origin = None
        self.error = None
        self.task = None
        self.clock = None

    def start(self):
        if round(1 / self.params.fref / STEP) != REFERENCE_PERIOD_STEPS:
            raise PlantError("the bench's reference clock is fixed at 100 MHz")

        # Start the reference and the model together, so that model time 0 is a reference edge
        self.origin = get_sim_time("step")
        self.dut.div_clk.value = 0
        self.dut.mon_clk.value = 0
        self.clock = Clock(self.dut.ref_clk, REFERENCE_PERIOD_STEPS, "step")
        self.clock.start(start_high=True)
        self.task = cocotb.start_soon(self._run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
        if self.clock is not None:
            self.clock.stop()

    def now(self):
        """Model time of the simulator's present step."""
        return (get_sim_time("step") - self.origin) * STEP

    def check(self):
        if self.error is not None:
            raise PlantError(f"plant stopped: {self.error}")

    def sample(self):
        dut = self.dut
        return read_controls({"band": dut.band.value, "trim": dut.trim.value, "cp_en": dut.cp_en.value,
                              "vsel": dut.vsel.value, "m": dut.m.value})

    async def _run(self):
        try:
            await self._drive()
        except Exception as failure:  # noqa: BLE001
            self.error = failure
            raise

    async def _drive(self):
        dut = self.dut
        queue = []
        order = 0

        def push(time, kind, value=0):
            nonlocal order
            order += 1
            heapq.heappush(queue, (self.origin + steps(time), 1 if kind == "divider" else 0, order, kind, value))

        # Take the first divider period from the reset controls
        push(0.0, "first")
        while True:
            at, _, _, kind, value = heapq.heappop(queue)
            now = get_sim_time("step")
            if at > now:
                await Timer(at - now, "step")

            if kind == "monitor":
                dut.mon_clk.value = value
                continue
            if kind == "divider_fall":
                dut.div_clk.value = 0
                continue
            if kind == "divider":
                dut.div_clk.value = 1

            # Read the controls after the edge has settled, then schedule the next period
            await ReadOnly()
            edge, monitor = self.advance(self.sample())
            floor = (get_sim_time("step") - self.origin + 1) * STEP
            half = MONITOR_CYCLES / 2 / max(self.loop.frequency(), 1e9)
            for index, rise in enumerate(monitor):
                fall = rise + half
                if index + 1 < len(monitor):
                    fall = min(fall, (rise + monitor[index + 1]) / 2)
                push(max(rise, floor), "monitor", 1)
                push(max(fall, floor + STEP), "monitor", 0)
            if kind == "divider":
                push(max(get_sim_time("step") - self.origin, 0) * STEP + self.period / 2, "divider_fall")
            push(max(edge, floor), "divider")
