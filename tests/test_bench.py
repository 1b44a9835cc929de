import copy
import csv
import json
import math
import re
from pathlib import Path

import pytest

from recap.bench import command, common, kit_cap, rx
from recap.bench.common import BenchError

CASES = Path(__file__).parent / "cases" / "verify"
LIBRARY = CASES / "cells.lib"
NETLIST = CASES / "cells.sp"
HEADER = CASES / "header.sp"
SHIPPED = CASES / "shipped.lib"
PICOFARAD = CASES / "cells_pf.lib"


def setup(cell, library=LIBRARY, header=HEADER):
    written = common.load_library(library)
    return rx.cell_setup(written, cell, NETLIST, header, common.osdi_path())


def sidecar(cell):
    return json.loads((CASES / f"{cell}.json").read_text())


def receiver_state(cell, edge):
    return sidecar(cell)["pins"]["A"]["receiver"][edge]["state"]


def run_edges(cell, edge, tmp_path, state=None, header=HEADER):
    state = state or receiver_state(cell, edge)
    records = rx.run_session(setup(cell, header=header), state, [(40.0, 5.76)], tmp_path, "direct")
    return {record["edge"]: record for record in records[0]["edges"]}


def edited(tmp_path, pattern, replacement, source=LIBRARY):
    text = source.read_text()
    changed, count = re.subn(pattern, replacement, text, count=1, flags=re.S)
    assert count == 1
    path = tmp_path / source.name
    path.write_text(changed)
    return path


# HAND CALCULATION

def test_ideal_capacitor_gives_one_femtofarad_in_every_window(tmp_path):
    edges = run_edges("CAPCELL", "rise", tmp_path)
    for edge in ("rise", "fall"):
        for figure in ("c", "c1", "c2"):
            assert edges[edge][figure] == pytest.approx(1.0, rel=0.005), (edge, figure)


def test_split_fixture_gives_each_value_on_its_own_edge(tmp_path):
    for first in ("rise", "fall"):
        edges = run_edges("SPLITCELL", first, tmp_path / first)
        for figure in ("c", "c1", "c2"):
            assert edges["rise"][figure] == pytest.approx(1.0, rel=0.005), (first, figure)
            assert edges["fall"][figure] == pytest.approx(1.6, rel=0.005), (first, figure)


# LOAD-INDEXED TABLES

MILLER_SLEWS = [10.0, 20.0, 40.0, 80.0, 160.0]
MILLER_LOADS = [1.0, 2.0, 4.0, 8.0, 16.0]
MILLER_STATE = {"key": "A:rise::", "pin": "A", "first_edge": "rise", "side": {}, "stored": {},
                "sequence": [{"A": 0}], "stored_between": {}, "outputs": {"Y": 1},
                "predicted": [{"Y": "fall"}, {"Y": "rise"}]}


def miller_charges(slew, load, vdd=0.7):
    # MILLERCELL by hand: 1 fF to ground, 0.5 fF to Y, and Y driven through 5 kOhm from an ideal inverter.
    # During a ramp of slope a, Y moves by -a t + a tau (1 + k)(1 - exp(-t / tau)), tau = R (load + Cm).
    ramp, ground, miller = slew / 0.8, 1.0, 0.5
    tau, k, slope = 5.0 * (load + miller), miller / (load + miller), vdd / ramp

    def charge(t):
        output = -slope * t + slope * tau * (1 + k) * (1 - math.exp(-t / tau))
        return ground * slope * t + miller * (slope * t - output)

    return {"c": charge(ramp) / vdd, "c1": charge(ramp / 2) / (vdd / 2),
            "c2": (charge(ramp) - charge(ramp / 2)) / (vdd / 2)}


