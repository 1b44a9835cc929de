import gzip
import os
import shutil
import sys
import tempfile
from pathlib import Path

import pytest

from recap.liberty import LibertyError, speed
from recap.liberty.command import main
from recap.liberty.speed import best, measure, opensta_seconds, sta_seconds

CASES = Path(__file__).parent / "cases" / "liberty"
CASE = CASES / "receiver.lib"
TOOLKIT = CASES / "toolkit.lib"
WARNED = "Warning 1212: {} line 103, timing group from output port."
SIMPLE = (Path(os.environ.get("FLOW_HOME", "")) / "platforms/asap7/lib/NLDM"
          / "asap7sc7p5t_SIMPLE_SLVT_SS_nldm_211120.lib.gz")


def warned(folder):
    # A timing group related to the buffer's own output, on which OpenSTA warns and reads on
    text = TOOLKIT.read_text()
    timing = 'timing () {\n        related_pin : "A";'
    assert text.count(timing) == 1
    path = folder / "warned.lib"
    path.write_text(text.replace(timing, timing.replace('"A"', '"Y"')))
    return path


# STA OUTPUT

def test_sta_line_gives_seconds():
    assert sta_seconds("read_liberty 96891 us\n") == (pytest.approx(0.096891), [])


def test_one_microsecond_is_a_time():
    assert sta_seconds("\nread_liberty 1 us\n\n") == (pytest.approx(1e-6), [])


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


def test_warnings_are_kept_apart_from_the_time():
    warning = "Warning 1212: a.lib line 7, timing group from output port."
    assert sta_seconds(f"{warning}\nread_liberty 1845 us\n") == (pytest.approx(1845e-6), [warning])


@pytest.mark.parametrize("line", ["Error 164: a.lib line 1, syntax error", "Warning 1212:", "Warning x: a.lib"])
def test_error_or_garbled_warning_fails(line):
    with pytest.raises(LibertyError, match=f"unparsed line of sta output: {line}"):
        sta_seconds(f"{line}\nread_liberty 1845 us\n")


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


def test_warnings_of_sta_are_reported_naming_the_given_file(tmp_path):
    path = warned(tmp_path)
    found = measure(path, repeats=2)
    assert found.opensta > 0
    assert found.opensta_warnings == [WARNED.format(path)]


def test_warnings_name_the_compressed_file_not_its_plain_copy(tmp_path):
    packed = tmp_path / "warned.lib.gz"
    packed.write_bytes(gzip.compress(warned(tmp_path).read_bytes()))
    assert measure(packed, repeats=1).opensta_warnings == [WARNED.format(packed)]


def test_bench_prints_the_warnings_of_sta_and_passes(tmp_path, capsys):
    path = warned(tmp_path)
    assert main(["bench", str(path), "--repeats", "1"]) == 0
    captured = capsys.readouterr()
    assert "opensta_warnings = 1\n" in captured.out
    assert captured.err == f"recap liberty bench: sta: {WARNED.format(path)}\n"


def test_bench_on_a_shipped_library_that_sta_warns_on(capsys):
    assert main(["bench", str(SIMPLE), "--repeats", "1"]) == 0
    captured = capsys.readouterr()
    assert "opensta_warnings = 10\n" in captured.out
    warnings = captured.err.splitlines()
    assert len(warnings) == 10
    assert warnings[0] == f"recap liberty bench: sta: {WARNED.format(SIMPLE).replace('line 103', 'line 13156')}"
