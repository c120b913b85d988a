"""model_match (design review R35): the run's decisions replayed through the model's plant.

The records are CI-30's loop bench at tt, ss and ff (tests/cases/ci30_loop_*.json: the
transistor run's error and decision at its 26 edges, typed from the run's tran_fast.txt; the
model's parameters copied from that run's model_params.json; see each file's note).
"""
import json
from pathlib import Path

import numpy as np
import pytest

from dunestrobe import loop
from dunestrobe.bench_loop import NCYC, NSTEP, model_replay, model_step, params_moved

CASES = Path(__file__).parent / "cases"
LIMIT = 20.0          # signoff/dunestrobe.limits.toml, model_match
CORNERS = ("tt", "ss", "ff")


def record(c):
    rec = json.loads((CASES / f"ci30_loop_{c}.json").read_text())
    params = json.loads((CASES / f"ci30_loop_model_params_{c}.json").read_text())
    return rec, params


def replay(params, rec, err=None, d=None):
    err = np.asarray(rec["err_ps"], float) * 1e-12 if err is None else err
    d = np.asarray(rec["d"]) if d is None else d
    return model_replay(params, rec["band"], rec["k"], err, d, rec["centre_offset_hz"],
                        rec["drift_hz_per_cycle"])


# ------------------------------------------------------------------------ known answers
def test_replay_fit_recovers_a_linear_parameter_error_exactly():
    rng = np.random.default_rng(3)
    rep = np.cumsum(rng.normal(0, 3e-12, 26))
    sens = {"a": np.cumsum(rng.normal(0, 2e-12, 26)), "b": np.cumsum(rng.normal(0, 1e-12, 26))}
    run = rep + 0.25 * sens["a"] - 0.5 * sens["b"]         # the run's a is 1.25x, b 0.5x the model's
    fit = loop.replay_fit(run, rep, sens)
    assert fit["a"][0] == pytest.approx((1 / 1.25 - 1) * 100, abs=1e-9)   # model 20% low
    assert fit["b"][0] == pytest.approx(100.0, abs=1e-9)                  # model x2
    assert fit["_fit_rms_s"] == pytest.approx(0.0, abs=1e-24)


def test_the_models_own_course_reads_zero_and_a_known_wrong_plant_its_error():
    rec, params = record("tt")
    kw = dict(phase0_s=rec["err_ps"][0] * 1e-12, f_offset_hz=rec["centre_offset_hz"],
              drift_hz=rec["drift_hz_per_cycle"])
    own = model_step(params, rec["band"], rec["k"], **kw)[0]
    d = (own < params["det_offset_s"]).astype(int)          # its detector, no noise
    fig, rep = replay(params, rec, own, d)
    assert np.allclose(rep, own, rtol=0, atol=1e-18)
    assert fig["model_decisions_apart_pct"] == 0.0
    assert fig["model_error_pct"] == pytest.approx(0.0, abs=1e-6)
    # a "run" whose P bank acts 1.25x later, or whose P unit or I gain is 1.25x the model's: its
    # own decisions, its own course; the model as given reads each -20% (the replay is linear
    # in each parameter alone) and the others 0
    for name in ("p_delay", "p_unit", "i_gain"):
        q = params_moved(params, name, 1.25)
        run = model_step(q, rec["band"], rec["k"], **kw)[0]
        d = (run < q["det_offset_s"]).astype(int)
        fig, _ = replay(params, rec, run, d)
        for part in ("p_delay", "p_unit", "i_gain"):
            want = -20.0 if part == name else 0.0
            assert fig[f"model_{part}_err_pct"] == pytest.approx(want, abs=0.1), (name, part)
        assert fig["model_decisions_apart_pct"] == 0.0


# ------------------------------------------------------------------ CI-30's figures
# model_error_pct on CI-30's records (as landed): the I gain's part sets tt and ff over the limit
LANDED = {"tt": 20.9, "ss": 8.6, "ff": 25.0}


@pytest.mark.parametrize("c", CORNERS)
def test_ci30_figures(c):
    rec, params = record(c)
    fig, _ = replay(params, rec)
    assert fig["model_error_pct"] == pytest.approx(LANDED[c], abs=0.1)
    assert abs(fig["model_p_unit_err_pct"]) < 5 and abs(fig["model_p_delay_err_pct"]) < 5