def miller_library(tmp_path, transposed=False):
    header = LIBRARY.read_text()
    header = header[:header.index("  cell (CAPCELL)")]
    slews, loads = MILLER_SLEWS, MILLER_LOADS
    tables = []
    for edge in ("rise", "fall"):
        for window, figure in (("1", "c1"), ("2", "c2")):
            rows = [[miller_charges(slew, load)[figure] for load in loads] for slew in slews]
            first, second = slews, loads
            if transposed:
                first, second, rows = loads, slews, [list(column) for column in zip(*rows)]
            tables.append(f"""        receiver_capacitance{window}_{edge} (miller_2d) {{
          index_1 ("{', '.join(f'{x:g}' for x in first)}");
          index_2 ("{', '.join(f'{x:g}' for x in second)}");
          values ({', '.join('"' + ', '.join(f'{v:.6g}' for v in row) + '"' for row in rows)});
        }}""")
    text = header + f"""  lu_table_template (miller_2d) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{', '.join(f'{x:g}' for x in slews)}");
    index_2 ("{', '.join(f'{x:g}' for x in loads)}");
  }}
  cell (MILLERCELL) {{
    pg_pin (VDD) {{
      pg_type : primary_power;
      voltage_name : "VDD";
    }}
    pg_pin (VSS) {{
      pg_type : primary_ground;
      voltage_name : "VSS";
    }}
    pin (A) {{
      direction : input;
    }}
    pin (Y) {{
      direction : output;
      function : "!A";
      timing () {{
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
{chr(10).join(tables)}
      }}
    }}
  }}
}}
"""
    path = tmp_path / ("miller_transposed.lib" if transposed else "miller.lib")
    path.write_text(text)
    return path


def miller_sidecar(tmp_path):
    tables = {f"receiver_capacitance{window}_{edge}": {"figure": figure, "edge": edge,
                                                       "states": [{"state": MILLER_STATE, "index": index}]}
              for index, edge in enumerate(("rise", "fall")) for window, figure in (("1", "c1"), ("2", "c2"))}
    path = tmp_path / "MILLERCELL.json"
    path.write_text(json.dumps({"cell": "MILLERCELL", "pins": {}, "timing": [
        {"related_pin": "A", "output": "Y", "timing_type": "combinational", "timing_sense": "negative_unate",
         "when": None, "slews": MILLER_SLEWS, "loads": MILLER_LOADS, "tables": tables}]}))
    return path


def test_miller_fixture_gives_the_hand_charges(tmp_path):
    library = miller_library(tmp_path)
    written = common.load_library(library)
    cell = rx.cell_setup(written, "MILLERCELL", NETLIST, HEADER, common.osdi_path())
    for slew, load in ((13.7, 1.37), (109.6, 10.96)):
        records = rx.run_session(cell, MILLER_STATE, [(slew, load)], tmp_path / f"{slew:g}", "direct")
        expected = miller_charges(slew, load)
        for edge in records[0]["edges"]:
            for figure in ("c", "c1", "c2"):
                assert edge[figure] == pytest.approx(expected[figure], rel=0.005), (slew, load, edge["edge"], figure)


def test_rx_bench_judges_load_indexed_tables_at_nine_points(tmp_path):
    top, rows = rx.rx_bench("MILLERCELL", miller_library(tmp_path), miller_sidecar(tmp_path), NETLIST, HEADER,
                                tmp_path, 2)
    assert top["ratio"] < 1
    tables = {}
    for row in rows:
        tables.setdefault(row["figure"], set()).add((round(row["slew"], 3), round(row["load"], 3)))
    assert sorted(tables) == sorted(f"A->Y combinational: receiver_capacitance{window}_{edge}"
                                    for window in "12" for edge in ("rise", "fall"))
    expected = {(slew, load) for slew in (13.7, 27.4, 109.6) for load in (1.37, 2.74, 10.96)}
    assert all(points == expected for points in tables.values())


def test_rx_bench_catches_transposed_load_indexed_tables(tmp_path):
    top, _ = rx.rx_bench("MILLERCELL", miller_library(tmp_path, transposed=True), miller_sidecar(tmp_path),
                             NETLIST, HEADER, tmp_path, 2)
    assert top["ratio"] > 1
    assert top["figure"].startswith("A->Y combinational: receiver_capacitance")


def test_rx_bench_fails_on_a_timing_table_the_sidecar_lacks(tmp_path):
    path = miller_sidecar(tmp_path)
    data = json.loads(path.read_text())
    del data["timing"][0]["tables"]["receiver_capacitance2_fall"]
    path.write_text(json.dumps(data))
    with pytest.raises(BenchError, match="receiver_capacitance2_fall.*does not cover"):
        rx.rx_bench("MILLERCELL", miller_library(tmp_path), path, NETLIST, HEADER, tmp_path, 2)


