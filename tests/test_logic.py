"""Known-answer tests of the logic mirror's lock detector and reference gap (model/logic.py) and
of the lock-flag cases (model/lock_cases.py)."""
import copy
import warnings
from pathlib import Path

import numpy as np
import pytest

from model import figures, lock_cases as C, logic as L, loop, params
from model.plant import DCO

CASES = Path(__file__).parent / "cases"
W = L.WIN_L


def corner(c):
    return params.load(CASES / f"model_params_{c}.json")


# ------------------------------------------------------------------------------ lock detector
def feed(ld, decisions, dn=W, mask=None, c_start=0, n0=0):
    """Clock ld with `decisions` and a div32 count advancing dn per W edges (from c_start at
    edge n0, mod 2^13).  Returns the edges (1-based) at which locked first rose and loss pulsed."""
    rose, losses = None, []
    for i, x in enumerate(decisions):
        n = n0 + i + 1
        cnt = (c_start + (n * dn) // W) % L.COUNT_MOD
        ld.clock(x, bool(mask and mask(n)), False, cnt)
        if ld.locked and rose is None:
            rose = n
        if ld.loss:
            losses.append(n)
    return rose, losses


def fresh(c_start=0):
    ld = L.LockDetect()
    ld.clock(0, False, True, c_start)        # restart: c0 taken, the first window masked
    return ld


def alternate(n):
    return [i % 2 for i in range(n)]


def test_lock_detect_known_sequences():
    """Moved from test_model.py: masked window, then two good ones; the 33rd equal decision
    is a loss; runs of 9 (R_LOCK's old limit) now lock where the count passes (R21)."""
    ld = fresh()
    rose, losses = feed(ld, alternate(4 * W))
    assert (rose, losses) == (3 * W, [])
    rose, losses = feed(ld, [0] + [1] * 32, n0=4 * W)
    assert ld.locked and losses == []
    rose, losses = feed(ld, [1], n0=4 * W + 33)
    assert losses == [4 * W + 34] and ld.locked == 0
    ld = fresh()
    rose, losses = feed(ld, ([1] * 9 + [0] * 9) * 60)
    assert (rose, losses) == (3 * W, [])


@pytest.mark.parametrize("off,locks", [(2, True), (-2, True), (3, False), (-3, False),
                                        (0, True), (1, True), (-1, True)])
def test_lock_detect_count_tolerance_both_signs(off, locks):
    ld = fresh()
    rose, losses = feed(ld, alternate(6 * W), dn=W + off)
    if locks:
        assert (rose, losses) == (3 * W, [])
    else:                                    # every unmasked window is a loss; never locked
        assert (rose, losses) == (None, [2 * W, 3 * W, 4 * W, 5 * W, 6 * W])
        assert ld.n == W + off


@pytest.mark.parametrize("off", [3, -3, 40])
def test_lock_detect_bad_count_after_lock_is_a_loss(off):
    ld = fresh()
    feed(ld, alternate(3 * W))
    assert ld.locked
    # window 4 holds the step: its count is W + off (the count's rate changes at its start)
    rose, losses = feed(ld, alternate(W), dn=W + off, c_start=-3 * off, n0=3 * W)
    assert losses == [4 * W] and ld.locked == 0 and ld.n == W + off


def test_lock_detect_count_wraps_mod_8192():
    ld = fresh(c_start=L.COUNT_MOD - 100)
    rose, losses = feed(ld, alternate(4 * W), c_start=L.COUNT_MOD - 100)
    assert (rose, losses) == (3 * W, []) and ld.n == W


@pytest.mark.parametrize("run,locks", [(32, True), (33, False)])
def test_lock_detect_runs_of_32_lock_33_never(run, locks):
    ld = fresh()
    seq = ([1] * run + [0] * run) * (6 * W // run)
    rose, losses = feed(ld, seq)
    if locks:
        assert (rose, losses) == (3 * W, [])
    else:
        assert rose is None and losses and losses[0] > W and all(np.diff(losses) == run)


def test_lock_detect_masked_window_neither_locks_nor_loses():
    ld = fresh()
    feed(ld, alternate(3 * W))
    assert ld.locked
    # window 4 masked at one edge: a run of 40 and a count 50 off in it are no loss
    seq = alternate(100) + [1] * 40 + alternate(W - 140)
    rose, losses = feed(ld, seq, dn=W + 50, c_start=-150, n0=3 * W, mask=lambda n: n == 3 * W + 7)
    assert losses == [] and ld.locked == 1 and ld.good1 == 0
    # from a restart: masked windows never lock, whatever their counts and runs
    ld = fresh()
    rose, losses = feed(ld, alternate(8 * W), mask=lambda n: (n // 100) % 2 == 0)
    assert (rose, losses) == (None, [])


def test_lock_detect_restart_takes_c0_and_windows_run_back_to_back():
    ld = fresh()
    feed(ld, alternate(3 * W + 17))
    ld.clock(0, False, True, 5000)           # restart: locked cleared without a loss
    assert (ld.locked, ld.loss, ld.c0) == (0, 0, 5000)
    rose, losses = feed(ld, alternate(3 * W), c_start=5000)
    assert (rose, losses) == (3 * W, []) and ld.n == W and ld.c0 == (5000 + 3 * W) % L.COUNT_MOD
    # a count that jumps by 3 inside a window: that window is a loss, the next one is good
    ld = fresh()
    cnt = [n + (3 if n >= 2 * W + 100 else 0) for n in range(1, 5 * W + 1)]
    out = []
    for n, c in enumerate(cnt, 1):
        ld.clock(n % 2, False, False, c)
        if ld.loss:
            out.append(n)
    assert out == [3 * W] and ld.locked == 1


# ------------------------------------------------------------------------------ reference gap
@pytest.fixture(scope="module")
def snaps():
    """Logic copies from one cold start at tt, taken some edges into each state; a FAIL from a
    reference out of reach."""
    p = corner("tt")
    want = {L.SETTLE_S: 100, L.SEARCH: 2 * (L.T_BS + L.M_DEFAULT) + 40, L.RECOUNT: 60, L.WIDE: 600,
            L.RECENTRE: 0, L.TRIM_MEAN: 100, L.TRIM_UP: 80, L.TRIM_DN: 80, L.NARROW: 3 * W + 10}
    got, since = {}, {"s": None, "n": 0}

    def stop(g, n):
        if g.state != since["s"]:
            since.update(s=g.state, n=n)
        if g.state in want and g.state not in got and n - since["n"] == want[g.state]:
            got[g.state] = copy.deepcopy(g)
        return len(got) == len(want)

    loop.simulate(p, L.Logic(), 20000, seed=1, stop=stop)
    r = loop.simulate(p, L.Logic(), 20000, ref_offset=0.5, seed=1,
                      stop=lambda g, n: g.state == L.FAIL)
    assert r.logic.state == L.FAIL
    got[L.FAIL] = copy.deepcopy(r.logic)
    assert set(got) == set(want) | {L.FAIL}
    return p, got


def gap(lg, early=1, count=1234):
    g = copy.deepcopy(lg)
    g.clock(early, count, ref_gap=True)
    return g


def state_of(lg):
    d = {k: v for k, v in vars(lg).items() if k not in ("ld", "f", "counts")}
    return d, vars(lg.ld), vars(lg.f)


@pytest.mark.parametrize("s", [L.SETTLE_S, L.FAIL])
def test_gap_in_settle_and_fail_carries_on(snaps, s):
    _, got = snaps
    a, b = gap(got[s]), copy.deepcopy(got[s])
    b.clock(1, 1234)
    assert state_of(a) == state_of(b)


@pytest.mark.parametrize("s", [L.SEARCH, L.RECOUNT])
def test_gap_in_search_or_recount_searches_anew(snaps, s):
    _, got = snaps
    lg = got[s]
    assert lg.band != 32 or s == L.RECOUNT
    g = gap(lg)
    assert (g.state, g.band, g.bit, g.b, g.cnt, g.icode) == (L.SEARCH, 32, 5, 0, 0, L.I_MID)
    assert g.f.acc == (L.I_MID << 5) | L.FRAC0 and g.to_used == lg.to_used
    assert (g.ld.mwin, g.ld.win, g.ld.c0, g.ld.locked) == (1, 0, 1234, 0)


@pytest.mark.parametrize("s", [L.WIDE, L.RECENTRE, L.TRIM_MEAN, L.TRIM_UP, L.TRIM_DN, L.NARROW])
@pytest.mark.parametrize("early", [0, 1])
def test_gap_in_wide_to_narrow_goes_to_wide_keeping_k_and_icode(snaps, s, early):
    _, got = snaps
    lg = got[s]
    g = gap(lg, early)
    assert (g.state, g.k, g.band, g.cnt, g.lock) == (L.WIDE, lg.k, lg.band, 0, 0)
    assert (g.ld.mwin, g.ld.win, g.ld.c0, g.ld.locked) == (1, 0, 1234, 0)
    kept = ("to_used", "trimmed", "steps", "cal_done", "held")
    assert [getattr(g, a) for a in kept] == [getattr(lg, a) for a in kept]
    # the accumulator is kept: this edge's own I step (the state before it) and no load
    ki = {L.WIDE: L.KI_WIDE, L.RECENTRE: L.KI_WIDE, L.TRIM_MEAN: L.KI_WIDE, L.NARROW: L.KI_NARROW}
    step = ki.get(s, 0)
    assert g.f.acc == lg.f.acc + (step if early else -step)
    if s in (L.TRIM_UP, L.TRIM_DN):          # the forced codes one edge more, then the wide gear's
        force = L.B + L.G if s == L.TRIM_UP else L.B - L.G
        assert g.phi == g.plo == force
        g.clock(early, 1300)
        assert (g.phi, g.plo) == (L.code_hi(g.k, True), L.code_lo(g.k, True))


@pytest.mark.parametrize("s,retrims", [(L.TRIM_UP, True), (L.NARROW, False)])
def test_gap_relocks_through_wide(snaps, s, retrims):
    """A gap in the trim discards it (the next wide lock trims again); one in NARROW relocks
    through WIDE with k kept and no new trim."""
    p, got = snaps
    g = gap(got[s])
    r = loop.simulate(p, g, 8000, seed=2, stop=lambda lg, n: bool(lg.lock))
    seen = set(r.state.tolist())
    assert g.lock == 1 and g.k == got[s].k and L.SEARCH not in seen
    assert (L.TRIM_MEAN in seen) == retrims and L.RECENTRE in seen


# ------------------------------------------------------------------------------ step judge
T = 10e-9


def record(ppm, lock, state=None):
    """Reference edges every T, the divided phase advancing (1 + ppm 1e-6) a cycle."""
    ppm = np.asarray(ppm, float)
    n = len(ppm)
    psi = np.concatenate(([0.0], np.cumsum(1 + ppm[:-1] * 1e-6)))
    st = np.full(n, L.NARROW) if state is None else state
    return np.arange(n) * T, psi, np.asarray(lock), st


NS, NE = 2000, 12000                          # the step's cycle, the record's length


def profile(off_ppm, off_to, fall=None, rise=None):
    ppm = np.zeros(NE)
    ppm[NS:off_to] = off_ppm
    lock = np.ones(NE, int)
    if fall is not None:
        lock[fall:rise] = 0
    return ppm, lock


def test_span_errors_known_answer_and_sign():
    t, psi, _, _ = record(np.full(3000, 150.0), np.ones(3000))
    e = C.span_errors_ppm(t, psi, 1 / T)
    assert len(e) == 2000 and np.allclose(e, 150.0, atol=1e-6)
    t, psi, _, _ = record(np.full(3000, -150.0), np.ones(3000))
    assert np.allclose(C.span_errors_ppm(t, psi, 1 / T), -150.0, atol=1e-6)
    assert np.allclose(C.span_errors_ppm(t, psi, 2 / T), -0.5e6, rtol=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_lock_up_while_off_is_a_miss(sign):
    ppm, lock = profile(sign * 150.0, NE)
    j = C.judge_step(*record(ppm, lock), NS, 1 / T)
    assert (j["ok"], j["c1"], j["c2"], j["c3"], j["latency_cyc"]) == (0, 0, 0, 0, -1)
    assert j["worst_ppm"] == pytest.approx(sign * 150.0, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_lock_down_while_off_passes(sign):
    ppm, lock = profile(sign * 150.0, NS + 3000, fall=NS + 40, rise=NS + 5000)
    j = C.judge_step(*record(ppm, lock), NS, 1 / T)
    assert (j["ok"], j["latency_cyc"], j["left"]) == (1, 40, 1)
    assert j["relock_us"] == pytest.approx(50.0, abs=1e-6)
    assert abs(j["worst_ppm"]) < 1e-3


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_off_only_before_d_passes(sign):
    ppm, lock = profile(sign * 400.0, NS + C.D_CYCLES, fall=NS + 35, rise=NS + 1600)
    j = C.judge_step(*record(ppm, lock), NS, 1 / T)
    assert (j["ok"], j["left"], j["latency_cyc"]) == (1, 1, 35)


@pytest.mark.parametrize("fall,ok", [(NS + C.D_CYCLES, 1), (NS + C.D_CYCLES + 1, 0)])
def test_judge_fall_at_d_passes_one_later_misses(fall, ok):
    ppm, lock = profile(300.0, NS + 4000, fall=fall, rise=NS + 6000)
    j = C.judge_step(*record(ppm, lock), NS, 1 / T)
    assert (j["ok"], j["c1"], j["c2"]) == (ok, ok, ok)


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_rise_while_still_off_is_a_miss(sign):
    ppm, lock = profile(sign * 150.0, NS + 5000, fall=NS + 40, rise=NS + 4000)
    j = C.judge_step(*record(ppm, lock), NS, 1 / T)
    assert (j["ok"], j["c1"], j["c2"], j["c3"]) == (0, 1, 0, 1)


# Design review R37's record: 300 ppm off for 600 cycles, the flag down at 40, up for one edge
# at D + 4 and truly relocked at 5000 (a judge that read the flag at D alone passed it, relock
# 5.2 us).  The same record without the blip is the clean relock that passes.
R37 = {"off_ppm": 300.0, "off_cyc": 600, "fall": 40, "blip": C.D_CYCLES + 4, "rise": 5000}


def r37_record(sign=1, blip=R37["blip"]):
    ppm, lock = profile(sign * R37["off_ppm"], NS + R37["off_cyc"], fall=NS + R37["fall"],
                        rise=NS + R37["rise"])
    if blip is not None:
        lock[NS + blip] = 1
    return record(ppm, lock)


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_r37_one_edge_up_after_d_misses(sign):
    j = C.judge_step(*r37_record(sign), NS, 1 / T)
    assert (j["ok"], j["c1"], j["c2"], j["c3"], j["c4"], j["left"]) == (0, 0, 1, 1, 1, 1)
    assert j["latency_cyc"] == R37["fall"]
    assert j["relock_us"] == pytest.approx(R37["rise"] * T * 1e6, abs=1e-6)   # not 5.2 us


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_r37_clean_relock_passes(sign):
    j = C.judge_step(*r37_record(sign, blip=None), NS, 1 / T)
    assert (j["ok"], j["c1"], j["left"], j["latency_cyc"]) == (1, 1, 1, R37["fall"])
    assert j["relock_us"] == pytest.approx(50.0, abs=1e-6)


# the blip's edge against D and the final rise: before D it is the latency's to spend; at D, two
# edges before the final rise (one before merges with it) or anywhere between, a miss
@pytest.mark.parametrize("blip,ok", [(C.D_CYCLES - 1, 1), (C.D_CYCLES, 0), (2000, 0),
                                     (R37["rise"] - 2, 0)])
def test_judge_blip_from_d_to_the_final_rise_misses(blip, ok):
    j = C.judge_step(*r37_record(1, blip), NS, 1 / T)
    assert (j["ok"], j["c1"]) == (ok, ok)


def test_judge_blip_with_the_flag_ending_down_misses():
    """No final rise (the case ends in FAIL): (1) reads every edge from D to the record's end."""
    ppm, lock = profile(300.0, NS + 600, fall=NS + 40, rise=NE)
    lock[NE - 10] = 1
    state = np.full(NE, L.NARROW)
    state[NS + 40:] = L.FAIL
    j = C.judge_step(*record(ppm, lock, state), NS, 1 / T)
    assert (j["ok"], j["c1"], j["c3"], j["relock_us"]) == (0, 0, 1, -1.0)
    lock[NE - 10] = 0
    assert C.judge_step(*record(ppm, lock, state), NS, 1 / T)["ok"] == 1


def test_judge_small_excursion_with_the_flag_up_passes():
    ppm, lock = profile(80.0, NE)
    j = C.judge_step(*record(ppm, lock), NS, 1 / T)
    assert (j["ok"], j["left"], j["latency_cyc"], j["relock_us"]) == (1, 0, -1, 0.0)


@pytest.mark.parametrize("end_state,ok", [(L.FAIL, 1), (L.WIDE, 0)])
def test_judge_ends_in_fail_or_down(end_state, ok):
    ppm, lock = profile(150.0, NE, fall=NS + 40, rise=NE)
    state = np.full(NE, L.NARROW)
    state[NS + 40:] = end_state
    j = C.judge_step(*record(ppm, lock, state), NS, 1 / T)
    assert (j["ok"], j["c3"], j["fail"], j["relock_us"]) == (ok, ok, ok, -1.0)


def test_judge_over_budget_misses():
    ppm, lock = profile(150.0, NS + 3000, fall=NS + 40, rise=NS + 5000)
    j = C.judge_step(*record(ppm, lock), NS, 1 / T, budget=NE - NS - 2)
    assert (j["c3"], j["c4"], j["ok"]) == (1, 0, 0)


@pytest.mark.parametrize("garble", ["nan", "short", "lock2", "length", "not_up", "time",
                                    "lock_half", "state_nan"])
def test_judge_garbled_or_short_record_raises(garble):
    ppm, lock = profile(150.0, NS + 3000, fall=NS + 40, rise=NS + 5000)
    t, psi, lock, st = record(ppm, lock)
    n_step = NS
    if garble == "nan":
        psi[5000] = np.nan
    elif garble == "short":
        t, psi, lock, st = t[:NS + 1400], psi[:NS + 1400], lock[:NS + 1400], st[:NS + 1400]
    elif garble == "lock2":
        lock[100] = 2
    elif garble == "length":
        psi = psi[:-1]
    elif garble == "not_up":
        n_step = NS + 100
    elif garble == "time":
        t[6000] = t[5000]
    elif garble == "lock_half":               # an integer cast would read 0.5 as 0
        lock = lock.astype(float)
        lock[NS + 2000] = 0.5
    elif garble == "state_nan":
        st = st.astype(float)
        st[NS + 2000] = np.nan
    with pytest.raises(ValueError):
        C.judge_step(t, psi, lock, st, n_step, 1 / T)


# ------------------------------------------------------------------------------ periodic judge
def pj_record(rise, n=20000, fall_at=None, run_at=None, run=20):
    d = np.array(alternate(n))
    if run_at is not None:
        d[run_at - 1], d[run_at:run_at + run], d[run_at + run] = 0, 1, 0
    lock = np.zeros(n, int)
    if rise is not None:
        lock[rise:] = 1
    if fall_at is not None:
        lock[fall_at:fall_at + 800] = 0
    return np.arange(n) * T, d, lock


@pytest.mark.parametrize("rise,met", [(14990, 1), (15010, 0)])
def test_pj_judge_lock_time_limit(rise, met):
    j = C.judge_pj(*pj_record(rise, run_at=rise + 100), after=4096)
    assert (j["met"], j["max_run"], j["falls"]) == (met, 20, 0)
    assert j["lock_us"] == pytest.approx(rise * T * 1e6)


def test_pj_judge_a_fall_or_no_lock_misses():
    j = C.judge_pj(*pj_record(9000, fall_at=11000), after=4096)
    assert (j["met"], j["falls"]) == (0, 1)
    j = C.judge_pj(*pj_record(None))
    assert (j["met"], j["lock_us"]) == (0, -1.0)
    j = C.judge_pj(*pj_record(9000, run_at=9000 + 4097), after=4096)   # a run after the span
    assert j["max_run"] == 1


@pytest.mark.parametrize("garble", ["short", "d2", "length"])
def test_pj_judge_garbled_raises(garble):
    t, d, lock = pj_record(9000)
    if garble == "short":
        t, d, lock = t[:12000], d[:12000], lock[:12000]
    elif garble == "d2":
        d[3] = 2
    else:
        d = d[:-1]
    with pytest.raises(ValueError):
        C.judge_pj(t, d, lock, after=4096)


def test_names_and_constants():
    assert C.LOCK_N_MAX == figures.LOCK_N_MAX and C.D_CYCLES == 516
    assert [C.step_name("dco", v) for v in (60e6, -300e6)] == ["dco_p60mhz", "dco_m300mhz"]
    assert [C.step_name("ref", v) for v in (0.015, -0.10)] == ["ref_p1p5pct", "ref_m10pct"]
    assert C.pj_name(5e-12, 3e6) == "pj_5ps_3mhz"
    with pytest.raises(ValueError):
        C.step_name("temp", 1.0)


# ------------------------------------------------------------------------------ the cases
# Listed misses (printed, asserted equal so that a change shows); none at present.  (Before the
# sequencer masked NARROW's first 512 edges, a relock that ran the trim again missed criterion
# (2) in 4, 4 and 8 of the 14 cases at tt, ss and ff: docs/failures.md.)
STEP_MISSES = {"tt": [], "ss": [], "ff": []}
PJ_MISSES = {"tt": [], "ss": [], "ff": []}


@pytest.mark.parametrize("c", ["tt", "ss", "ff"])
def test_step_cases(c):
    p = corner(c)
    n_lock = C.lock_cycle(p)
    ctl = C.step_case(p, "dco", 0.0, n_lock)
    assert (ctl["ok"], ctl["latency_cyc"], ctl["relock_us"]) == (1, -1, 0.0)
    assert 0 < abs(ctl["worst_ppm"]) < 1.0
    missed = []
    for kind, v in [("dco", x) for x in C.DCO_STEPS_HZ] + [("ref", x) for x in C.REF_STEPS]:
        j = C.step_case(p, kind, v, n_lock)
        name = C.step_name(kind, v)
        print(f"{c} {name}: latency {j['latency_cyc']} cycles, relock {j['relock_us']:.1f} us, "
              f"worst {j['worst_ppm']:.1f} ppm, fail {j['fail']}, c1..c4 "
              f"{j['c1']}{j['c2']}{j['c3']}{j['c4']}, ok {j['ok']}")
        assert 0 <= j["latency_cyc"] <= C.D_CYCLES and j["c1"] and j["c3"] and j["c4"]
        if not j["ok"]:
            missed.append(name)
    print(f"{c}: step misses {len(missed)}: {missed}")
    if missed:
        warnings.warn(f"{c}: listed step misses {missed}")
    assert missed == STEP_MISSES[c]


@pytest.mark.parametrize("c", ["tt", "ss", "ff"])
def test_periodic_cases(c):
    p = corner(c)
    missed = []
    for a in C.PJ_AMPS_PP_S:
        for f in C.PJ_FREQS_HZ:
            j = C.pj_case(p, a, f)
            name = C.pj_name(a, f)
            print(f"{c} {name}: lock {j['lock_us']:.1f} us, met {j['met']}, "
                  f"max run {j['max_run']}, falls {j['falls']}")
            if not j["met"]:
                missed.append(name)
    print(f"{c}: pj_misses = {len(missed)}: {missed}")
    if missed:
        warnings.warn(f"{c}: listed periodic misses {missed}")
    assert missed == PJ_MISSES[c]


def test_cli_prints_figures(monkeypatch, capsys):
    monkeypatch.setattr(C, "DCO_STEPS_HZ", (300e6,))
    monkeypatch.setattr(C, "REF_STEPS", ())
    monkeypatch.setattr(C, "PJ_AMPS_PP_S", (5e-12,))
    monkeypatch.setattr(C, "PJ_FREQS_HZ", (3e6,))
    assert C.main([str(CASES / "model_params_tt.json")]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert out["corner"] == "tt" and out["lkstep_control_ok"] == "1" and out["pj_control_ok"] == "1"
    assert out["lkstep_dco_p300mhz_ok"] == "1" and out["pj_5ps_3mhz_met"] == "1"
    assert out["lkstep_misses"] == "0" and out["pj_missed"] == "none"
    assert C.main([]) == 2
    with pytest.raises(ValueError):
        C.main([str(CASES / "missing.json")])


def test_narrow_masks_two_windows_after_entry():
    """NARROW masks the lock detector over its first 511 edges: with alternating decisions and
    a perfect count the flag rises 4 windows (1024 edges) after the entering edge, not 3 (the
    two masked windows) and not 5 (a mask reaching the second window's last edge)."""
    lg = L.Logic(settle=4, ovr_band=20, ovr_icode=2048, ovr_k=4)
    states, locks = [], []
    for n in range(3000):
        lg.clock(n % 2, n % L.COUNT_MOD)
        states.append(lg.state)
        locks.append(lg.lock)
    n_narrow = states.index(L.NARROW)
    n_lock = locks.index(1)
    assert n_lock - n_narrow == 4 * 256


# ------------------------------------------------------------------------------ the reach (R36)
REACH_MARGIN = 0.003                 # the cases' distance from each end of the reach
LOCK_LIMIT_US = C.PJ_LIMIT_US        # the lock-time row
FAIL_N_MAX = 2 * (L.SETTLE + 7 * (L.T_BS + L.M_DEFAULT) + L.WIDE_TO) + 3000   # two time-outs


def reach_ref_offset(p, side, inside):
    """ref_offset that puts 32 f_ref REACH_MARGIN inside (or beyond) one end of the logic's
    reach (loop.reach_hz: the recount's tolerance and RECENTRE's limits at bands 0 and 63)."""
    lo, hi = loop.reach_hz(p)
    rel = -REACH_MARGIN if inside else REACH_MARGIN
    f = hi * (1 + rel) if side == "high" else lo * (1 - rel)
    return f / p.f_target_hz - 1.0


def test_preload_known_answers():
    """start + 435 (N - M) 512 / M, floored, clamped to 0..4095."""
    assert [L.preload(2048, d, 512) for d in (-4, -1, 0, 1, 4)] == [308, 1613, 2048, 2483, 3788]
    assert [L.preload(2048, d, 4096) for d in (-1, 1, 4)] == [1993, 2102, 2265]
    assert [L.preload(2048, d, 64) for d in (-1, 1)] == [0, 4095]
    assert (L.preload(100, -1, 512), L.preload(4000, 1, 512), L.preload(1000, 2, 1024)) == (0, 4095, 1435)


def test_preload_at_wide_first_edge():
    """The accumulator takes the preload at WIDE's first edge after the passing recount, not
    at the recount's own edge (which loads the start value, as before)."""
    p = corner("tt")
    r = loop.cold_start(p, ref_offset=0.03, n_max=7000)
    w = r.first(r.state == L.WIDE)
    band, n = r.logic.counts[6]
    assert band == r.band[w] and abs(n - L.M_DEFAULT) <= L.TOL_RC
    assert r.icode[w] == L.I_MID
    assert r.icode[w + 1] == L.preload(L.I_MID, n - L.M_DEFAULT, L.M_DEFAULT)


@pytest.mark.parametrize("c", ["tt", "ss", "ff"])
@pytest.mark.parametrize("side", ["low", "high"])
def test_reach_inside_locks_within_the_row(c, side):
    p = corner(c)
    r = loop.cold_start(p, ref_offset=reach_ref_offset(p, side, True), n_max=C.LOCK_N_MAX)
    n = r.first(r.lock == 1)
    lo, hi = loop.reach_hz(p)
    lock_us = n * p.tref_s * 1e6 if n >= 0 else -1.0
    print(f"{c} {side}: reach {lo / 1e9:.4f} .. {hi / 1e9:.4f} GHz, 0.3% inside: lock "
          f"{lock_us:.2f} us, band {r.logic.band}, time-outs {r.logic.timeouts}")
    assert 0 <= lock_us <= LOCK_LIMIT_US and r.logic.timeouts == 0


@pytest.mark.parametrize("c", ["tt", "ss", "ff"])
@pytest.mark.parametrize("side", ["low", "high"])
def test_reach_outside_fails_cleanly(c, side):
    p = corner(c)
    r = loop.cold_start(p, ref_offset=reach_ref_offset(p, side, False), n_max=FAIL_N_MAX)
    n = r.first(r.state == L.FAIL)
    print(f"{c} {side}: 0.3% beyond the reach: FAIL at {n * p.tref_s * 1e6:.2f} us, band "
          f"{r.logic.band}, recount N {r.logic.counts[-1][1]}, time-outs {r.logic.timeouts}")
    assert n >= 0 and r.logic.cal_fail == 1 and not np.any(r.lock)


def test_reach_case_sees_the_preload(monkeypatch):
    """The slowest reach case, ss low side, with and without the preload (S = 0; design review
    R36): without it the wide gear pulls in from the start value rather than from the count's
    residual, and the flag rises more than two lock windows later (RECENTRE's window bounds
    the residual at the reach's ends to about one count, so the case sees the preload in its
    lock time rather than in a time-out)."""
    p = corner("ss")
    ro = reach_ref_offset(p, "low", True)
    r = loop.cold_start(p, ref_offset=ro, n_max=C.LOCK_N_MAX)
    monkeypatch.setattr(L, "PRELOAD_S", 0)
    r0 = loop.cold_start(p, ref_offset=ro, n_max=C.LOCK_N_MAX)
    n, n0 = r.first(r.lock == 1), r0.first(r0.lock == 1)
    assert 0 <= n and n0 - n > 2 * L.WIN_L


# ------------------------------------------------------------------------------ RECENTRE
@pytest.mark.parametrize("ic_need,step", [(2700, 1), (1400, -1)])
def test_recentre_window_and_three_steps(monkeypatch, ic_need, step):
    """A DCO that follows the band (from WIDE's entry on, each band holds 3.2 GHz at icode
    ic_need, outside RECENTRE's window [1536, 2560) on either side): RECENTRE steps the band
    three times toward mid-scale, each step reloading 2048, the fourth RECENTRE goes on to the
    trim, and the loop locks in NARROW (docs/logic.md, the sequencer's RECENTRE).  The preload
    is off (S = 0), so that every wide lock pulls in from 2048, the same ~650 codes either way."""
    monkeypatch.setattr(L, "PRELOAD_S", 0)
    p = corner("tt")
    dco = DCO(p)
    lg = L.Logic()
    seen = {"wide": False}

    def fo(n):
        seen["wide"] = seen["wide"] or lg.state == L.WIDE
        return p.f_target_hz - dco.f1(lg.band, ic_need, p.p_base) if seen["wide"] else 0.0

    r = loop.simulate(p, lg, 30000, f_offset_hz=fo,
                      stop=lambda g, n: g.lock == 1 or g.state == L.FAIL)
    st, bd, ic = r.state, r.band, r.icode
    out = np.flatnonzero(st[:-1] == L.RECENTRE) + 1
    steps = [int(i) for i in out if st[i] == L.WIDE]
    assert len(steps) == L.RC_STEPS == 3 and len(out) == 4
    assert [int(bd[i] - bd[i - 1]) for i in steps] == [step] * 3
    assert all(int(ic[i]) == L.I_MID for i in steps)
    assert st[out[-1]] == L.TRIM_MEAN and lg.lock == 1 and lg.state == L.NARROW
