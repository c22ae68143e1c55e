"""Per-reference-cycle model of the ring, divider, detectors, pumps and filter.

The logic's testbench and the time model close their loops around Plant.step,
which runs one reference period with the logic's outputs held and returns what
the logic sees of the analog side in that period.
"""

import bisect
import copy
import csv
import math
from dataclasses import dataclass, field

import numpy as np

REFERENCE_PERIOD = 20e-9
DIVIDE_RATIO = 20
PUMP_UNITS = 4
LSB_DIVISOR = 640
WINDOW_LOW = 0.5
WINDOW_HEADROOM = 0.45
PRESET_RESISTANCE = 5e3
RESET_DELAY = 200e-12
CURVE_HEADER = ("temp_c", "band", "vctrl_v", "frequency_hz")

# divider positions, in VCO periods into the divide-by-20 cycle, of the retimer's edges
FDIV1_RISE, FDIV2_RISE, FDIV3_RISE = 0, 1, 2
FDIV1_FALL = DIVIDE_RATIO // 2
FDIV3_FALL = FDIV1_FALL + 2
DIVIDER_EDGES = (FDIV1_RISE, FDIV2_RISE, FDIV3_RISE, FDIV1_FALL, FDIV3_FALL)

# gauss-legendre nodes and weights on [0, 1]
_NODES = (0.5 - math.sqrt(15) / 10, 0.5, 0.5 + math.sqrt(15) / 10)
_WEIGHTS = (5 / 18, 8 / 18, 5 / 18)


def lsb_scale(trim):
    """I_LSB relative to I_CP/640 for a 4-bit trim code: -24% at 0 to +24% at 15."""
    if not 0 <= trim <= 15:
        raise ValueError(f"trim must be 0 to 15, got {trim}")
    return 0.76 + 0.032 * trim


def locked_lead(coarse, fine, trim, vco_period=REFERENCE_PERIOD / DIVIDE_RATIO,
                reference_period=REFERENCE_PERIOD):
    """Lead of fdiv1 over the reference at zero net charge.

    dt = I_DAC*T_REF/I_CP + (I_CP2/I_CP)*T_VCO with I_DAC = fine*I_LSB and
    I_CP2/I_CP = coarse/4.
    """
    dac_ratio = fine * lsb_scale(trim) / LSB_DIVISOR
    return dac_ratio * reference_period + coarse / PUMP_UNITS * vco_period


def window(vdd):
    """Control window (low, high) set by the pump's compliance."""
    return WINDOW_LOW, vdd - WINDOW_HEADROOM


def checked_window(edges, vdd):
    """A measured control window (low, high) inside the supply."""
    low, high = (float(edge) for edge in edges)
    if not (math.isfinite(low) and math.isfinite(high) and 0 <= low < high <= vdd):
        raise ValueError(f"control window must lie inside 0 to {vdd} V with low under high, got {edges}")
    return low, high


