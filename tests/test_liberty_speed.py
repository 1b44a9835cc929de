import gzip
import shutil
import sys
import tempfile
from pathlib import Path

import pytest

from recap.liberty import LibertyError, speed
from recap.liberty.speed import best, measure, opensta_seconds, sta_seconds

CASE = Path(__file__).parent / "cases" / "liberty" / "receiver.lib"


# STA OUTPUT

def test_sta_line_gives_seconds():
    assert sta_seconds("read_liberty 96891 us\n") == pytest.approx(0.096891)


def test_one_microsecond_is_a_time():
    assert sta_seconds("\nread_liberty 1 us\n\n") == pytest.approx(1e-6)


def test_zero_microseconds_fail():
    with pytest.raises(LibertyError, match="at 0 us"):
        sta_seconds("read_liberty 0 us\n")


@pytest.mark.parametrize("output", ["", "\n  \n"])
def test_missing_line_fails(output):
    with pytest.raises(LibertyError, match="printed 0 read_liberty times"):
        sta_seconds(output)


@pytest.mark.parametrize("line", ["read_liberty 9x6 us", "read_liberty 96891", "read_liberty -5 us"])
def test_garbled_line_fails(line):
    with pytest.raises(LibertyError, match="unparsed line"):
        sta_seconds(f"{line}\n")


def test_other_output_fails():
    with pytest.raises(LibertyError, match="unparsed line of sta output: Warning: line 3"):
        sta_seconds("Warning: line 3\nread_liberty 1845 us\n")


def test_two_lines_fail():
    with pytest.raises(LibertyError, match="printed 2 read_liberty times"):
        sta_seconds("read_liberty 1845 us\nread_liberty 1850 us\n")


# BEST TIME

def test_best_is_the_least_in_either_order():
    assert best([0.3, 0.2]) == 0.2
    assert best([0.2, 0.3]) == 0.2


def test_no_times_fail():
    with pytest.raises(LibertyError, match="no times"):
        best([])


def test_zero_time_fails():
    with pytest.raises(LibertyError, match="no measurable time"):
        best([0.2, 0.0])


# FAILURES

def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LibertyError, match="sta is not on PATH"):
        measure(CASE)


def test_missing_liberty_parser_fails(monkeypatch):
    monkeypatch.setitem(sys.modules, "liberty.parser", None)
    with pytest.raises(LibertyError, match="liberty-parser is not installed"):
        measure(CASE)


def test_zero_repeats_fail():
    with pytest.raises(LibertyError, match="at least 1, not 0"):
        measure(CASE, repeats=0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such file"):
        measure(tmp_path / "absent.lib")


def test_garbled_compressed_file_fails(tmp_path):
    packed = tmp_path / "receiver.lib.gz"
    packed.write_bytes(CASE.read_bytes())
    with pytest.raises(LibertyError, match="compressed data ends early or is damaged"):
        measure(packed)


def test_sta_exit_fails(tmp_path):
    with pytest.raises(LibertyError, match="sta exited 1 on .*absent.lib: Error: cannot read file"):
        opensta_seconds(shutil.which("sta"), tmp_path / "absent.lib")


def test_sta_time_out_fails():
    with pytest.raises(LibertyError, match="did not read"):
        opensta_seconds(shutil.which("sta"), CASE, timeout=0.001)


# REAL RUNS

def test_small_file_gives_three_times():
    found = measure(CASE, repeats=2)
    assert found.ours > 0
    assert found.liberty_parser > 0
    assert found.opensta > 0
    assert found.liberty_parser_ratio == pytest.approx(found.liberty_parser / found.ours)
    assert found.opensta_ratio == pytest.approx(found.opensta / found.ours)


def test_compressed_file_is_read_plain_and_the_copy_removed(tmp_path, monkeypatch):
    packed = tmp_path / "receiver.lib.gz"
    packed.write_bytes(gzip.compress(CASE.read_bytes()))
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(scratch))
    given = []

    def recorded(sta, path, timeout=speed.STA_TIMEOUT_S):
        given.append((path.name, path.read_bytes() == CASE.read_bytes()))
        return opensta_seconds(sta, path, timeout)

    monkeypatch.setattr(speed, "opensta_seconds", recorded)
    found = measure(packed, repeats=1)
    assert found.ours > 0
    assert found.liberty_parser > 0
    assert found.opensta > 0
    assert given == [("receiver.lib", True)]
    assert list(scratch.iterdir()) == []