def test_rx_bench_fails_on_a_timing_group_missing_from_the_liberty(tmp_path):
    path = miller_sidecar(tmp_path)
    data = json.loads(path.read_text())
    data["timing"].append({**data["timing"][0], "when": "B"})
    path.write_text(json.dumps(data))
    with pytest.raises(BenchError, match="0 timing groups"):
        rx.rx_bench("MILLERCELL", miller_library(tmp_path), path, NETLIST, HEADER, tmp_path, 2)


def test_sidecar_without_pins_or_timing_fails(tmp_path):
    path = tmp_path / "MILLERCELL.json"
    path.write_text(json.dumps({"cell": "MILLERCELL", "pins": {}, "timing": []}))
    with pytest.raises(BenchError, match="names no pin and no timing group"):
        rx.read_sidecar(path, "MILLERCELL")


# WHOLE BENCH

def test_rx_bench_passes_a_true_library(tmp_path):
    top, rows = rx.rx_bench("SPLITCELL", LIBRARY, CASES / "SPLITCELL.json", NETLIST, HEADER, tmp_path, 2)
    assert top["ratio"] < 0.01
    figures = {row["figure"] for row in rows}
    assert {"receiver_capacitance1_rise", "receiver_capacitance2_fall", "capacitance",
            "rise_capacitance_range.min", "fall_capacitance_range.max"} <= figures
    receiver = [row for row in rows if row["figure"].startswith("receiver")]
    assert sorted({row["slew"] for row in receiver}) == pytest.approx([6.85, 27.4, 219.2])
    assert len(receiver) == 12
    with (tmp_path / "rx_SPLITCELL.csv").open() as handle:
        assert len(list(csv.DictReader(handle))) == len(rows)


def test_rx_bench_reads_a_copy_in_picofarads_and_nanoseconds(tmp_path):
    top, rows = rx.rx_bench("SPLITCELL", [LIBRARY, PICOFARAD], CASES / "SPLITCELL.json", NETLIST, HEADER,
                                tmp_path, 2)
    assert top["ratio"] < 0.01
    copies = {library: sorted((row["figure"], round(row["slew"], 6)) for row in rows if row["library"] == library)
              for library in ("cells.lib", "cells_pf.lib")}
    assert copies["cells.lib"] == copies["cells_pf.lib"]
    assert copies["cells.lib"]


