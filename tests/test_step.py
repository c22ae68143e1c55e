import numpy as np
import pytest

from model import loop, step

TYPICAL = dict(icp=101.5e-6, kvco=510e6, r2=3740.0, c1=4.57e-12, c2=167.3e-12)


def first_cycle(icp, kvco, r2, c1, c2, error):
    """Lead after one period, from the closed form of the filter's relaxation."""
    period = loop.REFERENCE_PERIOD
    kick = -icp * error / c1
    final = -icp * error / (c1 + c2)
    tau = r2 * c1 * c2 / (c1 + c2)
    integral = final * period + (kick - final) * tau * (1 - np.exp(-period / tau))
    return error + kvco / step.OSCILLATOR_FREQUENCY * integral


def test_first_cycle_matches_the_closed_form():
    leads = step.step_response(**TYPICAL, initial_error=0.5e-9, cycles=2)
    assert leads[0] == 0.5e-9
    assert leads[1] == pytest.approx(first_cycle(**TYPICAL, error=0.5e-9), rel=1e-9)


def test_pump_gain_scales_the_first_correction():
    base = step.step_response(**TYPICAL, initial_error=0.5e-9, cycles=2)
    doubled = step.step_response(**{**TYPICAL, "icp": 2 * TYPICAL["icp"]}, initial_error=0.5e-9, cycles=2)
    assert (0.5e-9 - doubled[1]) == pytest.approx(2 * (0.5e-9 - base[1]), rel=1e-9)


def test_step_settles_with_an_undershoot_of_the_right_sign():
    leads = step.step_response(**TYPICAL, initial_error=0.5e-9, cycles=400)
    assert leads[1] < leads[0]
    assert -0.2 < leads.min() / 0.5e-9 < -0.05
    assert abs(leads[-1]) < 1e-13
    negative = step.step_response(**TYPICAL, initial_error=-0.5e-9, cycles=400)
    assert np.allclose(negative, -leads)


def test_slow_sampling_matches_the_continuous_loop():
    # a loop far slower than the reference settles like its continuous model,
    # whose crossing then lies near 1/(2 pi) of I_CP R2 K_VCO / N
    slow = {**TYPICAL, "icp": TYPICAL["icp"] / 20}
    crossing = loop.unity_gain_frequency(**slow)
    leads = step.step_response(**slow, initial_error=1e-9, cycles=4000)
    times = np.arange(leads.size) * loop.REFERENCE_PERIOD
    first_crossing = times[np.argmax(leads < 0)]
    assert 0.1 / crossing < first_crossing < 1.0 / crossing


def test_largest_difference_in_percent_of_the_step():
    measured = np.array([500e-12, 300e-12, 100e-12, 0.0])
    modelled = np.array([500e-12, 250e-12, 130e-12, 0.0])
    assert step.largest_difference_pct(measured, modelled) == pytest.approx(10.0)
    assert step.largest_difference_pct(modelled, measured) == pytest.approx(10.0)


@pytest.mark.parametrize("measured, modelled", [
    ([5e-10, 1e-10], [5e-10]),
    ([5e-10], [5e-10]),
    ([0.0, 1e-10], [0.0, 1e-10]),
    ([5e-10, np.nan], [5e-10, 1e-10]),
])
def test_unusable_responses_fail(measured, modelled):
    with pytest.raises(ValueError):
        step.largest_difference_pct(measured, modelled)


def test_bad_parameters_fail():
    with pytest.raises(ValueError):
        step.step_response(**{**TYPICAL, "c2": 0.0}, initial_error=0.5e-9, cycles=10)


def write_phase(folder, leads):
    times = np.arange(len(leads)) * loop.REFERENCE_PERIOD
    np.savetxt(folder / "phase.txt", np.column_stack([times, leads]), header="time_s lead_s",
               comments="")
    return folder / "phase.txt"


def arguments(path, offset, *extra):
    values = [f"--{name}={value}" for name, value in TYPICAL.items()]
    return values + ["--phase", str(path), "--offset", str(offset), *extra]


def test_main_agrees_with_its_own_response(tmp_path, capsys):
    leads = step.step_response(**TYPICAL, initial_error=0.5e-9, cycles=100) + 600e-12
    output = tmp_path / "model.txt"
    assert step.main(arguments(write_phase(tmp_path, leads), 600e-12, "--output", str(output))) == 0
    assert "step_error_pct = 0.000" in capsys.readouterr().out
    assert np.loadtxt(output, skiprows=1).shape == (100, 3)


