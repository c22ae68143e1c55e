import numpy as np

from model import plots


def write_run(folder):
    times = np.arange(0, 2e-6, 20e-9)
    phase = np.column_stack([times, 5e-10 * np.exp(-times / 3e-7) + 6e-10])
    np.savetxt(folder / "loop_phase.txt", phase, header="time_s lead_s", comments="")
    samples = np.linspace(0, 2e-6, 500)
    supply = np.column_stack([samples, np.full_like(samples, 0.93), np.full_like(samples, -2e-3),
                              np.full_like(samples, 0.93)])
    np.savetxt(folder / "loop_supply.dat", supply, header="time vctrl supply zero", comments="")


def test_lock_transient_writes_a_png(tmp_path):
    write_run(tmp_path)
    output = tmp_path / "lock.png"
    assert plots.main(["lock", str(tmp_path), str(output)]) == 0
    assert output.read_bytes()[:4] == b"\x89PNG"


def test_missing_run_fails(tmp_path):
    assert plots.main(["lock", str(tmp_path / "none"), str(tmp_path / "lock.png")]) == 1


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "loop_phase.txt").write_text("time_s lead_s\n1e-9 abc\n")
    assert plots.main(["lock", str(tmp_path), str(tmp_path / "lock.png")]) == 1


def write_settling(folder):
    times = np.arange(0, 2e-6, 20e-9)
    leads = 5e-10 * np.exp(-times / 3e-7) + 6e-10
    np.savetxt(folder / "settling_model.txt", np.column_stack([times, leads, leads + 1e-12]),
               header="time_s lead_s model_lead_s", comments="")
    samples = np.linspace(0, 2e-6, 500)
    np.savetxt(folder / "settling_filter.dat",
               np.column_stack([samples, np.full_like(samples, 0.93), np.full_like(samples, 0.93)]),
               header="time vctrl zero", comments="")
    (folder / "lock_run.txt").write_text("settling run, typical\n")


def test_lock_transient_of_the_bench_folder_draws_the_settling_run(tmp_path):
    (tmp_path / "settling").mkdir()
    write_settling(tmp_path / "settling")
    output = tmp_path / "lock.png"
    assert plots.main(["lock", str(tmp_path), str(output)]) == 0
    assert output.read_bytes()[:4] == b"\x89PNG"


def test_settling_run_with_a_short_filter_table_fails(tmp_path):
    write_settling(tmp_path)
    np.savetxt(tmp_path / "settling_filter.dat", np.zeros((5, 2)), header="time vctrl", comments="")
    assert plots.main(["lock", str(tmp_path), str(tmp_path / "lock.png")]) == 1
