"""Tests of dunestrobe.temp: the centre band's drift with temperature at fixed
codes, the codes that hold 3.2 GHz, the integral reach and the hold margin after a
calibration, and the model header with its `.temp` line replaced."""
import math

import pytest

from dunestrobe import spice, temp

F = 3.2e9
U = F ** -2
S = 0.0325          # the band's span in u, as a share of u(3.2 GHz): ~52 MHz of 4095 codes


def band(icode, span=S):
    """A band's ends (f at I min, f at I max) whose line in u puts 3.2 GHz at icode (any
    real code, inside 0 .. 4095 or not): u_min = U (1 - span icode / 4095), u_max = u_min +
    U span."""
    u0 = U * (1 - span * icode / 4095)
    return u0 ** -0.5, (u0 + U * span) ** -0.5


def lsb(span=S):
    return F / 2 * span / 4095            # df = f/2 du/u at 3.2 GHz


# a tt-like corner: own 25 C at 2674; 125 C drifts the band down, -40 C up
ENDS = {25.0: band(2674), 125.0: band(-1700), -40.0: band(7000)}


def test_code_for_and_f_at_invert_the_line():
    e = band(2674)
    assert temp.code_for(e) == pytest.approx(2674, abs=1e-6)
    assert temp.f_at(e, 2674) == pytest.approx(F, rel=1e-12)
    assert temp.f_at(e, 0) == pytest.approx(e[0], rel=1e-12)
    assert temp.f_at(e, 4095) == pytest.approx(e[1], rel=1e-12)
    # outside the band's codes: printed as it is, never clipped
    assert temp.code_for(band(-1700)) == pytest.approx(-1700, abs=1e-6)
    assert temp.code_for(band(7000)) == pytest.approx(7000, abs=1e-6)
    assert temp.lsb_hz(e) == pytest.approx(lsb(), rel=1e-12)


def test_figures_known_answer():
    f = temp.temp_figures(ENDS, 25.0, 512, 3584)
    assert f["temp_25c_icode"] == pytest.approx(2674, abs=1e-6)
    assert f["temp_125c_icode"] == pytest.approx(-1700, abs=1e-6)
    assert f["temp_m40c_icode"] == pytest.approx(7000, abs=1e-6)
    assert f["temp_25c_f_imin_ghz"] == pytest.approx(ENDS[25.0][0] / 1e9, rel=1e-12)
    assert f["temp_25c_i_span_mhz"] == pytest.approx((ENDS[25.0][0] - ENDS[25.0][1]) / 1e6)
    # the own code at 125 C sits 2674 + 1700 codes above that temperature's 3.2 GHz code:
    # u = U (1 + S 4374/4095) there, f ~54 MHz lower (~4374 LSB, less the line's bend in u)
    d125 = f["temp_125c_drift_mhz"]
    assert d125 == pytest.approx((F * (1 + S * 4374 / 4095) ** -0.5 - F) / 1e6, rel=1e-9)
    assert -4374 * lsb() / 1e6 < d125 < -0.95 * 4374 * lsb() / 1e6
    assert f["temp_m40c_drift_mhz"] == pytest.approx(
        (F * (1 - S * 4326 / 4095) ** -0.5 - F) / 1e6, rel=1e-9)
    assert 4326 * lsb() / 1e6 < f["temp_m40c_drift_mhz"] < 1.05 * 4326 * lsb() / 1e6
    assert f["temp_125c_f_own_code_ghz"] == pytest.approx(F / 1e9 + d125 / 1e3, rel=1e-12)
    # reach at 125 C: 3.2 GHz lies 1700 codes above f(0); at -40 C 2905 codes below f(4095)
    assert f["temp_125c_reach_mhz"] == pytest.approx(
        (ENDS[125.0][0] - F) / 1e6, rel=1e-12)
    assert f["temp_125c_reach_mhz"] == pytest.approx(-1700 * lsb() / 1e6, rel=0.02)
    assert f["temp_m40c_reach_mhz"] == pytest.approx((F - ENDS[-40.0][1]) / 1e6, rel=1e-12)
    assert f["temp_m40c_reach_mhz"] == pytest.approx(-2905 * lsb() / 1e6, rel=0.02)
    assert f["temp_reach_min_mhz"] == f["temp_m40c_reach_mhz"]
    assert f["temp_reach_min_at_c"] == -40.0
    # hold: -40 -> 125 C needs d = -8700: 512 - 8700 codes; the reverse move the same with
    # this symmetric window, so the pair is the first in order and the LSB the same
    assert f["temp_hold_margin_codes"] == pytest.approx(512 - 8700, abs=1e-6)
    assert f["temp_hold_margin_mhz"] == pytest.approx((512 - 8700) * lsb() / 1e6, rel=1e-9)
    assert (f["temp_hold_from_c"], f["temp_hold_to_c"]) == (-40.0, 125.0)
    assert f["temp_hold_d_codes"] == pytest.approx(-8700, abs=1e-6)
    assert (f["temp_hold_i_low"], f["temp_hold_i_high"]) == (512, 3584)
    # the other helper's narrower window [1536, 2560): 1536 - 8700
    g = temp.temp_figures(ENDS, 25.0, 1536, 2560)
    assert g["temp_hold_margin_codes"] == pytest.approx(1536 - 8700, abs=1e-6)