class TuningCurves:
    """Ring frequency by band, control voltage and temperature.

    Each (temperature, band) curve is linear between its points in vctrl and
    held flat beyond its ends, the ring's floor current. Between two
    temperatures the frequency is linear in temperature, and it is held at the
    nearest end outside them.
    """

    def __init__(self, points):
        table = {}
        for temperature, band, vctrl, frequency in points:
            values = (float(temperature), float(vctrl), float(frequency))
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"tuning curve point is not finite: {values}")
            if int(band) != band or not 0 <= band <= 15:
                raise ValueError(f"band must be 0 to 15, got {band}")
            if frequency <= 0:
                raise ValueError(f"frequency must be positive, got {frequency}")
            table.setdefault(int(band), {}).setdefault(values[0], []).append(values[1:])
        if not table:
            raise ValueError("no tuning curve points")
        self._table = {}
        for band, by_temperature in table.items():
            self._table[band] = {}
            for temperature, pairs in sorted(by_temperature.items()):
                pairs.sort()
                voltages = [pair[0] for pair in pairs]
                if len(set(voltages)) != len(voltages):
                    raise ValueError(f"band {band} at {temperature} C repeats a control voltage")
                if len(pairs) < 2:
                    raise ValueError(f"band {band} at {temperature} C has fewer than two points")
                self._table[band][temperature] = (voltages, [pair[1] for pair in pairs])
        self._cache = {}

    @property
    def bands(self):
        return sorted(self._table)

    def temperatures(self, band=None):
        if band is None:
            return sorted({t for curves in self._table.values() for t in curves})
        return sorted(self._table[band])

    def curve(self, band, temperature):
        """(voltages, frequencies) of one band at a temperature."""
        key = (band, temperature)
        if key in self._cache:
            return self._cache[key]
        if band not in self._table:
            raise ValueError(f"no tuning curve for band {band}")
        by_temperature = self._table[band]
        temperatures = sorted(by_temperature)
        if temperature <= temperatures[0] or len(temperatures) == 1:
            result = by_temperature[temperatures[0]]
        elif temperature >= temperatures[-1]:
            result = by_temperature[temperatures[-1]]
        else:
            upper = bisect.bisect_right(temperatures, temperature)
            cold, hot = temperatures[upper - 1], temperatures[upper]
            weight = (temperature - cold) / (hot - cold)
            cold_curve, hot_curve = by_temperature[cold], by_temperature[hot]
            voltages = sorted(set(cold_curve[0]) | set(hot_curve[0]))
            frequencies = [(1 - weight) * _interpolate(cold_curve, v) + weight * _interpolate(hot_curve, v)
                           for v in voltages]
            result = (voltages, frequencies)
        if len(self._cache) > 64:
            self._cache.clear()
        self._cache[key] = result
        return result

    def frequency(self, band, vctrl, temperature):
        return _interpolate(self.curve(band, temperature), vctrl)

    def control_voltage(self, band, frequency, temperature):
        """vctrl at which a band runs at a frequency, or None beyond its reach."""
        voltages, frequencies = self.curve(band, temperature)
        for index in range(len(voltages) - 1):
            low, high = frequencies[index], frequencies[index + 1]
            if min(low, high) <= frequency <= max(low, high) and low != high:
                return voltages[index] + (frequency - low) / (high - low) * (voltages[index + 1] - voltages[index])
        return None


def _interpolate(curve, vctrl):
    voltages, frequencies = curve
    if vctrl <= voltages[0]:
        return frequencies[0]
    if vctrl >= voltages[-1]:
        return frequencies[-1]
    upper = bisect.bisect_right(voltages, vctrl)
    v0, v1 = voltages[upper - 1], voltages[upper]
    f0, f1 = frequencies[upper - 1], frequencies[upper]
    return f0 + (vctrl - v0) / (v1 - v0) * (f1 - f0)


