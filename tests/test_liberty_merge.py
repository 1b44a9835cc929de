import copy
import importlib.util
from pathlib import Path

import pytest

from recap.kit import Kit
from recap.libgen import FILE_LIMIT
from recap.liberty import LibertyError, differences, merge, read, subset, write_file
from recap.liberty.command import main

CASES = Path(__file__).parent / "cases" / "liberty"
TOOLKIT = CASES / "toolkit.lib"
WIDE = CASES / "wide.lib"


@pytest.fixture
def toolkit():
    return read(TOOLKIT)


def cells(document):
    return [group.args[0] for group in document.library.groups("cell")]


def timing_of(document, cell, pin):
    return document.library.group("cell", cell).group("pin", pin).groups("timing")


def split_latch(toolkit):
    # The D to Q group and the setup group in one file, the G to Q group in the other
    first, second = subset(toolkit, ["latch_a"]), subset(toolkit, ["latch_a"])
    q_first, q_second = (document.library.group("cell", "latch_a").group("pin", "Q") for document in (first, second))
    g_group = q_first.groups("timing")[1]
    q_first.items.remove(g_group)
    q_second.items.remove(q_second.groups("timing")[0])
    d_second = second.library.group("cell", "latch_a").group("pin", "D")
    d_second.items.remove(d_second.groups("timing")[0])
    return first, second


# CELLS OF SEVERAL FILES

def test_two_cells_give_the_library_in_either_order(toolkit):
    buffer, latch = subset(toolkit, ["buf_a"]), subset(toolkit, ["latch_a"])
    forward = merge([buffer, latch], ["buffer.lib", "latch.lib"])
    backward = merge([latch, buffer], ["latch.lib", "buffer.lib"])
    assert cells(forward) == ["buf_a", "latch_a"] and cells(backward) == ["latch_a", "buf_a"]
    assert differences(forward, toolkit) == [] and differences(backward, toolkit) == []


def test_split_cell_is_joined_in_either_order(toolkit):
    first, second = split_latch(toolkit)
    original = subset(toolkit, ["latch_a"])
    for documents in ([first, second], [second, first]):
        joined = merge(documents, ["one.lib", "two.lib"])
        assert cells(joined) == ["latch_a"]
        assert len(timing_of(joined, "latch_a", "Q")) == 2
        assert differences(joined, original) == []


def test_timing_group_in_both_files_fails_naming_its_key(toolkit):
    first, second = split_latch(toolkit)
    shared = copy.deepcopy(timing_of(first, "latch_a", "Q")[0])
    second.library.group("cell", "latch_a").group("pin", "Q").items.append(shared)
    for documents, sources in (([first, second], ["one.lib", "two.lib"]), ([second, first], ["two.lib", "one.lib"])):
        with pytest.raises(LibertyError) as raised:
            merge(documents, sources)
        message = str(raised.value)
        assert "pin(Q)/timing(related_pin=D,timing_type=combinational,timing_sense=positive_unate,when=G)" in message
        assert "carried by both one.lib and two.lib" in message.replace("two.lib and one.lib", "one.lib and two.lib")


def test_when_spelled_otherwise_is_the_same_group(toolkit):
    first, second = split_latch(toolkit)
    shared = copy.deepcopy(timing_of(first, "latch_a", "Q")[0])
    shared.set("when", '"( G )"')
    second.library.group("cell", "latch_a").group("pin", "Q").items.append(shared)
    with pytest.raises(LibertyError, match="carried by both"):
        merge([first, second], ["one.lib", "two.lib"])


@pytest.mark.parametrize("where", ["cell", "pin"])
def test_split_cell_with_differing_attribute_fails_naming_it(toolkit, where):
    first, second = split_latch(toolkit)
    cell = second.library.group("cell", "latch_a")
    (cell if where == "cell" else cell.group("pin", "G")).set("area" if where == "cell" else "capacitance", "0.3")
    for documents in ([first, second], [second, first]):
        with pytest.raises(LibertyError) as raised:
            merge(documents, ["one.lib", "two.lib"])
        assert "cell(latch_a) differs" in str(raised.value)
        assert ("area" if where == "cell" else "pin(G): capacitance") in str(raised.value)


# HEADERS

@pytest.mark.parametrize("attribute, changed", [("nom_voltage", "0.75"), ("slew_lower_threshold_pct_rise", "20")])
def test_differing_header_fails_naming_attribute(toolkit, attribute, changed):
    buffer, latch = subset(toolkit, ["buf_a"]), subset(toolkit, ["latch_a"])
    latch.library.set(attribute, changed)
    for documents in ([buffer, latch], [latch, buffer]):
        with pytest.raises(LibertyError, match=f"differs from that of .*{attribute}"):
            merge(documents, ["a.lib", "b.lib"])


def test_header_attribute_in_one_file_only_fails_naming_it(toolkit):
    buffer, latch = subset(toolkit, ["buf_a"]), subset(toolkit, ["latch_a"])
    assert latch.library.remove("nom_temperature") == 1
    with pytest.raises(LibertyError, match="nom_temperature only in first"):
        merge([buffer, latch], ["a.lib", "b.lib"])


def test_library_names_must_agree_unless_one_is_given(toolkit):
    buffer, latch = subset(toolkit, ["buf_a"]), subset(toolkit, ["latch_a"])
    latch.library.args = ["other"]
    with pytest.raises(LibertyError, match="arguments"):
        merge([buffer, latch], ["a.lib", "b.lib"])
    assert merge([buffer, latch], ["a.lib", "b.lib"], name="joined").library.args == ["joined"]


# SIZES AND FILES

def test_wide_library_is_its_generator_output():
    spec = importlib.util.spec_from_file_location("wide", CASES / "wide.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert WIDE.read_text() == generator.text()


@pytest.mark.parametrize("library", [WIDE, Kit().liberty], ids=["wide", "shipped"])
def test_halves_of_a_library_over_the_cell_file_limit_join_back(tmp_path, library):
    names = cells(read(library))
    halves = [tmp_path / "first.lib", tmp_path / "second.lib"]
    for half, kept in zip(halves, (names[:len(names) // 2], names[len(names) // 2:])):
        assert main(["subset", str(library), str(half), *[word for name in kept for word in ("--cell", name)]]) == 0
    assert all(half.stat().st_size > FILE_LIMIT for half in halves)
    joined = tmp_path / "joined.lib"
    assert main(["merge", str(joined), *map(str, halves)]) == 0
    assert main(["diff", str(library), str(joined)]) == 0
    assert cells(read(joined)) == names


def test_split_cell_files_join_through_the_command(tmp_path, toolkit):
    paths = [tmp_path / "one.lib", tmp_path / "two.lib"]
    for document, path in zip(split_latch(toolkit), paths):
        write_file(document, path)
    joined = tmp_path / "joined.lib"
    assert main(["merge", str(joined), *map(str, paths)]) == 0
    assert differences(read(joined), subset(toolkit, ["latch_a"])) == []


def test_nothing_to_merge_fails():
    with pytest.raises(LibertyError, match="nothing to merge"):
        merge([], [])


def test_merge_command_writes_nothing_on_failure(tmp_path, capsys, toolkit):
    first, second = split_latch(toolkit)
    second.library.group("cell", "latch_a").set("area", "0.3")
    write_file(first, tmp_path / "one.lib")
    write_file(second, tmp_path / "two.lib")
    output = tmp_path / "joined.lib"
    assert main(["merge", str(output), str(tmp_path / "one.lib"), str(tmp_path / "two.lib")]) == 2
    assert "area 0.25 != 0.3" in capsys.readouterr().err
    assert not output.exists()
