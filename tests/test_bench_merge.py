import json
import os
import subprocess
from pathlib import Path

import pytest

from recap.bench import common, paths, rx
from recap.bench.common import BenchError, merged_cell
from recap.kit import Kit
from recap.netlist import extract

CASES = Path(__file__).parent / "cases" / "verify"
LIBRARY = CASES / "cells.lib"
NETLIST = CASES / "cells.sp"
HEADER = CASES / "header.sp"

SHORTED = (CASES.parent / "netlist" / "two_stage.sp").read_text()


def body(text):
    return text.splitlines()[1:-1]


# FLATTEN AND MERGE

def test_small_resistors_go_and_their_nodes_join():
    text, count = merged_cell(SHORTED, "TWO")
    assert count == 3
    assert text.splitlines()[0] == ".subckt TWO vss vdd a y"
    assert body(text) == [
        "M0 y a vss vss nmos_rvt L=2e-08 W=5.4e-08 nfin=2",
        "M1 y n_5 vdd vdd pmos_rvt L=2e-08 W=5.4e-08 nfin=2",
        "c1_x_pm_two%a a vss 0.01f",
        "c2_x_pm_two%a n_5 vss 0.02f",
        "r3_x_pm_two%a n_5 a 0.001",
        "c9 n_5 vss 0.03f",
    ]


def test_names_differing_in_case_are_one_node():
    text, _ = merged_cell(SHORTED.replace("c9 N_5 VSS", "c9 N_5 vss"), "TWO")
    assert "c9 n_5 vss 0.03f" in body(text)


def test_resistor_at_the_limit_stays():
    _, count = merged_cell(SHORTED.replace("r2 3 4 0.00099", "r2 3 4 1m"), "TWO")
    assert count == 2


def test_two_pins_joined_fail():
    with pytest.raises(BenchError, match="joins the pins a and y"):
        merged_cell(SHORTED.replace("r9 N_3 N_5 1e-05", "r9 A Y 1e-05"), "TWO")


def test_garbled_resistance_fails():
    with pytest.raises(BenchError, match="'1x0' is not a SPICE number"):
        merged_cell(SHORTED.replace("r3 4 1 0.001", "r3 4 1 1x0"), "TWO")


def test_unknown_element_fails():
    with pytest.raises(BenchError, match="element K1"):
        merged_cell(SHORTED.replace("c2 3 vss 0.02f", "K1 L1 L2 0.5"), "TWO")


def test_undefined_subckt_fails():
    with pytest.raises(BenchError, match="PM_TWO%B, which the netlist does not define"):
        merged_cell(SHORTED.replace("+ PM_TWO%A", "+ PM_TWO%B"), "TWO")


def test_missing_cell_fails():
    with pytest.raises(BenchError, match="no .subckt THREE"):
        merged_cell(SHORTED, "THREE")


def test_both_merges_take_the_same_resistors_from_every_kit_cell():
    text = Kit().netlist.read_text()
    for cell in ("ICGx2", "DFFHQNx2", "DFFLQNx1", "DHLx1", "SDFHx1", "DFFASRHQNx1"):
        name = f"{cell}_ASAP7_75t_R"
        own, ports = paths.subcircuits(Kit().netlist, [name])
        flat, count = merged_cell(own, name)
        prepared = extract(text, name)
        assert count == prepared.merged >= 3, cell
        devices = sorted(line.split()[0] for line in flat.splitlines() if line.startswith("NM"))
        assert devices == sorted(prepared.devices), cell


# MERGE PROOFS

def transient(c2_rise=1.0, c1_fall=1.0):
    return {"slew": 5.0, "load": 1.44, "edges": [{"edge": "rise", "c": 1.0, "c1": 1.0, "c2": c2_rise},
                                                 {"edge": "fall", "c": 1.0, "c1": c1_fall, "c2": 1.0}]}


def rx_proof(full, merged):
    return rx.merge_proof({"S": {rx.point_key(5.0, 1.44): merged}}, ("S", (5.0, 1.44), full))


@pytest.mark.parametrize("step, passes", [(0.0099, True), (0.0101, False)])
def test_rx_proof_just_inside_and_past_its_allowance(step, passes):
    ratio, text = rx_proof(transient(), transient(c2_rise=1.0 + step))
    assert (ratio <= 1.0) == passes
    assert "rise c2" in text


@pytest.mark.parametrize("first, second", [(1.02, 1.005), (1.005, 1.02)])
def test_rx_proof_names_the_worst_figure_in_either_order(first, second):
    ratio, text = rx_proof(transient(), transient(c2_rise=first, c1_fall=second))
    assert ratio == pytest.approx(2.0)
    assert ("rise c2" if first > second else "fall c1") in text


def test_rx_proof_without_both_edges_fails():
    merged = transient()
    merged["edges"].pop()
    with pytest.raises(BenchError, match="two edges"):
        rx_proof(transient(), merged)


def arrivals(*delays):
    return [{"endpoint": f"_{i}_/D", "edge": "rise", "cycle": 4, "ngspice_ps": delay} for i, delay in enumerate(delays)]


