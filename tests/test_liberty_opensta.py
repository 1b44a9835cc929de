import os
from pathlib import Path

import pytest
from opensta import attempt, messages, report, run

from recap.liberty import differences, read, scale, show, subset, write_file
from recap.liberty.command import main

SHIPPED = Path(os.environ.get("FLOW_HOME", "")) / "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
CASES = Path(__file__).parent / "cases" / "liberty"
TOOLKIT = CASES / "toolkit.lib"
ONE_FLOP = CASES / "one_flop.v"
SETN_CLEAR = "cell(DFFASRHQNx1_ASAP7_75t_R)/pin(QN)/timing(related_pin=SETN,timing_type=clear,when=(CLK * RESETN))"
POWER_HEADING = "Group                    Internal"

# report_lib_cell prints capacitances and arcs but no time, so a relabelled time unit cannot change it
BLIND = {("time", "report_lib_cell")}


def cells_report(path):
    output = run("report_cells.tcl", lib=path)
    return messages(output, path), report(output)


def one_flop_reports(path):
    output = run("one_cell.tcl", lib=path, netlist=ONE_FLOP, top="one_flop")
    lines = report(output)
    if POWER_HEADING not in "\n".join(lines):
        raise AssertionError(f"sta printed no power report for {path}")
    split = next(index for index, line in enumerate(lines) if line.startswith(POWER_HEADING))
    delay, power = lines[:split], lines[split:]
    if not any("data arrival time" in line for line in delay):
        raise AssertionError(f"sta printed no timed path for {path}")
    return messages(output, path), {"delay": delay, "power": power}


def blocks(lines):
    found, name = {}, None
    for line in lines:
        if line.startswith("Cell "):
            name = line.split()[1]
        if name is not None:
            found.setdefault(name, []).append(line)
    return found


@pytest.fixture(scope="module")
def shipped():
    return cells_report(SHIPPED)


@pytest.fixture(scope="module")
def shipped_flop():
    return one_flop_reports(SHIPPED)


# ROUND TRIP

def test_shipped_library_reads_without_warning(shipped, shipped_flop):
    assert shipped[0] == [] and shipped_flop[0] == []
    assert len(blocks(shipped[1])) == 33


def test_round_trip_prints_the_same_for_every_cell(tmp_path, shipped, shipped_flop):
    rewritten = tmp_path / "rewritten.lib"
    write_file(read(SHIPPED), rewritten)
    assert differences(read(SHIPPED), read(rewritten)) == []
    assert cells_report(rewritten) == shipped
    assert one_flop_reports(rewritten) == shipped_flop


# EDIT

def test_edit_of_one_when_split_group_reads_and_touches_nothing_else(tmp_path):
    edited = tmp_path / "edited.lib"
    rows = "; ".join(", ".join(str(10 * row + column) for column in range(1, 8)) for row in range(1, 8))
    assert main(["edit", str(SHIPPED), str(edited), "--set", f"{SETN_CLEAR}/cell_fall={rows}",
                 "--set", "cell(DFFHQNx2_ASAP7_75t_R)/pin(CLK)/fall_capacitance_range=(0.3, 0.9)"]) == 0

    found = differences(read(SHIPPED), read(edited))
    table = [line for line in found if "timing_type=clear" in line]
    assert len(table) == 49 and all("when=(CLK * RESETN))/cell_fall(" in line for line in table)
    assert [line for line in found if line not in table] == [
        "library/cell(DFFHQNx2_ASAP7_75t_R)/pin(CLK): fall_capacitance_range[0] 0.351663 != 0.3",
        "library/cell(DFFHQNx2_ASAP7_75t_R)/pin(CLK): fall_capacitance_range[1] 0.474516 != 0.9"]

    warnings, lines = cells_report(edited)
    assert warnings == []
    assert [line for line in blocks(lines)["DFFHQNx2_ASAP7_75t_R"] if line.startswith(" CLK input")] == [
        " CLK input 0.30-0.90"]


# SUBSET

def test_subset_of_cells_reads_and_prints_as_the_original(tmp_path, shipped):
    kept = tmp_path / "kept.lib"
    cells = ["ICGx2_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R"]
    assert main(["subset", str(SHIPPED), str(kept), *[f"--cell={cell}" for cell in cells]]) == 0
    warnings, lines = cells_report(kept)
    assert warnings == []
    original = blocks(shipped[1])
    assert blocks(lines) == {cell: original[cell] for cell in ("DFFHQNx2_ASAP7_75t_R", "ICGx2_ASAP7_75t_R")}


