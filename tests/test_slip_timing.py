import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import timed  # noqa: E402

STEP = 10e-12
END = 46e-9
NS = 1e-9


def square(edges, start_high=False, end=END):
    """Samples of a logic trace with 20 ps linear edges at the given times."""
    times = [index * STEP for index in range(int(round(end / STEP)) + 1)]
    values = []
    for time in times:
        level = start_high
        value = timed.VDD if level else 0.0
        for edge in edges:
            if time >= edge + 10e-12:
                level = not level
                value = timed.VDD if level else 0.0
            elif time > edge - 10e-12:
                rising = not level
                fraction = (time - edge + 10e-12) / 20e-12
                value = timed.VDD * (fraction if rising else 1 - fraction)
                break
        values.append(value)
    return times, values


def periodic(first, width, period=20 * NS, end=END):
    edges = []
    time = first
    while time < end:
        edges += [time, time + width]
        time += period
    return [edge for edge in edges if edge < end]


def group_traces(lag, slip):
    """Ideal detector state for fdiv1 `lag` after the reference (negative leads), 0.25 ns resets."""
    reference = 2.5 * NS
    reset = 0.25 * NS
    traces = {"ref": periodic(reference, 10 * NS), "fdiv3": periodic(reference + lag + 2 * NS, 10 * NS)}
    if slip:
        # up1 from each reference to fdiv1, dn2 from fdiv2 to the next reference
        traces["up1"] = periodic(reference + 20 * NS, lag + reset)
        traces["dn1"] = periodic(reference + 20 * NS + lag, reset)
        traces["up2"] = periodic(reference + 20 * NS, reset)
        traces["dn2"] = periodic(reference + lag + NS, 20 * NS - lag - NS + reset)
    else:
        lead = -lag
        traces["dn1"] = periodic(reference + 20 * NS - lead, lead + reset)
        traces["up1"] = periodic(reference + 20 * NS, reset)
        traces["up2"] = periodic(reference + 20 * NS, NS - lead + reset)
        traces["dn2"] = periodic(reference + 20 * NS + NS - lead, reset)
    return traces


def write_waves(path, groups=None, drop=None, garble=None):
    groups = groups or {"lock16": group_traces(-0.5 * NS, False), "slip16": group_traces(9.5 * NS, True),
                        "lock23": group_traces(-0.71875 * NS, False), "slip23": group_traces(9.28125 * NS, True)}
    columns = {}
    times = None
    for name, traces in groups.items():
        for signal, edges in traces.items():
            key = f"v({name}_{signal})"
            if key == drop:
                continue
            times, columns[key] = square(edges)
    lines = ["time " + " ".join(columns)]
    for index, time in enumerate(times):
        lines.append(" ".join(f"{value:.8e}" for value in [time] + [column[index] for column in columns.values()]))
    if garble is not None:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    return write_waves(tmp_path_factory.mktemp("waves") / "slip.dat")


def test_crossings_known_times_and_direction():
    times, values = square([3 * NS, 7 * NS])
    assert timed.crossings(times, values, True) == pytest.approx([3 * NS], abs=1e-13)
    assert timed.crossings(times, values, False) == pytest.approx([7 * NS], abs=1e-13)
    assert timed.crossings(times, [timed.VDD - value for value in values], True) == pytest.approx([7 * NS], abs=1e-13)


def test_lock_shows_nothing_and_slips_differ(waves):
    columns = timed.read(waves)
    found = timed.groups(columns)
    end = columns["time"][-1]
    for name in ("lock16", "lock23"):
        seen = timed.judge(found[name], end)
        assert {label for label, *_ in seen} == {"reference fall", "fdiv3 fall"}
        assert not any(value for _, _, value, _, _ in seen)
    for name in ("slip16", "slip23"):
        seen = timed.judge(found[name], end)
        by_label = {label: value for label, _, value, _, _ in seen}
        # the reference's fall lands in the gap between up1 and dn2 at coarse 2, fdiv3's does not
        assert by_label == {"reference fall": False, "fdiv3 fall": True}


def test_margins_are_the_nearest_change(waves):
    columns = timed.read(waves)
    found = timed.groups(columns)
    seen = timed.judge(found["lock16"], columns["time"][-1])
    # the lock pulses run from fdiv1 at -0.5 ns to 0.75 ns; the reference falls at 10 ns, fdiv3 at 11.5 ns
    margins = {label: margin for label, _, _, margin, _ in seen}
    assert margins["reference fall"] == pytest.approx(9250, abs=15)
    assert margins["fdiv3 fall"] == pytest.approx(8000, abs=15)
    seen = timed.judge(found["slip16"], columns["time"][-1])
    # up1 ends at 9.75 ns, dn2 starts at 10.5 ns; the reference's fall is 0.25 ns after the first
    late = [margin for label, _, _, margin, _ in seen if label == "reference fall"]
    assert late and all(margin == pytest.approx(250, abs=15) for margin in late)


def test_replay_holds_one_period_from_the_reference_rise(waves):
    found = timed.groups(timed.read(waves))
    events, fall = timed.replay(found["slip16"])
    assert fall == pytest.approx(10000, abs=15)
    fdiv = [(offset, value) for offset, kind, value in events if kind == "fdiv"]
    assert [value for _, value in sorted(fdiv)] == [0, 1]
    assert dict((value, offset) for offset, value in fdiv)[1] == pytest.approx(11500, abs=15)
    assert events[0][:2] == (0, "detectors") and events[0][2][3]


def test_missing_column_fails(tmp_path):
    path = write_waves(tmp_path / "slip.dat", drop="v(slip23_dn2)")
    with pytest.raises(timed.TimedError):
        timed.groups(timed.read(path))


def test_garbled_line_fails(tmp_path):
    path = write_waves(tmp_path / "slip.dat", garble=40)
    with pytest.raises(timed.TimedError):
        timed.read(path)


@pytest.mark.parametrize("text", ["", "v(a) v(b)\n1 2\n", "time v(a)\n" + "0 1\n" * 200,
                                  "time v(a)\n" + "".join(f"{index} 1 2\n" for index in range(200)),
                                  "time v(a)\n" + "".join(f"{index} nan\n" for index in range(200))])
def test_malformed_files_fail(tmp_path, text):
    path = tmp_path / "slip.dat"
    path.write_text(text)
    with pytest.raises(timed.TimedError):
        timed.read(path)


def test_absent_file_fails(tmp_path):
    with pytest.raises(timed.TimedError):
        timed.read(tmp_path / "none.dat")


def test_no_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(timed.TimedError):
        timed.run(tmp_path / "run")


def test_missing_kit_fails(tmp_path):
    if timed.shutil.which("ngspice") is None:
        pytest.skip("the kit check comes after the ngspice check")
    with pytest.raises(timed.TimedError):
        timed.run(tmp_path / "run", pdk_root=tmp_path / "nokit")


def test_differ_compares_twins():
    assert timed.differ((True, False, False, False))
    assert timed.differ((False, False, False, True))
    assert not timed.differ((True, False, True, False))
    assert not timed.differ((False, True, False, True))
    assert not math.isnan(timed.PERIOD)
