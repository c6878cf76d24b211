"""Edge-by-edge loop model"""
import numpy as np

# On-resistance of the vforce gates that hold vctrl at a tap. The fit does not measure it, so
# a round value is taken. (R1 + 1 kOhm) * C1 is 2.2 us, short against a 41 us count.
FORCE_RESISTANCE = 1e3

# Reference phase of clk_q behind clk_i, in oscillator cycles
QUADRATURE_CYCLES = 1.0
CLK_I_CYCLES = 4
# Shortest step into which a tuning-level crossing splits an advance
MIN_SPLIT = 1e-12
MONITOR_CYCLES = 32

# Phase history kept for the monitor, longer than its 16,384-cycle window
HISTORY_SPAN = 400e-6
HISTORY_POINTS = 400_000


class Network:
    """Filter, varactor step response and oscillator phase, solved in closed form between edges.

    The state is x = (vctrl, vc1, vtune, fast, slow). Between edges dx/dt = A x + b with a
    constant b, and the oscillator phase (in cycles) integrates a + k*(w . x) on one linear
    segment of the band table. A is diagonalised once, so a step costs a few exponentials.
    """

    def __init__(self, params, forced):
        f, step = params.filter, params.oscillator.step
        share = step.slow_share
        conductance = 1.0 / FORCE_RESISTANCE if forced else 0.0
        self.matrix = np.array([
            [-(1 / f.r1 + 1 / f.r3 + conductance) / f.c2, 1 / (f.r1 * f.c2), 1 / (f.r3 * f.c2), 0, 0],
            [1 / (f.r1 * f.c1), -1 / (f.r1 * f.c1), 0, 0, 0],
            [1 / (f.r3 * f.c3), 0, -1 / (f.r3 * f.c3), 0, 0],
            [0, 0, 1 / step.tau_fast, -1 / step.tau_fast, 0],
            [0, 0, 1 / step.tau_slow, 0, -1 / step.tau_slow],
        ])
        self.forced = forced
        self.conductance = conductance
        self.c2 = f.c2
        self.weight = np.array([0, 0, 0, 1 - share, share])
        self.rates, self.vectors = np.linalg.eig(self.matrix)
        self.rates = self.rates.real
        self.vectors = self.vectors.real
        if np.linalg.cond(self.vectors) > 1e9:
            raise ValueError("filter and step time constants coincide; the network is not diagonalisable")
        self.inverse = np.linalg.inv(self.vectors)
        self.zero = np.abs(self.rates) < 1e-6 * np.max(np.abs(self.rates))
        self.projection = self.weight @ self.vectors

    def drive(self, current, tap):
        """Constant input b for a net pump current into vctrl and the forcing tap."""
        b = np.zeros(5)
        b[0] = (current + self.conductance * tap) / self.c2
        return b

    def kernels(self, dt):
        """exp(r t), its integral and its double integral for every rate."""
        r = np.where(self.zero, 1.0, self.rates)
        grow = np.exp(self.rates * dt)
        first = np.where(self.zero, dt, (grow - 1) / r)
        second = np.where(self.zero, dt * dt / 2, (first - dt) / r)
        return grow, first, second

    def advance(self, x, b, dt):
        """State after dt and the integral of w . x over it."""
        z, c = self.inverse @ x, self.inverse @ b
        grow, first, second = self.kernels(dt)
        z_end = grow * z + first * c
        area = self.projection @ (first * z + second * c)
        return self.vectors @ z_end, area

    def control(self, x, b, dt):
        """w . x after dt, without building the whole state."""
        z, c = self.inverse @ x, self.inverse @ b
        grow, first, _ = self.kernels(dt)
        return self.projection @ (grow * z + first * c)


