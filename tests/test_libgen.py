from pathlib import Path
from types import SimpleNamespace

import pytest

from recap import libgen
from recap.libgen import LibgenError, greatest, least, pin_figures, write_cell
from recap.liberty import differences, read, show, unquote
from recap.liberty.scale import normalise

CASES = Path(__file__).parent / "cases" / "characterise"
KIT = SimpleNamespace(lef=CASES / "cells.lef")
NAME = "recap_made_up"
HELD = "A:rise::"
SWITCHING = "A:rise:B=1:"


def edges(rise, fall):
    return [{"edge": "rise", "c": rise, "c1": rise, "c2": rise, "outputs": {"Y": {"behaviour": "held"}}},
            {"edge": "fall", "c": fall, "c1": fall, "c2": fall, "outputs": {"Y": {"behaviour": "held"}}}]


def summary(cell, runs):
    return {
        "cell": cell,
        "states": {HELD: {"key": HELD}, SWITCHING: {"key": SWITCHING}},
        "pins": {"A": {"two_dimensional": False, "slews": [5.0, 80.0], "loads": [1.0], "nominal": [5.0, 1.0],
                       "full": [], "corner": [],
                       "held": {"rise": {"greatest": {"state": HELD, "index": 0},
                                         "least": {"state": HELD, "index": 0}},
                                "fall": {"greatest": {"state": HELD, "index": 1},
                                         "least": {"state": HELD, "index": 1}}}}},
        "runs": [{"state": state, "slew": slew, "load": load, "points": 300, "edges": edges(rise, fall)}
                 for state, slew, load, rise, fall in runs],
    }


def capacitor_summary(cell="CAP1F"):
    return summary(cell, [(HELD, 5.0, 1.0, 0.99, 1.01), (HELD, 80.0, 1.0, 1.0, 1.0)])


def value(found):
    return found["value"]


# LEAST AND GREATEST

def entry(number, state="A:rise::", slew=5.0, load=1.0, index=0):
    return {"value": number, "state": state, "slew": slew, "load": load, "index": index}


def test_least_and_greatest_in_both_orders():
    low, high = entry(0.9, slew=80.0), entry(1.1, slew=5.0)
    for values in ([low, high], [high, low]):
        assert least(values) is low
        assert greatest(values) is high


def test_tie_is_broken_the_same_way_in_both_orders():
    first, second = entry(1.0, state="A:fall::"), entry(1.0, state="A:rise::")
    for values in ([first, second], [second, first]):
        assert least(values) is first
        assert greatest(values) is second


# PIN FIGURES

def test_range_and_capacitance_when_rise_is_greater():
    made_up = summary("CAP1F", [(HELD, 5.0, 1.0, 1.2, 1.0), (SWITCHING, 80.0, 1.0, 1.3, 0.95),
                                (HELD, 42.5, 1.0, 9.0, 9.0), ("B:rise::", 5.0, 1.0, 8.0, 8.0)])
    figures = pin_figures(made_up, "A")
    assert value(figures["rise_capacitance_range.min"]) == 1.2
    assert value(figures["rise_capacitance_range.max"]) == 1.3
    assert figures["rise_capacitance"] == figures["rise_capacitance_range.max"]
    assert figures["rise_capacitance"]["state"] == SWITCHING and figures["rise_capacitance"]["slew"] == 80.0
    assert value(figures["fall_capacitance_range.min"]) == 0.95
    assert value(figures["fall_capacitance_range.max"]) == 1.0
    assert figures["fall_capacitance"]["index"] == 1 and figures["fall_capacitance"]["edge"] == "fall"
    assert figures["capacitance"] == figures["rise_capacitance"]


