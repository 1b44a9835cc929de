import csv

import pytest

from recap import libgen, report
from recap.libgen import LibgenError

HELD = "A:rise::"
RISE_FIRST = "A:rise:B=1:"
FALL_FIRST = "A:fall:B=0:IQ=1"
LOADS = (1.0, 2.0)


def record(edge, c, behaviour):
    return {"edge": edge, "c": c, "c1": c, "c2": c, "outputs": {"Y": {"behaviour": behaviour}}}


def made_up(switching=(RISE_FIRST, FALL_FIRST)):
    # The held state's two edges and two switching states on one slew and two loads
    runs = [{"state": HELD, "slew": 5.0, "load": 1.0,
             "edges": [record("rise", 1.0, "held"), record("fall", 0.9, "held")]}]
    for key in switching:
        first = key.split(":")[1]
        back = "fall" if first == "rise" else "rise"
        runs += [{"state": key, "slew": 5.0, "load": load,
                  "edges": [record(first, 1.2 * load, first), record(back, 1.1 * load, back)]} for load in LOADS]
    return {"cell": "MADEUP", "runs": runs,
            "pins": {"A": {"full": list(switching), "slews": [5.0], "loads": list(LOADS), "nominal": [5.0, 1.0],
                           "held": {"rise": {"greatest": {"state": HELD, "index": 0}},
                                    "fall": {"greatest": {"state": HELD, "index": 1}}}}}}


def test_each_row_names_the_edge_it_measured_and_its_state():
    rows = libgen.miller_rows(made_up())
    assert len(rows) == 8
    for row in rows:
        assert row["state"].split()[0].split(":")[:2] == ["A", row["edge"]]
        assert row["state"].split()[-1] in (RISE_FIRST, FALL_FIRST)
    states = {(row["state"], row["edge"]) for row in rows}
    assert states == {(RISE_FIRST, "rise"), (f"A:fall after {RISE_FIRST}", "fall"),
                      (FALL_FIRST, "fall"), (f"A:rise after {FALL_FIRST}", "rise")}


def test_rows_keep_the_report_columns_and_each_edge_its_own_line(tmp_path):
    path = tmp_path / "char" / "miller.csv"
    libgen.write_miller([made_up()], path)
    with open(path, newline="") as handle:
        assert tuple(next(csv.reader(handle))) == report.MILLER_COLUMNS
    table = report.miller_over_load(report.read_miller(path))
    assert len(table) == 4
    for line in table:
        assert line["loads"] == list(LOADS) and line["state"].startswith(f"A:{line['edge']}")


@pytest.mark.parametrize("key, edge, message", [
    ("A", "rise", "state A does not name its pin and first edge"),
    ("A:up:B=1:", "rise", "state A:up:B=1: does not name its pin and first edge"),
    (":rise:B=1:", "rise", "state :rise:B=1: does not name its pin and first edge"),
    (RISE_FIRST, "up", "state A:rise:B=1: holds an edge 'up', neither rise nor fall"),
])
def test_a_garbled_state_key_or_edge_fails(key, edge, message):
    data = made_up((RISE_FIRST,))
    for run in data["runs"]:
        if run["state"] == RISE_FIRST:
            run["state"] = key
            run["edges"][1]["edge"] = "fall" if edge == "rise" else edge
    data["pins"]["A"]["full"] = [key]
    with pytest.raises(LibgenError, match=message):
        libgen.miller_rows(data)