def test_a_drift_inside_the_reach_gives_positive_margins():
    ends = {25.0: band(2048), 125.0: band(1648), -40.0: band(2348)}
    f = temp.temp_figures(ends, 25.0, 1536, 2560)
    # reach: at 125 C 3.2 GHz sits at code 1648 (1648 codes to 0), at -40 C at 2348 (1747 to 4095)
    assert f["temp_125c_reach_mhz"] == pytest.approx(1648 * lsb() / 1e6, rel=0.02)
    assert f["temp_reach_min_mhz"] == f["temp_125c_reach_mhz"] > 0
    # hold: the largest move is 700 codes (-40 <-> 125 C): 1536 - 700 to spare
    assert f["temp_hold_margin_codes"] == pytest.approx(836, abs=1e-6)
    assert f["temp_hold_margin_mhz"] == pytest.approx(836 * lsb() / 1e6, rel=1e-9)


@pytest.mark.parametrize("own", [25.0, 125.0, -40.0])
def test_reach_is_of_the_other_temperatures_only(own):
    f = temp.temp_figures(ENDS, own, 512, 3584)
    assert f"temp_{temp.tag(own)}c_reach_mhz" not in f
    others = [t for t in ENDS if t != own]
    r = {t: f[f"temp_{temp.tag(t)}c_reach_mhz"] for t in others}
    assert f["temp_reach_min_mhz"] == min(r.values())
    assert f[f"temp_{temp.tag(own)}c_icode"] == pytest.approx(temp.code_for(ENDS[own]))


def test_reach_picks_the_worse_temperature_in_both_orders():
    # 125 C the worse first, then -40 C the worse
    a = temp.temp_figures({25.0: band(2000), 125.0: band(-300), -40.0: band(4200)}, 25.0,
                          512, 3584)
    assert a["temp_reach_min_at_c"] == 125.0 and a["temp_reach_min_mhz"] < 0
    b = temp.temp_figures({25.0: band(2000), 125.0: band(-100), -40.0: band(4500)}, 25.0,
                          512, 3584)
    assert b["temp_reach_min_at_c"] == -40.0
    assert b["temp_reach_min_mhz"] == pytest.approx(-405 * lsb() / 1e6, rel=0.02)


def test_hold_pair_order_with_an_uneven_window():
    # window [512, 3000): 1096 codes above its top, 512 below its bottom.  A move of +-2000
    # codes: upwards leaves 1096 - 2000 = -904, downwards 512 - 2000 = -1488: the worst pair
    # is the move whose code falls, whichever temperature is the higher code
    lsbs = {25.0: lsb(), 125.0: lsb()}
    h = temp.hold_margin({25.0: 3000.0, 125.0: 1000.0}, lsbs, 512, 3000)
    assert h["margin_codes"] == pytest.approx(-1488)
    assert (h["from_c"], h["to_c"]) == (25.0, 125.0)
    h = temp.hold_margin({25.0: 1000.0, 125.0: 3000.0}, lsbs, 512, 3000)
    assert h["margin_codes"] == pytest.approx(-1488)
    assert (h["from_c"], h["to_c"]) == (125.0, 25.0)
    # the margin is a move's, not a code's position: the same move of 2000 elsewhere in 0..4095
    h = temp.hold_margin({25.0: 2500.0, 125.0: 500.0}, lsbs, 512, 3000)
    assert h["margin_codes"] == pytest.approx(-1488)


