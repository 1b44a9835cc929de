import pytest

from recap import characterise
from recap.characterise import (
    LIMITS, MAX_AXIS, MAX_INSERTED, CellRun, CharacteriseError, check_count, plan_cell, planned_counts,
    within_bound,
)
from recap.kit import Kit
from recap.liberty import read

# Counts printed by `recap plan` for the shipped library.
PLANNED = {
    "ICGx2_ASAP7_75t_R": {"nominal": 20, "grid": 371, "held": 16, "one_d": 32, "refinement": 648},
    "DFFHQNx2_ASAP7_75t_R": {"nominal": 10, "grid": 212, "held": 16, "one_d": 16, "refinement": 380},
    "DFFLQNx1_ASAP7_75t_R": {"nominal": 8, "grid": 106, "held": 16, "one_d": 16, "refinement": 224},
    "DHLx1_ASAP7_75t_R": {"nominal": 7, "grid": 159, "held": 32, "one_d": 0, "refinement": 302},
    "DFFASRHQNx1_ASAP7_75t_R": {"nominal": 229, "grid": 4134, "held": 48, "one_d": 16, "refinement": 6220},
}


@pytest.fixture(scope="module")
def shipped():
    return read(Kit().liberty).library


# PLANNED COUNTS

@pytest.mark.parametrize("cell", sorted(PLANNED))
def test_planned_counts_of_shipped_cells(shipped, cell):
    assert planned_counts(plan_cell(shipped, cell)) == PLANNED[cell]


def test_plan_of_clock_gate(shipped):
    plan = plan_cell(shipped, "ICGx2_ASAP7_75t_R")
    assert plan.inputs == ["CLK", "ENA", "SE"] and plan.outputs == ["GCLK"]
    assert plan.two_dimensional("CLK")
    assert not plan.two_dimensional("ENA") and not plan.two_dimensional("SE")
    assert len(plan.slews) == 7 and len(plan.loads) == 7
    assert plan.nominal == (plan.slews[3], plan.loads[3])


# COUNT CHECKS

def test_count_at_plan_and_limit_passes():
    check_count("grid", 371, 371, LIMITS["grid"])


def test_count_one_past_plan_raises():
    with pytest.raises(CharacteriseError, match="372 transients, over its planned count 371"):
        check_count("grid", 372, 371, 400)


def test_count_one_past_library_limit_raises():
    with pytest.raises(CharacteriseError, match=f"over its limit {LIMITS['held']}"):
        check_count("held", 16, 16, LIMITS["held"] + 1)


# GRID INSERTION

def test_insert_keeps_greatest_misses_in_both_orders():
    axis = list(range(MAX_AXIS - 1))
    assert CellRun.insert(axis, {7.5: 0.6, 15.0: 0.9}) == [15.0]
    assert CellRun.insert(axis, {7.5: 0.9, 15.0: 0.6}) == [7.5]


def test_insert_ranks_many_misses():
    misses = {7.5: 0.6, 15.0: 0.9, 25.0: 0.7, 35.0: 2.0, 50.0: 0.55, 70.0: 1.2}
    assert CellRun.insert([5, 10, 20, 40, 80, 160, 320], misses) == [15.0, 25.0, 35.0, 70.0]
    reversed_misses = {point: 3.0 - miss for point, miss in misses.items()}
    assert CellRun.insert([5, 10, 20, 40, 80, 160, 320], reversed_misses) == [7.5, 15.0, 25.0, 50.0]


def test_insert_tie_is_broken_by_position():
    axis = list(range(MAX_AXIS - 1))
    assert CellRun.insert(axis, {15.0: 0.8, 7.5: 0.8}) == [7.5]


@pytest.mark.parametrize("length", [3, 7, 8, 9, 10, 11, 12])
def test_insert_never_passes_limits(length):
    misses = {float(i) + 0.5: 1.0 + i for i in range(10)}
    inserted = CellRun.insert(list(range(length)), misses)
    assert len(inserted) <= MAX_INSERTED
    assert length + len(inserted) <= max(length, MAX_AXIS)
    assert len(inserted) == max(0, min(MAX_INSERTED, MAX_AXIS - length))


