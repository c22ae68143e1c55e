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
    assert flicker == pytest.approx([4e-20, 0.04e-20], rel=1e-6, abs=0)
    assert thermal == pytest.approx([1e-20, 1e-20], rel=1e-6, abs=0)
    flicker, thermal = spectra["xb.x0.rbody"]
    assert flicker == pytest.approx([0, 0], abs=1e-30)
    assert thermal == pytest.approx([2e-21, 2e-21], rel=1e-6, abs=0)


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
    assert period == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert phases == pytest.approx(expected_phases, abs=1e-6)
    assert measured == pytest.approx(sensitivity(expected_phases), rel=0.02, abs=2e11)


def test_kicks_without_enough_run_fail():
    time, free, kicked, kicks, charge, _ = synthetic_kicks(lambda phase: 1e13 * np.sin(2 * np.pi * phase))
    with pytest.raises(ValueError):
        noise.kick_sensitivity(time[:4000], free[:4000], time[:4000], kicked[:4000], kicks, charge, 0.0)


# ring phase noise

RING_SWEEP = np.geomspace(1e3, 10e9, 300)
FINE = np.arange(256) / 256
SLOT = np.round(FINE * 16).astype(int) % 16


def one_node(isf, flicker, thermal, offset):
    spectra = [[{"m1": (flicker, thermal)} for _ in range(16)]]
    return noise.ring_phase_noise(offset, [isf], np.ones((1, 16)), spectra, RING_SWEEP, 1e9)[0]


def test_white_noise_follows_hajimiri():
    offset = np.array([1e5, 1e6, 1e7])
    charge_max = 100e-15
    isf = np.cos(2 * np.pi * FINE) + 0.3
    current = 1e-23
    density = one_node(isf / charge_max, np.zeros_like(RING_SWEEP), np.full_like(RING_SWEEP, current), offset)
    rms = np.sqrt(np.mean(isf ** 2))
    expected = 10 * np.log10(rms ** 2 / charge_max ** 2 * current / (2 * (2 * np.pi * offset) ** 2))
    assert noise.single_sideband_dbc(density) == pytest.approx(expected, abs=1e-6)


def test_flicker_reaches_the_phase_through_c0():
    offset = np.array([1e5, 1e6, 1e7])
    charge_max = 100e-15
    c0 = 0.4
    isf = c0 / 2 + np.cos(2 * np.pi * FINE)
    flicker = 1e-17 / RING_SWEEP
    density = one_node(isf / charge_max, flicker, np.zeros_like(RING_SWEEP), offset)
    # the first harmonic brings down the flicker's tail from either side of the carrier
    images = 0.25 * (1e-17 / (1e9 - offset) + 1e-17 / (1e9 + offset))
    expected = 10 * np.log10((c0 ** 2 / 4 * 1e-17 / offset + images) / charge_max ** 2 / (2 * (2 * np.pi * offset) ** 2))
    assert noise.single_sideband_dbc(density) == pytest.approx(expected, abs=0.01)
    assert expected[0] == pytest.approx(10 * np.log10(c0 ** 2 / charge_max ** 2 * 1e-17 / 1e5
                                                      / (8 * (2 * np.pi * 1e5) ** 2)), abs=0.01)
    assert np.all(one_node(np.cos(2 * np.pi * FINE), flicker, np.zeros_like(RING_SWEEP), offset) < 1e-30)


def test_band_limited_noise_keeps_the_isf_mean():
    offset = np.array([1e6])
    isf = 0.2 + np.cos(2 * np.pi * FINE)
    # a 20 MHz pole, far under the carrier
    limited = 1e-22 / (1 + (RING_SWEEP / 20e6) ** 2)
    density = one_node(isf, np.zeros_like(RING_SWEEP), limited, offset)
    expected = 0.2 ** 2 * 1e-22 / (1 + (1e6 / 20e6) ** 2) / (2 * np.pi * offset) ** 2
    assert density == pytest.approx(expected, rel=0.02, abs=0)
    white = one_node(isf, np.zeros_like(RING_SWEEP), np.full_like(RING_SWEEP, 1e-22), offset)
    assert white[0] > 10 * density[0]