def load_curves(path):
    """Tuning curves from a CSV file with the header temp_c,band,vctrl_v,frequency_hz.

    Lines starting with '#' before the header are comments. A missing column,
    an unreadable number or an empty table raises ValueError.
    """
    with open(path, newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ValueError(f"{path} holds no tuning curves")
    reader = csv.DictReader(lines)
    missing = [name for name in CURVE_HEADER if name not in (reader.fieldnames or [])]
    if missing:
        raise ValueError(f"{path} lacks the columns {', '.join(missing)}")
    points = []
    for row in reader:
        try:
            points.append(tuple(float(row[name]) for name in CURVE_HEADER))
        except (TypeError, ValueError):
            raise ValueError(f"unreadable row in {path}: {row}") from None
    return TuningCurves(points)


def write_curves(path, curves, comment=None):
    """Write tuning curves in the CSV form that load_curves reads."""
    with open(path, "w", newline="") as handle:
        if comment:
            handle.write(f"# {comment}\n")
        writer = csv.writer(handle)
        writer.writerow(CURVE_HEADER)
        for band in curves.bands:
            for temperature in curves.temperatures(band):
                for vctrl, frequency in zip(*curves.curve(band, temperature)):
                    writer.writerow([f"{temperature:g}", band, f"{vctrl:.9g}", f"{frequency:.12g}"])


FORMULA_KINDS = ("typical", "all_fast", "all_slow", "band0_fast", "unreachable", "short_reach",
                 "limit_fast")


def formula_curves(kind="typical", vdd=1.8, temperatures=(-40.0, 125.0), drift=-0.04, points=8):
    """Tuning curves from a formula, for the logic's cases.

    Band 0 is the fastest and each band runs 6% below the one before it, so
    band b runs at f0/1.06**b at vdd/2. Inside the control window a band
    reaches 0.82 to 1.20 times its frequency at vdd/2. The hot end runs
    `drift` (a fraction) against the cold end at the same vctrl.

    kind is one of:
      typical      1.0 GHz between bands 6 and 7
      all_fast     every band above 1.0 GHz at vdd/2, band 15 can lock
      all_slow     every band below 1.0 GHz at vdd/2, band 0 can lock
      band0_fast   only band 0 above 1.0 GHz at vdd/2
      unreachable  band 0 counts under 107, so the search must fail
      short_reach  band 0 counts 110 but tops out at 0.96 GHz
      limit_fast   band 6 nearest 1.0 GHz when cold; when hot it runs 0.5%
                   fast at the window's low edge
    """
    if kind not in FORMULA_KINDS:
        raise ValueError(f"kind must be one of {', '.join(FORMULA_KINDS)}, got {kind}")
    top_of_band0 = {"typical": 1.46e9, "all_fast": 2.56e9, "all_slow": 0.93e9, "band0_fast": 1.03e9,
                    "unreachable": 0.80e9, "short_reach": 0.86e9, "limit_fast": 1.44e9}[kind]
    preset = vdd / 2
    low, high = window(vdd)
    lowest, highest = 0.82, 1.20
    if kind == "short_reach":
        highest = 0.96e9 / top_of_band0
    voltages = np.concatenate([np.linspace(low, preset, points // 2 + 1)[:-1],
                               np.linspace(preset, high, points - points // 2)])
    shape = np.where(voltages < preset,
                     1 + (1 - lowest) * (voltages - preset) / (preset - low),
                     1 + (highest - 1) * (voltages - preset) / (high - preset))
    cold, hot = temperatures[0], temperatures[-1]

    scale_hot = 1 + drift
    if kind == "limit_fast":
        # speed the hot end up until the band nearest 1.0 GHz when cold (band 6,
        # counting 129) runs 0.5% fast at the window's low edge
        at_preset = [top_of_band0 / 1.06**band for band in range(16)]
        chosen = min(range(16), key=lambda band: abs(at_preset[band] - 1e9))
        scale_hot = 1.005e9 / (at_preset[chosen] * lowest)

    rows = []
    for temperature in temperatures:
        weight = 0.0 if hot == cold else (temperature - cold) / (hot - cold)
        factor = 1 + weight * (scale_hot - 1)
        for band in range(16):
            base = top_of_band0 / 1.06**band * factor
            for vctrl, ratio in zip(voltages, shape):
                rows.append((temperature, band, float(vctrl), float(base * ratio)))
    return TuningCurves(rows)


@dataclass
class CycleResult:
    """What one reference period gives the logic, times from the period's start.

    vctrl is sampled mid-period with the detector outputs, vctrl_low and
    vctrl_high are its extremes over the period, and overshoot is how far
    (V) the pumps pushed beyond the window's edge where they lost compliance.
    fdiv3 is the retimer's third flop, two VCO periods after fdiv1.
    detector_changes lists (time, (up1, dn1, up2, dn2)) from the levels at
    the period's start through every change in the period.
    """

    fdiv1_rises: list = field(default_factory=list)
    fdiv1_falls: list = field(default_factory=list)
    fdiv2_rises: list = field(default_factory=list)
    fdiv3_rises: list = field(default_factory=list)
    fdiv3_falls: list = field(default_factory=list)
    detector_changes: list = field(default_factory=list)
    up1: bool = False
    dn1: bool = False
    up2: bool = False
    dn2: bool = False
    vctrl: float = 0.0
    vctrl_low: float = 0.0
    vctrl_high: float = 0.0
    overshoot: float = 0.0


class _Detector:
    __slots__ = ("up", "dn", "reset_at")

    def __init__(self):
        self.up = False
        self.dn = False
        self.reset_at = None

    def clear(self):
        self.up = self.dn = False
        self.reset_at = None


def _schedule(value, name):
    if isinstance(value, (bool, int, np.bool_)):
        return [(0.0, bool(value))]
    changes = sorted((float(time), bool(level)) for time, level in value)
    if not changes or changes[0][0] > 0.0:
        raise ValueError(f"{name} must give its level at the start of the period")
    return changes


class Plant:
    """Ring, divider with retimer, two detectors, four pump units, IDAC and filter.

    Parameters are SI values: pump_current is I_CP, either a number or a dict
    {temperature: I_CP} that is interpolated linearly; r2, c1 and c2 the
    filter; preset_resistance the source resistance of the vdd/2 preset;
    reset_delay the detectors' reset delay. vctrl starts both capacitors at one
    voltage. divider_phase is the number of VCO periods already run into the
    divide-by-20 cycle, which sets where the first fdiv1 edge falls.
    """

    def __init__(self, curves, pump_current=100e-6, r2=3.9e3, c1=4.7e-12, c2=165e-12, vdd=1.8,
                 preset_resistance=PRESET_RESISTANCE, reset_delay=RESET_DELAY, temperature=27.0,
                 vctrl=0.0, divider_phase=0.0, control_window=None):
        for name, value in (("r2", r2), ("c1", c1), ("c2", c2), ("vdd", vdd),
                            ("preset_resistance", preset_resistance)):
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} must be a positive number, got {value}")
        self.curves = curves
        self.pump_current = pump_current
        self.r2, self.c1, self.c2, self.vdd = r2, c1, c2, vdd
        self.preset_resistance = preset_resistance
        self.reset_delay = reset_delay
        self.temperature = temperature
        self.window = window(vdd) if control_window is None else checked_window(control_window, vdd)
        self.v1 = self.v2 = float(vctrl)
        self.phase = float(divider_phase) % DIVIDE_RATIO
        self.cycle = 0
        self.detectors = (_Detector(), _Detector())
        self._preset_modes = self._preset_decomposition()
        self._pump_current_at(temperature)

    def _pump_current_at(self, temperature):
        current = self.pump_current
        if isinstance(current, dict):
            temperatures = sorted(current)
            if temperature <= temperatures[0]:
                current = current[temperatures[0]]
            elif temperature >= temperatures[-1]:
                current = current[temperatures[-1]]
            else:
                upper = bisect.bisect_right(temperatures, temperature)
                cold, hot = temperatures[upper - 1], temperatures[upper]
                weight = (temperature - cold) / (hot - cold)
                current = (1 - weight) * self.pump_current[cold] + weight * self.pump_current[hot]
        if not math.isfinite(current) or current <= 0:
            raise ValueError(f"pump current must be positive, got {current}")
        return current

    def _preset_decomposition(self):
        r2, c1, c2, rs = self.r2, self.c1, self.c2, self.preset_resistance
        matrix = np.array([[-(1 / r2 + 1 / rs) / c1, 1 / (r2 * c1)],
                           [1 / (r2 * c2), -1 / (r2 * c2)]])
        rates, vectors = np.linalg.eig(matrix)
        inverse = np.linalg.inv(vectors.real)
        return matrix.tolist(), rates.real.tolist(), vectors.real.tolist(), inverse.tolist()

    def _evolve(self, v1, v2, current, preset, elapsed):
        """Filter voltages after `elapsed` seconds of a constant current into vctrl."""
        c1, c2 = self.c1, self.c2
        if not preset:
            total = c1 * v1 + c2 * v2 + current * elapsed
            tau = self.r2 * c1 * c2 / (c1 + c2)
            final = current * tau / c1
            difference = final + (v1 - v2 - final) * math.exp(-elapsed / tau)
            v2_new = (total - c1 * difference) / (c1 + c2)
            return v2_new + difference, v2_new
        matrix, rates, vectors, inverse = self._preset_modes
        drive = (current + self.vdd / 2 / self.preset_resistance) / c1
        # equilibrium solves matrix @ x = -(drive, 0)
        determinant = matrix[0][0] * matrix[1][1] - matrix[0][1] * matrix[1][0]
        e1 = -drive * matrix[1][1] / determinant
        e2 = drive * matrix[1][0] / determinant
        d1, d2 = v1 - e1, v2 - e2
        m1 = inverse[0][0] * d1 + inverse[0][1] * d2
        m2 = inverse[1][0] * d1 + inverse[1][1] * d2
        m1 *= math.exp(rates[0] * elapsed)
        m2 *= math.exp(rates[1] * elapsed)
        return (e1 + vectors[0][0] * m1 + vectors[0][1] * m2,
                e2 + vectors[1][0] * m1 + vectors[1][1] * m2)

    def step(self, band, coarse, fine, trim, preset, pump_en, pfd_en, osc_en,
             temperature=None, reference_edges=(0.0,)):
        """Run one reference period and return a CycleResult.

        band, coarse (0-3), fine (0-7) and trim (0-15) are held for the period.
        preset and osc_en are levels. pump_en and pfd_en are levels, or lists
        of (time, level) changes from the period's start for a change inside
        the period (pfd_en rising on fdiv3's falling edge, say). pfd_en low
        holds both detectors in reset. reference_edges lists the reference's
        rising edges in the period: (0.0,) normally, () for a missing edge,
        (0.0, t) for an extra one at t. temperature, when given, holds from
        this period on.
        """
        if not 0 <= coarse <= 3 or not 0 <= fine <= 7:
            raise ValueError(f"coarse must be 0 to 3 and fine 0 to 7, got {coarse} and {fine}")
        if temperature is not None:
            self.temperature = float(temperature)
        curve = self.curves.curve(band, self.temperature)
        unit = self._pump_current_at(self.temperature) / PUMP_UNITS
        idac = fine * lsb_scale(trim) * unit * PUMP_UNITS / LSB_DIVISOR
        weights = (PUMP_UNITS - coarse, coarse)
        period = REFERENCE_PERIOD
        low, high = self.window

        events = [(time, 0, "pump", level) for time, level in _schedule(pump_en, "pump_en")]
        events += [(time, 0, "pfd", level) for time, level in _schedule(pfd_en, "pfd_en")]
        for time in reference_edges:
            if not 0.0 <= time < period:
                raise ValueError(f"reference edge at {time} lies outside the period")
            events.append((float(time), 1, "reference", None))
        events.append((period / 2, 2, "sample", None))
        events.sort(key=lambda event: (event[0], event[1]))

        result = CycleResult(vctrl=self.v1, vctrl_low=self.v1, vctrl_high=self.v1)
        state = {"pump": False, "pfd": False}
        detectors = self.detectors

        def frequency(v):
            return _interpolate(curve, v) if osc_en else 0.0

        def sourcing():
            if not state["pump"] or self.v1 >= high:
                return 0.0
            return idac + unit * sum(w for w, d in zip(weights, detectors) if d.up)

        def sinking():
            if not state["pump"] or self.v1 <= low:
                return 0.0
            return unit * sum(w for w, d in zip(weights, detectors) if d.dn)

        def set_detector(index, edge, now):
            if not state["pfd"]:
                return
            detector = detectors[index]
            if detector.reset_at is not None:
                return
            setattr(detector, edge, True)
            if detector.up and detector.dn:
                detector.reset_at = now + self.reset_delay

        def record(now):
            levels = (detectors[0].up, detectors[0].dn, detectors[1].up, detectors[1].dn)
            changes = result.detector_changes
            if changes and changes[-1][0] == now:
                changes.pop()
            if not changes or changes[-1][1] != levels:
                changes.append((now, levels))

        record(0.0)

        def phase_span(v1, v2, current, elapsed):
            total = 0.0
            for node, weight in zip(_NODES, _WEIGHTS):
                total += weight * frequency(self._evolve(v1, v2, current, preset, node * elapsed)[0])
            return total * elapsed

        now = 0.0
        index = 0
        while True:
            target = period
            if index < len(events) and events[index][0] < target:
                target = events[index][0]
            for detector in detectors:
                if detector.reset_at is not None and detector.reset_at < target:
                    target = detector.reset_at

            # advance to the next known event, stopping at a divider edge
            current = sourcing() - sinking()
            elapsed = target - now
            phase_event = None
            span = 0.0
            if osc_en and elapsed > 0:
                next_edge = math.floor(self.phase) + 1
                while next_edge % DIVIDE_RATIO not in DIVIDER_EDGES:
                    next_edge += 1
                needed = next_edge - self.phase
                span = phase_span(self.v1, self.v2, current, elapsed)
                # a segment that ends on the edge can sum to it by rounding alone
                if span >= needed or self.phase + span >= next_edge:
                    elapsed = self._crossing(needed, current, preset, frequency, elapsed, phase_span)
                    phase_event = next_edge
            if elapsed > 0:
                v1, v2 = self._evolve(self.v1, self.v2, current, preset, elapsed)
                if phase_event is None:
                    self.phase += span
                else:
                    self.phase = float(phase_event)
                # the source that crossed the window's edge has lost compliance
                if current > 0 and v1 > high >= self.v1:
                    result.overshoot = max(result.overshoot, v1 - high)
                    v1, v2 = high, min(v2, high)
                elif current < 0 and v1 < low <= self.v1:
                    result.overshoot = max(result.overshoot, low - v1)
                    v1, v2 = low, max(v2, low)
                self.v1, self.v2 = v1, v2
                now += elapsed
            elif phase_event is not None:
                self.phase = float(phase_event)
            result.vctrl_low = min(result.vctrl_low, self.v1)
            result.vctrl_high = max(result.vctrl_high, self.v1)

            if phase_event is not None:
                position = phase_event % DIVIDE_RATIO
                if position == FDIV1_RISE:
                    result.fdiv1_rises.append(now)
                    set_detector(0, "dn", now)
                elif position == FDIV2_RISE:
                    result.fdiv2_rises.append(now)
                    set_detector(1, "dn", now)
                elif position == FDIV3_RISE:
                    result.fdiv3_rises.append(now)
                elif position == FDIV1_FALL:
                    result.fdiv1_falls.append(now)
                else:
                    result.fdiv3_falls.append(now)
                record(now)
                continue

            for detector in detectors:
                if detector.reset_at is not None and detector.reset_at <= now:
                    detector.clear()
            while index < len(events) and events[index][0] <= now:
                _, _, kind, level = events[index]
                index += 1
                if kind == "pump":
                    state["pump"] = level
                elif kind == "pfd":
                    state["pfd"] = level
                    if not level:
                        for detector in detectors:
                            detector.clear()
                elif kind == "reference":
                    set_detector(0, "up", now)
                    set_detector(1, "up", now)
                else:
                    result.up1, result.dn1 = detectors[0].up, detectors[0].dn
                    result.up2, result.dn2 = detectors[1].up, detectors[1].dn
                    result.vctrl = self.v1
            if now >= period:
                break
            record(now)

        for detector in detectors:
            if detector.reset_at is not None:
                detector.reset_at -= period
        self.phase %= DIVIDE_RATIO
        self.cycle += 1
        return result

    def _crossing(self, needed, current, preset, frequency, limit, phase_span):
        """Time into a segment at which the ring has run `needed` more periods."""
        v1, v2 = self.v1, self.v2
        rate = frequency(v1)
        elapsed = min(needed / rate, limit) if rate > 0 else limit
        for _ in range(6):
            error = phase_span(v1, v2, current, elapsed) - needed
            slope = frequency(self._evolve(v1, v2, current, preset, elapsed)[0])
            if slope <= 0:
                break
            correction = error / slope
            elapsed = min(max(elapsed - correction, 0.0), limit)
            if abs(correction) < 1e-15:
                break
        return elapsed

    def preview(self, *arguments, **options):
        """Result of step on a copy, leaving this plant as it was."""
        return copy.deepcopy(self).step(*arguments, **options)

    def count(self, cycles, band, temperature=None, **levels):
        """fdiv1 rising edges over a number of periods with the logic's levels held."""
        settings = dict(coarse=0, fine=0, trim=7, preset=True, pump_en=False, pfd_en=False,
                        osc_en=True)
        settings.update(levels)
        edges = 0
        for _ in range(cycles):
            edges += len(self.step(band, temperature=temperature, **settings).fdiv1_rises)
        return edges
