"""The logic's flow bench: ORFS on sky130hd from rtl/ to a routed block, then its sign-off figures.

Runs the stock flow with flow/config.mk in build/flow/, then flow/sta.tcl on the routed database
with the flow's extracted parasitics (6_final.spef, OpenRCX with the platform's nominal rules):
setup and hold at the slow and fast Liberty each loaded alone with a 5% derate, power at the
typical Liberty, and the route's DRC markers, antenna violations and unrouted nets.  Prints
`name = number` lines; exits non-zero, printing no figure it could not read, when the flow
fails or a report is missing or garbled.  ORFS's `make lvs` fails on sky130hd as installed
(its deck can't read a resistor of the cells' CDL), so it is not called.
"""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "dunestrobe_logic"
RESULTS = WORK / "results" / "sky130hd" / DESIGN / "base"
REPORTS = WORK / "reports" / "sky130hd" / DESIGN / "base"
LOGS = WORK / "logs" / "sky130hd" / DESIGN / "base"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
# the corners of flow/config.mk, and the typical view for power
CORNER_LIBS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
               "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
TYP_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
# two cores: the flow then runs beside the analog benches' ~8 ngspice processes on 8 cores,
# and more threads buy little on a block of a few thousand cells
MAX_CORES = 2

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    """A report is missing, garbled, or says a check did not run."""


def section(text, name):
    """The lines between '== name' and the next '== ' line of sta.tcl's output."""
    m = re.search(rf"^== {name}\n(.*?)^== ", text, re.S | re.M)
    if not m:
        raise ReportError(f"no '{name}' section in the STA output")
    return m.group(1)


def worst_slack(report):
    """The least slack of all paths in an OpenSTA report_checks output, in ns."""
    if re.search(r"No paths found|Error|error:", report):
        raise ReportError("report_checks found no path or failed")
    slacks = re.findall(rf"^\s*({NUM})\s+slack \((?:MET|VIOLATED)\)\s*$", report, re.M)
    claimed = len(re.findall(r"slack \(", report))
    if not slacks or len(slacks) != claimed:
        raise ReportError("report_checks slack lines missing or garbled")
    return min(float(s) for s in slacks)


