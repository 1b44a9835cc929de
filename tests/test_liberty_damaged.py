import gzip
from pathlib import Path

import pytest
from liberty_verbs import verbs

from recap.liberty import LibertyError, parse, read, show, write
from recap.liberty import command
from recap.liberty.command import main

TOOLKIT = Path(__file__).parent / "cases" / "liberty" / "toolkit.lib"
TEXT = TOOLKIT.read_text()
VERBS = ("check", "diff", "get", "edit", "format", "subset", "merge", "scale", "bench")
WRITERS = ("edit", "format", "subset", "merge", "scale")
BUFFER_Y = "cell(buf_a)/pin(Y)/timing(related_pin=A,timing_type=combinational,timing_sense=positive_unate)"
RECEIVER = "cell(buf_a)/pin(A)/receiver_capacitance()/receiver_capacitance1_rise(receiver_3)"


def line_of(text, fragment, after=0):
    return text.count("\n", 0, text.index(fragment, after)) + 1


def cell_text(name):
    start = TEXT.index(f"  cell ({name}) {{")
    return TEXT[start:TEXT.index("\n  }\n", start) + len("\n  }\n")]


def refused(tmp_path, capsys, verb, source):
    # The verb exits 2 with no traceback and writes nothing
    assert main(verbs(str(source), tmp_path)[verb]) == 2
    error = capsys.readouterr().err
    assert "Traceback" not in error
    assert not (tmp_path / "out.lib").exists()
    return error


# COMPRESSED INPUT

