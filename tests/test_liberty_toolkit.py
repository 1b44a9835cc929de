import copy
from pathlib import Path

import pytest
from liberty_verbs import verbs

from recap.liberty import (LibertyError, differences, parse, read, remove, resolve, set_value, show, subset,
                           write)
from recap.liberty.command import main
from recap.liberty.path import expression, parse_path, split_assignment

CASES = Path(__file__).parent / "cases" / "liberty"
TOOLKIT = CASES / "toolkit.lib"
BUFFER_RISE = "cell(buf_a)/pin(Y)/timing(related_pin=A)/cell_rise"
LATCH_D = "cell(latch_a)/pin(Q)/timing(related_pin=D,timing_type=combinational,when=G)"


@pytest.fixture
def toolkit():
    return read(TOOLKIT)


# PATHS

def test_path_segments_keep_keys_and_arguments():
    segments = parse_path("cell(DFFASRHQNx1_ASAP7_75t_R)/pin(QN)/"
                          "timing(related_pin=SETN,timing_type=clear,when=(CLK * RESETN))/cell_fall")
    assert [segment.name for segment in segments] == ["cell", "pin", "timing", "cell_fall"]
    assert segments[0].args == ["DFFASRHQNx1_ASAP7_75t_R"]
    assert segments[2].keys == {"related_pin": "SETN", "timing_type": "clear", "when": "(CLK * RESETN)"}
    assert segments[3].args == [] and segments[3].keys == {}


@pytest.mark.parametrize("text", ["cell(a", "cell(a))/pin(b)", "cell(a)/9pin", 'cell("a)'])
def test_garbled_path_fails_naming_it(text):
    with pytest.raises(LibertyError) as raised:
        parse_path(text)
    assert repr(text) in str(raised.value)


@pytest.mark.parametrize("first, second", [("(CLK * RESETN)", "CLK*RESETN"), ("((!CLK) * D)", " (!CLK)*D ")])
def test_expressions_match_without_spacing_or_outer_parentheses(first, second):
    assert expression(first) == expression(second)


def test_parentheses_that_do_not_enclose_are_kept():
    assert expression("(A) * (B)") == "(A)*(B)"


def test_assignment_splits_outside_keys():
    path, value = split_assignment(f"{BUFFER_RISE}=1, 2, 3; 4, 5, 6")
    assert path == BUFFER_RISE and value == "1, 2, 3; 4, 5, 6"
    with pytest.raises(LibertyError, match="PATH=VALUE"):
        split_assignment("cell(buf_a)/pin(Y)/timing(related_pin=A)")


def test_when_key_picks_one_of_two_groups(toolkit):
    assert "21.5 24.25 35.5" in show(toolkit, f"{LATCH_D}/cell_rise")
    assert "31.5 34.25 45.5" in show(toolkit, "cell(latch_a)/pin(Q)/timing(related_pin=G)/cell_rise")


def test_empty_key_matches_group_without_it(toolkit):
    assert "31.5" in show(toolkit, "cell(latch_a)/pin(Q)/timing(when=)/cell_rise")


def test_path_matching_several_groups_lists_them(toolkit):
    with pytest.raises(LibertyError) as raised:
        show(toolkit, "cell(latch_a)/pin(Q)/timing()/cell_rise")
    message = str(raised.value)
    assert "2 groups match timing()" in message
    assert "timing(related_pin=D,timing_type=combinational,timing_sense=positive_unate,when=G)" in message
    assert "timing(related_pin=G,timing_type=rising_edge,timing_sense=non_unate)" in message


def test_path_matching_nothing_lists_candidates(toolkit):
    with pytest.raises(LibertyError) as raised:
        show(toolkit, "cell(latch_a)/pin(QN)/function")
    assert "no group pin(QN)" in str(raised.value)
    assert "candidates: pin(D); pin(G); pin(Q)" in str(raised.value)


# GET

def test_get_prints_attribute_and_complex(toolkit):
    assert show(toolkit, "cell(buf_a)/pin(A)/capacitance") == "capacitance : 0.8125"
    assert show(toolkit, "cell(buf_a)/pin(A)/rise_capacitance_range") == "rise_capacitance_range (0.6875, 0.8)"
    assert show(toolkit, "time_unit") == 'time_unit : "1ps"'


def test_get_prints_table_with_indices_from_group(toolkit):
    assert show(toolkit, BUFFER_RISE).splitlines() == [
        "index_1: 10 40", "index_2: 1 4 16", "values:", "11.5 14.25 25.5", "15.75 18.5 30.125"]


def test_get_prints_one_dimensional_table(toolkit):
    assert show(toolkit, "cell(buf_a)/pin(A)/receiver_capacitance/receiver_capacitance2_fall").splitlines() == [
        "index_1: 10 40 160", "values:", "0.79 0.82 0.86"]


