import heapq
import json
import math
import os
import random
from dataclasses import dataclass, field

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer

from expect import LockRule, expected_bands, thermometer_value, window_count
from model.plant import REFERENCE_PERIOD, Plant, locked_lead

PERIOD_PS = 20000
MID_PS = 10000
# clock-to-output delay of the kit release flop (dfrtn_1)
RELEASE_DELAY = 300e-12
# A reference edge this close to an fdiv3 rise captures a random mix of the old
# and new bits of the count crossing into the reference domain.
CAPTURE_WINDOW_PS = 300
CAPTURE_SEED = 30
# the detectors differ for at most a VCO period and a reset after fdiv1 when paired on one edge
APART_PS = 5000

# sequencer states as encoded in rtl/sequencer.sv
IDLE, SETTLING, SEARCHING, ACQUIRING, LOCKED, STOPPED = range(6)

# unknown outputs and broken thermometer codes met by any harness, cleared by each case
protocol_errors = []


class Checks:
    """Failed checks of one case, kept so that a case runs to its end."""

    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.total = 0
        self.failed = []
        self.notes = []

    def __call__(self, condition, message):
        self.total += 1
        if not condition:
            self.failed.append(message)
            self.log.error("check failed: %s", message)
        return bool(condition)

    def save(self):
        path = os.environ.get("LOGIC_RESULTS")
        if not path:
            return
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": self.case, "checks": self.total, "failed": self.failed,
                                     "notes": self.notes}) + "\n")


@dataclass
class Period:
    cycle: int
    band: int
    coarse: int
    fine: int
    trim: int
    preset: int
    pump_en: int
    pfd_en: int
    osc_en: int
    bias_en: int
    locked: int
    search_fail: int
    state: int
    arm: int
    vctrl: float = 0.0
    active: bool = False
    apart: bool = False
    rises: list = field(default_factory=list)
    falls: list = field(default_factory=list)