def test_shared_bias_noise_adds_coherently_with_the_node_current():
    offset = np.array([1e6])
    isf = np.array([np.cos(2 * np.pi * FINE), np.cos(2 * np.pi * (FINE - 0.5))])
    points = np.arange(16) / 16
    signs = np.sign(np.array([np.cos(2 * np.pi * points), np.cos(2 * np.pi * (points - 0.5))]))
    bias = 1e-20 / (1 + (RING_SWEEP / 100e6) ** 2)
    spectra = [[{"bias": (bias, np.zeros_like(RING_SWEEP))} for _ in points] for _ in range(2)]
    density, _ = noise.ring_phase_noise(offset, isf, signs, spectra, RING_SWEEP, 1e9)
    amplitude = np.mean(np.sum(isf * signs[:, SLOT], axis=0)) * np.sqrt(1e-20)
    assert density == pytest.approx(amplitude ** 2 / (2 * np.pi * offset) ** 2, rel=0.01, abs=0)

    local = [[{"stage": (bias, np.zeros_like(RING_SWEEP))} for _ in points], [{} for _ in points]]
    alone, _ = noise.ring_phase_noise(offset, isf, signs, local, RING_SWEEP, 1e9)
    assert alone[0] < 1e-2 * density[0]


def test_ring_noise_needs_whole_slots():
    spectra = [[{"m1": (np.zeros_like(RING_SWEEP), np.ones_like(RING_SWEEP))} for _ in range(16)]]
    with pytest.raises(ValueError, match="whole number"):
        noise.ring_phase_noise(np.array([1e6]), [np.ones(250)], np.ones((1, 16)), spectra, RING_SWEEP, 1e9)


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


# pump at the lock point

def lock_run(edges, period=20e-9, supply=1.8, step=1e-12):
    """Detector lines with their rising and falling edges in ns, 20 ps ramps, over two periods."""
    time = np.arange(0, 2 * period, step)
    lines = []
    for rise, fall in edges:
        line = np.zeros_like(time)
        for start in (0.0, period):
            line += np.clip((time - start - rise * 1e-9) / 20e-12, 0, 1)
            line -= np.clip((time - start - fall * 1e-9) / 20e-12, 0, 1)
        lines.append(supply * line)
    return time, lines


# up1, dn1, up2, dn2 at code 19: fdiv1 0.6 ns early, pfd1 reset 0.37 ns
# after the reference, fdiv2 0.4 ns late and its reset 0.37 ns after that
LOCK_EDGES = [(10.0, 10.37), (9.4, 10.37), (10.0, 10.77), (10.4, 10.77)]


def test_lock_states_and_their_durations():
    time, lines = lock_run(LOCK_EDGES)
    current = np.where((time % 20e-9 > 9.4e-9) & (time % 20e-9 < 10.0e-9), -10e-6, 0.3e-6)
    plan, charge = noise.lock_states(time, lines, current, 20e-9, 1.8)
    durations = {state: c[0].real * 20e-9 for state, c in plan["coefficients"].items()}
    expected = {0b0010: 0.6e-9, 0b0111: 0.37e-9, 0b0100: 0.03e-9, 0b1100: 0.37e-9}
    expected[0] = 20e-9 - sum(expected.values())
    assert sorted(durations) == sorted(expected)
    for state, duration in expected.items():
        assert durations[state] == pytest.approx(duration, abs=1e-12)
    assert charge == pytest.approx(-10e-6 * 0.6e-9 + 0.3e-6 * 19.4e-9, rel=0.01, abs=0)
    assert noise.state_name(0b0111) == "up1_dn1_up2"
    assert noise.state_name(0) == "idle"


def test_lock_states_see_a_swapped_detector():
    time, lines = lock_run(LOCK_EDGES)
    plan, _ = noise.lock_states(time, [lines[1], lines[0], lines[2], lines[3]], np.zeros_like(time), 20e-9, 1.8)
    assert 0b0001 in plan["states"] and 0b0010 not in plan["states"]


