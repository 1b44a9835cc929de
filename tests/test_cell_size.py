import copy

import pytest

from recap import characterise, libgen
from recap.cli import LIBRARY_CELLS
from recap.kit import Kit
from recap.liberty import differences, merge, numbers, read, unquote, write
from recap.states import edge_states

CELLS = tuple(Kit().cell(name) for name in LIBRARY_CELLS)
NAME = "recap_size"


@pytest.fixture(scope="module")
def shipped():
    return read(Kit().liberty)


def axis(first, count):
    # Values of the widest written form at five significant digits, as a refined axis holds
    return [round(first * 1.4 ** index, 3) + 0.00123 for index in range(count)]


def synthetic_summary(library, cell, count=characterise.MAX_AXIS, first=5.1):
    # Every state of every pin on the largest refined grid, with made-up figures of five significant digits
    plan = characterise.plan_cell(library, cell)
    slews, loads = axis(first, count), axis(0.731, count)
    nominal = [slews[len(slews) // 2], loads[len(loads) // 2]]
    summary = {"cell": cell, "states": {}, "pins": {}, "runs": [], "slowest": []}
    for pin in plan.inputs:
        states = plan.states[pin]
        summary["states"].update({state.key: state.to_dict() for state in states})
        held = {}
        for edge in ("rise", "fall"):
            records = characterise.held_records(plan, pin, edge)
            held[edge] = {role: {"state": record.state.key, "index": record.index}
                          for role, record in (("greatest", records[0]), ("least", records[-1]))}
        full = sorted({record.state.key for group in plan.groups_of(pin)
                       for record in characterise.candidates(plan, group)})
        summary["pins"][pin] = {"two_dimensional": plan.two_dimensional(pin), "slews": slews,
                                "loads": loads if plan.two_dimensional(pin) else [nominal[1]],
                                "nominal": nominal, "full": full, "corner": full, "held": held}
        for number, state in enumerate(states):
            for slew in slews:
                for load in summary["pins"][pin]["loads"]:
                    edges = []
                    for record in [r for r in edge_states([state])]:
                        outputs = {output: {"behaviour": response} if response == "held" else
                                   {"behaviour": response, "delay": 123.45 + number, "transition": 67.891,
                                    "settle": 99.0} for output, response in record.response.items()}
                        edges.append({"edge": record.edge, "c": 0.41234 + 0.0001 * number, "c1": 0.43219,
                                      "c2": 0.39876, "outputs": outputs})
                    summary["runs"].append({"state": state.key, "slew": slew, "load": load, "points": 0,
                                            "edges": edges})
    for group in plan.groups:
        for output_edge in ("rise", "fall"):
            found = [record for record in characterise.candidates(plan, group)
                     if record.response[group.output] == output_edge]
            if found:
                summary["slowest"].append({
                    "pin": group.related_pin, "output": group.output, "timing_type": group.timing_type,
                    "timing_sense": group.timing_sense, "when": group.when, "output_edge": output_edge,
                    "states": [{"state": record.state.key, "index": record.index} for record in found]})
    return summary


# The asynchronous flop carries receiver tables in all sixteen QN groups, too many for one file, and each file
# the templates of every pin of the library
SPLIT = {"DFFASRHQNx1_ASAP7_75t_R": 4}


def widest_grids(library, summary):
    # Every pin of the library on an axis of its own, so that each file carries as many templates as it can
    pins = [(cell, pin) for cell in CELLS for pin in characterise.cell_logic(library.group("cell", cell))[1]]
    grids = [(tuple(axis(5.1 + 0.01 * number, characterise.MAX_AXIS)), None) for number in range(len(pins))]
    grids += [(slews, tuple(axis(0.731, characterise.MAX_AXIS))) for slews, _ in grids]
    return sorted(set(grids) | set(libgen.library_grids([summary])), key=str)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_files_at_largest_grid_fit_the_limit(shipped, tmp_path, cell, monkeypatch):
    summary = synthetic_summary(shipped.library, cell)
    paths = libgen.write_cell(shipped, summary, Kit(), tmp_path / "cells", NAME, widest_grids(shipped.library, summary))
    assert len(paths) == SPLIT.get(cell, 1)
    assert all(path.stat().st_size <= libgen.FILE_LIMIT for path in paths)
    if len(paths) > 1:
        monkeypatch.setattr(libgen, "FILE_LIMIT", 10 * libgen.FILE_LIMIT)
        [whole] = libgen.write_cell(shipped, summary, Kit(), tmp_path / "whole", NAME, widest_grids(shipped.library, summary))
        documents = [read(path) for path in paths]
        for order in (documents, documents[::-1]):
            assert differences(merge(copy.deepcopy(order), [str(path) for path in paths]), read(whole)) == []


def tables(group):
    for item in group.groups():
        if item.name.startswith(("receiver_capacitance", "cell_", "rise_transition", "fall_transition")) \
                and item.args:
            yield item
        yield from tables(item)


def test_every_table_names_a_template_of_its_own_indices(shipped, tmp_path):
    clock_gate = synthetic_summary(shipped.library, "ICGx2_ASAP7_75t_R")
    latch = synthetic_summary(shipped.library, "DHLx1_ASAP7_75t_R", count=9, first=4.9)
    grids = libgen.library_grids([clock_gate, latch])
    paths = [path for summary in (clock_gate, latch)
             for path in libgen.write_cell(shipped, summary, Kit(), tmp_path, NAME, grids)]
    library = merge([read(path) for path in paths], [str(path) for path in paths]).library
    templates = {unquote(group.args[0]): group for group in library.groups("lu_table_template")}
    assert sorted(name for name in templates if name.startswith("recap_"))[:2] == [
        "recap_slew_11_" + libgen.template_name(clock_gate["pins"]["CLK"]["slews"])[-6:],
        "recap_slew_9_" + libgen.template_name(latch["pins"]["CLK"]["slews"])[-6:]]
    found = 0
    for cell in library.groups("cell"):
        for table in tables(cell):
            template = templates[unquote(table.args[0])]
            for index in ("index_1", "index_2"):
                own, given = table.complex(index), template.complex(index)
                assert (own and numbers(own[0])) == (given and numbers(given[0]))
            found += 1
    # pin-level tables 12 and 8, ICGx2's three groups 4, 4 and 8, DHLx1's two groups 6 and 8
    assert found == 50


def test_cell_past_the_limit_is_split_and_joins_back(shipped, tmp_path, monkeypatch):
    cell = "ICGx2_ASAP7_75t_R"
    summary = synthetic_summary(shipped.library, cell)
    [whole] = libgen.write_cell(shipped, summary, Kit(), tmp_path / "whole", NAME)
    limit = int(whole.stat().st_size * 0.75)
    monkeypatch.setattr(libgen, "FILE_LIMIT", limit)
    paths = libgen.write_cell(shipped, summary, Kit(), tmp_path / "split", NAME)
    assert [path.name for path in paths] == [f"{cell}.lib", f"{cell}.2.lib"]
    assert all(path.stat().st_size <= limit for path in paths)
    documents = [read(path) for path in paths]
    assert all(document.library.group("cell", cell).group("pin", "GCLK").groups("timing")
               for document in documents)
    for order in (documents, documents[::-1]):
        assert differences(merge(copy.deepcopy(order), [str(path) for path in paths]), read(whole)) == []


def test_timing_group_too_large_for_any_file_fails(shipped, tmp_path, monkeypatch):
    cell = "ICGx2_ASAP7_75t_R"
    summary = synthetic_summary(shipped.library, cell)
    [whole] = libgen.write_cell(shipped, summary, Kit(), tmp_path / "whole", NAME)
    document = read(whole)
    bare = libgen._without_timing(document)
    monkeypatch.setattr(libgen, "FILE_LIMIT", len(write(bare).encode()) + 100)
    with pytest.raises(libgen.LibgenError, match="one timing group of pin GCLK"):
        libgen.write_cell(shipped, summary, Kit(), tmp_path / "split", NAME)


def test_cell_file_at_the_limit_is_one_file_and_past_it_two(shipped, tmp_path):
    [whole] = libgen.write_cell(shipped, synthetic_summary(shipped.library, "ICGx2_ASAP7_75t_R"), Kit(), tmp_path, NAME)
    document = read(whole)
    size = whole.stat().st_size
    assert libgen.FILE_LIMIT == 50 * 1024
    assert len(libgen.split(document, size)) == 1
    assert len(libgen.split(document, size - 1)) == 2
