"""dunestrobe.metal: the weighted sum on combs of known answer, the drawn bank against a hand
count from the layout script's constants, the kit's tech file read, and bad input refused."""
import math
import re
from pathlib import Path

import pytest

from dunestrobe import metal

RSH = 0.05


def uniform_rail(n, pitch=10.0, width=2.0, rsh=RSH):
    """n equal taps at pitch, the first one pitch from the feed."""
    taps = [((k + 1) * pitch, 1.0 / n) for k in range(n)]
    return metal.weighted(metal.rail_segments(0.0, taps, width, rsh)), rsh * n * pitch / width


@pytest.mark.parametrize("n", [1, 2, 8])
def test_uniform_rail_known_sum(n):
    r, r_end = uniform_rail(n)
    assert r == pytest.approx(r_end * (n + 1) * (2 * n + 1) / (6 * n * n), rel=1e-12)


def test_uniform_rail_tends_to_a_third_of_end_to_end():
    r, r_end = uniform_rail(2000)
    assert r / r_end == pytest.approx(1 / 3, rel=1e-3)
    assert not r / r_end == pytest.approx(2 / 3, rel=0.2)        # a factor 2 is caught


def test_two_rails_in_parallel_halve_and_a_spine_fed_in_the_middle_quarters():
    one, _ = uniform_rail(8)
    taps = [((k + 1) * 10.0, 0.5 / 8) for k in range(8)]
    segs = metal.rail_segments(0.0, taps, 2.0, RSH) * 2            # two rails off one point
    assert metal.weighted(segs) == pytest.approx(one / 2, rel=1e-12)
    # a spine of length 2L to one rail at its far end: fed at the end, the whole R; a spine
    # with rails at both ends fed in the middle: each half L carries half: (1/4 + 1/4) R_L
    end = metal.weighted(metal.spine_segments(0.0, [(100.0, 1.0)], 4.0, RSH))
    mid = metal.weighted(metal.spine_segments(50.0, [(0.0, 0.5), (100.0, 0.5)], 4.0, RSH))
    assert end == pytest.approx(RSH * 25, rel=1e-12)
    assert mid == pytest.approx(RSH * 12.5 / 2, rel=1e-12)


def test_the_far_tap_weighs_more_in_either_order():
    a = metal.weighted(metal.rail_segments(0.0, [(10.0, 0.75), (20.0, 0.25)], 1.0, RSH))
    b = metal.weighted(metal.rail_segments(0.0, [(10.0, 0.25), (20.0, 0.75)], 1.0, RSH))
    assert a == pytest.approx(RSH * 10 * (1 + 0.25 ** 2))
    assert b == pytest.approx(RSH * 10 * (1 + 0.75 ** 2))
    # a rail to the left of its feed reads the same as its mirror image
    c = metal.weighted(metal.rail_segments(0.0, [(-10.0, 0.25), (-20.0, 0.75)], 1.0, RSH))
    assert c == pytest.approx(b)


@pytest.mark.parametrize("bad", [
    lambda: metal.rail_segments(0.0, [(10.0, 1.0)], -2.0, RSH),
    lambda: metal.rail_segments(0.0, [(10.0, 1.0)], 2.0, 0.0),
    lambda: metal.rail_segments(0.0, [], 2.0, RSH),
    lambda: metal.rail_segments(0.0, [(10.0, 0.5), (-10.0, 0.5)], 2.0, RSH),
    lambda: metal.rail_segments(0.0, [(10.0, float("nan"))], 2.0, RSH),
    lambda: metal.weighted([(1.0, 1.5)]),
    lambda: metal.weighted([(float("inf"), 0.5)]),
    lambda: metal.spine_segments(0.0, [], 4.0, RSH),
    lambda: metal.skin_factor(0.0, RSH),
    lambda: metal.band_weights(64, 2.2, {}),
])
def test_bad_input_fails(bad):
    with pytest.raises(ValueError):
        bad()


def test_skin_factor_limits():
    d, k = metal.skin_factor(0.845, 0.047)
    assert d == pytest.approx(1.77, abs=0.01) and k == pytest.approx(1.0, abs=1e-3)
    # a thick plate: current in two skins, R_ac/R_dc -> t / (2 delta)
    d, k = metal.skin_factor(100.0, 0.047 * 0.845 / 100.0)
    assert k == pytest.approx(100.0 / (2 * d), rel=0.02)


TECH_OK = """tech
end
extract
 variants (),(orig),(hrhc)
 lambda 1E6
 variants *
 height allm4 4.0 0.845
 height allm5 5.3 1.26
variants (),(orig),(si)
 resist (allm4)/metal4  	    47
 resist (allm5)/metal5  	    29
variants (hrhc),(hrlc)
 resist (allm4)/metal4  	    56
 resist (allm5)/metal5  	    36
variants (lrhc),(lrlc)
 resist (allm4)/metal4  	    38
 resist (allm5)/metal5  	    21
variants *
end
"""


