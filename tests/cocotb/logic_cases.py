"""The logic bench's cases (cocotb 2.1, Icarus Verilog 13): dunestrobe_logic (rtl/) closed around
the phase-domain model's plant, compared every cycle with the model's logic mirror.

Run by tests/cocotb/run_bench.py, one simulation per case (COCOTB_TEST_FILTER); the module is
not named test_* so that pytest does not collect it.  How the loop is closed (the plant, the
div32 edges, the count the mirror gets, reference steps and gaps): tests/cocotb/closed_loop.py.

Every cycle: ref_clk's rising edge is driven, the RTL's outputs are read after the edge
(ReadOnly), the mirror (model/logic.py) is clocked with the same `early` and div32 count, and
state, band, icode, phi, plo, k, lock, cal_done and cal_fail are compared: the first cycle that
differs fails the case with both sides' values.  Any unknown (x/z) output fails too, and so
does the watchdog's `ref_gap` (read inside the core, u_core.u_wd) high after any edge but the
second after a gap the bench drove.  The plant then takes the RTL's bank lines (band, it/ib,
phi, plo) for the cycle, decides `early`, and the div32 edges of the cycle are driven; `early`
changes at the falling reference edge.  Registers go through APB tasks at the falling edges.

The plant takes the bank codes at the reference edges only: an asynchronous reset between
edges (the reset cases) acts on the plant from the next edge.  Detector noise: the corner's
det_sigma_s, or 0.5 ps rms (seeded) while the parameters give none (a bench choice).

Each case also checks what the logic's contract asks of it (lock within 150 us,
cal_fail for a reference out of reach, the trim's k, recovery after reset, pslverr), so a case
fails when RTL and model agree on a wrong outcome.

Steps after lock (step_*, tt; docs/logic.md, "Latency and what the cases ask"): a cold start to
the flag's first rise, then the DCO (the plant's f_offset) or the reference (its period) steps
2000 cycles later; the run ends as model/lock_cases.py's runs do, and that module's judge_step
takes the bench's record (each edge's time and the plant's divided phase, the RTL's lock pin
and state) for criteria (1) to (4).  step_control steps by 0 Hz (a known answer: the flag never
falls, every span within 1 ppm).

The DCO's drift over temperature after calibration (temp_ramp_tt, _ss, _ff): a cold start at
the corner's own temperature to the flag's first rise, then the temperature ramps across the
whole range at the file's rate (tt 25 -> 125 -> -40 -> 25 C, ss 125 -> -40 -> 125 C, ff -40 -> 125
-> -40 C) and the plant's f_offset follows the DCO's frequency change at fixed codes
there (tests/cases/temp_drift.json, quadratic through -40, 25 and 125 C;
tests/cocotb/closed_loop.py).  The lock pin must never fall and the state stay NARROW.  The
rate compresses time to keep a case short: at it the drift must also stay under the narrow
gear's integral slew, 1/8 LSB a cycle (the case prints both).

Reference gaps (gap_*, tt; docs/logic.md, "The reference watchdog"): no reference edge for 1 us,
10 us or 1 ms in a given state; the plant runs on at the held codes and its div32 edges are
driven through the gap (the long middle through a simulator clock, closed_loop.split_for_clock).
The lock pin is watched through the gap (0 from the (WD_N + 3)-th div32 edge after the last
reference edge that toggled the watchdog's toggle, every second edge, falling exactly there
when it was up: a control with a known answer), the
compare takes the pin as 0 at the first two edges after the gap (`wd` still set), the mirror is
told ref_gap at the third, and the state's path after it is checked (gap_case).
"""
from __future__ import annotations

import math
import os
import resource
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parent))
from closed_loop import (CLOCK_KEEP, COMPARED, FS, EdgeQueue, Plant, case_params,  # noqa: E402
                         case_source, differences, load_temp_drift, logic_reach_offset,
                         mirror_outputs, reach_offset,
                         split_for_clock, therm_count)
