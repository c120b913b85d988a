"""dunestrobe.tune.tune_figures: known answers, wrong signs, missing and garbled figures."""
import math

import pytest

from dunestrobe.tune import ZERO_TOL_KHZ, tune_figures


def figs(**kw):
    # a band with I min 3.230 GHz, I max 3.174 GHz (56 MHz = 13.675 kHz a code), a 5-unit
    # P step of 160 kHz (32 kHz a unit) and a zero control of 1.5 kHz
    # read at a step so fine (0.01 ps, N ~ 31000) that trap's term is 0.003 ppm
    f = {"f_imin_ghz": 3.230, "f_imax_ghz": 3.174, "p_step_khz": 160.0,
         "p_step_zero_khz": 1.5, "p_units": 5, "tmax_ps": 0.01}
    f.update(kw)
    return f


def test_known_answer():
    t = tune_figures(figs())
    assert t["p_unit_khz"] == pytest.approx(32.0)
    assert t["i_lsb_khz"] == pytest.approx(56e3 / 4095)          # 13.675 kHz
    assert t["i_span_mhz"] == pytest.approx(56.0)
    assert t["p_step_zero_khz"] == 1.5
    assert t["i_to_p"] == pytest.approx((56e3 / 4095) / 32.0)
    assert t["p_units"] == 5


def test_unit_scales_with_the_unit_count():
    # the same step over 4 units is a larger unit (catches a fixed divisor of 5)
    assert tune_figures(figs(p_units=4))["p_unit_khz"] == pytest.approx(40.0)


def test_deck_i_lsb_consistent_passes_and_inconsistent_fails():
    assert tune_figures(figs(i_lsb_khz=56e3 / 4095))["i_lsb_khz"] == pytest.approx(13.675, rel=1e-3)
    with pytest.raises(ValueError):
        tune_figures(figs(i_lsb_khz=2 * 56e3 / 4095))


@pytest.mark.parametrize("kw", [
    {"p_step_khz": -160.0},                                 # phi raises f: swapped sign
    {"p_step_khz": 0.0},                                    # no step at all
    {"f_imin_ghz": 3.174, "f_imax_ghz": 3.230},             # I bank of the wrong sign
    {"f_imax_ghz": 3.230},                                  # I bank dead
    {"f_imax_ghz": -3.1},
])
def test_wrong_signs_fail(kw):
    with pytest.raises(ValueError):
        tune_figures(figs(**kw))


@pytest.mark.parametrize("zero", [ZERO_TOL_KHZ + 0.1, -(ZERO_TOL_KHZ + 0.1), 46.9])
def test_zero_control_outside_tolerance_fails(zero):
    # 46.9 kHz: what the four-window bench read with pk = 0 (design review R13)
    with pytest.raises(ValueError):
        tune_figures(figs(p_step_zero_khz=zero))


def test_zero_control_inside_tolerance_passes_both_signs():
    assert tune_figures(figs(p_step_zero_khz=-4.9))["p_step_zero_khz"] == -4.9
    assert tune_figures(figs(p_step_zero_khz=4.9))["p_step_zero_khz"] == 4.9


@pytest.mark.parametrize("key", ["f_imin_ghz", "f_imax_ghz", "p_step_khz", "p_step_zero_khz",
                                 "p_units"])
def test_missing_figure_fails(key):
    f = figs()
    del f[key]
    with pytest.raises(ValueError):
        tune_figures(f)


@pytest.mark.parametrize("bad", [math.nan, math.inf, "garbled", None])
def test_garbled_figure_fails(bad):
    with pytest.raises(ValueError):
        tune_figures(figs(p_step_khz=bad))


@pytest.mark.parametrize("pk", [0, 2.5, -5])
def test_bad_unit_count_fails(pk):
    with pytest.raises(ValueError):
        tune_figures(figs(p_units=pk))


def test_trap_term_taken_out_of_both_ends():
    # at 3.1 ps: N = 1 / (f tmax) ~ 100, trap reads f low by pi^2/(3 N^2) ~ 330 ppm; the ends
    # come back raised (not lowered), each by its own N, and the span and LSB from them
    t = tune_figures(figs(tmax_ps=3.1))
    for key, f0 in (("f_imin_ghz", 3.230), ("f_imax_ghz", 3.174)):
        n = 1 / (f0 * 1e9 * 3.1e-12)
        assert t[key] == pytest.approx(f0 / (1 - math.pi ** 2 / (3 * n * n)), rel=1e-9)
        assert t[key] > f0 * (1 + 300e-6)
    assert t["i_span_mhz"] == pytest.approx((t["f_imin_ghz"] - t["f_imax_ghz"]) * 1e3)
    assert t["trap_ppm"] == pytest.approx(-319.0, abs=2)
    assert t["p_unit_khz"] == pytest.approx(32.0)           # the P step is left as read


def test_missing_or_bad_step_fails():
    f = figs()
    del f["tmax_ps"]
    with pytest.raises(ValueError, match="tmax_ps"):
        tune_figures(f)
    with pytest.raises(ValueError, match="tmax_ps"):
        tune_figures(figs(tmax_ps=0.0))
