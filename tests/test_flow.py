"""Known-answer tests of flow/run.py's report parsers: typed-in OpenSTA and router output, worst
of unequal corners in both orders, and missing or garbled reports that must raise."""
import importlib.util
from pathlib import Path

import pytest

_spec = importlib.util.spec_from_file_location(
    "flow_run", Path(__file__).resolve().parent.parent / "flow" / "run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)

SETUP = """\
Startpoint: rs_q[1]$_DFF_PN0_
Path Group: asynchronous
Path Type: max
---------------------------------------------------------------------------
                             11.389   data required time
                             -5.510   data arrival time
---------------------------------------------------------------------------
                              5.878   slack (MET)


Startpoint: u_core.u_wd.wd$_DFF_PN0_
Path Group: path delay
---------------------------------------------------------------------------
                              1.000   data required time
                             -1.466   data arrival time
---------------------------------------------------------------------------
                             -0.466   slack (VIOLATED)


Startpoint: u_core.u_bs.bin_q[0]$_DFF_PN0_
Path Group: div32
                              1.132   slack (MET)
"""

POWER = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.026112e-03 1.279672e-04 5.323346e-09 2.154084e-03  23.0%
Combinational        2.077265e-03 2.949466e-03 1.419491e-08 5.026744e-03  53.8%
Clock                1.323599e-03 8.415391e-04 9.081138e-10 2.165139e-03  23.2%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                5.426974e-03 3.918971e-03 2.042653e-08 9.345965e-03 100.0%
                            58.1%        41.9%         0.0%
"""

DRC = """\
violation type: Short
    srcs: net1 net2
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
    srcs: net3 net4
    bbox = ( 30.1, 20.2 ) - ( 30.3, 20.4 ) on Layer met2
  violation type: Cut Spacing
    srcs: net5
    bbox = ( 50.1, 20.2 ) - ( 50.3, 20.4 ) on Layer mcon
"""


def test_worst_slack_over_groups():
    assert run.worst_slack(SETUP) == pytest.approx(-0.466, abs=1e-9)


def test_worst_slack_all_met():
    text = SETUP.replace("-0.466   slack (VIOLATED)", "0.466   slack (MET)")
    assert run.worst_slack(text) == pytest.approx(0.466, abs=1e-9)


@pytest.mark.parametrize("text", [
    "",                                                     # nothing printed
    "No paths found.\n",
    SETUP.replace("-0.466   slack", "-0.4x6   slack"),     # one slack garbled
    SETUP + "Error: read_spef failed\n",
])
def test_worst_slack_missing_or_garbled(text):
    with pytest.raises(run.ReportError):
        run.worst_slack(text)


def test_section():
    out = "junk\n== setup\n" + SETUP + "== hold\nx\n== end\n"
    assert run.worst_slack(run.section(out, "setup")) == pytest.approx(-0.466, abs=1e-9)
    with pytest.raises(run.ReportError):
        run.section(out.replace("== end\n", ""), "hold")     # sta.tcl stopped before its end


def test_power_mw():
    assert run.power_mw(POWER) == pytest.approx(9.345965, rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    POWER.replace("(Watts)", "(mW)"),                        # another unit
    POWER.replace("Total                5.4", "Tot                  5.4"),
    POWER.replace("9.345965e-03 100.0%", "1.869193e-02 100.0%"),   # does not add up
])
def test_power_missing_or_garbled(text):
    with pytest.raises(run.ReportError):
        run.power_mw(text)


def test_drc_markers():
    assert run.drc_markers(DRC) == 3
    assert run.drc_markers("") == 0                          # the router writes an empty report
    with pytest.raises(run.ReportError):
        run.drc_markers("Segmentation fault\n")


def test_antenna_violations():
    assert run.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n") == 0
    assert run.antenna_violations("[INFO ANT-0002] Found 12 net violations.\n"
                                  "[INFO ANT-0001] Found 30 pin violations.\n") == 12
    with pytest.raises(run.ReportError):
        run.antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n")


def test_figure():
    assert run.figure("unrouted: n1\nunrouted_nets = 7\n", "unrouted_nets") == 7
    for text in ("", "unrouted_nets = 1\nunrouted_nets = 2\n", "unrouted_nets = -\n"):
        with pytest.raises(run.ReportError):
            run.figure(text, "unrouted_nets")


@pytest.mark.parametrize("values", [[0.31, -0.12], [-0.12, 0.31]])
def test_worst_of_corners(values):
    assert run.worst(values) == pytest.approx(-0.12, abs=1e-9)


@pytest.mark.parametrize("values", [[], [0.3, None], [None, 0.3]])
def test_worst_missing_corner(values):
    with pytest.raises(run.ReportError):
        run.worst(values)


def test_metric():
    m = {"a": 3, "b": 2.5, "c": "n/a", "d": True}
    assert run.metric(m, "a") == 3 and run.metric(m, "b") == 2.5
    for key in ("c", "d", "e"):
        with pytest.raises(run.ReportError):
            run.metric(m, key)
