"""The logic, mirrored bit for bit from the logic's contract (docs/logic.md).

Every block is clocked once per rising reference edge with the values it sees at that edge:
`early` is the detector's decision of the previous edge (retimed on the falling edge), and
the div32 count is the reference-domain copy of the free-running 13-bit counter (two flops
after its Gray code).  All controls of the loop filter at an edge come from the sequencer's
registered state before the edge (so the registered P codes follow a state change one edge
later, as in rtl/loop_filter.sv); the lock detector's restart is the sequencer's next state
(or band, gear, k) differing from its present one, at that same edge.

The model has no div32 domain and so no reference watchdog: `ref_gap` is an input, the edge
at which the reference domain registers the watchdog's flag (the third reference edge after a
gap), which the cocotb bench drives.  The lock pin's `!wd` term is the bench's to check.

Cycle-level choices that the contract leaves open follow the RTL as written (rtl/sequencer.sv,
rtl/band_search.sv, rtl/ptrim.sv, rtl/lock_detect.sv; the cocotb bench compares):
- a count window starts at the edge that sets the band; c0 is sampled T_BS edges later and c1
  M edges after c0; that edge sets the next band, so a window is T_BS + M cycles; N is taken
  mod 2^13;
- the accumulator is loaded ({code, 16}) at the edges entering SEARCH and WIDE from RECOUNT
  (the preset), at a band step (2048), entering TRIM_UP (the 256-cycle mean) and entering
  NARROW from TRIM_DN (the mean), and at WIDE's first edge after a passing recount the preload
  (start + S (N - M), design review R36; a gap at that edge drops it); the I path is off in
  SEARCH, RECOUNT and the trim's UP/DN;
- WIDE_TO counts consecutive WIDE cycles without the lock detector's `locked` and is not armed
  when the band is overridden; one time-out a calibration runs SEARCH again (cleared on
  entering NARROW), a second is FAIL;
- RECENTRE makes no band step when the band is overridden; with hold_wide it goes back to WIDE
  once and WIDE then stays; after a loss of lock a calibration already trimmed in this band
  goes from RECENTRE to NARROW without a new trim;
- TRIM_UP / TRIM_DN force phi = plo = B +- G from their first edge (n = 0 there), a reversal
  counts when n >= 64 (the blanking); the P codes at the edge leaving TRIM_MEAN are the wide
  codes (the state's);
- the lock detector restarts at the edge of a change of state or band, at the edge after k
  changes (the P codes take the new k) and at an edge that acts on a reference gap; it is
  masked in every state but WIDE, RECENTRE and NARROW; the mask at a window's last edge also
  masks the next window;
- at a reference gap the filter does at that edge what the state before it says (the I path
  of WIDE, TRIM_MEAN or NARROW integrates, the trim's forced P codes stay one edge more); SEARCH
  and RECOUNT restart the search from band 32 with its window count at 0; SETTLE and FAIL
  neither act nor restart the lock detector; hold_wide's one-shot flag is kept.
"""
from __future__ import annotations

# ------------------------------------------------------------------ constants (docs/logic.md)
B = 68
KI_NARROW = 4           # fraction units (1/32 LSB) per narrow decision
KI_WIDE = 64            # per wide decision (2 LSB)
AW = 17                 # accumulator: 12 integer + 5 fraction bits
ACC_MAX = (1 << AW) - 1
FRAC0 = 16              # half an LSB at a load
SETTLE = 1500          # 15 us: the DCO's tail current is within 1% in 11.3 us at ss (benches/dco_startup.sp)
SETTLE_COSIM = 4
T_BS = 16
M_DEFAULT = 512
TOL_RC = 4
WIDE_TO = 4096
NARROW_MASK = 511       # the lock detector is masked over NARROW's first 511 edges: the first two
                        # windows after the entry (the trim's forced codes run the DCO 440 to
                        # 630 ppm off just before); 512 would reach the second window's last edge
                        # and so mask a third