def test_lock_run_with_a_dead_line_fails():
    time, lines = lock_run(LOCK_EDGES)
    lines[3] = np.zeros_like(time)
    with pytest.raises(ValueError, match="dn2 never switches"):
        noise.lock_states(time, lines, np.zeros_like(time), 20e-9, 1.8)
    with pytest.raises(ValueError, match="shorter"):
        noise.lock_states(time[:1000], [line[:1000] for line in lines], np.zeros(1000), 20e-9, 1.8)


def test_lock_waveform_columns(tmp_path):
    path = tmp_path / "pump_lock.dat"
    rows = "\n".join(f"{index * 1e-12:.6e} {index % 2} 0 1 0 {index * 1e-6:.6e}" for index in range(20))
    path.write_text("time v(up1) v(dn1) v(up2) v(dn2) i(vhold)\n" + rows + "\n")
    time, (up1, current) = noise.read_columns(path, ["v(up1)", "i(vhold)"])
    assert time[3] == pytest.approx(3e-12, rel=1e-6, abs=0)
    assert list(up1[:3]) == [0, 1, 0]
    assert current[2] == pytest.approx(2e-6, rel=1e-6, abs=0)
    with pytest.raises(ValueError, match="no column"):
        noise.read_columns(path, ["v(up3)"])
    path.write_text(path.read_text().replace("1.000000e-12", "one", 1))
    with pytest.raises(ValueError, match="not a number"):
        noise.read_columns(path, ["v(up1)"])
    with pytest.raises(OSError):
        noise.read_columns(tmp_path / "none.dat", ["v(up1)"])


def gating(duty, count=20000):
    """One pulse of the given duty at the start of each period."""
    return (np.arange(count) < duty * count).astype(float)


SWEEP = np.geomspace(1e3, 10e9, 300)


def test_white_noise_keeps_its_duty_share():
    offset = np.array([1e5, 1e6, 1e7])
    density = noise.folded_noise(offset, {0: np.full_like(SWEEP, 4e-24)}, noise.fold_plan({0: gating(0.05)}), {0: 1.0},
                                 SWEEP, 50e6)
    assert density == pytest.approx(0.05 * 4e-24, rel=0.01, abs=0)


def test_band_limited_noise_keeps_the_square_of_its_duty():
    offset = np.array([1e4, 1e5])
    # a 100 kHz bias pole, far under the 50 MHz rate
    spectrum = 4e-24 / (1 + (SWEEP / 1e5) ** 2)
    density = noise.folded_noise(offset, {0: spectrum}, noise.fold_plan({0: gating(0.05)}), {0: 1.0}, SWEEP, 50e6)
    expected = 0.05 ** 2 * 4e-24 / (1 + (offset / 1e5) ** 2)
    assert density == pytest.approx(expected, rel=0.01, abs=0)


def test_band_limited_noise_of_opposite_currents_cancels():
    offset = np.array([1e5])
    spectrum = 4e-24 / (1 + (SWEEP / 1e5) ** 2)
    # a quarter of the period at one current and the rest at a third of it the other way
    quarter = gating(0.25)
    rest = gating(1.0) - quarter
    spectra = {0: spectrum, 1: spectrum / 9}
    coefficients = noise.fold_plan({0: quarter, 1: rest})
    opposite = noise.folded_noise(offset, spectra, coefficients, {0: 1.0, 1: -1.0}, SWEEP, 50e6)
    alike = noise.folded_noise(offset, spectra, coefficients, {0: 1.0, 1: 1.0}, SWEEP, 50e6)
    assert opposite[0] < 1e-3 * alike[0]
    assert alike[0] == pytest.approx(0.5 ** 2 * 4e-24 / 2, rel=0.01, abs=0)