def test_rx_bench_command_prints_its_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    assert command.main(["rx", "CAPCELL", "--lib", str(LIBRARY), "--sidecar", str(CASES / "CAPCELL.json")]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^worst_ratio = [0-9.e+-]+$", out, re.M)
    assert re.search(r"^points = [1-9]\d*$", out, re.M)


def test_rx_bench_catches_swapped_receiver_edges(tmp_path):
    library = edited(tmp_path, r"(cell \(SPLITCELL\).*?receiver_capacitance1_)rise(.*?receiver_capacitance1_)fall",
                     r"\1fall\2rise")
    top, _ = rx.rx_bench("SPLITCELL", library, CASES / "SPLITCELL.json", NETLIST, HEADER, tmp_path, 2)
    assert top["figure"].startswith("receiver_capacitance1")
    assert top["ratio"] > 1


def test_rx_bench_catches_a_swapped_range(tmp_path):
    library = edited(tmp_path, r"(cell \(CAPCELL\).*?rise_capacitance_range) \(1, 1\)", r"\1 (1.2, 0.9)")
    data = sidecar("CAPCELL")
    for figure in data["pins"]["A"]["figures"]:
        figure["value"] = {"rise_capacitance_range.min": 1.2, "rise_capacitance_range.max": 0.9}.get(
            figure["name"], figure["value"])
    path = tmp_path / "CAPCELL.json"
    path.write_text(json.dumps(data))
    top, rows = rx.rx_bench("CAPCELL", library, path, NETLIST, HEADER, tmp_path, 2)
    assert top["figure"].startswith("rise_capacitance_range")
    assert top["ratio"] == pytest.approx(0.2 / 0.05, rel=0.01)
    inside = [row for row in rows if row["edge"] == "rise" and row["figure"].startswith("rise_capacitance_range")]
    assert all(row["ratio"] > 1 for row in inside)


def test_rx_bench_catches_a_range_swapped_in_the_liberty_alone(tmp_path, capsys):
    library = edited(tmp_path, r"(cell \(SPLITCELL\).*?fall_capacitance_range) \(1.6, 1.6\)", r"\1 (1.7, 1.6)")
    top, _ = rx.rx_bench("SPLITCELL", library, CASES / "SPLITCELL.json", NETLIST, HEADER, tmp_path, 1)
    assert top["ratio"] > 1
    assert "fall_capacitance_range.min is 1.7 fF in the Liberty and 1.6 fF" in capsys.readouterr().err


def test_rx_bench_catches_a_library_in_unrelabelled_picofarads(tmp_path):
    library = edited(tmp_path, r"capacitive_load_unit \(1, ff\)", "capacitive_load_unit (1, pf)")
    top, _ = rx.rx_bench("CAPCELL", library, CASES / "CAPCELL.json", NETLIST, HEADER, tmp_path, 1)
    assert top["ratio"] > 100


def test_rx_bench_fails_on_a_missing_table(tmp_path):
    library = edited(tmp_path, r"(cell \(SPLITCELL\).*?)receiver_capacitance2_fall \(recap_receiver_slew\) \{.*?\}",
                     r"\1")
    with pytest.raises(BenchError, match=r"no group receiver_capacitance2_fall\(\)"):
        rx.rx_bench("SPLITCELL", library, CASES / "SPLITCELL.json", NETLIST, HEADER, tmp_path, 1)


def test_rx_bench_fails_on_a_pin_missing_from_the_liberty(tmp_path):
    data = sidecar("CAPCELL")
    data["pins"]["B"] = data["pins"]["A"]
    path = tmp_path / "CAPCELL.json"
    path.write_text(json.dumps(data))
    with pytest.raises(BenchError, match=r"no group pin\(B\)"):
        rx.rx_bench("CAPCELL", LIBRARY, path, NETLIST, HEADER, tmp_path, 1)


def test_rx_bench_fails_on_a_figure_without_a_recorded_point(tmp_path):
    data = sidecar("CAPCELL")
    data["pins"]["A"]["figures"] = [figure for figure in data["pins"]["A"]["figures"]
                                    if figure["name"] != "fall_capacitance_range.max"]
    path = tmp_path / "CAPCELL.json"
    path.write_text(json.dumps(data))
    with pytest.raises(BenchError, match="fall_capacitance_range.max'\\] have no recorded point"):
        rx.rx_bench("CAPCELL", LIBRARY, path, NETLIST, HEADER, tmp_path, 1)


def test_rx_bench_judges_the_liberty_when_the_sidecar_disagrees(tmp_path, capsys):
    data = sidecar("SPLITCELL")
    data["pins"]["A"]["figures"][1]["value"] = 1.0002
    path = tmp_path / "SPLITCELL.json"
    path.write_text(json.dumps(data))
    top, _ = rx.rx_bench("SPLITCELL", LIBRARY, path, NETLIST, HEADER, tmp_path, 1)
    assert top["ratio"] < 1
    assert "rise_capacitance is 1 fF in the Liberty and 1.0002 fF" in capsys.readouterr().err


def test_rx_bench_fails_on_a_wrong_supply(tmp_path):
    with pytest.raises(BenchError, match="the supply is 0.75 V"):
        rx.rx_bench("CAPCELL", LIBRARY, CASES / "CAPCELL.json", NETLIST, HEADER, tmp_path, 1, vdd="0.75")


# OUTPUT CHECKS

def test_an_output_that_defies_its_prediction_fails(tmp_path):
    state = copy.deepcopy(receiver_state("CAPCELL", "rise"))
    state["predicted"][0]["Y"] = "rise"
    with pytest.raises(BenchError, match="edge 1: Y was held, predicted rise"):
        run_edges("CAPCELL", "rise", tmp_path, state)


def test_an_ngspice_error_fails_and_names_the_deck(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text('.include "nokit_models.pm"\n')
    with pytest.raises(BenchError, match=r"ngspice exited 1 on .*direct\.sp: .*nokit_models\.pm"):
        run_edges("CAPCELL", "rise", tmp_path, header=header)


def test_rail_limits():
    assert common.rail(0.0699, 0.7) == 0
    assert common.rail(0.0701, 0.7) is None
    assert common.rail(0.6301, 0.7) == 1
    assert common.rail(0.6299, 0.7) is None


def printed(steps=500.0, after=0.0):
    values = {"p0_steps": steps}
    for number in (1, 2):
        values.update({f"p0e{number}_qs": 0.0, f"p0e{number}_qc": 0.35, f"p0e{number}_qe": 0.7,
                       f"p0e{number}_o0b": 0.0, f"p0e{number}_o0a": after})
    return values


def test_step_count_limit():
    cell, state = setup("CAPCELL"), receiver_state("CAPCELL", "rise")
    records = rx.collect(cell, state, [(40.0, 5.76)], printed(rx.STEP_LIMIT), "deck.sp")
    assert records[0]["edges"][0]["c"] == pytest.approx(1.0)
    with pytest.raises(BenchError, match="over the limit"):
        rx.collect(cell, state, [(40.0, 5.76)], printed(rx.STEP_LIMIT + 1), "deck.sp")


def test_an_output_off_its_rail_fails():
    cell, state = setup("CAPCELL"), receiver_state("CAPCELL", "rise")
    rx.collect(cell, state, [(40.0, 5.76)], printed(after=0.0699), "deck.sp")
    with pytest.raises(BenchError, match="Y is not within 10% of a rail"):
        rx.collect(cell, state, [(40.0, 5.76)], printed(after=0.0701), "deck.sp")


NAMES = ["p0_steps", "p0e1_qs", "p0e1_qc"]
GOOD = "p0_steps = 4.0e+02\np0e1_qs = 1.5e-01\np0e1_qc             =  -2.0e-02\n"


def test_good_output_parses():
    assert rx.parse_output(GOOD, "", NAMES, "deck.sp") == {
        "p0_steps": 400.0, "p0e1_qs": 0.15, "p0e1_qc": -0.02}


@pytest.mark.parametrize("stdout, stderr, message", [
    (GOOD.replace("-2.0e-02", "-2.0e-0#"), "", "unparsed measure line"),
    (GOOD[:-25], "", "unparsed measure line: p0e1_qc$"),
    (GOOD[:GOOD.index("p0e1_qc")], "", "measure p0e1_qc is missing"),
    (GOOD.replace("p0e1_qs = 1.5e-01\n", ""), "", "measure p0e1_qs is missing"),
    (GOOD + "p0e1_qs = 1.6e-01\n", "", "printed twice"),
    (GOOD, "Error: measure  p0e1_qc  find : out of interval", "ngspice failed on deck.sp"),
    (GOOD + " meas tran p0e1_qc find v(rxq) at=5p failed!\n", "", "ngspice failed on deck.sp"),
    (GOOD, "doAnalyses: TRAN:  Timestep too small", "Timestep too small"),
    ("", "", "measure p0_steps is missing"),
])
def test_bad_output_fails(stdout, stderr, message):
    with pytest.raises(BenchError, match=message):
        rx.parse_output(stdout, stderr, NAMES, "deck.sp")


# RATIO AND WORST

def test_ratio_against_five_percent_of_the_direct_value():
    assert common.ratio(1.0501, 1.0) > 1
    assert common.ratio(1.0499, 1.0) < 1
    assert common.ratio(0.9499, 1.0) > 1


def test_ratio_against_the_floor():
    assert common.ratio(0.1201, 0.1) > 1
    assert common.ratio(0.1199, 0.1) < 1


def test_worst_picks_the_greatest_in_either_order():
    rows = [{"ratio": 0.3, "pin": "A"}, {"ratio": 1.2, "pin": "B"}]
    assert common.worst(rows)["pin"] == "B"
    assert common.worst(rows[::-1])["pin"] == "B"
    with pytest.raises(BenchError):
        common.worst([])


def test_range_error():
    assert rx.range_error(0.95, 0.9, 1.0) == 0.0
    assert rx.range_error(1.0001, 0.9, 1.0) == pytest.approx(0.0001)
    assert rx.range_error(0.8999, 0.9, 1.0) == pytest.approx(0.0001)
    assert rx.range_error(0.95, 1.0, 0.9) == pytest.approx(0.05)


def test_sidecar_agreement_is_to_five_digits():
    assert rx.same_written(0.47486, 0.47486000000000004)
    assert rx.same_written(0.47486, 0.47487)
    assert not rx.same_written(0.47486, 0.47488)
    assert not rx.same_written(0.47486, 474.86)


# OFF-GRID POINTS

def test_off_grid_on_seven_points():
    axis = [5, 10, 20, 40, 80, 160, 320]
    assert common.off_grid(axis) == pytest.approx([6.85, 27.4, 219.2])


def test_off_grid_on_eight_points():
    axis = [5, 10, 20, 40, 60, 80, 160, 320]
    assert common.off_grid(axis) == pytest.approx([6.85, 47.4, 219.2])


def test_off_grid_needs_an_interval():
    with pytest.raises(BenchError):
        common.off_grid([5])


# KIT_CAP

def test_median_in_either_order():
    assert common.median([30.0, 10.0, 20.0]) == 20.0
    assert common.median([10.0, 20.0, 30.0]) == 20.0
    assert common.median([4.0, 1.0, 3.0, 2.0]) == 2.5
    with pytest.raises(BenchError):
        common.median([])


def test_kit_cap_against_a_library_in_other_units(tmp_path, capsys):
    path = tmp_path / "kit_cap.csv"
    assert command.main(["kit_cap", "--lib", str(LIBRARY), "--shipped", str(SHIPPED), "--csv", str(path)]) == 0
    out = capsys.readouterr().out
    assert "figures = 14" in out
    middle = float(re.search(r"^median_err_pct = (\S+)$", out, re.M).group(1))
    assert middle == pytest.approx(10.0)
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    errors = {(row["cell"], row["figure"]): float(row["err_pct"]) for row in rows}
    assert errors[("SPLITCELL", "rise_capacitance")] == pytest.approx(100.0)
    assert errors[("CAPCELL", "rise_capacitance_range.min")] == pytest.approx(25.0)


def test_kit_cap_fails_on_a_missing_shipped_figure(tmp_path):
    shipped = edited(tmp_path, r"(cell \(SPLITCELL\).*?)fall_capacitance_range \([^)]*\);", r"\1", SHIPPED)
    with pytest.raises(BenchError, match="no fall_capacitance_range in pin"):
        kit_cap.kit_cap(LIBRARY, shipped, tmp_path / "kit_cap.csv")


def test_kit_cap_fails_on_a_missing_shipped_cell(tmp_path):
    shipped = edited(tmp_path, r"cell \(CAPCELL\)", "cell (nokit_CAPCELL)", SHIPPED)
    with pytest.raises(BenchError, match=r"no group cell\(CAPCELL\)"):
        kit_cap.kit_cap(LIBRARY, shipped, tmp_path / "kit_cap.csv")


def test_kit_cap_fails_on_an_empty_comparison(tmp_path):
    library = edited(tmp_path, r"cell \(CAPCELL\).*?\n  \}\n  cell \(SPLITCELL\).*\n  \}\n", "", LIBRARY)
    with pytest.raises(BenchError, match="no pin capacitance"):
        kit_cap.kit_cap(library, SHIPPED, tmp_path / "kit_cap.csv")


@pytest.mark.parametrize("order", [0, 1])
def test_table_of_two_states_is_judged_against_the_greater(order):
    states = [dict(MILLER_STATE, key="A:rise:B=0:"), dict(MILLER_STATE, key="A:rise:B=1:")]
    values = [0.5, 0.8] if order == 0 else [0.8, 0.5]
    results = {state["key"]: {rx.point_key(13.7, 1.37): {"edges": [{"edge": "rise", "c1": value}]}}
               for state, value in zip(states, values)}
    entry = {"related_pin": "A", "output": "Y", "timing_type": "combinational", "when": None}
    rows = rx.history_rows(common.load_library(LIBRARY), entry, "receiver_capacitance1_rise", "c1", 0.8, 13.7,
                           1.37, states, results, "here")
    judged = {row["state"]: (row["direct"], row["ratio"]) for row in rows}
    assert judged == {states[values.index(0.8)]["key"]: (0.8, 0.0), states[values.index(0.5)]["key"]: (0.5, 0.0)}


def test_table_with_no_history_fails():
    entry = {"related_pin": "A", "output": "Y", "timing_type": "combinational", "when": None}
    with pytest.raises(BenchError, match="no history to judge it by"):
        rx.history_rows(common.load_library(LIBRARY), entry, "receiver_capacitance1_rise", "c1", 0.8, 13.7, 1.37,
                        [], {}, "here")