def test_range_and_capacitance_when_fall_is_greater():
    made_up = summary("CAP1F", [(HELD, 5.0, 1.0, 1.0, 1.2), (SWITCHING, 80.0, 1.0, 0.95, 1.3)])
    figures = pin_figures(made_up, "A")
    assert value(figures["rise_capacitance"]) == 1.0
    assert value(figures["rise_capacitance_range.min"]) == 0.95
    assert value(figures["fall_capacitance"]) == 1.3
    assert value(figures["fall_capacitance_range.min"]) == 1.2
    assert figures["capacitance"] == figures["fall_capacitance"]


def test_pin_without_runs_fails():
    made_up = summary("CAP1F", [("B:rise::", 5.0, 1.0, 1.0, 1.0)])
    with pytest.raises(LibgenError, match="no measured rise edge"):
        pin_figures(made_up, "A")


# CELL FILES

@pytest.fixture(scope="module")
def shipped():
    return read(CASES / "cells.lib")


def test_write_cell_puts_figures_in_the_pin(shipped, tmp_path):
    [path] = write_cell(shipped, capacitor_summary(), KIT, tmp_path, NAME)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["CAP1F.json", "CAP1F.lib"]
    cell = read(path).library.group("cell", "CAP1F")
    pin = cell.group("pin", "A")
    assert pin.number("capacitance") == 1.01
    assert pin.number("rise_capacitance") == 1.0
    assert pin.number("fall_capacitance") == 1.01
    assert pin.complex("rise_capacitance_range") == ["0.99", "1"]
    assert pin.number("max_transition") == 80.0
    assert cell.number("area") == pytest.approx(0.216 * 0.27, rel=1e-4)
    assert cell.attribute("cell_leakage_power") is None
    assert unquote(pin.group("receiver_capacitance").group("receiver_capacitance1_fall").complex("values")[0]) \
        == "1.01, 1"


def test_write_cell_at_file_limit_passes(shipped, tmp_path, monkeypatch):
    [path] = write_cell(shipped, capacitor_summary(), KIT, tmp_path / "first", NAME)
    size = path.stat().st_size
    monkeypatch.setattr(libgen, "FILE_LIMIT", size)
    [again] = write_cell(shipped, capacitor_summary(), KIT, tmp_path / "second", NAME)
    assert again.stat().st_size == size


def test_write_cell_past_file_limit_leaves_no_file(shipped, tmp_path, monkeypatch):
    [path] = write_cell(shipped, capacitor_summary(), KIT, tmp_path / "first", NAME)
    size = path.stat().st_size
    monkeypatch.setattr(libgen, "FILE_LIMIT", size - 1)
    folder = tmp_path / "second"
    with pytest.raises(LibgenError, match=f"{size} bytes, over {size - 1}"):
        write_cell(shipped, capacitor_summary(), KIT, folder, NAME)
    assert not folder.exists() or not list(folder.iterdir())


def test_write_cell_without_held_run_fails(shipped, tmp_path):
    made_up = summary("CAP1F", [(HELD, 5.0, 1.0, 1.0, 1.0), (SWITCHING, 80.0, 1.0, 1.0, 1.0)])
    with pytest.raises(LibgenError, match="has no run at 80.0 ps"):
        write_cell(shipped, made_up, KIT, tmp_path, NAME)
    assert not list(tmp_path.iterdir())


# LIBRARY AND ITS PICOFARAD COPY

@pytest.fixture
def written(shipped, tmp_path):
    return [path for cell in ("CAP1F", "ASYMMETRIC")
            for path in write_cell(shipped, capacitor_summary(cell), KIT, tmp_path, NAME)]


def test_library_keeps_both_cells(written, tmp_path):
    library = read(libgen.write_library(written, tmp_path / "library.lib", NAME)).library
    assert [unquote(cell.args[0]) for cell in library.groups("cell")] == ["CAP1F", "ASYMMETRIC"]
    assert library.number("nom_voltage") == 0.7


