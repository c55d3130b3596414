"""Event-driven loop on absolute time: reference, PFD, pump, filter, ring and dividers."""
import bisect
import heapq
import math
import random

import numpy as np

from .params import LEVEL_TOLERANCE, RATES

INPUTS = ("band", "n", "trim", "preset", "pfd_en", "pump_off", "standby", "xtal_en")
PHASE_TOLERANCE = 1e-9


class Loop:
    def __init__(self, corner, rate=3, seed=1):
        self.corner = corner
        self.record = []
        generator = random.Random(seed)

        self._time = 0.0
        self._junction = corner.vref
        self._vctrl = corner.vref

        # inputs as the logic leaves them after reset
        self._band = 16
        self._n = RATES[rate]
        self._pending_n = None
        self._trim = 3
        self._preset = False
        self._pfd_en = False
        self._pump_off = False
        self._standby = False
        self._xtal_en = True

        self._ring_scale = 1.0
        self._ring_hold_hz = None
        self._fb_skew_s = 0.0

        # reference stream
        self._period = 1.0 / corner.fref
        self._ref_running = True
        self._ref_level = 0
        self._ref_next = generator.random() * self._period
        self._ref_commands = []
        self._ref_logic_level = 0
        self._ref_stated = None

        # dividers: toggles of div4_clk counted against the ring's phase in cycles
        self._divided = 0.0
        self._next_toggle = 2.0 * generator.random()
        self._count = 0
        self._modulus = self._n // 4
        self._fb_made = 0
        self._fb_emitted = 0
        self._fb_internal = []

        # pfd and pump
        self._up = self._dn = False
        self._up_at = self._dn_at = None
        self._reset_at = None
        self._last_pair = None

        self._outputs = []
        self._sequence = 0
        self._version = 0
        self._solved = None
        self._dynamics = {}

    # state

    @property
    def time(self):
        return self._time

    @property
    def vctrl(self):
        return self._vctrl

    @property
    def junction(self):
        return self._junction

    @property
    def phase_error_s(self):
        if self._last_pair is None:
            return math.nan
        return self._last_pair[1] - self._last_pair[0]

    @property
    def ring_hz(self):
        return self._frequency(self._vctrl)

    @property
    def n(self):
        return self._n if self._pending_n is None else self._pending_n

    @property
    def band(self):
        return self._band

    # bench knobs

    @property
    def ring_scale(self):
        return self._ring_scale

    @ring_scale.setter
    def ring_scale(self, value):
        self._ring_scale = float(value)
        self._version += 1

    @property
    def ring_hold_hz(self):
        return self._ring_hold_hz

    @ring_hold_hz.setter
    def ring_hold_hz(self, value):
        self._ring_hold_hz = None if value is None else float(value)
        self._version += 1

    @property
    def fb_skew_s(self):
        return self._fb_skew_s

    @fb_skew_s.setter
    def fb_skew_s(self, value):
        self._fb_skew_s = float(value)
        self._version += 1

    # inputs

    def set_inputs(self, **inputs):
        unknown = set(inputs) - set(INPUTS)
        if unknown:
            raise TypeError(f"unknown inputs: {', '.join(sorted(unknown))}")
        if "band" in inputs:
            band = int(inputs["band"])
            self.corner.points(band)
            self._band = band
        if "n" in inputs:
            n = int(inputs["n"])
            if n % 4 or not 20 <= n <= 32:
                raise ValueError(f"n = {n} is not a multiple of 4 from 20 to 32")
            self._pending_n = n
        if "trim" in inputs:
            self.corner.icp_up(inputs["trim"])
            self._trim = int(inputs["trim"])
        for name in ("preset", "pump_off", "standby"):
            if name in inputs:
                setattr(self, "_" + name, bool(inputs[name]))
        if "pfd_en" in inputs:
            self._pfd_en = bool(inputs["pfd_en"])
            if not self._pfd_en:
                self._clear_pfd()
        if "xtal_en" in inputs:
            self._xtal_en = bool(inputs["xtal_en"])
            self._update_ref_logic()
        self._version += 1

    def reference(self, running, at, phase_s=0.0):
        if at < self._time:
            raise ValueError(f"reference change at {at:.6g} s lies before the present {self._time:.6g} s")
        if phase_s < 0:
            raise ValueError("phase_s must not be negative")
        heapq.heappush(self._ref_commands, (at, self._next_sequence(), bool(running), float(phase_s)))
        self._version += 1

    def reference_edges(self, rising_s):
        """Drives the reference from stated rising edges instead of its own period, as a run
        whose reference was measured had it. Each falling edge lies halfway to the next rising
        one; after the last stated edge the reference runs on at its own period."""
        rising = [float(at) for at in rising_s]
        if not rising or not all(math.isfinite(at) for at in rising):
            raise ValueError("the stated reference needs finite rising edges")
        if any(later <= earlier for earlier, later in zip(rising, rising[1:])):
            raise ValueError("the stated rising edges must increase")
        if rising[0] < self._time:
            raise ValueError(f"stated edge at {rising[0]:.6g} s lies before the present {self._time:.6g} s")
        if self._ref_level:
            self._ref_level = 0
            self._update_ref_logic()
        self._ref_running = True
        self._ref_next = rising[0]
        self._ref_stated = rising[1:][::-1]
        self._version += 1

    # running

    def next_edge(self):
        while True:
            when, kind = self._next_internal()
            if self._outputs and self._outputs[0][0] <= when:
                at, _, name, level = heapq.heappop(self._outputs)
                self._advance(max(at, self._time))
                return at, name, level
            if kind is None:
                raise RuntimeError("no clock runs, so no edge will come")
            self._advance(when)
            self._process(kind)

    def run_until(self, stop):
        if stop < self._time:
            raise ValueError("run_until goes back in time")
        while True:
            when, kind = self._next_internal()
            while self._outputs and self._outputs[0][0] <= min(when, stop):
                heapq.heappop(self._outputs)
            if kind is None or when > stop:
                break
            self._advance(when)
            self._process(kind)
        self._advance(stop)

    # filter and ring between events

    def _pump_current(self):
        corner = self.corner
        current = corner.leakage_a
        if self._pump_off or self._standby:
            return current
        delay = corner.dead_zone_s
        if self._up and self._time >= self._up_at + delay:
            current += corner.icp_up(self._trim)
        if self._dn and self._time >= self._dn_at + delay:
            current -= corner.icp_down(self._trim)
        return current

    def _modes(self):
        """Eigen-decomposition of the two-capacitor filter, with or without preset."""
        key = (self._preset, self._pump_current())
        if key in self._dynamics:
            return self._dynamics[key]
        if len(self._dynamics) > 64:
            self._dynamics.clear()
        corner = self.corner
        r, c, c2 = corner.r_ohm, corner.c_f, corner.c2_f
        a = np.array([[-1 / (r * c), 1 / (r * c)], [1 / (r * c2), -1 / (r * c2)]])
        b = np.array([0.0, key[1] / c2])
        if self._preset:
            g1, g2 = 1 / corner.preset_ohm, 1 / corner.preset_vctrl_ohm
            a += np.array([[-g1 / c, 0.0], [0.0, -g2 / c2]])
            b += np.array([g1 * corner.vref / c, g2 * corner.vref / c2])
        values, vectors = np.linalg.eig(a)
        values = values.real
        vectors = vectors.real
        values[np.abs(values) < 1e-9 * np.max(np.abs(values))] = 0.0
        inverse = np.linalg.inv(vectors)
        drive = inverse @ b
        modes = (tuple(values), tuple(map(tuple, vectors)), tuple(map(tuple, inverse)), tuple(drive))
        self._dynamics[key] = modes
        return modes

    def _state_after(self, junction, vctrl, dt, modes):
        """Junction and vctrl after dt, and the integral of vctrl over dt."""
        values, vectors, inverse, drive = modes
        start = (inverse[0][0] * junction + inverse[0][1] * vctrl,
                 inverse[1][0] * junction + inverse[1][1] * vctrl)
        ends, integrals = [], []
        for value, y0, g in zip(values, start, drive):
            if value == 0.0:
                ends.append(y0 + g * dt)
                integrals.append(y0 * dt + 0.5 * g * dt * dt)
            else:
                final = -g / value
                ends.append(final + (y0 - final) * math.exp(value * dt))
                integrals.append(final * dt + (y0 - final) * math.expm1(value * dt) / value)
        junction_end = vectors[0][0] * ends[0] + vectors[0][1] * ends[1]
        vctrl_end = vectors[1][0] * ends[0] + vectors[1][1] * ends[1]
        area = vectors[1][0] * integrals[0] + vectors[1][1] * integrals[1]
        return junction_end, vctrl_end, area

    def _segment(self, vctrl):
        """Frequency line (v0, f0, slope) of the table piece that holds vctrl, scaled."""
        # a band measured over part of the range holds only while vctrl stays inside it
        points = self.corner.table(self._band, vctrl)
        scale = self._ring_scale
        if len(points) == 1:
            (level, frequency), = points
            return level, scale * frequency, 0.0, (level - LEVEL_TOLERANCE, level + LEVEL_TOLERANCE)
        voltages = [v for v, _ in points]
        if vctrl <= voltages[0]:
            return voltages[0], scale * points[0][1], 0.0, (-math.inf, voltages[0])
        if vctrl >= voltages[-1]:
            return voltages[-1], scale * points[-1][1], 0.0, (voltages[-1], math.inf)
        k = bisect.bisect_right(voltages, vctrl)
        (v0, f0), (v1, f1) = points[k - 1], points[k]
        return v0, scale * f0, scale * (f1 - f0) / (v1 - v0), (v0, v1)

    def _frequency(self, vctrl):
        if self._standby:
            return 0.0
        if self._ring_hold_hz is not None:
            return self._ring_hold_hz
        v0, f0, slope, _ = self._segment(vctrl)
        return f0 + slope * (vctrl - v0)

    def _evolve(self, dt):
        """State after dt under the present dynamics: junction, vctrl and ring cycles."""
        junction, vctrl = self._junction, self._vctrl
        if dt <= 0:
            return junction, vctrl, 0.0
        modes = self._modes()
        if self._standby:
            end_junction, end_vctrl, _ = self._state_after(junction, vctrl, dt, modes)
            return end_junction, end_vctrl, 0.0
        if self._ring_hold_hz is not None:
            end_junction, end_vctrl, _ = self._state_after(junction, vctrl, dt, modes)
            return end_junction, end_vctrl, self._ring_hold_hz * dt
        cycles, left = 0.0, dt
        for _ in range(16):
            v0, f0, slope, (low, high) = self._segment(vctrl)
            end_junction, end_vctrl, area = self._state_after(junction, vctrl, left, modes)
            if low <= end_vctrl <= high:
                return end_junction, end_vctrl, cycles + f0 * left + slope * (area - v0 * left)
            # vctrl leaves this table piece: integrate to the boundary and go on from there
            boundary = high if end_vctrl > high else low
            split = self._crossing(junction, vctrl, left, boundary, modes)
            junction, vctrl, area = self._state_after(junction, vctrl, split, modes)
            cycles += f0 * split + slope * (area - v0 * split)
            vctrl = boundary + (1e-12 if end_vctrl > high else -1e-12)
            left -= split
        raise RuntimeError("vctrl crossed too many table points in one interval")

    def _crossing(self, junction, vctrl, dt, level, modes):
        """Time at which vctrl reaches level within dt (regula falsi, Illinois variant)."""
        low, high = 0.0, dt
        low_value = vctrl - level
        high_value = self._state_after(junction, vctrl, dt, modes)[1] - level
        side = 0
        for _ in range(60):
            middle = (low * high_value - high * low_value) / (high_value - low_value)
            value = self._state_after(junction, vctrl, middle, modes)[1] - level
            if abs(value) < 1e-12 or high - low < 1e-15:
                return middle
            if value * low_value > 0:
                low, low_value = middle, value
                if side == -1:
                    high_value *= 0.5
                side = -1
            else:
                high, high_value = middle, value
                if side == 1:
                    low_value *= 0.5
                side = 1
        return middle

    def _advance(self, when):
        dt = when - self._time
        if dt < 0:
            raise RuntimeError("event queue went back in time")
        if dt > 0:
            failing = self._divider_failing()
            self._junction, self._vctrl, cycles = self._evolve(dt)
            if not failing:
                self._divided += cycles
            self._time = when
        self._clamp()

    def _clamp(self):
        vdd = self.corner.vdd
        if not 0.0 <= self._vctrl <= vdd or not 0.0 <= self._junction <= vdd:
            self._vctrl = min(max(self._vctrl, 0.0), vdd)
            self._junction = min(max(self._junction, 0.0), vdd)
            self._version += 1

    def _divider_failing(self):
        return self._frequency(self._vctrl) > self.corner.divider_fmax_hz

    def _time_to_cycles(self, target):
        """Time until the divider has seen `target` ring cycles more, under the present dynamics."""
        frequency = self._frequency(self._vctrl)
        if target <= 0:
            return 0.0
        if frequency <= 0 or self._divider_failing():
            return math.inf
        if self._ring_hold_hz is not None:
            return target / frequency
        dt = target / frequency
        for _ in range(40):
            _, vctrl, cycles = self._evolve(dt)
            error = cycles - target
            if abs(error) < PHASE_TOLERANCE:
                return dt
            rate = self._frequency(vctrl)
            if rate <= 0:
                return math.inf
            dt = max(dt - error / rate, 0.5 * dt)
        return dt

    # events

    def _next_sequence(self):
        self._sequence += 1
        return self._sequence

    def _emit(self, at, name, level):
        heapq.heappush(self._outputs, (at, self._next_sequence(), name, level))

    def _next_internal(self):
        if self._solved is not None and self._solved[0] == self._version:
            return self._solved[1]
        candidates = []
        if self._ref_commands:
            candidates.append((self._ref_commands[0][0], "command"))
        if self._ref_running:
            candidates.append((self._ref_next, "ref"))
        if self._reset_at is not None:
            candidates.append((self._reset_at, "reset"))
        if self.corner.dead_zone_s > 0:
            for flag, at in ((self._up, self._up_at), (self._dn, self._dn_at)):
                if flag and at + self.corner.dead_zone_s > self._time:
                    candidates.append((at + self.corner.dead_zone_s, "pump"))
        if self._fb_internal:
            candidates.append((self._fb_internal[0][0], "fb"))
        if not self._standby:
            wait = self._time_to_cycles(self._next_toggle - self._divided)
            if math.isfinite(wait):
                candidates.append((self._time + wait, "toggle"))
            lead = self.corner.divider_delay_s + self._fb_skew_s
            if lead < 0 and self._fb_emitted == self._fb_made:
                wait = self._time_to_cycles(self._fb_threshold() - self._divided)
                if math.isfinite(wait):
                    candidates.append((max(self._time, self._time + wait + lead), "predicted"))
        found = min(candidates) if candidates else (math.inf, None)
        self._solved = (self._version, found)
        return found

    def _fb_threshold(self):
        if self._count == 0:
            toggles = 0
        elif self._count <= self._modulus:
            toggles = self._modulus - self._count
        else:
            toggles = 2 * self._modulus - self._count
        return self._next_toggle + 2.0 * toggles

    def _process(self, kind):
        self._version += 1
        if kind == "toggle":
            self._toggle()
        elif kind == "ref":
            self._ref_edge()
        elif kind == "command":
            self._ref_command()
        elif kind == "reset":
            self._reset()
        elif kind == "fb":
            _, _, level = heapq.heappop(self._fb_internal)
            if level:
                self._pfd_input("dn")
        elif kind == "predicted":
            level = self._next_fb_level()
            self._emit(self._time, "fb_clk", level)
            self._fb_emitted += 1

    def _next_fb_level(self):
        return 1 if self._count == 0 or self._count > self._modulus else 0

    def _toggle(self):
        self._divided = self._next_toggle
        self._next_toggle += 2.0
        corner = self.corner
        self._emit(self._time + corner.div4_delay_s, "div4_clk", 0 if self._count % 2 else 1)
        if self._count == 0 and self._pending_n is not None:
            self._n = self._pending_n
            self._modulus = self._n // 4
            self._pending_n = None
        if self._count in (0, self._modulus):
            level = 1 if self._count == 0 else 0
            at = self._time + corner.divider_delay_s
            heapq.heappush(self._fb_internal, (at, self._next_sequence(), level))
            # with a negative lead the logic's edge went out ahead, predicted
            if self._fb_emitted <= self._fb_made:
                lead = corner.divider_delay_s + self._fb_skew_s
                self._emit(self._time + max(lead, 0.0), "fb_clk", level)
                self._fb_emitted = self._fb_made + 1
            self._fb_made += 1
        self._count = (self._count + 1) % (2 * self._modulus)

    def _ref_edge(self):
        self._ref_level = 1 - self._ref_level
        self._ref_next = self._time + 0.5 * self._period
        if self._ref_stated:
            if self._ref_level:
                self._ref_next = 0.5 * (self._time + self._ref_stated[-1])
            else:
                self._ref_next = self._ref_stated.pop()
        self._update_ref_logic()
        if self._ref_level and self._xtal_en and not self._standby:
            self._pfd_input("up")

    def _ref_command(self):
        _, _, running, phase = heapq.heappop(self._ref_commands)
        self._ref_stated = None
        if self._ref_level:
            self._ref_level = 0
            self._update_ref_logic()
        self._ref_running = running
        if running:
            self._ref_next = self._time + phase
            if phase == 0.0:
                self._ref_edge()
                self._ref_next = self._time + 0.5 * self._period

    def _update_ref_logic(self):
        level = self._ref_level if self._xtal_en else 0
        if level != self._ref_logic_level:
            self._ref_logic_level = level
            self._emit(self._time, "ref_logic", level)

    def _pfd_input(self, which):
        if not self._pfd_en or self._reset_at is not None:
            return
        if which == "up" and not self._up:
            self._up, self._up_at = True, self._time
        elif which == "dn" and not self._dn:
            self._dn, self._dn_at = True, self._time
        if self._up and self._dn:
            self._reset_at = self._time + self.corner.reset_s

    def _reset(self):
        self._last_pair = (self._up_at, self._dn_at)
        self.record.append(self._last_pair)
        self._clear_pfd()

    def _clear_pfd(self):
        self._up = self._dn = False
        self._up_at = self._dn_at = None
        self._reset_at = None

    # placing a start state

    def place(self, vctrl, fb_rise_at, junction=None):
        """Sets vctrl and the R-C junction, and sets the divider so that fb_clk next rises at
        fb_rise_at (PFD input time) if nothing acts on the ring before then."""
        self._vctrl = float(vctrl)
        self._junction = float(vctrl if junction is None else junction)
        self._n = self.n
        self._pending_n = None
        self._modulus = self._n // 4
        self._count = 0
        self._version += 1
        crossing = fb_rise_at - self.corner.divider_delay_s
        if crossing < self._time:
            raise ValueError("the first fb_clk edge must follow the present time by the divider delay")
        self._divided = 0.0
        _, _, cycles = self._evolve(crossing - self._time)
        self._next_toggle = cycles
        self._version += 1


