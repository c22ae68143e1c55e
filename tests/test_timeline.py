import math

import pytest

from model import plant, timeline

VDD = 1.8
LSB = 31.25e-12
FILTER = dict(r2=3.9e3, c1=4.7e-12, c2=165e-12)


def device(kind="typical", temperature=-40.0, pump_current=100e-6, **options):
    curves = plant.formula_curves(kind, vdd=VDD, **options)
    return plant.Plant(curves, pump_current=pump_current, vdd=VDD, temperature=temperature, **FILTER)


def search_with(frequencies):
    search = timeline.Search(list(range(16)))
    probes = []
    done = False
    while not done:
        probes.append(search.probe)
        done = search.record(int(128 * frequencies[search.probe] / 1e9))
    return search.choice(), probes


def test_search_ends_on_band_15_when_every_band_is_fast():
    (band, count), probes = search_with([1.5e9 / 1.02**b for b in range(16)])
    assert probes == [8, 12, 14, 15]
    assert band == 15


def test_search_ends_on_band_0_when_every_band_is_slow():
    (band, count), probes = search_with([0.95e9 / 1.06**b for b in range(16)])
    assert probes[-1] == 0
    assert band == 0


@pytest.mark.parametrize("nearer", ["fast", "slow"])
def test_search_keeps_the_nearer_side_of_its_bracket(nearer):
    # bands 5 and 6 bracket 1.0 GHz, with the nearer one swapped between cases
    frequencies = [1.3e9 / 1.06**b for b in range(16)]
    frequencies[5], frequencies[6] = (1.01e9, 0.96e9) if nearer == "fast" else (1.04e9, 0.99e9)
    (band, count), _ = search_with(frequencies)
    assert band == (5 if nearer == "fast" else 6)


def test_search_counts_the_band_it_chose():
    (band, count), _ = search_with([1.3e9 / 1.06**b for b in range(16)])
    assert count == int(128 * 1.3 / 1.06**band)


def test_cold_start_locks_on_the_nearest_band():
    controller, lock_time = timeline.cold_start(device())
    assert controller.locked and controller.band == 6
    probes = 4
    shortest = (timeline.PRESET_WAIT + (probes + timeline.LOCK_WINDOWS) * timeline.WINDOW) * 20e-9
    assert shortest <= lock_time < shortest + 4 * timeline.WINDOW * 20e-9


def test_search_fails_and_retries_when_no_band_reaches():
    controller, lock_time = timeline.cold_start(device("unreachable"))
    assert controller.state == "failed" and controller.search_fail
    assert controller.tries == timeline.RETRIES + 1
    assert math.isinf(lock_time)


def test_band_that_cannot_reach_times_out():
    controller, lock_time = timeline.cold_start(device("short_reach"))
    assert not controller.search_fail
    assert controller.state == "failed" and controller.tries == timeline.RETRIES + 1
    assert math.isinf(lock_time)


def test_ring_fast_at_the_control_limit_loses_lock():
    controller, _ = timeline.cold_start(device("limit_fast"), rerun_search=False)
    assert controller.locked
    low, _ = controller.device.window
    controller.device.v1 = controller.device.v2 = low
    counts = []
    edges = 0
    for cycle in range(1, 8 * timeline.WINDOW):
        edges += len(controller.step(temperature=125.0).fdiv1_rises)
        if cycle % timeline.WINDOW == 0:
            counts.append(edges)
            edges = 0
        if controller.losses:
            break
    assert controller.losses == 1
    assert 3 * timeline.WINDOW < cycle <= 5 * timeline.WINDOW
    assert all(abs(count - timeline.WINDOW) <= 1 for count in counts)


def test_ramp_headroom_follows_the_lock_voltage():
    plant_device = device(drift=-0.06)
    controller, _ = timeline.cold_start(plant_device)
    result = timeline.ramp(controller, -40.0, 125.0, duration=2e-4)
    curves = plant_device.curves
    low, high = plant.window(VDD)
    cold = curves.control_voltage(controller.band, 1e9, -40.0)
    hot = curves.control_voltage(controller.band, 1e9, 125.0)
    expected = min(min(cold, hot) - low, high - max(cold, hot))
    assert result.slips == 0 and result.losses == 0
    assert expected - 0.03 < result.headroom <= expected
    assert result.lowest == pytest.approx(min(cold, hot), abs=0.03)
    assert result.highest == pytest.approx(max(cold, hot), abs=0.03)


def test_ramp_headroom_is_taken_against_a_measured_window():
    # the same ramp against the plan's window and a window 0.1 V narrower at
    # the low edge and 0.2 V at the high edge
    results = []
    for window in (None, (plant.WINDOW_LOW + 0.1, VDD - plant.WINDOW_HEADROOM - 0.2)):
        curves = plant.formula_curves("typical", vdd=VDD, drift=-0.06)
        device_at = plant.Plant(curves, pump_current=100e-6, vdd=VDD, temperature=-40.0,
                                control_window=window, **FILTER)
        controller, _ = timeline.cold_start(device_at)
        results.append(timeline.ramp(controller, -40.0, 125.0, duration=2e-4))
    plan, measured = results
    low_side = plan.lowest - plant.WINDOW_LOW
    high_side = VDD - plant.WINDOW_HEADROOM - plan.highest
    expected = min(low_side - 0.1, high_side - 0.2)
    assert measured.headroom == pytest.approx(expected, abs=0.03)
    assert measured.headroom < plan.headroom - 0.05


