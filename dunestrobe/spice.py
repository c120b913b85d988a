"""Run one plain ngspice bench deck at one corner, the way signoff runs a deck.

A bench deck in benches/ is a plain ngspice deck that a person can read and that signoff can
run as it is.  It names its models and cells in the usual way:

    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include ../spice/dco_core.sp          (leaf blocks: replaced by the corner's netlist)
    .include ../spice/dco.sp               (levels above: kept, after the leaves)

Preparing a deck for a run rewrites those lines as signoff does: the .lib line becomes the
corner's header (models, temperature, vdd), the leaf includes become one include of the leaf
netlist (signoff's $SIGNOFF_NETLIST, or the concatenated spice/ leaves when run by hand), and
the remaining relative includes become absolute.  Each run gets its own folder with a
.spiceinit of one thread, and fails loudly: a non-zero exit, an ngspice error line or a failed
measure raises SimError.
"""
from __future__ import annotations

import argparse
import contextlib
import fcntl
import os
import random
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"
STDCELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The leaf blocks, one file each in spice/.  Levels above (coil, dco, divider, dunestrobe)
# are never leaves.
LEAVES = ["bias", "dco_core", "coarse_bank", "ibank", "pbank",
          "div2_cml", "cml2cmos", "tspc_div2", "bbpd"]

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


class SimError(RuntimeError):
    """An ngspice run that did not give a clean result."""


# One ngspice process a core across every bench of a run: signoff starts the benches of all
# corners at once (blocks with three decks at a time, loop with two), which put ~15 processes
# on 8 cores, and the same deck then reads ~40% more CPU (benches/dco_band.sp at tt: 28.7 s
# alone, 33.0 s as one of 8 at once, 39.6 s as one of 12; the README's CPU section).  Each run
# holds one of SLOTS lock files (flock, so a killed bench frees its slot) while ngspice runs.
SLOT_DIR = ROOT / "build/ngspice_slots"


def slots() -> int:
    """The ngspice processes allowed at once: $DUNESTROBE_SLOTS, else the cores this process may
    run on (its affinity, which a CI runner may hold under the machine's count)."""
    n = os.environ.get("DUNESTROBE_SLOTS")
    return int(n) if n else max(1, len(os.sched_getaffinity(0)))


@contextlib.contextmanager
def ngspice_slot(n: int | None = None, folder: Path | None = None, poll: float = 0.2):
    """Hold one of n slot lock files in folder (SLOT_DIR) for the body; wait while all are held."""
    n = slots() if n is None else n
    if n < 1:
        raise ValueError(f"{n} ngspice slots")
    folder = Path(folder or SLOT_DIR)
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        first = random.randrange(n)
        for i in range(n):
            fh = open(folder / f"slot{(first + i) % n}", "a")
            try:
                fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                fh.close()
                continue
            try:
                yield (first + i) % n
            finally:
                fcntl.flock(fh, fcntl.LOCK_UN)
                fh.close()
            return
        time.sleep(poll)


def corners() -> dict:
    """The specification's corners, from the locked limits file."""
    data = tomllib.loads((ROOT / "signoff/dunestrobe.limits.toml").read_text())
    return {c["name"]: c for c in data["corner"]}


def header_text(corner: str, mismatch: bool = False, seed: int = 1) -> str:
    """The same model header that signoff writes for a corner (by hand runs only)."""
    c = corners()[corner]
    res = {"high": "high", "low": "low"}.get(c.get("res", ""), "nom")
    cap = {"high": "high", "low": "low"}.get(c.get("cap", ""), "nom")
    return _header(corner, c["process"], res, cap, c["temp"], c["vdd"], mismatch, seed)


# A crossing of the corners (design review R27, R34): a process, a res and a cap corner, a
# temperature and a supply that no locked corner holds together, run outside CI.
PASSIVE_CORNERS = ("nom", "high", "low")


