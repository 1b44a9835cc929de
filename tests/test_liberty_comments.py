from pathlib import Path

import pytest

from recap.liberty import (Attribute, Comment, Document, Group, merge, parse, read, remove, set_value, subset, write,
                           write_file)
from recap.liberty.command import main

COMMENTED = Path(__file__).parent / "cases" / "liberty" / "commented.lib"
TEXT = COMMENTED.read_text()
CELLS = ["inv_a", "buf_b", "nand_d", "div_c"]
INLINE = ["    area : 0.125; /* two tracks */\n", '      function : "!A"; /* inverting */\n',
          "  cell (div_c) { /* the divider */\n", "      invert : true; /* inverted duty cycle */\n",
          "} /* end of the library */\n"]


# A cell's text with the comment lines above it
def block(name):
    end = TEXT.index("\n  }\n", TEXT.index(f"  cell ({name}) {{")) + len("\n  }\n")
    start = TEXT.rindex("\n  cell (", 0, end) + 1
    while TEXT[:start - 1].rsplit("\n", 1)[-1].startswith("  /*"):
        start = TEXT.rindex("\n", 0, start - 1) + 1
    return TEXT[start:end]


# The case with the named cells in the order given, and its header and tail as they are
def assembled(names):
    first, last = block(CELLS[0]), block(CELLS[-1])
    return TEXT[:TEXT.index(first)] + "".join(block(name) for name in names) + TEXT[TEXT.index(last) + len(last):]


def timing_comments(text):
    lines = text.splitlines()
    return {lines[index + 1].split('"')[1]: lines[index - 1].strip()
            for index, line in enumerate(lines) if line.strip() == "timing () {"}


def halves(tmp_path):
    paths = [tmp_path / "first.lib", tmp_path / "second.lib"]
    for path, names in zip(paths, (CELLS[:2], CELLS[2:])):
        write_file(subset(read(COMMENTED), names), path)
    return paths


def test_case_blocks_cover_the_cells_with_unequal_comments():
    assert [block(name).splitlines()[0] for name in CELLS] == [
        "  /* an inverter of two tracks */", "  /* a buffer */", "  /* a two-input nand */",
        "  /* a divider whose output clock is inverted */"]
    assert assembled(CELLS) == TEXT


# MERGE

def test_merge_of_one_file_keeps_each_comment_above_its_cell(tmp_path):
    output = tmp_path / "merged.lib"
    assert main(["merge", str(output), str(COMMENTED)]) == 0
    assert output.read_text() == TEXT


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["forward", "backward"])
def test_merge_in_either_order_keeps_each_comment_above_its_cell(tmp_path, order):
    paths = halves(tmp_path)
    output = tmp_path / "merged.lib"
    assert main(["merge", str(output), *(str(paths[index]) for index in order)]) == 0
    names = CELLS if order == (0, 1) else CELLS[2:] + CELLS[:2]
    assert output.read_text() == assembled(names)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["forward", "backward"])
def test_split_cell_brings_the_comment_of_each_timing_group_in_either_order(order):
    parts = [read(COMMENTED), read(COMMENTED)]
    remove(parts[0], "cell(nand_d)/pin(Y)/timing(related_pin=B)")
    remove(parts[1], "cell(nand_d)/pin(Y)/timing(related_pin=A)")
    ordered = [subset(parts[index], ["nand_d"]) for index in order]
    written = write(merge(ordered, ["one.lib", "two.lib"]))
    assert timing_comments(written) == {"A": "/* from A */", "B": "/* from B, the slower input */"}
    assert written.count("/* from A */") == 1 and written.count("/* from B, the slower input */") == 1
    if order == (0, 1):
        assert written == assembled(["nand_d"])


# SUBSET

@pytest.mark.parametrize("names", [["inv_a"], ["buf_b"], ["div_c"], ["buf_b", "div_c"]], ids="+".join)
def test_subset_drops_the_comments_of_the_dropped_cells(tmp_path, names):
    output = tmp_path / "kept.lib"
    assert main(["subset", str(COMMENTED), str(output), *(word for name in names for word in ("--cell", name))]) == 0
    assert output.read_text() == assembled(names)