def test_picofarad_copy_converts_capacitance_and_time(written, tmp_path):
    library = libgen.write_library(written, tmp_path / "library.lib", NAME)
    copy_path = libgen.write_picofarad_copy(library, tmp_path / "library_pf.lib")
    fresh, scaled = read(library), read(copy_path)
    assert show(scaled, "capacitive_load_unit") == "capacitive_load_unit (1, pf)"
    assert show(scaled, "time_unit") == 'time_unit : "1ns"'
    pin = "cell(CAP1F)/pin(A)"
    assert float(show(scaled, f"{pin}/capacitance").split(":")[1]) == pytest.approx(
        1e-3 * float(show(fresh, f"{pin}/capacitance").split(":")[1]), rel=1e-12)
    assert differences(fresh, normalise(scaled, fresh)) == []


# SDF CONDITIONS

@pytest.mark.parametrize("condition, written", [
    ("(ENA) | (~ENA & SE)", "ENA | ~ENA & SE"),
    ("(~ENA & ~SE)", "(~ENA & ~SE)"),
    ("(A | B) & C", "(A | B) & C"),
    ("~(A & B) | C", "~(A & B) | C"),
    ("((A & B)) | C", "((A & B)) | C"),
    ("(A ^ B) | C", "(A ^ B) | C"),
])
def test_sdf_condition_drops_parentheses_only_where_meaning_stays(condition, written):
    assert libgen.sdf_condition(condition) == written


# TIMING TABLES

def timing_runs(first, second):
    # Two switching states on a 1 x 2 grid; each point gives (delay, transition, c1) of each state
    runs = []
    for state, values in (("A:rise:B=0:", first), ("A:rise:B=1:", second)):
        for load, (delay, transition, c1) in zip((1.0, 2.0), values):
            output = {"behaviour": "rise", "delay": delay, "transition": transition, "settle": delay}
            runs.append({"state": state, "slew": 10.0, "load": load, "points": 300,
                         "edges": [{"edge": "rise", "c": c1, "c1": c1, "c2": c1, "outputs": {"Y": output}},
                                   {"edge": "fall", "c": c1, "c1": c1, "c2": c1,
                                    "outputs": {"Y": {"behaviour": "fall", "delay": 1.0, "transition": 1.0,
                                                      "settle": 1.0}}}]})
    return libgen.Runs({"cell": "MADEUP", "runs": runs})


STATES = [{"state": "A:rise:B=0:", "index": 0}, {"state": "A:rise:B=1:", "index": 0}]


@pytest.mark.parametrize("order", [0, 1])
def test_delay_table_takes_the_slowest_state_and_its_own_transition(order):
    slow, fast = [(30.0, 7.0, 0.5), (40.0, 9.0, 0.6)], [(20.0, 12.0, 0.7), (45.0, 5.0, 0.4)]
    runs = timing_runs(*((slow, fast) if order == 0 else (fast, slow)))
    delays, transitions = libgen.delay_tables(runs, STATES, "Y", [10.0], [1.0, 2.0])
    assert delays == [[30.0, 45.0]] and transitions == [[7.0, 5.0]]


@pytest.mark.parametrize("order", [0, 1])
def test_receiver_table_takes_the_greatest_state_at_each_point(order):
    first, second = [(30.0, 7.0, 0.5), (40.0, 9.0, 0.6)], [(20.0, 12.0, 0.7), (45.0, 5.0, 0.4)]
    runs = timing_runs(*((first, second) if order == 0 else (second, first)))
    assert libgen.load_receiver_table(runs, STATES, "c1", [10.0], [1.0, 2.0]) == [[0.7, 0.6]]


def test_timing_table_without_a_run_fails_naming_the_point():
    runs = timing_runs([(30.0, 7.0, 0.5), (40.0, 9.0, 0.6)], [(20.0, 12.0, 0.7), (45.0, 5.0, 0.4)])
    with pytest.raises(LibgenError, match="no run at 10.0 ps and 4.0 fF"):
        libgen.delay_tables(runs, STATES, "Y", [10.0], [1.0, 4.0])
