import pytest

from botspark import logic

BENCH_OUTPUT = """\
FAIL range A target 9950 fs: code 30 (td 9948 fs) where code 31 (td 10080 fs) is nearest
FAIL range B target 13060 fs: residual 0 fs at code 30, expected -128
targets = 254
failures = 2
trim_search_tb.sv:212: $finish called at 380510 (1s)
"""


def test_counts_known_answer():
    assert logic.counts(BENCH_OUTPUT, ["failures", "targets"]) == {"failures": 2, "targets": 254}


def test_missing_failures_line_fails():
    text = BENCH_OUTPUT.replace("failures = 2\n", "")
    with pytest.raises(logic.BenchError, match="no 'failures = N' line"):
        logic.counts(text, ["failures", "targets"])


@pytest.mark.parametrize("line", ["failures = two", "failures = -2", "failures = 2.0", "failures = "])
def test_garbled_failures_line_fails(line):
    text = BENCH_OUTPUT.replace("failures = 2", line)
    with pytest.raises(logic.BenchError):
        logic.counts(text, ["failures", "targets"])


def test_two_failures_lines_fail():
    with pytest.raises(logic.BenchError, match="two"):
        logic.counts(BENCH_OUTPUT + "failures = 0\n", ["failures"])


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--env", "table", "--params", str(tmp_path / "absent.txt")]) == 1
    assert "absent.txt is missing" in capsys.readouterr().err


def test_short_table_fails(tmp_path, monkeypatch):
    table = tmp_path / "short.txt"
    table.write_text("# two codes only\n0 7000 10000\n1 7100 10100\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--env", "table", "--params", str(table)]) == 1


def test_real_benches_pass(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["--env", "table"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "failures = 0" in lines
    assert "targets = 508" in lines
