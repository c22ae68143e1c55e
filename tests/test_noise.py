import pathlib

import numpy as np
import pytest

from model import noise
from model.loop import unity_gain_frequency

CASES = pathlib.Path(__file__).parent / "cases"
LOOP = dict(icp=100e-6, kvco=500e6, r2=3.9e3, c1=4.7e-12, c2=165e-12)


# ngspice output

def test_raw_file_gives_each_device_flicker_and_thermal():
    frequency, vectors = noise.read_raw(CASES / "noise_two_devices.txt")
    spectra = noise.device_spectra(vectors)
    assert list(frequency) == [1e3, 1e6]
    assert sorted(spectra) == ["xa.msky130_fd_pr__nfet_01v8", "xb.x0.rbody"]
    flicker, thermal = spectra["xa.msky130_fd_pr__nfet_01v8"]
    assert flicker == pytest.approx([4e-20, 0.04e-20])
    assert thermal == pytest.approx([1e-20, 1e-20])
    flicker, thermal = spectra["xb.x0.rbody"]
    assert flicker == pytest.approx([0, 0])
    assert thermal == pytest.approx([2e-21, 2e-21])


@pytest.mark.parametrize("name, message", [
    ("noise_garbled.txt", "not a number"),
    ("noise_truncated.txt", "holds"),
    ("no_such_file.txt", "no noise file"),
])
def test_broken_raw_file_fails(name, message):
    with pytest.raises((ValueError, OSError), match=message):
        noise.read_raw(CASES / name)


def test_negative_device_noise_fails():
    with pytest.raises(ValueError, match="negative"):
        noise.read_spectra(CASES / "noise_negative.txt")


# integration

def test_white_noise_integrates_to_closed_form():
    offset = np.geomspace(10e3, 25e6, 4000)
    density = np.full_like(offset, 1e-12)
    expected = np.sqrt(1e-12 * (25e6 - 10e3)) / (2 * np.pi * 1e9)
    assert noise.rms_jitter(offset, density) == pytest.approx(expected, rel=1e-4)


def test_white_noise_through_first_order_low_pass():
    corner = 1e6
    offset = np.geomspace(10e3, 25e6, 20000)
    density = 1e-12 / (1 + (offset / corner) ** 2)
    power = 1e-12 * corner * (np.arctan(25e6 / corner) - np.arctan(10e3 / corner))
    expected = np.sqrt(power) / (2 * np.pi * 1e9)
    assert noise.rms_jitter(offset, density) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("density", [[1e-12, np.nan], [1e-12, -1e-12]])
def test_bad_density_fails(density):
    with pytest.raises(ValueError):
        noise.rms_jitter([1e4, 1e5], density)


# impulse sensitivity

def test_isf_of_known_shape():
    phase = np.arange(64) / 64
    assert noise.isf_coefficients(np.sin(2 * np.pi * phase)) == pytest.approx((0, np.sqrt(0.5)), abs=1e-12)
    assert noise.isf_coefficients(0.5 + np.cos(2 * np.pi * phase)) == pytest.approx((0.5, np.sqrt(0.75)))


def test_isf_with_a_gap_fails():
    with pytest.raises(ValueError):
        noise.isf_coefficients([0.1, np.nan, 0.2, 0.3])


def synthetic_kicks(sensitivity, charge=2e-15, period=1e-9, count=20):
    """A sine oscillator whose phase steps by sensitivity(phase) * charge at each kick."""
    time = np.arange(0, (3 * count + 12) * period, period / 400)
    interval = (3 + 1 / count) * period
    kicks = 5 * period + 0.13 * period + interval * np.arange(count)
    excess = np.zeros_like(time)
    phases = []
    for kick in kicks:
        # the kick lands at the phase of the oscillation as already moved
        phases.append((kick / period + excess[time >= kick][0] / (2 * np.pi)) % 1.0)
        excess[time >= kick] += sensitivity(phases[-1]) * charge
    phases = np.array(phases)
    free = np.sin(2 * np.pi * time / period)
    kicked = np.sin(2 * np.pi * time / period + excess)
    return time, free, kicked, kicks, charge, phases


def test_kicks_recover_a_known_sensitivity():
    def sensitivity(phase):
        return 1e13 * (np.cos(2 * np.pi * phase) + 0.2)

    time, free, kicked, kicks, charge, expected_phases = synthetic_kicks(sensitivity)
    phases, measured, period = noise.kick_sensitivity(time, free, time, kicked, kicks, charge, 0.0)
    assert period == pytest.approx(1e-9, rel=1e-6)
    assert phases == pytest.approx(expected_phases, abs=1e-6)
    assert measured == pytest.approx(sensitivity(expected_phases), rel=0.02, abs=2e11)


def test_kicks_without_enough_run_fail():
    time, free, kicked, kicks, charge, _ = synthetic_kicks(lambda phase: 1e13 * np.sin(2 * np.pi * phase))
    with pytest.raises(ValueError):
        noise.kick_sensitivity(time[:4000], free[:4000], time[:4000], kicked[:4000], kicks, charge, 0.0)


# ring phase noise

def one_node(sensitivity, flicker, thermal, offset):
    points = len(sensitivity)
    spectra = [[{"m1": (flicker, thermal)} for _ in range(points)]]
    return noise.ring_phase_noise(offset, [sensitivity], np.ones((1, points)), spectra, offset)[0]


def test_white_noise_follows_hajimiri():
    offset = np.array([1e5, 1e6, 1e7])
    phase = np.arange(16) / 16
    charge_max = 100e-15
    isf = np.cos(2 * np.pi * phase) + 0.3
    current = 1e-23
    density = one_node(isf / charge_max, np.zeros(3), np.full(3, current), offset)
    rms = np.sqrt(np.mean(isf ** 2))
    expected = 10 * np.log10(rms ** 2 / charge_max ** 2 * current / (2 * (2 * np.pi * offset) ** 2))
    assert noise.single_sideband_dbc(density) == pytest.approx(expected, abs=1e-9)


