import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.plant import REFERENCE_PERIOD, TuningCurves, formula_curves, load_curves  # noqa: E402

WINDOW = 128
RECENT_WINDOWS = 5
PRESET_WAIT = 512
REACH = (107, 154)


def thermometer_value(bits, width):
    """Number of ones in a thermometer code, which must be filled from bit 0."""
    if not 0 <= bits < 1 << width:
        raise ValueError(f"{bits} does not fit in {width} bits")
    ones = bin(bits).count("1")
    if bits != (1 << ones) - 1:
        raise ValueError(f"{bits:0{width}b} is not a thermometer code")
    return ones


def window_count(frequency):
    """fdiv1 edges in 128 reference cycles for a ring frequency."""
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, got {frequency}")
    return frequency / 20 * WINDOW * REFERENCE_PERIOD


def expected_bands(counts, slack=1.5):
    """Bands that the bracket rule may choose from each band's count, and whether it is in reach.

    counts maps band to its 128-cycle count at the preset voltage. The bracket
    is the fast band with the lowest count and the slow band with the highest,
    and the nearer to 128 is chosen. Where the two lie within `slack` counts of
    equal distance, either is accepted, since a count is exact only to within 1.
    """
    if not counts:
        raise ValueError("no band counts")
    fast = [band for band, count in counts.items() if count >= WINDOW]
    slow = [band for band, count in counts.items() if count < WINDOW]
    fast_band = min(fast, key=lambda band: counts[band]) if fast else None
    slow_band = max(slow, key=lambda band: counts[band]) if slow else None
    if fast_band is None:
        chosen = {slow_band}
    elif slow_band is None:
        chosen = {fast_band}
    else:
        above = counts[fast_band] - WINDOW
        below = WINDOW - counts[slow_band]
        if abs(above - below) < slack:
            chosen = {fast_band, slow_band}
        else:
            chosen = {fast_band if above < below else slow_band}
    reachable = all(REACH[0] <= counts[band] <= REACH[1] for band in chosen)
    return chosen, reachable


def corner_curves(corner, folder=ROOT / "tests" / "cases"):
    """Tuning curves of a corner from its CSV file, or a formula stand-in where the file is missing."""
    path = Path(folder) / f"curves_{corner}.csv"
    if path.exists():
        return load_curves(path), path.name
    scale = {"typical": 1.0, "slow": 0.86, "fast": 1.18}[corner]
    base = formula_curves("typical")
    points = []
    for band in base.bands:
        for temperature in base.temperatures(band):
            for vctrl, frequency in zip(*base.curve(band, temperature)):
                points.append((temperature, band, vctrl, frequency * scale))
    return TuningCurves(points), f"formula curves scaled by {scale}"


def flat_curves(frequency, chosen):
    """Curves that no control voltage moves, with band `chosen` at `frequency`."""
    points = []
    for band in range(16):
        value = frequency * (1 + 0.06 * chosen) / (1 + 0.06 * band)
        points += [(27.0, band, 0.0, value), (27.0, band, 1.8, value)]
    return TuningCurves(points)


def exact_curves(band, frequency=1e9):
    """Formula curves moved so that one band runs at exactly `frequency` at the preset voltage."""
    base = formula_curves("typical")
    scale = frequency / base.frequency(band, 0.9, 27.0)
    points = []
    for each in base.bands:
        for temperature in base.temperatures(each):
            for vctrl, value in zip(*base.curve(each, temperature)):
                points.append((temperature, each, vctrl, value * scale))
    return TuningCurves(points)


class LockRule:
    """The lock detector's rule, applied to one window count at a time.

    The running difference of divider edges and reference cycles is kept from
    its starting value. Four windows within 1 of it give lock. From lock on it
    counts from its value at lock, and a move of 3 from that value, or from
    any value of the last five windows, is a loss. Sixteen windows without
    lock are a failed try.
    """

    def __init__(self):
        self.restart()

    def restart(self):
        self.drift = 0
        self.recent = [0] * RECENT_WINDOWS
        self.steady = 0
        self.windows = 0
        self.locked = False

    def _keep(self, moved):
        self.drift = moved
        self.recent = [moved] + self.recent[:-1]

    def window(self, count):
        if not 0 <= count < 1024:
            raise ValueError(f"window count {count} out of range")
        moved = self.drift + count - WINDOW
        if self.locked:
            if abs(moved) >= 3 or any(abs(moved - value) >= 3 for value in self.recent):
                self.drift = 0
                self.recent = [0] * RECENT_WINDOWS
                self.locked = False
                return "lost"
            self._keep(moved)
            return None
        self.windows += 1
        if abs(moved) <= 1:
            self._keep(moved)
            self.steady += 1
            if self.steady == 4:
                self.drift = 0
                self.recent = [value - moved for value in self.recent]
                self.locked = True
                return "locked"
        else:
            self.drift = 0
            self.recent = [0] * RECENT_WINDOWS
            self.steady = 0
        return "timed out" if self.windows == 16 else None
