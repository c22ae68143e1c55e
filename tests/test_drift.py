import json

import pytest

from model import drift

PS = 1e-12


def end(refbuf=190, buffer=205, skew=317, retimer=196, margin=400, offsets=None):
    if offsets is None:
        offsets = {"0": 0.0, "31": 31 * 31.25}
    return {
        "refbuf": refbuf * PS,
        "buffer": buffer * PS,
        "skew": skew * PS,
        "retimer": retimer * PS,
        "capture_margin": margin * PS,
        "offsets": {code: lead * PS for code, lead in offsets.items()},
    }


def test_equal_ends_do_not_drift():
    drifts = drift.code_drifts({"cold": end(), "hot": end()})
    assert drifts == {0: 0.0, 31: 0.0}


def test_each_delay_moves_the_phase_with_its_sign():
    cold = end()
    for key, sign in (("refbuf", 1), ("buffer", 1), ("skew", 1), ("retimer", -1)):
        hot = end()
        hot[key] += 10 * PS
        drifts = drift.code_drifts({"cold": cold, "hot": hot})
        assert drifts[0] == pytest.approx(sign * 10 * PS, abs=1e-18)


def test_a_larger_lead_when_hot_moves_the_output_earlier():
    cold = end(offsets={"0": 0.0, "7": 218.75})
    hot = end(offsets={"0": 2.0, "7": 228.75})
    drifts = drift.code_drifts({"cold": cold, "hot": hot})
    assert drifts[0] == pytest.approx(-2 * PS, abs=1e-18)
    assert drifts[7] == pytest.approx(-10 * PS, abs=1e-18)


def test_path_and_pump_add():
    cold = end(offsets={"8": 250.0, "15": 468.75})
    hot = end(refbuf=200, buffer=230, skew=312, retimer=206,
              offsets={"8": 255.0, "15": 464.75})
    drifts = drift.code_drifts({"cold": cold, "hot": hot})
    # path: +10 +25 -5 -10 = +20 ps
    assert drifts[8] == pytest.approx(15 * PS, abs=1e-18)
    assert drifts[15] == pytest.approx(24 * PS, abs=1e-18)


def test_worst_code_in_both_orders():
    assert drift.worst_code({3: 5 * PS, 9: -40 * PS, 12: 30 * PS}) == 9
    assert drift.worst_code({3: -40 * PS, 9: 5 * PS, 12: 30 * PS}) == 3
    assert drift.worst_code({3: 30 * PS, 9: 5 * PS, 12: -40 * PS}) == 12


def test_missing_end_fails():
    with pytest.raises(drift.DriftError, match="no hot end"):
        drift.code_drifts({"cold": end()})


def test_garbled_delay_fails():
    hot = end()
    hot["buffer"] = float("nan")
    with pytest.raises(drift.DriftError, match="no usable buffer"):
        drift.code_drifts({"cold": end(), "hot": hot})


def test_codes_must_match():
    with pytest.raises(drift.DriftError, match="different codes"):
        drift.code_drifts({"cold": end(offsets={"0": 0.0}), "hot": end(offsets={"1": 31.25})})


def test_a_missed_capture_fails():
    with pytest.raises(drift.DriftError, match="misses the divider edge at the cold end"):
        drift.code_drifts({"cold": end(margin=-3), "hot": end()})


def test_main_prints_the_worst_code(tmp_path, capsys):
    cold = end(offsets={"0": 0.0, "31": 968.75})
    hot = end(buffer=215, offsets={"0": 4.0, "31": 958.75})
    path = tmp_path / "drift.json"
    path.write_text(json.dumps({"ends": {"cold": cold, "hot": hot}}))
    assert drift.main([str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["phase_drift_ps"]) == pytest.approx(20.0, abs=1e-3)
    assert figures["phase_drift_code"] == "31"
    assert float(figures["phase_drift_path_ps"]) == pytest.approx(10.0, abs=1e-3)
    assert float(figures["phase_drift_pump_ps"]) == pytest.approx(10.0, abs=1e-3)


def test_main_fails_on_a_missing_file(tmp_path):
    assert drift.main([str(tmp_path / "none.json")]) == 1


def test_main_fails_on_garbled_json(tmp_path):
    path = tmp_path / "drift.json"
    path.write_text("{\"ends\": ")
    assert drift.main([str(path)]) == 1