def test_tech_file_read_and_refused_when_garbled():
    t = metal.tech_metal(TECH_OK)
    assert t["typ"] == {"m4": 0.047, "m5": 0.029}
    assert t["high"]["m4"] == 0.056 and t["low"]["m5"] == 0.021
    assert t["t_um"] == {"m4": 0.845, "m5": 1.26}
    for broken in (TECH_OK.replace("(allm4)/metal4  \t    47", "(allm4)/metal4 x"),
                   TECH_OK.replace("extract", "extrakt"),
                   TECH_OK.replace("height allm5 5.3 1.26", "")):
        with pytest.raises(ValueError):
            metal.tech_metal(broken)


def test_the_kits_tech_file():
    if not metal.TECH.exists():
        pytest.fail(f"the kit's Magic tech file is not at {metal.TECH}")
    t = metal.read_tech()
    assert (t["typ"]["m4"], t["typ"]["m5"]) == (0.047, 0.029)


# ---- the drawn bank ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def drawn():
    cb = metal.load_layout()
    return cb, metal.drawn_geometry(cb)


def test_drawn_comb(drawn):
    cb, geo = drawn
    assert geo["units"] == 63
    s = geo["sides"]
    assert len(s["outn"]["rails"]) == 5 and len(s["outp"]["rails"]) == 4
    for side in s.values():
        assert sum(len(r["taps"]) for r in side["rails"]) == 63
        y0, y1 = side["spine"][1], side["spine"][3]
        assert side["port"][1] == pytest.approx((y0 + y1) / 2)        # mid-spine


def hand_side(cb, side, rsh4, rsh5):
    """One side counted by hand from the layout script's constants (rows, slots, rails)."""
    x_unit = cb.XA0 + cb.DIFF_W / 2
    x_units = cb.SLOTS * cb.UNIT_W
    n_rail = len(cb.ROWS) + 1
    per_row = [sum(n for _, n, _ in bits) for bits in cb.ROWS]
    if side == "outn":
        feed, rails = cb.TANK_X0 + cb.TANK_W, range(0, n_rail, 2)
    else:
        feed, rails = x_units + cb.TANK_GAP, range(1, n_rail, 2)
    r_rails, joins = 0.0, []
    for i in rails:
        count = [0] * cb.SLOTS
        for row in (i - 1, i):                # the rows below and above rail i
            if 0 <= row < len(cb.ROWS):
                for s in range(per_row[row]):
                    count[s] += 1
        taps = [(x_unit + s * cb.UNIT_W, c / 63) for s, c in enumerate(count) if c]
        r_rails += metal.weighted(metal.rail_segments(feed, taps, 2 * cb.RAIL, rsh4))
        joins.append((i * cb.H, sum(count) / 63))
    port = (n_rail - 1) * cb.H / 2
    r_spine = metal.weighted(metal.spine_segments(port, joins, cb.TANK_W, rsh4 * rsh5 / (rsh4 + rsh5)))
    return r_rails, r_spine


def test_drawn_bank_against_a_hand_count(drawn):
    cb, geo = drawn
    m = metal.bank_metal(0.047, 0.029, geo)
    for side in ("outn", "outp"):
        rails, spine = hand_side(cb, side, 0.047, 0.029)
        assert m[side]["rails"] == pytest.approx(rails, rel=1e-6)
        assert m[side]["spine"] == pytest.approx(spine, rel=1e-6)
        assert 0 < m[side]["straps"] < 0.02 * m[side]["r"]
    assert m["r_diff"] == pytest.approx(m["outn"]["r"] + m["outp"]["r"])
    assert m["r_side"] == pytest.approx(m["r_diff"] / 2)
    # R33's range for the drawn bank: ~0.84 (port mid-spine) to ~1.51 ohm (at its end)
    assert 0.8 < m["r_diff"] < 1.0
    end = metal.bank_metal(0.047, 0.029, geo, port_y=geo["sides"]["outn"]["spine"][1])
    assert 1.4 < end["r_diff"] < 1.7


def test_band_weights(drawn):
    cb, geo = drawn
    bits = metal.unit_bits(cb)
    assert len(bits) == 63 and sum(1 for b in bits.values() if b == 5) == 32
    uni = metal.bank_metal(0.047, 0.029, geo)["r_diff"]
    for band in (0, 63):                     # every unit alike: the uniform figure
        w = metal.band_weights(band, 2.2, bits)
        assert metal.bank_metal(0.047, 0.029, geo, w)["r_diff"] == pytest.approx(uni)
    w32 = metal.band_weights(32, 2.2, bits)  # bit 5's rows carry more: not the uniform figure
    assert metal.bank_metal(0.047, 0.029, geo, w32)["r_diff"] != pytest.approx(uni, rel=1e-3)