def test_get_of_absent_attribute_fails(toolkit):
    with pytest.raises(LibertyError, match="no cell\\(buf_a\\)/pin\\(A\\)/max_capacitance"):
        show(toolkit, "cell(buf_a)/pin(A)/max_capacitance")


# EDIT

def test_set_attribute_changes_that_value_only(toolkit):
    edited = copy.deepcopy(toolkit)
    set_value(edited, "cell(buf_a)/pin(A)/capacitance", "0.9")
    assert show(edited, "cell(buf_a)/pin(A)/capacitance") == "capacitance : 0.9"
    assert differences(toolkit, edited) == ["library/cell(buf_a)/pin(A): capacitance 0.8125 != 0.9"]


def test_set_keeps_quoting(toolkit):
    set_value(toolkit, "cell(latch_a)/pin(Q)/function", "!IQN")
    assert show(toolkit, "cell(latch_a)/pin(Q)/function") == 'function : "!IQN"'


def test_set_new_attribute_adds_it_before_groups(toolkit):
    set_value(toolkit, "cell(buf_a)/pin(A)/fanout_load", "1")
    pin = toolkit.library.group("cell", "buf_a").group("pin", "A")
    names = [getattr(item, "name", None) for item in pin.items]
    assert names.index("fanout_load") < names.index("receiver_capacitance")


def test_set_table_fits_indices(toolkit):
    edited = copy.deepcopy(toolkit)
    set_value(edited, f"{LATCH_D}/cell_fall", "1, 2, 3; 4, 5, 6")
    assert show(edited, f"{LATCH_D}/cell_fall").splitlines()[-2:] == ["1 2 3", "4 5 6"]
    found = differences(toolkit, edited)
    assert len(found) == 6 and all("cell_fall(delay_2x3): values[" in line for line in found)
    assert "/timing(related_pin=G" not in "".join(found)


@pytest.mark.parametrize("values", ["1, 2, 3", "1, 2; 3, 4", "1, 2, 3; 4, 5, 6; 7, 8, 9", "1, 2, 3; 4, 5, x"])
def test_set_table_that_does_not_fit_fails(toolkit, values):
    with pytest.raises(LibertyError):
        set_value(toolkit, BUFFER_RISE, values)


def test_set_index_alone_fails(toolkit):
    with pytest.raises(LibertyError, match="index is not edited alone"):
        set_value(toolkit, f"{BUFFER_RISE}/index_1", "5, 50")


def test_set_value_that_is_not_liberty_fails(toolkit):
    with pytest.raises(LibertyError, match="not a Liberty value"):
        set_value(toolkit, "cell(buf_a)/area", "1; area : 2")


def test_remove_table_and_attribute(toolkit):
    edited = copy.deepcopy(toolkit)
    remove(edited, f"{LATCH_D}/fall_transition")
    remove(edited, "cell(buf_a)/pin(A)/fall_capacitance_range")
    assert sorted(differences(toolkit, edited)) == sorted([
        "library/cell(buf_a)/pin(A): fall_capacitance_range only in first",
        "library/cell(latch_a)/pin(Q)/timing(related_pin=D, timing_type=combinational, timing_sense=positive_unate, "
        "when=G): fall_transition(delay_2x3) only in first"])


def test_remove_of_absent_item_fails(toolkit):
    with pytest.raises(LibertyError, match="no max_capacitance to remove"):
        remove(toolkit, "cell(buf_a)/pin(A)/max_capacitance")


def test_edit_command_applies_in_order_and_writes_once(tmp_path):
    output = tmp_path / "edited.lib"
    assert main(["edit", str(TOOLKIT), str(output), "--set", "cell(buf_a)/area=0.5",
                 "--remove", "cell(buf_a)/area", "--set", "cell(buf_a)/area=0.75"]) == 0
    assert show(read(output), "cell(buf_a)/area") == "area : 0.75"


def test_failed_edit_leaves_no_output(tmp_path, capsys):
    output = tmp_path / "edited.lib"
    assert main(["edit", str(TOOLKIT), str(output), "--set", "cell(buf_a)/area=0.5",
                 "--set", "cell(nocell)/area=1"]) == 2
    assert "no group cell(nocell)" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


# SUBSET

def test_subset_keeps_named_cell_as_it_was(toolkit):
    kept = subset(toolkit, ["latch_a"])
    assert [group.args for group in kept.library.groups("cell")] == [["latch_a"]]
    again = copy.deepcopy(toolkit)
    again.library.items.remove(again.library.group("cell", "buf_a"))
    assert differences(again, kept) == []


def test_subset_keeps_cells_in_library_order(toolkit):
    kept = subset(toolkit, ["latch_a", "buf_a"])
    assert [group.args[0] for group in kept.library.groups("cell")] == ["buf_a", "latch_a"]


