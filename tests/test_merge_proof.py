import copy

import pytest

from recap import characterise
from recap.characterise import CharacteriseError, merge_differences, merge_proof, prove_merge
from recap.kit import Kit
from recap.liberty import read


def transient(c=1.0, delay=20.0, transition=10.0):
    edge = {"edge": "rise", "c": c, "c1": c, "c2": c,
            "outputs": {"QN": {"behaviour": "fall", "delay": delay, "transition": transition}}}
    held = {"edge": "fall", "c": c, "c1": c, "c2": c, "outputs": {"QN": {"behaviour": "held"}}}
    return {"edges": [edge, held]}


def row(netlist, cell="CELL", slew=5.0, **figures):
    return {"netlist": netlist, "cell": cell, "slew": slew, "load": 1.44, "result": transient(**figures)}


def beyond(full, merged):
    return [text for ratio, text in merge_differences(full, merged, "here") if ratio > 1.0]


# ALLOWANCES

def test_equal_transients_pass():
    assert beyond(transient(), transient()) == []


@pytest.mark.parametrize("c, step, passes", [
    (20.0, 0.0199, True), (20.0, 0.0201, False),
    (2.0, 0.0099, True), (2.0, 0.0101, False),
])
def test_capacitance_just_inside_and_past_its_allowance(c, step, passes):
    found = beyond(transient(c=c), transient(c=c + step))
    assert (found == []) == passes
    if not passes:
        assert len(found) == 6 and "edge 1 c:" in found[0]


@pytest.mark.parametrize("figure, base, step, passes", [
    ("delay", 20.0, 0.0499, True), ("delay", 20.0, 0.0501, False),
    ("delay", 100.0, 0.0999, True), ("delay", 100.0, 0.1001, False),
    ("transition", 10.0, -0.0501, False), ("transition", 10.0, -0.0499, True),
])
def test_timing_just_inside_and_past_its_allowance(figure, base, step, passes):
    found = beyond(transient(**{figure: base}), transient(**{figure: base + step}))
    assert (found == []) == passes
    if not passes:
        assert found == [found[0]] and f"QN {figure}" in found[0]


def test_missing_figure_on_the_merged_netlist_fails():
    merged = transient()
    del merged["edges"][0]["outputs"]["QN"]["delay"]
    with pytest.raises(CharacteriseError, match="no delay on the merged netlist"):
        merge_differences(transient(), merged, "here")


def test_missing_edge_fails():
    merged = transient()
    merged["edges"].pop()
    with pytest.raises(CharacteriseError, match="2 edges on the full netlist, 1 on the merged"):
        merge_differences(transient(), merged, "here")


def test_garbled_transient_fails():
    merged = copy.deepcopy(transient())
    merged["edges"][0]["c"] = "0.5"
    with pytest.raises(TypeError):
        merge_differences(transient(), merged, "here")


# WORST OF SEVERAL POINTS

@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_comes_first_in_either_order(order):
    rows = [row("full", slew=5.0), row("merged", slew=5.0, delay=20.2),
            row("full", slew=320.0), row("merged", slew=320.0, delay=20.06)][::order]
    compared = merge_proof(rows)
    assert "5 ps" in compared[0][1] and compared[0][0] == pytest.approx(4.0)
    assert "320 ps" in compared[1][1] and compared[1][0] == pytest.approx(1.2)


def test_point_without_its_full_twin_fails():
    with pytest.raises(CharacteriseError, match="lacks the full netlist at"):
        merge_proof([row("full"), row("merged"), row("merged", slew=320.0)])


def test_no_full_run_fails():
    with pytest.raises(CharacteriseError, match="both netlists"):
        merge_proof([row("merged")])


def test_cell_without_any_full_run_fails():
    rows = [row("full"), row("merged"), row("merged", cell="OTHER")]
    with pytest.raises(CharacteriseError, match="every cell"):
        merge_proof(rows)


def test_only_a_listed_cell_may_leave_out_its_slow_corners():
    light, heavy = dict(row("merged"), load=1.44), dict(row("merged"), load=46.08)
    rows = [dict(light, netlist="full"), light, heavy]
    with pytest.raises(CharacteriseError, match="lacks the full netlist"):
        merge_proof(rows)
    listed = [dict(item, cell="SDFHx1_ASAP7_75t_R") for item in rows]
    assert len(merge_proof(listed)) == 8


# SECOND SIMULATION

def test_merge_moves_no_figure_of_the_clock_gate(tmp_path):
    # Every cell is proved this way by each build (recap lib), so the unit tests keep one
    kit = Kit()
    cell = kit.cell("ICGx2")
    library = read(kit.liberty).library
    records = tmp_path / "records.json"
    records.write_text('{"runs": {}}')
    compared = characterise.MergeProof(kit, library, [cell], tmp_path, records).finish()
    assert len(compared) == 4 * 6 + 4 * 4
    assert compared[0][0] <= 1.0

    # a second proof of the same build takes its runs from the cache, a timing never does
    def entries():
        return {path: path.stat().st_mtime_ns for path in (tmp_path / "benchmark").rglob("cache/*.json")}

    written = entries()
    assert len(written) == 8
    assert characterise.MergeProof(kit, library, [cell], tmp_path, records).finish() == compared
    assert entries() == written
    characterise.benchmark(kit, library, [cell], tmp_path, full=True, jobs=1)
    assert all(entries()[path] > stamp for path, stamp in written.items())


def test_merge_proof_of_a_build_fails_on_a_moved_figure():
    with pytest.raises(CharacteriseError, match="moves CELL 5 ps 1.44 fF edge 1 c: full 1 fF, merged 1.5 fF"):
        prove_merge([row("full"), row("merged", c=1.5)], 0.0)


def test_merge_proof_that_cannot_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    kit = Kit()
    with pytest.raises(CharacteriseError, match="stopped with exit code 1"):
        characterise.MergeProof(kit, read(kit.liberty).library, [kit.cell("ICGx2")], tmp_path).finish()