def test_flicker_reaches_the_phase_through_c0():
    offset = np.array([1e5, 1e6, 1e7])
    phase = np.arange(16) / 16
    charge_max = 100e-15
    c0 = 0.4
    isf = c0 / 2 + np.cos(2 * np.pi * phase)
    flicker = 1e-17 / offset
    density = one_node(isf / charge_max, flicker, np.zeros(3), offset)
    expected = 10 * np.log10(c0 ** 2 / charge_max ** 2 * flicker / (8 * (2 * np.pi * offset) ** 2))
    assert noise.single_sideband_dbc(density) == pytest.approx(expected, abs=1e-9)
    assert np.all(one_node(np.cos(2 * np.pi * phase), flicker, np.zeros(3), offset) < 1e-30)


def test_shared_bias_noise_adds_coherently_with_the_node_current():
    offset = np.array([1e6])
    phase = np.arange(16) / 16
    isf = np.array([np.cos(2 * np.pi * phase), np.cos(2 * np.pi * (phase - 0.5))])
    signs = np.sign(isf)
    flicker = np.array([1e-20])
    spectra = [[{"bias": (flicker, np.zeros(1))} for _ in phase] for _ in range(2)]
    density, _ = noise.ring_phase_noise(offset, isf, signs, spectra, offset)
    amplitude = 2 * np.mean(np.abs(np.cos(2 * np.pi * phase))) * np.sqrt(flicker)
    assert density == pytest.approx(amplitude ** 2 / (2 * np.pi * offset) ** 2)

    local = [[{"stage": (flicker, np.zeros(1))} for _ in phase], [{} for _ in phase]]
    alone, _ = noise.ring_phase_noise(offset, isf, signs, local, offset)
    assert alone[0] < 1e-3 * density[0]


# loop, pump and edges

def test_transfers_at_their_limits():
    crossing = unity_gain_frequency(**LOOP)
    low, high = np.array([crossing / 1000]), np.array([crossing * 100])
    assert noise.oscillator_transfer(low, **LOOP)[0] < 1e-4
    assert noise.oscillator_transfer(high, **LOOP)[0] == pytest.approx(1, abs=0.01)
    assert noise.reference_transfer(low, **LOOP)[0] == pytest.approx(1, abs=1e-3)
    # in band a pump current reads as 2 pi N / I_CP of output phase
    in_band = noise.pump_transfer(np.array([crossing / 100]), **LOOP)[0]
    assert in_band == pytest.approx((2 * np.pi * 20 / LOOP["icp"]) ** 2, rel=0.02)


def test_pump_noise_by_duty():
    offset = np.array([1e6])
    white = {"xpump.xidac0.xsrc": (np.zeros(1), np.array([4e-24]))}
    states = [(1e-6, white), (0.9e-6, white), (-99e-6, white)]
    by_device, down_time = noise.pump_current_noise(offset, states, offset)
    assert down_time == pytest.approx((1e-6 * (20e-9 - 0.45e-9) + 0.9e-6 * 0.45e-9) / 100e-6)
    assert by_device["xpump.xidac0.xsrc"] == pytest.approx([4e-24])

    # a shared device scales every current, so its flicker cancels in lock
    shared = {"xbias.xm1": (np.array([1e-22]), np.zeros(1))}
    scaled = [(current, {"xbias.xm1": (np.array([1e-22 * (current / 1e-6) ** 2]), np.zeros(1))})
              for current, _ in states]
    by_device, _ = noise.pump_current_noise(offset, scaled, offset)
    assert by_device["xbias.xm1"][0] < 1e-3 * shared["xbias.xm1"][0][0]


def test_pump_without_a_sink_fails():
    spectra = {"xpump.xunit0.xnsrc": (np.zeros(1), np.ones(1))}
    with pytest.raises(ValueError, match="not a source and a sink"):
        noise.pump_current_noise(np.array([1e6]), [(1e-6, spectra), (1e-6, spectra), (1e-6, spectra)],
                                 np.array([1e6]))


def test_edge_noise_of_a_white_stage():
    offset = np.array([1e6])
    spectra = {"m1": (np.zeros(1), np.array([1e-23]))}
    current, capacitance = 500e-6, 20e-15
    delay = capacitance * 0.9 / current
    expected = 1e-23 * delay / (current ** 2 * 50e6)
    assert noise.edge_time_noise(offset, -current, capacitance, spectra, offset, 1.8) == pytest.approx([expected])
    with pytest.raises(ValueError):
        noise.edge_time_noise(offset, 0.0, capacitance, spectra, offset, 1.8)


def test_missing_run_fails(tmp_path):
    assert noise.main(["jitter", str(tmp_path), "--supply", "1.8", "--icp", "1e-4", "--kvco", "5e8",
                       "--r2", "3900", "--c1", "4.7e-12", "--c2", "1.65e-10"]) == 1


def test_phase_noise_plot(tmp_path):
    from model import plots

    offset = np.geomspace(1e4, 25e6, 50)
    sources = {name: np.full_like(offset, 1e-12) for name in noise.SOURCES}
    table = tmp_path / "phase_noise.txt"
    noise.write_table(table, offset, sources, 1e-3 / offset ** 2)
    plots.phase_noise(table, tmp_path / "phase_noise.png")
    assert (tmp_path / "phase_noise.png").stat().st_size > 1000

    table.write_text(table.read_text().replace("1.000000e-12", "one", 1))
    with pytest.raises(ValueError):
        plots.phase_noise(table, tmp_path / "garbled.png")