class Harness:
    """Runs ctrl against the per-cycle plant, one reference period at a time."""

    def __init__(self, dut, curves, temperature=27.0, vctrl=0.0, divider_phase=0.0):
        self.dut = dut
        self.plant = Plant(curves, temperature=temperature, vctrl=vctrl, divider_phase=divider_phase)
        self.curves = curves
        self.temperature = temperature
        self.history = []
        self.queue = []
        self.sequence = 0
        self.cycle = 0
        self.now = get_sim_time("ps")
        self.start = math.ceil((self.now + 1) / PERIOD_PS) * PERIOD_PS
        self.reference = {}
        self.reference_stopped = False
        self.rule_losses = 0
        self.fdiv_delay = 0
        self.bus = None
        self.read_value = None
        self.release_times = []
        self.fall_times = set()
        self.capture = random.Random(CAPTURE_SEED)
        self.captures = 0
        self.last_reference_rise = None
        self.last_fdiv_rise = None
        self.count_before_rise = None
        # (events, reference fall in ps) of one period replayed in place of the plant's edges
        self.replay = None
        self.result = None
        self.probe = None
        self.signals = {name: getattr(dut, name) for name in (
            "band", "coarse_t", "fine_t", "trim", "preset", "pump_en", "pfd_en", "osc_en",
            "bias_en", "locked", "search_fail", "detector_arm")}
        self.state_signal = dut.sequencer.state
        self.lock_signals = (dut.lock_run, dut.lock_detector.timer, dut.fdiv_count, dut.lock_detector.locked)
        self.rule = LockRule()
        self.last_lock_sample = None
        self.window_start = 0
        dut.ref_clk.value = 0
        dut.fdiv3.value = 0
        for name in ("up1", "dn1", "up2", "dn2", "reg_write"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0

    # timing helpers
    def time_of(self, cycle, offset_ps=0):
        return self.start + cycle * PERIOD_PS + offset_ps

    def _push(self, time, kind, value=None):
        self.sequence += 1
        heapq.heappush(self.queue, (max(time, self.now), self.sequence, kind, value))

    async def reset(self, cycles=3):
        self.dut.rst_n.value = 0
        await self.run(cycles)
        self.dut.rst_n.value = 1
        # the register port leaves reset two reference edges later
        await self.run(2)

    async def run(self, cycles, until=None):
        """Run whole periods; stop early when until(period) holds, and say whether it did."""
        for _ in range(cycles):
            await self._period()
            if until is not None and until(self.history[-1]):
                return True
        return until is None

    def at(self, offset_ps, action):
        """Call action at a time into the next period."""
        self._push(self.time_of(self.cycle, offset_ps), "call", action)

    async def write(self, address, data):
        self.bus = ("write", address, data)
        await self.run(2)

    async def read(self, address):
        self.bus = ("read", address, None)
        await self.run(2)
        return self.read_value

    def expected(self, temperature=None):
        """Bands the bracket rule may keep at the preset voltage, and whether they are in reach."""
        temperature = self.temperature if temperature is None else temperature
        preset = self.plant.vdd / 2
        counts = {band: window_count(self.curves.frequency(band, preset, temperature))
                  for band in self.curves.bands}
        return expected_bands(counts)

    def lead_error(self, periods=16):
        """Mean lead of fdiv1 over the reference against the locked lead of the code, in LSB."""
        leads = []
        for period in self.history[-periods:]:
            for rise in period.rises:
                lead = REFERENCE_PERIOD - rise
                leads.append(lead - REFERENCE_PERIOD if lead > REFERENCE_PERIOD / 2 else lead)
        if not leads:
            return math.inf
        last = self.history[-1]
        target = locked_lead(last.coarse, last.fine, last.trim)
        return (sum(leads) / len(leads) - target) / 31.25e-12

    async def _wait(self, time):
        if time > self.now:
            await Timer(time - self.now, unit="ps")
            self.now = time

    async def _period(self):
        cycle = self.cycle
        start = self.time_of(cycle)
        edges = () if self.reference_stopped else self.reference.get(cycle, (0.0,))
        if 0.0 in edges:
            self._push(start, "ref", 1)
            self._push(start + (MID_PS if self.replay is None else self.replay[1]), "ref", 0)
        for edge in edges:
            if edge > 0.0:
                rise = start + round(edge * 1e12)
                self._push(rise, "ref", 1)
                self._push(rise + 1000, "ref", 0)
        self._push(start + 1, "sample", edges)
        if self.bus is not None:
            self._push(start + 5000, "bus", self.bus)
            self.bus = None

        end = start + PERIOD_PS
        while self.queue and self.queue[0][0] < end:
            time, _, kind, value = heapq.heappop(self.queue)
            await self._wait(time)
            if kind == "fdiv":
                if value == 1:
                    self.count_before_rise = self._crossing_count()
                    self.last_fdiv_rise = time
                    if self.last_reference_rise is not None \
                            and time - self.last_reference_rise <= CAPTURE_WINDOW_PS:
                        self._push(time + 1, "capture", "reference first")
                self.dut.fdiv3.value = value
                if value == 0:
                    self.fall_times.add(time)
            elif kind == "ref":
                self.dut.ref_clk.value = value
                if value == 1:
                    self.last_reference_rise = time
                    if self.last_fdiv_rise is not None and time - self.last_fdiv_rise <= CAPTURE_WINDOW_PS:
                        self._push(time + 1, "capture", "fdiv first")
            elif kind == "capture":
                self._capture(value)
            elif kind == "sample":
                self._sample(cycle, start, value)
            elif kind == "detectors":
                for name, level in zip(("up1", "dn1", "up2", "dn2"), value):
                    getattr(self.dut, name).value = int(level)
            elif kind == "bus":
                self._bus(value)
            elif kind == "bus_end":
                self.dut.reg_write.value = 0
            elif kind == "read":
                self.read_value = int(self.dut.reg_rdata.value)
            elif kind == "call":
                value()
        self.cycle += 1

    def _crossing_count(self):
        value = self.dut.fdiv_counter.gray.value
        return int(value) if value.is_resolvable else None

    def _capture(self, order):
        """Mix old and new bits in the reference domain's first flop of the count crossing.

        Icarus moves every bit of the count in one step, so a capture inside the
        flop's window is modelled here. Fed a Gray count, the mix reads the old
        or the new value; fed any other count, it can read neither.
        """
        meta = self.dut.fdiv_counter.gray_meta
        captured = meta.value
        if not captured.is_resolvable or self.count_before_rise is None:
            return
        captured = int(captured)
        if order == "fdiv first":
            old, new = self.count_before_rise, captured
        else:
            old, new = captured, self._crossing_count()
            if new is None:
                return
        changed = old ^ new
        mask = self.capture.getrandbits(max(changed.bit_length(), 1))
        meta.value = old ^ (changed & mask)
        self.captures += 1

    def _bus(self, operation):
        action, address, data = operation
        self.dut.reg_addr.value = address
        if action == "write":
            self.dut.reg_wdata.value = data
            self.dut.reg_write.value = 1
            self._push(self.now + PERIOD_PS, "bus_end")
        else:
            self._push(self.now + PERIOD_PS - 4000, "read")

    def _sample(self, cycle, start, edges):
        values = {}
        for name, handle in self.signals.items():
            value = handle.value
            values[name] = int(value) if value.is_resolvable else -1
        state = self.state_signal.value
        state = int(state) if state.is_resolvable else -1
        unknown = [name for name, value in values.items() if value < 0]
        if unknown:
            protocol_errors.append(f"cycle {cycle}: {', '.join(unknown)} unknown")
        try:
            coarse = thermometer_value(values["coarse_t"], 3)
            fine = thermometer_value(values["fine_t"], 7)
        except ValueError as error:
            protocol_errors.append(f"cycle {cycle}: {error}")
            coarse = fine = 0
        band = max(values["band"], 0)
        trim = values["trim"] if values["trim"] >= 0 else 7

        delay = self.fdiv_delay(cycle) if callable(self.fdiv_delay) else self.fdiv_delay
        arguments = dict(band=band, coarse=coarse, fine=fine, trim=trim,
                         preset=values["preset"] != 0, pump_en=values["pump_en"] == 1,
                         osc_en=values["osc_en"] == 1, temperature=self.temperature,
                         reference_edges=edges)
        pfd_en = values["pfd_en"] == 1
        if not pfd_en and values["detector_arm"] == 1:
            # the release comes one clock-to-output delay after the first fdiv3 fall
            # that the logic sees in this period
            preview = self.plant.preview(pfd_en=False, **arguments)
            release = None
            for fall in preview.fdiv3_falls:
                if start + round(fall * 1e12) + delay > self.now:
                    release = max(0.0, fall + delay * 1e-12) + RELEASE_DELAY
                    break
            if release is not None and release >= REFERENCE_PERIOD:
                release = None
            pfd_en = [(0.0, False)] if release is None else [(0.0, False), (release, True)]
        result = self.plant.step(pfd_en=pfd_en, **arguments)
        self.result = result

        if self.replay is None:
            for rise in result.fdiv3_rises:
                self._push(start + round(rise * 1e12) + delay, "fdiv", 1)
            for fall in result.fdiv3_falls:
                self._push(start + round(fall * 1e12) + delay, "fdiv", 0)
            for time, levels in result.detector_changes:
                self._push(start + round(time * 1e12), "detectors", levels)
        else:
            for offset, kind, value in self.replay[0]:
                self._push(start + offset, kind, value)
        self._follow_lock_rule(cycle)
        if self.probe is not None:
            self.probe(cycle)
        self.history.append(Period(
            cycle=cycle, band=values["band"], coarse=coarse, fine=fine, trim=values["trim"],
            preset=values["preset"], pump_en=values["pump_en"], pfd_en=values["pfd_en"],
            osc_en=values["osc_en"], bias_en=values["bias_en"], locked=values["locked"],
            search_fail=values["search_fail"], state=state, arm=values["detector_arm"],
            vctrl=result.vctrl,
            active=result.up1 or result.dn1 or result.up2 or result.dn2,
            apart=differing_ps(result.detector_changes) > APART_PS,
            rises=result.fdiv1_rises, falls=result.fdiv1_falls))

    def _follow_lock_rule(self, cycle):
        # a sample after edge k holds the values that edge k+1 acts on
        sample = [handle.value for handle in self.lock_signals]
        if not all(value.is_resolvable for value in sample):
            self.last_lock_sample = None
            return
        run, timer, count, locked = (int(value) for value in sample)
        previous = self.last_lock_sample
        self.last_lock_sample = (run, timer, count)
        if previous is None:
            return
        if not previous[0]:
            self.rule.restart()
            self.window_start = previous[2]
        elif previous[1] == 127:
            if self.rule.window((previous[2] - self.window_start) % 1024) == "lost":
                self.rule_losses += 1
            self.window_start = previous[2]
        if bool(locked) != self.rule.locked:
            protocol_errors.append(f"cycle {cycle}: lock detector reads {locked}, its rule {int(self.rule.locked)}")

    def watch_releases(self):
        async def watch():
            while True:
                await RisingEdge(self.dut.pfd_en)
                self.release_times.append(get_sim_time("ps"))
        return cocotb.start_soon(watch())

    def stray_releases(self, after=0):
        """Releases of pfd_en, from a sim time on, that did not come on an fdiv3 falling edge."""
        return [time for time in self.release_times if time >= after and time not in self.fall_times]

    # summaries of the history
    def first(self, predicate, after=0):
        for period in self.history[after:]:
            if predicate(period):
                return period.cycle
        return None

    def searches(self, after=0):
        """(first cycle in SEARCHING, cycles since preset or osc_en last rose) of each search
        that starts at or after history index `after`."""
        found = []
        since = None
        previous = None
        for index, period in enumerate(self.history):
            rose = previous is None or (period.preset == 1 and previous.preset != 1) \
                or (period.osc_en == 1 and previous.osc_en != 1)
            if rose:
                since = period.cycle
            if period.state == SEARCHING and (previous is None or previous.state != SEARCHING) \
                    and index >= after:
                found.append((period.cycle, period.cycle - since))
            previous = period
        return found


def differing_ps(changes, period=REFERENCE_PERIOD):
    """Time in a period in which a detector output differs from its twin in the other detector."""
    total = 0.0
    for (time, levels), (end, _) in zip(changes, list(changes[1:]) + [(period, None)]):
        up1, dn1, up2, dn2 = levels
        if up1 != up2 or dn1 != dn2:
            total += end - time
    return total * 1e12
