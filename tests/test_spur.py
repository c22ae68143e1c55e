import math

import numpy as np
import pytest

from model import spur

PERIOD = 20e-9
KVCO, R2, C1, C2 = 500e6, 3.9e3, 4.7e-12, 165e-12


def grid(points=20001, periods=1):
    return np.linspace(0.0, periods * PERIOD, points)


def idac_period(idac, edge, width=0.3e-9, points=40001):
    """IDAC current all period, its charge returned by one down pulse at edge."""
    times = grid(points)
    current = np.full_like(times, idac)
    pulse = (times >= edge) & (times < edge + width)
    current[pulse] -= idac * PERIOD / width
    return times, current


def test_fundamental_of_a_cosine_is_its_amplitude_and_phase():
    times = grid()
    current = 3e-6 * np.cos(2 * np.pi * times / PERIOD + 0.4)
    coefficient = spur.fundamental(times, current, 0.0)
    assert abs(coefficient) == pytest.approx(3e-6, rel=1e-6)
    assert np.angle(coefficient) == pytest.approx(0.4, abs=1e-5)


def test_fundamental_ignores_a_constant():
    times = grid()
    assert abs(spur.fundamental(times, np.full_like(times, 5e-6), 0.0)) < 1e-15


def test_idac_returned_in_a_short_pulse_gives_twice_the_idac():
    times, current = idac_period(1.1e-6, 6e-9)
    assert abs(spur.fundamental(times, current, 0.0)) == pytest.approx(2.2e-6, rel=0.01)


def test_fundamental_is_the_same_from_any_start():
    times, current = idac_period(1e-6, 6e-9, points=40001)
    times = np.concatenate((times, times[1:] + PERIOD))
    current = np.concatenate((current, current[1:]))
    first = abs(spur.fundamental(times, current, 0.0))
    later = abs(spur.fundamental(times, current, 7.3e-9))
    assert later == pytest.approx(first, rel=1e-3)


def test_quiet_fill_stands_for_the_end_of_the_period():
    times, current = idac_period(1e-6, 6e-9)
    whole = spur.fundamental(times, current, 0.0)
    filled = spur.filled_fundamental(times, current, 0.0, PERIOD - 0.6e-9, 1e-6)
    short = spur.fundamental(times, current, 0.0, PERIOD, PERIOD - 0.6e-9)
    assert abs(filled - whole) < 1e-4 * abs(whole)
    assert abs(short - whole) > 1e-2 * abs(whole)


def test_window_longer_than_a_period_fails():
    times, current = idac_period(1e-6, 6e-9)
    with pytest.raises(ValueError, match="inside one period"):
        spur.filled_fundamental(times, current, 0.0, 1.5 * PERIOD, 1e-6)


def test_residual_charge_is_removed_at_the_edge():
    edge, width = 6e-9, 0.3e-9
    times, locked = idac_period(1e-6, edge, width)
    residual = 2e-15
    off_lock = locked.copy()
    off_lock[(times >= edge) & (times < edge + width)] += residual / width
    coefficient = spur.fundamental(times, off_lock, 0.0)
    corrected = spur.locked_fundamental(coefficient, residual, edge + width / 2)
    assert abs(corrected) == pytest.approx(abs(spur.fundamental(times, locked, 0.0)), rel=1e-3)
    assert abs(coefficient) != pytest.approx(abs(corrected), rel=1e-3)


def test_spur_matches_the_hand_formula():
    omega = 2 * math.pi / PERIOD
    impedance = 1 / abs(1j * omega * C1 + 1 / (R2 + 1 / (1j * omega * C2)))
    expected = 20 * math.log10(KVCO * 2.2e-6 * impedance * PERIOD / 2)
    assert spur.spur_dbc(2.2e-6, KVCO, R2, C1, C2) == pytest.approx(expected, abs=1e-6)
    assert -44 < expected < -41


def test_twice_the_current_is_six_db_more():
    low = spur.spur_dbc(1e-6, KVCO, R2, C1, C2)
    high = spur.spur_dbc(2e-6, KVCO, R2, C1, C2)
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("spurs", [{7: -40.0, 31: -38.0}, {31: -38.0, 7: -40.0}])
def test_worst_code_in_either_order(spurs):
    assert spur.worst(spurs) == (31, -38.0)


def test_code_spurs_pick_the_code_with_more_idac():
    low_times, low = idac_period(0.5e-6, 6e-9)
    high_times, high = idac_period(1.0e-6, 6e-9)
    times = np.concatenate((low_times, high_times[1:] + PERIOD))
    current = np.concatenate((low, high[1:]))
    windows = [(3, 0.0, PERIOD, 6e-9, 0.0, 0.5e-6), (7, PERIOD, 2 * PERIOD, PERIOD + 6e-9, 0.0, 1e-6)]
    spurs = spur.code_spurs(times, current, windows, KVCO, R2, C1, C2)
    assert spur.worst(spurs)[0] == 7
    assert spurs[7] - spurs[3] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_window_outside_the_data_fails():
    times, current = idac_period(1e-6, 6e-9)
    with pytest.raises(ValueError, match="outside the data"):
        spur.fundamental(times, current, 5e-9)


def test_negative_gain_fails():
    with pytest.raises(ValueError, match="kvco"):
        spur.spur_dbc(1e-6, -KVCO, R2, C1, C2)


def test_garbled_windows_fail(tmp_path):
    path = tmp_path / "windows.txt"
    path.write_text("7 0 2e-8 6e-9 0\n")
    with pytest.raises(ValueError, match="six fields"):
        spur.read_windows(str(path))
    path.write_text("7 0 2e-8 6e-9 x 1e-6\n")
    with pytest.raises(ValueError):
        spur.read_windows(str(path))


def test_empty_windows_fail(tmp_path):
    path = tmp_path / "windows.txt"
    path.write_text("\n")
    with pytest.raises(ValueError, match="no windows"):
        spur.read_windows(str(path))


def test_missing_waveform_fails_the_command(tmp_path, capsys):
    windows = tmp_path / "windows.txt"
    windows.write_text("7 0 2e-8 6e-9 0 1e-6\n")
    status = spur.main(["--kvco", "5e8", "--r2", "3900", "--c1", "4.7e-12", "--c2", "1.65e-10",
                        "--waveform", str(tmp_path / "none.dat"), "--windows", str(windows)])
    assert status == 1
    assert "spur:" in capsys.readouterr().err


def test_command_prints_the_worst_code(tmp_path, capsys):
    times, current = idac_period(1.1e-6, 6e-9)
    waveform = tmp_path / "pump.dat"
    np.savetxt(waveform, np.column_stack((times, current)), header="time i(vhold)", comments="")
    windows = tmp_path / "windows.txt"
    windows.write_text(f"7 0 {PERIOD} 6e-9 0 1.1e-6\n")
    status = spur.main(["--kvco", "5e8", "--r2", "3900", "--c1", "4.7e-12", "--c2", "1.65e-10",
                        "--waveform", str(waveform), "--windows", str(windows), "--name", "spur_cold_dbc"])
    output = capsys.readouterr().out
    assert status == 0
    assert "spur_cold_dbc = -4" in output
    assert "spur_cold_code = 7" in output
