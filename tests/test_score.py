import json
import math
import random
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest
from test_bench import MILLER_LOADS, MILLER_SLEWS, miller_charges, miller_library, miller_sidecar

from recap import cli
from recap.bench import rx, score
from recap.bench.common import BenchError, load_library
from recap.kit import Kit
from recap.liberty import Table

CASES = Path(__file__).parent / "cases" / "verify"
LIBRARY = CASES / "cells.lib"
NETLIST = CASES / "cells.sp"
HEADER = CASES / "header.sp"
SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
LOADS = (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)
ROW = re.compile(r"^(\S+) \| (.+?) \| (\S+) \| slew (\S+) ps \| load (\S+) fF \| written (\S+) fF \| "
                 r"direct (\S+) fF \| ratio (\S+)$", re.M)


def arguments(tmp_path, *options, lib=LIBRARY, sidecars=CASES):
    return ["--seed", "17", "--points", "3", "--lib", str(lib), "--sidecars", str(sidecars), "--netlist", str(NETLIST),
            "--header", str(HEADER), "--folder", str(tmp_path / "run"), "--cache", str(tmp_path / "cache"), "-j", "2",
            *options]


def run(tmp_path, capsys, *options, lib=LIBRARY, sidecars=CASES):
    code = score.main(arguments(tmp_path, *options, lib=lib, sidecars=sidecars))
    out, err = capsys.readouterr()
    return code, out, err


def rows(out):
    return [{"cell": cell, "table": table, "state": state, "slew": float(slew), "load": float(load),
             "written": float(written), "direct": float(direct), "ratio": float(ratio)}
            for cell, table, state, slew, load, written, direct, ratio in ROW.findall(out)]


# DRAW

def test_a_seed_gives_the_same_points():
    first = score.draw_points(random.Random(17), SLEWS, LOADS, 20)
    assert score.draw_points(random.Random(17), SLEWS, LOADS, 20) == first
    assert score.draw_points(random.Random(18), SLEWS, LOADS, 20) != first


def test_the_draw_of_seed_one_is_pinned():
    # Python's Mersenne Twister gives these on every machine, so a change here is a change of the draw
    assert score.draw_points(random.Random(1), SLEWS, None, 3) == [(181.4983, None), (6.2753, None),
                                                                   (70.4385, None)]


def test_no_point_on_a_grid_value_and_each_last_interval_hit():
    for seed in range(50):
        points = score.draw_points(random.Random(seed), SLEWS, LOADS, 4)
        assert len(points) == 4
        for slew, load in points:
            assert SLEWS[0] < slew < SLEWS[-1] and slew not in SLEWS
            assert LOADS[0] < load < LOADS[-1] and load not in LOADS
        assert any(slew > SLEWS[-2] for slew, _ in points)
        assert any(load > LOADS[-2] for _, load in points)


def test_one_point_lies_in_both_last_intervals():
    [(slew, load)] = score.draw_points(random.Random(3), SLEWS, LOADS, 1)
    assert SLEWS[-2] < slew < SLEWS[-1] and LOADS[-2] < load < LOADS[-1]


def test_a_draw_on_the_interval_end_is_drawn_again():
    class Ends(random.Random):
        def __init__(self, values):
            super().__init__(0)
            self.values = list(values)

        def random(self):
            return self.values.pop(0)

    assert score.draw_value(Ends([0.0, 0.99999999, 0.5]), SLEWS, 0) == 7.5
    with pytest.raises(BenchError, match="in 100 draws"):
        score.draw_value(Ends([0.0] * 100), SLEWS, 0)


# BOUND AND WORST

def judged(values, written=1.0):
    table = Table([5.0, 10.0], None, [[written, written]])
    state = {"key": "A:rise::"}
    targets = []
    results = {}
    for number, direct in enumerate(values):
        key = f"A:rise:{number}:"
        data = {"figure": "c1", "edge": "rise", "states": [({**state, "key": key}, 0)]}
        targets.append(score.Target("CELL", f"A table{number}", table, data, 5.76))
        results[key] = {rx.point_key(7.5, 5.76): {"edges": [{"edge": "rise", "c1": direct}]}}
    draw = score.Draw((5.0, 10.0), None, targets, [(7.5, None)])
    return score.compare(SimpleNamespace(second=1.0, farad=1.0), [draw], results)


@pytest.mark.parametrize("direct, above", [(1.0 / 1.0501, True), (1.0 / 1.0499, False)])
def test_just_past_and_just_inside_the_bound(capsys, direct, above):
    found = judged([direct], written=1.0)
    top = score.worst(found)
    assert (top["ratio"] > 1) == above
    score.report(found, top, 17, 1)
    out = capsys.readouterr().out
    assert ("above the bound: CELL A table0" in out) == above
    assert f"above the bound: {int(above)} of 1" in out