def test_unswitched_source_keeps_its_spectrum():
    offset = np.array([1e4, 1e6, 2e7])
    spectrum = 1e-24 * (1 + SWEEP / 1e9) ** 2 + 1e-22 * 1e4 / SWEEP
    coefficients = noise.fold_plan({0: gating(1.0) - gating(0.3), 1: gating(0.3)})
    density = noise.folded_noise(offset, {0: spectrum, 1: spectrum}, coefficients, {0: 1.0, 1: 1.0}, SWEEP, 50e6)
    assert density == pytest.approx(noise.on_grid(SWEEP, spectrum, offset), rel=0.01, abs=0)


def test_short_sweep_fails():
    with pytest.raises(ValueError, match="image"):
        noise.folded_noise(np.array([1e6]), {0: np.ones(3)}, noise.fold_plan({0: gating(0.5)}), {0: 1.0},
                           np.array([1e3, 1e6, 30e6]), 50e6)


def test_pump_noise_signs_by_role():
    offset = np.array([1e5])
    coefficients = noise.fold_plan({0: gating(1.0) - gating(0.25), 1: gating(0.25)})
    currents = {0: 1e-6, 1: -3e-6}

    def scaled(current):
        return (4e-22 * (current / 1e-6) ** 2 / (1 + (SWEEP / 1e5) ** 2), np.zeros_like(SWEEP))

    states = {state: (current, {"xpump.xref.m0": scaled(current), "xpump.xunit0.xpsrc.m0": scaled(current)})
              for state, current in currents.items()}
    roles = {"xpump.xref.m0": "shared", "xpump.xunit0.xpsrc.m0": "unit"}
    by_device = noise.pump_current_noise(offset, states, coefficients, roles, SWEEP)
    # the shared mirror scales both currents, whose charges cancel in lock
    assert by_device["xpump.xref.m0"][0] < 1e-3 * by_device["xpump.xunit0.xpsrc.m0"][0]
    assert by_device["xpump.xunit0.xpsrc.m0"][0] == pytest.approx(1.5 ** 2 * 4e-22 / 2, rel=0.01, abs=0)


def test_pump_without_a_sink_fails():
    spectra = {"xpump.xunit0.xnsrc": (np.zeros_like(SWEEP), np.ones_like(SWEEP))}
    states = {0: (1e-6, spectra), 1: (2e-6, spectra)}
    coefficients = noise.fold_plan({0: gating(0.5), 1: gating(1.0) - gating(0.5)})
    with pytest.raises(ValueError, match="no source and no sink"):
        noise.pump_current_noise(np.array([1e6]), states, coefficients,
                                 {"xpump.xunit0.xnsrc": "unit"}, SWEEP)
    with pytest.raises(ValueError, match="states differ"):
        noise.pump_current_noise(np.array([1e6]), states, noise.fold_plan({0: gating(1.0)}), {"xpump.xunit0.xnsrc": "unit"}, SWEEP)


# device classes

ROOT = pathlib.Path(__file__).parent.parent


@pytest.mark.parametrize("device, role", [
    ("xpump.x1.msky130_fd_pr__nfet_01v8", "idac"),
    ("xpump.x19.msky130_fd_pr__nfet_01v8", "idac"),
    ("xpump.x80.msky130_fd_pr__pfet_01v8", "idac"),
    ("xpump.x20.msky130_fd_pr__pfet_01v8", "unit"),
    ("xpump.x17.msky130_fd_pr__pfet_01v8", "unit"),
    ("xpump.x29.x0.rbody", "shared"),
    ("xpump.x96.msky130_fd_pr__nfet_01v8", "shared"),
    ("xpump.x336.msky130_fd_pr__nfet_01v8_lvt", "follower"),
    ("xbias.xm1.msky130_fd_pr__nfet_01v8", "bias"),
    ("xpfd1.xdn.xap1.msky130_fd_pr__pfet_01v8", "bench"),
    ("xfilter.xr2.rhead", "bench"),
])
def test_extracted_pump_devices_by_their_nets(device, role):
    instances = noise.subckt_nets(CASES / "noise_pump_extracted.spice", "pump")
    assert noise.pump_role(device, instances) == role


