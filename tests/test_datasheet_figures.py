import math
import pathlib

import numpy as np
import pytest

from model import datasheet, plant, plots, spur, timeline

LSB = 31.25e-12


def png(path):
    return path.read_bytes()[:4] == b"\x89PNG" and path.stat().st_size < 150_000


# steps

def test_even_steps_have_no_dnl():
    assert datasheet.dnl([code * LSB for code in range(32)]) == pytest.approx([0.0] * 32, abs=1e-9)


def test_one_double_step_and_its_wrap():
    offsets = [code * LSB + (LSB if code >= 16 else 0.0) for code in range(32)]
    steps = datasheet.dnl(offsets)
    assert steps[15] == pytest.approx(1.0)
    assert steps[31] == pytest.approx(-1.0)
    assert sum(abs(step) for step in steps) == pytest.approx(2.0)


def test_short_step_is_negative():
    offsets = [code * LSB for code in range(32)]
    offsets[8] -= 0.5 * LSB
    steps = datasheet.dnl(offsets)
    assert steps[7] == pytest.approx(-0.5)
    assert steps[8] == pytest.approx(0.5)


def write_log(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    return folder / "command.log"


def test_offsets_read_in_code_order(tmp_path):
    lines = [f"offset_{code:02d}_ps = {40 + 31.25 * code}" for code in reversed(range(32))]
    log = write_log(tmp_path, ["pump_run_s = 239", "time model: a note (with words)"] + lines)
    values = datasheet.offsets(datasheet.read_log(log), log)
    assert values[0] == pytest.approx(40e-12) and values[31] == pytest.approx(1008.75e-12)


def test_missing_code_fails(tmp_path):
    log = write_log(tmp_path, [f"offset_{code:02d}_ps = {31.25 * code}" for code in range(31)])
    with pytest.raises(datasheet.DatasheetError, match="offset_31_ps"):
        datasheet.offsets(datasheet.read_log(log), log)


def test_garbled_figure_fails(tmp_path):
    log = write_log(tmp_path, ["dnl_lsb = 0.2x7"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_log(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_log(tmp_path / "command.log")


def test_redone_figure_must_agree_with_the_bench():
    datasheet.agree("dnl_lsb", 0.2767, 0.27671, 1e-3, "run")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.agree("dnl_lsb", 0.2767, 0.2867, 1e-3, "run")


# phase noise

def write_noise(folder, level, jitter_ps):
    (folder / "noise").mkdir(parents=True, exist_ok=True)
    offset = np.geomspace(10e3, 25e6, 101)
    table = np.column_stack([offset, np.full_like(offset, level), np.full_like(offset, 1e-3),
                             np.full_like(offset, 0.75 * level), np.full_like(offset, 0.25 * level),
                             np.zeros_like(offset)])
    np.savetxt(folder / "noise" / "phase_noise.txt", table, fmt="%.6e",
               header="offset_hz total ring_free ring pump idac  (S_phi in rad^2/Hz, an estimate)")
    write_log(folder, [f"jitter_ps = {jitter_ps}"])


def test_phase_noise_jitter_has_the_known_answer(tmp_path):
    level = 1e-10
    expected = math.sqrt(level * (25e6 - 10e3)) / (2 * math.pi * 1e9) * 1e12
    write_noise(tmp_path / "blocks" / "typical", level, expected)
    output = tmp_path / "noise.png"
    summary = datasheet.phase_noise_figure(tmp_path, "test run", output)
    assert summary["jitter_ps"] == pytest.approx(expected, rel=1e-4)
    assert png(output)


def test_phase_noise_against_another_jitter_fails(tmp_path):
    level = 1e-10
    doubled = 2 * math.sqrt(level * (25e6 - 10e3)) / (2 * math.pi * 1e9) * 1e12
    write_noise(tmp_path / "blocks" / "typical", level, doubled)
    with pytest.raises(datasheet.DatasheetError, match="jitter_ps"):
        datasheet.phase_noise_figure(tmp_path, "test run", tmp_path / "noise.png")


# spur

FILTER = {"kvco_mhz_per_v": 500.0, "filter_r2_kohm": 3.9, "filter_c1_pf": 4.7, "filter_c2_pf": 165.0}


def write_pump(folder, shift=0.0):
    """A pump current of one pulse a period whose charge grows with the code."""
    (folder / "pump").mkdir(parents=True, exist_ok=True)
    period, step = 20e-9, 0.05e-9
    samples = round(period / step)
    times = np.arange(33 * samples) * step
    current = np.zeros_like(times)
    windows = []
    for code in range(32):
        first = (2 * code + 1) * samples // 2 + 20
        current[first:first + 20] = 1e-6 * (1 + code % 8)
        start = (code + 0.5) * period
        windows.append(f"{code} {start:.9e} {start + 0.9 * period:.9e} {start + 1e-9:.9e} 0 0")
    np.savetxt(folder / "pump" / "pump_pass2.dat", np.column_stack([times, current]), header="time i",
               comments="")
    (folder / "pump" / "spur_windows.txt").write_text("\n".join(windows) + "\n")
    spurs = spur.code_spurs(times, current, spur.read_windows(folder / "pump" / "spur_windows.txt"),
                            500e6, 3.9e3, 4.7e-12, 165e-12)
    code, worst = spur.worst(spurs)
    write_log(folder, [f"{name} = {value}" for name, value in FILTER.items()]
              + [f"spur_dbc = {worst + shift}", f"spur_code = {code}"])
    return spurs


def test_spur_by_code_of_every_corner(tmp_path):
    expected = {corner: write_pump(tmp_path / "blocks" / corner) for corner in datasheet.FIGURE_CORNERS}
    output = tmp_path / "spur.png"
    worst = datasheet.spur_figure(tmp_path, "test run", output)
    assert worst["typical"] == pytest.approx(max(expected["typical"].values()))
    # the code with eight units of charge is the worst, four times (12 dB) the code with two
    assert expected["typical"][7] - expected["typical"][1] == pytest.approx(20 * math.log10(4), abs=0.05)
    assert png(output)


def test_spur_against_another_printed_figure_fails(tmp_path):
    for corner in datasheet.FIGURE_CORNERS:
        write_pump(tmp_path / "blocks" / corner, shift=0.5 if corner == "slow" else 0.0)
    with pytest.raises(datasheet.DatasheetError, match="slow"):
        datasheet.spur_figure(tmp_path, "test run", tmp_path / "spur.png")


def test_missing_corner_run_fails(tmp_path):
    write_pump(tmp_path / "blocks" / "typical")
    with pytest.raises(datasheet.DatasheetError, match="slow"):
        datasheet.spur_figure(tmp_path, "test run", tmp_path / "spur.png")


# temperature ramp

RAMP = 2e-4


def write_ramp_run(folder, capsys, shift=0.0):
    folder.mkdir(parents=True, exist_ok=True)
    plant.write_curves(folder / "curves_ends.csv", plant.formula_curves("typical"), "formula curves")
    arguments = ["--curves", str(folder / "curves_ends.csv"), "--icp-cold", "95e-6", "--icp-hot", "110e-6",
                 "--r2", "3900", "--c1", "4.7e-12", "--c2", "165e-12", "--vdd", "1.8", "--ramp-time", str(RAMP),
                 "--window", "0.45", "1.40"]
    assert timeline.main(arguments) == 0
    printed = capsys.readouterr().out.splitlines()
    printed = [line if not line.startswith("ramp_headroom_mv = ") else
               f"ramp_headroom_mv = {float(line.split('=')[1]) + shift}" for line in printed]
    # the cold and hot windows share 0.45 to 1.40 V
    write_log(folder, ["icp_cold_ua = 95", "icp_hot_ua = 110", "filter_r2_kohm = 3.9", "filter_c1_pf = 4.7",
                       "filter_c2_pf = 165", "window_low_cold_v = 0.40", "window_high_cold_v = 1.40",
                       "window_low_hot_v = 0.45", "window_high_hot_v = 1.52"] + printed)


def test_ramp_redone_from_the_run_agrees_with_the_time_model(tmp_path, capsys):
    write_ramp_run(tmp_path, capsys)
    traces = datasheet.ramp_traces(tmp_path, 1.8, RAMP)
    assert len(traces) == 2
    for trace in traces.values():
        assert len(trace["time_s"]) == round(RAMP / 20e-9)
        assert trace["temperature_c"][0] in (-40.0, 125.0)
        assert np.all(trace["vctrl_low"] <= trace["vctrl_high"])
        assert trace["window"] == (0.45, 1.40)


def test_ramp_against_another_headroom_fails(tmp_path, capsys):
    write_ramp_run(tmp_path, capsys, shift=5.0)
    with pytest.raises(datasheet.DatasheetError, match="ramp_headroom_mv"):
        datasheet.ramp_traces(tmp_path, 1.8, RAMP)


def test_thinned_keeps_the_extremes():
    trace = {"time_s": np.arange(10.0), "temperature_c": np.arange(10.0), "vctrl_low": np.full(10, 0.9),
             "vctrl_high": np.full(10, 0.9), "locked": np.ones(10), "window": (0.5, 1.35)}
    trace["vctrl_low"][7] = 0.6
    trace["vctrl_high"][2] = 1.2
    trace["locked"][4] = 0
    result = datasheet.thinned(trace, points=2)
    assert list(result["vctrl_low"]) == [0.9, 0.6]
    assert list(result["vctrl_high"]) == [1.2, 0.9]
    assert list(result["locked"]) == [0, 1]
    assert list(result["time_s"]) == [0, 5]


# plots

def test_plots_write_small_pngs(tmp_path):
    offset = np.geomspace(1e4, 2.5e7, 50)
    plots.phase_noise_jitter(offset, {"total": np.full(50, 1e-10), "ring": np.full(50, 8e-11)},
                             {"total": 7e-12, "ring": 6e-12}, tmp_path / "a.png", "title")
    plots.spur_codes({"typical": {code: -50.0 + code % 8 for code in range(32)}}, tmp_path / "b.png", "title")
    plots.phase_steps({"typical": np.linspace(-0.2, 0.2, 32)}, tmp_path / "c.png", "title",
                      {"sample 1": np.zeros(32)})
    trace = {"time_s": np.arange(100) * 20e-9, "vctrl_low": np.full(100, 0.8), "vctrl_high": np.full(100, 0.9),
             "locked": np.ones(100), "window": (0.5, 1.35), "headroom_mv": 300.0, "losses": 0}
    plots.temperature_ramp({"-40 to 125 C": {"typical": trace}}, tmp_path / "d.png", "title")
    for name in "abcd":
        assert png(tmp_path / f"{name}.png")


def test_plots_refuse_empty_data(tmp_path):
    with pytest.raises(ValueError):
        plots.spur_codes({}, tmp_path / "b.png", "title")
    with pytest.raises(ValueError):
        plots.phase_steps({}, tmp_path / "c.png", "title")
    with pytest.raises(ValueError):
        plots.temperature_ramp({}, tmp_path / "d.png", "title")
    with pytest.raises(ValueError):
        plots.phase_noise_jitter(np.arange(3.0), {"ring": np.ones(3)}, {"ring": 1e-12}, tmp_path / "a.png", "t")


# further figures

CASE_LOG = pathlib.Path(__file__).parent / "cases" / "datasheet_slopes.log"


def case_figures():
    return dict(line.split(" = ") for line in CASE_LOG.read_text().splitlines() if " = " in line)


def write_characteristics(runs, leave_out=None, changes=None):
    """Every further figure at each corner, the slopes and trim-held figures from the case log."""
    case = case_figures()
    for corner, scale in zip(datasheet.FIGURE_CORNERS, (1.0, 2.0, 3.0)):
        for bench in ("blocks", "loop"):
            names = [name for each, name, *_ in datasheet.CHARACTERISTICS if each == bench and name not in case]
            figures = {name: scale * (index + 1.5) for index, name in enumerate(names)}
            if bench == "blocks":
                figures.update(case)
                figures.update((changes or {}).get(corner, {}))
            write_log(runs / bench / corner, [f"{name} = {value}" for name, value in figures.items()
                                              if name != leave_out])


def test_further_figures_by_corner(tmp_path):
    write_characteristics(tmp_path)
    output = tmp_path / "further.rst"
    datasheet.characteristics(tmp_path, "test run", output)
    text = output.read_text()
    assert text.startswith(".. generated by model/datasheet.py") and "test run" in text.splitlines()[0]
    # power_mw is the first loop figure: 1.5 at typical, 4.5 at fast
    block = text[text.index("Supply power in lock"):].splitlines()
    assert [line.strip() for line in block[1:5]] == ["- mW", "- 1.500", "- 3", "- 4.500"]


def test_further_figure_missing_fails(tmp_path):
    write_characteristics(tmp_path, leave_out="kvco_mhz_per_v")
    with pytest.raises(datasheet.DatasheetError, match="kvco_mhz_per_v"):
        datasheet.characteristics(tmp_path, "test run", tmp_path / "further.rst")


def rows_of(text, first):
    """Cells of the table row that begins with first."""
    lines = text.splitlines()
    start = lines.index(f"   * - {first}")
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line.removeprefix("     - "))
    return cells


def test_trim_held_figures_at_both_ends(tmp_path):
    write_characteristics(tmp_path, changes={"slow": {"dnl_hot_lsb": "0.4", "dnl_temperature_lsb": "0.4"}})
    output = tmp_path / "further.rst"
    datasheet.characteristics(tmp_path, "test run", output)
    text = output.read_text()
    assert rows_of(text, "Largest DNL at -40 C with the trim held")[1:4] == ["0.3100", "0.3100", "0.3100"]
    assert rows_of(text, "Largest DNL at 125 C with the trim held")[1:4] == ["0.2200", "0.4000", "0.2200"]
    assert rows_of(text, "Fine span at 125 C with the trim held")[1:5] == [
        "221.5", "221.5", "221.5", "blocks: pump at -40 and 125 C, trim held (extracted pump)"]
    assert rows_of(text, "Detector skew at -40 C with the trim held")[1] == "-11.30"


@pytest.mark.parametrize("changes", [{"fast": {"dnl_temperature_lsb": "0.22"}},
                                     {"typical": {"dnl_hot_lsb": "0.5"}}])
def test_dnl_temperature_other_than_the_worse_end_fails(tmp_path, changes):
    write_characteristics(tmp_path, changes=changes)
    with pytest.raises(datasheet.DatasheetError, match="dnl_temperature_lsb"):
        datasheet.characteristics(tmp_path, "test run", tmp_path / "further.rst")


@pytest.mark.parametrize("name", ["fine_span_hot_ps", "skew_cold_ps", "dnl_temperature_lsb"])
def test_trim_held_figure_missing_fails(tmp_path, name):
    write_characteristics(tmp_path, leave_out=name)
    with pytest.raises(datasheet.DatasheetError, match=name):
        datasheet.characteristics(tmp_path, "test run", tmp_path / "further.rst")


def test_slopes_by_code_with_the_extremes(tmp_path):
    write_characteristics(tmp_path)
    output = tmp_path / "further.rst"
    assert datasheet.characteristics(tmp_path, "test run", output)["slope codes"] == 11
    text = output.read_text()
    title = next(line for line in text.splitlines() if "charge slope" in line)
    assert title.endswith("test run")
    assert rows_of(text, "16") == ["84.97"] * 3
    assert rows_of(text, "0") == ["87.31"] * 3
    assert rows_of(text, "Least (code)") == ["84.97 (16)"] * 3
    assert rows_of(text, "Greatest (code)") == ["87.35 (31)"] * 3


def test_slope_extremes_in_the_other_order(tmp_path):
    swapped = {"slope_00_ua": "88.5", "slope_31_ua": "84.1", "slope_min_ua": "84.1", "slope_max_ua": "88.5",
               "slope_min_code": "31", "slope_max_code": "0"}
    write_characteristics(tmp_path, changes={"slow": swapped})
    output = tmp_path / "further.rst"
    datasheet.characteristics(tmp_path, "test run", output)
    text = output.read_text()
    assert rows_of(text, "Least (code)") == ["84.97 (16)", "84.10 (31)", "84.97 (16)"]
    assert rows_of(text, "Greatest (code)") == ["87.35 (31)", "88.50 (0)", "87.35 (31)"]


def test_slope_missing_at_one_corner_fails(tmp_path):
    write_characteristics(tmp_path)
    log = tmp_path / "blocks" / "fast" / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if "slope_19_ua" not in line))
    with pytest.raises(datasheet.DatasheetError, match="fast.*slope_19_ua"):
        datasheet.characteristics(tmp_path, "test run", tmp_path / "further.rst")


@pytest.mark.parametrize("changes, match", [
    ({"slope_min_ua": "85.2"}, "slope_min_ua"),
    ({"slope_max_code": "30"}, "slope at slope_max_code"),
    ({"slope_min_code": "17"}, "no slope printed"),
])
def test_printed_extreme_that_disagrees_fails(tmp_path, changes, match):
    write_characteristics(tmp_path, changes={"typical": changes})
    with pytest.raises(datasheet.DatasheetError, match=match):
        datasheet.characteristics(tmp_path, "test run", tmp_path / "further.rst")


def test_run_without_slopes_fails(tmp_path):
    write_characteristics(tmp_path)
    log = tmp_path / "blocks" / "slow" / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True)
                           if not line.startswith("slope_") or "code" in line or "min" in line or "max" in line))
    with pytest.raises(datasheet.DatasheetError, match="no slope_NN_ua"):
        datasheet.characteristics(tmp_path, "test run", tmp_path / "further.rst")
