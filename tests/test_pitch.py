import json

import pytest

from exlatt.study import pitch


def write_report(folder, drc=None, text=None):
    path = folder / "report.json"
    if text is not None:
        path.write_text(text)
        return path
    checks = {"lvs": {"status": "pass", "items": []}}
    if drc is not None:
        checks["drc"] = drc
    path.write_text(json.dumps({"name": "pitch-probe", "verdict": "PARTIAL", "checks": checks,
                                "inputs": {"build/pitch/probe.gds": "abc"}}))
    return path


def item(status, rule="poly.2", tool="KLayout"):
    return {"name": f"xl_pitch/{rule}", "status": status, "text": f"{tool}: 6 of '{rule}' at (1.2, 3.4)"}


def test_passing_report(tmp_path):
    path = write_report(tmp_path, {"status": "pass", "items": [{"name": "xl_pitch", "status": "pass"}]})
    assert pitch.read_drc(path, ("build/pitch/probe.gds", "abc")) == pitch.Verdict(True, ())


def test_failing_report_names_its_rules(tmp_path):
    items = [item("fail"), item("fail", tool="Magic"), item("fail", "licon.14", "Magic")]
    verdict = pitch.read_drc(write_report(tmp_path, {"status": "fail", "items": items}))
    assert not verdict.passed
    assert verdict.rules == ("licon.14 (Magic)", "poly.2 (KLayout, Magic)")


@pytest.mark.parametrize("drc, text, message", [
    (None, None, "no drc check"),
    (None, '{"checks": {"drc": {"status": "pass", "ite', "unreadable"),
    ({"status": "error", "items": [item("error")]}, None, "neither a pass nor a fail"),
    ({"status": "pass", "items": [item("fail")]}, None, "neither a pass nor a fail"),
    ({"status": "pass", "items": []}, None, "neither a pass nor a fail"),
])
def test_unusable_report_raises(tmp_path, drc, text, message):
    with pytest.raises(pitch.StudyError, match=message):
        pitch.read_drc(write_report(tmp_path, drc, text))


def test_missing_report_raises(tmp_path):
    with pytest.raises(pitch.StudyError, match="no report"):
        pitch.read_drc(tmp_path / "report.json")


def test_report_of_another_layout_raises(tmp_path):
    path = write_report(tmp_path, {"status": "pass", "items": [item("pass")]})
    with pytest.raises(pitch.StudyError, match="did not judge"):
        pitch.read_drc(path, ("build/pitch/probe.gds", "abd"))


def test_minimum_of_a_clean_sweep():
    found = pitch.minimum({1.25: False, 1.26: False, 1.27: True, 1.28: True})
    assert (found.pitch, found.failing_below, found.out_of_order) == (1.27, (1.25, 1.26), ())


def test_pass_below_a_fail_is_not_the_minimum():
    found = pitch.minimum({1.24: False, 1.25: True, 1.26: False, 1.27: True, 1.28: True})
    assert found.pitch == 1.27
    assert found.out_of_order == (1.25,)


def test_fail_above_a_pass_moves_the_minimum_up():
    found = pitch.minimum({1.24: False, 1.25: False, 1.26: True, 1.27: False, 1.28: True})
    assert found.pitch == 1.28
    assert found.out_of_order == (1.26,)


@pytest.mark.parametrize("results, message", [
    ({1.25: False, 1.26: False, 1.27: False}, "every pitch"),
    ({1.25: False, 1.26: True, 1.27: False}, "largest pitch"),
    ({1.25: True, 1.26: True, 1.27: True}, "starts too high"),
    ({1.25: False, 1.26: True, 1.27: True}, "starts too high"),
    ({}, "no pitch"),
])
def test_sweep_without_a_minimum_raises(results, message):
    with pytest.raises(pitch.StudyError, match=message):
        pitch.minimum(results)


def test_estimate_at_the_narrowest_width():
    assert pitch.estimate(0.42) == (1.27, 1.30)
    assert pitch.matched(1.27, 1.30) == (3, 4, 1.38, 1.36)


def test_matched_tile_just_past_a_site_and_a_track():
    assert pitch.matched(1.38, 1.36) == (3, 4, 1.38, 1.36)
    assert pitch.matched(1.39, 1.37) == (4, 5, 1.84, 1.7)


def test_sweep_range_brackets_the_estimate():
    pitches = pitch.sweep_range(1.27)
    assert (pitches[0], pitches[-1], len(pitches)) == (1.15, 1.39, 25)
