# =============================================================================
# test_cputime.py: bench CPU time table of a signoff run
# =============================================================================

import pytest

from tildar.cputime import main, ngspice_seconds, process_stat, table


def make_run(root, bench, corner, log_name, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / log_name).write_text(text)


def make_process(proc, pid, name, parent, utime, stime):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    rest = ["S", str(parent)] + ["0"] * 9 + [str(utime), str(stime)] + ["0"] * 5
    (folder / "stat").write_text(f"{pid} ({name}) {' '.join(rest)}\n")


# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------
def test_deck_and_command_cpu(tmp_path):
    make_run(tmp_path, "ring", "tt", "run.log", "fmin_ghz = 2.1\ncpu_s = 12.50\n")
    make_run(tmp_path, "loop", "tt", "command.log", "band = 3\ncpu_s = 140.0\ncpu_s = 431.5\n")
    rows = {(b, c): (k, s) for b, c, k, s in table(tmp_path)}
    assert rows[("ring", "tt")] == ("deck", 12.5)
    assert rows[("loop", "tt")] == ("command", 431.5)


def test_total_adds_every_run(tmp_path, capsys):
    make_run(tmp_path, "ring", "tt", "run.log", "cpu_s = 12.50\n")
    make_run(tmp_path, "loop", "ss", "command.log", "cpu_s = 431.5\n")
    main([str(tmp_path)])
    last = capsys.readouterr().out.strip().splitlines()[-1].split()
    assert last[0] == "total" and float(last[-1]) == pytest.approx(444.0)


def test_deck_log_without_cpu_fails(tmp_path):
    make_run(tmp_path, "outbuf", "tt", "run.log", "duty_ring_pct = 49.9\nTotal elapsed time (seconds) = 80.1\n")
    assert table(tmp_path)[0][3] is None
    with pytest.raises(SystemExit):
        main([str(tmp_path)])


@pytest.mark.parametrize("line", ["cpu_s = 12.5.1", "cpu_s = fast", "cpu_s = -3.0", "cpu_s ="])
def test_garbled_cpu_fails(tmp_path, line):
    make_run(tmp_path, "divider", "ss", "run.log", line + "\n")
    with pytest.raises(SystemExit):
        main([str(tmp_path)])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        table(tmp_path / "absent")


# -----------------------------------------------------------------------------
# ngspice above the shell
# -----------------------------------------------------------------------------
def test_ngspice_found_through_shell(tmp_path):
    make_process(tmp_path, 100, "ngspice", 50, utime=250, stime=50)
    make_process(tmp_path, 200, "sh", 100, utime=1, stime=1)
    make_process(tmp_path, 300, "python3", 200, utime=7, stime=2)
    assert ngspice_seconds(300, tmp_path, ticks=100) == pytest.approx(3.0)


def test_user_and_system_time_both_count(tmp_path):
    make_process(tmp_path, 100, "ngspice", 1, utime=40, stime=160)
    make_process(tmp_path, 101, "ngspice", 1, utime=160, stime=40)
    assert ngspice_seconds(100, tmp_path, ticks=100) == pytest.approx(2.0)
    assert ngspice_seconds(101, tmp_path, ticks=100) == pytest.approx(2.0)


def test_name_with_parenthesis(tmp_path):
    make_process(tmp_path, 400, "odd) name", 100, utime=3, stime=4)
    assert process_stat(400, tmp_path) == ("odd) name", 100, 7)


def test_no_ngspice_above_fails(tmp_path):
    make_process(tmp_path, 200, "sh", 1, utime=1, stime=1)
    make_process(tmp_path, 300, "python3", 200, utime=1, stime=1)
    with pytest.raises(LookupError):
        ngspice_seconds(300, tmp_path, ticks=100)


def test_garbled_stat_fails(tmp_path):
    folder = tmp_path / "300"
    folder.mkdir()
    (folder / "stat").write_text("300 python3 S 200\n")
    with pytest.raises(ValueError):
        ngspice_seconds(300, tmp_path, ticks=100)