from model import logic as L  # noqa: E402
from model.params import load as load_params  # noqa: E402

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

    def __init__(self, dut, corner="tt", seed=1, sigma_s=None, ref_offset=0.0, f_offset=None,
                 params=None):
        self.dut = dut
        self.log = dut._log
        self.p = case_params(corner) if params is None else params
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
        self.gap_next = 0          # a reference gap (fs) after the next edge's cycle
        self.gap = None            # the last gap: its edge, the lock pin through it
        self.rec = None            # per-edge record (t, psi, lock, state) when a list dict
        self.clocked = 0           # div32 rising edges driven by a simulator clock
        self.on_edge = None        # hook(bench) after each cycle's falling edge
        self.before_step = None    # hook(bench) after the compare, before the plant's step
        self.in_reset = True
        self.unknown = 0
        self.compares = 0
        self.now = 0
        self.handles = [(n, getattr(dut, n)) for n in self.OUTS]
        # the watchdog's ref_gap (docs/logic.md, "The reference watchdog"): 1 after the second
        # reference edge after a gap, else 0; read every cycle
        self.h_ref_gap = dut.u_core.u_wd.ref_gap
        self.wd_n = int(dut.u_core.u_wd.WD_N.value)
        self.raw = all(hasattr(h, "_handle") and hasattr(h._handle, "get_signal_val_binstr")
                       for _, h in self.handles + [("ref_gap", self.h_ref_gap)])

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
        g = self.gap
        if g is not None and g["n"] + 1 <= self.n <= g["n"] + 2:
            m["lock"] = 0          # the pin's !wd: wd holds until the gap is acted on
        diff = differences(o, m)
        self.compares += 1
        if diff:
            rows = "; ".join(f"{k}: rtl {a} model {b}" for k, a, b in diff)
            both = ", ".join(f"{k}={o[k]}/{m[k]}" for k in COMPARED)
            raise CaseFail(f"RTL and model differ at cycle {self.n} ({self.cycle_rel} edges after "
                           f"reset release, t = {self.plant.edge_fs(self.n) / 1e6:.3f} ns): {rows}"
                           f"  [rtl/model: {both}; state {L.STATE_NAMES[o['state']] if o['state'] < 10 else o['state']}]")

    async def drive_toggles(self, toggles):
        g = self.gap if self.gap is not None and self.gap["phase"] == "in" else None
        for t, lv in toggles:
            await self.at(t)
            self.dut.div32.value = lv
            if lv:
                self.rising += 1
                if g is not None:
                    g["n_rise"] += 1
                    if len(g["rises"]) < 4 * self.wd_n:
                        g["rises"].append(t)

    async def drive_div32_until(self, t_fs):
        """The plant's div32 toggles before t_fs; a long even run (a gap's) through a clock."""
        tog = self.q.pop_before(t_fs)
        if len(tog) < 2 * CLOCK_KEEP:                   # an ordinary cycle's few toggles
            await self.drive_toggles(tog)
            return
        head, clk, tail = split_for_clock(tog)
        await self.drive_toggles(head)
        if clk is not None:
            await self.at(clk["t_start"])
            c = Clock(self.dut.div32, clk["period_fs"], unit="step", impl="gpi",
                      period_high=clk["high_fs"])
            c.start(start_high=True)
            await self.at(clk["t_stop"])
            c.stop()
            self.rising += clk["n_rise"]
            self.clocked += clk["n_rise"]
            if self.gap is not None and self.gap["phase"] == "in":
                self.gap["n_rise"] += clk["n_rise"]
                self.gap["clock_err_fs"] = max(self.gap["clock_err_fs"], clk["max_err_fs"])
        await self.drive_toggles(tail)

    async def watch_lock(self, changes):
        while True:
            await self.dut.lock.value_change
            changes.append((int(get_sim_time("step")), int(self.dut.lock.value)))

    def gap_end(self):
        """At the end of a gap (its div32 edges driven, the next reference edge not yet): the
        lock pin 0 from the (WD_N + 3)-th div32 edge after the last reference edge that toggled
        the watchdog's toggle (the last reference edge, or the one before it: then the
        (WD_N + 2)-th after the last) on."""
        g = self.gap
        g["watch"].cancel()
        g["phase"] = "after"
        k = g["k"]
        if len(g["rises"]) < k:
            raise CaseFail(f"a gap of {len(g['rises'])} div32 edges: shorter than WD_N + 3 = {k}")
        t_k = g["rises"][k - 1]
        val = g["lock0"]
        for t, v in g["changes"]:
            if t <= t_k:
                val = v
        late = [(t, v) for t, v in g["changes"] if t > t_k and v == 1]
        falls = [t for t, v in g["changes"] if v == 0]
        g["fall_edge"] = (sum(1 for r in g["rises"] if r <= falls[0]) if falls
                          else (0 if g["lock0"] == 0 else -1))
        g["pin_ok"] = val == 0 and not late
        if not g["pin_ok"]:
            raise CaseFail(f"gap after cycle {g['n']}: the lock pin is {val} at the {k}-th div32 "
                           f"edge after the last reference edge (fell at div32 edge "
                           f"{g['fall_edge']}), rises in the gap at {[t for t, _ in late]} fs")

    async def cycles(self, count: int, reset_at=None):
        d = self.dut
        for _ in range(count):
            self.n += 1
            tn = self.plant.edge_fs(self.n)
            await self.drive_div32_until(tn)
            if self.gap is not None and self.gap["phase"] == "in":
                await ReadOnly()            # the gap's last div32 edge has acted
                self.gap_end()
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
                    # the contract: the reference domain acts on a gap at its third edge
                    act = self.gap is not None and n == self.gap["n"] + 3
                    self.mirror.clock(self.d_prev, cnt % L.COUNT_MOD, ref_gap=act)
                    self.cycle_rel += 1
            o = self.read_outputs()
            self.out = o
            self.compare(o)
            self.check_ref_gap()
            if self.apb_cur is not None and self.apb_cur["phase"] == "access":
                self.apb_cur["phase"] = "done"
            if self.before_step is not None:
                self.before_step(self)
            if self.rec is not None:
                for key, v in (("t", tn * FS), ("psi", self.plant.psi), ("lock", o["lock"]),
                               ("state", o["state"])):
                    self.rec[key].append(v)
            icode_bank = 64 * therm_count(o["it"]) + o["ib"]
            gap_fs, self.gap_next = self.gap_next, 0
            dn, tog = self.plant.step(o["band"], icode_bank, o["phi"], o["plo"], self.target_e,
                                      gap_fs=gap_fs)
            self.target_e = None
            if gap_fs:
                # the watchdog's toggle changes at every second reference edge (its phase flop
                # reads 0 after an edge that toggled): the gap it sees starts at this edge or at
                # the one before, about one div32 edge earlier in lock
                toggled = int(self.dut.u_core.u_wd.ph_q.value) == 0
                self.gap = {"n": self.n, "gap_fs": gap_fs, "phase": "in", "lock0": o["lock"],
                            "rises": [], "n_rise": 0, "changes": [], "clock_err_fs": 0,
                            "k": self.wd_n + 3 if toggled else self.wd_n + 2}
                self.gap["watch"] = cocotb.start_soon(self.watch_lock(self.gap["changes"]))
            self.q.push(tog)
            tf = self.plant.t_fall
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

    def check_ref_gap(self):
        """The RTL's ref_gap after this edge: 1 only after the second edge after a gap."""
        s = (self.h_ref_gap._handle.get_signal_val_binstr() if self.raw
             else str(self.h_ref_gap.value))
        want = int(self.gap is not None and self.n == self.gap["n"] + 2 and not self.in_reset)
        if s != str(want):
            raise CaseFail(f"cycle {self.n} ({self.cycle_rel} after reset): the RTL's ref_gap is "
                           f"{s} after this edge, {want} expected ("
                           + ("no reference gap driven: the watchdog fired with the reference "
                              "running" if self.gap is None else
                              f"the last gap after cycle {self.gap['n']}") + ")")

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
async def hold_fail(b, what: str) -> None:
    """256 cycles more in FAIL with cal_fail up and lock down."""
    for _ in range(256):
        await b.cycles(1)
        check(b.out["lock"] == 0 and b.out["cal_fail"] == 1 and b.out["state"] == L.FAIL,
              f"{what}: left FAIL or claimed lock")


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
        await hold_fail(b, what)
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


