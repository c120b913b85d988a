"""Tests of the crossings of the corners (dunestrobe.crossings, spice.crossing_header_text):
the headers name the kit's files for the process, res and cap asked for, with their
temperature and supply; an unknown process fails; the locked corners' headers are as they
were; and the table's reading of figures (known answers, failed runs never read as passes)."""
import math
import re

import pytest

from dunestrobe import crossings as X
from dunestrobe import dco, spice

C = spice.COMBINED


def includes(text):
    return re.findall(r"^\.include (\S+)$", text, re.M)


def files_of(text):
    """(fet, res, cap, corner file, rescap file) named by a header."""
    inc = includes(text)
    one = lambda pat: [m.group(1) for f in inc if (m := re.search(pat, f))]
    return (one(r"continuous/parameters_fet_(\w+)\.spice$"),
            one(r"continuous/parameters_res_(\w+)\.spice$"),
            one(r"continuous/parameters_cap_(\w+)\.spice$"),
            one(r"corners/(\w+)\.spice$"),
            one(r"rescap/(res_[a-z]+__cap_[a-z]+)\.spice$"))


def value(text, pat):
    return float(re.search(pat, text, re.M).group(1))


# ---- the crossings' headers -----------------------------------------------------------------
@pytest.mark.parametrize("name, fet, res, cap, temp, vdd", [
    ("ss_cold", "ss", "high", "high", -40, 1.71),
    ("ff_hot_low", "ff", "low", "low", 125, 1.71),
    ("ff_rc_high", "ff", "high", "high", -40, 1.89),
    ("ss_rc_low", "ss", "low", "low", 125, 1.71),
])
def test_each_crossing_names_its_model_files_temp_and_vdd(name, fet, res, cap, temp, vdd):
    text = X.CROSSINGS[name].header()
    assert files_of(text) == ([fet], [res], [cap], [fet], [f"res_{res}__cap_{cap}"])
    assert value(text, r"^\.temp (\S+)$") == temp
    assert value(text, r"^\.param vdd=(\S+)$") == vdd
    assert value(text, r"^\.param MC_MM_SWITCH=(\d)$") == 0
    assert all(f.startswith(str(C)) for f in includes(text))


@pytest.mark.parametrize("res, cap", [("high", "low"), ("low", "high")])
def test_res_and_cap_go_to_their_own_files_in_both_orders(res, cap):
    text = spice.crossing_header_text("ff", res, cap, 125, 1.71)
    assert files_of(text) == (["ff"], [res], [cap], ["ff"], [f"res_{res}__cap_{cap}"])
    assert f"{C}/rescap/res_{res}__cap_{cap}__lin.spice" in includes(text)


def test_mismatch_and_seed_reach_the_header():
    text = X.CROSSINGS["ss_cold"].header(mismatch=True, seed=7)
    assert ".param MC_MM_SWITCH=1" in text.splitlines()
    assert ".option seed=7" in text.splitlines()


@pytest.mark.parametrize("args", [
    ("nokit", "nom", "nom", 25, 1.8),        # unknown process
    ("zz", "high", "high", 25, 1.8),         # a corner-like name the kit doesn't have
    ("tt", "nom", "high", 25, 1.8),          # the kit has no res_typical__cap_high file
    ("tt", "mid", "mid", 25, 1.8),           # not a passive corner
    ("tt", "nom", "nom", "hot", 1.8),        # garbled temperature
    ("tt", "nom", "nom", 25, 18),            # supply in mV by mistake
])
def test_a_crossing_the_kit_cannot_hold_fails(args):
    with pytest.raises(ValueError):
        spice.crossing_header_text(*args)


def test_a_crossing_with_process_nokit_fails_before_running():
    with pytest.raises(ValueError, match="nokit"):
        X.Crossing("bad", "nokit", "high", "high", -40, 1.71).header()