def test_hold_converts_at_the_worse_temperature_in_both_orders():
    # the worst pair's two temperatures have LSBs of 10 and 15 kHz: with no code to spare the
    # larger LSB gives the worse (lower) figure, with codes to spare the smaller
    codes = {-40.0: 4000.0, 125.0: 0.0}
    for big in (-40.0, 125.0):
        lsbs = {t: (15e3 if t == big else 10e3) for t in codes}
        h = temp.hold_margin(codes, lsbs, 512, 3584)
        assert h["margin_codes"] == pytest.approx(512 - 4000)
        assert h["lsb_at_c"] == big
        assert h["margin_mhz"] == pytest.approx((512 - 4000) * 15e3 / 1e6)
    codes = {-40.0: 2100.0, 125.0: 2000.0}
    for small in (-40.0, 125.0):
        lsbs = {t: (10e3 if t == small else 15e3) for t in codes}
        h = temp.hold_margin(codes, lsbs, 512, 3584)
        assert h["margin_codes"] == pytest.approx(412)
        assert h["lsb_at_c"] == small
        assert h["margin_mhz"] == pytest.approx(412 * 10e3 / 1e6)


def test_hold_is_the_least_over_all_three_pairs():
    # the largest move is between 25 and 125 C, not the range's ends
    codes = {-40.0: 2000.0, 25.0: 2600.0, 125.0: 1500.0}
    lsbs = {t: lsb() for t in codes}
    h = temp.hold_margin(codes, lsbs, 1536, 2560)
    assert h["margin_codes"] == pytest.approx(1536 - 1100)
    assert {h["from_c"], h["to_c"]} == {25.0, 125.0}


def test_hold_uses_the_span_of_each_temperature():
    ends = {25.0: band(2048), 125.0: band(1048, span=2 * S), -40.0: band(2548, span=S / 2)}
    f = temp.temp_figures(ends, 25.0, 1536, 2560)
    assert f["temp_125c_icode"] == pytest.approx(1048, abs=1e-6)
    assert f["temp_hold_margin_codes"] == pytest.approx(1536 - 1500)
    # 36 codes to spare: the smaller LSB, -40 C's (half the span)
    assert f["temp_hold_lsb_at_c"] == -40.0
    assert f["temp_hold_margin_mhz"] == pytest.approx(36 * lsb(S / 2) / 1e6, rel=1e-9)


@pytest.mark.parametrize("drop", [25.0, 125.0, -40.0])
def test_a_missing_temperature_fails(drop):
    ends = {t: e for t, e in ENDS.items() if t != drop}
    with pytest.raises(ValueError, match="band ends at"):
        temp.temp_figures(ends, 25.0 if drop != 25.0 else 125.0, 512, 3584)


def test_an_extra_temperature_or_an_own_one_outside_fails():
    with pytest.raises(ValueError, match="band ends at"):
        temp.temp_figures({**ENDS, 85.0: band(0)}, 25.0, 512, 3584)
    with pytest.raises(ValueError, match="own"):
        temp.temp_figures(ENDS, 85.0, 512, 3584, temps=(-40.0, 25.0, 125.0))


@pytest.mark.parametrize("bad", [(math.nan, 3.17e9), (3.23e9, math.inf), (3.23e9, -1.0),
                                 (3.17e9, 3.23e9), (3.2e9, 3.2e9), (3.2e9,), "x"])
def test_garbled_ends_fail(bad):
    ends = {**ENDS, 125.0: bad}
    with pytest.raises(ValueError):
        temp.temp_figures(ends, 25.0, 512, 3584)
    with pytest.raises(ValueError):
        temp.code_for(bad)


@pytest.mark.parametrize("lo,hi", [(3584, 512), (-1, 3584), (512, 4097), (512.0, 3584)])
def test_a_bad_window_fails(lo, hi):
    with pytest.raises(ValueError, match="window"):
        temp.temp_figures(ENDS, 25.0, lo, hi)


def test_hold_fails_on_mismatched_or_garbled_inputs():
    with pytest.raises(ValueError):
        temp.hold_margin({25.0: 1.0, 125.0: 2.0}, {25.0: 1e4}, 512, 3584)
    with pytest.raises(ValueError):
        temp.hold_margin({25.0: 1.0}, {25.0: 1e4}, 512, 3584)
    with pytest.raises(ValueError):
        temp.hold_margin({25.0: math.nan, 125.0: 2.0}, {25.0: 1e4, 125.0: 1e4}, 512, 3584)
    with pytest.raises(ValueError):
        temp.hold_margin({25.0: 1.0, 125.0: 2.0}, {25.0: 1e4, 125.0: 0.0}, 512, 3584)


