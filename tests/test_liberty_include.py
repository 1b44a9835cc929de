import gzip
from pathlib import Path

import pytest
from liberty_verbs import verbs

from recap.liberty import LibertyError, differences, parse, read, set_value, write
from recap.liberty.command import main

CASES = Path(__file__).parent / "cases" / "liberty"
TOOLKIT = CASES / "toolkit.lib"
INCLUDING = CASES / "including.lib"
INCLUDED = CASES / "included_latch.lib"
STATEMENT = "  include_file (included_latch.lib);\n"
LATCH_AREA = "cell(latch_a)/area"
VERBS = ("check", "diff", "get", "edit", "format", "subset", "merge", "scale", "bench")


def line_of(text, fragment):
    return text.count("\n", 0, text.index(fragment)) + 1


def including(folder, statement=STATEMENT, included=None):
    # A copy of the including case whose include_file statement, and optionally the included file, differ
    path = folder / "including.lib"
    path.write_text(INCLUDING.read_text().replace(STATEMENT, statement))
    if included is not None:
        (folder / "included_latch.lib").write_text(included)
    return path


def refused(tmp_path, capsys, verb, source):
    assert main(verbs(str(source), tmp_path)[verb]) == 2
    error = capsys.readouterr().err
    assert "Traceback" not in error
    assert not (tmp_path / "out.lib").exists()
    return error


# READING

def test_cases_are_the_toolkit_library_in_two_files():
    assert INCLUDING.read_text().count("include_file") == 1
    assert write(read(INCLUDING)) == write(read(TOOLKIT))
    assert read(INCLUDING).includes == [str(INCLUDED)]


def test_check_counts_the_included_cell(capsys):
    assert main(["check", str(INCLUDING)]) == 0
    assert capsys.readouterr().out == "2 cells, 9 pins, 4 timing groups, 20 tables\n"


def test_get_finds_the_included_cell(capsys):
    assert main(["get", str(INCLUDING), LATCH_AREA]) == 0
    assert capsys.readouterr().out == "area : 0.25\n"


def test_diff_against_the_one_file_finds_nothing(capsys):
    assert main(["diff", str(INCLUDING), str(TOOLKIT)]) == 0
    assert capsys.readouterr().out == ""


def test_included_file_is_found_from_any_working_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert differences(read(INCLUDING), read(TOOLKIT)) == []


@pytest.mark.parametrize("arguments", [
    ["edit", "{source}", "{output}", "--set", f"{LATCH_AREA}=0.5"],
    ["format", "{source}", "{output}"],
    ["subset", "{source}", "{output}", "--cell", "latch_a"],
    ["merge", "{output}", "{source}"],
    ["scale", "{source}", "{output}", "--capacitance", "pf", "--time", "ns"],
])
def test_writing_verbs_write_the_included_content_in_place(tmp_path, arguments):
    written = {}
    for source in (INCLUDING, TOOLKIT):
        output = tmp_path / f"{source.stem}_out.lib"
        assert main([part.format(source=source, output=output) for part in arguments]) == 0
        written[source] = output.read_text()
    assert "include_file" not in written[INCLUDING]
    assert written[INCLUDING] == written[TOOLKIT]


def test_bench_times_the_included_content(capsys):
    assert main(["bench", str(INCLUDING), "--repeats", "1"]) == 0
    captured = capsys.readouterr()
    assert "opensta_warnings = 0\n" in captured.out and captured.err == ""


def test_include_in_a_cell_reads_a_pin(tmp_path):
    text = TOOLKIT.read_text()
    pin = text[text.index("    pin (Q) {"):text.index("\n    }\n", text.index("    pin (Q) {")) + len("\n    }\n")]
    (tmp_path / "pin_q.lib").write_text(pin)
    source = tmp_path / "split.lib"
    source.write_text(text.replace(pin, "    include_file (pin_q.lib);\n"))
    assert write(read(source)) == write(read(TOOLKIT))


def test_comments_of_the_included_file_keep_their_places(tmp_path):
    text = "/* latch from its own file */\n" + INCLUDED.read_text() + "// end of the latch\n"
    source = including(tmp_path, included=text)
    written = write(read(source))
    assert "  }\n  /* latch from its own file */\n  cell (latch_a) {\n" in written
    assert written.endswith("    }\n  }\n  // end of the latch\n}\n")


@pytest.mark.parametrize("name", ["included_latch.lib.gz", '"included_latch.lib.gz"',
                                  "{folder}/included_latch.lib.gz"])
