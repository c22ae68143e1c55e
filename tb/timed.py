"""Transistor detectors at codes 16 and 23, in lock and a cycle apart, against the slip check's instants."""

import math
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "slip.sp"
DETECTOR = ROOT / "circuits" / "pfd.spice"
VDD = 1.8
PERIOD = 20e-9
# lock or slip, then the code
GROUPS = ("lock16", "slip16", "lock23", "slip23")
OUTPUTS = ("up1", "dn1", "up2", "dn2")
SIGNALS = ("ref", "fdiv3") + OUTPUTS


class TimedError(Exception):
    pass


def run(folder, pdk_root=None):
    """Run the deck in its own folder and return the waveform file."""
    if shutil.which("ngspice") is None:
        raise TimedError("ngspice is not on the path")
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = pdk_root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    for path in (models, cells, DECK, DETECTOR):
        if not path.is_file():
            raise TimedError(f"{path} is missing")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f'.lib "{models}" tt\n.param vdd={VDD}\n.temp 27\n')
    (folder / "cells.spice").write_text(f'.include "{cells}"\n')
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    shutil.copy(DETECTOR, folder / "pfd.spice")
    shutil.copy(DECK, folder / DECK.name)
    with open(folder / "slip.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    text = (folder / "slip.log").read_text(errors="replace")
    if status != 0:
        raise TimedError(f"ngspice exited with {status}")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(("error", "fatal")) or "simulation(s) aborted" in lowered \
                or "doanalyses:" in lowered:
            raise TimedError(f"ngspice reported: {line.strip()}")
    waves = folder / "slip.dat"
    if not waves.is_file():
        raise TimedError("ngspice wrote no waveform")
    return waves


def read(path):
    """Columns of a wrdata file with vector names, by name; anything malformed raises TimedError."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TimedError(f"can't read {path}: {error}") from None
    if not lines:
        raise TimedError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise TimedError(f"{path} has no header of vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise TimedError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(value) for value in fields]
        except ValueError:
            raise TimedError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise TimedError(f"{path} line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 100:
        raise TimedError(f"{path} holds {len(time)} points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise TimedError(f"{path} time does not increase")
    return columns


def crossings(time, values, rising, level=VDD / 2):
    found = []
    for index in range(len(time) - 1):
        before, after = values[index], values[index + 1]
        if (rising and before < level <= after) or (not rising and before >= level > after):
            found.append(time[index] + (level - before) / (after - before) * (time[index + 1] - time[index]))
    return found


@dataclass
class Group:
    name: str
    reference_rises: list
    reference_falls: list
    fdiv3_rises: list
    fdiv3_falls: list
    # (time, (up1, dn1, up2, dn2)) from the start of the run
    changes: list = field(default_factory=list)

    def levels(self, time):
        current = self.changes[0][1]
        for when, levels in self.changes:
            if when > time:
                break
            current = levels
        return current


def groups(columns):
    """Digital view of every pair: edges of the reference and fdiv3, and the four state outputs."""
    time = columns["time"]
    found = {}
    for name in GROUPS:
        traces = {}
        for signal in SIGNALS:
            key = f"v({name}_{signal})"
            if key not in columns:
                raise TimedError(f"the waveform lacks {key}")
            traces[signal] = columns[key]
        events = []
        for index, signal in enumerate(OUTPUTS):
            for rising in (True, False):
                for when in crossings(time, traces[signal], rising):
                    events.append((when, index, rising))
        events.sort()
        levels = [traces[signal][0] > VDD / 2 for signal in OUTPUTS]
        changes = [(time[0], tuple(levels))]
        for when, index, rising in events:
            levels[index] = rising
            changes.append((when, tuple(levels)))
        group = Group(name, crossings(time, traces["ref"], True), crossings(time, traces["ref"], False),
                      crossings(time, traces["fdiv3"], True), crossings(time, traces["fdiv3"], False), changes)
        if len(group.reference_rises) < 3 or len(group.fdiv3_falls) < 2:
            raise TimedError(f"{name}: too few reference or fdiv3 edges in the waveform")
        found[name] = group
    return found


def differ(levels):
    up1, dn1, up2, dn2 = levels
    return up1 != up2 or dn1 != dn2


def steady_window(group, end):
    """From the second reference rise, one period after the release, to the end of the run."""
    return group.reference_rises[1], end


def judge(group, end):
    """Instants of the check in the steady part of the run, each with what it saw and its margin.

    A slip is seen where an output differs from its twin; in lock no output may
    be active. The margin is the time from the instant to the nearest change of
    what it judges, in ps.
    """
    start, stop = steady_window(group, end)
    slip = group.name.startswith("slip")
    instants = [("reference fall", when) for when in group.reference_falls if start < when < stop]
    instants += [("fdiv3 fall", when) for when in group.fdiv3_falls if start < when < stop]
    changes = transitions(group, slip)
    seen = []
    for label, when in sorted(instants, key=lambda item: item[1]):
        levels = group.levels(when)
        value = differ(levels) if slip else any(levels)
        margin = min((abs(change - when) for change in changes), default=math.inf)
        seen.append((label, when, value, margin * 1e12, levels))
    return seen


def transitions(group, slip):
    """Times at which the judged quantity changes."""
    found = []
    previous = None
    for when, levels in group.changes:
        value = differ(levels) if slip else any(levels)
        if previous is not None and value != previous:
            found.append(when)
        previous = value
    return found


def replay(group):
    """One steady reference period as (offset_ps, kind, value) events from the reference's rise.

    kind is "fdiv" (fdiv3 level) or "detectors" (the four levels).
    """
    start = group.reference_rises[1]
    stop = start + PERIOD
    events = [(0, "detectors", group.levels(start))]
    for when, levels in group.changes:
        if start < when < stop:
            events.append((round((when - start) * 1e12), "detectors", levels))
    for when in group.fdiv3_rises:
        if start <= when < stop:
            events.append((round((when - start) * 1e12), "fdiv", 1))
    for when in group.fdiv3_falls:
        if start <= when < stop:
            events.append((round((when - start) * 1e12), "fdiv", 0))
    if sum(1 for event in events if event[1] == "fdiv") != 2:
        raise TimedError(f"{group.name}: no whole fdiv3 period in the replayed reference period")
    fall = [when for when in group.reference_falls if start < when < stop]
    if len(fall) != 1:
        raise TimedError(f"{group.name}: no reference fall in the replayed period")
    return sorted(events, key=lambda event: event[0]), round((fall[0] - start) * 1e12)
