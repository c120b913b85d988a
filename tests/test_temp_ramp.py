"""The temp_ramp cases' drift profile (tests/cocotb/closed_loop.py, load_temp_drift and
quad_through; tests/cases/temp_drift.json): the quadratic through three points, the ramp's
temperature against time, and files that must fail."""
import copy
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))
import closed_loop as C  # noqa: E402

FILE = json.loads(C.TEMP_DRIFT.read_text())


def test_quadratic_known_answer():
    """y = 2 + 3x - 0.5x^2 through -40, 25 and 125: its value anywhere (not a line, not half)."""
    def y(x):
        return 2 + 3 * x - 0.5 * x * x
    xs = (-40.0, 25.0, 125.0)
    ys = tuple(y(x) for x in xs)
    for x in (-40.0, 0.0, 25.0, 60.0, 125.0, 80.5):
        assert C.quad_through(xs, ys, x) == pytest.approx(y(x), abs=1e-9)
    # the points in another order give the same quadratic
    assert C.quad_through(xs[::-1], ys[::-1], 60.0) == pytest.approx(y(60.0), abs=1e-9)
    with pytest.raises(ValueError):
        C.quad_through((25.0, 25.0, 125.0), ys, 0.0)


def test_profile_through_the_files_points():
    """Each corner's drift at its three points is the file's (Hz), 0 at its own temperature;
    between them the quadratic (tt: 25 -> 125 C falls, -40 C rises)."""
    for corner in ("tt", "ss", "ff"):
        prof = C.load_temp_drift(corner)
        raw = FILE["corners"][corner]
        for key, v in raw["df_mhz"].items():
            assert prof.df_hz(float(key)) == pytest.approx(v * 1e6, abs=1e-3)
        assert prof.df_hz(prof.temp_c) == 0.0
        assert prof.source == raw["source"]
    # between the points: the quadratic through them (not a line through the ends)
    tt = C.load_temp_drift("tt")
    ys = tuple(FILE["corners"]["tt"]["df_mhz"][k] * 1e6 for k in ("-40", "25", "125"))
    assert tt.df_hz(75.0) == pytest.approx(C.quad_through((-40.0, 25.0, 125.0), ys, 75.0))


def test_ramp_temperature_and_duration():
    """At the file's rate r (C per ms) tt's path 25 -> 125 -> -40 -> 25 C is at 125 C after
    100/r ms, at -40 C after 265/r ms and back at 25 C after 330/r ms; ss and ff (330 C of
    path) last as long."""
    tt = C.load_temp_drift("tt")
    r = tt.rate_c_per_ms
    assert r == FILE["rate_c_per_ms"] and r > 0
    ms = 1e-3
    assert tt.temp_at(0.0) == 25.0
    assert tt.temp_at(50 / r * ms) == pytest.approx(75.0)
    assert tt.temp_at(100 / r * ms) == pytest.approx(125.0)
    assert tt.temp_at(265 / r * ms) == pytest.approx(-40.0)
    assert tt.temp_at(330 / r * ms) == pytest.approx(25.0)
    assert tt.temp_at(2 * 330 / r * ms) == 25.0            # held after the ramp's end
    for corner in ("tt", "ss", "ff"):
        assert C.load_temp_drift(corner).duration_s == pytest.approx(330 / r * ms)
    ss = C.load_temp_drift("ss")
    assert ss.temp_at(165 / r * ms) == pytest.approx(-40.0)


def _write(tmp_path, d):
    f = tmp_path / "drift.json"
    f.write_text(json.dumps(d))
    return f


def _garbled():
    """(why, a change to the file) for each way a file must fail."""
    def put(corner, key, v):
        def f(d):
            d["corners"][corner][key] = v
        return f

    def drop(corner, key):
        def f(d):
            del d["corners"][corner][key]
        return f

    def point(corner, t, v):
        def f(d):
            d["corners"][corner]["df_mhz"][t] = v
        return f

    def nopoint(corner, t):
        def f(d):
            del d["corners"][corner]["df_mhz"][t]
        return f
    return [
        ("no such corner", lambda d: d["corners"].pop("ss")),
        ("no rate", lambda d: d.pop("rate_c_per_ms")),
        ("rate 0", lambda d: d.update(rate_c_per_ms=0)),
        ("rate a string", lambda d: d.update(rate_c_per_ms="330")),
        ("no source", drop("ss", "source")),
        ("empty source", put("ss", "source", " ")),
        ("own temperature not a point", put("ss", "temp_c", 60.0)),
        ("a point missing", nopoint("ss", "25")),
        ("a fourth point", point("ss", "60", 10.0)),
        ("a point not a number", point("ss", "-40", "109.3")),
        ("a point not finite", point("ss", "-40", float("nan"))),
        ("not 0 at its own temperature", point("ss", "125", 1.0)),
        ("band out of range", put("ss", "band", 64)),
        ("ramp not reaching -40 C", put("ss", "ramp_c", [125.0, -30.0, 125.0])),
        ("ramp not from its own temperature", put("ss", "ramp_c", [-40.0, 125.0])),
        ("ramp beyond the range", put("ss", "ramp_c", [125.0, -50.0, 125.0])),
        ("an estimate at its own temperature", put("ss", "estimated", {"125": "guess"})),
        ("an estimate without how", put("ss", "estimated", {"25": ""})),
        ("no parameters file named", drop("ss", "params")),
        ("a parameters file that is not there", put("ss", "params", "tests/cases/none.json")),
    ]


@pytest.mark.parametrize("why,change", _garbled(), ids=[w for w, _ in _garbled()])
def test_garbled_file_fails(tmp_path, why, change):
    d = copy.deepcopy(FILE)
    change(d)
    with pytest.raises(ValueError):
        C.load_temp_drift("ss", _write(tmp_path, d))
    C.load_temp_drift("ss", _write(tmp_path, FILE))      # the file itself loads


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(ValueError):
        C.load_temp_drift("tt", tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{\"corners\": ")
    with pytest.raises(ValueError):
        C.load_temp_drift("tt", bad)
