"""Record table tests"""

import pytest

from rodscope import report


def make_run(top, run, run_log, post_log=None, bench="beat", log="run.log"):
    folder = top / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / log).write_text(run_log)
    if post_log is not None:
        (folder / "post.log").write_text(post_log)


def test_figures_from_both_logs(tmp_path):
    print("figures from ngspice echo lines and the post script")
    make_run(tmp_path, "ss_cold", "Doing analysis\ntrim_error_mv = 2.4\nv(out) = 9.0e-01\n", "sfdr_db = 47.25\ngain = 0.851\n")
    make_run(tmp_path, "tt", "trim_error_mv = 0.63\n", "sfdr_db = 55.1\ngain = 8.53e-01\n")
    found = report.runs(tmp_path, "beat")
    assert found["ss_cold"] == {"trim_error_mv": 2.4, "sfdr_db": 47.25, "gain": 0.851}
    assert found["tt"]["gain"] == pytest.approx(0.853)
    lines = report.table(found, ["sfdr_db", "gain"])
    assert lines[2] == "| ss_cold | 47.25 | 0.851 |"


def test_command_bench_runs_exclude_their_own_simulations(tmp_path):
    print("a command bench's log, with a block simulation in a folder below it")
    make_run(tmp_path, "tt", "sfdr_db = 55.2\n", bench="model", log="command.log")
    inner = tmp_path / "spec" / "model" / "tt" / "pedestal"
    inner.mkdir()
    (inner / "run.log").write_text("spread_mv = 0.2\n")
    found = report.runs(tmp_path, "model")
    assert list(found) == ["tt"]
    assert found["tt"] == {"sfdr_db": 55.2}


def test_missing_figure_fails(tmp_path):
    make_run(tmp_path, "tt", "trim_error_mv = 0.63\n", "sfdr_db = garbled\n")
    with pytest.raises(report.ReportError, match="printed no sfdr_db"):
        report.table(report.runs(tmp_path, "beat"), ["sfdr_db"])


def test_missing_runs_fail(tmp_path):
    with pytest.raises(report.ReportError, match="no runs"):
        report.runs(tmp_path, "beat")
    (tmp_path / "spec" / "beat" / "tt").mkdir(parents=True)
    with pytest.raises(report.ReportError, match="no run folders"):
        report.runs(tmp_path, "beat")


def test_rows_copied_and_required(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("beat tt: sfdr_db=51.3\nrow sfdr, met on the schematic: 51.3 dB (at least 42) at tt\nNot a sign-off.\n")
    assert report.rows(log) == ["row sfdr, met on the schematic: 51.3 dB (at least 42) at tt"]
    log.write_text("ngspice crashed\n")
    with pytest.raises(report.ReportError, match="printed no rows"):
        report.rows(log)
    with pytest.raises(report.ReportError, match="no signoff sim log"):
        report.rows(tmp_path / "absent.log")