def crossing_header_text(process: str, res: str, cap: str, temp: float, vdd: float,
                         label: str | None = None, mismatch: bool = False,
                         seed: int = 1) -> str:
    """A model header like header_text's for any process (the kit's fet corner), res and cap
    corner ("nom", "high", "low"), temperature (C) and supply (V).  Every file it names must be
    in the kit, so an unknown process or a pair of passive corners that the kit has no file
    for raises ValueError rather than write a header that ngspice would reject or misread."""
    if not (isinstance(process, str) and re.fullmatch(r"[a-z]{2}", process)):
        raise ValueError(f"crossing: process {process!r} is not a corner name of the kit")
    for what, v in (("res", res), ("cap", cap)):
        if v not in PASSIVE_CORNERS:
            raise ValueError(f"crossing: {what} corner {v!r} is not one of {PASSIVE_CORNERS}")
    try:
        temp, vdd = float(temp), float(vdd)
    except (TypeError, ValueError):
        raise ValueError(f"crossing: temperature {temp!r} or supply {vdd!r} is not a number")
    if not (-60 <= temp <= 200 and 0 < vdd < 2.5):
        raise ValueError(f"crossing: temperature {temp} C or supply {vdd} V out of range")
    text = _header(label or f"crossing {process} res {res} cap {cap} {temp:g} C {vdd:g} V",
                   process, res, cap, f"{temp:g}", f"{vdd:g}", mismatch, seed)
    missing = [f for f in re.findall(r"^\.include (\S+)$", text, re.M) if not Path(f).is_file()]
    if missing:
        raise ValueError(f"crossing: the kit has no {', '.join(missing)}")
    return text


def _header(label, process, res, cap, temp, vdd, mismatch, seed) -> str:
    """The header's text: the kit's combined models for a fet corner with the res and cap
    corners swapped in (as signoff swaps them), the seed, temperature and supply."""
    rc = {"nom": "typical", "high": "high", "low": "low"}
    lines = [f"* {label}",
             f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
              "models_global", "models_fet", "models_bjt", "models_diodes",
              "models_resistors", "models_capacitors"):
        lines.append(f".include {COMBINED}/continuous/{f}.spice")
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/res_{rc[res]}__cap_{rc[cap]}.spice",
              f".include {COMBINED}/rescap/res_{rc[res]}__cap_{rc[cap]}__lin.spice",
              f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def netlist_text() -> str:
    """The leaf netlist by hand: every spice/<leaf>.sp that exists, in order."""
    parts = ["* leaf blocks (by-hand run)"]
    for leaf in LEAVES:
        p = ROOT / "spice" / f"{leaf}.sp"
        if p.exists():
            parts.append(p.read_text())
    return "\n".join(parts) + "\n"


_LIB = re.compile(r"^\s*\.lib\s+\S*sky130\.lib\.spice\s+\S+\s*$", re.I)
_INC = re.compile(r"""^\s*\.inc(?:lude)?\s+["']?([^"'\s]+)["']?\s*$""", re.I)
_END = re.compile(r"^\s*\.end\s*$", re.I)


def prepare(deck: Path, folder: Path, header: Path, netlist: Path,
            params: dict | None = None) -> Path:
    """Write folder/run.sp from deck, with models and leaves replaced; return its path."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = Path(deck).resolve()
    out, netlist_done, header_done = [], False, False
    lines = deck.read_text().splitlines()
    for i, line in enumerate(lines):
        if _LIB.match(line):
            out.append(f".include {header}")
            header_done = True
            continue
        m = _INC.match(line)
        if m:
            target = m.group(1).replace("$PDK_ROOT", str(PDK_ROOT))
            path = (deck.parent / target).resolve() if not target.startswith("/") else Path(target)
            if not target.startswith("/") and (folder / target).exists():
                path = (folder / target).resolve()   # a file the bench wrote into the run folder
            if path.parent == (ROOT / "spice") and path.stem in LEAVES:
                if not netlist_done:
                    out.append(f".include {netlist}")
                    netlist_done = True
                continue
            if not path.exists():
                raise SimError(f"{deck.name}:{i + 1}: no file {path}")
            out.append(f".include {path}")
            continue
        out.append(line.replace("$PDK_ROOT", str(PDK_ROOT)).replace("$ROOT", str(ROOT)))
    if not header_done:
        raise SimError(f"{deck.name}: no .lib line for the kit's models")
    if params:
        # ngspice keeps the LAST definition of a .param, so the overrides go at the end of
        # the netlist (before .end), after the deck's own .param lines.
        ends = [k for k, line in enumerate(out) if _END.match(line)]
        at = ends[-1] if ends else len(out)
        out[at:at] = ["* runner overrides (-p)"] + [f".param {k}={v}" for k, v in params.items()]
    run = folder / "run.sp"
    run.write_text("\n".join(out) + "\n")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return run


_ERR = re.compile(r"^(Error|ERROR)\b|Simulation interrupted|doAnalyses: |"
                  r"Too few parameters|Unable to find definition|could not find a valid modelname|"
                  r"^.*\bmeasure\b.*\bfailed\b|^\s*Error:", re.I | re.M)


# ngspice's own lines when a deck pauses its run itself (`stop when ...`): the detector bench
# ends each short run once its decision is made, the loop's transistor run stops once to apply
# its alignment and the settling run once when its lock flag rises.  Only this exact sequence is
# taken out of the log before the error check; every other error line still fails the run.
# ngspice reports some pauses as "doAnalyses: Too many iterations without convergence" right
# after the "condition met" line (the transistor run's, tt: the DCO's periods run on without a
# step across the stop, 312.63 ps before it and 312.50 ps after); that message is allowed ONLY
# directly after a "condition met" line.
PAUSE_LINES = re.compile(r"^\s*\d+\s*: condition met: stop\s+when\b[^\n]*\n"
                         r"doAnalyses: (?:pause requested|Too many iterations without convergence)\s*\n"
                         r"(?:\s*\n)?(?:tran |run )?simulation interrupted\s*$", re.M)


def run(deck: Path, folder: Path, corner: str = "tt", params: dict | None = None,
        header: Path | None = None, netlist: Path | None = None,
        timeout: int = 3600, seed: int = 1) -> str:
    """Run one deck in its own folder; return ngspice's standard output.

    header and netlist default to signoff's files when the SIGNOFF_ variables are set, else
    to a header and leaf netlist written into the folder for this corner.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if header is None:
        if os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"])
        else:
            header = folder / "header.spice"
            header.write_text(header_text(corner, seed=seed))
    if netlist is None:
        if os.environ.get("SIGNOFF_NETLIST"):
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            netlist = folder / "cells.spice"
            netlist.write_text(netlist_text())
    sp = prepare(Path(deck), folder, header, netlist, params)
    out, log = ngspice(sp, timeout, Path(deck).name)
    bad = _ERR.search(PAUSE_LINES.sub("", log))
    if bad:
        raise SimError(f"{deck}: '{bad.group(0).strip()}'; see {folder / 'run.log'}")
    return out