def test_the_dcos_resistor_reads_the_drawn_squares(drawn):
    """spice/dco.sp's bank metal (one res_generic_m4 a side) holds the squares computed here."""
    _, geo = drawn
    sq = metal.bank_metal(0.047, 0.029, geo)["squares_side"]
    text = (metal.ROOT / "spice/dco.sp").read_text()
    m = re.search(r"^r\w*\s+\S+\s+\S+\s+sky130_fd_pr__res_generic_m4\s+w=([0-9.]+)\s+l=([0-9.]+)",
                  text, re.M)
    assert m, "no res_generic_m4 in spice/dco.sp"
    w, l = float(m.group(1)), float(m.group(2))
    assert l / w == pytest.approx(sq, rel=0.01)


# ---- the blocks bench's reading of the metal and start-up decks ------------------------------
class FakeBench:
    def __init__(self):
        self.figures, self.failures = {}, []

    def put(self, name, v):
        self.figures[name] = float(v)

    def fail(self, what):
        self.failures.append(what)


SU = {"loop_gain": 1.8, "f0_ghz": 2.82, "rp_ohm": 117.0, "gm_neg_ms": 15.4}
AMP = {"amp_v": 0.698, "amp_early_v": 0.699, "ctl_amp_v": 0.9991}


def test_start_figures_read_and_checked():
    from dunestrobe import bench_blocks as bb
    b = FakeBench()
    bb.start_figures(b, 63, SU, AMP)
    assert not b.failures
    assert b.figures["startup_gain_b63"] == 1.8 and b.figures["amp_b63_v"] == 0.698
    for amp, why in (({**AMP, "amp_early_v": 0.60}, "not settled"),       # still growing
                     ({**AMP, "ctl_amp_v": 0.5}, "control"),               # a step too coarse
                     ({k: v for k, v in AMP.items() if k != "amp_v"}, "missing")):
        b = FakeBench()
        bb.start_figures(b, 63, SU, amp)
        assert b.failures and "amp_b63_v" not in b.figures, why
    b = FakeBench()
    bb.start_figures(b, 0, None, AMP)
    assert b.failures and not b.figures


def test_rails_figures_checked():
    from dunestrobe import bench_blocks as bb
    f = {"r_ladder_ohm": 0.856, "r_lumped_ohm": 0.860, "ctl_r_ac_ohm": 0.4626,
         "ctl_r_op_ohm": 0.4626, "r_metal_op_ohm": 0.430}
    b = FakeBench()
    bb.rails_figures(b, f)
    assert not b.failures and b.figures["rails_r_ladder_ohm"] == 0.856
    for bad in ({**f, "r_ladder_ohm": 2 * 0.856}, {**f, "r_lumped_ohm": 2 * 0.860},
                {**f, "ctl_r_ac_ohm": 0.5}, {k: v for k, v in f.items() if k != "r_lumped_ohm"}):
        b = FakeBench()
        bb.rails_figures(b, bad)
        assert b.failures
    b = FakeBench()
    bb.rails_figures(b, None)
    assert b.failures


def test_bank_bench_holds_the_dcos_metal():
    """benches/bank_ratio.sp reads the DCO's own resistor (same w and l as spice/dco.sp)."""
    pat = r"^r\w*\s+\S+\s+\S+\s+sky130_fd_pr__res_generic_m4\s+(w=[0-9.]+\s+l=[0-9.]+)"
    dco = re.search(pat, (metal.ROOT / "spice/dco.sp").read_text(), re.M)
    bank = re.search(pat, (metal.ROOT / "benches/bank_ratio.sp").read_text(), re.M)
    assert dco and bank and dco.group(1) == bank.group(1)


def test_ladder_deck_matches_the_drawn_geometry(drawn):
    """benches/bank_rails_ac.sp's typed geometry against the drawing."""
    _, geo = drawn
    text = (metal.ROOT / "benches/bank_rails_ac.sp").read_text()
    p = {k: float(v) for k, v in re.findall(r"\b(l0n|l0p|pitch|lstrap)=([0-9.]+)", text.split(".subckt")[0])}
    for side, key in (("outn", "l0n"), ("outp", "l0p")):
        g = geo["sides"][side]
        x0, _, x1, _ = g["spine"]
        xs = sorted({t[0] for r in g["rails"] for t in r["taps"]})
        feed, first = (x1, xs[0]) if side == "outn" else (x0, xs[-1])
        assert abs(first - feed) == pytest.approx(p[key], abs=1e-3)
        assert {round(b - a, 3) for a, b in zip(xs, xs[1:])} == {p["pitch"]}
        assert {round(t[1], 3) for r in g["rails"] for t in r["taps"]} == {p["lstrap"]}
