import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from recap import characterise, measure, spice
from recap.characterise import (CharacteriseError, corner_sessions, read_records, step_proof, timed_run,
                                write_records)
from recap.kit import Kit
from recap.liberty import read

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "icg_clock_gate_length.patch"


def transient(c=1.0, delay=20.0, transition=10.0):
    tail = {"c3": 0.01, "half": 2.0, "quiet": 20.0}
    edge = {"edge": "rise", "c": c, "c1": c, "c2": c, **tail,
            "outputs": {"QN": {"behaviour": "fall", "delay": delay, "transition": transition}}}
    held = {"edge": "fall", "c": c, "c1": c, "c2": c, **tail, "outputs": {"QN": {"behaviour": "held"}}}
    return {"points": 100, "edges": [edge, held]}


CANDIDATE_PS = 20.0


def row(step=spice.MAX_STEP_PS, netlist="merged", cell="CELL", slew=5.0, **figures):
    found = {"netlist": netlist, "cell": cell, "slew": slew, "load": 1.44, "max_step": step,
             "result": transient(**figures)}
    return dict(found, candidate=True) if step != spice.MAX_STEP_PS else found


def pair(slew=5.0, cell="CELL", **figures):
    return [row(slew=slew, cell=cell), row(CANDIDATE_PS, slew=slew, cell=cell, **figures)]


def beyond(rows):
    return [text for ratio, text in step_proof(rows) if ratio > 1.0]


# STEP PROOF OF A CANDIDATE CEILING

@pytest.mark.parametrize("figures, passes", [
    ({"c": 1.0099}, True), ({"c": 1.0101}, False),
    ({"c": 20.0199}, True), ({"c": 20.0201}, False),
    ({"delay": 20.0499}, True), ({"delay": 20.0501}, False),
    ({"transition": 9.9501}, True), ({"transition": 9.9499}, False),
])
def test_figures_just_inside_and_past_the_allowance(figures, passes):
    rows = pair(**figures)
    if figures.get("c", 1.0) > 10.0:
        rows[0]["result"] = transient(c=20.0)
    found = beyond(rows)
    assert (found == []) == passes
    if not passes:
        assert "5 ps step" in found[0] and "20 ps step" in found[0]
        assert found[0].index("5 ps step") < found[0].index("20 ps step")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_comes_first_in_either_order(order):
    rows = (pair(slew=5.0, delay=20.2) + pair(slew=320.0, delay=20.06))[::order]
    compared = step_proof(rows)
    assert "CELL 5 ps" in compared[0][1] and compared[0][0] == pytest.approx(4.0)
    assert "CELL 320 ps" in compared[1][1] and compared[1][0] == pytest.approx(1.2)


def test_point_without_its_run_at_the_build_ceiling_fails():
    with pytest.raises(CharacteriseError, match="step proof lacks CELL at 320 ps and 1.44 fF at the 5 ps step"):
        step_proof(pair() + [row(CANDIDATE_PS, slew=320.0)])


def test_point_without_its_candidate_run_fails():
    with pytest.raises(CharacteriseError, match="step proof needs each corner point"):
        step_proof(pair() + [row(slew=320.0)])


def test_cell_without_candidate_runs_fails():
    with pytest.raises(CharacteriseError, match="step proof needs each corner point"):
        step_proof(pair() + [row(cell="OTHER")])


def test_no_candidate_run_fails():
    with pytest.raises(CharacteriseError, match="step proof needs"):
        step_proof([row()])


def test_missing_figure_at_the_step_taken_fails():
    rows = pair()
    del rows[1]["result"]["edges"][0]["outputs"]["QN"]["delay"]
    with pytest.raises(CharacteriseError, match="no delay at the 20 ps step"):
        step_proof(rows)


def test_garbled_figure_fails():
    rows = pair()
    rows[1]["result"]["edges"][0]["c1"] = "1.0"
    with pytest.raises(TypeError):
        step_proof(rows)


# RECORDS

def test_missing_records_fail(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read the proof records"):
        read_records(tmp_path / "records.json")


@pytest.mark.parametrize("text", ['{"runs": ', '{"generator": "x"}', '[1, 2]', '{"runs": []}'])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "records.json"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match="proof records"):
        read_records(path)


def test_records_of_other_cells_stay_when_a_cell_is_recorded_again(tmp_path):
    path = tmp_path / "records.json"
    first = [dict(row(netlist="full", cell=cell), key=f"{cell}-full") for cell in ("A", "B")]
    assert write_records(first, path) == 2
    again = [dict(row(netlist="full", cell="A", slew=320.0), key="A-full-320"), dict(row(cell="A"), key="A")]
    assert write_records(again, path) == 2
    runs = read_records(path)
    assert sorted(runs) == ["A-full-320", "B-full"]
    assert "recap benchmark --full --record" in json.loads(path.read_text())["generator"]