@pytest.mark.parametrize("edges", [(1.0, 0.5), (-0.1, 1.2), (0.5, 1.9), (0.5, math.nan)])
def test_a_window_outside_the_supply_or_reversed_is_refused(edges):
    with pytest.raises(ValueError):
        plant.checked_window(edges, VDD)


def test_main_prints_the_window_it_judges_against(tmp_path, capsys):
    curves = tmp_path / "curves.csv"
    plant.write_curves(curves, plant.formula_curves(drift=-0.06))
    arguments = ["--curves", str(curves), "--icp-cold", "1e-4", "--icp-hot", "1e-4", "--r2", "3.9e3",
                 "--c1", "4.7e-12", "--c2", "1.65e-10", "--vdd", "1.8", "--ramp-time", "2e-4"]
    assert timeline.main(arguments + ["--window", "0.35", "1.40"]) == 0
    output = capsys.readouterr().out
    assert "the measured control window, 0.350 to 1.400 V" in output
    assert timeline.main(arguments + ["--window", "1.40", "0.35"]) == 1


def test_ramp_past_the_window_counts_slips_and_goes_negative():
    controller, _ = timeline.cold_start(device(drift=-0.3))
    result = timeline.ramp(controller, -40.0, 125.0, duration=2e-4)
    assert result.headroom < 0
    assert result.slips > 0 and result.losses > 0


def test_worst_ramp_takes_the_worst_in_either_order():
    first = timeline.RampResult(0.2, 0, 0, 5e-12, 0.7, 1.1)
    second = timeline.RampResult(0.1, 2, 1, 3e-12, 0.6, 1.0)
    for order in ((first, second), (second, first)):
        worst = timeline.worst_ramp(order)
        assert worst.headroom == 0.1 and worst.slips == 2 and worst.losses == 1
        assert worst.phase_error == 5e-12 and worst.lowest == 0.6 and worst.highest == 1.1


def test_code_walk_through_the_wrap_settles_on_the_phase_equation():
    controller, _ = timeline.cold_start(device())
    losses, lead = timeline.code_walk(controller, [23, 16, 19])
    assert losses == 0
    assert lead == pytest.approx(plant.locked_lead(2, 3, 7), abs=0.1 * LSB)
    assert controller.code == 19


def test_main_rejects_missing_and_one_ended_curves(tmp_path, capsys):
    arguments = ["--icp-cold", "1e-4", "--icp-hot", "1e-4", "--r2", "3.9e3", "--c1", "4.7e-12",
                 "--c2", "1.65e-10", "--vdd", "1.8"]
    assert timeline.main(["--curves", str(tmp_path / "absent.csv")] + arguments) == 1
    one_end = tmp_path / "cold.csv"
    plant.write_curves(one_end, plant.formula_curves(temperatures=(-40.0,)))
    assert timeline.main(["--curves", str(one_end)] + arguments) == 1
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("temp_c,band,vctrl_v,frequency_hz\n-40,0,0.5,fast\n")
    assert timeline.main(["--curves", str(garbled)] + arguments) == 1
    assert "timeline:" in capsys.readouterr().err


def test_curves_of_nearby_bands_search_like_the_full_set():
    full = device()
    rows = [(t, b, v, f) for b in range(4, 9) for t in (-40.0, 125.0)
            for v, f in zip(*full.curves.curve(b, t))]
    nearby = plant.Plant(plant.TuningCurves(rows), vdd=VDD, temperature=-40.0, **FILTER)
    controller_full, time_full = timeline.cold_start(full)
    controller_nearby, time_nearby = timeline.cold_start(nearby)
    assert controller_nearby.band == controller_full.band
    assert time_nearby == time_full


def test_main_prints_the_ramp_figures(tmp_path, capsys):
    path = tmp_path / "curves.csv"
    plant.write_curves(path, plant.formula_curves(vdd=VDD))
    assert timeline.main(["--curves", str(path), "--icp-cold", "8e-5", "--icp-hot", "1.2e-4", "--r2", "3.9e3",
                          "--c1", "4.7e-12", "--c2", "1.65e-10", "--vdd", "1.8", "--ramp-time", "1e-4",
                          "--run", "test run"]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        else:
            assert line.startswith("time model:") and "model" in line
    assert figures["ramp_unlocks"] == 0 and figures["code_walk_losses"] == 0
    assert 200 < figures["ramp_headroom_mv"] < 450
    assert 25 < figures["cold_start_lock_us"] < 60
