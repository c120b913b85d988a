"""tools/run_figures.py: the reader of a signoff run's bench logs."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import run_figures as rf  # noqa: E402


def _run(tmp_path, logs, verdict="OPEN"):
    for (bench, corner), text in logs.items():
        d = tmp_path / "spec" / bench / corner
        d.mkdir(parents=True)
        (d / "command.log").write_text(text)
    if verdict:
        (tmp_path / "report.json").write_text(json.dumps({"verdict": verdict}))
    return tmp_path


def test_known_figures_by_bench_and_corner(tmp_path):
    f = _run(tmp_path, {("blocks", "tt"): "# a comment\ndj_pp_ps = 0.47\ntext line\n",
                        ("blocks", "ss"): "dj_pp_ps = 0.49\nrj_rms_ps = -1e-3\n",
                        ("flow", "tt"): "setup_slack_ns = 2.5\n"})
    r = rf.load_run(f)
    assert r["verdict"] == "OPEN"
    assert rf.figure(r, "blocks", "tt", "dj_pp_ps") == 0.47
    assert rf.figure(r, "blocks", "ss", "dj_pp_ps") == 0.49
    assert rf.figure(r, "blocks", "ss", "rj_rms_ps") == -1e-3      # the sign is kept
    assert rf.figure(r, "flow", "tt", "setup_slack_ns") == 2.5


def test_garbled_value_raises(tmp_path):
    f = _run(tmp_path, {("blocks", "tt"): "dj_pp_ps = 0.4x7\n"})
    with pytest.raises(ValueError):
        rf.load_run(f)


def test_missing_run_and_figure_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        rf.load_run(tmp_path)
    f = _run(tmp_path, {("blocks", "tt"): "dj_pp_ps = nan\n"}, verdict=None)
    r = rf.load_run(f)
    assert r["verdict"] is None
    with pytest.raises(KeyError):
        rf.figure(r, "blocks", "tt", "dj_pp_ps")                    # not finite
    with pytest.raises(KeyError):
        rf.figure(r, "blocks", "ff", "dj_pp_ps")                    # no such corner