@pytest.mark.parametrize("device, role", [
    ("xpump.xidac3.xsrc.msky130_fd_pr__pfet_01v8", "idac"),
    ("xpump.xtdiode.msky130_fd_pr__nfet_01v8", "idac"),
    ("xpump.xbit2sw.msky130_fd_pr__nfet_01v8", "idac"),
    ("xpump.xunit2.xpsrc.msky130_fd_pr__pfet_01v8", "unit"),
    ("xpump.xref.msky130_fd_pr__nfet_01v8", "shared"),
    ("xpump.xtail.msky130_fd_pr__nfet_01v8", "follower"),
    ("xpump.xtailfeed.msky130_fd_pr__pfet_01v8", "follower"),
    ("xpump.xpfeedcas.msky130_fd_pr__nfet_01v8", "shared"),
])
def test_schematic_pump_devices(device, role):
    instances = noise.subckt_nets(ROOT / "circuits" / "pump.spice", "pump")
    assert noise.pump_role(device, instances) == role


def test_unknown_pump_device_fails():
    instances = noise.subckt_nets(CASES / "noise_pump_extracted.spice", "pump")
    with pytest.raises(ValueError, match="no instance"):
        noise.pump_role("xpump.x9999.msky130_fd_pr__nfet_01v8", instances)
    with pytest.raises(ValueError, match="no subcircuit"):
        noise.subckt_nets(CASES / "noise_pump_extracted.spice", "vco")
    with pytest.raises(OSError):
        noise.subckt_nets(CASES / "no_such_netlist.spice", "pump")


@pytest.mark.parametrize("path, devices", [
    (CASES / "noise_vco_extracted.spice", {
        "xvco.x0.msky130_fd_pr__pfet_01v8_lvt": "control",
        "xvco.x3.msky130_fd_pr__nfet_01v8_lvt": "starve",
        "xvco.x7.msky130_fd_pr__pfet_01v8_lvt": "starve",
        "xvco.x23.msky130_fd_pr__pfet_01v8": "stage",
        "xvco.x54.msky130_fd_pr__nfet_01v8": "stage",
        "xvco.x6.x0.rbody": "control",
        "xvco.x5.msky130_fd_pr__nfet_03v3_nvt": "control",
        "xbufn.msky130_fd_pr__nfet_01v8": "loads"}),
    (ROOT / "circuits" / "vco.spice", {
        "xvco.xps2.msky130_fd_pr__pfet_01v8_lvt": "starve",
        "xvco.xni3.msky130_fd_pr__nfet_01v8": "stage",
        "xvco.xtune.msky130_fd_pr__nfet_01v8_lvt": "control"}),
])
def test_ring_devices_by_their_nets(path, devices):
    instances = noise.subckt_nets(path, "vco")
    for device, group in devices.items():
        assert noise.ring_group(device, instances) == group
    groups = noise.ring_groups({device: np.ones(1) for device in devices}, instances)
    assert sum(group[0] for group in groups.values()) == len(devices)


# tuning gain from the ISF

def test_tuning_gain_of_a_known_isf():
    phases = np.arange(32) / 32
    isf = 1e13 * (1 + np.cos(2 * np.pi * phases))
    nodes = [(phases, isf, lag) for lag in (0.0, 1 / 3, 2 / 3)]
    gains = np.full((3, 64), 2e-4)
    expected = 3 * 1e13 * 2e-4 / (2 * np.pi)
    assert noise.isf_tuning_gain(nodes, gains) == pytest.approx(expected, rel=1e-6, abs=0)

    # a gain that follows the ISF's sign: mean of |cos| over the cycle
    isf = 1e13 * np.cos(2 * np.pi * phases)
    nodes = [(phases, isf, lag) for lag in (0.0, 1 / 3, 2 / 3)]
    point = np.arange(64) / 64
    gains = np.array([2e-4 * np.sign(np.cos(2 * np.pi * (point - lag))) for _, _, lag in nodes])
    expected = 3 * 1e13 * 2e-4 * (2 / np.pi) / (2 * np.pi)
    assert noise.isf_tuning_gain(nodes, gains) == pytest.approx(expected, rel=0.01, abs=0)
    assert noise.isf_tuning_gain(nodes, -gains) == pytest.approx(-expected, rel=0.01, abs=0)