# ---- the logic's reach (design review R36): 0.3% inside each end locks within the lock-time row,
# 0.3% outside ends in a clean cal_fail; each corner
REACH_MARGIN = 0.003


async def logic_reach(dut, corner, side, inside):
    p = case_params(corner)
    rel = -REACH_MARGIN if inside else REACH_MARGIN
    ro = logic_reach_offset(p, side, rel)
    b = Bench(dut, corner, ref_offset=ro)
    hist = track_states(b)
    await b.start()
    f_want = b.p.f_target_hz * (1 + ro)
    what = (f"{corner}: 32 f_ref = {f_want / 1e9:.4f} GHz ({REACH_MARGIN * 100:.1f}% "
            f"{'inside' if inside else 'beyond'} the logic's reach on the {side} side)")
    if inside:
        n_lim = int(LOCK_LIMIT_US * 1e-6 / b.p.tref_s)
        got = await b.run_until(lambda bb: bb.out["lock"] == 1 or bb.out["cal_fail"] == 1, n_lim)
        check(got and b.out["lock"] == 1,
              f"{what}: no lock within {LOCK_LIMIT_US} us (states {states_seen(hist)}, "
              f"cal_fail {b.out['cal_fail']})")
        t_end = b.t_rel_us
        for _ in range(256):
            await b.cycles(1)
            check(b.out["lock"] == 1 and b.out["cal_fail"] == 0, f"{what}: lock dropped")
    else:
        # search + recount + WIDE_TO, twice, then some
        limit = 2 * (SETTLE + 7 * (16 + M) + L.WIDE_TO) + 3000
        got = await b.run_until(lambda bb: bb.out["cal_fail"] == 1 or bb.out["lock"] == 1, limit)
        check(got and b.out["cal_fail"] == 1 and b.out["lock"] == 0,
              f"{what}: cal_fail {b.out['cal_fail']}, lock {b.out['lock']} (states {states_seen(hist)})")
        t_end = b.t_rel_us
        await hold_fail(b, what)
    b.log.info(f"RESULT {what}: {'lock' if inside else 'cal_fail'} at {t_end:.2f} us, band "
               f"{b.out['band']}, icode {b.out['icode']}; states {states_seen(hist)}; "
               f"{b.compares} cycles compared")


