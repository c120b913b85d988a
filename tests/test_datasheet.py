"""tools/datasheet.py: the datasheet's table from a typed-in signoff run folder."""
import csv
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet as ds  # noqa: E402

# typed-in figures: (row, where, value); unequal at every corner so that a swap shows
# (signoff writes a stretch row's values as well as its binding row's)
VALUES = [*[(r, c, v) for r in ("dj", "dj_stretch")
            for c, v in (("tt", 0.47), ("ss", 0.39), ("ff", 0.43))],
          ("analog_power", "tt", 13.93),
          *[("duty", f"tt sample {i}", v) for i, v in enumerate([50.2, 48.9, 51.9], 1)],
          *[("duty", f"ss sample {i}", v) for i, v in enumerate([49.5, 52.4, 47.5], 1)],
          *[("duty", f"ff sample {i}", v) for i, v in enumerate([50.0, 50.1, 49.7], 1)]]
LOGS = {("blocks", "tt"): "# cpu x = 1 s\ndj_pp_ps = 0.47\n",
        ("loop", "tt"): "analog_power_mw = 13.93\n",
        ("loop", "ss"): "analog_power_mw = 13.56\n"}
QUAD = "not built: the quadrature output (clk_q, the DQS clock) and its bench quad; its rows wait"
DOC = (f"# Datasheet\n\nWe keep this.\n\n{ds.BEGIN}\nnot generated yet\n{ds.END}\n\n"
       "## After\n\nAnd this.\n")


def make_run(folder, values=VALUES, logs=LOGS, unpending=()):
    (folder / "spec").mkdir(parents=True)
    with open(folder / "spec" / "values.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["row", "where", "value", "unit", "netlist"])
        w.writerows([r, where, v, "", "configured"] for r, where, v in values)
    for (bench, corner), text in logs.items():
        (folder / "spec" / bench / corner).mkdir(parents=True)
        (folder / "spec" / bench / corner / "command.log").write_text(text)
    typed = {r for r, _, _ in values}
    items = []
    for row in ds.spec_rows()[0]:
        if row.get("stretch"):
            continue
        item = {"name": row["name"], "status": "pass" if row["name"] in typed else "fail",
                "text": ""}
        if row["name"] not in typed and row["name"] not in unpending:
            item["pending"] = QUAD if row["name"].startswith("quad") else "not built in this test"
        items.append(item)
    notes = ["stretch row dj_stretch, met: 0.47 ps (at most 2) at tt"]
    (folder / "report.json").write_text(json.dumps(
        {"version": "t", "verdict": "OPEN", "checks": {"spec": {"items": items, "notes": notes}}}))
    return folder


def cells(text, name):
    line = next(l for l in text.splitlines() if l.startswith(f"| {name} |"))
    return [c.strip() for c in line.strip("|").split("|")]


def test_figures_in_their_row_and_corner(tmp_path):
    text = ds.table(make_run(tmp_path / "run"), "CI-T")
    assert "CI-T" in text and "SIGNOFF OPEN" in text
    name, lim, tt, ss, ff, status, kind = cells(text, "dj")
    assert (tt, ss, ff) == ("0.47", "0.39", "0.43") and lim == "<= 4 ps"
    assert status == "met" and kind == "model"
    assert cells(text, "dj_stretch")[2:6] == ["0.47", "0.39", "0.43", "met (stretch)"]
    # the worst sample is the one nearest a limit, not the largest or the smallest
    d = cells(text, "duty")
    assert d[2] == "51.9 (48.9 .. 51.9, 3 values)"
    assert d[3] == "47.5 (47.5 .. 52.4, 3 values)"
    assert d[4].startswith("49.7 ")
    # a figure the bench printed where the row is not judged; none where it printed nothing
    assert cells(text, "analog_power")[2:5] == ["13.93", "(13.56, not judged)", "n/a"]


def test_pending_row_shows_its_reason(tmp_path):
    text = ds.table(make_run(tmp_path / "run"), "CI-T")
    q = cells(text, "quad_error")
    assert q[2:5] == ["pending: not built"] * 3
    assert "the quadrature output" in q[5] and q[5].startswith("open")
    assert cells(text, "quad_power")[3:5] == ["n/a", "n/a"]          # tt only
    assert cells(text, "duty_ss_cold")[2:5] == ["n/a", "pending: not built in this test", "n/a"]


def test_missing_figure_fails(tmp_path):
    lost = [v for v in VALUES if v[:2] != ("dj", "ss")]
    with pytest.raises(ValueError, match="dj.*ss"):
        ds.table(make_run(tmp_path / "a", values=lost), "CI-T")
    with pytest.raises(ValueError, match="range_low"):
        ds.table(make_run(tmp_path / "b", unpending=["range_low"]), "CI-T")
    with pytest.raises(FileNotFoundError):
        ds.table(tmp_path / "nothing", "CI-T")


def test_log_against_values_catches_a_swapped_corner(tmp_path):
    logs = dict(LOGS) | {("blocks", "tt"): "dj_pp_ps = 0.39\n"}       # ss's figure under tt
    with pytest.raises(ValueError, match="dj at tt"):
        ds.table(make_run(tmp_path / "run", logs=logs), "CI-T")


def test_only_the_text_between_the_markers_changes(tmp_path):
    run = make_run(tmp_path / "run")
    doc = tmp_path / "datasheet.md"
    doc.write_text(DOC)
    for _ in range(2):                                                 # twice: one table
        assert ds.main([str(run), "CI-T", "--doc", str(doc)]) == 0
    text = doc.read_text()
    head, rest = text.split(ds.BEGIN)
    body, tail = rest.split(ds.END)
    assert head == DOC.split(ds.BEGIN)[0] and tail == DOC.split(ds.END)[1]
    assert "not generated yet" not in body and body.count("| dj |") == 1
    doc.write_text("no markers here\n")
    with pytest.raises(ValueError, match="markers"):
        ds.main([str(run), "CI-T", "--doc", str(doc)])
    assert doc.read_text() == "no markers here\n"