def ngspice(sp: Path, timeout: int, what: str) -> tuple[str, str]:
    """Run `ngspice -b` on a prepared deck in its folder; return (standard output, log).

    The run waits for one of the ngspice slots (ngspice_slot) and holds it while ngspice runs.
    The log (standard output and error) goes to run.log beside the deck, and the run's own CPU
    time (user + sys of the ngspice process, from its rusage) to cpu.txt and to standard error
    as "# cpu FOLDER = S s", so that a bench's CPU can be read deck by deck (design review R17).
    A non-zero exit or a run past timeout raises SimError."""
    folder = sp.parent
    with ngspice_slot(), open(folder / "stdout.tmp", "w+") as fo, \
            open(folder / "stderr.tmp", "w+") as fe:
        p = subprocess.Popen(["ngspice", "-b", sp.name], cwd=folder, stdout=fo, stderr=fe,
                             stdin=subprocess.DEVNULL)
        killed = threading.Event()

        def kill():
            killed.set()
            p.kill()
        timer = threading.Timer(timeout, kill)
        timer.start()
        try:
            _, status, ru = os.wait4(p.pid, 0)
        finally:
            timer.cancel()
        p.returncode = os.waitstatus_to_exitcode(status)
        fo.seek(0)
        fe.seek(0)
        out, err = fo.read(), fe.read()
    (folder / "stdout.tmp").unlink()
    (folder / "stderr.tmp").unlink()
    cpu = ru.ru_utime + ru.ru_stime
    (folder / "cpu.txt").write_text(f"{cpu:.1f}\n")
    print(f"# cpu {folder.name} = {cpu:.1f} s", file=sys.stderr, flush=True)
    log = out + "\n" + err
    (folder / "run.log").write_text(log)
    if killed.is_set():
        raise SimError(f"{what}: ngspice ran past {timeout} s; see {folder / 'run.log'}")
    if p.returncode != 0:
        raise SimError(f"{what}: ngspice exit {p.returncode}; see {folder / 'run.log'}")
    return out, log


_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*"
                  r"([-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf(?:inity)?))\s*$",
                  re.M | re.I)


def figures(text: str) -> dict:
    """Every 'name = number' line of an ngspice output, last value of each name."""
    return {m.group(1): float(m.group(2)) for m in _FIG.finditer(text)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt", choices=sorted(corners()))
    ap.add_argument("--out", help="run folder (default build/runs/DECK_CORNER)")
    ap.add_argument("-p", "--param", action="append", default=[], help="NAME=VALUE")
    a = ap.parse_args(argv)
    params = dict(kv.split("=", 1) for kv in a.param)
    out = Path(a.out or ROOT / "build/runs" / f"{Path(a.deck).stem}_{a.corner}")
    try:
        text = run(Path(a.deck), out, a.corner, params)
    except SimError as e:
        print(f"FAILED: {e}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
