"""Cases of the logic bench, run by cocotb in Icarus around the event-driven loop model."""
import json
import math
import os
import pathlib
import random
import sys
import traceback

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import search  # noqa: E402
from model.events import Loop  # noqa: E402
from model.params import RATES, Corner  # noqa: E402

PINS = {
    "band": (0, 5), "sel": (5, 2), "trim": (7, 3), "preset": (10, 1), "pfd_en": (11, 1),
    "pump_off": (12, 1), "pll_en": (13, 1), "xo_oe": (14, 1), "div_rst": (15, 1),
    "ref_lost": (16, 1), "status": (17, 6), "arm": (23, 1),
}
FLAGS = ("xtal_ready", "cal_done", "cal_fail", "locked", "lock_lost", "ref_lost")
ADDRESS = {"rate": 0, "control": 1, "status": 2, "fail": 3, "n": 4, "band": 8, "trim": 12}
PERIOD = 20e-9
WINDOW = 64 * PERIOD
TARGET = 64

QUALIFY_CYCLES = 1024
SEARCH_LIMIT = 40e-6
LOCK_LIMIT = 15e-6
RELOCK_LIMIT = 10e-6


def corner():
    return Corner.from_json(os.environ.get("LOGIC_CORNER", ROOT / "tests" / "cases" / "corner_logic.json"))


def drift_case():
    return json.loads((ROOT / "tests" / "cases" / "logic_drift.json").read_text())


class Record:
    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.missed = []
        self.notes = []

    def check(self, label, passed, detail=""):
        self.checks += 1
        if not passed:
            self.missed.append(f"{label} ({detail})" if detail else label)
        return passed

    def note(self, text):
        self.notes.append(text)


