# ============================================================================
# test_run_times.py       Wall times read from run folders
# ============================================================================

import json
import os

import pytest

import run_times

START = 1_700_000_000


def written(path, offset, text="x"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (START + offset, START + offset))


def tree(root):
    report = {"name": "ocast", "checks": {"spec": {"seconds": 90.0}, "lock": {"seconds": 0.0}}}
    written(root / "ocast" / "report.json", 200, json.dumps(report))
    run = root / "ocast" / "spec" / "conversion" / "tt_skew_0"
    written(run / "conversion.sp", 0)
    written(run / "command.log", 60)
    written(run / "blocks" / "leg" / "leg.sp", 5)
    written(run / "blocks" / "leg" / "run.log", 25)
    written(root / "ocast" / "spec" / "wake" / "tt" / "run.sp", 10)
    written(root / "ocast" / "spec" / "wake" / "tt" / "wake.dat", 100)


def test_runs_and_blocks_are_timed_apart(tmp_path):
    tree(tmp_path)
    found = run_times.runs(tmp_path / "ocast" / "spec")
    assert found["conversion"] == {"runs": [60.0], "blocks": [20.0]}
    assert found["wake"] == {"runs": [90.0], "blocks": []}


def test_links_keep_no_time(tmp_path):
    tree(tmp_path)
    old = tmp_path / "controller.vvp"
    written(old, -5000)
    (tmp_path / "ocast" / "spec" / "wake" / "tt" / "controller.vvp").symlink_to(old)
    assert run_times.runs(tmp_path / "ocast" / "spec")["wake"]["runs"] == [90.0]


def test_empty_run_folder_is_an_error(tmp_path):
    tree(tmp_path)
    (tmp_path / "ocast" / "spec" / "swap" / "tt").mkdir(parents=True)
    with pytest.raises(run_times.TimeError):
        run_times.runs(tmp_path / "ocast" / "spec")


def test_report_without_seconds_is_an_error(tmp_path):
    written(tmp_path / "report.json", 0, json.dumps({"name": "ocast", "checks": {"spec": {}}}))
    with pytest.raises(run_times.TimeError):
        run_times.checks(tmp_path / "report.json")


def test_table_and_missing_reports(tmp_path, capsys):
    tree(tmp_path)
    assert run_times.main([str(tmp_path), "--total", "300"]) == 0
    printed = capsys.readouterr().out
    assert "conversion" in printed and "its block runs" in printed
    assert "whole run 300 s" in printed
    assert run_times.main([str(tmp_path / "nothing"), "--total", "1"]) == 1
