import gzip
import os
from pathlib import Path

import pytest

from recap.liberty import command, differences, read, write
from recap.liberty.command import main

CASES = Path(__file__).parent / "cases" / "liberty"
COMMENTED = CASES / "commented.lib"
TOOLKIT = CASES / "toolkit.lib"
GARBLED = "library (toolkit) {\n  cell (a) {\n    area 1;\n  }\n}\n"


def test_file_in_the_toolkit_layout_is_written_unchanged(tmp_path):
    output = tmp_path / "formatted.lib"
    assert main(["format", str(COMMENTED), str(output)]) == 0
    assert output.read_bytes() == COMMENTED.read_bytes()


def test_other_layout_is_normalised_once_and_keeps_every_value(tmp_path):
    once, twice = tmp_path / "once.lib", tmp_path / "twice.lib"
    assert main(["format", str(TOOLKIT), str(once)]) == 0
    assert main(["format", str(once), str(twice)]) == 0
    assert once.read_text() != TOOLKIT.read_text()
    assert twice.read_bytes() == once.read_bytes()
    assert differences(read(TOOLKIT), read(once)) == []


def test_format_in_place_replaces_the_file(tmp_path):
    source = tmp_path / "toolkit.lib"
    source.write_text(TOOLKIT.read_text())
    assert main(["format", str(source), str(source)]) == 0
    assert source.read_text() == write(read(TOOLKIT))
    assert sorted(path.name for path in tmp_path.iterdir()) == ["toolkit.lib"]


def test_compressed_file_is_formatted_to_a_compressed_file(tmp_path):
    packed, output = tmp_path / "commented.lib.gz", tmp_path / "formatted.lib.gz"
    packed.write_bytes(gzip.compress(COMMENTED.read_bytes()))
    assert main(["format", str(packed), str(output)]) == 0
    assert gzip.decompress(output.read_bytes()) == COMMENTED.read_bytes()


@pytest.mark.parametrize("name, text, words", [
    ("garbled.lib", GARBLED, "{path}:3: unexpected '1'"),
    ("open.lib", "library (toolkit) {\n  cell (a) {\n    area : 1;\n",
     "{path}:3: unexpected end of file inside cell(a) from line 2"),
    ("empty.lib", "", "{path}: cannot read: the file is empty"),
    ("missing.lib", None, "{path}: cannot read"),
])
def test_damaged_or_missing_input_fails_at_file_and_line_and_writes_nothing(tmp_path, capsys, name, text, words):
    source, output = tmp_path / name, tmp_path / "out.lib"
    if text is not None:
        source.write_text(text)
    assert main(["format", str(source), str(output)]) == 2
    error = capsys.readouterr().err
    assert words.format(path=source) in error and "Traceback" not in error
    assert not output.exists()


def test_writer_that_loses_a_value_fails_and_writes_nothing(tmp_path, capsys, monkeypatch):
    def lossy(document):
        return write(document).replace("area : 0.125;", "")

    monkeypatch.setattr(command, "write", lossy)
    output = tmp_path / "out.lib"
    assert main(["format", str(TOOLKIT), str(output)]) == 2
    assert "area only in first" in capsys.readouterr().err
    assert not output.exists()


def test_failed_rename_leaves_the_old_output_and_no_temporary_file(tmp_path, capsys, monkeypatch):
    output = tmp_path / "out.lib"
    output.write_text("old\n")

    def refuse(source, destination):
        raise OSError("disk full")

    monkeypatch.setattr(os, "replace", refuse)
    assert main(["format", str(TOOLKIT), str(output)]) == 2
    assert f"{output}: cannot write: disk full" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out.lib"] and output.read_text() == "old\n"