class Harness:
    """Steps the loop model edge by edge, drives its clocks into the logic and feeds
    the logic's pins back into the model at the time of the edge that moved them."""

    def __init__(self, dut):
        self.dut = dut
        self.clocks = {"ref_logic": dut.ref_logic, "fb_clk": dut.fb_clk, "div4_clk": dut.div4_clk}
        self.loop = None
        self.base = 0
        self.settled = False
        self.pins = {}
        self.rises = dict.fromkeys(self.clocks, 0)
        self.last_ref = (0.0, 0)
        self.history = []
        self.queue = []
        self.active = None

    async def reset(self, case_corner, seed, rate=0, scale=1.0, silent_until=None):
        dut = self.dut
        dut.rst_n.value = 0
        for clock in self.clocks.values():
            clock.value = 0
        dut.write.value = 0
        dut.read.value = 0
        dut.address.value = 0
        dut.write_data.value = 0
        await Timer(100, "ns")

        self.loop = Loop(case_corner, rate=rate, seed=seed)
        self.loop.ring_scale = scale
        if silent_until is not None:
            self.loop.reference(False, 0.0)
            self.loop.reference(True, silent_until, 0.37 * PERIOD)
        dut.rst_n.value = 1
        await ReadOnly()
        self.settled = True
        self.base = round(get_sim_time("fs"))
        self.pins = {}
        self.rises = dict.fromkeys(self.clocks, 0)
        self.last_ref = (0.0, 0)
        self.history = []
        self.queue = []
        self.active = None
        self.update()

    @property
    def time(self):
        return self.loop.time

    def flag(self, name):
        return (self.pins["status"] >> FLAGS.index(name)) & 1

    def update(self):
        value = int(self.dut.probe.value)
        pins = {name: (value >> low) & ((1 << width) - 1) for name, (low, width) in PINS.items()}
        changed = {name: level for name, level in pins.items() if self.pins.get(name) != level}
        if not changed:
            return
        self.pins = pins
        inputs = {}
        for name in ("band", "trim", "preset", "pfd_en", "pump_off"):
            if name in changed:
                inputs[name] = pins[name]
        if "sel" in changed:
            inputs["n"] = 4 * (pins["sel"] + 5)
        if "pll_en" in changed:
            inputs["standby"] = not pins["pll_en"]
        if inputs:
            self.loop.set_inputs(**inputs)
        for name, level in changed.items():
            self.history.append((self.loop.time, name, level, dict(self.rises)))

    async def step(self):
        t, name, level = self.loop.next_edge()
        target = self.base + round(t * 1e15)
        now = round(get_sim_time("fs"))
        if target > now:
            await Timer(target - now, "fs")
        elif self.settled:
            await Timer(1, "fs")
        self.settled = False
        self.clocks[name].value = level

        if level:
            self.rises[name] += 1
            if name == "ref_logic":
                self.last_ref = (t, self.rises["div4_clk"])
        elif name == "ref_logic":
            self.drive_bus()
        if level and name != "fb_clk":
            await ReadOnly()
            self.settled = True
            if name == "ref_logic":
                self.finish_bus()
            self.update()

    # bus, driven on the falling edge and sampled by the logic on the rising edge

    def drive_bus(self):
        dut = self.dut
        if self.active is not None and "done" in self.active:
            dut.write.value = 0
            dut.read.value = 0
            self.active = None
        if self.active is None and self.queue:
            self.active = self.queue.pop(0)
            dut.address.value = self.active["address"]
            dut.write_data.value = self.active.get("data", 0)
            dut.write.value = int(self.active["kind"] == "write")
            dut.read.value = int(self.active["kind"] == "read")
            self.active["started"] = True

    def finish_bus(self):
        if self.active is not None and "started" in self.active and "done" not in self.active:
            if self.active["kind"] == "read":
                self.active["value"] = int(self.dut.read_data.value)
            self.active["done"] = self.loop.time

    async def access(self, kind, register, index=0, data=0):
        operation = {"kind": kind, "address": ADDRESS[register] + index, "data": data}
        self.queue.append(operation)
        while "done" not in operation:
            await self.step()
        return operation.get("value")

    async def write(self, register, data, index=0):
        await self.access("write", register, index, data)

    async def read(self, register, index=0):
        return await self.access("read", register, index)

    async def read_status(self):
        value = await self.read("status")
        return {name: (value >> bit) & 1 for bit, name in enumerate(FLAGS)}

    # running

    async def run(self, seconds):
        stop = self.time + seconds
        while self.time < stop:
            await self.step()

    async def wait(self, predicate, seconds):
        stop = self.time + seconds
        while not predicate():
            if self.time >= stop:
                return False
            await self.step()
        return True

    async def cycles(self, count):
        target = self.rises["ref_logic"] + count
        while self.rises["ref_logic"] < target:
            await self.step()

    def changes(self, name, since=0.0):
        return [(t, level, rises) for t, pin, level, rises in self.history if pin == name and t >= since]


# shared steps

def expected_search(case_corner, scale):
    return {rate: search.search(case_corner, n, ring_scale=scale) for rate, n in RATES.items()}


def ideal_count(case_corner, band, n, scale):
    return TARGET * scale * case_corner.frequency(band, case_corner.vref) / (n * case_corner.fref)


def in_lock(h, record, label, n):
    """The model's own state when the logic reports lock."""
    loop = h.loop
    ring_error = loop.ring_hz / (n * loop.corner.fref) - 1
    record.check(f"{label}: ring on frequency at lock", abs(ring_error) < 2e-3, f"{100 * ring_error:+.3f}%")
    phase = loop.phase_error_s
    record.check(f"{label}: phase error at lock", math.isfinite(phase) and abs(phase) < 1e-9,
                 f"{phase * 1e12:.0f} ps")