G = 48
BLANK = 64
TRIM_TO = 8191
K_RESET = 5
PRELOAD_S = 435         # the preload's integral LSB a recount count at M = 512 (design review R36):
                        # a count is 32 f_ref / M = 6.25 MHz, the I LSB at 3.2 GHz 14.37 kHz at tt
                        # (447 and 426 LSB a count at ss and ff)
TRIM_MEAN_N = 256
I_MID = 2048
I_LOW, I_HIGH = 1536, 2560   # RECENTRE accepts I_LOW <= icode < I_HIGH (icode[11:9] 3 or 4):
                             # within +-512 of mid-scale, at least 1536 codes left each way for
                             # the DCO's drift after calibration
RC_STEPS = 3            # RECENTRE's band steps at most a calibration (rtl/sequencer.sv STEPS): a
                        # step moves icode by ~570 to ~910 codes at the three corners, under the
                        # window's width of 1024, so no step jumps the window and three still
                        # reach it from a recount's residual
COUNT_MOD = 1 << 13     # the div32 counter's width (rtl/band_search.sv)
WIN_L = 256             # lock detector's window: decisions, and div32 edges at 3.2 GHz
TOL_L = 2               # a count within +-2 of WIN_L is good (+-1 from the sampling edge)
R_LOSS = 32             # a longer run is a loss; a count outside catches every |df| > 37.5 MHz

(SETTLE_S, SEARCH, RECOUNT, WIDE, RECENTRE, TRIM_MEAN, TRIM_UP, TRIM_DN, NARROW,
 FAIL) = range(10)
STATE_NAMES = ("SETTLE", "SEARCH", "RECOUNT", "WIDE", "RECENTRE", "TRIM_MEAN", "TRIM_UP",
               "TRIM_DN", "NARROW", "FAIL")


WIDE_MULT = 8           # wide h = min(8k, WIDE_HMAX) (step 16k units; design review R16)
WIDE_HMAX = 59          # keeps both wide codes inside 9..127 around B = 68


def wide_h(k: int, wm: int = WIDE_MULT) -> int:
    """The wide gear's half-step in P units: min(wm k, 59)."""
    return min(wm * k, WIDE_HMAX)


def code_hi(k: int, wide: bool, b: int = B, wm: int = WIDE_MULT) -> int:
    """phi = B + min(8k, 59) (wide) or B + ceil(k/2) (narrow), clamped to 127."""
    s = b + wide_h(k, wm) if wide else b + ((k + 1) >> 1)
    return 127 if s > 127 else s


def code_lo(k: int, wide: bool, b: int = B, wm: int = WIDE_MULT) -> int:
    """plo = B - min(8k, 59) (wide) or B - floor(k/2) (narrow), clamped to 0."""
    h = wide_h(k, wm) if wide else k >> 1
    return 0 if h > b else b - h


def preload(start: int, d: int, m: int) -> int:
    """The accumulator's value at WIDE's first edge after a passing recount (design review R36).

    start + S d 512 / M, clamped to 0..4095, with d = N - M the recount's residual in counts
    and the scaling a shift, floored for M > 512 (rtl/band_search.sv, rtl/sequencer.sv).
    """
    log2m = m.bit_length() - 1
    v = PRELOAD_S * d
    v = v << (9 - log2m) if log2m <= 9 else v >> (log2m - 9)
    v += start
    return 0 if v < 0 else (4095 if v > 4095 else v)


def trim_k(n1: int, n2: int) -> int:
    """k = floor((1180 N1 N2 + 65536 (N1 + N2)) / (131072 (N1 + N2))), clamped to 1..31.

    = round(C N1 N2 / (N1 + N2)), C = 2 * 150 kHz * Tref * G / 16 = 0.009 (590/65536).
    """
    s = n1 + n2
    if s <= 0:
        return 1
    k = (1180 * n1 * n2 + 65536 * s) // (131072 * s)
    return max(1, min(31, k))