def _started(corner, rate, band, vctrl0, ring0_hz, first_ref, fb_at, trim, seed, reference_s=None):
    loop = Loop(corner, rate=rate, seed=seed)
    loop.set_inputs(band=band, n=RATES[rate], trim=trim, pfd_en=False)
    loop.ring_scale = ring0_hz / corner.frequency(band, vctrl0)
    loop.reference(False, 0.0)
    loop.reference(True, 0.0, first_ref)
    loop.run_until(0.0)
    if reference_s is not None:
        stated = np.asarray(reference_s, dtype=float)
        loop.reference_edges(first_ref + stated - stated[0])
    loop.place(vctrl0, fb_at)
    loop.set_inputs(pfd_en=True)
    return loop


def step_response(corner, rate, band, vctrl0, phase0_s, ring0_hz, stop_s, trim=3, seed=1,
                  reference_s=None):
    """Phase error of every edge pair after a stated start: the first pair's phase, the ring's
    frequency at that moment and vctrl, with the R-C junction at vctrl. reference_s, when
    given, holds the rising reference edges of the run being compared, from its first pair on,
    and the model's reference follows them instead of its own period.

    The pump acts between the first two edges and moves the later one, so the divider is
    placed by a few trial starts until the first pair shows phase0_s."""
    period = 1.0 / corner.fref
    first_ref = period + abs(phase0_s) + corner.divider_delay_s
    offset = phase0_s
    for _ in range(8):
        loop = _started(corner, rate, band, vctrl0, ring0_hz, first_ref, first_ref + offset, trim, seed,
                        reference_s)
        loop.run_until(first_ref + max(phase0_s, 0.0) + 0.5 * period)
        if not loop.record:
            raise RuntimeError("the first edge pair did not reach the PFD")
        error = loop.record[0][1] - loop.record[0][0] - phase0_s
        if abs(error) < 1e-16:
            break
        offset -= error
    loop.run_until(stop_s + first_ref)
    pairs = np.array(loop.record, dtype=float)
    return pairs[:, 0] - first_ref, pairs[:, 1] - pairs[:, 0]
