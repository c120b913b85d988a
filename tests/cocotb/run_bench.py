#!/usr/bin/env python3
"""The logic bench (signoff bench `logic`): builds dunestrobe_logic from the Makefile's RTL_SRC
with Icarus Verilog (cocotb's Python runner), runs each case of tests/cocotb/logic_cases.py in
its own simulation, runs the Icarus reset test tests/rtl/tb_reset_known.sv, and prints

    failures = N                 cases failed (logic_bench, max 0)
    unreachable_flagged = 0|1    1 when both unreachable_high and unreachable_low passed
                                 (calibration_fails, min 1)
    reset_unknown_outputs = N    from the reset test (reset_known, max 0)
    control_band_ovr_reset = 32  BAND_OVR read through APB after reset (a known answer)

A case that fails raises `failures` only.  The bench exits non-zero when it cannot run: the
RTL or the reset test does not compile, a case's simulation crashes or leaves no result for
the case, a case fails with an error of the harness itself (not one of its checks), the reset
test does not finish or prints no figure; it then prints no figure lines.

Cases (tests/cocotb/logic_cases.py): cold starts at tt, ss and ff; the reach (two out of
reach, two just inside, two just outside the band table's range); the logic's reach at tt,
ss and ff (0.3% inside each end: lock within 150 us; 0.3% beyond: cal_fail; reach_logic_*);
the trim from three starting phases; a drift that needs another band; the DCO's own drift
over the whole temperature range after calibration at tt, ss and ff (temp_ramp_*, the drift
from tests/cases/temp_drift.json: the lock pin never falls, the state stays NARROW); resets in
the search and the trim; the registers; overrides with a restart; at tt, DCO steps of +-1, +-10, +-60 and +-300 MHz and reference steps of +-1.5, +-2
and +-10% after lock with a 0 Hz control (step_*); reference gaps of 1 us, 10 us and 1 ms in
SETTLE, SEARCH, RECOUNT, WIDE, TRIM_MEAN, TRIM_UP, TRIM_DN, NARROW (all three) and FAIL
(gap_*).

CPU time (user + sys of this script and every child: iverilog, vvp with cocotb): ~1 s to start
a case, ~0.2 ms a compared cycle; a step case 8 to 12 s (15 to 28 thousand cycles), a
temp_ramp case ~18 s (110 thousand cycles), a gap case 2.5 to 5 s (a 1 ms gap's 100 000 div32
periods go through a simulator clock); the whole bench ~300 to 340 s (~90 s wall at -j 4),
target < 400 s.  The last line gives the run's own cpu_s.

Usage (from anywhere; paths are taken from this file's place in the project):
    python3 tests/cocotb/run_bench.py [-j JOBS] [--case NAME ...]   (or tests/cocotb/run_bench.sh)
"""
from __future__ import annotations

import argparse
import copy
import os
import re
import resource
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
# the runner passes this process's sys.path to the simulations as PYTHONPATH
for _p in (str(ROOT), str(HERE)):
    if _p not in sys.path:
        sys.path.insert(0, _p)
BUILD = ROOT / "build" / "cocotb"
TOP = "dunestrobe_logic"
MODULE = "logic_cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    pass


def rtl_sources() -> list[Path]:
    """RTL_SRC of the Makefile (with its continuation lines)."""
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    m = re.search(r"^RTL_SRC\s*:?=\s*(.*)$", text, re.M)
    if not m:
        raise BenchError("no RTL_SRC in the Makefile")
    files = [ROOT / f for f in m.group(1).split()]
    missing = [str(f) for f in files if not f.is_file()]
    if missing or not files:
        raise BenchError(f"RTL_SRC lists missing files: {missing}")
    return files


