"""The logic bench's cases (cocotb 2.1, Icarus Verilog 13): dunestrobe_logic (rtl/) closed around
the phase-domain model's plant, compared every cycle with the model's logic mirror.

Run by tests/cocotb/run_bench.py, one simulation per case (COCOTB_TEST_FILTER); the module is
not named test_* so that pytest does not collect it.  How the loop is closed (the plant, the
div32 edges, the count the mirror gets): tests/cocotb/closed_loop.py.

Every cycle: ref_clk's rising edge is driven, the RTL's outputs are read after the edge
(ReadOnly), the mirror (model/logic.py) is clocked with the same `early` and div32 count, and
state, band, icode, phi, plo, k, lock, cal_done and cal_fail are compared: the first cycle that
differs fails the case with both sides' values.  Any unknown (x/z) output fails too.  The plant
then takes the RTL's bank lines (band, it/ib, phi, plo) for the cycle, decides `early`, and the
div32 edges of the cycle are driven; `early` changes at the falling reference edge.  Registers go
through APB tasks at the falling edges.

The plant takes the bank codes at the reference edges only: an asynchronous reset between
edges (the reset cases) acts on the plant from the next edge.  Detector noise: the corner's
det_sigma_s, or 0.5 ps rms (seeded) while the parameters give none (a bench choice).

Each case also checks what the logic's contract asks of it (lock within 150 us,
cal_fail for a reference out of reach, the trim's k, recovery after reset, pslverr), so a case
fails when RTL and model agree on a wrong outcome.
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parent))
from closed_loop import (COMPARED, EdgeQueue, Plant, case_params, differences,  # noqa: E402
                         case_source, mirror_outputs, reach_offset, therm_count)
from model import logic as L  # noqa: E402

# Detector noise when the corner parameters give none (det_sigma_s = 0 in the typed-in files):
# a bench choice, 0.5 ps rms, seeded, so the decisions near the threshold are not a fixed
# pattern.  Not a measured figure.
SIGMA_DEFAULT_S = 0.5e-12
LOCK_LIMIT_US = 150.0          # a cold start claims lock within this (the bench's brief)

# The RTL's parameters as built by run_bench.py (the product's; dunestrobe_logic's defaults)
SETTLE = L.SETTLE
M = L.M_DEFAULT

A_CTRL, A_BAND, A_ICODE, A_K, A_LOG2M = 0x0, 0x1, 0x2, 0x3, 0x4
A_STATUS, A_BAND_RD, A_K_RD, A_ICODE_RD, A_N1, A_N2 = 0x8, 0x9, 0xA, 0xB, 0xC, 0xD


class CaseFail(AssertionError):
    pass


class Bench:
    """dunestrobe_logic in a closed loop with the plant and the mirror."""

    OUTS = ("state", "band", "it", "ib", "icode", "phi", "plo", "k", "lock", "cal_done",
            "cal_fail", "gear", "at_low", "at_high", "ld_locked", "prdata", "pslverr")

    def __init__(self, dut, corner="tt", seed=1, sigma_s=None, ref_offset=0.0, f_offset=None):
        self.dut = dut
        self.log = dut._log
        self.p = case_params(corner)
        self.corner = corner
        sig = self.p.det_sigma_s if self.p.det_sigma_s > 0 else SIGMA_DEFAULT_S
        self.sigma = sig if sigma_s is None else sigma_s
        self.plant = Plant(self.p, seed=seed, sigma_s=self.sigma, ref_offset=ref_offset,
                           f_offset=f_offset, t0_fs=0)
        self.half_fs = int(round(self.plant.tr_fs / 2))     # as Plant.step's falling edge
        self.q = EdgeQueue()
        self.rising = 0
        self.cnt_hist = []
        self.d_prev = 0            # the `early` the RTL samples at the next edge
        self.mirror = None         # model/logic.py Logic, clocked from its creation edge
        self.mirror_kw = {}
        self.n = -1                # plant cycle (reference edge) index
        self.cycle_rel = 0         # edges since the last reset release
        self.out = {}
        self.apb = []              # queued APB transactions
        self.pending_mirror = None
        self.apb_cur = None
        self.apb_done = []
        self.target_e = None       # reference phase step at the next edge
        self.on_edge = None        # hook(bench) after each cycle's falling edge
        self.before_step = None    # hook(bench) after the compare, before the plant's step
        self.in_reset = True
        self.unknown = 0
        self.compares = 0
        self.now = 0
        self.handles = [(n, getattr(dut, n)) for n in self.OUTS]
        self.raw = all(hasattr(h, "_handle") and hasattr(h._handle, "get_signal_val_binstr")
                       for _, h in self.handles)

    # ---------------------------------------------------------------- time
    def now_fs(self) -> int:
        return self.now

    async def at(self, t_fs: int):
        """Wait until t_fs (the simulator's step is 1 fs: run_bench.py builds with 1ns/1fs)."""
        dt = t_fs - self.now
        if dt > 0:
            await Timer(dt, unit="step")
            self.now = t_fs

    # ---------------------------------------------------------------- start, reset
    async def start(self, reset_cycles=3, **mirror_kw):
        """Inputs known at time 0, rst_n low for reset_cycles edges, released at a falling edge."""
        d = self.dut
        d.ref_clk.value = 0
        d.rst_n.value = 0
        d.early.value = 0
        d.div32.value = self.plant.level()
        d.psel.value = 0
        d.penable.value = 0
        d.pwrite.value = 0
        d.paddr.value = 0
        d.pwdata.value = 0
        t0 = get_sim_time("step")
        await Timer(1, unit="ns")
        if get_sim_time("step") - t0 != 1_000_000:
            raise RuntimeError("the simulator's time step is not 1 fs (run_bench.py builds 1ns/1fs)")
        self.now = int(get_sim_time("step"))
        self.plant.t0 = self.now + 2_000_000            # first edge 2 ns from now
        self.mirror_kw = mirror_kw
        self.mirror = L.Logic(**mirror_kw)              # reset: its initial codes
        await self.cycles(reset_cycles)
        await self.release()

    async def release(self):
        """Release rst_n at this cycle's falling edge (we are just after it)."""
        self.dut.rst_n.value = 1
        self.in_reset = False
        self.mirror = L.Logic(**self.mirror_kw)         # reset_sync = 2: the synchroniser
        self.cycle_rel = 0

    async def async_reset(self, n_low: int, frac=0.23):
        """rst_n low between edges (frac of a cycle after the next rising edge), n_low edges."""
        tn = self.plant.edge_fs(self.n + 1)
        await self.cycles(1, reset_at=tn + int(frac * 2 * self.half_fs))
        await self.cycles(n_low)
        await self.release()

    # ---------------------------------------------------------------- one cycle
    def read_outputs(self):
        """All outputs as ints (binary strings straight from the simulator: the public
        LogicArray path costs ~10 times more); any x/z fails the case."""
        o = {}
        bad = []
        for name, h in self.handles:
            s = h._handle.get_signal_val_binstr() if self.raw else str(h.value)
            try:
                o[name] = int(s, 2)
            except ValueError:
                bad.append(f"{name}={s}")
                o[name] = None
        if bad:
            self.unknown += 1
            raise CaseFail(f"cycle {self.n} ({self.cycle_rel} after reset): unknown outputs "
                           + ", ".join(bad))
        return o

    def compare(self, o):
        n_ones = therm_count(o["it"])
        if n_ones < 0:
            raise CaseFail(f"cycle {self.n}: it = {o['it']:#x} is not a thermometer code")
        ic_bank = 64 * n_ones + o["ib"]
        if ic_bank != o["icode"]:
            raise CaseFail(f"cycle {self.n}: bank lines give icode {ic_bank}, icode output {o['icode']}")
        if self.mirror is None:
            return
        m = mirror_outputs(self.mirror)
        diff = differences(o, m)
        self.compares += 1
        if diff:
            rows = "; ".join(f"{k}: rtl {a} model {b}" for k, a, b in diff)
            both = ", ".join(f"{k}={o[k]}/{m[k]}" for k in COMPARED)
            raise CaseFail(f"RTL and model differ at cycle {self.n} ({self.cycle_rel} edges after "
                           f"reset release, t = {self.plant.edge_fs(self.n) / 1e6:.3f} ns): {rows}"
                           f"  [rtl/model: {both}; state {L.STATE_NAMES[o['state']] if o['state'] < 10 else o['state']}]")

    async def drive_div32_until(self, t_fs):
        for t, lv in self.q.pop_before(t_fs):
            await self.at(t)
            self.dut.div32.value = lv
            if lv:
                self.rising += 1

    async def cycles(self, count: int, reset_at=None):
        d = self.dut
        for _ in range(count):
            self.n += 1
            tn = self.plant.edge_fs(self.n)
            await self.drive_div32_until(tn)
            await self.at(tn)
            d.ref_clk.value = 1
            self.cnt_hist.append(self.rising)
            await ReadOnly()
            cur = self.apb_cur
            if cur is not None and cur["phase"] == "access" and cur.get("restart_kw") is not None:
                # this edge takes a CTRL write with restart: the overrides act from it (k at
                # once), the sequencer goes to SETTLE at the next edge; a fresh mirror with the
                # overrides starts there (not clocked at that edge: it holds the settle codes)
                self.mirror = None
                self.pending_mirror = cur["restart_kw"]
            elif self.pending_mirror is not None:
                self.mirror_kw = dict(self.pending_mirror, reset_sync=0)
                self.mirror = L.Logic(**self.mirror_kw)
                self.pending_mirror = None
                self.cycle_rel = 0
            elif self.mirror is not None:
                if not self.in_reset:
                    n = self.n
                    cnt = self.cnt_hist[n - 2] if n >= 2 else self.cnt_hist[0]
                    self.mirror.clock(self.d_prev, cnt % L.COUNT_MOD)
                    self.cycle_rel += 1
            o = self.read_outputs()
            self.out = o
            self.compare(o)
            if self.apb_cur is not None and self.apb_cur["phase"] == "access":
                self.apb_cur["phase"] = "done"
            if self.before_step is not None:
                self.before_step(self)
            icode_bank = 64 * therm_count(o["it"]) + o["ib"]
            dn, tog = self.plant.step(o["band"], icode_bank, o["phi"], o["plo"], self.target_e)
            self.target_e = None
            self.q.push(tog)
            tf = tn + self.half_fs
            if reset_at is not None and reset_at < tf:
                await self.drive_div32_until(reset_at)
                await self.at(reset_at)
                d.rst_n.value = 0
                self.in_reset = True
                self.mirror = L.Logic(**self.mirror_kw)
                reset_at = None
            await self.drive_div32_until(tf)
            await self.at(tf)
            d.ref_clk.value = 0
            d.early.value = dn
            self.d_prev = dn
            await self.apb_step()
            if self.on_edge is not None:
                self.on_edge(self)

    async def run_until(self, cond, limit: int):
        """Cycles until cond(bench) (checked after each edge) or limit cycles; True if met."""
        for _ in range(limit):
            await self.cycles(1)
            if cond(self):
                return True
        return False

    # ---------------------------------------------------------------- APB
    def apb_write(self, addr, data):
        t = {"write": True, "addr": addr, "data": data, "phase": "idle"}
        self.apb.append(t)
        return t

    def apb_restart(self, ctrl, **mirror_kw):
        """Write CTRL with restart (bit 4); the mirror restarts as Logic(**mirror_kw)."""
        t = self.apb_write(A_CTRL, ctrl | 0x10)
        t["restart_kw"] = mirror_kw
        return t

    def apb_read(self, addr):
        t = {"write": False, "addr": addr, "data": 0, "phase": "idle"}
        self.apb.append(t)
        return t

    async def apb_step(self):
        """At a falling edge: setup, access (sample pslverr/prdata), then idle."""
        d = self.dut
        cur = self.apb_cur
        if cur is not None and cur["phase"] == "setup":
            d.penable.value = 1
            cur["phase"] = "access"
            await ReadOnly()
            cur["pslverr"] = int(d.pslverr.value)
            cur["prdata"] = int(d.prdata.value)
            return
        if cur is not None and cur["phase"] == "done":
            d.psel.value = 0
            d.penable.value = 0
            d.pwrite.value = 0
            self.apb_done.append(cur)
            self.apb_cur = cur = None
        if cur is None and self.apb:
            cur = self.apb_cur = self.apb.pop(0)
            d.psel.value = 1
            d.penable.value = 0
            d.pwrite.value = 1 if cur["write"] else 0
            d.paddr.value = cur["addr"]
            d.pwdata.value = cur["data"]
            cur["phase"] = "setup"

    async def apb_wait(self, limit=200):
        for _ in range(limit):
            if not self.apb and self.apb_cur is None:
                return
            await self.cycles(1)
        raise CaseFail("APB transactions did not finish")

    # ---------------------------------------------------------------- observation
    @property
    def t_rel_us(self):
        return self.cycle_rel * self.p.tref_s * 1e6


def check(cond, msg):
    if not cond:
        raise CaseFail(msg)


def states_seen(log):
    return " ".join(f"{L.STATE_NAMES[s]}@{n}" for n, s in log)


def track_states(b: Bench):
    """Hook: record (cycle after release, state) at each change, and the band at NARROW."""
    hist = []

    def hook(bb):
        s = bb.out["state"]
        if not hist or hist[-1][1] != s:
            hist.append((bb.cycle_rel, s))
    b.on_edge = hook
    return hist


# ==================================================================== cases
async def cold_start(dut, corner):
    b = Bench(dut, corner)
    hist = track_states(b)
    await b.start()
    n_lim = int(LOCK_LIMIT_US * 1e-6 / b.p.tref_s)
    got = await b.run_until(lambda bb: bb.out["lock"] == 1 or bb.out["cal_fail"] == 1, n_lim)
    check(got and b.out["lock"] == 1,
          f"{corner}: no lock within {LOCK_LIMIT_US} us (states {states_seen(hist)}, "
          f"cal_fail {b.out['cal_fail']})")
    t_lock = b.t_rel_us
    # stays locked, phase inside a small band, over two more lock windows
    emax = 0.0
    for _ in range(256):
        await b.cycles(1)
        check(b.out["lock"] == 1 and b.out["cal_fail"] == 0, f"{corner}: lock dropped after {t_lock:.1f} us")
        emax = max(emax, abs(b.plant.e - b.p.det_offset_s))
    check(b.out["cal_done"] == 1, f"{corner}: cal_done not set in lock")
    check(emax < 50e-12, f"{corner}: divided edge {emax * 1e12:.1f} ps from the threshold in lock")
    b.log.info(f"RESULT cold_{corner}: lock at {t_lock:.2f} us, band {b.out['band']}, icode "
               f"{b.out['icode']}, k {b.out['k']}, |e - offset| <= {emax * 1e12:.2f} ps over 256 cycles; "
               f"states {states_seen(hist)}; {b.compares} cycles compared; parameters: "
               f"{case_source(corner)}")


@cocotb.test()
async def cold_tt(dut):
    """Cold start at tt: lock within 150 us, RTL = model every cycle."""
    await cold_start(dut, "tt")


@cocotb.test()
async def cold_ss(dut):
    """Cold start at ss."""
    await cold_start(dut, "ss")


@cocotb.test()
async def cold_ff(dut):
    """Cold start at ff."""
    await cold_start(dut, "ff")


# ---- reach: the reference moved so that 32 f_ref lies outside or just inside the DCO's range
async def out_of_reach(dut, side, rel, expect_lock):
    b0 = case_params("tt")
    ro = reach_offset(b0, side, rel)
    b = Bench(dut, "tt", ref_offset=ro)
    hist = track_states(b)
    await b.start()
    f_want = b.p.f_target_hz * (1 + ro)
    locked_ever = False
    # search + recount + WIDE_TO + search + recount + WIDE_TO, then some
    limit = 2 * (SETTLE + 7 * (16 + M) + L.WIDE_TO) + 3000
    got = await b.run_until(lambda bb: bb.out["cal_fail"] == 1 or bb.out["lock"] == 1, limit)
    if b.out["lock"] == 1:
        locked_ever = True
    where = f"{rel * 100:.1f}% beyond" if rel >= 0 else f"{-rel * 100:.1f}% inside"
    what = (f"32 f_ref = {f_want / 1e9:.4f} GHz ({where} the DCO's reach on the {side} side, "
            f"{b.p.f_imin_hz[0] / 1e9:.4f} / {b.p.f_imax_hz[63] / 1e9:.4f} GHz)")
    if expect_lock:
        check(got and locked_ever, f"{what}: no lock (states {states_seen(hist)})")
        for _ in range(256):
            await b.cycles(1)
            check(b.out["lock"] == 1, f"{what}: lock dropped")
    else:
        check(got and b.out["cal_fail"] == 1 and not locked_ever,
              f"{what}: cal_fail {b.out['cal_fail']}, lock {b.out['lock']} (states {states_seen(hist)})")
        for _ in range(256):
            await b.cycles(1)
            check(b.out["lock"] == 0 and b.out["cal_fail"] == 1 and b.out["state"] == L.FAIL,
                  f"{what}: left FAIL or claimed lock")
    b.log.info(f"RESULT {what}: lock {int(locked_ever)}, cal_fail {b.out['cal_fail']}, band "
               f"{b.out['band']}, icode {b.out['icode']} at {b.t_rel_us:.1f} us; states "
               f"{states_seen(hist)}; {b.compares} cycles compared")


@cocotb.test()
async def unreachable_high(dut):
    """Reference 3% above the DCO's reach: cal_fail, never lock."""
    await out_of_reach(dut, "high", 0.03, False)


@cocotb.test()
async def unreachable_low(dut):
    """Reference 3% below the DCO's reach: cal_fail, never lock."""
    await out_of_reach(dut, "low", 0.03, False)


@cocotb.test()
async def reach_inside_high(dut):
    """Just inside the reach, high side (the contract's design review case 2): locks."""
    await out_of_reach(dut, "high", -0.01, True)


@cocotb.test()
async def reach_outside_high(dut):
    """Just outside the reach, high side: cal_fail, never lock."""
    await out_of_reach(dut, "high", 0.003, False)


@cocotb.test()
async def reach_inside_low(dut):
    """Just inside the reach, low side: locks."""
    await out_of_reach(dut, "low", -0.01, True)


@cocotb.test()
async def reach_outside_low(dut):
    """Just outside the reach, low side: cal_fail, never lock."""
    await out_of_reach(dut, "low", 0.003, False)


# ---- the trim from an early and a late starting phase (the contract's blanking, design review case 4)
async def trim_start(dut, start_ps, k_from_unit=True):
    """The trim with the divided edge start_ps from the detector's threshold at the freeze.

    At the edge that enters TRIM_UP, the reference edges from the next one on are moved (a
    reference phase step) so that the divided edge at that next edge (the one that puts B + G
    on the bank) lies start_ps from the threshold (negative: early, the DCO ahead).  Checks:
    the trim ends in NARROW; TRIM_N1 / TRIM_N2 read through APB equal the mirror's N1, N2 and
    k = the contract's formula of them; with k_from_unit, k is also round(150 kHz / u) of the
    plant's P unit (the trim measured the unit), and the narrow loop locks.
    """
    b = Bench(dut, "tt")
    hist = track_states(b)
    await b.start()
    mark = {}

    def freeze(bb):
        if "n" not in mark and bb.out["state"] == L.TRIM_UP:
            mark["n"] = bb.n
            bb.target_e = bb.p.det_offset_s + start_ps * 1e-12
    b.before_step = freeze
    got = await b.run_until(lambda bb: "n" in mark or bb.out["cal_fail"] == 1, 20000)
    check(got and "n" in mark, f"the trim never started (states {states_seen(hist)})")
    await b.cycles(1)
    e0 = b.plant.e
    got = await b.run_until(lambda bb: bb.out["state"] in (L.NARROW, L.FAIL), 20000)
    check(got and b.out["state"] == L.NARROW, f"the trim did not end in NARROW (states {states_seen(hist)})")
    n1_m, n2_m, k = b.mirror.n1, b.mirror.n2, b.out["k"]
    t1, t2 = b.apb_read(A_N1), b.apb_read(A_N2)
    await b.apb_wait()
    n1, n2 = t1["prdata"], t2["prdata"]
    check((n1, n2) == (n1_m, n2_m), f"TRIM_N1/N2 read {n1}/{n2}, the model's {n1_m}/{n2_m}")
    check(k == L.trim_k(n1, n2), f"k = {k}, the contract's formula of N1 {n1}, N2 {n2} gives {L.trim_k(n1, n2)}")
    u = float(b.plant.dco.p_unit_at(b.out["band"]))
    k_ideal = 150e3 / u
    what = (f"trim from {start_ps:+.1f} ps (e at the first B+G edge "
            f"{(e0 - b.p.det_offset_s) * 1e12:+.2f} ps from the threshold): N1 {n1}, N2 {n2}, k {k} "
            f"(150 kHz / u = {k_ideal:.2f})")
    if k_from_unit:
        check(abs(k - k_ideal) <= 0.5 + 0.15, f"{what}: k is not the unit's")
        got = await b.run_until(lambda bb: bb.out["lock"] == 1, 3000)
        check(got, f"{what}: no narrow lock after the trim")
    else:
        check(n1 >= L.BLANK, f"{what}: N1 inside the blanking")
    b.log.info(f"RESULT {what}; {b.compares} cycles compared")


@cocotb.test()
async def trim_early_start(dut):
    """The freeze with the divided clock 3 ps early: the threshold is crossed inside the blanking."""
    await trim_start(dut, -3.0)


@cocotb.test()
async def trim_late_start(dut):
    """The freeze with the divided clock 3 ps late."""
    await trim_start(dut, +3.0)


@cocotb.test()
async def trim_early_past_blanking(dut):
    """The freeze 360 ps early: at B + G (~4.5 ps a cycle later) the threshold is crossed ~80
    cycles after the freeze, past the blanking, so that reversal is N1 (the blanking's other
    side; k then comes out of N1 and N2 as the formula says, not the unit's)."""
    await trim_start(dut, -360.0, k_from_unit=False)


# ---- temperature drift after lock that needs another band (the contract's design review case 3)
DRIFT_HZ = 35e6            # total DCO drift (more than the locked band's integral reach above)
DRIFT_RATE_HZ_CYCLE = 1e3  # 0.1 MHz/us, below the narrow gear's 1/8 LSB a cycle (~1.8 kHz)


@cocotb.test()
async def drift_band_change(dut):
    """Lock at tt, then the DCO drifts up by 35 MHz (0.1 MHz/us): lock again in another band."""
    ramp = {"n0": None}

    def fo(n):
        if ramp["n0"] is None or n < ramp["n0"]:
            return 0.0
        return min(DRIFT_HZ, (n - ramp["n0"]) * DRIFT_RATE_HZ_CYCLE)

    b = Bench(dut, "tt", f_offset=fo)
    hist = track_states(b)
    await b.start()
    got = await b.run_until(lambda bb: bb.out["lock"] == 1, 20000)
    check(got, f"no first lock (states {states_seen(hist)})")
    band0 = b.out["band"]
    ramp["n0"] = b.n + 1
    rel0 = b.cycle_rel
    n_ramp = int(DRIFT_HZ / DRIFT_RATE_HZ_CYCLE)
    await b.cycles(n_ramp)
    lost = any(s != L.NARROW for n, s in hist if n > rel0)
    got = await b.run_until(lambda bb: (bb.out["lock"] == 1 and bb.out["band"] != band0)
                            or bb.out["cal_fail"] == 1, 40000)
    check(got and b.out["lock"] == 1 and b.out["band"] != band0,
          f"after a {DRIFT_HZ / 1e6:.0f} MHz drift: lock {b.out['lock']}, band {b.out['band']} "
          f"(was {band0}), cal_fail {b.out['cal_fail']} (states {states_seen(hist)})")
    for _ in range(256):
        await b.cycles(1)
        check(b.out["lock"] == 1, "lock dropped after the new band")
    b.log.info(f"RESULT drift {DRIFT_HZ / 1e6:.0f} MHz at {DRIFT_RATE_HZ_CYCLE / b.p.tref_s / 1e12:.2f} MHz/us: "
               f"band {band0} -> {b.out['band']}, lock again at {b.t_rel_us:.1f} us after release; "
               f"left NARROW during the ramp: {lost}; states {states_seen(hist)}; {b.compares} cycles compared")


# ---- reset in the middle of the search and of the trim
def settle_codes():
    return mirror_outputs(L.Logic())


async def reset_in(dut, state, cycles_in):
    b = Bench(dut, "tt")
    hist = track_states(b)
    await b.start()
    got = await b.run_until(lambda bb: bb.out["state"] == state, 20000)
    check(got, f"{L.STATE_NAMES[state]} never reached (states {states_seen(hist)})")
    await b.cycles(cycles_in)
    check(b.out["state"] == state, f"left {L.STATE_NAMES[state]} before the reset")
    want = settle_codes()
    # rst_n low between edges (0.23 cycle after an edge) for 5 edges: each edge's outputs are
    # compared with a fresh mirror (the settle codes) and checked known
    await b.async_reset(5)
    got = await b.run_until(lambda bb: bb.out["lock"] == 1 or bb.out["cal_fail"] == 1,
                            int(LOCK_LIMIT_US * 1e-6 / b.p.tref_s))
    check(got and b.out["lock"] == 1,
          f"no lock within {LOCK_LIMIT_US} us after a reset in {L.STATE_NAMES[state]} "
          f"(states {states_seen(hist)})")
    b.log.info(f"RESULT reset {cycles_in} cycles into {L.STATE_NAMES[state]}: settle codes "
               f"{want['band']}/{want['icode']}/{want['phi']}/{want['plo']} shown in reset, "
               f"lock again {b.t_rel_us:.1f} us after release; unknown outputs {b.unknown}; "
               f"{b.compares} cycles compared")


@cocotb.test()
async def reset_mid_search(dut):
    """Reset asserted between edges in the band search's third trial: known outputs, recovers."""
    await reset_in(dut, L.SEARCH, 2 * (16 + M) + 100)


@cocotb.test()
async def reset_mid_trim(dut):
    """Reset asserted between edges in TRIM_UP: known outputs, recovers."""
    await reset_in(dut, L.TRIM_UP, 300)


# ---- registers
@cocotb.test()
async def registers(dut):
    """Out-of-range values refused whole (pslverr, register unchanged), read-only and unknown
    addresses answer pslverr; valid writes to the override registers (overrides off) and the
    refused ones leave the loop as the mirror runs it (compared every cycle)."""
    b = Bench(dut, "tt")
    hist = track_states(b)
    await b.start()
    await b.cycles(20)
    bad = []

    async def wr(addr, data, err):
        t = b.apb_write(addr, data)
        await b.apb_wait()
        if t["pslverr"] != err:
            bad.append(f"write {data:#x} to {addr:#x}: pslverr {t['pslverr']}, want {err}")
        return t

    async def rd(addr, want=None, err=0):
        t = b.apb_read(addr)
        await b.apb_wait()
        if t["pslverr"] != err:
            bad.append(f"read {addr:#x}: pslverr {t['pslverr']}, want {err}")
        if want is not None and t["prdata"] != want:
            bad.append(f"read {addr:#x}: {t['prdata']:#x}, want {want:#x}")
        return t["prdata"]

    # reset values (a control with a known answer)
    for a, v in ((A_CTRL, 0), (A_BAND, 32), (A_ICODE, 2048), (A_K, 5), (A_LOG2M, 9)):
        got = await rd(a, v)
        if a == A_BAND:
            b.log.info(f"RESULT CONTROL band_ovr_reset = {got}")
    # valid values, overrides off: accepted, read back
    for a, v in ((A_BAND, 27), (A_ICODE, 4095), (A_K, 31), (A_K, 1), (A_LOG2M, 6), (A_LOG2M, 12),
                 (A_LOG2M, 9), (A_BAND, 63), (A_ICODE, 0)):
        await wr(a, v, 0)
        await rd(a, v)
    # out of range: refused whole, register unchanged
    for a, v, keep in ((A_K, 0, 1), (A_K, 32, 1), (A_K, 0x21, 1), (A_LOG2M, 5, 9),
                       (A_LOG2M, 13, 9), (A_LOG2M, 0x19, 9), (A_BAND, 64, 63), (A_BAND, 0x41, 63),
                       (A_ICODE, 4096, 0), (A_ICODE, 0x1001, 0), (A_CTRL, 0x20, 0),
                       (A_CTRL, 0x8001, 0)):
        await wr(a, v, 1)
        await rd(a, keep)
    # read-only registers: a write answers pslverr and changes nothing
    for a in (A_STATUS, A_BAND_RD, A_K_RD, A_ICODE_RD, A_N1, A_N2):
        await wr(a, 0x0015, 1)
    # unknown addresses: pslverr on read and write, prdata 0
    for a in (0x5, 0x6, 0x7, 0xE, 0xF):
        await rd(a, 0, err=1)
        await wr(a, 0x0001, 1)
    await rd(A_CTRL, 0)
    # STATUS's state field against the state output of the same cycle (a state read twice)
    s1 = await rd(A_STATUS)
    if (s1 & 0xF) != b.out["state"]:
        bad.append(f"STATUS {s1:#x} against state output {b.out['state']}")
    check(not bad, "; ".join(bad))
    # the loop goes on to lock, compared every cycle
    got = await b.run_until(lambda bb: bb.out["lock"] == 1 or bb.out["cal_fail"] == 1,
                            int(LOCK_LIMIT_US * 1e-6 / b.p.tref_s))
    check(got and b.out["lock"] == 1, f"no lock after the register accesses (states {states_seen(hist)})")
    st = await rd(A_STATUS)
    check((st & 0xF) == L.NARROW and (st >> 4) & 1 == 1 and (st >> 5) & 1 == 1 and (st >> 6) & 1 == 0,
          f"STATUS {st:#x} in lock")
    check(await rd(A_BAND_RD) == b.out["band"] and await rd(A_K_RD) == b.out["k"], "BAND/K read")
    check(not bad, "; ".join(bad))
    b.log.info(f"RESULT registers: {len(b.apb_done)} APB transactions as the contract says; "
               f"lock at {b.t_rel_us:.1f} us; STATUS {st:#x}; {b.compares} cycles compared")


@cocotb.test()
async def override_restart(dut):
    """In the band search, the overrides (band, icode at the band's 3.2 GHz code, k) and a
    restart through CTRL: SETTLE, WIDE without a search, RECENTRE, NARROW without a trim (the
    path of the d_cosim wrapper), compared every cycle with the mirror built with the same
    overrides; lock within 150 us of the restart at the override band and k."""
    b = Bench(dut, "tt")
    hist = track_states(b)
    await b.start()
    await b.cycles(SETTLE + 300)
    check(b.out["state"] == L.SEARCH,
          f"not in SEARCH 300 cycles after SETTLE (states {states_seen(hist)})")
    band, k = 27, 5
    icode = int(round(float(b.plant.dco.icode_for(band, b.p.f_target_hz))))
    for a, v in ((A_BAND, band), (A_ICODE, icode), (A_K, k)):
        b.apb_write(a, v)
    t = b.apb_restart(0x7, ovr_band=band, ovr_icode=icode, ovr_k=k)
    await b.apb_wait()
    check(t["pslverr"] == 0, "the restart write was refused")
    got = await b.run_until(lambda bb: bb.out["lock"] == 1 or bb.out["cal_fail"] == 1,
                            int(LOCK_LIMIT_US * 1e-6 / b.p.tref_s))
    check(got and b.out["lock"] == 1 and b.out["band"] == band and b.out["k"] == k,
          f"after the restart with overrides: lock {b.out['lock']}, band {b.out['band']}, k {b.out['k']} "
          f"(states {states_seen(hist)})")
    check(not any(s in (L.SEARCH, L.TRIM_MEAN, L.TRIM_UP, L.TRIM_DN) for n, s in hist[3:]),
          f"a search or trim after the restart with overrides (states {states_seen(hist)})")
    st = b.apb_read(A_STATUS)
    await b.apb_wait()
    check(st["prdata"] & 0x7F == 0x38, f"STATUS {st['prdata']:#x} in lock after the restart")
    b.log.info(f"RESULT override restart (band {band}, icode {icode}, k {k}): lock {b.t_rel_us:.1f} us "
               f"after the restart; states {states_seen(hist)}; {b.compares} cycles compared")
