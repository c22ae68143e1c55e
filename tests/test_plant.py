import math

import pytest

from model import plant

VDD = 1.8
LSB = 31.25e-12


def typical():
    return plant.formula_curves("typical", vdd=VDD)


def locked_plant(curves, band=6, temperature=27.0):
    vctrl = curves.control_voltage(band, 1e9, temperature)
    return plant.Plant(curves, vdd=VDD, vctrl=vctrl, divider_phase=19.5, temperature=temperature)


def run_locked(device, band, coarse, fine, trim, cycles, **options):
    result = None
    for _ in range(cycles):
        result = device.step(band, coarse, fine, trim, False, True, True, True, **options)
    return result


@pytest.mark.parametrize("coarse, fine, trim", [(0, 0, 7), (0, 7, 15), (1, 3, 0), (2, 4, 8), (3, 0, 7),
                                                (3, 7, 15)])
def test_locked_lead_follows_the_phase_equation(coarse, fine, trim):
    curves = typical()
    device = locked_plant(curves)
    result = run_locked(device, 6, coarse, fine, trim, 800)
    assert len(result.fdiv1_rises) == 1
    lead = plant.REFERENCE_PERIOD - result.fdiv1_rises[0]
    expected = (fine * plant.lsb_scale(trim) / 640 * plant.REFERENCE_PERIOD + coarse / 4 * 1e-9)
    assert lead == pytest.approx(expected, abs=0.1 * LSB)
    assert plant.locked_lead(coarse, fine, trim) == pytest.approx(expected, rel=1e-12)


def test_locked_lead_uses_the_corner_pump_current():
    curves = typical()
    device = plant.Plant(curves, pump_current=60e-6, vdd=VDD,
                         vctrl=curves.control_voltage(6, 1e9, 27.0), divider_phase=19.5)
    result = run_locked(device, 6, 1, 5, 7, 1200)
    lead = plant.REFERENCE_PERIOD - result.fdiv1_rises[0]
    assert lead == pytest.approx(plant.locked_lead(1, 5, 7), abs=0.1 * LSB)


def test_trim_scales_the_fine_step():
    assert plant.lsb_scale(0) == pytest.approx(0.76)
    assert plant.lsb_scale(15) == pytest.approx(1.24)
    with pytest.raises(ValueError):
        plant.lsb_scale(16)


@pytest.mark.parametrize("band", [0, 6, 15])
def test_free_running_count_follows_the_curve(band):
    curves = typical()
    device = plant.Plant(curves, vdd=VDD, vctrl=VDD / 2)
    frequency = curves.frequency(band, VDD / 2, 27.0)
    expected = 128 * plant.REFERENCE_PERIOD * frequency / plant.DIVIDE_RATIO
    assert abs(device.count(128, band) - expected) <= 1


def test_count_follows_the_control_voltage_and_temperature():
    curves = plant.formula_curves("typical", vdd=VDD, drift=-0.1)
    cold = plant.Plant(curves, vdd=VDD, vctrl=0.6).count(128, 6, temperature=-40.0, preset=False)
    hot = plant.Plant(curves, vdd=VDD, vctrl=0.6).count(128, 6, temperature=125.0, preset=False)
    expected = 128 * plant.REFERENCE_PERIOD * curves.frequency(6, 0.6, -40.0) / plant.DIVIDE_RATIO
    assert abs(cold - expected) <= 1
    assert abs(hot - 0.9 * expected) <= 1


def test_temperature_is_linear_between_the_ends():
    curves = plant.formula_curves("typical", vdd=VDD, drift=-0.1)
    cold = curves.frequency(3, 1.0, -40.0)
    hot = curves.frequency(3, 1.0, 125.0)
    assert hot == pytest.approx(0.9 * cold)
    assert curves.frequency(3, 1.0, 42.5) == pytest.approx((cold + hot) / 2)
    assert curves.frequency(3, 1.0, 150.0) == pytest.approx(hot)


def test_preset_settles_from_zero_within_the_wait():
    device = plant.Plant(typical(), vdd=VDD, vctrl=0.0)
    for _ in range(512):
        result = device.step(0, 0, 0, 7, True, False, False, True)
    assert result.vctrl == pytest.approx(VDD / 2, abs=2e-3)
    early = plant.Plant(typical(), vdd=VDD, vctrl=0.0)
    for _ in range(20):
        result = early.step(0, 0, 0, 7, True, False, False, True)
    assert result.vctrl < 0.8 * VDD / 2