async def cold_start(h, record, rate, seed, scale=1.0, expect_lock=True):
    case_corner = corner()
    await h.reset(case_corner, seed, rate=rate, scale=scale)

    # the bus is held in reset until the reference domain's reset synchroniser lets go
    await h.cycles(3)
    if rate:
        await h.write("rate", rate)

    ready = await h.wait(lambda: h.flag("xtal_ready"), QUALIFY_CYCLES * PERIOD + 1e-6)
    cycles = h.rises["ref_logic"]
    record.check("xtal_ready after 1024 ref_logic cycles", ready and QUALIFY_CYCLES <= cycles <= QUALIFY_CYCLES + 3,
                 f"{cycles} cycles")
    ready_at = h.time

    done = await h.wait(lambda: h.flag("cal_done"), SEARCH_LIMIT)
    record.check("cal_done after the four searches", done, f"{(h.time - ready_at) * 1e6:.1f} us")
    record.note(f"search {(h.time - ready_at) * 1e6:.1f} us")
    await h.cycles(2)

    expected = expected_search(case_corner, scale)
    fails = await h.read("fail")
    stored = []
    for r, n in RATES.items():
        band = await h.read("band", r)
        stored.append(band)
        model_band, _, model_fail = expected[r]
        count = ideal_count(case_corner, band, n, scale)
        record.check(f"band of rate {r} next to the model's search", abs(band - model_band) <= 1,
                     f"{band} against {model_band}")
        if not model_fail:
            record.check(f"band of rate {r} within 3 counts", abs(count - TARGET) <= 3, f"{count:.2f} counts")
        record.check(f"cal_fail of rate {r} as the model's search", ((fails >> r) & 1) == model_fail,
                     f"{(fails >> r) & 1} against {int(model_fail)}")
    record.check("status cal_fail", h.flag("cal_fail") == int(any(e[2] for e in expected.values())))
    record.note(f"bands {stored} against the model's search {[expected[r][0] for r in RATES]}")

    if not expect_lock:
        return ready_at
    locked = await h.wait(lambda: h.flag("locked"), LOCK_LIMIT)
    record.check(f"locked at rate {rate}", locked, f"{(h.time - ready_at) * 1e6:.1f} us after xtal_ready")
    if locked:
        record.note(f"locked {(h.time - ready_at) * 1e6:.1f} us after xtal_ready")
        in_lock(h, record, f"rate {rate}", RATES[rate])
    return ready_at


def pins_in_lock(h, record, rate, band):
    pins = h.pins
    expected = {"band": band, "sel": rate, "trim": 3, "preset": 0, "pfd_en": 1, "pump_off": 0,
                "pll_en": 1, "xo_oe": 1, "div_rst": 0, "ref_lost": 0}
    wrong = {name: pins[name] for name, value in expected.items() if pins[name] != value}
    record.check(f"pins in lock at rate {rate}", not wrong, str(wrong))


async def hold_lock(h, record, windows, label):
    stop = h.time + windows * WINDOW
    held = await h.wait(lambda: not h.flag("locked") or h.flag("lock_lost"), windows * WINDOW)
    record.check(f"{label}: lock held for {windows} windows", not held and h.time >= stop)


async def clear_status(h):
    return await h.read_status()


async def relock(h, record, label, n, limit=RELOCK_LIMIT):
    start = h.time
    locked = await h.wait(lambda: h.flag("locked"), limit)
    record.check(f"{label}: relocked", locked, f"{(h.time - start) * 1e6:.2f} us")
    if locked:
        record.note(f"{label} relock {(h.time - start) * 1e6:.2f} us")
        in_lock(h, record, label, n)
    return locked


# cases

async def cold_start_case(h, record, rate):
    await cold_start(h, record, rate, seed=10 + rate)
    band = await h.read("band", rate)
    pins_in_lock(h, record, rate, band)
    record.check("detector armed in lock", h.pins["arm"] == 1)
    await hold_lock(h, record, 3, f"rate {rate}")


async def rate_changes(h, record):
    await cold_start(h, record, 0, seed=21)
    for old, new in ((0, 1), (1, 2), (2, 3), (3, 2), (2, 1), (1, 0)):
        label = f"rate {old} to {new}"
        await clear_status(h)
        start = h.time
        await h.write("rate", new)
        await h.cycles(2)
        record.check(f"{label}: locked cleared", not h.flag("locked"))
        band = await h.read("band", new)
        record.check(f"{label}: stored band and n loaded", h.pins["band"] == band and h.pins["sel"] == new,
                     f"band {h.pins['band']} sel {h.pins['sel']}")
        if await relock(h, record, label, RATES[new]):
            presets = [c for c in h.changes("preset", start) if c[1]]
            record.check(f"{label}: vctrl kept (no preset)", not presets)
            status = await h.read_status()
            record.check(f"{label}: no lock_lost", not status["lock_lost"])