def test_subset_of_pins_refuses_names_of_dropped_pins(toolkit):
    with pytest.raises(LibertyError) as raised:
        subset(toolkit, ["latch_a"], ["D", "Q"])
    message = str(raised.value)
    assert "cell(latch_a)/latch(IQ, IQN) names G" in message.replace("latch(IQ,IQN)", "latch(IQ, IQN)")
    assert "timing(related_pin=G" in message


def test_subset_of_pins_keeps_independent_pins(toolkit):
    kept = subset(toolkit, ["buf_a"], ["A"])
    cell = kept.library.group("cell", "buf_a")
    assert [group.args[0] for group in cell.groups("pin")] == ["A"]
    assert cell.groups("pg_pin") and cell.groups("leakage_power")


@pytest.mark.parametrize("cells, pins, words", [
    (["latch_b"], None, "no cell latch_b; nearest: latch_a"),
    (["latch_a"], ["QN"], "no pin QN; nearest: Q"),
    ([], None, "at least one cell"),
])
def test_subset_of_unknown_names_fails(toolkit, cells, pins, words):
    with pytest.raises(LibertyError, match=words):
        subset(toolkit, cells, pins)


# VERBS ON FILES

def test_check_prints_counts(capsys):
    assert main(["check", str(TOOLKIT)]) == 0
    assert capsys.readouterr().out == "2 cells, 9 pins, 4 timing groups, 20 tables\n"


def test_check_finds_a_writer_that_loses_a_value(capsys, monkeypatch):
    from recap.liberty import command

    def lossy(document):
        return write(document).replace("area : 0.125;", "")

    monkeypatch.setattr(command, "write", lossy)
    assert main(["check", str(TOOLKIT)]) == 1
    assert "area only in first" in capsys.readouterr().out


def test_diff_in_both_orders(tmp_path, capsys):
    changed = tmp_path / "changed.lib"
    changed.write_text(TOOLKIT.read_text().replace("area : 0.25;", "area : 0.3;"))
    assert main(["diff", str(TOOLKIT), str(changed)]) == 1
    assert capsys.readouterr().out == "library/cell(latch_a): area 0.25 != 0.3\n"
    assert main(["diff", str(changed), str(TOOLKIT)]) == 1
    assert capsys.readouterr().out == "library/cell(latch_a): area 0.3 != 0.25\n"
    assert main(["diff", str(TOOLKIT), str(TOOLKIT)]) == 0


GARBLED = "library (toolkit) {\n  cell (a) {\n    area 1;\n  }\n}\n"


@pytest.mark.parametrize("verb", ["check", "diff", "get", "edit", "format", "subset", "merge", "scale"])
def test_missing_file_fails_naming_it(tmp_path, capsys, verb):
    missing = tmp_path / "missing.lib"
    assert main(verbs(str(missing), tmp_path)[verb]) == 2
    assert f"{missing}: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


@pytest.mark.parametrize("verb", ["check", "diff", "get", "edit", "format", "subset", "merge", "scale"])
def test_garbled_file_fails_naming_file_and_line(tmp_path, capsys, verb):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(GARBLED)
    assert main(verbs(str(garbled), tmp_path)[verb]) == 2
    assert f"{garbled}:3: unexpected '1'" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


@pytest.mark.parametrize("verb, arguments", [
    ("get", ["get", str(TOOLKIT), "cell(buf_b)/area"]),
    ("edit", ["edit", str(TOOLKIT), "OUT", "--remove", "cell(buf_b)/area"]),
])
def test_bad_path_fails_naming_it(tmp_path, capsys, verb, arguments):
    arguments = [str(tmp_path / "out.lib") if word == "OUT" else word for word in arguments]
    assert main(arguments) == 2
    assert "no group cell(buf_b); candidates: cell(buf_a); cell(latch_a)" in capsys.readouterr().err
    assert not (tmp_path / "out.lib").exists()


def test_gzip_is_read_and_written(tmp_path):
    import gzip
    packed = tmp_path / "toolkit.lib.gz"
    packed.write_bytes(gzip.compress(TOOLKIT.read_bytes()))
    output = tmp_path / "kept.lib.gz"
    assert main(["subset", str(packed), str(output), "--cell", "buf_a"]) == 0
    assert parse(gzip.decompress(output.read_bytes()).decode()).library.group("cell", "buf_a")
    assert resolve(read(output), "cell(buf_a)/area").item.value == "0.125"


def test_bench_prints_three_times_two_ratios_and_the_warnings_of_sta(capsys):
    assert main(["bench", str(TOOLKIT), "--repeats", "1"]) == 0
    captured = capsys.readouterr()
    names = [line.split(" = ")[0] for line in captured.out.splitlines()]
    assert names == ["ours_s", "liberty_parser_s", "opensta_s", "liberty_parser_ratio", "opensta_ratio",
                     "opensta_warnings"]
    assert "opensta_warnings = 0\n" in captured.out and captured.err == ""
