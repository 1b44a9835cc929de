import json
import re
from pathlib import Path

import pytest

from recap import characterise
from recap.bench import common, paths, rx
from recap.bench.common import BenchError
from recap.kit import Kit

CASES = Path(__file__).parent / "cases" / "verify"
LIBRARY = CASES / "cells.lib"
NETLIST = CASES / "cells.sp"
HEADER = CASES / "header.sp"

STATE = {"key": "A:rise::", "pin": "A", "first_edge": "rise", "sequence": [{"A": 0}], "outputs": {"Y": 0},
         "predicted": [{"Y": "held"}, {"Y": "held"}]}
POINT = (40.0, 5.76)


def capcell():
    return rx.cell_setup(common.load_library(LIBRARY), "CAPCELL", NETLIST, HEADER, common.osdi_path())


# DECKS AT EACH CEILING

def tran_step(text):
    lines = [line for line in text.splitlines() if line.startswith("tran ")]
    assert len(lines) == 1
    return lines[0].split()[-2]


def test_deck_carries_its_ceiling_and_each_ceiling_has_its_own_key():
    assert (rx.MAX_STEP_PS, rx.REFERENCE_STEP_PS) == (20.0, 5.0)
    cell = capcell()
    reference = rx.replace(cell, max_step=rx.REFERENCE_STEP_PS)
    coarse, fine = rx.deck_text(cell, STATE, [POINT]), rx.deck_text(reference, STATE, [POINT])
    assert (tran_step(coarse), tran_step(fine)) == ("20p", "5p")
    assert rx.deck_key(cell, coarse) != rx.deck_key(reference, fine)


# PROOF POINTS

def plan_of(points):
    return {"S": (STATE, {rx.point_key(*point): point for point in points})}


@pytest.mark.parametrize("order", [1, -1])
def test_proof_takes_the_edges_and_the_middle_of_a_grid(order):
    grid = [(slew, load) for slew in (6.85, 27.4, 219.2) for load in (1.97, 3.94, 33.5)][::order]
    chosen = rx.step_points(plan_of(grid), "S")
    assert chosen == [("S", point) for point in sorted(grid)]
    assert len(chosen) <= characterise.RX_STEP_POINTS


@pytest.mark.parametrize("order", [1, -1])
def test_proof_takes_every_extreme_of_scattered_scalar_points(order):
    points = [(5.0, 11.52), (5.0, 46.08), (80.0, 0.72), (320.0, 5.76), (40.0, 11.52)][::order]
    chosen = rx.step_points(plan_of(points), "S")
    assert chosen == [("S", point) for point in [(5.0, 11.52), (5.0, 46.08), (40.0, 11.52), (80.0, 0.72),
                                                 (320.0, 5.76)]]


@pytest.mark.parametrize("order", [1, -1])
def test_proof_takes_the_three_points_of_a_pin_level_state(order):
    points = [(6.85, 11.52), (27.4, 11.52), (219.2, 11.52)][::order]
    assert rx.step_points(plan_of(points), "S") == [("S", point) for point in sorted(points)]


def test_proof_leaves_out_a_point_inside_the_extremes():
    points = [(5.0, 11.52), (6.85, 11.52), (27.4, 20.0), (60.0, 92.16), (219.2, 11.52), (100.0, 30.0)]
    assert rx.step_points(plan_of(points), "S") == [("S", point) for point in
                                                     [(5.0, 11.52), (6.85, 11.52), (60.0, 92.16), (219.2, 11.52)]]


def test_proof_of_a_state_without_points_fails():
    with pytest.raises(BenchError, match="state S has no point"):
        rx.step_points(plan_of([]), "S")


# COMPARISON

def record(rise_c2=1.0, fall_c1=1.0, base=1.0):
    return {"slew": POINT[0], "load": POINT[1],
            "edges": [{"edge": "rise", "c": base, "c1": base, "c2": rise_c2},
                      {"edge": "fall", "c": base, "c1": fall_c1, "c2": base}]}


def compare(reference, taken, points=(("S", POINT),)):
    results = {key: {rx.point_key(*point): taken} for key, point in points}
    references = {(key, rx.point_key(*point)): reference for key, point in points}
    return rx.step_proof(results, references, list(points))


@pytest.mark.parametrize("base, moved, passes", [
    (20.0, 20.0199, True), (20.0, 20.0201, False),
    (20.0, 19.9801, True), (20.0, 19.9799, False),
    (1.0, 1.0099, True), (1.0, 1.0101, False),
])
def test_proof_just_inside_and_past_its_allowance(base, moved, passes):
    ratio, text = compare(record(base, base, base), record(moved, base, base))
    assert (ratio <= 1.0) == passes
    assert text.startswith("S 40 ps 5.76 fF rise c2: 5 ps")
    if not passes:
        with pytest.raises(BenchError, match=r"step proof: S 40 ps 5.76 fF rise c2: .* more than 0.1% or 0.01 fF"):
            rx.check_proof("step", ratio, text)