async def standby_wake(h, record):
    await cold_start(h, record, 2, seed=31)
    bands = [await h.read("band", r) for r in range(4)]
    await clear_status(h)
    await h.write("control", 1)
    await h.cycles(3)
    pins = h.pins
    record.check("standby: ring, dividers and pump off, ref_loop gated",
                 pins["pll_en"] == 0 and pins["xo_oe"] == 0 and pins["pfd_en"] == 0 and pins["div_rst"] == 1,
                 str({k: pins[k] for k in ("pll_en", "xo_oe", "pfd_en", "div_rst")}))
    record.check("standby: locked cleared", not h.flag("locked"))

    fb, div4, ref = h.rises["fb_clk"], h.rises["div4_clk"], h.rises["ref_logic"]
    await h.run(5e-6)
    record.check("standby: ring stopped in the model",
                 h.rises["fb_clk"] == fb and h.rises["div4_clk"] == div4,
                 f"{h.rises['fb_clk'] - fb} fb_clk and {h.rises['div4_clk'] - div4} div4_clk edges")
    record.check("standby: ref_logic runs", h.rises["ref_logic"] - ref >= 240, f"{h.rises['ref_logic'] - ref}")
    record.check("standby: band pin kept", h.pins["band"] == bands[2])
    kept = [await h.read("band", r) for r in range(4)]
    record.check("standby: band codes kept", kept == bands, f"{kept} against {bands}")
    status = await h.read_status()
    record.check("standby: no lock_lost", not status["lock_lost"])

    wake = h.time
    await h.write("control", 0)
    closed = await h.wait(lambda: h.pins["pfd_en"] == 1, 1e-6)
    record.check("wake: loop closed", closed)
    preset = [c for c in h.changes("preset", wake)]
    if len(preset) >= 2 and preset[0][1] == 1 and preset[1][1] == 0:
        length = preset[1][2]["ref_logic"] - preset[0][2]["ref_logic"]
        record.check("wake: preset for 8 cycles", length == 8, f"{length} cycles")
    else:
        record.check("wake: preset for 8 cycles", False, f"preset changes {preset}")
    await relock(h, record, "wake", RATES[2])
    kept = [await h.read("band", r) for r in range(4)]
    record.check("wake: band codes kept", kept == bands, f"{kept} against {bands}")