@cocotb.test()
async def reach_logic_in_low_tt(dut):
    """tt: 0.3% inside the logic's reach, low side: lock within 150 us."""
    await logic_reach(dut, "tt", "low", True)


@cocotb.test()
async def reach_logic_out_low_tt(dut):
    """tt: 0.3% beyond the logic's reach, low side: cal_fail, never lock."""
    await logic_reach(dut, "tt", "low", False)


@cocotb.test()
async def reach_logic_in_high_tt(dut):
    """tt: 0.3% inside the logic's reach, high side: lock within 150 us."""
    await logic_reach(dut, "tt", "high", True)


@cocotb.test()
async def reach_logic_out_high_tt(dut):
    """tt: 0.3% beyond the logic's reach, high side: cal_fail, never lock."""
    await logic_reach(dut, "tt", "high", False)


@cocotb.test()
async def reach_logic_in_low_ss(dut):
    """ss: 0.3% inside the logic's reach, low side: lock within 150 us."""
    await logic_reach(dut, "ss", "low", True)


@cocotb.test()
async def reach_logic_out_low_ss(dut):
    """ss: 0.3% beyond the logic's reach, low side: cal_fail, never lock."""
    await logic_reach(dut, "ss", "low", False)


@cocotb.test()
async def reach_logic_in_high_ss(dut):
    """ss: 0.3% inside the logic's reach, high side: lock within 150 us."""
    await logic_reach(dut, "ss", "high", True)


@cocotb.test()
async def reach_logic_out_high_ss(dut):
    """ss: 0.3% beyond the logic's reach, high side: cal_fail, never lock."""
    await logic_reach(dut, "ss", "high", False)


@cocotb.test()
async def reach_logic_in_low_ff(dut):
    """ff: 0.3% inside the logic's reach, low side: lock within 150 us."""
    await logic_reach(dut, "ff", "low", True)


@cocotb.test()
async def reach_logic_out_low_ff(dut):
    """ff: 0.3% beyond the logic's reach, low side: cal_fail, never lock."""
    await logic_reach(dut, "ff", "low", False)


@cocotb.test()
async def reach_logic_in_high_ff(dut):
    """ff: 0.3% inside the logic's reach, high side: lock within 150 us."""
    await logic_reach(dut, "ff", "high", True)


@cocotb.test()
async def reach_logic_out_high_ff(dut):
    """ff: 0.3% beyond the logic's reach, high side: cal_fail, never lock."""
    await logic_reach(dut, "ff", "high", False)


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