def test_pump_holds_vctrl_inside_its_window():
    low, high = plant.window(VDD)
    rising = plant.Plant(typical(), vdd=VDD, vctrl=1.2)
    highest = 0.0
    for _ in range(400):
        result = rising.step(6, 2, 7, 7, False, True, True, False)
        highest = max(highest, result.vctrl_high)
    assert highest == pytest.approx(high, abs=1e-3)
    assert result.overshoot == 0.0

    pushed = plant.Plant(typical(), vdd=VDD, vctrl=high - 0.01)
    overshoots = [pushed.step(6, 2, 7, 7, False, True, True, False).overshoot for _ in range(3)]
    assert overshoots[0] > 0

    # a stopped reference leaves dn set in both detectors
    falling = locked_plant(typical())
    lowest = 2.0
    for _ in range(400):
        result = falling.step(6, 2, 0, 7, False, True, True, True, reference_edges=())
        lowest = min(lowest, result.vctrl_low)
    assert result.dn1 and result.dn2
    assert lowest == pytest.approx(low, abs=1e-3)


def test_pumps_idle_while_disabled():
    device = locked_plant(typical())
    start = device.v1
    for _ in range(50):
        result = device.step(6, 3, 7, 7, False, False, True, True)
    assert result.vctrl == pytest.approx(start, abs=1e-9)


def test_detectors_stay_reset_while_disabled():
    device = locked_plant(typical())
    result = device.step(6, 2, 0, 7, False, True, False, True, reference_edges=(0.0, 9e-9))
    assert not (result.up1 or result.dn1 or result.up2 or result.dn2)


def test_extra_reference_edge_leaves_a_detector_active_mid_period():
    device = locked_plant(typical())
    result = run_locked(device, 6, 2, 0, 7, 600)
    assert not (result.up1 or result.dn1 or result.up2 or result.dn2)
    device.step(6, 2, 0, 7, False, True, True, True, reference_edges=(0.0, 10e-9))
    later = [run_locked(device, 6, 2, 0, 7, 1) for _ in range(2)]
    assert all(r.up1 or r.dn1 or r.up2 or r.dn2 for r in later)


def test_pfd_enable_can_rise_inside_the_period():
    device = locked_plant(typical())
    run_locked(device, 6, 2, 0, 7, 600)
    preview = device.preview(6, 2, 0, 7, False, True, False, True)
    fall = preview.fdiv1_falls[0]
    result = device.step(6, 2, 0, 7, False, True, [(0.0, False), (fall, True)], True)
    assert result.fdiv1_falls == pytest.approx(preview.fdiv1_falls)
    assert result.fdiv1_rises[0] > fall
    with pytest.raises(ValueError):
        device.step(6, 2, 0, 7, False, True, [(1e-9, True)], True)


@pytest.mark.parametrize("divider_phase", [16.5, 18.0, 19.5, 19.8])
def test_release_on_the_fall_keeps_every_edge(divider_phase):
    curves = typical()
    vctrl = curves.control_voltage(6, 1e9, 27.0)
    device = plant.Plant(curves, vdd=VDD, vctrl=vctrl, divider_phase=divider_phase, temperature=27.0)
    for _ in range(3):
        device.step(6, 2, 0, 7, False, False, False, True)
    preview = device.preview(6, 2, 0, 7, False, True, False, True)
    fall = preview.fdiv1_falls[0]
    result = device.step(6, 2, 0, 7, False, True, [(0.0, False), (fall, True)], True)
    assert result.fdiv1_rises == pytest.approx(preview.fdiv1_rises)
    assert result.fdiv1_falls == pytest.approx([fall])
    assert result.fdiv2_rises == pytest.approx(preview.fdiv2_rises)


@pytest.mark.parametrize("kind", plant.FORMULA_KINDS)
def test_formula_curves_give_each_case(kind):
    curves = plant.formula_curves(kind, vdd=VDD)
    low, high = plant.window(VDD)
    cold = curves.temperatures()[0]
    counts = [128 * curves.frequency(band, VDD / 2, cold) / 1e9 for band in range(16)]
    reach = [curves.frequency(band, high, cold) for band in range(16)]
    assert counts == sorted(counts, reverse=True)
    assert all(0.05 < 1 - counts[band + 1] / counts[band] < 0.065 for band in range(15))
    if kind == "all_fast":
        assert min(counts) > 128 and 107 <= counts[15] <= 154
        assert curves.frequency(15, low, cold) < 1e9
    elif kind == "all_slow":
        assert max(counts) < 128 and 107 <= counts[0] and reach[0] > 1e9
    elif kind == "band0_fast":
        assert counts[0] > 128 > counts[1]
    elif kind == "unreachable":
        assert max(counts) < 107
    elif kind == "short_reach":
        assert 107 <= counts[0] < 128 and max(reach) < 1e9
    elif kind == "limit_fast":
        chosen = min(range(16), key=lambda band: abs(counts[band] - 128))
        assert curves.frequency(chosen, low, 125.0) == pytest.approx(1.005e9)
    else:
        assert counts[6] > 128 > counts[7]