@pytest.mark.parametrize("step, passes", [(0.0499, True), (0.0501, False)])
def test_paths_proof_just_inside_and_past_its_allowance(step, passes):
    ratio, _ = paths.merge_proof(arrivals(40.0), arrivals(40.0 + step))
    assert (ratio <= 1.0) == passes


@pytest.mark.parametrize("order", [1, -1])
def test_paths_proof_names_the_worst_arrival_in_either_order(order):
    full = arrivals(80.0, 80.0)[::order]
    merged = arrivals(80.16, 80.08)[::order]
    ratio, text = paths.merge_proof(full, merged)
    assert ratio == pytest.approx(2.0) and text.startswith("_0_/D")


def test_paths_proof_with_a_missing_arrival_fails():
    with pytest.raises(BenchError, match="no arrival on the full netlist"):
        paths.merge_proof(arrivals(80.0), arrivals(80.0, 81.0))
    with pytest.raises(BenchError, match="2 arrivals on the full netlist, 1 on the merged"):
        paths.merge_proof(arrivals(80.0, 81.0), arrivals(80.0))


# CACHE OF DIRECT RUNS

STATE = {"key": "A:rise::", "pin": "A", "first_edge": "rise", "sequence": [{"A": 0}], "outputs": {"Y": 0},
         "predicted": [{"Y": "held"}, {"Y": "held"}]}
POINTS = [(40.0, 5.76)]


def capcell():
    return rx.cell_setup(common.load_library(LIBRARY), "CAPCELL", NETLIST, HEADER, common.osdi_path())


def entries(cache):
    return sorted(Path(cache).glob("*.json"))


def test_direct_run_is_cached_and_used(tmp_path, monkeypatch):
    first = rx.run_session(capcell(), STATE, POINTS, tmp_path / "one", "direct", tmp_path / "cache")
    assert len(entries(tmp_path / "cache")) == 1

    def refuse(*arguments, **options):
        raise AssertionError("ngspice ran although the deck is cached")

    monkeypatch.setattr(subprocess, "run", refuse)
    assert rx.run_session(capcell(), STATE, POINTS, tmp_path / "two", "direct", tmp_path / "cache") == first


def test_key_follows_the_netlist_text_and_not_its_path(tmp_path):
    cell = capcell()
    text = rx.deck_text(cell, STATE, POINTS)
    copy = tmp_path / "copy.sp"
    copy.write_text(NETLIST.read_text())
    moved = rx.replace(cell, netlist=str(copy))
    assert rx.deck_key(moved, rx.deck_text(moved, STATE, POINTS)) == rx.deck_key(cell, text)
    copy.write_text(NETLIST.read_text().replace("C1 A VSS 1f", "C1 A VSS 1.1f"))
    assert rx.deck_key(moved, rx.deck_text(moved, STATE, POINTS)) != rx.deck_key(cell, text)


def test_key_follows_the_models_that_the_header_includes(tmp_path):
    models = tmp_path / "models.inc"
    models.write_text("* no models\n")
    header = tmp_path / "header.sp"
    header.write_text(f".include {models}\n")
    cell = rx.replace(capcell(), header=str(header))
    before = rx.deck_key(cell, rx.deck_text(cell, STATE, POINTS))
    models.write_text("* no models either\n")
    assert rx.deck_key(cell, rx.deck_text(cell, STATE, POINTS)) != before


@pytest.mark.parametrize("damage", ["cut", "text", "edges", "value"])
def test_damaged_entry_is_named_and_run_again(tmp_path, capsys, damage):
    cache = tmp_path / "cache"
    first = rx.run_session(capcell(), STATE, POINTS, tmp_path / "one", "direct", cache)
    entry = entries(cache)[0]
    records = json.loads(entry.read_text())
    if damage == "cut":
        entry.write_text(entry.read_text()[:40])
    elif damage == "text":
        entry.write_text("not json")
    elif damage == "edges":
        records[0]["edges"].reverse()
        entry.write_text(json.dumps(records))
    else:
        records[0]["edges"][0]["c1"] = "1.0"
        entry.write_text(json.dumps(records))
    again = rx.run_session(capcell(), STATE, POINTS, tmp_path / "two", "direct", cache)
    assert again == first
    assert f"cache entry {entry} is damaged" in capsys.readouterr().err
    assert json.loads(entry.read_text()) == first


def test_failed_run_is_not_cached(tmp_path):
    wrong = {**STATE, "predicted": [{"Y": "rise"}, {"Y": "held"}]}
    with pytest.raises(BenchError, match="Y was held, predicted rise"):
        rx.run_session(capcell(), wrong, POINTS, tmp_path / "one", "direct", tmp_path / "cache")
    assert entries(tmp_path / "cache") == []


@pytest.mark.parametrize("order", [1, -1])
def test_rx_proof_runs_the_shortest_transient(order):
    long_sequence = {**STATE, "key": "B", "sequence": [{"A": 0}, {"A": 1}, {"A": 0}]}
    points = [(5.0, 46.08), (320.0, 0.72), (40.0, 0.72), (5.0, 5.76)][::order]
    plan = {"B": (long_sequence, {rx.point_key(*p): p for p in points}),
            "A": ({**STATE, "key": "A"}, {rx.point_key(*p): p for p in points})}
    assert rx.proof_point(capcell(), plan) == ("A", (40.0, 0.72))