def case_names() -> list[str]:
    text = (HERE / f"{MODULE}.py").read_text()
    names = re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)\(", text, re.M)
    if not names:
        raise BenchError("no cases found in logic_cases.py")
    return names


def build(srcs):
    from cocotb_tools.runner import get_runner
    BUILD.mkdir(parents=True, exist_ok=True)
    r = get_runner("icarus")
    log = BUILD / "build.log"
    try:
        r.build(sources=srcs, hdl_toplevel=TOP, build_dir=BUILD / "sim_build",
                timescale=("1ns", "1fs"), always=True, log_file=log)
    except BaseException as e:   # the runner raises or exits on a failed compile
        tail = log.read_text()[-3000:] if log.exists() else ""
        raise BenchError(f"the RTL does not compile ({e!r}):\n{tail}")
    if not (BUILD / "sim_build" / "sim.vvp").is_file():
        raise BenchError("iverilog made no sim.vvp")
    return r


def run_case(built, name: str) -> dict:
    """One case in its own vvp (a copy of the built runner); returns {name, status, message,
    results, log}."""
    d = BUILD / name
    d.mkdir(parents=True, exist_ok=True)
    xml = d / "results.xml"
    log = d / "sim.log"
    for f in (xml, log):
        if f.exists():
            f.unlink()
    r = copy.copy(built)
    env = {"PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT)] +
                                         ([os.environ["PYTHONPATH"]] if os.environ.get("PYTHONPATH") else [])),
           "COCOTB_RANDOM_SEED": "1",
           # one BLAS thread: the cases are single-threaded, and OpenBLAS's threads cost ~1 s
           # of CPU a case at NumPy's import
           "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1",
           "COCOTB_TRUST_INERTIAL_WRITES": os.environ.get("COCOTB_TRUST_INERTIAL_WRITES", "1")}
    err = None
    try:
        r.test(test_module=MODULE, hdl_toplevel=TOP, testcase=name, build_dir=BUILD / "sim_build",
               test_dir=d, results_xml=str(xml), extra_env=env, log_file=log)
    except BaseException as e:   # the runner exits on a simulator's non-zero exit
        err = f"simulation ended abnormally ({e!r})"
    out = {"name": name, "log": log, "results": [], "status": None, "message": ""}
    if log.exists():
        out["results"] = [ln.split("RESULT ", 1)[1].strip() for ln in log.read_text().splitlines()
                          if "RESULT " in ln]
    if not xml.exists():
        out["status"] = "error"
        out["message"] = err or "no results file"
        return out
    cases = [tc for tc in ET.parse(xml).getroot().iter("testcase") if tc.get("name") == name]
    if len(cases) != 1:
        out["status"] = "error"
        out["message"] = f"{len(cases)} results for the case in {xml}" + (f"; {err}" if err else "")
        return out
    tc = cases[0]
    fail = tc.find("failure")
    if fail is None:
        fail = tc.find("error")
    if tc.find("skipped") is not None:
        out["status"], out["message"] = "error", "skipped"
    elif fail is None:
        out["status"] = "pass" if err is None else "error"
        out["message"] = err or ""
    else:
        msg = (fail.get("message") or "") + " " + (fail.text or "")
        # a failed check raises CaseFail (an AssertionError); anything else is the harness's
        # own error, and the bench cannot vouch for the case
        logtext = log.read_text() if log.exists() else ""
        m = re.search(r"(CaseFail|AssertionError): (.*)", logtext)
        if m:
            out["status"], out["message"] = "fail", m.group(2).strip()
        else:
            tb = [ln for ln in logtext.splitlines() if "Error" in ln or "Exception" in ln]
            out["status"], out["message"] = "error", (msg.strip() or " | ".join(tb[-3:]))
    return out


