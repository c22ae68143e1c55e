import math
import pathlib

import numpy as np
import pytest

from model import datasheet, spur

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


# supply ripple

CASES = pathlib.Path(__file__).parent / "cases"
VALUES = CASES / "ripple_values.csv"


def test_allowance_with_the_pump_at_typical_is_1_8_mv():
    # ring -24.2 dBc at 10 mV and pump -43.5 dBc leave 1.80 mV
    assert spur.ripple_allowance(-24.2, 10.0, -43.5) == pytest.approx(1.800, abs=0.002)


def test_allowance_alone_is_the_ripple_that_meets_the_limit():
    assert spur.ripple_allowance(-24.2, 10.0, -200.0) == pytest.approx(10 * 10 ** (-10.8 / 20), rel=1e-6)


def test_allowance_takes_the_sum_of_amplitudes():
    allowance = spur.ripple_allowance(-25.5, 10.0, -40.8)
    ring = -25.5 + 20 * math.log10(allowance / 10.0)
    assert spur.combined_dbc(ring, -40.8) == pytest.approx(-35.0, abs=1e-9)
    assert 10 ** (ring / 20) + 10 ** (-40.8 / 20) == pytest.approx(10 ** (-35 / 20), rel=1e-9)


def test_equal_spurs_in_phase_are_six_db_up():
    assert spur.combined_dbc(-41.0, -41.0) == pytest.approx(-41.0 + 20 * math.log10(2), abs=1e-9)


def test_combined_spur_of_the_filtered_ring():
    assert spur.combined_dbc(-46.5, -40.77) == pytest.approx(-37.15, abs=0.01)
    assert spur.combined_dbc(-40.77, -46.5) == spur.combined_dbc(-46.5, -40.77)


@pytest.mark.parametrize("pump", [-34.0, -35.0])
def test_pump_spur_at_or_over_the_limit_allows_no_ripple(pump):
    with pytest.raises(ValueError, match="no ripple"):
        spur.ripple_allowance(-24.2, 10.0, pump)


def test_supply_gain_from_the_sideband():
    # beta = 2 * 10^(-24.2/20) = 0.1233 rad at 10 mV and 50 MHz
    assert spur.supply_gain(-24.2, 0.01) == pytest.approx(616.6e6, rel=1e-3)


def test_phase_shift_of_synchronous_ripple():
    assert spur.ripple_phase_shift(0.6e9, 0.01, 1e9) == pytest.approx(19.10e-12, rel=1e-3)
    shift = spur.ripple_phase_shift(spur.supply_gain(-24.2, 0.01), 0.01, 1e9)
    assert shift == pytest.approx(19.63e-12, rel=1e-3)


def test_phase_shift_is_the_ripple_fit_deviation():
    # edges t + d sin(w t) carry beta = 2 pi f_out d, so d = beta / (2 pi f_out)
    beta = 2 * 10 ** (-24.2 / 20)
    assert spur.ripple_phase_shift(spur.supply_gain(-24.2, 0.01), 0.01, 0.98e9) == pytest.approx(
        beta / (2 * math.pi * 0.98e9), rel=1e-9)


@pytest.mark.parametrize("corner, end, value", [("typical", "hot", -43.5), ("fast", "cold", -40.8)])
def test_pump_spur_takes_the_worse_end(corner, end, value):
    assert spur.pump_spur(VALUES, corner) == (end, value)


def test_pump_spur_missing_at_a_corner_fails():
    with pytest.raises(ValueError, match="no spur_cold or spur_hot at slow_cold"):
        spur.pump_spur(VALUES, "slow_cold")


def test_pump_spur_with_one_end_missing_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("".join(line for line in VALUES.read_text().splitlines(True)
                              if not line.startswith("spur_hot,slow")))
    with pytest.raises(ValueError, match="no spur_hot at slow"):
        spur.pump_spur(values, "slow")


def test_pump_spur_from_a_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        spur.pump_spur(CASES / "datasheet_garbled.csv", "typical")
    with pytest.raises(ValueError, match="no values file"):
        spur.pump_spur(tmp_path / "values.csv", "typical")
    wrong = tmp_path / "wrong.csv"
    wrong.write_text("row,where,value,unit,netlist\nspur_cold,typical,-45,dB,schematic\n"
                     "spur_hot,typical,-44,dBc,schematic\n")
    with pytest.raises(ValueError, match="not dBc"):
        spur.pump_spur(wrong, "typical")


def test_pump_spur_rows_are_the_blocks_bench_figures():
    figures = {spec["name"]: spec["figure"] for spec in datasheet.read_configuration("signoff/goshift.toml")["rows"]}
    assert {figures[row] for row in spur.PUMP_SPUR_ROWS} == {"blocks.spur_cold_dbc", "blocks.spur_hot_dbc"}


def test_allowance_command_prints_its_figures(capsys):
    status = spur.main(["allowance", "--ring-dbc", "-24.2", "--ripple-mv", "10", "--ring-ghz", "1.0",
                        "--pump-dbc", "-43.5"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 0
    assert float(printed["ripple_allowance_mv"]) == pytest.approx(1.800, abs=0.002)
    assert float(printed["ripple_shift_ps"]) == pytest.approx(19.63, abs=0.01)
    assert float(printed["ripple_allowance_shift_ps"]) == pytest.approx(19.63 * 0.18, abs=0.01)
    assert float(printed["ripple_combined_dbc"]) == pytest.approx(-24.2 + 20 * math.log10(1 + 10 ** (-19.3 / 20)),
                                                                  abs=1e-3)


def test_allowance_command_fails_over_the_limit(capsys):
    status = spur.main(["allowance", "--ring-dbc", "-24.2", "--ripple-mv", "10", "--ring-ghz", "1.0",
                        "--pump-dbc", "-34.5"])
    captured = capsys.readouterr()
    assert status == 1
    assert "ripple_allowance_mv" not in captured.out
    assert "no ripple is allowed" in captured.err


def test_allowance_command_refuses_garbled_figures(capsys):
    with pytest.raises(SystemExit):
        spur.main(["allowance", "--ring-dbc", "-24.2x", "--ripple-mv", "10", "--ring-ghz", "1.0",
                   "--pump-dbc", "-43.5"])
    assert spur.main(["allowance", "--ring-dbc", "nan", "--ripple-mv", "10", "--ring-ghz", "1.0",
                      "--pump-dbc", "-43.5"]) == 1
    assert spur.main(["allowance", "--ring-dbc", "-24.2", "--ripple-mv", "0", "--ring-ghz", "1.0",
                      "--pump-dbc", "-43.5"]) == 1


def test_pump_command_reads_the_corner(capsys):
    assert spur.main(["pump", "--values", str(VALUES), "--corner", "fast"]) == 0
    assert "pump_spur_dbc = -40.8" in capsys.readouterr().out
    assert spur.main(["pump", "--values", str(VALUES), "--corner", "crossing"]) == 1
    assert "no spur_cold or spur_hot at crossing" in capsys.readouterr().err