@pytest.mark.parametrize("first, second", [(1.02, 1.005), (1.005, 1.02)])
def test_proof_names_the_worst_figure_in_either_order(first, second):
    ratio, text = compare(record(), record(rise_c2=first, fall_c1=second))
    assert ratio == pytest.approx(2.0)
    assert ("rise c2" if first > second else "fall c1") in text


@pytest.mark.parametrize("order", [1, -1])
def test_proof_names_the_worst_point_in_either_order(order):
    points = [("S", (6.85, 1.97)), ("S", (219.2, 33.5))][::order]
    moves = dict(zip(points, [1.005, 1.03][::order]))
    results = {"S": {rx.point_key(*point): record(rise_c2=moves[("S", point)]) for _, point in points}}
    references = {("S", rx.point_key(*point)): record() for _, point in points}
    ratio, text = rx.step_proof(results, references, points)
    assert ratio == pytest.approx(3.0)
    assert text.startswith("S 219.2 ps 33.5 fF rise c2")


def test_proof_without_a_reference_point_fails():
    points = [("S", (6.85, 1.97)), ("S", (219.2, 33.5))]
    results = {"S": {rx.point_key(*point): record() for _, point in points}}
    references = {("S", rx.point_key(6.85, 1.97)): record()}
    with pytest.raises(BenchError, match="no run of S 219.2 ps 33.5 fF at the 5 ps ceiling"):
        rx.step_proof(results, references, points)
    with pytest.raises(BenchError, match="no run of S 6.85 ps 1.97 fF at the 20 ps ceiling"):
        rx.step_proof({"S": {}}, references, points[:1])


def test_proof_of_no_point_fails():
    with pytest.raises(BenchError, match="no point to prove"):
        rx.step_proof({}, {}, [])


def garbled(kind):
    damaged = record()
    if kind == "text":
        damaged["edges"][0]["c1"] = "1.0"
    elif kind == "nan":
        damaged["edges"][1]["c"] = float("nan")
    elif kind == "missing":
        del damaged["edges"][1]["c2"]
    elif kind == "one edge":
        damaged["edges"].pop()
    elif kind == "edges":
        damaged["edges"].reverse()
    else:
        damaged["edges"] = None
    return damaged


@pytest.mark.parametrize("kind, message", [
    ("text", "c1 on edge 1 is '1.0'"), ("nan", "c on edge 2 is nan"), ("missing", "no c2 on edge 2"),
    ("one edge", "does not hold two edges"), ("edges", "edge 1 is rise at 5 ps and fall at 20 ps"),
    ("none", "does not hold two edges"),
])
@pytest.mark.parametrize("side", ["reference", "taken"])
def test_proof_of_a_garbled_record_fails(kind, message, side):
    message = message.replace("rise at 5 ps and fall", "fall at 5 ps and rise") if side == "reference" else message
    pair = (garbled(kind), record()) if side == "reference" else (record(), garbled(kind))
    with pytest.raises(BenchError, match=f"step proof: .*{re.escape(message)}"):
        compare(*pair)


# RUNS

def test_failed_reference_run_fails_the_sessions(tmp_path, monkeypatch):
    # CAPCELL at 40 ps and 5.76 fF takes 246 time points under the 20 ps ceiling and 349 under 5 ps, so a limit
    # between them fails the reference run alone. The workers are forked and so see the patched limit.
    monkeypatch.setattr(rx, "STEP_LIMIT", 300)
    plan = plan_of([POINT])
    with pytest.raises(BenchError, match=r"^step proof: .*349 time points, over the limit of 300$"):
        rx.run_sessions(capcell(), plan, tmp_path, 1, step_at=[("S", POINT)])
    results, proofs = rx.run_sessions(capcell(), plan, tmp_path, 1)
    assert proofs["step"] == {} and results["S"]


# ICGX2

ICG = "ICGx2_ASAP7_75t_R"
ICG_STATE = {"key": "CLK:rise:ENA=1,SE=0:IQ=1", "pin": "CLK", "first_edge": "rise", "side": {"ENA": 1, "SE": 0},
             "stored": {"IQ": 1}, "sequence": [{"CLK": 0, "ENA": 1, "SE": 0}], "stored_between": {"IQ": 1},
             "outputs": {"GCLK": 0}, "predicted": [{"GCLK": "rise"}, {"GCLK": "fall"}], "history": {}}
