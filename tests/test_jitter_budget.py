"""tools/jitter_budget.py: the jitter budget's generated tables from a typed-in run folder."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import jitter_budget as jb  # noqa: E402

# typed-in figures, every one different, so a swapped source or corner shows
TT = {"jtf_bw_mhz": 6.78, "rj_rms_ps": 0.481, "rj_dco_ps": 0.425,
      "rj_dco_below_bw_ps": 0.322, "rj_dco_above_bw_ps": 0.278,
      "rj_dco_core_n_ps": 0.211, "rj_dco_tail_ps": 0.369, "rj_ref_ps": 0.222,
      "rj_det_ps": 0.0044, "rj_div_ps": 0.0265, "rj_quant_ps": 0.0177,
      "rj_with_quant_ps": 0.482, "ref_assumed_l_dbc_hz": -150.0, "ref_assumed_rms_ps": 0.5}
DJ = {"tt": {"dj_pp_ps": 0.461, "dj_edges_pp_ps": 0.392, "dj_closed_pp_ps": 0.457,
             "dj_i_dither_ps": 0.00412, "dj_i_lsb_step_ps": 0.0449},
      "ss": {"dj_pp_ps": 0.473, "dj_edges_pp_ps": 0.401, "dj_closed_pp_ps": 0.478,
             "dj_i_dither_ps": -0.00523, "dj_i_lsb_step_ps": 0.0437},
      "ff": {"dj_pp_ps": 0.447, "dj_edges_pp_ps": 0.383, "dj_closed_pp_ps": 0.442,
             "dj_i_dither_ps": 0.00534, "dj_i_lsb_step_ps": 0.0459}}
PAGE = (f"# Jitter budget\n\nWe keep this text.\n\n{jb.BEGIN}\nnot generated yet\n{jb.END}\n\n"
        "And this text after the tables.\n")


def make_run(root, drop=None):
    """A run folder: spec/blocks/<corner>/command.log with the typed figures (rj at tt only)."""
    for corner, figs in DJ.items():
        figs = dict(figs) | (TT if corner == "tt" else {})
        if drop and drop[0] == corner:
            del figs[drop[1]]
        d = root / "spec" / "blocks" / corner
        d.mkdir(parents=True)
        (d / "command.log").write_text("# cpu x = 1 s\n" + "".join(
            f"{k} = {v}\n" for k, v in figs.items()))
    (root / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    return root


def cells(page, name):
    """The cells of the table row that names `name` in backticks."""
    rows = [ln for ln in page.splitlines() if ln.startswith("|") and f"(`{name}`)" in ln]
    assert len(rows) == 1, (name, rows)
    return [c.strip() for c in rows[0].strip("|").split("|")]


def test_tables_hold_the_typed_figures(tmp_path):
    run = make_run(tmp_path / "run")
    doc = tmp_path / "jitter_budget.md"
    doc.write_text(PAGE)
    assert jb.main([str(run), "CI-99", str(doc)]) == 0
    page = doc.read_text()
    # random jitter at tt, by source
    for name in ("rj_dco_below_bw_ps", "rj_dco_above_bw_ps", "rj_dco_ps", "rj_ref_ps",
                 "rj_det_ps", "rj_div_ps", "rj_rms_ps", "rj_quant_ps", "rj_with_quant_ps"):
        assert float(cells(page, name)[1]) == pytest.approx(TT[name], rel=2e-3), name
    assert cells(page, "rj_dco_above_bw_ps")[2] == "<= 0.3"
    assert cells(page, "rj_ref_ps")[2] == "<= 0.2"
    assert cells(page, "rj_rms_ps")[2] == "<= 0.5"
    assert "assumption" in cells(page, "rj_ref_ps")[3]
    assert "extracted coarse bank" in cells(page, "rj_dco_above_bw_ps")[3]
    assert "10 kHz .. 6.78 MHz" in cells(page, "rj_dco_below_bw_ps")[0]
    assert "6.78 .. 50 MHz" in cells(page, "rj_dco_above_bw_ps")[0]
    # the detector and divider in quadrature: hypot(0.0044, 0.0265) = 0.0269
    row = [ln for ln in page.splitlines() if ln.startswith("| detector and divider |")][0]
    assert row.split("|")[2].strip() == "0.0269"
    # the DCO's groups as a sub-list, largest first
    assert page.index("- tail (`rj_dco_tail_ps`): 0.369") < page.index(
        "- core_n (`rj_dco_core_n_ps`): 0.211")
    # deterministic jitter: one column a corner, in the order tt, ss, ff, signs kept
    head = [ln for ln in page.splitlines() if ln.startswith("| figure (ps) |")][0]
    assert [c.strip() for c in head.strip("|").split("|")][1:4] == ["tt", "ss", "ff"]
    for name in DJ["tt"]:
        got = [float(c) for c in cells(page, name)[1:4]]
        assert got == pytest.approx([DJ[c][name] for c in ("tt", "ss", "ff")], rel=2e-3), name
    assert cells(page, "dj_i_dither_ps")[2] == "-0.00523"
    assert cells(page, "dj_pp_ps")[4] == "<= 4, stretch <= 2, target <= 1.5"
    # the sentence for ss and ff, the run's name, the text outside the markers kept
    assert "no random jitter at ss and ff" in page
    assert "from run CI-99" in page and "verdict OPEN" in page
    assert page.startswith("# Jitter budget\n\nWe keep this text.\n\n" + jb.BEGIN + "\n")
    assert page.endswith(jb.END + "\n\nAnd this text after the tables.\n")
    assert "not generated yet" not in page
    # a second run rewrites the same part, nothing else
    assert jb.main([str(run), "CI-100", str(doc)]) == 0
    again = doc.read_text()
    assert again == page.replace("from run CI-99", "from run CI-100")


@pytest.mark.parametrize("drop", [("tt", "rj_quant_ps"), ("tt", "rj_dco_below_bw_ps"),
                                  ("tt", "jtf_bw_mhz"), ("ff", "dj_i_dither_ps"),
                                  ("ss", "dj_pp_ps"), ("tt", "ref_assumed_rms_ps")])
def test_a_missing_figure_fails_and_leaves_the_page(tmp_path, drop):
    run = make_run(tmp_path / "run", drop)
    doc = tmp_path / "jitter_budget.md"
    doc.write_text(PAGE)
    assert jb.main([str(run), "CI-99", str(doc)]) == 1
    assert doc.read_text() == PAGE


def test_a_nan_figure_fails(tmp_path):
    run = make_run(tmp_path / "run")
    log = run / "spec" / "blocks" / "ss" / "command.log"
    log.write_text(log.read_text().replace("dj_edges_pp_ps = 0.401", "dj_edges_pp_ps = nan"))
    doc = tmp_path / "jitter_budget.md"
    doc.write_text(PAGE)
    assert jb.main([str(run), "CI-99", str(doc)]) == 1
    assert doc.read_text() == PAGE


@pytest.mark.parametrize("page", ["# no markers\n", f"{jb.END}\n{jb.BEGIN}\n",
                                  f"{jb.BEGIN}\n{jb.BEGIN}\n{jb.END}\n"])
def test_garbled_markers_fail(tmp_path, page):
    run = make_run(tmp_path / "run")
    doc = tmp_path / "jitter_budget.md"
    doc.write_text(page)
    assert jb.main([str(run), "CI-99", str(doc)]) == 1
    assert doc.read_text() == page


def test_no_run_or_no_name_fails(tmp_path):
    doc = tmp_path / "jitter_budget.md"
    doc.write_text(PAGE)
    assert jb.main([str(tmp_path / "none"), "CI-99", str(doc)]) == 1
    assert jb.main([str(make_run(tmp_path / "run")), " ", str(doc)]) == 1
    assert jb.main([str(tmp_path)]) == 2
    assert doc.read_text() == PAGE


def test_the_repository_page_has_its_markers():
    text = jb.DOC.read_text()
    assert text.count(jb.BEGIN) == 1 and text.count(jb.END) == 1
    assert text.index(jb.BEGIN) < text.index(jb.END)