def truncated(data):
    return data[:len(data) // 2]


def bad_block(data):
    # The first deflate block after the ten-byte header is given the reserved block type
    damaged = bytearray(data)
    damaged[10] |= 0b110
    return bytes(damaged)


def bad_checksum(data):
    damaged = bytearray(data)
    damaged[-8] ^= 0xFF
    return bytes(damaged)


@pytest.mark.parametrize("damage", [truncated, bad_block, bad_checksum])
@pytest.mark.parametrize("verb", VERBS)
def test_damaged_gzip_fails_naming_the_file(tmp_path, capsys, verb, damage):
    packed = tmp_path / "cut.lib.gz"
    packed.write_bytes(damage(gzip.compress(TOOLKIT.read_bytes(), mtime=0)))
    error = refused(tmp_path, capsys, verb, packed)
    assert f"{packed}: cannot read: the compressed data ends early or is damaged" in error


@pytest.mark.parametrize("verb", VERBS)
def test_zero_byte_gzip_fails_saying_it_is_empty(tmp_path, capsys, verb):
    packed = tmp_path / "empty.lib.gz"
    packed.write_bytes(b"")
    error = refused(tmp_path, capsys, verb, packed)
    assert f"{packed}: cannot read: the file is empty, so it holds no gzip data" in error


@pytest.mark.parametrize("name, data, words", [
    ("empty.lib", b"", "the file is empty"),
    ("hollow.lib.gz", gzip.compress(b"", mtime=0), "the gzip data holds an empty file"),
])
def test_empty_file_fails_saying_so(tmp_path, name, data, words):
    path = tmp_path / name
    path.write_bytes(data)
    with pytest.raises(LibertyError) as raised:
        read(path)
    assert str(raised.value) == f"{path}: cannot read: {words}"


# DUPLICATE GROUPS

DOUBLED_CELL = TEXT.replace(cell_text("latch_a"), cell_text("latch_a") + cell_text("buf_a"))
PIN_G = TEXT[TEXT.index("    pin (G) {"):TEXT.index("    pin (Q) {")]
DOUBLED_PIN = TEXT.replace(PIN_G, PIN_G + PIN_G)


@pytest.mark.parametrize("verb", VERBS)
def test_cell_defined_twice_in_one_file_fails_at_its_second_line(tmp_path, capsys, verb):
    doubled = tmp_path / "doubled.lib"
    doubled.write_text(DOUBLED_CELL)
    second = line_of(DOUBLED_CELL, "cell (buf_a)", DOUBLED_CELL.index("cell (latch_a)"))
    error = refused(tmp_path, capsys, verb, doubled)
    assert f"{doubled}:{second}: cell(buf_a) is defined again, first at line {line_of(TEXT, 'cell (buf_a)')}" in error


def test_pin_defined_twice_in_one_cell_fails_at_its_second_line():
    second = line_of(DOUBLED_PIN, "pin (G)", DOUBLED_PIN.index("pin (G)") + 1)
    with pytest.raises(LibertyError) as raised:
        parse(DOUBLED_PIN, "doubled.lib")
    assert str(raised.value) == (f"doubled.lib:{second}: pin(G) is defined again, "
                                 f"first at line {line_of(TEXT, 'pin (G)')}")


def test_copies_under_other_names_pass(capsys, tmp_path):
    renamed = tmp_path / "renamed.lib"
    copy = cell_text("buf_a").replace("cell (buf_a)", "cell (buf_A)")
    renamed.write_text(TEXT.replace(cell_text("latch_a"), cell_text("latch_a") + copy)
                       .replace(PIN_G, PIN_G + PIN_G.replace("pin (G)", "pin (H)")))
    assert main(["check", str(renamed)]) == 0
    assert capsys.readouterr().out == "3 cells, 14 pins, 5 timing groups, 30 tables\n"


# TABLES THAT DO NOT FIT THEIR INDICES

RISE = '          values ("11.5, 14.25, 25.5", "15.75, 18.5, 30.125");'
DELAY = f"{BUFFER_Y}/cell_rise(delay_2x3)"
MISFITS = {
    "row missing": (RISE, '          values ("11.5, 14.25, 25.5");', DELAY,
                    "1 row of 3 values do not fit its indices, which need 2 rows of 3"),
    "value missing": (RISE, '          values ("11.5, 14.25", "15.75, 18.5, 30.125");', DELAY,
                      "2 rows of 2/3 values do not fit its indices, which need 2 rows of 3"),
    "row too many": (RISE, '          values ("11.5, 14.25, 25.5", "15.75, 18.5, 30.125", "1, 2, 3");', DELAY,
                     "3 rows of 3/3/3 values do not fit its indices, which need 2 rows of 3"),
    "one-dimensional": ('values ("0.71, 0.74, 0.79");', 'values ("0.71, 0.74");', RECEIVER,
                        "2 values do not fit its indices, which need 3"),
}


def misfit(case):
    old, new, _, _ = MISFITS[case]
    assert TEXT.count(old) == 1
    return TEXT.replace(old, new)


def table_line(place):
    # The first table of that name in the file is the damaged one
    name, template = place.rsplit("/", 1)[1].rstrip(")").split("(")
    return line_of(TEXT, f"{name} ({template})")


@pytest.mark.parametrize("case", MISFITS)
def test_check_names_file_line_and_table_that_does_not_fit(tmp_path, capsys, case):
    _, _, place, words = MISFITS[case]
    damaged = tmp_path / "damaged.lib"
    damaged.write_text(misfit(case))
    error = refused(tmp_path, capsys, "check", damaged)
    assert f"{damaged}:{table_line(place)}: {place}: {words}" in error


@pytest.mark.parametrize("verb", WRITERS)
def test_writing_verbs_refuse_a_table_that_does_not_fit(tmp_path, capsys, verb):
    damaged = tmp_path / "damaged.lib"
    damaged.write_text(misfit("row missing"))
    error = refused(tmp_path, capsys, verb, damaged)
    assert f"{damaged}:{table_line(DELAY)}: {DELAY}: 1 row of 3" in error


def test_get_of_a_table_that_does_not_fit_names_file_and_line(tmp_path):
    damaged = tmp_path / "damaged.lib"
    damaged.write_text(misfit("row missing"))
    with pytest.raises(LibertyError) as raised:
        show(read(damaged), "cell(buf_a)/pin(Y)/timing(related_pin=A)/cell_rise")
    assert str(raised.value) == (f"{damaged}:{table_line(DELAY)}: cell(buf_a)/pin(Y)/"
                                 "timing(related_pin=A)/cell_rise(delay_2x3): 1 row of 3 values do not fit its "
                                 "indices, which need 2 rows of 3")


# The rows of the damaged table on lines of their own, as in the shipped libraries
SPREAD = ('          values ( \\\n            "11.5, 14.25, 25.5", \\\n            "15.75, nan, 30.125" \\\n'
          '          );')


def with_nan():
    return TEXT.replace(RISE, SPREAD)


@pytest.mark.parametrize("verb", ["check", "edit", "format", "subset", "merge", "scale"])
def test_nan_in_a_table_fails_at_its_row_naming_the_table(tmp_path, capsys, verb):
    damaged = tmp_path / "damaged.lib"
    damaged.write_text(with_nan())
    error = refused(tmp_path, capsys, verb, damaged)
    assert f"{damaged}:{line_of(TEXT, RISE) + 2}: {DELAY}: values row 2: nan is not a number" in error


def test_get_of_a_table_with_nan_names_its_row(tmp_path):
    damaged = tmp_path / "damaged.lib"
    damaged.write_text(with_nan())
    with pytest.raises(LibertyError) as raised:
        show(read(damaged), "cell(buf_a)/pin(Y)/timing(related_pin=A)/cell_rise")
    assert str(raised.value) == (f"{damaged}:{line_of(TEXT, RISE) + 2}: cell(buf_a)/pin(Y)/timing(related_pin=A)/"
                                 "cell_rise(delay_2x3): values row 2: nan is not a number")


def test_nan_in_an_index_fails_at_its_line(tmp_path, capsys):
    index = '          index_2 ("1, 4, 16");\n          values ("11.5'
    assert TEXT.count(index) == 1
    damaged = tmp_path / "damaged.lib"
    damaged.write_text(TEXT.replace(index, index.replace("4", "nan")))
    error = refused(tmp_path, capsys, "check", damaged)
    assert f"{damaged}:{line_of(TEXT, RISE) - 1}: {DELAY}: index_2: nan is not a number" in error


def test_table_on_its_template_index_passes_and_fails_once_the_template_differs(tmp_path, capsys):
    own = '          index_1 ("10, 40, 160");\n          values ("0.71, 0.74, 0.79");'
    assert TEXT.count(own) == 1
    on_template = tmp_path / "template.lib"
    on_template.write_text(TEXT.replace(own, '          values ("0.71, 0.74, 0.79");'))
    assert main(["check", str(on_template)]) == 0
    shorter = tmp_path / "shorter.lib"
    shorter.write_text(on_template.read_text().replace('    index_1 ("10, 40, 160");\n  }',
                                                       '    index_1 ("10, 40");\n  }'))
    error = refused(tmp_path, capsys, "check", shorter)
    assert f"{RECEIVER}: 3 values do not fit its indices, which need 2" in error


def test_edit_that_leaves_a_table_off_its_indices_is_refused(tmp_path, capsys):
    # Removing a table's own index falls back to its template's, which is shorter here
    longer = tmp_path / "longer.lib"
    longer.write_text(TEXT.replace('index_1 ("10, 40, 160");\n          values ("0.71, 0.74, 0.79");',
                                   'index_1 ("10, 40, 160, 320");\n          values ("0.71, 0.74, 0.79, 0.8");'))
    assert main(["check", str(longer)]) == 0
    capsys.readouterr()
    output = tmp_path / "out.lib"
    assert main(["edit", str(longer), str(output), "--remove", f"{RECEIVER}/index_1"]) == 2
    error = capsys.readouterr().err
    assert f"{output} as edited:" in error and "4 values do not fit its indices, which need 3" in error
    assert not output.exists()


# BYTES THAT ARE NOT UTF-8

def with_byte(text, where):
    data = text.encode()
    return data.replace(where.encode(), where.encode().replace(b"#", b"\xa5"), 1)


@pytest.mark.parametrize("verb", ["edit", "format", "subset", "scale"])
def test_byte_in_a_comment_is_written_back_unchanged(tmp_path, verb):
    source = tmp_path / "comment.lib"
    text = TEXT.replace("    area : 0.125;\n", "    area : 0.125;\n    /* drawn by# hand */\n", 1)
    source.write_bytes(with_byte(text, "by#"))
    assert main(["check", str(source)]) == 0
    assert main(verbs(str(source), tmp_path)[verb]) == 0
    written = (tmp_path / "out.lib").read_bytes()
    assert written.count(b"\xa5") == 1 and b"/* drawn by\xa5 hand */" in written


def test_byte_in_the_leading_comment_is_kept(tmp_path):
    source = tmp_path / "leading.lib"
    source.write_bytes(with_byte(TEXT.replace("Made-up", "Made#up"), "Made#up"))
    assert main(["subset", str(source), str(tmp_path / "out.lib"), "--cell", "latch_a"]) == 0
    assert (tmp_path / "out.lib").read_bytes().startswith(b"/* Made\xa5up library")


PLACES = {
    "word": ("area : 0.125;", "area : 0.1#25;"),
    "string": ('function : "A";', 'function : "A#";'),
    "between tokens": ("    area : 0.25;\n", "    area : 0.25;\n  #\n"),
}


@pytest.mark.parametrize("place", PLACES)
def test_byte_outside_comments_fails_naming_its_line(place):
    old, new = PLACES[place]
    text = TEXT.replace(old, new, 1)
    data = with_byte(text, "#")
    with pytest.raises(LibertyError) as raised:
        parse(data.decode("utf-8", "surrogateescape"), "foreign.lib")
    assert str(raised.value) == (f"foreign.lib:{line_of(text, '#')}: byte 0xa5 is not UTF-8, "
                                 "which only a comment may hold")


@pytest.mark.parametrize("verb", VERBS)
def test_every_verb_names_the_line_of_the_byte(tmp_path, capsys, verb):
    source = tmp_path / "foreign.lib"
    source.write_bytes(with_byte(TEXT.replace("area : 0.125;", "area : 0.1#25;"), "#"))
    error = refused(tmp_path, capsys, verb, source)
    assert f"{source}:{line_of(TEXT, 'area : 0.125;')}: byte 0xa5 is not UTF-8" in error


# BYTE ORDER MARK

@pytest.mark.parametrize("verb", VERBS)
def test_every_verb_refuses_a_byte_order_mark_at_line_one(tmp_path, capsys, verb):
    source = tmp_path / "marked.lib"
    source.write_bytes(b"\xef\xbb\xbf" + TOOLKIT.read_bytes())
    error = refused(tmp_path, capsys, verb, source)
    assert f"{source}:1: byte order mark U+FEFF, which OpenSTA refuses too; save the file without it" in error


@pytest.mark.parametrize("old, new, line", [
    ("/* Made-up library for the toolkit tests; every table's corners differ */\n", "", 1),
    ("    area : 0.125;\n", "    area : 0.125;\n\ufeff", line_of(TEXT, "area : 0.125;") + 1),
])
def test_byte_order_mark_fails_at_its_own_line(old, new, line):
    text = TEXT.replace(old, new, 1)
    if not new:
        text = "\ufeff" + text
    with pytest.raises(LibertyError) as raised:
        parse(text, "marked.lib")
    assert str(raised.value).startswith(f"marked.lib:{line}: byte order mark U+FEFF")


def test_byte_order_mark_in_a_comment_or_string_is_kept():
    text = TEXT.replace("Made-up", "Made-up \ufeff").replace('function : "A";', 'function : "A\ufeff";')
    assert write(parse(text)).count("\ufeff") == 2


# CRASHES

def test_crash_in_diff_exits_2_not_1(capsys, monkeypatch):
    def broken(first, second):
        raise KeyError("made-up fault")

    monkeypatch.setattr(command, "differences", broken)
    assert main(["diff", str(TOOLKIT), str(TOOLKIT)]) == 2
    error = capsys.readouterr().err
    assert "KeyError: 'made-up fault'" in error and "recap liberty diff: error: the run failed unexpectedly" in error


# NUMBERS OUT OF RANGE

def with_value(value, old="14.25"):
    assert RISE.count(old) == 1
    return TEXT.replace(RISE, RISE.replace(old, value))


@pytest.mark.parametrize("verb", VERBS)
def test_every_verb_refuses_a_number_out_of_range_at_its_line(tmp_path, capsys, verb):
    source = tmp_path / "huge.lib"
    source.write_text(with_value("1e400"))
    error = refused(tmp_path, capsys, verb, source)
    assert f"{source}:{line_of(TEXT, RISE)}: 1e400 is out of the range of a double-precision number" in error


def test_diff_of_two_numbers_out_of_range_is_refused_not_equal(tmp_path, capsys):
    first, second = tmp_path / "first.lib", tmp_path / "second.lib"
    first.write_text(with_value("1e400"))
    second.write_text(with_value("1e401"))
    assert main(["diff", str(first), str(second)]) == 2
    assert f"{first}:{line_of(TEXT, RISE)}: 1e400 is out of the range" in capsys.readouterr().err


# Each limit of a double, with the nearest spelling on either side
RANGE = {
    "largest": ("1.7976931348623157e308", True),
    "just past the largest": ("1.8e308", False),
    "negative past the largest": ("-1.8e308", False),
    "smallest": ("5e-324", True),
    "rounding to zero": ("2e-324", False),
    "far below the smallest": ("1e-400", False),
    "zero with a long exponent": ("0e999", True),
    "four-digit exponent": ("1e0400", False),
    "long mantissa": ("1" + "0" * 309, False),
    "long mantissa in range": ("1" + "0" * 300, True),
    "long fraction": ("0." + "0" * 330 + "1", False),
    "long mantissa with a short exponent": ("1" + "0" * 210 + "e99", False),
    "long mantissa with a short exponent in range": ("1" + "0" * 199 + "e99", True),
    "long fraction with a short exponent": ("0." + "0" * 230 + "1e-99", False),
}


@pytest.mark.parametrize("case", RANGE)
def test_number_range_ends_at_a_double(case):
    value, kept = RANGE[case]
    text = with_value(value)
    if kept:
        parse(text)
        return
    with pytest.raises(LibertyError) as raised:
        parse(text, "range.lib")
    assert str(raised.value) == (f"range.lib:{line_of(TEXT, RISE)}: {value} is out of the range of a "
                                 "double-precision number")


@pytest.mark.parametrize("old, new", [("area : 0.125;", "area : 1e400;"), ("index_1 (\"10, 40\");",
                                                                           "index_1 (\"10, 1e400\");")])
def test_number_out_of_range_outside_a_table_fails_too(old, new):
    text = TEXT.replace(old, new, 1)
    with pytest.raises(LibertyError, match=f"range.lib:{line_of(TEXT, old)}: 1e400 is out of the range"):
        parse(text, "range.lib")


@pytest.mark.parametrize("old, new", [("Made-up", "Made-up 1e400"), ("cell (buf_a)", "cell (buf_1e400)")])
def test_number_out_of_range_in_a_comment_or_a_name_passes(old, new):
    parse(TEXT.replace(old, new, 1))


def test_scale_refuses_a_value_it_would_take_out_of_range(tmp_path, capsys):
    source = tmp_path / "large.lib"
    source.write_text(with_value("1e306"))
    output = tmp_path / "out.lib"
    assert main(["scale", str(source), str(output), "--time", "fs"]) == 2
    error = capsys.readouterr().err
    assert f"{source}:{line_of(TEXT, RISE)}: " in error
    assert "1e306 becomes 1e+309, out of the range of a double-precision number" in error
    assert not output.exists()


@pytest.mark.parametrize("value", ["1e400", "nan", "inf"])
def test_edit_refuses_a_table_value_out_of_range(tmp_path, capsys, value):
    output = tmp_path / "out.lib"
    assert main(["edit", str(TOOLKIT), str(output), "--set", f"{DELAY}=1, 2, 3; 4, {value}, 6"]) == 2
    assert f"table value '{value}' is not a number in range" in capsys.readouterr().err
    assert not output.exists()