# ---- the DCO's own drift over temperature after calibration (the whole range, each corner)
async def temp_ramp_case(dut, corner):
    """A cold start at the corner's own temperature, on the model parameters that the drift's
    run measured (the file's params), to the lock pin's first rise; from the next edge the temperature ramps along the corner's path in
    tests/cases/temp_drift.json at its rate and the plant's f_offset follows the
    DCO's drift at fixed codes there (closed_loop.load_temp_drift: quadratic through the
    figures at -40, 25 and 125 C).  Through the ramp the lock pin must stay 1 and the state
    NARROW at every edge (compared with the mirror every cycle, as every case); the case
    fails at the ramp's end otherwise, naming the first edge where either broke (time and
    temperature on the ramp, the drift there, band and icode) and the states that followed."""
    prof = load_temp_drift(corner)
    p = load_params(prof.params_path)
    tref = p.tref_s
    ramp = {"n0": None}

    def fo(n):
        if ramp["n0"] is None or n < ramp["n0"]:
            return 0.0
        return prof.df_hz(prof.temp_at((n - ramp["n0"]) * tref))

    b = Bench(dut, corner, f_offset=fo, params=p)
    hist = track_states(b)
    await b.start()
    n_lim = int(LOCK_LIMIT_US * 1e-6 / b.p.tref_s)
    got = await b.run_until(lambda bb: bb.out["lock"] == 1 or bb.out["cal_fail"] == 1, n_lim)
    check(got and b.out["lock"] == 1,
          f"{corner}: no first lock within {LOCK_LIMIT_US} us (states {states_seen(hist)})")
    t_lock, band0, ic0, k0 = b.t_rel_us, b.out["band"], b.out["icode"], b.out["k"]
    ramp["n0"] = b.n + 1
    rel0 = b.cycle_rel
    n_ramp = int(math.ceil(prof.duration_s / b.p.tref_s))
    f_ref = b.p.f_target_hz
    # the drift's steepest move in a cycle, against what the narrow gear's integral path can
    # follow (KI_NARROW a decision, 1/8 LSB, in the locked band)
    dfs = [prof.df_hz(prof.temp_at(i * tref)) for i in range(n_ramp + 1)]
    slew = max(abs(y - x) for x, y in zip(dfs, dfs[1:]))
    slew_i = float(b.plant.dco.i_lsb_hz(band0)) * L.KI_NARROW / (1 << 5)
    first, falls, lock_prev = None, 0, 1
    ic_lo, ic_hi, f_err = ic0, ic0, 0.0
    for _ in range(n_ramp):
        await b.cycles(1)
        o = b.out
        n_r = b.n - ramp["n0"]
        if o["lock"] == 0 and lock_prev == 1:
            falls += 1
        lock_prev = o["lock"]
        if first is None and (o["lock"] != 1 or o["state"] != L.NARROW):
            temp = prof.temp_at(n_r * b.p.tref_s)
            first = (f"{n_r * b.p.tref_s * 1e6:.1f} us into the ramp at "
                     f"{temp:.1f} C (drift {prof.df_hz(temp) / 1e6:+.1f} MHz): lock "
                     f"{o['lock']}, state {L.STATE_NAMES[o['state']]}, band {o['band']}, icode "
                     f"{o['icode']} (at_low {o['at_low']}, at_high {o['at_high']})")
        if first is None:
            ic_lo, ic_hi = min(ic_lo, o["icode"]), max(ic_hi, o["icode"])
        f_err = max(f_err, abs(b.plant.f_cur - f_ref))
    states = [f"{L.STATE_NAMES[s]}@{(n - rel0) * b.p.tref_s * 1e6:.1f}us" for n, s in hist
              if n > rel0]
    if len(states) > 24:
        states = states[:24] + [f"... {len(states) - 24} more"]
    what = (f"temp_ramp_{corner}: ramp {' -> '.join(f'{t:g}' for t in prof.ramp_c)} C at "
            f"{prof.rate_c_per_ms:g} C/ms ({n_ramp} cycles), drift "
            f"{', '.join(f'{t:g} C {v:+.1f}' for t, v in sorted(prof.df_mhz.items()))} MHz; first "
            f"lock at {t_lock:.1f} us in band {band0}, icode {ic0}, k {k0}; the drift up to "
            f"{slew / 1e3:.2f} kHz a cycle, the narrow integral path's slew {slew_i / 1e3:.2f}; "
            f"icode {ic_lo} .. {ic_hi} while locked; the lock pin fell {falls} times; the output "
            f"up to {f_err / 1e6:.1f} MHz from 32 f_ref; states in the ramp "
            f"{' '.join(states) or 'none (NARROW throughout)'}; "
            f"{b.compares} cycles compared; cpu_s {cpu_s():.1f}; drift: {prof.source}")
    check(first is None, f"{what}; first broke {first}")
    b.log.info(f"RESULT {what}")


@cocotb.test()
async def temp_ramp_tt(dut):
    """tt, calibrated at 25 C: the temperature 25 -> 125 -> -40 -> 25 C at the file's rate; the
    lock pin never falls and the state stays NARROW."""
    await temp_ramp_case(dut, "tt")


@cocotb.test()
async def temp_ramp_ss(dut):
    """ss, calibrated at 125 C: 125 -> -40 -> 125 C at the file's rate."""
    await temp_ramp_case(dut, "ss")


@cocotb.test()
async def temp_ramp_ff(dut):
    """ff, calibrated at -40 C: -40 -> 125 -> -40 C at the file's rate."""
    await temp_ramp_case(dut, "ff")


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


def cpu_s() -> float:
    """CPU time (user + sys) of this simulation so far (vvp with cocotb's Python)."""
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


