# =============================================================================
# test_cputime.py: bench time table of a signoff run
# =============================================================================

import os

import pytest

from tildar.cputime import main, table


def make_run(root, bench, corner, deck_time=None, log_time=None, command=None):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    if command is not None:
        (folder / "command.log").write_text(command)
        return
    deck, log = folder / "run.sp", folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text("done\n")
    os.utime(deck, (deck_time, deck_time))
    os.utime(log, (log_time, log_time))


def test_deck_span_and_command_cpu(tmp_path):
    make_run(tmp_path, "ring", "tt", 1000.0, 1012.5)
    make_run(tmp_path, "loop", "tt", command="band = 3\ncpu_s = 140.0\ncpu_s = 431.5\n")
    rows = {(b, c): (k, s) for b, c, k, s in table(tmp_path)}
    assert rows[("ring", "tt")] == ("wall", 12.5)
    assert rows[("loop", "tt")] == ("cpu", 431.5)


def test_run_without_time_fails(tmp_path):
    make_run(tmp_path, "loop", "tt", command="phase_error_ps = 3\n")
    with pytest.raises(SystemExit):
        main([str(tmp_path)])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        table(tmp_path / "absent")