# ---- the header ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner,own", [("tt", 25.0), ("ss", 125.0), ("ff", -40.0)])
def test_header_at_changes_the_temp_line_alone(corner, own):
    h = spice.header_text(corner)
    assert temp.header_temp(h) == own
    for t in (-40, 25, 125):
        g = temp.header_at(h, t)
        assert temp.header_temp(g) == t
        a, b = h.splitlines(), g.splitlines()
        diff = [(x, y) for x, y in zip(a, b) if x != y]
        assert len(a) == len(b)
        assert diff == ([] if t == own else [(f".temp {own:g}", f".temp {t:g}")])


def test_header_at_reads_signoffs_form():
    # signoff's header (signoff sim ... --corner tt): ".option seed=1 " with a trailing
    # space, then ".temp 25" and ".param vdd=1.8"
    h = "* tt\n.include /k/tt.spice\n.option seed=1 \n.temp 25\n.param vdd=1.8\n"
    g = temp.header_at(h, -40)
    assert g == "* tt\n.include /k/tt.spice\n.option seed=1 \n.temp -40\n.param vdd=1.8\n"


@pytest.mark.parametrize("text", [
    "* h\n.param vdd=1.8\n",                                   # no .temp
    "* h\n.temp 25\n.param vdd=1.8\n.temp 125\n",              # two
    "* h\n.TEMP 25\n  .temp 125\n",                            # two, any case and indent
    "* h\n.temp 25\n.options temp=125\n",                      # an option that sets it too
    "* h\n.temp\n",                                            # no value
    "* h\n.temp 25 125\n",                                     # two values
    "* h\n.temp warm\n",                                       # not a number
])
def test_header_without_one_temp_line_fails(text):
    with pytest.raises(ValueError):
        temp.header_at(text, -40)


def test_header_comment_is_not_a_temp_line():
    h = "* .temp 99 in a comment\n.temp 25\n"
    assert temp.header_at(h, 125) == "* .temp 99 in a comment\n.temp 125\n"


def test_tag_names_a_temperature():
    assert [temp.tag(t) for t in (-40.0, 25.0, 125.0)] == ["m40", "25", "125"]


# ---- the bench's stage (bench_blocks.temp_stage) on written check waves ---------------------
TIMING = {"t_start_ns": 8.0, "t_sw_ns": 14.0, "t_set_ns": 1.5, "ncy": 6.0, "tmax_ps": 1e-3}


def settled_run(folder, ends, h=1.5e-12, tend=23e-9):
    """A check deck's figures and folder whose wave holds f(I min) until 14 ns and f(I max)
    after, both settled, and the 3.2 GHz control (trap's term at tmax 1 fs: ~1e-11, none)."""
    import numpy as np
    f1, f2 = ends
    t = np.arange(0, tend, h)
    tsw = TIMING["t_sw_ns"] * 1e-9
    ph = np.where(t < tsw, f1 * t, f1 * tsw + f2 * (t - tsw))
    folder.mkdir(parents=True)
    rows = ["time vd vc"] + [f"{a:.15e} {b:.9e} {c:.9e}" for a, b, c in
                             zip(t, np.sin(2 * np.pi * ph), np.sin(2 * np.pi * 3.2e9 * t))]
    (folder / "dco_band_wave.txt").write_text("\n".join(rows) + "\n")
    return dict(TIMING), folder


def test_temp_stage_reads_the_runs_and_puts_the_figures(tmp_path, monkeypatch):
    from dunestrobe.bench_blocks import temp_stage
    from dunestrobe.runner import Bench
    from model import logic
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    b = Bench("blocks", "tt")
    runs = {t: settled_run(tmp_path / temp.tag(t), e) for t, e in ENDS.items()}
    temp_stage(b, 26, 25.0, runs[25.0], {t: r for t, r in runs.items() if t != 25.0})
    assert not b.failures
    f = b.figures
    assert f["temp_band"] == 26 and f["temp_own_c"] == 25.0
    for t, i in ((25.0, 2674), (125.0, -1700), (-40.0, 7000)):
        assert f[f"temp_{temp.tag(t)}c_icode"] == pytest.approx(i, abs=2)
    assert f["temp_reach_min_at_c"] == -40.0
    assert f["temp_reach_min_mhz"] == pytest.approx((F - ENDS[-40.0][1]) / 1e6, abs=0.05)
    assert (f["temp_hold_i_low"], f["temp_hold_i_high"]) == (logic.I_LOW, logic.I_HIGH)
    m = min(logic.I_LOW, 4096 - logic.I_HIGH) - 8700
    assert f["temp_hold_margin_codes"] == pytest.approx(m, abs=4)