# ---- the locked corners' headers, as they were before the crossings -------------------------
def locked(label, fet, res, cap, rescap, temp, vdd, mm=0, seed=1):
    cont = [f"parameters_fet_{fet}", f"parameters_res_{res}", f"parameters_cap_{cap}",
            "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
            "models_capacitors"]
    return "\n".join(
        [f"* {label}", f".param MC_MM_SWITCH={mm}", ".param MC_PR_SWITCH=0",
         ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
        + [f".include {C}/continuous/{f}.spice" for f in cont]
        + [f".include {C}/corners/{fet}.spice",
           f".include {C}/corners/{fet}/specialized_cells.spice",
           f".include {C}/rescap/{rescap}.spice", f".include {C}/rescap/{rescap}__lin.spice",
           f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]) + "\n"


def test_locked_corners_headers_unchanged():
    assert spice.header_text("tt") == locked("tt", "tt", "nom", "nom", "res_typical__cap_typical",
                                             25, 1.8)
    assert spice.header_text("ss") == locked("ss", "ss", "high", "high", "res_high__cap_high",
                                             125, 1.71)
    assert spice.header_text("ff") == locked("ff", "ff", "low", "low", "res_low__cap_low",
                                             -40, 1.89)
    assert spice.header_text("ss", mismatch=True, seed=3) == locked(
        "ss", "ss", "high", "high", "res_high__cap_high", 125, 1.71, mm=1, seed=3)


# ---- the netlist: the drawn leaf's extraction in place of its schematic ---------------------
def test_netlist_takes_the_extraction_first_and_drops_the_schematic(tmp_path):
    ext = tmp_path / "cb.spice"
    ext.write_text(".subckt coarse_bank outp outn b0 b1 b2 b3 b4 b5 vdd vss\n* EXTRACTED\n.ends\n")
    text = X.netlist_text({"coarse_bank": ext})
    assert text.count(".subckt coarse_bank") == 1 and "* EXTRACTED" in text
    assert text.index("* EXTRACTED") < text.index(".subckt dco_core")
    with pytest.raises(FileNotFoundError):
        X.netlist_text({"coarse_bank": tmp_path / "none.spice"})


# ---- reading the runs ------------------------------------------------------------------------
def ok_run(**figs):
    return {"figures": figs, "cpu": 1.0, "error": None, "folder": "", "process": "tt"}


def ac_runs(step=10e6, span=50e6, p_unit=30e3, f0=3.5e9):
    """A band table with a known answer: band x spans f0 - x step - span .. f0 - x step."""
    figs = {"ac_p_zero_khz": 0.0}
    for x in range(64):
        hi = f0 - x * step
        figs[f"fss_b{x}_imin_ghz"] = hi / 1e9
        figs[f"fss_b{x}_imax_ghz"] = (hi - span) / 1e9
        figs[f"fss_b{x}_p8_khz"] = 8 * p_unit / 1e3
    return {"dco_bands_ac": ok_run(**figs)}


def test_dco_table_known_answer():
    r = X.dco_table(ac_runs())
    k = dco.ratio_prior("tt")
    assert r["cover_high_ghz"] == pytest.approx(3.5 * k, rel=1e-6)
    assert r["cover_low_ghz"] == pytest.approx((3.5e9 - 63 * 10e6 - 50e6) * k / 1e9, rel=1e-6)
    assert r["overlap_min_pct"] == pytest.approx(80, abs=0.5)     # (span - step) / span
    # the band whose mid-scale (scaled) is nearest 3.2 GHz
    want = min(range(64), key=lambda x: abs((3.5e9 - x * 10e6 - 25e6) * k - 3.2e9))
    assert abs(r["centre_band"] - want) <= 1
    assert r["p_unit_khz"] == pytest.approx(30, rel=0.05)
    assert r["k"] == 5 and r["pstep_khz"] == pytest.approx(150, rel=0.05)


def test_dco_table_gap_and_garble_fail():
    # bands 15 MHz wide every 20 MHz, band 15 centred on 3.2 GHz: the covered span is that band
    k = dco.ratio_prior("tt")
    r = X.dco_table(ac_runs(step=20e6, span=15e6, f0=3.2e9 / k + 15 * 20e6 + 7.5e6))
    assert r["overlap_min_pct"] == pytest.approx(-100 / 3, abs=0.5)
    assert r["cover_high_ghz"] - r["cover_low_ghz"] == pytest.approx(0.015 * k, rel=1e-3)
    bad = ac_runs()
    del bad["dco_bands_ac"]["figures"]["fss_b40_imax_ghz"]
    with pytest.raises(X.Missing):
        X.dco_table(bad)
    failed = ac_runs()
    failed["dco_bands_ac"]["error"] = "ngspice exit 1"
    with pytest.raises(X.Missing):
        X.dco_table(failed)


@pytest.mark.parametrize("order", [(46.0, 51.0, 49.5), (49.5, 51.0, 46.0)])
def test_buffer_duty_picks_worst_in_either_order(order):
    runs = {f"buffer_s{k + 1}": ok_run(duty_pct=v) for k, v in enumerate(order)}
    assert X.buffer_duty(runs, min) == 46.0 and X.buffer_duty(runs, max) == 51.0
    runs["buffer_s2"]["error"] = "ngspice exit 1"      # a failed sample is never left out
    with pytest.raises(X.Missing):
        X.buffer_duty(runs, min)
    with pytest.raises(X.Missing):
        X.buffer_duty({}, min)


def row(label):
    return [i for i, f in enumerate(X.FIGURES) if f[1] == label][0]


def test_evaluate_marks_miss_stops_and_failed():
    runs = {"fine_unit_cv": ok_run(punit_a50_khz=60.0, iunit_a50_khz=14.0, cref_diff=0.5e-15),
            "divider_2p6": ok_run(div_ok=0.0, delay_ns=0.7),
            "dco_startup_b63": ok_run(loop_gain=0.9, f0_ghz=2.9, tail_ma=4.4,
                                      tail_settle_us=900, ctrl_settle_us=float("nan")),
            "bbpd": {"figures": {}, "cpu": None, "error": "ngspice exit 1", "folder": ""}}
    e = X.evaluate(runs)
    assert e[row("P unit at 1.0 V diff. (kHz)")]["status"] == "miss"        # 60 against 26..32
    assert e[row("I LSB over P unit")]["value"] == pytest.approx(14 / 60)
    assert e[row("I LSB over P unit")]["status"] == "ok"
    assert e[row("control: 1 fF a side (fF)")]["status"] == "ok"
    assert e[row("I LSB over P unit, worst point")]["status"] == "failed"    # no i_to_p figures
    assert e[row("divides 2.6 GHz")]["status"] == "stops"
    assert e[row("oscillates at band 63 (gain > 1)")]["status"] == "stops"
    assert e[row("start-up loop gain, band 63")]["status"] == "miss"
    assert e[row("control: RC settles (us)")]["status"] == "failed"          # nan is no figure
    assert e[row("wrong signs at +-20 .. +-0.01 ps")]["status"] == "failed"
    assert e[row("divides 3.8 GHz")]["status"] == "failed"                   # never run
    assert not any(x["status"] == "ok" and x["value"] is None for x in e)


def test_report_prints_failures_and_misses_and_says_not_ok():
    runs = {j.name: ok_run() for j in X.jobs(2)}
    runs["bbpd"] = {"figures": {}, "cpu": 3.0, "error": "ngspice exit 1", "folder": ""}
    runs["divider_3p8"] = ok_run(div_ok=0.0, delay_ns=0.5, p_divider_mw=3.0)
    text, ok = X.report({"ss_cold": runs}, 2)
    assert not ok
    assert "RUNS THAT FAILED" in text and "ss_cold bbpd: ngspice exit 1" in text
    assert "STOPS WORKING" in text and "divides 3.8 GHz" in text
    assert "FAILED" in text.split("CPU of each run")[0]


def test_report_all_read_is_ok_with_misses_printed():
    figs = {"bias": ok_run(ib_dco_ua=50, ib_div_ua=50, ib_dco_fast_ua=50, started=1,
                           vdd_start_v=1.0, bias_power_mw=0.5)}     # power over 0.4: a miss
    figs.update(ac_runs())
    figs["dco_startup_b63"] = ok_run(loop_gain=2.5, f0_ghz=2.9, tail_ma=4.4, tail_settle_us=900,
                                     ctrl_settle_us=460.0)
    figs["dco_startup_b0"] = ok_run(loop_gain=3.0, f0_ghz=3.5, tail_ma=4.4)
    figs["dco_amp_b63"] = ok_run(amp_v=0.70, amp_early_v=0.698, ctl_amp_v=0.99998)
    figs["fine_unit_cv"] = ok_run(punit_a50_khz=29, iunit_a50_khz=12.5, cref_diff=0.5e-15,
                                  **{f"i_to_p_{p}": 0.43 for p in X.FINE_POINTS})
    figs["divider_2p6"] = ok_run(div_ok=1, delay_ns=0.7)
    figs["divider_3p8"] = ok_run(div_ok=1, p_divider_mw=3.0)
    figs["divider_3p8"]["params"] = {"fin": "3.8e9", "ib": "3.5e-05"}
    figs["bbpd"] = ok_run(sweep_errors=0, fine_misses=1, clk_to_early_raw_ns=0.2,
                          early_margin_ns=4.7, dt_os_pin_ps=10, given_dt_errors=0)
    figs["pbank_delay"] = ok_run(pbank_delay_cycles=0.05, pbank_delay_ns=0.5)
    figs["buffer_s1"] = ok_run(duty_pct=49.0)
    figs["div_tspc_2p2"] = ok_run(tspc_ok=1)
    text, ok = X.report({"ff_rc_high": figs}, 1)
    assert ok, text
    assert "MISSES:" in text and "power (mW) = 0.5" in text
    assert re.search(r"tail current, from the bias \(uA\) +35 ", text)
    total = float(re.search(r"all crossings: (\S+) s", text).group(1))
    assert total == pytest.approx(len(figs) * 1.0)
    assert not math.isnan(total)


def test_divider_takes_its_tail_from_the_crossings_bias():
    div = [j for j in X.jobs() if j.name == "divider_3p8"][0]
    assert X.needed_params(div, ok_run(ib_div_ua=35.04)) == {"ib": "3.504e-05"}
    assert X.needed_params(div, ok_run(ib_div_ua=78.96)) == {"ib": "7.896e-05"}
    for bad in (ok_run(ib_dco_ua=50.0),                                   # no ib_div figure
                ok_run(ib_div_ua=-3.0),                                   # no current
                {"figures": {"ib_div_ua": 50.0}, "cpu": 1.0, "error": "exit 1", "folder": ""},
                None):                                                    # bias never ran
        with pytest.raises(X.Missing):
            X.needed_params(div, bad)
    assert X.needed_params([j for j in X.jobs() if j.name == "bbpd"][0], None) == {}


def test_a_run_whose_bias_failed_fails_without_running(tmp_path):
    from concurrent.futures import Future
    dep = Future()
    dep.set_result({"figures": {}, "cpu": 0.5, "error": "ngspice exit 1", "folder": ""})
    div = [j for j in X.jobs() if j.name == "divider_2p6"][0]
    r = X.run_one(X.CROSSINGS["ss_cold"], div, tmp_path, tmp_path / "cells.spice", dep)
    assert r["error"] and "bias" in r["error"] and r["cpu"] is None
    assert not (tmp_path / "ss_cold/divider_2p6/run.sp").exists()


def test_select_keeps_what_a_block_needs():
    assert [j.name for j in X.select(["divider"])] == ["bias", "divider_2p6", "divider_3p8"]
    assert [j.name for j in X.select(["buffer"], 3)] == ["buffer_s1", "buffer_s2", "buffer_s3"]
    assert len(X.select(None, 4)) == len(X.jobs(4))


def test_report_of_some_blocks_prints_only_theirs():
    runs = {"div_tspc_2p2": ok_run(tspc_ok=0.0)}
    text, ok = X.report({"ss_cold": runs}, 0, ["TSPC"])
    assert ok and "toggles at 2.2 GHz" in text and "STOPS WORKING" in text
    assert "ib_dco" not in text and "FAILED" not in text


def test_an_info_figure_absent_from_a_clean_run_is_no_failure():
    runs = {"divider_3p8": ok_run(div_ok=0.0, div32_edges=0.0)}     # prints no power
    e = X.evaluate(runs)
    assert e[row("power at 3.8 GHz (mW)")]["status"] == "absent"
    assert e[row("divides 3.8 GHz")]["status"] == "stops"
    runs = {"divider_3p8": ok_run(delay_ns=0.5, p_divider_mw=3.0)}  # no div_ok: a failure
    assert X.evaluate(runs)[row("divides 3.8 GHz")]["status"] == "failed"


def test_buffer_samples_that_fail_are_counted_and_the_rest_shown():
    runs = {"buffer_s1": ok_run(duty_pct=40.2), "buffer_s2": ok_run(duty_pct=62.5),
            "buffer_s3": {"figures": {}, "cpu": 4.0, "error": "Error: measure", "folder": ""}}
    e = X.evaluate(runs)
    assert e[row("samples whose run failed")]["value"] == 1
    assert e[row("samples whose run failed")]["status"] == "stops"
    assert e[row("duty, lowest sample (%)")]["status"] == "failed"
    assert e[row("duty, lowest of those read (%)")]["value"] == 40.2
    assert e[row("duty, highest of those read (%)")]["value"] == 62.5