def test_curve_file_round_trip(tmp_path):
    path = tmp_path / "curves.csv"
    plant.write_curves(path, typical(), comment="formula curves")
    loaded = plant.load_curves(path)
    assert loaded.bands == list(range(16))
    assert loaded.frequency(4, 1.0, 27.0) == pytest.approx(typical().frequency(4, 1.0, 27.0), rel=1e-8)


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(OSError):
        plant.load_curves(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", [
    "",
    "# comment only\n",
    "temp_c,band,vctrl_v\n27,0,0.5\n",
    "temp_c,band,vctrl_v,frequency_hz\n27,0,0.5,1e9\n27,0,0.9,fast\n",
    "temp_c,band,vctrl_v,frequency_hz\n27,0,0.5,1e9\n27,0,0.9\n",
    "temp_c,band,vctrl_v,frequency_hz\n27,0,0.5,1e9\n",
    "temp_c,band,vctrl_v,frequency_hz\n27,0,0.5,1e9\n27,0,0.9,-1e9\n",
    "temp_c,band,vctrl_v,frequency_hz\n27,0.5,0.5,1e9\n27,0.5,0.9,1.1e9\n",
    "temp_c,band,vctrl_v,frequency_hz\n27,0,0.5,1e9\n27,0,0.9,nan\n",
])
def test_garbled_curve_file_fails(tmp_path, text):
    path = tmp_path / "garbled.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        plant.load_curves(path)


def test_control_voltage_inverts_the_curve():
    curves = typical()
    vctrl = curves.control_voltage(6, 1e9, 27.0)
    assert curves.frequency(6, vctrl, 27.0) == pytest.approx(1e9)
    assert curves.control_voltage(15, 1e9, 27.0) is None
    assert math.isfinite(vctrl)


def test_fdiv3_trails_fdiv1_by_two_vco_periods():
    device = locked_plant(typical())
    result = run_locked(device, 6, 2, 0, 7, 600)
    later = device.step(6, 2, 0, 7, False, True, True, True)
    rises = result.fdiv1_rises + [rise + plant.REFERENCE_PERIOD for rise in later.fdiv1_rises]
    threes = result.fdiv3_rises + [rise + plant.REFERENCE_PERIOD for rise in later.fdiv3_rises]
    falls = result.fdiv1_falls + [fall + plant.REFERENCE_PERIOD for fall in later.fdiv1_falls]
    three_falls = result.fdiv3_falls + [fall + plant.REFERENCE_PERIOD for fall in later.fdiv3_falls]
    # each fdiv3 edge is the first one after its fdiv1 edge
    for first, third in ((rises[0], next(t for t in threes if t > rises[0])),
                         (falls[0], next(t for t in three_falls if t > falls[0]))):
        assert third - first == pytest.approx(2e-9, abs=2e-12)
    two = next(t for t in result.fdiv2_rises + [r + plant.REFERENCE_PERIOD for r in later.fdiv2_rises]
               if t > rises[0])
    assert two - rises[0] == pytest.approx(1e-9, abs=2e-12)


def test_detector_changes_in_lock_are_reset_pulses():
    device = locked_plant(typical())
    result = run_locked(device, 6, 2, 0, 7, 600)
    changes = result.detector_changes
    assert changes[0][0] == 0.0
    assert all(later[0] > earlier[0] for earlier, later in zip(changes, changes[1:]))
    assert all(later[1] != earlier[1] for earlier, later in zip(changes, changes[1:]))
    # code 16 leads by 0.5 ns, so dn1 is set before the reference and every output ends within
    # a VCO period and a reset of it
    assert changes[-1][1] == (False, True, False, False)
    quiet = [time for time, levels in changes if not any(levels)]
    assert quiet and max(time for time, levels in changes[:-1]) < 1e-9 + plant.RESET_DELAY + 1e-12
    assert changes[-1][0] == pytest.approx(plant.REFERENCE_PERIOD - 0.5e-9, abs=20e-12)


def test_detector_changes_follow_an_extra_edge():
    device = locked_plant(typical())
    run_locked(device, 6, 2, 0, 7, 600)
    result = device.step(6, 2, 0, 7, False, True, True, True, reference_edges=(0.0, 12e-9))
    # the extra edge sets both up outputs at 12 ns, with no fdiv edge before the next period
    at_extra = [levels for time, levels in result.detector_changes if time == pytest.approx(12e-9)]
    assert at_extra == [(True, False, True, False)]