ICG_LOAD = 1.44


def icg_library(tmp_path):
    # ICGx2 with the receiver figures of its CLK pin alone, at made-up values; the test judges the proof
    text = LIBRARY.read_text()
    table = '          index_1 ("5, 10, 20, 40, 80, 160, 320");\n          values ("2, 2, 2, 2, 2, 2, 2");\n'
    tables = "".join(f"        receiver_capacitance{window}_{edge} (recap_receiver_slew) {{\n{table}        }}\n"
                     for edge in ("rise", "fall") for window in "12")
    inputs = "".join(f"    pin ({pin}) {{\n      direction : input;\n    }}\n" for pin in ("ENA", "SE"))
    cell = f"""  cell ({ICG}) {{
    pg_pin (VDD) {{
      pg_type : primary_power;
      voltage_name : "VDD";
    }}
    pg_pin (VSS) {{
      pg_type : primary_ground;
      voltage_name : "VSS";
    }}
    statetable ("CLK ENA SE", "IQ") {{
      table : "L L L : - : L , L L H : - : H , L H L : - : H , L H H : - : H , H - - : - : N ";
    }}
    pin (IQ) {{
      direction : internal;
      internal_node : "IQ";
    }}
    pin (GCLK) {{
      direction : output;
      state_function : "CLK & IQ";
    }}
    pin (CLK) {{
      direction : input;
      capacitance : 2;
      rise_capacitance : 2;
      rise_capacitance_range (1.5, 2.5);
      fall_capacitance : 2;
      fall_capacitance_range (1.5, 2.5);
      receiver_capacitance () {{
{tables}      }}
    }}
{inputs}  }}
"""
    path = tmp_path / "icg.lib"
    path.write_text(text[:text.index("  cell (CAPCELL)")] + cell + "}\n")
    return path


ICG_FIGURES = (("capacitance", "rise", 2.0), ("rise_capacitance", "rise", 2.0),
               ("rise_capacitance_range.min", "rise", 1.5), ("rise_capacitance_range.max", "rise", 2.5),
               ("fall_capacitance", "fall", 2.0), ("fall_capacitance_range.min", "fall", 1.5),
               ("fall_capacitance_range.max", "fall", 2.5))


def icg_sidecar(tmp_path):
    figures = [{"name": name, "edge": edge, "value": value, "slew": 27.4, "load": ICG_LOAD, "state": ICG_STATE,
                "index": 0 if edge == "rise" else 1} for name, edge, value in ICG_FIGURES]
    receiver = {edge: {"state": ICG_STATE, "index": index, "load": ICG_LOAD}
                for index, edge in enumerate(("rise", "fall"))}
    path = tmp_path / f"{ICG}.json"
    path.write_text(json.dumps({"cell": ICG, "pins": {"CLK": {"receiver": receiver, "figures": figures}},
                                "timing": []}))
    return path


def icg_spice(tmp_path):
    kit = Kit()
    text, _ = paths.subcircuits(kit.netlist, [ICG])
    netlist = tmp_path / "cells.sp"
    netlist.write_text(f"* {ICG} of {kit.netlist.name}\n{text}")
    header = tmp_path / "header.sp"
    header.write_text(f'.include "{kit.models}"\n.temp 25\n')
    return netlist, header


def test_rx_bench_proves_its_step_on_the_clock_gate(tmp_path, capsys):
    netlist, header = icg_spice(tmp_path)
    cache = tmp_path / "cache"
    rx.rx_bench(ICG, icg_library(tmp_path), icg_sidecar(tmp_path), netlist, header, tmp_path / "run", 2,
                cache=cache)
    out = capsys.readouterr().out
    found = re.search(r"^step: 3 points at 5 ps against 20 ps; worst of the proof "
                      r"CLK:rise:ENA=1,SE=0:IQ=1 (\S+) ps 1.44 fF (rise|fall) c[12]?: 5 ps \S+ fF, 20 ps \S+ fF, "
                      r"(\S+) of its allowance$", out, re.M)
    assert found, out
    assert float(found.group(3)) <= 1.0
    steps = sorted(path.name for path in (tmp_path / "run" / "runs").glob("proof_step_*/*.sp"))
    assert steps == [f"proof_step_{number}.sp" for number in range(3)]
    assert [tran_step((tmp_path / "run" / "runs" / name[:-3] / name).read_text()) for name in steps] == ["5p"] * 3
    # one session of the state, the merge proof and the three reference points
    assert len(list(cache.glob("*.json"))) == 5