class LoopFilter:
    """rtl/loop_filter.sv: registered P codes, 17-bit saturating I accumulator."""

    def __init__(self, ki_narrow=KI_NARROW, ki_wide=KI_WIDE, b=B, icode0=I_MID, k0=K_RESET,
                 wide_mult=WIDE_MULT):
        self.ki_narrow, self.ki_wide, self.b, self.wm = ki_narrow, ki_wide, b, wide_mult
        self.acc = (icode0 << 5) | FRAC0
        self.phi = code_hi(k0, True, b, wide_mult)
        self.plo = code_lo(k0, True, b, wide_mult)

    @property
    def icode(self) -> int:
        return self.acc >> 5

    def clock(self, early: int, gear_wide: bool, k: int, load: bool, i_en: bool,
              preset: int, p_force=None):
        """One edge: acc += KI (early) or -= KI, saturating; a load takes {preset, 16}."""
        if load:
            self.acc = (preset << 5) | FRAC0
        elif i_en:
            step = self.ki_wide if gear_wide else self.ki_narrow
            a = self.acc + step if early else self.acc - step
            self.acc = ACC_MAX if a > ACC_MAX else (0 if a < 0 else a)
        if p_force is None:
            self.phi = code_hi(k, gear_wide, self.b, self.wm)
            self.plo = code_lo(k, gear_wide, self.b, self.wm)
        elif isinstance(p_force, tuple):
            self.phi, self.plo = p_force
        else:
            self.phi = self.plo = p_force


class LockDetect:
    """rtl/lock_detect.sv: runs of equal decisions, with a count of div32 edges as a veto.

    Windows of WIN_L edges run back to back from a restart; at each window's last edge the
    count N = (div32 count - c0) mod 2^13 is taken and c0 takes the count.  An unmasked window
    is good when |N - WIN_L| <= TOL_L and no run in it exceeds R_LOSS; two good windows in a
    row set `locked`.  A count outside, or a run above R_LOSS at any unmasked edge, pulses
    `loss` and clears `locked`.  A restart clears `locked` without a loss and masks its window.
    """

    def __init__(self, win=WIN_L, tol=TOL_L, r_loss=R_LOSS, rw=8):
        self.WIN, self.TOL, self.R_LOSS, self.RMAX = win, tol, r_loss, (1 << rw) - 1
        self.prev = 0
        self.run = 0
        self.max_run = 0
        self.win = 0
        self.mwin = 1
        self.good1 = 0
        self.locked = 0
        self.loss = 0
        self.c0 = 0
        self.n = -1                     # the last window's count (observation)

    def clock(self, early: int, mask: bool, restart: bool, count: int):
        if restart:
            self.prev, self.run, self.max_run, self.win = early, 1, 1, 0
            self.mwin, self.good1, self.locked, self.loss = 1, 0, 0, 0
            self.c0 = count
            return
        run_d = 1 if early != self.prev else (self.run if self.run == self.RMAX else self.run + 1)
        max_d = run_d if run_d > self.max_run else self.max_run
        win_end = self.win == self.WIN - 1
        win_masked = bool(self.mwin or mask)
        long_run = run_d > self.R_LOSS and not win_masked
        good1_q = self.good1
        self.prev, self.run = early, run_d
        self.win = (self.win + 1) % self.WIN
        self.loss = int(long_run)
        if long_run:
            self.locked = 0
            self.good1 = 0
        if win_end:
            n = (count - self.c0) % COUNT_MOD
            self.n, self.c0 = n, count
            self.max_run = 0
            self.mwin = int(mask)
            if win_masked:
                self.good1 = 0
            elif abs(n - self.WIN) > self.TOL:
                self.loss, self.locked, self.good1 = 1, 0, 0
            elif max_d <= self.R_LOSS:
                self.good1 = 1
                if good1_q:
                    self.locked = 1
            else:
                self.good1 = 0
        else:
            self.max_run = max_d
            self.mwin = int(win_masked)


