import os

import pytest

from botspark import cputime


def make_run(spec, bench, run, seconds, log=True, name="run"):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    command = folder / f"{name}.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (1000.0, 1000.0))
    if log:
        (folder / f"{name}.log").write_text("done\n")
        os.utime(folder / f"{name}.log", (1000.0 + seconds, 1000.0 + seconds))


def test_seconds_are_summed_per_bench(tmp_path):
    make_run(tmp_path, "pulse", "tt", 120.0)
    make_run(tmp_path, "pulse", "ss_hot", 60.0)
    make_run(tmp_path, "td", "tt", 30.0)
    assert cputime.bench_seconds(tmp_path) == {"pulse": [180.0, 2], "td": [30.0, 1]}


def test_command_benches_count_too(tmp_path):
    make_run(tmp_path, "model", "tt", 300.0, name="command")
    make_run(tmp_path, "model", "ff_hot", 240.0, name="command")
    make_run(tmp_path, "td", "tt", 30.0)
    assert cputime.bench_seconds(tmp_path) == {"td": [30.0, 1], "model": [540.0, 2]}
    make_run(tmp_path, "trim", "tt", 60.0, log=False, name="command")
    with pytest.raises(ValueError, match="has no log"):
        cputime.bench_seconds(tmp_path)


def test_a_run_without_its_log_fails(tmp_path, capsys):
    make_run(tmp_path, "pulse", "tt", 120.0, log=False)
    assert cputime.main([str(tmp_path)]) == 1
    assert "has no log" in capsys.readouterr().err


def test_an_empty_folder_fails(tmp_path, capsys):
    assert cputime.main([str(tmp_path)]) == 1
    assert "no runs" in capsys.readouterr().err


def test_table_in_minutes(tmp_path, capsys):
    make_run(tmp_path, "ring", "tt", 90.0)
    assert cputime.main([str(tmp_path)]) == 0
    assert "| ring | 1 | 1.5 |" in capsys.readouterr().out
