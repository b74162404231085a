"""Timed build stage."""

import sys

from colser.stage import main

EXIT_3 = [sys.executable, "-c", "raise SystemExit(3)"]


def test_exit_code_and_line(capsys, monkeypatch):
    monkeypatch.delenv("COLSER_STAGE_LOG", raising=False)
    assert main(["probe", "--", *EXIT_3]) == 3
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("stage probe: wall ")
    assert lines[0].endswith(", exit 3")


def test_log_is_appended(capsys, monkeypatch, tmp_path):
    log = tmp_path / "stages.log"
    log.write_text("stage earlier: wall 0.00 min, CPU 0.00 min, exit 0\n")
    monkeypatch.setenv("COLSER_STAGE_LOG", str(log))
    assert main(["probe", "--", *EXIT_3]) == 3
    printed = capsys.readouterr().out.strip()
    assert log.read_text().splitlines() == ["stage earlier: wall 0.00 min, CPU 0.00 min, exit 0", printed]


def test_usage_without_separator(capsys):
    assert main(["probe", *EXIT_3]) == 2
    assert "usage:" in capsys.readouterr().err
