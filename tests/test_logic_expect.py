import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from expect import (LockRule, corner_curves, exact_curves, expected_bands, flat_curves,  # noqa: E402
                    thermometer_value, window_count)
from model.plant import formula_curves  # noqa: E402


def test_thermometer_known_codes():
    assert thermometer_value(0b0000000, 7) == 0
    assert thermometer_value(0b0000111, 7) == 3
    assert thermometer_value(0b1111111, 7) == 7
    assert thermometer_value(0b011, 3) == 2


@pytest.mark.parametrize("bits, width", [(0b0000101, 7), (0b1000000, 7), (0b1000, 3), (-1, 3)])
def test_thermometer_garbled_code_fails(bits, width):
    with pytest.raises(ValueError):
        thermometer_value(bits, width)


def test_window_count():
    assert window_count(1.0e9) == pytest.approx(128.0)
    assert window_count(2.0e9) == pytest.approx(256.0)
    assert window_count(0.5e9) == pytest.approx(64.0)
    with pytest.raises(ValueError):
        window_count(0.0)


def test_nearer_side_of_bracket_in_both_orders():
    fast_nearer = {5: 135.0, 6: 129.5, 7: 123.0, 8: 117.0}
    assert expected_bands(fast_nearer) == ({6}, True)
    assert expected_bands(dict(reversed(list(fast_nearer.items())))) == ({6}, True)
    slow_nearer = {5: 139.0, 6: 133.0, 7: 126.5, 8: 120.0}
    assert expected_bands(slow_nearer) == ({7}, True)
    assert expected_bands(dict(reversed(list(slow_nearer.items())))) == ({7}, True)


def test_end_bands_and_reach():
    assert expected_bands({13: 150.0, 14: 141.0, 15: 134.0}) == ({15}, True)
    assert expected_bands({0: 121.0, 1: 114.0, 2: 108.0}) == ({0}, True)
    assert expected_bands({0: 104.0, 1: 98.0}) == ({0}, False)
    assert expected_bands({0: 160.0, 1: 156.0}) == ({1}, False)


def test_near_tie_accepts_both():
    assert expected_bands({6: 130.0, 7: 126.2}) == ({6, 7}, True)


def test_no_counts_fail():
    with pytest.raises(ValueError):
        expected_bands({})


def test_exact_and_flat_curves():
    curves = exact_curves(6)
    assert curves.frequency(6, 0.9, 27.0) == pytest.approx(1.0e9)
    assert curves.frequency(5, 0.9, 27.0) > 1.0e9 > curves.frequency(7, 0.9, 27.0)
    flat = flat_curves(1.005e9, 6)
    assert flat.frequency(6, 0.5, 27.0) == pytest.approx(1.005e9)
    assert flat.frequency(6, 1.35, 125.0) == pytest.approx(1.005e9)


def test_corner_curves_file_and_stand_in(tmp_path):
    curves, source = corner_curves("slow", tmp_path)
    assert "formula" in source
    typical = formula_curves("typical")
    assert curves.frequency(3, 0.9, 27.0) == pytest.approx(0.86 * typical.frequency(3, 0.9, 27.0))
    (tmp_path / "curves_typical.csv").write_text(
        "temp_c,band,vctrl_v,frequency_hz\n27,0,0.5,0.9e9\n27,0,1.35,1.2e9\n")
    curves, source = corner_curves("typical", tmp_path)
    assert source == "curves_typical.csv"
    assert curves.frequency(0, 0.925, 27.0) == pytest.approx(1.05e9)


def test_garbled_corner_file_fails(tmp_path):
    (tmp_path / "curves_fast.csv").write_text("temp_c,band,vctrl_v,frequency_hz\n27,0,half,1e9\n")
    with pytest.raises(ValueError):
        corner_curves("fast", tmp_path)


def test_lock_rule_locks_after_four_steady_windows():
    rule = LockRule()
    assert [rule.window(count) for count in (128, 129, 127, 128)] == [None, None, None, "locked"]
    assert rule.locked


def test_lock_rule_loses_lock_at_a_move_of_three():
    rule = LockRule()
    for count in (128, 128, 128, 128):
        rule.window(count)
    assert [rule.window(count) for count in (129, 129, 129)] == [None, None, "lost"]
    rule = LockRule()
    for count in (128, 128, 128, 128):
        rule.window(count)
    assert [rule.window(count) for count in (127, 127, 127)] == [None, None, "lost"]


def test_lock_rule_loses_a_slip_that_starts_below_the_lock_value():
    rule = LockRule()
    for count in (128, 128, 128, 128):
        rule.window(count)
    assert rule.locked
    assert [rule.window(count) for count in (127, 129, 129, 129)] == [None, None, None, "lost"]
    rule = LockRule()
    for count in (128, 128, 128, 128):
        rule.window(count)
    assert [rule.window(count) for count in (129, 127, 127, 127)] == [None, None, None, "lost"]


def test_lock_rule_counts_from_the_value_at_lock():
    rule = LockRule()
    for count in (127, 128, 128, 128):
        rule.window(count)
    assert rule.locked
    counts = [127] + [128] * 5 + [127] + [128] * 5
    assert all(rule.window(count) is None for count in counts)
    assert rule.locked and rule.drift == -2
    assert rule.window(127) == "lost"


def test_lock_rule_loses_a_slow_drift_at_three_from_the_lock_value():
    rule = LockRule()
    for count in (128, 128, 128, 128):
        rule.window(count)
    counts = ([129] + [128] * 5) * 2 + [129]
    results = [rule.window(count) for count in counts]
    assert results[:-1] == [None] * (len(counts) - 1) and results[-1] == "lost"


def test_lock_rule_restarts_its_run_of_windows():
    rule = LockRule()
    results = [rule.window(count) for count in (128, 128, 128, 131, 128, 128, 128, 128)]
    assert results == [None, None, None, None, None, None, None, "locked"]


def test_lock_rule_times_out_after_sixteen_windows():
    rule = LockRule()
    results = [rule.window(130) for _ in range(16)]
    assert results[:15] == [None] * 15 and results[15] == "timed out"


def test_lock_rule_refuses_a_garbled_count():
    with pytest.raises(ValueError):
        LockRule().window(-1)
    with pytest.raises(ValueError):
        LockRule().window(1024)