def reset_test(srcs) -> tuple[int, list[str]]:
    """tests/rtl/tb_reset_known.sv as the Makefile's logic-bench ran it: its figure line."""
    d = BUILD / "reset"
    d.mkdir(parents=True, exist_ok=True)
    tb = ROOT / "tests" / "rtl" / "tb_reset_known.sv"
    if not tb.is_file():
        raise BenchError("tests/rtl/tb_reset_known.sv is missing")
    c = subprocess.run(["iverilog", "-g2012", "-o", str(d / "reset.vvp"), "-s", "tb_reset_known",
                        str(tb)] + [str(s) for s in srcs], capture_output=True, text=True)
    if c.returncode != 0:
        raise BenchError(f"the reset test does not compile:\n{c.stdout}{c.stderr}")
    r = subprocess.run(["vvp", "-n", str(d / "reset.vvp")], capture_output=True, text=True,
                       timeout=600)
    text = r.stdout + r.stderr
    (d / "reset.log").write_text(text)
    lines = text.splitlines()
    if "DONE" not in lines:
        raise BenchError("the reset test did not finish:\n" + "\n".join(lines[-20:]))
    vals = [ln for ln in lines if ln.startswith("reset_unknown_outputs = ")]
    if len(vals) != 1 or not re.fullmatch(r"reset_unknown_outputs = \d+", vals[0]):
        raise BenchError(f"the reset test printed no single reset_unknown_outputs line: {vals}")
    return int(vals[0].split("=")[1]), [ln for ln in lines if re.match(r"^(PASS|FAIL) ", ln)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", "--jobs", type=int, default=int(os.environ.get("LOGIC_BENCH_JOBS", "4")))
    ap.add_argument("--case", action="append", help="run only these cases (figures still printed)")
    ap.add_argument("--strict", action="store_true",
                    help="exit 1 when a case failed (a fault's short bench)")
    args = ap.parse_args(argv)
    t0 = time.time()
    try:
        srcs = rtl_sources()
        names = case_names()
        if args.case:
            unknown = [c for c in args.case if c not in names]
            if unknown:
                raise BenchError(f"unknown cases {unknown}")
            names = [n for n in names if n in args.case]
        built = build(srcs)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as ex:
            res = list(ex.map(lambda n: run_case(built, n), names))
        n_unknown, reset_lines = reset_test(srcs)
    except BenchError as e:
        print(f"logic bench: cannot run: {e}")
        return 2
    errors = [r for r in res if r["status"] == "error"]
    failed = [r for r in res if r["status"] == "fail"]
    for r in res:
        tag = {"pass": "PASS", "fail": "FAIL", "error": "ERROR"}[r["status"]]
        print(f"{tag} {r['name']}" + (f": {r['message']}" if r["message"] else ""))
        for line in r["results"]:
            print(f"    {line}")
    for ln in reset_lines:
        print(f"reset test: {ln}")
    passed = {r["name"] for r in res if r["status"] == "pass"}
    unreach = int({"unreachable_high", "unreachable_low"} <= passed)
    control = None
    for r in res:
        for line in r["results"]:
            m = re.search(r"CONTROL band_ovr_reset = (\d+)", line)
            if m:
                control = int(m.group(1))
    ru = resource.getrusage(resource.RUSAGE_SELF)
    rc = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru.ru_utime + ru.ru_stime + rc.ru_utime + rc.ru_stime
    summary = (f"# logic bench: {len(res)} cases, {len(passed)} passed, {len(failed)} failed, "
               f"{len(errors)} could not run; cpu_s {cpu:.1f}, wall_s {time.time() - t0:.1f}")
    why = []
    if errors:
        why.append(", ".join(f"{r['name']} ({r['message'][:200]})" for r in errors))
    if args.case is None and control is None:
        why.append("the control (BAND_OVR after reset) was not read")
    if why:
        # no figures from a bench that did not run whole
        print(summary)
        print("logic bench: cannot run: " + "; ".join(why))
        return 2
    print(f"failures = {len(failed)}")
    print(f"unreachable_flagged = {unreach}")
    print(f"reset_unknown_outputs = {n_unknown}")
    if control is not None:
        print(f"control_band_ovr_reset = {control}")
    print(summary)
    if args.strict and failed:
        print(f"logic bench: {len(failed)} case(s) failed: " + ", ".join(r["name"] for r in failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
