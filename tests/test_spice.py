"""Tests of the bench runner dunestrobe.spice on tiny decks in tests/cases/ (no kit models: a
stub header and a stub leaf netlist stand in for the corner's files)."""
from pathlib import Path

import pytest

from dunestrobe import spice

CASES = Path(__file__).resolve().parent / "cases"
HEADER = CASES / "stub_header.spice"
CELLS = CASES / "stub_cells.spice"


def test_figures_parses_name_number_lines():
    text = ("Circuit: * x\n"
            "freq = 3.2e9\n"
            "  duty_pct=50.25\n"
            "t_ok                =   1.05000e-09\n"
            "neg = -1.5E-12\n"
            "bad = nan\n"
            "worse = -INF\n"
            "two = 1 2\n"                # not one number: ignored
            "dot = .\n"                  # not a number: ignored, no crash
            "x = 1 targ= 2\n"            # .meas trig/targ line: ignored
            "freq = 3.1e9\n")            # the last value of a name wins
    f = spice.figures(text)
    assert f["freq"] == 3.1e9 and f["duty_pct"] == 50.25 and f["t_ok"] == 1.05e-9
    assert f["neg"] == -1.5e-12
    assert f["bad"] != f["bad"] and f["worse"] == float("-inf")
    assert not {"two", "dot", "x"} & f.keys()


def test_prepare_rewrites_lib_leaves_and_includes(tmp_path):
    run = spice.prepare(CASES / "prep.sp", tmp_path, HEADER, CELLS, {"x": "7"})
    lines = run.read_text().splitlines()
    assert not any(l.lstrip().lower().startswith(".lib") for l in lines)
    assert lines.count(f".include {HEADER}") == 1
    assert lines.count(f".include {CELLS}") == 2          # leaf netlist once, stub include once
    assert not any("spice/dco_core.sp" in l or "spice/bias.sp" in l for l in lines)
    assert not any("$PDK_ROOT" in l for l in lines)
    incs = [l.split(None, 1)[1] for l in lines if l.lower().startswith(".include")]
    assert all(Path(p).is_absolute() for p in incs)
    # the override follows the deck's own .param x=1, before .end
    assert lines.index(".param x=7") > lines.index(".param x=1")
    assert lines[-1].lower() == ".end" and lines.index(".param x=7") < len(lines) - 1
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_prepare_fails_on_missing_include_or_no_lib(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* d\n.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                    ".inc no_such_file.sp\n.end\n")
    with pytest.raises(spice.SimError, match="no file"):
        spice.prepare(deck, tmp_path / "r1", HEADER, CELLS)
    deck.write_text("* d\nR1 a 0 1k\n.end\n")
    with pytest.raises(spice.SimError, match=".lib"):
        spice.prepare(deck, tmp_path / "r2", HEADER, CELLS)


def test_run_ok_and_param_override(tmp_path):
    out = spice.run(CASES / "run_ok.sp", tmp_path / "a", header=HEADER, netlist=CELLS)
    assert spice.figures(out)["vmid"] == pytest.approx(0.9, rel=1e-6)     # 1.8 V, 1k/1k
    out = spice.run(CASES / "run_ok.sp", tmp_path / "b", params={"rtop": "3k"},
                    header=HEADER, netlist=CELLS)
    assert spice.figures(out)["vmid"] == pytest.approx(1.35, rel=1e-6)    # 1.8 V, 1k/3k


def test_run_raises_on_ngspice_error(tmp_path):
    with pytest.raises(spice.SimError):
        spice.run(CASES / "run_error.sp", tmp_path, header=HEADER, netlist=CELLS)


def test_run_raises_on_failed_meas(tmp_path):
    with pytest.raises(spice.SimError, match="(?i)measure|meas"):
        spice.run(CASES / "run_meas_fail.sp", tmp_path, header=HEADER, netlist=CELLS)
    # the good measure of the same deck did run: the failure is the bad one's
    log = (tmp_path / "run.log").read_text()
    assert "t_ok" in spice.figures(log) and "t_never" in log


def test_run_writes_its_cpu(tmp_path):
    spice.run(CASES / "run_ok.sp", tmp_path, header=HEADER, netlist=CELLS)
    cpu = float((tmp_path / "cpu.txt").read_text())
    assert 0 <= cpu < 30                 # a one-node .op: a fraction of a second
    assert not (tmp_path / "stdout.tmp").exists()


def test_run_past_its_time_fails(tmp_path):
    with pytest.raises(spice.SimError, match="ran past 0 s"):
        spice.run(CASES / "run_ok.sp", tmp_path, header=HEADER, netlist=CELLS, timeout=0)


def test_ngspice_slots_serialise_runs_past_the_count(tmp_path):
    # one slot: a second run waits until the first lets go; two slots: two at once, apart
    import threading
    import time
    from dunestrobe.spice import ngspice_slot
    got = []

    def second():
        with ngspice_slot(1, tmp_path, poll=0.01) as i:
            got.append((i, time.monotonic()))
    with ngspice_slot(1, tmp_path) as i0:
        t = threading.Thread(target=second)
        t.start()
        time.sleep(0.3)
        assert got == [] and i0 == 0          # still waiting while the slot is held
        released = time.monotonic()
    t.join(5)
    assert len(got) == 1 and got[0][0] == 0 and got[0][1] >= released
    with ngspice_slot(2, tmp_path / "two") as a, ngspice_slot(2, tmp_path / "two") as b:
        assert {a, b} == {0, 1}
    with pytest.raises(ValueError):
        with ngspice_slot(0, tmp_path):
            pass


def test_ngspice_slots_count_from_the_environment(monkeypatch):
    import os
    from dunestrobe.spice import slots
    monkeypatch.setenv("DUNESTROBE_SLOTS", "3")
    assert slots() == 3
    monkeypatch.delenv("DUNESTROBE_SLOTS")
    assert slots() == len(os.sched_getaffinity(0))
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})   # a runner held to 2 cores
    assert slots() == 2