def test_main_sees_a_slower_loop(tmp_path, capsys):
    slower = {**TYPICAL, "icp": TYPICAL["icp"] / 2}
    leads = step.step_response(**slower, initial_error=0.5e-9, cycles=100) + 600e-12
    assert step.main(arguments(write_phase(tmp_path, leads), 600e-12)) == 0
    printed = capsys.readouterr().out
    error = float(printed.split("step_error_pct = ")[1].split()[0])
    assert error > 20


def test_main_fails_on_a_missing_or_garbled_table(tmp_path):
    assert step.main(arguments(tmp_path / "none.txt", 600e-12)) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time_s lead_s\n0 abc\n2e-8 1e-10\n")
    assert step.main(arguments(garbled, 600e-12)) == 1


def test_settled_cycles_of_a_known_tail():
    leads = 40e-12 * 0.95 ** np.arange(160)
    assert step.settled_cycles(leads) == 64
    assert step.settled_cycles(leads[:40]) is None


def test_prediction_of_the_typical_step(capsys):
    values = [f"--{name}={value}" for name, value in TYPICAL.items()]
    assert step.main(values + ["--predict", "0.5e-9"]) == 0
    cycles = int(capsys.readouterr().out.split("step_settle_cycles = ")[1])
    assert 80 < cycles < 110


@pytest.mark.parametrize("start", [101.5e-6, 60e-6])
def test_fit_finds_the_gain_that_made_the_step(start):
    parameters = {key: value for key, value in TYPICAL.items() if key != "icp"}
    measured = step.step_response(icp=83e-6, **parameters, initial_error=0.5e-9, cycles=120)
    gain, error = step.fitted_gain(measured, around=start, **parameters)
    assert gain == pytest.approx(83e-6, rel=1e-3)
    assert error < 0.1


def test_fit_refuses_a_best_gain_at_the_edge_of_its_search():
    parameters = {key: value for key, value in TYPICAL.items() if key != "icp"}
    measured = step.step_response(icp=400e-6, **parameters, initial_error=0.5e-9, cycles=120)
    with pytest.raises(ValueError):
        step.fitted_gain(measured, around=80e-6, **parameters)


def test_fit_refuses_a_garbled_run():
    parameters = {key: value for key, value in TYPICAL.items() if key != "icp"}
    measured = step.step_response(icp=83e-6, **parameters, initial_error=0.5e-9, cycles=40)
    measured[7] = np.nan
    with pytest.raises(ValueError):
        step.fitted_gain(measured, around=90e-6, **parameters)


def fit_arguments(tmp_path, made_by, bench_gain):
    parameters = {key: value for key, value in TYPICAL.items() if key != "icp"}
    leads = step.step_response(icp=made_by, **parameters, initial_error=0.5e-9, cycles=80) + 20e-12
    table = tmp_path / "phase.txt"
    times = np.arange(leads.size) * loop.REFERENCE_PERIOD
    np.savetxt(table, np.column_stack([times, leads]), header="time_s lead_s", comments="")
    return ["--icp", str(bench_gain), "--kvco", str(TYPICAL["kvco"]), "--r2", str(TYPICAL["r2"]),
            "--c1", str(TYPICAL["c1"]), "--c2", str(TYPICAL["c2"]),
            "--phase", str(table), "--offset", "20e-12", "--fit"]


def test_main_prints_the_fitted_gain(tmp_path, capsys):
    assert step.main(fit_arguments(tmp_path, 83e-6, 100e-6)) == 0
    printed = capsys.readouterr().out
    gain = float(printed.split("settling_gain_ua = ")[1].split()[0])
    assert gain == pytest.approx(83.0, rel=1e-3)


def test_main_prints_the_agreement_when_the_fit_finds_no_valley(tmp_path, capsys):
    assert step.main(fit_arguments(tmp_path, 400e-6, 80e-6)) == 0
    printed = capsys.readouterr().out
    assert "settling_fit_failed: the best gain lies at the edge of the search" in printed
    assert "settling_gain_ua" not in printed
    assert float(printed.split("step_error_pct = ")[1].split()[0]) > 20