def test_temp_stage_fails_on_a_missing_or_garbled_run(tmp_path, monkeypatch):
    from dunestrobe.bench_blocks import temp_stage
    from dunestrobe.runner import Bench
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    runs = {t: settled_run(tmp_path / temp.tag(t), e) for t, e in ENDS.items()}
    b = Bench("blocks", "tt")
    temp_stage(b, 26, 25.0, runs[25.0], {125.0: runs[125.0], -40.0: None})
    assert b.failures and "-40 C" in b.failures[0] and "temp_hold_margin_mhz" not in b.figures
    b = Bench("blocks", "tt")
    temp_stage(b, 26, 25.0, None, {125.0: runs[125.0], -40.0: runs[-40.0]})
    assert b.failures and "temp_reach_min_mhz" not in b.figures
    # a temperature not run at all: the set is short
    b = Bench("blocks", "tt")
    temp_stage(b, 26, 25.0, runs[25.0], {125.0: runs[125.0]})
    assert b.failures and "band ends at" in b.failures[0]
    # a run whose wave is gone
    (tmp_path / "125" / "dco_band_wave.txt").unlink()
    b = Bench("blocks", "tt")
    temp_stage(b, 26, 25.0, runs[25.0], {125.0: runs[125.0], -40.0: runs[-40.0]})
    assert b.failures and "125 C" in b.failures[0]


# ---- a run at another temperature (temp.sim_at) through ngspice -----------------------------
TEMP_DECK = """* a resistor with tc1 = 1%/C: 1 kohm at 27 C (its tnom), 330 ohm at -40 C, 1.98 kohm at 125 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
v1 a 0 1
r1 a 0 1k tc1=0.01
.control
op
let r_ohm = -1/i(v1)
print r_ohm
.endc
.end
"""


def _bench(tmp_path, monkeypatch):
    """A runner.Bench at tt whose run folders lie under tmp_path/bench (by-hand netlist)."""
    from dunestrobe.runner import Bench
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    return Bench("blocks", "tt")


@pytest.mark.parametrize("t,r", [(-40.0, 330.0), (125.0, 1980.0), (27.0, 1000.0)])
def test_sim_at_runs_the_deck_at_the_temperature(tmp_path, monkeypatch, t, r):
    b = _bench(tmp_path, monkeypatch)
    deck = tmp_path / "tc.sp"
    deck.write_text(TEMP_DECK)
    base = (spice.ROOT / "tests/cases/stub_header.spice").read_text()     # .temp 27
    fig, folder = temp.sim_at(b, str(deck), "run", {}, t, base)
    assert fig["r_ohm"] == pytest.approx(r, rel=1e-6)
    assert temp.header_temp((folder / "header.spice").read_text()) == t
    assert f".include {folder / 'header.spice'}" in (folder / "run.sp").read_text()


def test_sim_at_fails_before_running_on_a_bad_header(tmp_path, monkeypatch):
    b = _bench(tmp_path, monkeypatch)
    deck = tmp_path / "tc.sp"
    deck.write_text(TEMP_DECK)
    with pytest.raises(ValueError, match="2 `.temp` lines"):
        temp.sim_at(b, str(deck), "run", {}, -40.0, ".temp 27\n.temp 125\n.param vdd=1.8\n")
    assert not (tmp_path / "bench" / "run" / "run.sp").exists()


def test_base_header_is_signoffs_when_set_else_the_by_hand_one(tmp_path, monkeypatch):
    h = tmp_path / "header.spice"
    h.write_text("* ss from signoff\n.temp 125\n.param vdd=1.71\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(h))
    assert temp.base_header("tt") == h.read_text()
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert temp.base_header("ff") == spice.header_text("ff")
    assert temp.header_temp(temp.base_header("ff")) == -40.0