def power_mw(report):
    """Total power of an OpenSTA report_power output, in mW."""
    if not re.search(r"\(Watts\)", report):
        raise ReportError("report_power gives no unit in Watts")
    m = re.search(rf"^Total\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})\s+100\.0+%\s*$", report, re.M)
    if not m:
        raise ReportError("report_power's Total line missing or garbled")
    internal, switching, leakage, total = (float(g) for g in m.groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError("report_power's Total does not add up")
    return total * 1e3


def drc_markers(report):
    """Number of the detailed router's markers in its DRC report (5_route_drc.rpt)."""
    n = len(re.findall(r"^\s*violation type:", report, re.M))
    if n == 0 and report.strip():
        raise ReportError("the DRC report has text but no marker that can be read")
    return n


def antenna_violations(report):
    """Net violations that check_antennas reports (ANT-0002 and its pin count)."""
    m = re.search(r"Found (\d+) net violations", report)
    if not m:
        raise ReportError("check_antennas printed no count")
    return int(m.group(1))


def figure(text, name):
    """An integer 'name = N' line that sta.tcl printed itself."""
    m = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if len(m) != 1:
        raise ReportError(f"no single '{name}' line")
    return int(m[0])


def worst(values):
    """The worst (least) of a corner's slacks; every corner must have one."""
    values = list(values)
    if not values or any(v is None for v in values):
        raise ReportError("a corner's slack is missing")
    return min(values)


def metric(metrics, key):
    """A number from ORFS's metrics JSON."""
    v = metrics.get(key)
    if not isinstance(v, (int, float)) or isinstance(v, bool):
        raise ReportError(f"metric {key} missing or not a number")
    return v


def run_sta(mode, env, log):
    """flow/sta.tcl in one openroad session; its output, kept in build/flow/."""
    cmd = ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")]
    p = subprocess.run(cmd, env={**os.environ, **env, "STA_MODE": mode}, cwd=WORK,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (WORK / log).write_text(p.stdout)
    if p.returncode != 0 or "\n== end" not in p.stdout:
        raise ReportError(f"sta.tcl ({mode}) failed, see build/flow/{log}")
    return p.stdout


def main():
    cores = max(1, min(len(os.sched_getaffinity(0)), MAX_CORES))
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    env = {**os.environ, "TMPDIR": "/tmp", "NUM_CORES": str(cores),
           "WORK_HOME": str(WORK), "FLOW_VARIANT": "base"}
    cmd = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
           f"DESIGN_CONFIG={FLOW / 'config.mk'}"]
    t0 = time.monotonic()
    with open(WORK / "flow.log", "w") as log:
        rc = subprocess.run(cmd, env=env, cwd=WORK, stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - t0
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru.ru_utime + ru.ru_stime
    if rc != 0:
        print(f"flow: make failed ({rc}), see build/flow/flow.log", file=sys.stderr)
        return 1

    odb, spef = RESULTS / "6_final.odb", RESULTS / "6_final.spef"
    for f in (odb, spef, REPORTS / "5_route_drc.rpt", LOGS / "5_2_route.json",
              LOGS / "6_report.json"):
        if not f.is_file():
            raise ReportError(f"{f.relative_to(ROOT)} missing")
    sta_env = {"STA_ODB": str(odb), "STA_SPEF": str(spef), "STA_SDC": str(FLOW / "constraint.sdc")}

    fig = {}
    for corner, lib in CORNER_LIBS.items():
        out = run_sta("timing", {**sta_env, "STA_LIB": str(LIB_DIR / lib)}, f"sta_{corner}.log")
        fig[f"setup_slack_{corner}_ns"] = worst_slack(section(out, "setup"))
        fig[f"hold_slack_{corner}_ns"] = worst_slack(section(out, "hold"))
    out = run_sta("power", {**sta_env, "STA_LIB": str(LIB_DIR / TYP_LIB)}, "sta_power.log")
    power = power_mw(section(out, "power"))
    out = run_sta("route", {"STA_ODB": str(odb)}, "sta_route.log")
    drc = drc_markers((REPORTS / "5_route_drc.rpt").read_text())
    route_metrics = json.loads((LOGS / "5_2_route.json").read_text())
    if drc != metric(route_metrics, "detailedroute__route__drc_errors"):
        raise ReportError("the DRC report and the router's metrics disagree")
    ant = antenna_violations(section(out, "antennas"))
    unrouted = figure(out, "unrouted_nets")
    metrics = json.loads((LOGS / "6_report.json").read_text())
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)

    fig["setup_slack_ns"] = worst(fig[f"setup_slack_{c}_ns"] for c in CORNER_LIBS)
    fig["hold_slack_ns"] = worst(fig[f"hold_slack_{c}_ns"] for c in CORNER_LIBS)
    fig["violations"] = drc + ant + unrouted
    fig["drc_markers"] = drc
    fig["antenna_violations"] = ant
    fig["unrouted_nets"] = unrouted
    fig["logic_power_mw"] = power
    # standard cells without the well taps (fill is not counted there)
    fig["cell_count"] = (metric(metrics, "finish__design__instance__count__stdcell")
                         - metric(metrics, "finish__design__instance__count__class:tap_cell"))
    fig["core_area_um2"] = metric(metrics, "finish__design__core__area")
    fig["flow_wall_s"] = wall
    fig["flow_cpu_s"] = cpu
    fig["sta_cpu_s"] = ru.ru_utime + ru.ru_stime - cpu
    fig["num_cores"] = cores
    for name, value in fig.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ReportError, OSError, ValueError, KeyError) as e:
        print(f"flow: {e}", file=sys.stderr)
        sys.exit(1)