# ---- the lock flag against the output's frequency after a step (docs/logic.md, "Latency and
# what the cases ask"; judged by model/lock_cases.py's judge_step, criteria (1) to (4))
async def step_case(dut, kind, value):
    """A cold start at tt to the flag's first rise; AFTER_LOCK cycles later the DCO steps by
    `value` Hz (the plant's f_offset from that cycle on) or the reference by the fraction
    `value` (its period from that edge on); the run ends as model/lock_cases.py's do (FAIL,
    RELOCK_HOLD cycles with the flag up, or STEP_BUDGET cycles; never before D + SPAN).  The
    record: each edge's time and divided phase (the plant's) and the RTL's lock pin and state."""
    from model import lock_cases as LKC     # imported here: its SciPy costs ~0.6 s of CPU a case
    st = {"n_s": None}

    def fo(n):
        return value if kind == "dco" and st["n_s"] is not None and n >= st["n_s"] else 0.0

    b = Bench(dut, "tt", f_offset=fo)
    hist = track_states(b)
    await b.start()
    got = await b.run_until(lambda bb: bb.out["lock"] == 1 or bb.out["cal_fail"] == 1,
                            int(LOCK_LIMIT_US * 1e-6 / b.p.tref_s))
    check(got and b.out["lock"] == 1, f"no first lock (states {states_seen(hist)})")
    n_lock, rel_lock = b.n, b.cycle_rel
    n_s = n_lock + LKC.AFTER_LOCK
    if kind == "dco":
        st["n_s"] = n_s
        f_ref = 1.0 / b.p.tref_s
    elif kind == "ref":
        b.plant.ref_step(n_s, value)
        f_ref = (1.0 + value) / b.p.tref_s
    else:
        raise ValueError(f"step kind {kind!r}")
    b.rec = {"t": [], "psi": [], "lock": [], "state": []}
    await b.cycles(n_s - b.n)
    check(b.out["lock"] == 1, f"the flag fell before the step (states {states_seen(hist)})")
    since = None
    for i in range(LKC.STEP_BUDGET + 1):
        if i:
            await b.cycles(1)
        since = (since if since is not None else b.n) if b.out["lock"] == 1 else None
        if i < LKC.D_CYCLES + LKC.SPAN:
            continue
        if b.out["state"] == L.FAIL or (since is not None and b.n - since >= LKC.RELOCK_HOLD):
            break
    j = LKC.judge_step(b.rec["t"], b.rec["psi"], b.rec["lock"], b.rec["state"],
                       n_s - n_lock - 1, f_ref)
    name = LKC.step_name(kind, value)
    after = " ".join(f"{L.STATE_NAMES[s]}@{n - (rel_lock + n_s - n_lock)}" for n, s in hist
                     if n > rel_lock + n_s - n_lock)
    what = (f"step {name}: latency {j['latency_cyc']} cycles, relock {j['relock_us']:.1f} us, "
            f"worst span with the flag up {j['worst_ppm']:+.1f} ppm, left 100 ppm {j['left']}, "
            f"criteria (1)-(4) {j['c1']}{j['c2']}{j['c3']}{j['c4']}, FAIL {j['fail']}, band "
            f"{b.out['band']}, k {b.out['k']}; states after the step {after or 'none'}; "
            f"{b.n - n_s} cycles after the step, {b.compares} compared; cpu_s {cpu_s():.1f}")
    check(j["ok"] == 1, what)
    if kind == "dco" and value == 0.0:
        ctl = j["latency_cyc"] == -1 and 0.0 < abs(j["worst_ppm"]) < 1.0
        b.log.info(f"RESULT CONTROL step_0hz: latency {j['latency_cyc']} (want -1), worst span "
                   f"{j['worst_ppm']:+.3f} ppm (want within 1 ppm, not 0): "
                   f"{'ok' if ctl else 'MISSED'}")
        check(ctl, f"the 0 Hz control: {what}")
    b.log.info(f"RESULT {what}")


@cocotb.test()
async def step_control(dut):
    """A DCO step of 0 Hz (a known answer): the flag never falls, every span within 1 ppm."""
    await step_case(dut, "dco", 0.0)


@cocotb.test()
async def step_dco_p1mhz(dut):
    """DCO +1 MHz after lock."""
    await step_case(dut, "dco", 1e6)


@cocotb.test()
async def step_dco_m1mhz(dut):
    """DCO -1 MHz after lock."""
    await step_case(dut, "dco", -1e6)


@cocotb.test()
async def step_dco_p10mhz(dut):
    """DCO +10 MHz after lock."""
    await step_case(dut, "dco", 10e6)


@cocotb.test()
async def step_dco_m10mhz(dut):
    """DCO -10 MHz after lock."""
    await step_case(dut, "dco", -10e6)


@cocotb.test()
async def step_dco_p60mhz(dut):
    """DCO +60 MHz after lock (slips faster than runs alone catch: the count's veto)."""
    await step_case(dut, "dco", 60e6)


@cocotb.test()
async def step_dco_m60mhz(dut):
    """DCO -60 MHz after lock."""
    await step_case(dut, "dco", -60e6)


@cocotb.test()
async def step_dco_p300mhz(dut):
    """DCO +300 MHz after lock."""
    await step_case(dut, "dco", 300e6)


@cocotb.test()
async def step_dco_m300mhz(dut):
    """DCO -300 MHz after lock."""
    await step_case(dut, "dco", -300e6)