async def reference_stop(h, record, rate, seed):
    n = RATES[rate]
    generator = random.Random(seed)
    await cold_start(h, record, rate, seed=seed)
    await hold_lock(h, record, 1, "before the stop")
    await clear_status(h)

    stop = h.time + generator.uniform(0.0, PERIOD)
    phase = generator.uniform(0.0, PERIOD)
    h.loop.reference(False, stop)
    h.loop.reference(True, stop + 2e-6, phase)
    held_from = h.loop.vctrl
    lost = await h.wait(lambda: h.pins["ref_lost"] == 1, 1e-6)
    last_ref, div4_at_last = h.last_ref
    if record.check("ref_lost raised", lost):
        edges = h.rises["div4_clk"] - div4_at_last
        record.check(f"ref_lost within N/2 + 3 div4_clk edges", n // 2 <= edges <= n // 2 + 3, f"{edges} edges")
        record.check("ref_lost within 100 ns", h.time - last_ref < 100e-9, f"{(h.time - last_ref) * 1e9:.1f} ns")
        record.check("pump_off with ref_lost", h.pins["pump_off"] == 1)
        record.check("locked cleared with ref_lost", not h.flag("locked"))
        record.note(f"ref_lost after {edges} div4_clk edges")

    # the step is read once the pump is off and the filter has settled, not
    # through the I*R jump that the pump current itself makes across R
    await h.wait(lambda: h.time >= stop + 2e-6 - 2 * PERIOD, 3e-6)
    step = h.loop.vctrl - held_from
    record.check("vctrl step while the reference is away", abs(step) < 0.05, f"{step * 1e3:+.1f} mV")
    record.note(f"vctrl step {step * 1e3:+.1f} mV")
    await h.wait(lambda: h.time >= stop + 2e-6, 1e-6)

    back = h.rises["ref_logic"]
    dropped = await h.wait(lambda: not h.flag("xtal_ready"), 0.2e-6)
    record.check("xtal_ready cleared on return", dropped)
    ready = await h.wait(lambda: h.flag("xtal_ready"), 22e-6)
    cycles = h.rises["ref_logic"] - back
    record.check("crystal qualified again for 1024 cycles", ready and QUALIFY_CYCLES <= cycles <= QUALIFY_CYCLES + 4,
                 f"{cycles} cycles")
    record.check("ref_lost pin cleared after return", h.pins["ref_lost"] == 0 and h.pins["pump_off"] == 0)
    requalified = h.time
    closed = await h.wait(lambda: h.pins["pfd_en"] == 1, 1e-6)
    preset = h.changes("preset", requalified)
    record.check("preset for 8 cycles before relock",
                 closed and len(preset) >= 2 and preset[1][2]["ref_logic"] - preset[0][2]["ref_logic"] == 8,
                 str([(p[1], p[2]["ref_logic"]) for p in preset[:2]]))
    await relock(h, record, "return", n)
    first = await h.read_status()
    second = await h.read_status()
    record.check("ref_lost sticky until read", first["ref_lost"] == 1 and second["ref_lost"] == 0,
                 f"reads {first['ref_lost']} then {second['ref_lost']}")
    record.check("no lock_lost from the loss of reference", first["lock_lost"] == 0)


async def ring_fast(h, record):
    await cold_start(h, record, 0, seed=41)
    for rate, n in RATES.items():
        if rate:
            await h.write("rate", rate)
            await h.cycles(3)
        armed = await h.wait(lambda: h.pins["arm"] == 1, 1e-6)
        record.check(f"N = {n}: detector armed", armed)
        h.loop.ring_hold_hz = 1.4 * n * h.loop.corner.fref
        start = h.time
        await h.cycles(1000)
        h.loop.ring_hold_hz = None
        raised = [c for c in h.changes("ref_lost", start) if c[1]]
        disarmed = [c for c in h.changes("arm", start) if not c[1]]
        record.check(f"N = {n}: no ref_lost at 1.4 times nominal for 1000 periods", not raised,
                     f"raised at {[round(c[0] * 1e6, 3) for c in raised]} us")
        record.check(f"N = {n}: detector stayed armed", not disarmed)
        if raised:
            return


async def slow_ring(h, record):
    await cold_start(h, record, 3, seed=51, scale=0.65, expect_lock=False)
    record.check("cal_fail set", h.flag("cal_fail") == 1)
    start = h.time
    await h.run(20e-6)
    closed = [c for c in h.changes("pfd_en", start) if c[1]] or h.pins["pfd_en"]
    record.check("failed rate never closes the loop", not closed and h.pins["preset"] == 1)
    record.check("failed rate never locks", not [c for c in h.changes("status", start) if (c[1] >> 3) & 1])

    await h.write("rate", 0)
    await relock(h, record, "good rate after a failed one", RATES[0], LOCK_LIMIT)
    start = h.time
    await h.write("rate", 3)
    await h.run(10e-6)
    record.check("failed rate parks again", h.pins["pfd_en"] == 0 and h.pins["preset"] == 1)
    record.check("failed rate never locks after a rate change",
                 not [c for c in h.changes("status", start + 3 * PERIOD) if (c[1] >> 3) & 1])


async def band_scale(h, record, scale, rate, seed):
    await cold_start(h, record, rate, seed=seed, scale=scale)
    record.check(f"no cal_fail with the band table scaled {scale}", h.flag("cal_fail") == 0)
    await hold_lock(h, record, 2, f"scale {scale}")


async def skew_sweep(h, record, skews, windows):
    await cold_start(h, record, 1, seed=61)
    before = crossings(h)
    for skew in skews:
        label = f"skew {skew * 1e12:+.0f} ps"
        h.loop.fb_skew_s = skew
        if not h.flag("locked") and not await relock(h, record, label, RATES[1]):
            continue
        await clear_status(h)
        await hold_lock(h, record, windows, label)
        status = await h.read_status()
        record.check(f"{label}: no lock_lost", not status["lock_lost"])
    after = crossings(h)
    record.note(f"crossing flops resolved at random: { {k: after[k] - before[k] for k in after} }")


def crossings(h):
    logic = h.dut.dut
    return {"fb_count": int(logic.fb_crossing.resolutions.value),
            "ref_toggle": int(logic.monitor.crossing.resolutions.value),
            "lost": int(logic.lost_crossing.resolutions.value)}


async def fb_during_search(h, record):
    case_corner = corner()
    await h.reset(case_corner, 71)
    ready = await h.wait(lambda: h.flag("xtal_ready"), QUALIFY_CYCLES * PERIOD + 1e-6)
    record.check("xtal_ready", ready)
    start = h.time
    steps = 70
    for k in range(steps):
        fraction = k / (steps / 2 - 1) if k < steps / 2 else (steps - 1 - k) / (steps / 2 - 1)
        fb = 18e6 * (130 / 18) ** min(fraction, 1.0)
        h.loop.ring_hold_hz = fb * h.loop.n
        await h.run(0.5e-6)
        if h.flag("cal_done"):
            break
    done = await h.wait(lambda: h.flag("cal_done"), SEARCH_LIMIT)
    h.loop.ring_hold_hz = None
    record.check("search completed", done)
    for pin in ("ref_lost", "pump_off", "arm"):
        record.check(f"no {pin} during the search", not [c for c in h.changes(pin, start) if c[1]])


async def growing_crystal(h, record):
    case_corner = corner()
    silent = 5e-6
    await h.reset(case_corner, 81, silent_until=silent)
    h.loop.reference(False, silent + 300 * PERIOD + 0.1 * PERIOD)
    h.loop.reference(True, silent + 300 * PERIOD + 1e-6, 0.61 * PERIOD)
    idle = await h.wait(lambda: h.rises["ref_logic"] > 0, 2 * silent)
    record.check("logic waits for ref_logic", idle and h.time >= silent)
    record.check("ring and pump off while the crystal grows",
                 not [c for c in h.changes("pll_en") if c[1]] and h.pins["pfd_en"] == 0)
    ready = await h.wait(lambda: h.flag("xtal_ready"), silent + 30e-6)
    cycles = h.rises["ref_logic"]
    record.check("xtal_ready counts only ref_logic cycles",
                 ready and QUALIFY_CYCLES <= cycles <= QUALIFY_CYCLES + 3, f"{cycles} cycles")
    record.check("xtal_ready not before the count", h.time >= silent + 1e-6 + QUALIFY_CYCLES * PERIOD,
                 f"{h.time * 1e6:.2f} us")


async def drift(h, record, shift, window, seed):
    await cold_start(h, record, 0, seed=seed)
    h.loop.ring_scale = 1 + shift
    await h.run(2 * WINDOW)
    await clear_status(h)
    label = f"drift {shift * 100:+.0f}%"

    def inside(name):
        record.check(f"{label}: {name} vctrl inside the control window",
                     window[0] <= h.loop.vctrl <= window[1], f"{h.loop.vctrl:.3f} V")

    if await relock(h, record, f"{label} rate 0", RATES[0], LOCK_LIMIT):
        inside("rate 0")
    for rate in (1, 2, 3):
        await h.write("rate", rate)
        await h.cycles(2)
        if await relock(h, record, f"{label} rate {rate}", RATES[rate]):
            inside(f"rate {rate}")
    await h.write("control", 1)
    await h.run(2e-6)
    await h.write("control", 0)
    await h.cycles(2)
    if await relock(h, record, f"{label} wake", RATES[3]):
        inside("wake")


async def loads(h, record):
    await cold_start(h, record, 1, seed=91)
    await clear_status(h)

    async def load(label, register, index, data):
        await h.write(register, data, index)
        await h.cycles(2)
        record.check(f"{label}: locked cleared", not h.flag("locked"))
        await relock(h, record, label, RATES[1])
        status = await h.read_status()
        record.check(f"{label}: no lock_lost", not status["lock_lost"])

    band = await h.read("band", 1)
    await load("trim of the running rate", "trim", 1, 4)
    record.check("trim pin follows", h.pins["trim"] == 4)
    await load("band of the running rate", "band", 1, band)
    await load("n of the running rate", "n", 1, RATES[1])
    await load("rate rewritten", "rate", 0, 1)

    await h.write("trim", 5, 0)
    await hold_lock(h, record, 1, "write to another rate")

    await h.write("control", 2)
    opened = await h.wait(lambda: h.pins["pfd_en"] == 0 and h.pins["preset"] == 1, 1e-6)
    record.check("calibrate opens the loop", opened and not h.flag("locked") and not h.flag("cal_done"))
    done = await h.wait(lambda: h.flag("cal_done"), SEARCH_LIMIT)
    record.check("calibrate searches again", done)
    await relock(h, record, "after calibrate", RATES[1], LOCK_LIMIT)
    status = await h.read_status()
    record.check("calibrate: no lock_lost", not status["lock_lost"])

    # 30% fast is beyond the tuning range, so the loop slips cycles until the step ends
    h.loop.ring_scale = 1.3
    lost = await h.wait(lambda: not h.flag("locked"), 4 * WINDOW)
    record.check("a ring step loses lock", lost)
    await h.run(2e-6)
    h.loop.ring_scale = 1.0
    await relock(h, record, "after the ring step", RATES[1], LOCK_LIMIT)
    first = await h.read_status()
    second = await h.read_status()
    record.check("lock_lost sticky until read", first["lock_lost"] == 1 and second["lock_lost"] == 0,
                 f"reads {first['lock_lost']} then {second['lock_lost']}")


SKEWS = [s * 1e-12 for s in (-500, -250, -100, -20, -10, 0, 10, 20, 100, 250, 500)]
SKEW_WINDOWS = int(os.environ.get("LOGIC_SKEW_WINDOWS", "50"))

CASES = [
    *[(f"cold_start_rate{r}", cold_start_case, (r,)) for r in RATES],
    ("rate_changes", rate_changes, ()),
    ("standby_wake", standby_wake, ()),
    ("reference_stop_n20", reference_stop, (0, 101)),
    ("reference_stop_n32", reference_stop, (3, 102)),
    ("ring_fast", ring_fast, ()),
    ("slow_ring", slow_ring, ()),
    ("band_scale_075", band_scale, (0.75, 3, 111)),
    ("band_scale_125", band_scale, (1.25, 0, 112)),
    ("skew_sweep", skew_sweep, (SKEWS, SKEW_WINDOWS)),
    ("fb_during_search", fb_during_search, ()),
    ("growing_crystal", growing_crystal, ()),
    *[(f"drift_{'up' if shift > 0 else 'down'}", drift, (shift, drift_case()["window_v"], 120 + k))
      for k, shift in enumerate(drift_case()["drift"])],
    ("loads", loads, ()),
]


def register(name, body, arguments):
    async def case(dut):
        record = Record(name)
        harness = Harness(dut)
        try:
            await body(harness, record, *arguments)
        except Exception as error:
            record.check("ran to its end", False, f"{type(error).__name__}: {error}")
            record.note(traceback.format_exc())
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as results:
                results.write(json.dumps({"case": name, "checks": record.checks, "missed": record.missed,
                                          "notes": record.notes, "time_s": harness.time if harness.loop else 0.0})
                              + "\n")
        dut._log.info("%s: %s", name, "pass" if not record.missed else "miss " + "; ".join(record.missed))

    case.__name__ = case.__qualname__ = name
    return cocotb.test(name=name)(case)


selected = os.environ.get("LOGIC_CASES")
for _name, _body, _arguments in CASES:
    if selected and _name not in selected.split(","):
        continue
    globals()[_name] = register(_name, _body, _arguments)
