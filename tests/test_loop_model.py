import math

import pytest

from model import loop

# a plain second-order loop: C1 negligible, no sampling delay
ICP, KVCO, R2, C2 = 100e-6, 500e6, 4e3, 165e-12
TINY = 1e-20


def analytic_crossing():
    k = ICP * KVCO / loop.DIVIDE_RATIO
    square = (k**2 * R2**2 * C2**2 + math.sqrt(k**4 * R2**4 * C2**4 + 4 * C2**2 * k**2)) / (2 * C2**2)
    return math.sqrt(square) / (2 * math.pi)


def test_crossing_matches_second_order_answer():
    crossing = loop.unity_gain_frequency(ICP, KVCO, R2, TINY, C2, reference_period=0.0)
    assert crossing == pytest.approx(analytic_crossing(), rel=1e-6)


def test_phase_margin_matches_second_order_answer():
    crossing = analytic_crossing()
    expected = math.degrees(math.atan(2 * math.pi * crossing * R2 * C2))
    margin = loop.phase_margin(ICP, KVCO, R2, TINY, C2, reference_period=0.0)
    assert margin == pytest.approx(expected, abs=1e-4)


def test_double_pump_current_moves_the_crossing():
    single = loop.unity_gain_frequency(ICP, KVCO, R2, TINY, C2, reference_period=0.0)
    double = loop.unity_gain_frequency(2 * ICP, KVCO, R2, TINY, C2, reference_period=0.0)
    assert double > 1.5 * single


def test_sampling_delay_takes_phase_away():
    plain = loop.phase_margin(ICP, KVCO, R2, TINY, C2, reference_period=0.0)
    sampled = loop.phase_margin(ICP, KVCO, R2, TINY, C2)
    crossing = loop.unity_gain_frequency(ICP, KVCO, R2, TINY, C2)
    expected_loss = math.degrees(2 * math.pi * crossing * loop.REFERENCE_PERIOD / 2)
    assert plain - sampled == pytest.approx(expected_loss, rel=1e-6)


def test_ripple_capacitor_takes_phase_away():
    without = loop.phase_margin(ICP, KVCO, R2, TINY, C2)
    with_c1 = loop.phase_margin(ICP, KVCO, R2, C2 / 35, C2)
    assert with_c1 < without - 5


def test_resistor_for_bandwidth_round_trip():
    r2 = loop.resistor_for_bandwidth(1.5e6, ICP, KVCO, 4.7e-12, C2)
    assert loop.unity_gain_frequency(ICP, KVCO, r2, 4.7e-12, C2) == pytest.approx(1.5e6, rel=1e-6)


def test_resistor_for_centre_puts_the_two_crossings_either_side():
    points = [(ICP, 4.7e-12), (1.08 * ICP, 4.6e-12)]
    r2 = loop.resistor_for_centre(1.5e6, points, KVCO, C2)
    low, high = (loop.unity_gain_frequency(icp, KVCO, r2, c1, C2) for icp, c1 in points)
    assert math.sqrt(low * high) == pytest.approx(1.5e6, rel=1e-6)
    assert low < 1.5e6 < high
    assert high / low > 1.05


def test_resistor_for_centre_takes_the_points_in_either_order():
    points = [(ICP, 4.7e-12), (1.08 * ICP, 4.6e-12)]
    forward = loop.resistor_for_centre(1.5e6, points, KVCO, C2)
    assert loop.resistor_for_centre(1.5e6, points[::-1], KVCO, C2) == pytest.approx(forward, rel=1e-9)


def test_command_prints_the_centred_resistor(capsys):
    assert loop.main(["--icp", "84e-6", "--kvco", "511e6", "--r2", "4.4e3", "--c1", "4.85e-12", "--c2", "167e-12",
                      "--bandwidth", "1.5e6", "--centre", "90e-6", "4.8e-12"]) == 0
    assert "r2_for_centre_kohm = " in capsys.readouterr().out


def test_command_refuses_a_centre_without_a_bandwidth(capsys):
    assert loop.main(["--icp", "84e-6", "--kvco", "511e6", "--r2", "4.4e3", "--c1", "4.85e-12", "--c2", "167e-12",
                      "--centre", "90e-6", "4.8e-12"]) == 1


def test_command_refuses_a_garbled_centre():
    with pytest.raises(SystemExit):
        loop.main(["--icp", "84e-6", "--kvco", "511e6", "--r2", "4.4e3", "--c1", "4.85e-12", "--c2", "167e-12",
                   "--bandwidth", "1.5e6", "--centre", "90e-6", "x"])


def test_negative_capacitor_fails():
    with pytest.raises(ValueError):
        loop.unity_gain_frequency(ICP, KVCO, R2, -1e-12, C2)


def test_command_prints_both_figures(capsys):
    assert loop.main(["--icp", "1e-4", "--kvco", "5e8", "--r2", "4e3", "--c1", "4.7e-12", "--c2", "1.65e-10"]) == 0
    printed = capsys.readouterr().out
    assert "bandwidth_mhz = " in printed and "phase_margin_deg = " in printed


def test_command_refuses_a_garbled_value():
    with pytest.raises(SystemExit):
        loop.main(["--icp", "abc", "--kvco", "5e8", "--r2", "4e3", "--c1", "4.7e-12", "--c2", "1.65e-10"])


def test_command_refuses_a_missing_value():
    with pytest.raises(SystemExit):
        loop.main(["--icp", "1e-4", "--kvco", "5e8", "--r2", "4e3", "--c1", "4.7e-12"])


def test_command_fails_on_a_zero_gain(capsys):
    assert loop.main(["--icp", "0", "--kvco", "5e8", "--r2", "4e3", "--c1", "4.7e-12", "--c2", "1.65e-10"]) == 1


def test_command_names_the_figures_by_label(capsys):
    assert loop.main(["--icp", "1e-4", "--kvco", "5e8", "--r2", "4e3", "--c1", "4.7e-12", "--c2", "1.65e-10",
                      "--label", "cold"]) == 0
    printed = capsys.readouterr().out
    assert "bandwidth_cold_mhz = " in printed and "phase_margin_cold_deg = " in printed
    assert "bandwidth_mhz" not in printed


def test_command_refuses_a_label_that_is_no_name(capsys):
    assert loop.main(["--icp", "1e-4", "--kvco", "5e8", "--r2", "4e3", "--c1", "4.7e-12", "--c2", "1.65e-10",
                      "--label", "cold end"]) == 1