@cocotb.test()
async def step_ref_p1p5pct(dut):
    """Reference +1.5% after lock."""
    await step_case(dut, "ref", 0.015)


@cocotb.test()
async def step_ref_m1p5pct(dut):
    """Reference -1.5% after lock."""
    await step_case(dut, "ref", -0.015)


@cocotb.test()
async def step_ref_p2pct(dut):
    """Reference +2% after lock."""
    await step_case(dut, "ref", 0.02)


@cocotb.test()
async def step_ref_m2pct(dut):
    """Reference -2% after lock."""
    await step_case(dut, "ref", -0.02)


@cocotb.test()
async def step_ref_p10pct(dut):
    """Reference +10% after lock (32 x ref at the DCO's reach, band 0)."""
    await step_case(dut, "ref", 0.10)


@cocotb.test()
async def step_ref_m10pct(dut):
    """Reference -10% after lock."""
    await step_case(dut, "ref", -0.10)


# ---- reference gaps (docs/logic.md, "The reference watchdog")
async def gap_case(dut, state, into, gap_us, ref_offset=0.0):
    """A gap of gap_us (no reference edge: the plant runs on, div32 edges driven through it at
    the DCO's held codes) `into` edges after `state` was entered (NARROW: after the flag first
    rose).  Checks: the lock pin 0 from the (WD_N + 3)-th div32 edge after the last reference
    edge to the gap's end (read through the gap), falling there exactly when it was up; the
    mirror told ref_gap at the third edge after the gap and compared every cycle; the state
    after that edge as the contract says; then the state's own path: FAIL stays FAIL with no
    lock; every other state locks within LOCK_LIMIT_US of the gap's end with no FAIL, a gap in
    NARROW with k kept and no new trim, any other through a whole trim after the gap (k the
    P unit's, as trim_start checks it)."""
    b = Bench(dut, "tt", ref_offset=ref_offset)
    hist = track_states(b)
    await b.start()
    sn = L.STATE_NAMES[state]
    if state == L.NARROW:
        reach = lambda bb: bb.out["lock"] == 1 or bb.out["cal_fail"] == 1   # noqa: E731
    else:
        reach = lambda bb: bb.out["state"] == state                          # noqa: E731
    got = await b.run_until(reach, 20000)
    check(got and b.out["state"] == state, f"{sn} never reached (states {states_seen(hist)})")
    await b.cycles(into)
    check(b.out["state"] == state, f"left {sn} before the gap (states {states_seen(hist)})")
    band0, k0, lock0 = b.out["band"], b.out["k"], b.out["lock"]
    b.gap_next = int(round(gap_us * 1e-6 / FS))
    await b.cycles(1)                       # the last edge before the gap
    g = b.gap
    await b.cycles(3)                       # the gap's end, then the first three edges
    rel_act = b.cycle_rel
    after = lambda: " ".join(f"{L.STATE_NAMES[s]}@{n - rel_act}" for n, s in hist  # noqa: E731
                             if n >= rel_act)
    near = " ".join(f"{L.STATE_NAMES[s]}@{n - rel_act}" for n, s in hist
                    if rel_act - 3 < n <= rel_act)
    pin = (f"the lock pin fell at div32 edge {g['fall_edge']}" if lock0 else "the lock pin 0")
    where = (f"gap {gap_us:g} us {into} edges into {sn} (lock pin {lock0}, band {band0}, k {k0}; "
             f"{pin} of {g['n_rise']} in the gap, "
             f"{b.clocked} through a clock, max clock error {g['clock_err_fs'] / 1e3:.1f} ps; "
             f"state changes at the gap's three edges: {near or 'none'})")
    s3 = b.out["state"]
    if state in (L.SETTLE_S, L.FAIL):
        check(s3 == state, f"{where}: {L.STATE_NAMES[s3]} after the third edge, {sn} expected")
    elif state in (L.SEARCH, L.RECOUNT):
        check(s3 == L.SEARCH and b.out["band"] == 32,
              f"{where}: {L.STATE_NAMES[s3]}, band {b.out['band']} after the third edge, SEARCH "
              f"at band 32 expected")
    else:
        check(s3 == L.WIDE and b.out["band"] == band0 and b.out["k"] == k0,
              f"{where}: {L.STATE_NAMES[s3]}, band {b.out['band']}, k {b.out['k']} after the "
              f"third edge, WIDE with band and k kept expected")
    if lock0 == 1:
        check(g["fall_edge"] == g["k"],
              f"{where}: the lock pin fell at div32 edge {g['fall_edge']}, not {g['k']} (WD_N + 3 "
              f"after the last reference edge that toggled the watchdog's toggle)")
    n_lim = int(LOCK_LIMIT_US * 1e-6 / b.p.tref_s) - 2      # from the first edge after the gap
    if state == L.FAIL:
        for _ in range(300):
            await b.cycles(1)
            check(b.out["state"] == L.FAIL and b.out["cal_fail"] == 1 and b.out["lock"] == 0,
                  f"{where}: left FAIL or claimed lock")
        what = f"{where}: FAIL kept, cal_fail 1, lock 0 over 300 edges after the gap"
    else:
        got = await b.run_until(lambda bb: bb.out["lock"] == 1 or bb.out["cal_fail"] == 1, n_lim)
        t_re = (b.cycle_rel - rel_act + 2) * b.p.tref_s * 1e6
        check(got and b.out["lock"] == 1,
              f"{where}: no lock within {LOCK_LIMIT_US} us of the gap's end (cal_fail "
              f"{b.out['cal_fail']}; states after the third edge {after()})")
        seq = [s for n, s in hist if n > rel_act]
        trims = [s for s in seq if s in (L.TRIM_MEAN, L.TRIM_UP, L.TRIM_DN)]
        u = float(b.plant.dco.p_unit_at(b.out["band"]))
        k_ideal = 150e3 / u
        what = (f"{where}: lock {t_re:.1f} us after the gap's end, band {b.out['band']}, k "
                f"{b.out['k']} (150 kHz / u = {k_ideal:.2f}); states from the third edge {after()}")
        if state == L.NARROW:
            check(b.out["k"] == k0 and not trims, f"{what}: not relocked through WIDE with k kept")
        else:
            check(trims[:3] == [L.TRIM_MEAN, L.TRIM_UP, L.TRIM_DN] and seq[-1] == L.NARROW
                  and abs(b.out["k"] - k_ideal) <= 0.5 + 0.15,
                  f"{what}: not the k of a whole trim after the gap")
    b.log.info(f"RESULT {what}; {b.compares} cycles compared; cpu_s {cpu_s():.1f}")
    if lock0 == 1:
        b.log.info(f"RESULT CONTROL gap lock pin fall = div32 edge {g['fall_edge']} after the last "
                   f"reference edge (want {g['k']}: WD_N + 3 after the last edge that toggled)")