def test_insert_without_misses_adds_nothing():
    assert CellRun.insert([5, 10, 20], {}) == []


# BOUND

@pytest.mark.parametrize("reference, inside, past", [
    (10.0, 10.249, 10.251),
    (10.0, 9.751, 9.749),
    (0.2, 0.2099, 0.2101),
    (-1.0, -1.0249, -1.0251),
])
def test_within_half_bound(reference, inside, past):
    assert within_bound(reference, inside)
    assert not within_bound(reference, past)


def test_within_full_bound():
    assert within_bound(10.0, 10.499, 1.0)
    assert not within_bound(10.0, 10.501, 1.0)
    assert characterise.BOUND_PCT == 5.0 and characterise.BOUND_FF == 0.02


# BENCH AND FAULT COUNTS

def test_rx_counts_of_the_flop(shipped):
    # CLK and D: two edges at three slews and seven scalars each; CLK's group: the bench's two histories of a
    # rising clock that switches QN, one for each stored value, at nine points; five points of the step proof
    plan = plan_cell(shipped, "DFFHQNx2_ASAP7_75t_R")
    assert characterise.rx_counts(plan) == {"rx": 2 * (2 * 3 + 7) + 2 * 9 + 9, "rx_full": 1}


def test_rx_counts_of_the_asynchronous_flop(shipped):
    # four pins at their pin-level points; CLK, RESETN and SETN at nine points for each history of their groups;
    # five points of the step proof
    plan = plan_cell(shipped, "DFFASRHQNx1_ASAP7_75t_R")
    assert characterise.rx_counts(plan) == {"rx": 4 * (2 * 3 + 7) + (8 + 20 + 44) * 9 + 9, "rx_full": 1}


def fault(tmp_path, name, touched, fails):
    patch = tmp_path / f"{name}.patch"
    patch.write_text(f"Deliberate test bug\n--- a/{touched}\n+++ b/{touched}\n")
    return {"name": name, "patch": patch.name, "fails": fails}


def test_only_a_deck_fault_on_the_cell_adds_transients(shipped, tmp_path):
    plan = plan_cell(shipped, "ICGx2_ASAP7_75t_R")
    rebuild = sum(planned_counts(plan).values()) + characterise.rx_counts(plan)["rx"]
    faults = [fault(tmp_path, "netlist", "recap/netlist.py", "spec:rx_offgrid_ICGx2"),
              fault(tmp_path, "writer", "recap/libgen.py", "spec:rx_offgrid_ICGx2"),
              fault(tmp_path, "other", "recap/spice.py", "spec:rx_offgrid_DFFHQNx2")]
    assert characterise.fault_counts(plan, faults, tmp_path) == {"netlist": rebuild}


def test_fault_with_a_missing_or_empty_patch_fails(shipped, tmp_path):
    plan = plan_cell(shipped, "ICGx2_ASAP7_75t_R")
    with pytest.raises(CharacteriseError, match="fault lost"):
        characterise.fault_counts(plan, [{"name": "lost", "patch": "none.patch", "fails": "x"}], tmp_path)
    (tmp_path / "empty.patch").write_text("Deliberate test bug\n")
    with pytest.raises(CharacteriseError, match="names no file"):
        characterise.fault_counts(plan, [{"name": "empty", "patch": "empty.patch", "fails": "x"}], tmp_path)


def test_cell_without_a_measured_rate_fails():
    with pytest.raises(CharacteriseError, match="run recap benchmark --full NOKITx1"):
        characterise.rate("NOKITx1_ASAP7_75t_R")


# GREATEST CHARGE OVER HISTORIES

PRESET_GROUP = ("RESETN", "preset", "(!CLK * D * SETN)")