@pytest.fixture(scope="module")
def clock_gate_sessions(tmp_path_factory):
    kit = Kit()
    library = read(kit.liberty).library
    build = tmp_path_factory.mktemp("proof")
    return build, corner_sessions(kit, library, kit.cell("ICGx2"), build, merge=False)


def test_record_under_the_deck_key_stands_for_the_run(clock_gate_sessions):
    build, sessions = clock_gate_sessions
    session = sessions[0]
    key = spice.cache_key(session, spice.deck_text(session))
    entry = dict(transient(), slew=session.points[0].slew, load=session.points[0].load)
    for number, edge in enumerate(entry["edges"]):
        edge["edge"] = measure.edge_pair(session.first_edge)[number]
        edge["outputs"] = {output: {"behaviour": behaviour, "delay": 20.0, "settle": 30.0, "transition": 10.0}
                           for output, behaviour in session.predicted[number].items()}
    recorded = timed_run((session, str(build), False, {key: {"result": entry}}))
    assert recorded["recorded"] and recorded["result"] == entry and recorded["max_step"] == spice.MAX_STEP_PS
    assert not (build / f"{session.cell}_{session.points[0].slew:g}_{session.points[0].load:g}").exists()


def test_record_of_another_simulator_does_not_serve(clock_gate_sessions, monkeypatch):
    build, sessions = clock_gate_sessions
    session = sessions[0]
    key = spice.cache_key(session, spice.deck_text(session))
    monkeypatch.setattr(spice, "ngspice_version", lambda: "46")
    assert spice.cache_key(session, spice.deck_text(session)) != key


def test_damaged_record_is_named_and_run_again(clock_gate_sessions, capsys):
    build, sessions = clock_gate_sessions
    session = sessions[0]
    key = spice.cache_key(session, spice.deck_text(session))
    found = timed_run((session, str(build), False, {key: {"result": dict(transient(), slew=-1.0)}}))
    assert "recorded" not in found and found["seconds"] > 0.0
    assert f"proof record {key[:12]} of {session.cell} is damaged" in capsys.readouterr().err


def test_committed_records_hold_the_full_netlist_corners_of_every_cell():
    runs = read_records(characterise.RECORDS)
    counts = {}
    for entry in runs.values():
        assert entry["netlist"] == "full" and entry["max_step"] == spice.MAX_STEP_PS
        short = entry["cell"].split("_ASAP7_")[0]
        counts[short] = counts.get(short, 0) + 1
    assert counts == {"ICGx2": 4, "DFFHQNx2": 4, "DFFLQNx1": 4, "DHLx1": 4, "SDFHx1": 1, "DFFASRHQNx1": 4}


# THE FAULT'S COPY

def proofs_of_a_copy(tmp_path, patch=None):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", "*.egg-info"))
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    script = ("import json, sys\n"
              "from recap import characterise\n"
              "from recap.kit import Kit\n"
              "from recap.liberty import read\n"
              "kit = Kit()\n"
              "found = characterise.MergeProof(kit, read(kit.liberty).library, [kit.cell('ICGx2')], 'build')"
              ".finish()\n"
              "rows = json.loads(open('build/benchmark/proof.json').read())\n"
              "print(json.dumps({'recorded': sum(1 for r in rows if r.get('recorded')), 'rows': len(rows),"
              " 'merge': found[0][0]}))\n")
    environment = dict(os.environ, PYTHONPATH=str(copy))
    result = subprocess.run([sys.executable, "-c", script], cwd=copy, env=environment, capture_output=True,
                            text=True, check=False)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout.splitlines()[-1]), result.stderr


def test_copy_of_the_project_takes_the_clock_gate_records(tmp_path):
    found, printed = proofs_of_a_copy(tmp_path)
    assert found["recorded"] == 4 and found["rows"] == 8
    assert "4 of its 8 transients taken from records.json" in printed


def test_copy_with_the_gate_length_fault_runs_the_clock_gate_again_and_passes_its_proofs(tmp_path):
    # The patched netlist changes the key of every clock-gate deck, so none of its records serves, and both
    # netlists of the proof carry the fault
    found, printed = proofs_of_a_copy(tmp_path, FAULT)
    assert found["recorded"] == 0 and found["rows"] == 8 and found["merge"] <= 1.0
    assert "0 of its 8 transients taken from records.json" in printed