def test_subset_of_pins_reads_without_warning(tmp_path):
    kept = tmp_path / "kept.lib"
    write_file(subset(read(TOOLKIT), ["buf_a"], ["A"]), kept)
    warnings, lines = cells_report(kept)
    assert warnings == [] and " A input 0.69-0.81" in lines


def test_subset_that_would_warn_is_refused(tmp_path, capsys):
    kept = tmp_path / "kept.lib"
    assert main(["subset", str(SHIPPED), str(kept), "--cell", "DFFHQNx2_ASAP7_75t_R", "--pin", "CLK"]) == 2
    assert "keep those pins too" in capsys.readouterr().err
    assert not kept.exists()


def test_comment_byte_that_is_not_utf8_survives_and_reads_as_the_original(tmp_path):
    source = tmp_path / "comment.lib"
    source.write_bytes(TOOLKIT.read_bytes().replace(b"Made-up", b"Made\xa5up"))
    written = tmp_path / "written.lib"
    assert main(["subset", str(source), str(written), "--cell", "buf_a", "--cell", "latch_a"]) == 0
    assert written.read_bytes().startswith(b"/* Made\xa5up library")
    original = cells_report(TOOLKIT)
    assert original[0] == [] and cells_report(source) == original and cells_report(written) == original


# MERGE

def test_merged_split_cell_reads_and_prints_as_the_original(tmp_path):
    from test_liberty_merge import split_latch
    toolkit = read(TOOLKIT)
    first, second = split_latch(toolkit)
    buffer = subset(toolkit, ["buf_a"])
    paths = [tmp_path / name for name in ("buffer.lib", "one.lib", "two.lib")]
    for document, path in zip((buffer, first, second), paths):
        write_file(document, path)
    merged = tmp_path / "merged.lib"
    assert main(["merge", str(merged), *map(str, paths)]) == 0
    assert cells_report(merged) == cells_report(TOOLKIT)


# SCALE

@pytest.fixture(scope="module")
def scaled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("scaled")
    there, back = folder / "pf_ns.lib", folder / "back.lib"
    assert main(["scale", str(SHIPPED), str(there), "--capacitance", "pf", "--time", "ns"]) == 0
    assert main(["scale", str(there), str(back), "--capacitance", "ff", "--time", "ps"]) == 0
    return there, back


def test_scaled_copy_prints_the_same(scaled, shipped, shipped_flop):
    there, _ = scaled
    assert cells_report(there) == shipped
    assert one_flop_reports(there) == shipped_flop


def test_there_and_back_is_the_original(scaled):
    _, back = scaled
    assert differences(read(SHIPPED), read(back)) == []
    assert main(["diff", "--normalise", str(SHIPPED), str(scaled[0])]) == 0


@pytest.fixture(scope="module")
def relabelled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("relabelled")
    text = SHIPPED.read_text()
    found = {}
    for unit, old, new in (("capacitance", "capacitive_load_unit (1,ff);", "capacitive_load_unit (1,pf);"),
                           ("time", 'time_unit : "1ps";', 'time_unit : "1ns";')):
        assert text.count(old) == 1
        path = folder / f"{unit}.lib"
        path.write_text(text.replace(old, new))
        found[unit] = path
    return found


@pytest.mark.parametrize("unit", ["capacitance", "time"])
@pytest.mark.parametrize("part", ["report_lib_cell", "delay", "power"])
def test_relabel_without_conversion_changes_each_report(relabelled, shipped, shipped_flop, unit, part):
    path = relabelled[unit]
    if part == "report_lib_cell":
        changed = cells_report(path)[1] != shipped[1]
    else:
        changed = one_flop_reports(path)[1][part] != shipped_flop[1][part]
    assert changed != ((unit, part) in BLIND)


@pytest.mark.parametrize("unit", ["capacitance", "time"])
def test_relabel_without_conversion_fails_the_normalised_diff(relabelled, unit):
    assert main(["diff", "--normalise", str(SHIPPED), str(relabelled[unit])]) == 1


# COMMITTED LIBRARY

def test_committed_picofarad_copy_is_the_scaled_library_and_reads_without_warning():
    # signoff's rebuilt check ties each committed file to the one a fresh build writes
    folder = Path(__file__).resolve().parent.parent / "liberty"
    library, picofarad = folder / "recap_asap7_seq_R_TT.lib", folder / "recap_asap7_seq_R_TT_pf.lib"
    assert differences(scale(read(library), capacitance="pf", time="ns"), read(picofarad)) == []
    warnings, lines = cells_report(picofarad)
    assert warnings == []
    assert lines == cells_report(library)[1]


