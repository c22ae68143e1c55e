"""Time model of the loop under its logic: cold start, band search, lock, code
changes and a temperature ramp, one reference period at a time."""

import argparse
import math
import sys
import time
from dataclasses import dataclass, field

from model import plant

WINDOW = 128
PRESET_WAIT = 512
COUNT_LOW, COUNT_HIGH = 107, 154
RETRIES = 3
LOCK_WINDOWS = 4
LOCK_TIMEOUT_WINDOWS = 16
LOCK_TOLERANCE = 1
LOSS_THRESHOLD = 3
CODE_INTERVAL = 64
RAMP_TIME = 1e-3
COLD, HOT = -40.0, 125.0


@dataclass
class Search:
    """Binary search over the bands, keeping its bracket by count."""

    bands: list
    low: int = 0
    high: int = -1
    counts: dict = field(default_factory=dict)
    probe: int = None

    def __post_init__(self):
        self.high = len(self.bands) - 1
        self.probe = self._middle()

    def _middle(self):
        return self.bands[(self.low + self.high + 1) // 2]

    def record(self, count):
        """Take the count of the probed band; True when the search is over."""
        self.counts[self.probe] = count
        position = self.bands.index(self.probe)
        if count == WINDOW:
            return True
        if count > WINDOW:
            self.low = position + 1
        else:
            self.high = position - 1
        if self.low > self.high:
            return True
        self.probe = self._middle()
        return False

    def choice(self):
        """The bracket's nearer side: fast band with the lowest count, slow band with the highest."""
        fast = [(count, band) for band, count in self.counts.items() if count >= WINDOW]
        slow = [(count, band) for band, count in self.counts.items() if count < WINDOW]
        sides = []
        if fast:
            sides.append(min(fast))
        if slow:
            sides.append(max(slow))
        count, band = min(sides, key=lambda side: (abs(side[0] - WINDOW), -side[0]))
        return band, count


class Controller:
    """The logic's sequencer, band search, lock detector and code controller.

    It drives a Plant once a reference period with the rules of the logic:
    preset from reset and 512 periods before every search, counts over 128
    periods, search_fail outside 107 to 154 with three retries, the detectors
    released on fdiv1's falling edge, lock by the running difference of
    divider edges and reference periods, and code changes one LSB every 64
    periods. With rerun_search false a loss of lock is counted and the band
    kept, as the ramp needs.

    The search runs over all 16 band codes, so it takes as many windows as the
    logic's. A band without a curve runs on the nearest band that has one,
    which counts on the same side of 128 whenever the curves hold the bracket.
    """

    def __init__(self, device, code=19, trim=7, rerun_search=True):
        self.device = device
        self.code = code
        self.target_code = code
        self.trim = trim
        self.target_trim = trim
        self.rerun_search = rerun_search
        self.available = list(device.curves.bands)
        self.cycle = 0
        self.state = "preset"
        self.wait = 0
        self.band = self.available[0]
        self.tries = 0
        self.search = None
        self.window_edges = 0
        self.window_cycles = 0
        self.difference = 0
        self.reference = None
        self.good_windows = 0
        self.windows = 0
        self.locked = False
        self.search_fail = False
        self.lock_cycles = []
        self.losses = 0
        self.pump_en = False
        self.pfd_en = False

    def _with_curve(self, band):
        return min(self.available, key=lambda each: (abs(each - band), each))

    def _start_search(self):
        self.state = "preset"
        self.wait = 0
        self.locked = False
        self.pump_en = self.pfd_en = False

    def _failed_try(self):
        self.tries += 1
        if self.tries > RETRIES:
            self.state = "failed"
            self.pump_en = self.pfd_en = False
        else:
            self._start_search()

    def step(self, temperature=None):
        """Run one reference period; return the plant's CycleResult."""
        self.cycle += 1
        if self.state == "failed":
            return self.device.step(self.band, 0, 0, self.trim, True, False, False, True, temperature)

        if self.state in ("preset", "search"):
            result = self.device.step(self.band, 0, 0, self.trim, True, False, False, True, temperature)
            if self.state == "preset":
                self.wait += 1
                if self.wait >= PRESET_WAIT:
                    self.state = "search"
                    self.search = Search(list(range(16)))
                    self.band = self._with_curve(self.search.probe)
                    self.window_edges = self.window_cycles = 0
                return result
            self.window_edges += len(result.fdiv1_rises)
            self.window_cycles += 1
            if self.window_cycles == WINDOW:
                done = self.search.record(self.window_edges)
                self.window_edges = self.window_cycles = 0
                if done:
                    band, count = self.search.choice()
                    self.band = self._with_curve(band)
                    self.search_fail = not COUNT_LOW <= count <= COUNT_HIGH
                    if self.search_fail:
                        self._failed_try()
                    else:
                        self.state = "release"
                else:
                    self.band = self._with_curve(self.search.probe)
            return result

        coarse, fine = divmod(self.code, 8)
        if self.state == "release":
            # pfd_en rises on fdiv1's falling edge so both detectors start together
            self.pump_en = True
            levels = (self.band, coarse, fine, self.trim, False, True)
            preview = self.device.preview(*levels, False, True, temperature)
            if preview.fdiv1_falls:
                result = self.device.step(*levels, [(0.0, False), (preview.fdiv1_falls[0], True)], True,
                                          temperature)
                self.pfd_en = True
                self.state = "acquire"
                self.difference = len(result.fdiv1_rises) - 1
                self.reference = None
                self.good_windows = self.windows = self.window_cycles = 0
            else:
                result = self.device.step(*levels, False, True, temperature)
            return result

        result = self.device.step(self.band, coarse, fine, self.trim, False, True, True, True, temperature)
        self.difference += len(result.fdiv1_rises) - 1
        self.window_cycles += 1
        if self.window_cycles == WINDOW:
            self.window_cycles = 0
            self._window_end()
        if self.cycle % CODE_INTERVAL == 0:
            self.code += (self.target_code > self.code) - (self.target_code < self.code)
            self.trim += (self.target_trim > self.trim) - (self.target_trim < self.trim)
        return result

    def _window_end(self):
        if self.state == "locked":
            if abs(self.difference - self.reference) >= LOSS_THRESHOLD:
                self.losses += 1
                self.locked = False
                if self.rerun_search:
                    self.tries = 0
                    self._start_search()
                else:
                    self.state = "acquire"
                    self.reference = None
                    self.good_windows = self.windows = 0
            return

        self.windows += 1
        if self.reference is None or abs(self.difference - self.reference) > LOCK_TOLERANCE:
            self.reference = self.difference
            self.good_windows = 0
        else:
            self.good_windows += 1
        if self.good_windows >= LOCK_WINDOWS:
            self.state = "locked"
            self.locked = True
            self.reference = self.difference
            self.lock_cycles.append(self.cycle)
        elif self.windows >= LOCK_TIMEOUT_WINDOWS:
            self._failed_try()


def make_plant(curves, pump_current, r2, c1, c2, vdd, control_window, temperature):
    return plant.Plant(curves, pump_current=pump_current, r2=r2, c1=c1, c2=c2, vdd=vdd,
                       temperature=temperature, vctrl=0.0, control_window=control_window)


def cold_start(device, code=19, trim=7, limit=20000, rerun_search=True):
    """Power up from 0 V and run until locked; return the controller and the lock time (s)."""
    controller = Controller(device, code=code, trim=trim, rerun_search=rerun_search)
    while not controller.locked and controller.state != "failed" and controller.cycle < limit:
        controller.step()
    lock_time = controller.cycle * plant.REFERENCE_PERIOD if controller.locked else math.inf
    return controller, lock_time


@dataclass
class RampResult:
    headroom: float
    slips: int
    losses: int
    phase_error: float
    lowest: float
    highest: float


def ramp(controller, start, turn, duration=RAMP_TIME):
    """Sweep the temperature from start to turn and back, band fixed, from lock.

    Headroom is the least distance of vctrl from the window's edges, and is
    negative by the overshoot where the pumps lost compliance. A slip is a
    whole reference period gained or lost by fdiv1 against the reference.
    """
    controller.rerun_search = False
    device = controller.device
    low, high = device.window
    cycles = int(round(duration / plant.REFERENCE_PERIOD))
    half = cycles // 2
    losses_before = controller.losses
    headroom = math.inf
    overshoot = 0.0
    lowest, highest = math.inf, -math.inf
    slips = 0
    previous_slip = 0
    phase_error = 0.0
    first_edge = None
    edges = 0
    for index in range(cycles):
        fraction = index / half if index < half else (cycles - index) / (cycles - half)
        temperature = start + (turn - start) * fraction
        result = controller.step(temperature)
        lowest = min(lowest, result.vctrl_low)
        highest = max(highest, result.vctrl_high)
        headroom = min(headroom, result.vctrl_low - low, high - result.vctrl_high)
        overshoot = max(overshoot, result.overshoot)

        # each fdiv1 edge against the first one plus whole reference periods
        for rise in result.fdiv1_rises:
            moment = index * plant.REFERENCE_PERIOD + rise
            if first_edge is None:
                first_edge = moment
            offset = moment - first_edge - edges * plant.REFERENCE_PERIOD
            edges += 1
            slip = round(offset / plant.REFERENCE_PERIOD)
            slips += abs(slip - previous_slip)
            previous_slip = slip
            phase_error = max(phase_error, abs(offset - slip * plant.REFERENCE_PERIOD))
    if overshoot > 0:
        headroom = -overshoot
    return RampResult(headroom, slips, controller.losses - losses_before, phase_error, lowest, highest)


def worst_ramp(ramps):
    """One RampResult with the worst of each figure over several ramps."""
    return RampResult(headroom=min(result.headroom for result in ramps),
                      slips=sum(result.slips for result in ramps),
                      losses=sum(result.losses for result in ramps),
                      phase_error=max(result.phase_error for result in ramps),
                      lowest=min(result.lowest for result in ramps),
                      highest=max(result.highest for result in ramps))


def code_walk(controller, path, settle=1024):
    """Walk the code through each target of path under lock; return the losses and the settled lead."""
    losses_before = controller.losses
    for target in path:
        controller.target_code = target
        while controller.code != target:
            controller.step()
    for _ in range(settle):
        result = controller.step()
    lead = plant.REFERENCE_PERIOD - result.fdiv1_rises[-1] if result.fdiv1_rises else math.nan
    return controller.losses - losses_before, lead


def report(name, value, note):
    print(f"time model: {name} {note}")
    print(f"{name} = {value:.6g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--curves", required=True, help="tuning curves CSV with both temperature ends")
    parser.add_argument("--icp-cold", type=float, required=True, help="pump gain at -40 C, A")
    parser.add_argument("--icp-hot", type=float, required=True, help="pump gain at 125 C, A")
    parser.add_argument("--r2", type=float, required=True, help="zero resistor, ohm")
    parser.add_argument("--c1", type=float, required=True, help="ripple capacitor, F")
    parser.add_argument("--c2", type=float, required=True, help="integrating capacitor, F")
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")
    parser.add_argument("--code", type=int, default=19)
    parser.add_argument("--trim", type=int, default=7)
    parser.add_argument("--window", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help="measured control window, V; the plan's window when left out")
    parser.add_argument("--ramp-time", type=float, default=RAMP_TIME, help="whole ramp there and back, s")
    parser.add_argument("--run", default="this run", help="run named beside each figure")
    options = parser.parse_args(arguments)

    started = time.monotonic()
    try:
        curves = plant.load_curves(options.curves)
        for end in (COLD, HOT):
            if not any(end in curves.temperatures(band) for band in curves.bands):
                raise ValueError(f"{options.curves} has no curves at {end:g} C")
        pump_current = {COLD: options.icp_cold, HOT: options.icp_hot}
        parameters = (curves, pump_current, options.r2, options.c1, options.c2, options.vdd, options.window)
        make_plant(*parameters, COLD)
    except (OSError, ValueError) as problem:
        print(f"timeline: {problem}", file=sys.stderr)
        return 1

    source = f"from the model, {options.run}"
    lock_times = []
    ramps = []
    bands = {}
    for start, turn in ((COLD, HOT), (HOT, COLD)):
        controller, lock_time = cold_start(make_plant(*parameters, start), options.code, options.trim)
        lock_times.append(lock_time)
        bands[start] = controller.band if controller.locked else -1
        if controller.locked:
            ramps.append(ramp(controller, start, turn, options.ramp_time))
        else:
            # no lock to ramp from, so the ramp fails by a full volt and one loss
            print(f"time model: no lock after the start at {start:g} C, so that ramp did not run")
            ramps.append(RampResult(-1.0, 0, 1, math.nan, math.nan, math.nan))

    controller, _ = cold_start(make_plant(*parameters, COLD), options.code, options.trim)
    if controller.locked:
        walk_losses, walk_lead = code_walk(controller, [31, 0, options.code])
    else:
        walk_losses, walk_lead = 1, math.nan

    worst = worst_ramp(ramps)
    report("cold_start_lock_us", max(lock_times) * 1e6,
           f"(power-up to locked, slower of the starts at -40 and 125 C, {source})")
    report("search_band_cold", bands[COLD], f"(band searched at -40 C, {source})")
    report("search_band_hot", bands[HOT], f"(band searched at 125 C, {source})")
    low, high = make_plant(*parameters, COLD).window
    kind = "the plan's" if options.window is None else "the measured"
    report("ramp_headroom_mv", worst.headroom * 1e3,
           f"(least distance of vctrl from {kind} control window, {low:.3f} to {high:.3f} V, "
           f"over both ramps, {source})")
    report("ramp_unlocks", worst.slips + worst.losses,
           f"(cycle slips and lock losses over both ramps, {source})")
    report("ramp_phase_error_ps", worst.phase_error * 1e12,
           f"(largest move of fdiv1 from its locked lead over both ramps, {source})")
    report("code_walk_losses", walk_losses,
           f"(lock losses walking code {options.code} to 31, 0 and back, {source})")
    report("code_walk_lead_error_ps", (walk_lead - plant.locked_lead(*divmod(options.code, 8), options.trim))
           * 1e12, f"(settled lead against the phase equation after the walk, {source})")
    report("timeline_run_s", time.monotonic() - started, "(time model run time)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
