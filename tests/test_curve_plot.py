import pathlib

import numpy as np
import pytest

from model import plots


def write_table(path, temperatures=(-40, 125)):
    lines = ["# made for the test", "temp_c,band,vctrl_v,frequency_hz"]
    for temperature in temperatures:
        for band in range(16):
            for vctrl in (0.5, 0.9, 1.35):
                frequency = 1.3e9 * 0.96**band * (0.8 + 0.45 * vctrl) * (1 - 1e-4 * temperature)
                lines.append(f"{temperature},{band},{vctrl},{frequency:.6e}")
    path.write_text("\n".join(lines) + "\n")


def test_table_reads_back(tmp_path):
    write_table(tmp_path / "curves.csv")
    rows = plots.read_curves(tmp_path / "curves.csv")
    assert rows.shape == (96, 4)
    assert rows[0, 3] == pytest.approx(1.3e9 * 1.025 * 1.004, rel=1e-5)


def test_tuning_curves_write_a_png(tmp_path):
    write_table(tmp_path / "curves.csv")
    output = tmp_path / "curves.png"
    plots.tuning_curves(tmp_path / "curves.csv", output)
    assert output.read_bytes()[:4] == b"\x89PNG"


def test_one_temperature_fails(tmp_path):
    write_table(tmp_path / "curves.csv", temperatures=(27,))
    with pytest.raises(ValueError):
        plots.tuning_curves(tmp_path / "curves.csv", tmp_path / "curves.png")


def test_garbled_frequency_fails(tmp_path):
    (tmp_path / "curves.csv").write_text("temp_c,band,vctrl_v,frequency_hz\n-40,0,0.5,abc\n")
    with pytest.raises(ValueError):
        plots.read_curves(tmp_path / "curves.csv")


def test_wrong_header_fails(tmp_path):
    (tmp_path / "curves.csv").write_text("temp,band,vctrl,frequency\n-40,0,0.5,1e9\n")
    with pytest.raises(ValueError):
        plots.read_curves(tmp_path / "curves.csv")


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_curves(tmp_path / "none.csv")


def test_main_draws_curves(tmp_path):
    output = tmp_path / "curves.png"
    table = pathlib.Path(__file__).parent / "cases" / "curves_typical.csv"
    assert plots.main(["curves", str(table), str(output)]) == 0
    assert output.stat().st_size > 1000


def test_main_refuses_missing_table(tmp_path):
    assert plots.main(["curves", str(tmp_path / "none.csv"), str(tmp_path / "curves.png")]) == 1