def test_edit_of_one_value_in_a_written_when_split_group_touches_nothing_else(tmp_path):
    # Four SETN preset groups of the written asynchronous flop differ only in when; one value of one goes
    group = ("cell(DFFASRHQNx1_ASAP7_75t_R)/pin(QN)/"
             "timing(related_pin=SETN,timing_type=preset,when=(CLK * !RESETN))/receiver_capacitance1_rise")
    written = Path(__file__).parent.parent / "liberty" / "recap_asap7_seq_R_TT.lib"
    lines = show(read(written), group).splitlines()
    rows = [line.split() for line in lines[lines.index("values:") + 1:]]
    old = rows[2][3]
    rows[2][3] = "9.875"
    edited = tmp_path / "edited.lib"
    assert main(["edit", str(written), str(edited), "--set",
                 f"{group}={'; '.join(', '.join(row) for row in rows)}"]) == 0

    found = differences(read(written), read(edited))
    assert len(found) == 1
    assert "when=(CLK * !RESETN))/receiver_capacitance1_rise(" in found[0]
    assert found[0].endswith(f"values[2][3] {old} != 9.875")
    warnings, _ = cells_report(edited)
    assert warnings == []


# INCLUDED FILES

def test_sta_in_the_cases_folder_reads_the_included_cell_as_the_one_file(monkeypatch):
    # OpenSTA opens an included file from its working folder, so it runs in the including file's
    monkeypatch.chdir(CASES)
    warnings, lines = cells_report(CASES / "including.lib")
    assert warnings == []
    assert lines == cells_report(TOOLKIT)[1]


def test_scaled_copy_of_an_including_file_prints_as_the_one_file(tmp_path):
    scaled = tmp_path / "pf_ns.lib"
    assert main(["scale", str(CASES / "including.lib"), str(scaled), "--capacitance", "pf", "--time", "ns"]) == 0
    warnings, lines = cells_report(scaled)
    assert warnings == []
    assert lines == cells_report(TOOLKIT)[1]


# NAMES THAT A CELL DOES NOT DECLARE

@pytest.mark.parametrize("name", ["and_b", "tristate_c", "bundle_d", "bus_e", "node_f"])
def test_each_cell_that_check_warns_of_alone_makes_sta_crash(tmp_path, name):
    from test_liberty_warnings import NAMES, WARNED
    assert name in WARNED
    alone = tmp_path / f"{name}.lib"
    write_file(subset(read(NAMES), [name]), alone)
    code, output = attempt("report_cells.tcl", lib=alone)
    assert code < 0, f"sta exited {code} on {name}:\n{output[-2000:]}"


def test_cells_that_check_passes_read_without_warning(tmp_path):
    from test_liberty_warnings import CLEAN, NAMES
    clean = tmp_path / "clean.lib"
    write_file(subset(read(NAMES), CLEAN), clean)
    warnings, lines = cells_report(clean)
    assert warnings == [] and sorted(blocks(lines)) == sorted(CLEAN)


# SINGLE PRECISION

def test_known_miss_table_value_past_single_precision(tmp_path, capsys):
    # Listed miss. OpenSTA reads table values as floats and drops 1e39 with a warning, which leaves its row
    # a value short. We check the range of a double, so check passes the file.
    text = TOOLKIT.read_text()
    row = '"11.5, 14.25, 25.5"'
    assert text.count(row) == 1
    large = tmp_path / "large.lib"
    large.write_text(text.replace(row, row.replace("14.25", "1e39")))
    line = text.count("\n", 0, text.index(row)) + 1
    assert main(["check", str(large)]) == 0
    assert "20 tables" in capsys.readouterr().out
    warnings, _ = cells_report(large)
    assert f"Warning 1310: LIBRARY line {line}, 1e39 is not a float." in warnings


def test_known_miss_double_slash_comment(tmp_path, capsys):
    # Listed miss. Our reader takes a // comment to the end of its line and check passes the file without a
    # word, while OpenSTA 3.1.0 stops on it.
    text = TOOLKIT.read_text()
    opening = text.index("{", text.index("library")) + 1
    commented = tmp_path / "commented.lib"
    commented.write_text(text[:opening] + "\n  // a comment that OpenSTA refuses" + text[opening:])
    assert main(["check", str(commented)]) == 0
    assert "warning" not in capsys.readouterr().err
    code, output = attempt("report_cells.tcl", lib=commented)
    assert code != 0 or "Error" in output
    assert attempt("report_cells.tcl", lib=TOOLKIT)[0] == 0