# ------------------------------------------------------------------- wrong models
WRONG = [("pbank_lag_s", 2), ("pbank_lag_s", 0.5), ("div_delay_s", 2), ("div_delay_s", 0.5),
         ("p_unit", 2), ("p_unit", 0.5), ("i_gain", 2), ("i_gain", 0.5),
         ("det_offset_s", 5e-12), ("det_offset_s", -5e-12)]
PART = {"pbank_lag_s": "model_p_delay_err_pct", "div_delay_s": "model_p_delay_err_pct",
        "p_unit": "model_p_unit_err_pct", "i_gain": "model_i_gain_err_pct",
        "det_offset_s": "model_decisions_apart_pct"}
# The wrong models whose own part stays inside the limit, and the rows they move: model/figures.py
# corner_figures on CI-30's model_params.json, as landed -> changed the same way (params_moved),
# 2026-12-24 (/tmp/h35_work/cf).  Each stays inside every row's limits (pstep 120..180 kHz, dj
# 4 ps (stretch 2), jtf_bw 2..8 MHz, jtf_peak 2 dB, lock_time 150 us).
ROWS_UNMOVED = {
    ("tt", "pbank_lag_s", 0.5): {"pstep_khz": (143.43, 143.43), "dj_pp_ps": (0.467, 0.466),
                                 "jtf_bw_mhz": (6.82, 6.75), "jtf_peak_db": (0.548, 0.545),
                                 "lock_time_us": (121.2, 121.2)},
    ("ff", "pbank_lag_s", 0.5): {"pstep_khz": (142.31, 142.31), "dj_pp_ps": (0.469, 0.469),
                                 "jtf_bw_mhz": (6.76, 6.73), "jtf_peak_db": (0.550, 0.548),
                                 "lock_time_us": (110.8, 110.8)},
}
ROW_LIMITS = {"pstep_khz": (120, 180), "dj_pp_ps": (0, 2), "jtf_bw_mhz": (2, 8),
              "jtf_peak_db": (-np.inf, 2), "lock_time_us": (0, 150)}


@pytest.mark.parametrize("c", CORNERS)
@pytest.mark.parametrize("name,fac", WRONG)
def test_each_wrong_model_moves_the_figure_past_the_limit_or_no_row(c, name, fac):
    rec, params = record(c)
    fig, _ = replay(params_moved(params, name, fac), rec)
    part = abs(fig[PART[name]])
    if part > LIMIT:
        assert fig["model_error_pct"] > LIMIT
        assert (c, name, fac) not in ROWS_UNMOVED
        return
    rows = ROWS_UNMOVED.get((c, name, fac))
    assert rows is not None, f"{c} {name} x{fac}: its part reads {part:.1f}% and no row check"
    for row, (landed, moved) in rows.items():
        lo, hi = ROW_LIMITS[row]
        assert lo <= landed <= hi and lo <= moved <= hi, (row, landed, moved)


# --------------------------------------------------------------- garbled or missing
@pytest.mark.parametrize("garble", ["nan", "short", "decision", "d_short", "flat"])
def test_a_garbled_or_missing_record_fails(garble):
    rec, params = record("tt")
    err = np.asarray(rec["err_ps"], float) * 1e-12
    d = np.asarray(rec["d"])
    if garble == "nan":
        err[7] = np.nan
    elif garble == "short":
        err = err[:-1]
    elif garble == "decision":
        d = d.copy()
        d[4] = 2
    elif garble == "d_short":
        d = d[:-3]
    with pytest.raises(ValueError):
        if garble == "flat":     # a parameter the record cannot see: a zero sensitivity
            loop.replay_fit(err, err, {"p_unit": np.zeros_like(err)})
        else:
            replay(params, rec, err, d)


def test_missing_params_fail():
    rec, params = record("ss")
    q = dict(params)
    del q["pbank_lag_s"]
    with pytest.raises(ValueError):
        replay(q, rec)
    with pytest.raises(ValueError):
        loop.decisions_apart_pct(np.zeros(26), np.zeros(25, int), 0.0)
    with pytest.raises(ValueError):
        loop.replay_error_pct({"p_unit": (1.0, 1.0), "p_delay": (2.0, 1.0)}, 3.0)   # no i_gain