def test_subset_of_pins_drops_the_comment_of_a_dropped_pin(tmp_path):
    output = tmp_path / "kept.lib"
    assert main(["subset", str(COMMENTED), str(output), "--cell", "buf_b", "--pin", "A"]) == 0
    output_pin = TEXT[TEXT.index("    /* the output */\n"):TEXT.index("  /* a two-input nand */")]
    assert output_pin.endswith("    }\n  }\n")
    assert output.read_text() == assembled(["buf_b"]).replace(output_pin, "  }\n")


# EDIT

def test_edit_removing_a_group_takes_the_comment_above_it(tmp_path):
    output = tmp_path / "edited.lib"
    assert main(["edit", str(COMMENTED), str(output), "--remove", "cell(nand_d)/pin(Y)/timing(related_pin=A)"]) == 0
    group = TEXT[TEXT.index("      /* from A */\n"):TEXT.index("      /* from B, the slower input */\n")]
    assert output.read_text() == TEXT.replace(group, "")


def test_edit_adding_an_attribute_puts_it_above_the_comment_of_the_first_group(tmp_path):
    output = tmp_path / "edited.lib"
    assert main(["edit", str(COMMENTED), str(output), "--set", "cell(inv_a)/dont_use=true"]) == 0
    above = "    /* the input of the inverter */\n"
    assert output.read_text() == TEXT.replace(above, "    dont_use : true;\n" + above)


def test_removing_an_attribute_takes_the_comment_at_the_end_of_its_line():
    document = read(COMMENTED)
    cell = document.library.group("cell", "inv_a")
    assert cell.remove("area") == 1
    assert "/* two tracks */" not in write(document)
    assert write(document) == TEXT.replace(INLINE[0], "")


# COMMENTS AT THE END OF A LINE

def test_comment_at_the_end_of_a_line_is_written_there():
    text = ("library (x) {\n  cell (c) {\n    generated_clock (g) {\n      invert : true; /* inverted duty cycle */\n"
            "    }\n  }\n}\n")
    assert write(parse(text)) == text


@pytest.mark.parametrize("arguments", [
    ["format", "{source}", "{output}"],
    ["edit", "{source}", "{output}", "--set", "cell(div_c)/area=0.75"],
    ["subset", "{source}", "{output}", "--cell", "inv_a", "--cell", "div_c"],
    ["merge", "{output}", "{source}"],
    ["scale", "{source}", "{output}", "--time", "ns"],
], ids=lambda arguments: arguments[0])
def test_every_writing_verb_keeps_comments_at_the_ends_of_their_lines(tmp_path, arguments):
    output = tmp_path / "out.lib"
    assert main([part.format(source=COMMENTED, output=output) for part in arguments]) == 0
    written = output.read_text()
    assert all(written.count(line) == 1 for line in INLINE)


def test_comment_after_a_line_comment_goes_on_a_line_of_its_own():
    # Appended to the line of a // comment it would be read as part of that comment
    library = Group("library", ["x"], [Attribute("area", "1"), Comment("// one", inline=True),
                                       Comment("/* two */", inline=True), Attribute("size", "2")])
    written = write(Document(library))
    assert written == "library (x) {\n  area : 1; // one\n  /* two */\n  size : 2;\n}\n"
    assert parse(written).library.items == [Attribute("area", "1"), Comment("// one", inline=True),
                                            Comment("/* two */"), Attribute("size", "2")]


def test_comments_after_an_opening_brace_stay_with_their_group_when_its_first_statement_goes():
    text = "library (x) {\n  cell (c) { /* kept */\n    /* dropped */\n    area : 1;\n    size : 2;\n  }\n}\n"
    document = parse(text)
    remove(document, "cell(c)/area")
    assert write(document) == "library (x) {\n  cell (c) { /* kept */\n    size : 2;\n  }\n}\n"


def test_new_attribute_goes_above_the_comments_at_the_end_of_a_group():
    document = parse("library (x) {\n  cell (c) {\n    area : 1; /* of the area */\n    /* last */\n  }\n}\n")
    set_value(document, "cell(c)/size", "2")
    assert write(document) == ("library (x) {\n  cell (c) {\n    area : 1; /* of the area */\n    size : 2;\n"
                               "    /* last */\n  }\n}\n")