@pytest.mark.parametrize("values", [[1.0, 0.9], [0.9, 1.0]])
def test_the_worst_is_picked_in_either_order(capsys, values):
    found = judged(values)
    top = score.worst(found)
    assert top["table"] == f"A table{values.index(0.9)}"
    score.report(found, top, 17, 1)
    out = capsys.readouterr().out
    assert f"worst_ratio = {abs(1.0 - 0.9) / (0.05 * 0.9):.6g}" in out
    assert out.endswith("points = 2\n")


# FILES THAT CANNOT BE READ

def test_a_missing_library_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, lib=tmp_path / "none.lib")
    assert code == 1 and "none.lib" in err


def test_a_garbled_library_fails(tmp_path, capsys):
    garbled = tmp_path / "cells.lib"
    garbled.write_text(LIBRARY.read_text()[:1500])
    code, _, err = run(tmp_path, capsys, lib=garbled)
    assert code == 1 and "cells.lib" in err


def test_a_missing_sidecar_fails(tmp_path, capsys):
    sidecars = tmp_path / "sidecars"
    sidecars.mkdir()
    shutil.copy(CASES / "CAPCELL.json", sidecars)
    code, _, err = run(tmp_path, capsys, sidecars=sidecars)
    assert code == 1 and "SPLITCELL.json" in err


@pytest.mark.parametrize("damage", ["text", "receiver"])
def test_a_garbled_sidecar_fails(tmp_path, capsys, damage):
    sidecars = tmp_path / "sidecars"
    sidecars.mkdir()
    shutil.copy(CASES / "CAPCELL.json", sidecars)
    data = json.loads((CASES / "SPLITCELL.json").read_text())
    if damage == "text":
        (sidecars / "SPLITCELL.json").write_text(json.dumps(data)[:200])
    else:
        del data["pins"]["A"]["receiver"]["fall"]
        (sidecars / "SPLITCELL.json").write_text(json.dumps(data))
    code, out, err = run(tmp_path, capsys, sidecars=sidecars)
    assert code == 1 and "SPLITCELL.json" in err
    assert "worst_ratio" not in out


def test_a_failed_ngspice_run_fails(tmp_path, capsys):
    header = tmp_path / "header.sp"
    header.write_text("XBAD 1 2 nokit_subckt\n")
    code, out, err = run(tmp_path, capsys, "--header", str(header))
    assert code == 1 and "ngspice exited 1" in err and "unknown subckt" in err
    assert "worst_ratio" not in out


def test_no_points_fails():
    with pytest.raises(BenchError, match="draws nothing"):
        score.score(LIBRARY, CASES, 17, 0, NETLIST, HEADER)


def test_a_library_not_of_the_kit_needs_its_netlist_and_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError, match="--netlist and --header must be given"):
        score.score(LIBRARY, CASES, 17, 1, header=HEADER, folder=tmp_path)


# NETLIST AND HEADER