def test_tuning_gain_at_a_held_bias_line():
    # a flat ISF on the bias line and vctrl's current into it alone
    phases = np.arange(32) / 32
    ring = (phases, 1e13 * np.cos(2 * np.pi * phases), 0.0)
    line = (phases, np.full(32, -1.5e13), 0.0)
    gains = np.zeros((2, 64))
    gains[1] = -2e-4
    assert noise.isf_tuning_gain([ring, line], gains) == pytest.approx(1.5e13 * 2e-4 / (2 * np.pi), rel=1e-6, abs=0)


def test_tuning_gain_without_enough_points_fails():
    nodes = [(np.arange(4) / 4, np.ones(4), lag) for lag in (0, 0.5)]
    with pytest.raises(ValueError):
        noise.isf_tuning_gain(nodes, np.ones((2, 4)))
    with pytest.raises(ValueError):
        noise.isf_tuning_gain(nodes, np.full((2, 16), np.nan))
    with pytest.raises(ValueError):
        noise.isf_tuning_gain(nodes, np.ones((3, 16)))


def test_edge_noise_of_a_white_stage():
    offset = np.array([1e6])
    spectra = {"m1": (np.zeros(1), np.array([1e-23]))}
    current, capacitance = 500e-6, 20e-15
    delay = capacitance * 0.9 / current
    expected = 1e-23 * delay / (current ** 2 * 50e6)
    assert noise.edge_time_noise(offset, -current, capacitance, spectra, offset, 1.8) == pytest.approx([expected], rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        noise.edge_time_noise(offset, 0.0, capacitance, spectra, offset, 1.8)


def edge_run(folder, rows):
    lines = ["# stage current_a capacitance_f"]
    for stage, current, capacitance in rows:
        lines.append(f"{stage} {current} {capacitance}")
        (folder / f"edge_noise_{stage}.raw").write_text((CASES / "noise_two_devices.txt").read_text())
    (folder / "edge_points.txt").write_text("\n".join(lines) + "\n")


def test_edge_paths_and_the_detector_weight(tmp_path):
    offset = np.array([1e3, 1e6])
    edge_run(tmp_path, [("r1", 50e-6, 10e-15), ("q1", 50e-6, 10e-15), ("d1", 50e-6, 10e-15),
                        ("d2", -25e-6, 20e-15)])
    edges = noise.edge_sources(tmp_path, offset, 1.8)
    assert sorted(edges) == ["detector", "refbuf", "retimer"]
    _, spectra = noise.read_spectra(CASES / "noise_two_devices.txt")
    one = noise.edge_time_noise(offset, 50e-6, 10e-15, spectra, offset, 1.8)
    other = noise.edge_time_noise(offset, 25e-6, 20e-15, spectra, offset, 1.8)
    assert edges["refbuf"] == pytest.approx(one, rel=1e-9)
    assert edges["retimer"] == pytest.approx(one, rel=1e-9)
    # four half paths, each steering half the units, add one path's variance
    assert edges["detector"] == pytest.approx(one + other, rel=1e-9)
    assert not np.allclose(other, one, rtol=0.1, atol=0)


@pytest.mark.parametrize("rows, message", [
    ([("r1", 50e-6, 10e-15), ("q1", 50e-6, 10e-15)], "no detector stages"),
    ([("r1", 50e-6, 10e-15), ("q1", 50e-6, 10e-15), ("x1", 50e-6, 10e-15)], "names no path"),
    ([("r1", 50e-6, 10e-15), ("q1", 50e-6, 10e-15), ("d1", 0.0, 10e-15)], "drive current"),
])
def test_edge_paths_that_fail(tmp_path, rows, message):
    edge_run(tmp_path, rows)
    with pytest.raises(ValueError, match=message):
        noise.edge_sources(tmp_path, np.array([1e3, 1e6]), 1.8)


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