class Logic:
    """Sequencer, band search, recount, RECENTRE, trim, filter and lock detector (docs/logic.md).

    clock(early, div_count, ref_gap) at each reference edge; afterwards band, icode, phi, plo,
    gear_wide, lock, state, k are the registered codes for the cycle that starts at the edge.
    """

    def __init__(self, settle=SETTLE, m=M_DEFAULT, ki_narrow=KI_NARROW, ki_wide=KI_WIDE,
                 ovr_band=None, ovr_icode=None, ovr_k=None, hold_wide=False, reset_sync=2,
                 wide_to=WIDE_TO, wide_mult=WIDE_MULT):
        self.settle, self.M, self.wide_to = settle, m, wide_to
        self.ovr_band, self.ovr_icode, self.ovr_k, self.hold_wide = ovr_band, ovr_icode, ovr_k, hold_wide
        self.i_pre = I_MID if ovr_icode is None else ovr_icode
        self.k = K_RESET if ovr_k is None else ovr_k
        self.band = 32 if ovr_band is None else ovr_band
        self.f = LoopFilter(ki_narrow, ki_wide, B, self.i_pre, self.k, wide_mult)
        self.ld = LockDetect()
        self.state = SETTLE_S
        self.sync = reset_sync          # edges the reset synchroniser holds the logic in reset
        self.cnt = 0                    # SETTLE count, window count, WIDE count, trim n
        self.bit, self.b, self.trial, self.c0 = 5, 0, 0, 0
        self.timeouts, self.relock, self.steps = 0, False, 0
        self.to_used = self.trimmed = self.held = False
        self.k_prev = self.k
        self.sum, self.mean = 0, I_MID
        self.n1 = self.n2 = 0
        self.prev_early = 0
        self.cal_done = self.cal_fail = 0
        self.pre = None
        self.counts = []                # (band, N) of every window (observation)

    # -- observation
    @property
    def icode(self):
        return self.f.icode

    @property
    def phi(self):
        return self.f.phi

    @property
    def plo(self):
        return self.f.plo

    @property
    def gear_wide(self):
        return self.state != NARROW

    @property
    def lock(self):
        return int(self.state == NARROW and self.ld.locked)

    # -- one edge
    def clock(self, early: int, div_count: int, ref_gap: bool = False):
        if self.sync > 0:
            self.sync -= 1
            return
        s, ld = self.state, self.ld
        ns, nband, nk = s, self.band, self.k
        wide = s != NARROW
        load, i_en, preset, p_force = False, False, self.i_pre, None
        reversal = early != self.prev_early
        gap = bool(ref_gap) and s not in (SETTLE_S, FAIL)
        cnt_in = self.cnt                                   # the state's count before this edge
        pre, self.pre = self.pre, None                     # the recount's N - M, one edge only

        def enter_search():
            self.bit, self.b = 5, 0
            self.trial = 1 << 5
            self.cnt = 0
            self.steps = 0
            self.trimmed = False
            return SEARCH, self.trial

        if gap:
            # the sequencer's reaction to a reference gap, before everything else
            i_en = s in (WIDE, TRIM_MEAN, NARROW, RECENTRE)
            if s in (TRIM_UP, TRIM_DN):
                p_force = B + G if s == TRIM_UP else B - G
            if s in (SEARCH, RECOUNT):
                ns, nband = enter_search()
                load, preset = True, self.i_pre
            else:
                if s == NARROW and cnt_in < 2:
                    self.trimmed = False        # the trim's reversal may have been the gap's
                ns, self.cnt = WIDE, 0
        elif s == SETTLE_S:
            load = True
            self.cnt += 1
            if self.cnt == self.settle:
                self.to_used = False
                if self.ovr_band is None:
                    ns, nband = enter_search()
                else:
                    ns, self.cnt = WIDE, 0
        elif s in (SEARCH, RECOUNT):
            self.cnt += 1
            if self.cnt == T_BS:
                self.c0 = div_count
            elif self.cnt == T_BS + self.M:
                n = (div_count - self.c0) % COUNT_MOD
                self.counts.append((self.band, n))
                self.cnt = 0
                if s == SEARCH:
                    if n >= self.M:
                        self.b = self.trial
                    self.bit -= 1
                    if self.bit >= 0:
                        self.trial = self.b | (1 << self.bit)
                        nband = self.trial
                    else:
                        ns, nband = RECOUNT, self.b
                elif abs(n - self.M) <= TOL_RC:
                    ns = WIDE
                    load, preset = True, self.i_pre
                    self.pre = n - self.M
                else:
                    ns = FAIL
        elif s == WIDE:
            i_en = True
            self.cnt = 0 if ld.locked else self.cnt + 1      # consecutive cycles without lock
            if pre is not None:
                # WIDE's first edge after a passing recount: the preload replaces this
                # edge's integral step, so the pull-in starts from about one count
                load, preset = True, preload(self.i_pre, pre, self.M)
            if ld.locked and not (self.hold_wide and self.held):
                ns = RECENTRE
            elif self.ovr_band is None and self.cnt >= self.wide_to:
                if self.to_used:
                    ns = FAIL
                else:
                    self.to_used = True
                    self.timeouts += 1
                    ns, nband = enter_search()
                    load, preset = True, self.i_pre
        elif s == RECENTRE:
            i_en = True
            ic = self.f.icode
            self.held = False
            if (ic < I_LOW or ic >= I_HIGH) and self.steps < RC_STEPS and self.ovr_band is None:
                step_band = self.band + (1 if ic >= I_HIGH else -1)
                if step_band < 0 or step_band > 63:
                    ns = FAIL
                else:
                    nband, self.steps, self.trimmed = step_band, self.steps + 1, False
                    load, preset = True, I_MID
                    ns, self.cnt = WIDE, 0
            elif self.hold_wide:
                ns, self.cnt, self.held = WIDE, 0, True
            elif self.trimmed or self.ovr_k is not None:
                ns = NARROW
            else:
                ns, self.sum, self.cnt = TRIM_MEAN, 0, 0
        elif s == TRIM_MEAN:
            i_en = True
            self.sum += self.f.icode
            self.cnt += 1
            if self.cnt == TRIM_MEAN_N:
                self.mean = self.sum >> 8
                load, preset = True, self.mean
                ns, self.cnt = TRIM_UP, 0
        elif s in (TRIM_UP, TRIM_DN):
            p_force = B + G if s == TRIM_UP else B - G
            if self.cnt >= BLANK and reversal:
                if s == TRIM_UP:
                    self.n1 = self.cnt
                    ns, self.cnt = TRIM_DN, 0
                else:
                    self.n2 = self.cnt
                    nk = trim_k(self.n1, self.n2)
                    load, preset = True, self.mean
                    ns, self.trimmed = NARROW, True
            elif self.cnt >= TRIM_TO:
                ns = FAIL
            else:
                self.cnt += 1
        elif s == NARROW:
            i_en = True
            if ld.loss or self.hold_wide:
                ns, self.cnt = WIDE, 0
            elif self.cnt < max(self.settle, self.wide_to):
                self.cnt += 1                               # edges in NARROW (saturating)
        elif s == FAIL:
            p_force = (self.f.phi, self.f.plo)          # codes held

        if not gap and s not in (WIDE, RECENTRE):
            self.held = False                   # hold_wide's one-shot flag (rtl: held_q)
        if ns != s and s != WIDE and ns == WIDE:
            self.cnt = 0
        if ns in (SETTLE_S, SEARCH, FAIL):
            self.cal_done = 0
        elif ns == NARROW and s != NARROW:
            self.cal_done = 1
        if ns == NARROW and s != NARROW:
            self.to_used = False
            self.cnt = 0
        if ns == FAIL:
            self.cal_fail = 1
        k_out = self.k if self.ovr_k is None else self.ovr_k
        restart = gap or ns != s or ((nband != self.band or self.k_prev != k_out) and s != SETTLE_S)
        # masked outside WIDE, RECENTRE and NARROW, and over NARROW's first NARROW_MASK edges
        mask = s not in (WIDE, RECENTRE, NARROW) or (s == NARROW and cnt_in < NARROW_MASK)
        ld.clock(early, mask, restart, div_count)
        # SETTLE shows the presets (load); other loads are the sequencer's reloads (ld)
        self.f.clock(early, wide, k_out, load, i_en and not load, preset, p_force)
        self.k_prev = k_out
        self.prev_early = early
        self.state, self.band = ns, nband
        if self.ovr_k is None:
            self.k = nk