class Loop:
    """Three-state detector, pump with bleed, filter network, clamped linear oscillator and dividers."""

    def __init__(self, params, seed=1, jitter=None):
        self.params = params
        self.random = np.random.default_rng(seed)
        self.jitter = {"reference": 0.0, "detector": 0.0, "divider": 0.0, "oscillator": 0.0}
        self.jitter.update(jitter or {})
        self.networks = {forced: Network(params, forced) for forced in (False, True)}

        # Start at vmid with the pump off and the loop open
        vmid = params.taps["vmid"]
        self.state = np.full(5, vmid)
        self.time = 0.0
        self.phase = 0.0
        self.band, self.trim, self.pump_on, self.force = 0, 16, False, None
        self.offset_hz = 0.0
        self.reference_delay = 0.0

        # Detector and divider state
        self.up = self.down = False
        self.reset_at = None
        self.reference_index = 0
        self.divider_phase = 0.0
        self.history_time = [0.0]
        self.history_phase = [0.0]

    def set(self, band=None, trim=None, pump_on=None, force=None):
        if band is not None:
            self.band = int(band)
        if trim is not None:
            self.trim = int(trim)
        if pump_on is not None:
            self.pump_on = bool(pump_on)
        if force is not None:
            if force not in ("off", "vlo", "vmid", "vhi"):
                raise ValueError(f"unknown force {force!r}")
            self.force = None if force == "off" else force

    @property
    def vctrl(self):
        return float(self.state[0])

    @property
    def vtune(self):
        return float(self.state[2])

    def control_voltage(self, state=None):
        """Voltage that the varactors present to the oscillator after their step response."""
        state = self.state if state is None else state
        return float(self.networks[False].weight @ state)

    def frequency(self):
        return self.params.oscillator.band_frequency(self.band, self.control_voltage()) + self.offset_hz

    def reference_edge(self, index):
        return index / self.params.fref + self.reference_delay

    def pump_current(self):
        pump = self.params.pump
        current = -pump.leakage
        if self.pump_on:
            current += (pump.up[self.trim] * self.up - pump.down[self.trim] * self.down
                        - pump.bleed[self.trim])
        return current

    def _segment(self, voltage):
        """Frequency at zero control voltage and Kvco of the band segment that holds the voltage."""
        oscillator = self.params.oscillator
        slope = oscillator.slope(self.band, voltage)
        intercept = oscillator.band_frequency(self.band, voltage) - slope * voltage + self.offset_hz
        return intercept, slope

    def _inputs(self):
        network = self.networks[self.force is not None]
        tap = self.params.taps[self.force] if self.force else 0.0
        return network, network.drive(self.pump_current(), tap)

    def _advance(self, dt):
        """Move the state and phase on by dt, splitting where the control voltage leaves its segment."""
        network, b = self._inputs()
        levels = self.params.oscillator.levels
        while dt > 0:
            voltage = network.weight @ self.state
            intercept, slope = self._segment(voltage)
            state, area = network.advance(self.state, b, dt)
            end = network.weight @ state
            step = dt
            if np.searchsorted(levels, end, side="right") != np.searchsorted(levels, voltage, side="right"):
                step = self._crossing(network, b, voltage, dt)
                # A voltage settling onto a level (a forced tap is one) would split dt without end,
                # and the segments meet at the level, so a crossing this close is taken whole.
                if step < MIN_SPLIT:
                    step = dt
                state, area = network.advance(self.state, b, step)
            self.phase += intercept * step + slope * area
            self.state = state
            self.time += step
            dt -= step
            self.history_time.append(self.time)
            self.history_phase.append(self.phase)

    def _crossing(self, network, b, voltage, dt):
        """Time at which the control voltage reaches the next level, found by bisection."""
        levels = np.asarray(self.params.oscillator.levels)
        side = np.searchsorted(levels, voltage, side="right")
        low, high = 0.0, dt
        for _ in range(40):
            middle = (low + high) / 2
            moved = np.searchsorted(levels, network.control(self.state, b, middle), side="right") != side
            low, high = (low, middle) if moved else (middle, high)
        return max(high, 1e-15)

    def _phase_after(self, dt):
        network, b = self._inputs()
        intercept, slope = self._segment(network.weight @ self.state)
        _, area = network.advance(self.state, b, dt)
        return self.phase + intercept * dt + slope * area

    def _time_to_phase(self, target, limit):
        """Time from now at which the phase reaches target, or None if not within limit."""
        if self._phase_after(limit) < target:
            return None
        dt = min(limit, max(0.0, (target - self.phase) / max(self.frequency(), 1.0)))
        network, b = self._inputs()
        for _ in range(30):
            error = self._phase_after(dt) - target
            if abs(error) < 1e-9:
                break
            state, _ = network.advance(self.state, b, dt)
            rate = self.params.oscillator.band_frequency(self.band, network.weight @ state) + self.offset_hz
            dt = min(limit, max(0.0, dt - error / max(rate, 1.0)))
        return dt

    def _reference(self):
        self.up = True
        self.reference_index += 1
        if self.down:
            self._schedule_reset()

    def _divider(self):
        self.down = True
        if self.up:
            self._schedule_reset()

    def _schedule_reset(self):
        delay = self.params.pump.reset_delay + self.jitter["detector"] * self.random.standard_normal()
        self.reset_at = self.time + max(delay, 0.0)

    def _next_reference(self):
        edge = self.reference_edge(self.reference_index)
        return edge + self.jitter["reference"] * self.random.standard_normal() if self.jitter["reference"] else edge

    def next_divider_edge(self, modulus):
        """Run through every event up to the next div_clk rising edge and return its time."""
        target = self.divider_phase + CLK_I_CYCLES * modulus
        reference_at = self._next_reference()
        edge_at = None
        while True:
            events = [reference_at] + [t for t in (self.reset_at, edge_at) if t is not None]
            upcoming = max(min(events), self.time)

            # Find the clk_i edge that ends the count
            if edge_at is None:
                dt = self._time_to_phase(target, upcoming - self.time)
                if dt is not None:
                    self._advance(dt)
                    self.divider_phase = target
                    delay = self.params.divider.delay + self.jitter["divider"] * self.random.standard_normal()
                    edge_at = self.time + max(delay, 0.0)
                    continue

            self._advance(upcoming - self.time)
            if self.reset_at is not None and upcoming == self.reset_at:
                self.up = self.down = False
                self.reset_at = None
            elif upcoming == reference_at:
                self._reference()
                reference_at = self._next_reference()
            elif upcoming == edge_at:
                self._divider()
                self._oscillator_jitter(modulus)
                if len(self.history_time) > HISTORY_POINTS:
                    self.forget(self.time - HISTORY_SPAN)
                return self.time

    def _oscillator_jitter(self, modulus):
        """Add the oscillator's accumulated phase noise over the last divider period."""
        sigma = self.jitter["oscillator"]
        if sigma:
            self.phase -= self.frequency() * sigma * np.sqrt(modulus) * self.random.standard_normal()

    def monitor_edges(self, t0, t1):
        """mon_clk rising edges in [t0, t1), from the phase history of clk_q."""
        if t1 > self.time:
            raise ValueError(f"monitor edges asked up to {t1:.4e} s, the model is at {self.time:.4e} s")
        times, phases = np.asarray(self.history_time), np.asarray(self.history_phase)
        delay = self.params.divider.monitor_delay
        start, stop = np.interp([t0 - delay, t1 - delay], times, phases)
        first = np.ceil((start - QUADRATURE_CYCLES) / MONITOR_CYCLES)
        last = np.floor((stop - QUADRATURE_CYCLES) / MONITOR_CYCLES)
        targets = np.arange(first, last + 1) * MONITOR_CYCLES + QUADRATURE_CYCLES
        edges = np.interp(targets, phases, times) + delay
        return edges[(edges >= t0) & (edges < t1)]

    def forget(self, before):
        """Drop phase history older than `before` to bound memory on long runs."""
        times = self.history_time
        keep = max(0, int(np.searchsorted(times, before)) - 1)
        del self.history_time[:keep]
        del self.history_phase[:keep]