def greatest_run(shipped, charges):
    # A run whose results hold c1, c2 and the QN delay of the fall edge of each state of the preset group,
    # those given for the two whose last write kept IQN and zero for the others
    run = CellRun.__new__(CellRun)
    run.plan = plan_cell(shipped, "DFFASRHQNx1_ASAP7_75t_R")
    run.results = characterise.Results()
    [group] = [g for g in run.plan.groups if (g.related_pin, g.timing_type, g.when) == PRESET_GROUP]
    records = characterise.candidates(run.plan, group)
    for record in records:
        edges = [{"c1": 0.0, "c2": 0.0}, {"c1": 0.0, "c2": 0.0}]
        figures = {"c1": 0.0, "c2": 0.0, "delay": 0.0}
        if record.state.history["IQN.moved"] == 0:
            figures = dict(charges[record.state.history["IQN.by"]])
        edges[record.index] = {**figures, "outputs": {"QN": {"delay": figures.pop("delay", 30.0)}}}
        run.results.points.setdefault(record.state.key, {})[(20.0, 5.76)] = {"edges": edges}
    return run, group, {r.state.history["IQN.by"]: r for r in records if r.state.history["IQN.moved"] == 0}


@pytest.mark.parametrize("chosen_by, other_by", [("clear", "data"), ("data", "clear")])
def test_greater_history_joins_the_full_grid_in_both_orders(shipped, chosen_by, other_by):
    charges = {chosen_by: {"c1": 0.60, "c2": 0.65}, other_by: {"c1": 0.60, "c2": 0.73}}
    run, group, records = greatest_run(shipped, charges)
    chosen = {records[chosen_by].state.key: records[chosen_by].state}
    added = run.greatest_charges(group, chosen, [(20.0, 5.76)])
    assert [record.state.key for record in added] == [records[other_by].state.key]


def test_history_within_a_tenth_of_the_bound_stays_off_the_grid(shipped):
    # 0.65 fF and 5% of it: a tenth of the bound is 0.00325 fF
    run, group, records = greatest_run(shipped, {"clear": {"c1": 0.60, "c2": 0.65},
                                                 "data": {"c1": 0.60, "c2": 0.65 + 0.0032}})
    chosen = {records["clear"].state.key: records["clear"].state}
    assert run.greatest_charges(group, chosen, [(20.0, 5.76)]) == []
    run, group, records = greatest_run(shipped, {"clear": {"c1": 0.60, "c2": 0.65},
                                                 "data": {"c1": 0.60, "c2": 0.65 + 0.0034}})
    assert len(run.greatest_charges(group, chosen, [(20.0, 5.76)])) == 1


def test_greatest_charge_needs_every_run(shipped):
    run, group, records = greatest_run(shipped, {"clear": {"c1": 0.6, "c2": 0.65}, "data": {"c1": 0.6, "c2": 0.7}})
    del run.results.points[records["data"].state.key]
    with pytest.raises(KeyError):
        run.greatest_charges(group, {}, [(20.0, 5.76)])


@pytest.mark.parametrize("chosen_by, other_by", [("clear", "data"), ("data", "clear")])
def test_slower_history_at_a_corner_joins_the_full_grid_in_both_orders(shipped, chosen_by, other_by):
    charges = {chosen_by: {"c1": 0.6, "c2": 0.7, "delay": 30.0}, other_by: {"c1": 0.6, "c2": 0.7, "delay": 30.3}}
    run, group, records = greatest_run(shipped, charges)
    found = list(records.values())
    chosen = {records[chosen_by].state.key: records[chosen_by].state}
    added = run.slower_at_corners(group, found, chosen, [(20.0, 5.76)])
    assert [record.state.key for record in added] == [records[other_by].state.key]


def test_history_slower_by_under_a_tenth_of_the_bound_stays_off_the_grid(shipped):
    # 2 ps is the floor of the bound at 30 ps, so a tenth is 0.2 ps
    for delay, joins in ((30.19, False), (30.21, True)):
        run, group, records = greatest_run(shipped, {"clear": {"c1": 0.6, "c2": 0.7, "delay": 30.0},
                                                     "data": {"c1": 0.6, "c2": 0.7, "delay": delay}})
        chosen = {records["clear"].state.key: records["clear"].state}
        added = run.slower_at_corners(group, list(records.values()), chosen, [(20.0, 5.76)])
        assert bool(added) == joins