def kit_library(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(LIBRARY.read_text().replace("library (verify_cases)", "library (recap_asap7_seq_R_TT)"))
    return load_library(path)


def test_outside_signoff_the_kit_gives_netlist_and_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    (netlist, netlist_source), (header, header_source) = score.spice_files(
        kit_library(tmp_path), ["DFFHQNx2_ASAP7_75t_R"], None, None, tmp_path / "run")
    assert netlist_source == "the kit's asap7sc7p5t_28_R.sp"
    assert header_source == "the kit's 7nm_TT.pm at 25 C"
    subckts = [line.split()[1] for line in netlist.read_text().splitlines() if line.startswith(".subckt")]
    assert "DFFHQNx2_ASAP7_75t_R" in subckts
    assert all(name == "DFFHQNx2_ASAP7_75t_R" or name.startswith("PM_DFFHQNx2_ASAP7_75t_R%") for name in subckts)
    lines = header.read_text().splitlines()
    assert f'.include "{Kit().models}"' in lines and ".temp 25" in lines


def test_signoff_files_come_before_the_kit_and_options_before_both(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    written = kit_library(tmp_path)
    assert score.spice_files(written, ["CAPCELL"], None, None, tmp_path) == \
        ((NETLIST, "$SIGNOFF_NETLIST"), (HEADER, "$SIGNOFF_HEADER"))
    other = tmp_path / "header.sp"
    other.write_text(HEADER.read_text())
    assert score.spice_files(written, ["CAPCELL"], None, other, tmp_path)[1] == (other, "--header")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="nokit_cells.sp does not exist"):
        score.spice_files(kit_library(tmp_path), ["CAPCELL"], tmp_path / "nokit_cells.sp", HEADER, tmp_path)


# HAND VALUES

def test_made_up_cells_give_their_hand_values(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    assert f"netlist: {NETLIST}, from --netlist" in out
    found = rows(out)
    assert len(found) == 2 * 4 * 3
    assert out.endswith(f"points = {len(found)}\n")
    for row in found:
        expected = 1.6 if row["cell"] == "SPLITCELL" and row["table"].endswith("_fall") else 1.0
        assert row["direct"] == pytest.approx(expected, rel=0.005), row
        assert row["written"] == expected
        assert row["slew"] not in SLEWS and row["load"] == 5.76
    for cell in ("CAPCELL", "SPLITCELL"):
        assert any(row["cell"] == cell and row["slew"] > 160.0 for row in found)
    worst = float(re.search(r"^worst_ratio = (\S+)$", out, re.M).group(1))
    assert worst == pytest.approx(max(row["ratio"] for row in found), abs=1e-4)
    assert worst < 0.1


def test_recap_verify_scores_as_the_module_does(tmp_path, capsys):
    assert cli.main(["verify", *arguments(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert len(rows(out)) == 2 * 4 * 3
    assert run(tmp_path, capsys)[:2] == (0, out)


def test_the_same_seed_runs_the_same_points(tmp_path, capsys):
    _, first, _ = run(tmp_path, capsys)
    _, again, _ = run(tmp_path, capsys)
    assert [(row["cell"], row["table"], row["slew"]) for row in rows(first)] == \
           [(row["cell"], row["table"], row["slew"]) for row in rows(again)]


def deck_charges(slew, load, vdd=0.7):
    # MILLERCELL over the rx deck's whole transient by hand. Y starts at 0 V under uic, so at large loads it
    # has not settled when A first rises, and the settled start of miller_charges is off by up to 0.6%.
    # On each straight piece of A, tau dY/dt = VDD - A - Y + k tau dA/dt has a closed form.
    ramp, gap, miller = slew / 0.8, 200.0 + 8.0 * load, 0.5
    tau, k = 5.0 * (load + miller), miller / (load + miller)

    def output(start, level, slope, t):
        steady = vdd - level + slope * tau * (1 + k)
        return steady - slope * t + (start - steady) * math.exp(-t / tau)

    def windows(start, level, slope):
        middle, end = output(start, level, slope, ramp / 2), output(start, level, slope, ramp)
        step = slope * ramp / 2
        return {"c1": ((1 + miller) * step - miller * (middle - start)) / step,
                "c2": ((1 + miller) * step - miller * (end - middle)) / step}, end

    rise, end = windows(output(0.0, 0.0, 0.0, gap), 0.0, vdd / ramp)
    fall, _ = windows(output(end, vdd, 0.0, gap), vdd, -vdd / ramp)
    return {"rise": rise, "fall": fall}


def bilinear(slew, load, figure):
    i = max(index for index, value in enumerate(MILLER_SLEWS[:-1]) if value < slew)
    j = max(index for index, value in enumerate(MILLER_LOADS[:-1]) if value < load)
    t = (slew - MILLER_SLEWS[i]) / (MILLER_SLEWS[i + 1] - MILLER_SLEWS[i])
    u = (load - MILLER_LOADS[j]) / (MILLER_LOADS[j + 1] - MILLER_LOADS[j])
    corner = {(a, b): float(f"{miller_charges(MILLER_SLEWS[i + a], MILLER_LOADS[j + b])[figure]:.6g}")
              for a in (0, 1) for b in (0, 1)}
    return ((1 - t) * (1 - u) * corner[0, 0] + t * (1 - u) * corner[1, 0] + (1 - t) * u * corner[0, 1]
            + t * u * corner[1, 1])


def test_deck_charges_agree_with_the_settled_start_where_it_settles():
    for edge in ("rise", "fall"):
        for figure in ("c1", "c2"):
            assert deck_charges(13.7, 1.37)[edge][figure] == pytest.approx(miller_charges(13.7, 1.37)[figure],
                                                                           rel=1e-6)


def test_load_indexed_tables_give_their_hand_values(tmp_path, capsys):
    library = miller_library(tmp_path)
    miller_sidecar(tmp_path)
    code, out, _ = run(tmp_path, capsys, "--points", "2", lib=library, sidecars=tmp_path)
    assert code == 0
    found = rows(out)
    assert len(found) == 4 * 2
    assert any(row["slew"] > MILLER_SLEWS[-2] and row["load"] > MILLER_LOADS[-2] for row in found)
    for row in found:
        figure = "c1" if "capacitance1" in row["table"] else "c2"
        edge = row["table"][-4:]
        assert row["table"].startswith("A->Y combinational: receiver_capacitance")
        assert row["slew"] not in MILLER_SLEWS and row["load"] not in MILLER_LOADS
        assert row["direct"] == pytest.approx(deck_charges(row["slew"], row["load"])[edge][figure], rel=0.005), row
        assert row["written"] == pytest.approx(bilinear(row["slew"], row["load"], figure), rel=1e-4), row