@cocotb.test()
async def gap_settle_10us(dut):
    """A 10 us gap in SETTLE: nothing happens (no restart), the cold start goes on."""
    await gap_case(dut, L.SETTLE_S, 700, 10.0)


@cocotb.test()
async def gap_search_1us(dut):
    """A 1 us gap in the search's third count window: SEARCH anew from band 32, no FAIL."""
    await gap_case(dut, L.SEARCH, 2 * (16 + M) + 100, 1.0)


@cocotb.test()
async def gap_recount_10us(dut):
    """A 10 us gap in the recount's window: SEARCH anew, no FAIL."""
    await gap_case(dut, L.RECOUNT, 16 + 200, 10.0)


@cocotb.test()
async def gap_wide_1us(dut):
    """A 1 us gap in the wide lock: WIDE with band and k kept, then the trim."""
    await gap_case(dut, L.WIDE, 300, 1.0)


@cocotb.test()
async def gap_trim_mean_10us(dut):
    """A 10 us gap in TRIM_MEAN: WIDE, then a whole trim."""
    await gap_case(dut, L.TRIM_MEAN, 100, 10.0)


@cocotb.test()
async def gap_trim_up_1us(dut):
    """A 1 us gap in TRIM_UP: WIDE, then a whole trim."""
    await gap_case(dut, L.TRIM_UP, 500, 1.0)


@cocotb.test()
async def gap_trim_dn_1ms(dut):
    """A 1 ms gap 900 edges into TRIM_DN (tb_ref_gap's case): a reversal at the second edge
    after it may end the trim with an N from the gap; either way a whole trim follows."""
    await gap_case(dut, L.TRIM_DN, 900, 1000.0)


@cocotb.test()
async def gap_narrow_1us(dut):
    """A 1 us gap in lock: the pin falls in the gap, WIDE with k kept, relock."""
    await gap_case(dut, L.NARROW, 1000, 1.0)


@cocotb.test()
async def gap_narrow_10us(dut):
    """A 10 us gap in lock."""
    await gap_case(dut, L.NARROW, 1000, 10.0)


@cocotb.test()
async def gap_narrow_1ms(dut):
    """A 1 ms gap in lock (100 000 div32 periods, driven through a clock)."""
    await gap_case(dut, L.NARROW, 1000, 1000.0)


@cocotb.test()
async def gap_fail_1ms(dut):
    """A 1 ms gap in FAIL (a reference 3% above the reach): FAIL, cal_fail, no lock."""
    ro = reach_offset(case_params("tt"), "high", 0.03)
    await gap_case(dut, L.FAIL, 100, 1000.0, ref_offset=ro)