def test_compressed_quoted_or_absolute_name_is_read(tmp_path, name):
    (tmp_path / "included_latch.lib.gz").write_bytes(gzip.compress(INCLUDED.read_bytes()))
    source = including(tmp_path, f"  include_file ({name.format(folder=tmp_path)});\n")
    assert write(read(source)) == write(read(TOOLKIT))


# REFUSALS

@pytest.mark.parametrize("verb", VERBS)
def test_every_verb_refuses_a_missing_included_file_at_its_line(tmp_path, capsys, verb):
    source = including(tmp_path)
    error = refused(tmp_path, capsys, verb, source)
    assert (f"{source}:{line_of(source.read_text(), 'include_file')}: include_file: cannot read "
            f"{tmp_path / 'included_latch.lib'}: No such file or directory") in error


@pytest.mark.parametrize("statement, words", [
    ("  include_file ();\n", "include_file names 0 files, expected 1"),
    ("  include_file (a.lib, b.lib);\n", "include_file names 2 files, expected 1"),
])
def test_include_naming_other_than_one_file_fails(tmp_path, statement, words):
    source = including(tmp_path, statement)
    with pytest.raises(LibertyError) as raised:
        read(source)
    assert str(raised.value) == f"{source}:{line_of(source.read_text(), 'include_file')}: {words}"


@pytest.mark.parametrize("verb", VERBS)
def test_every_verb_refuses_an_include_inside_an_included_file(tmp_path, capsys, verb):
    (tmp_path / "deeper.lib").write_text("")
    text = INCLUDED.read_text().replace("    area : 0.25;\n", "    area : 0.25;\n    include_file (deeper.lib);\n")
    source = including(tmp_path, included=text)
    error = refused(tmp_path, capsys, verb, source)
    assert (f"{tmp_path / 'included_latch.lib'}:{line_of(text, 'include_file')}: include_file inside an included "
            "file is not supported, as in OpenSTA") in error


def test_garbled_included_file_fails_at_its_own_line(tmp_path, capsys):
    text = INCLUDED.read_text().replace("area : 0.25;", "area 0.25;")
    source = including(tmp_path, included=text)
    error = refused(tmp_path, capsys, "check", source)
    assert f"{tmp_path / 'included_latch.lib'}:{line_of(text, 'area 0.25')}: unexpected '0.25'" in error


def test_included_file_open_at_its_end_names_the_group(tmp_path, capsys):
    text = INCLUDED.read_text()[:INCLUDED.read_text().rindex("}")]
    source = including(tmp_path, included=text)
    error = refused(tmp_path, capsys, "check", source)
    assert "unexpected end of file inside cell(latch_a) from line 1" in error
    assert f"{tmp_path / 'included_latch.lib'}:" in error


def test_table_that_does_not_fit_in_an_included_file_names_that_file(tmp_path, capsys):
    row = '"21.5, 24.25, 35.5", '
    text = INCLUDED.read_text().replace(row, "", 1)
    source = including(tmp_path, included=text)
    error = refused(tmp_path, capsys, "check", source)
    group = text.rfind("cell_rise", 0, text.index('values ("25.75'))
    assert f"{tmp_path / 'included_latch.lib'}:{text.count(chr(10), 0, group) + 1}: " in error
    assert "1 row of 3 values do not fit its indices" in error


def test_number_out_of_range_in_an_included_file_names_that_file(tmp_path, capsys):
    text = INCLUDED.read_text().replace("area : 0.25;", "area : 1e400;")
    source = including(tmp_path, included=text)
    error = refused(tmp_path, capsys, "scale", source)
    assert f"{tmp_path / 'included_latch.lib'}:2: 1e400 is out of the range" in error


def test_cell_in_both_files_fails_naming_both(tmp_path, capsys):
    text = INCLUDED.read_text().replace("cell (latch_a)", "cell (buf_a)")
    source = including(tmp_path, included=text)
    error = refused(tmp_path, capsys, "check", source)
    first = line_of(source.read_text(), "cell (buf_a)")
    assert f"{tmp_path / 'included_latch.lib'}:1: cell(buf_a) is defined again, first at {source}:{first}" in error


def test_parse_of_text_refuses_an_include():
    with pytest.raises(LibertyError) as raised:
        parse(INCLUDING.read_text(), "text.lib")
    assert str(raised.value) == (f"text.lib:{line_of(INCLUDING.read_text(), 'include_file')}: include_file is "
                                 "read only from a file, relative to that file's folder")


def test_edit_refuses_to_set_an_include():
    document = read(TOOLKIT)
    with pytest.raises(LibertyError, match="include_file is read, not set"):
        set_value(document, "cell(buf_a)/include_file", "(other.lib)")
