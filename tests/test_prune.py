import pytest

from recap import characterise, measure, spice
from recap.characterise import CellRun, CharacteriseError, Context, plan_cell, twin_ratio
from recap.kit import Kit
from recap.liberty import read
from recap.netlist import NetlistError, extract, reached_inputs, write_cell

# A drives an inverter into n1; n1 and B drive a NAND into Y; C drives an inverter into n3, whose output n3
# gates nothing. A's parasitic subckt joins its two gate nodes.
STAGES = """.subckt PM_STAGES%A vss 1 2 3
r1 1 2 5.0
r2 1 3 5.0
c1 1 vss 0.01f
.ends

.subckt STAGES VSS VDD A B C Y
M0 N1 N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=1
M1 N1 N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=1
x_PM_STAGES%A vss A N_M0_g N_M1_g PM_STAGES%A
M2 Y N1 MID VSS nmos_rvt L=2e-08 nfin=1
M3 MID B VSS VSS nmos_rvt L=2e-08 nfin=1
M4 Y N1 VDD VDD pmos_rvt L=2e-08 nfin=1
M5 Y B VDD VDD pmos_rvt L=2e-08 nfin=1
M6 N3 C VSS VSS nmos_rvt L=2e-08 nfin=1
M7 N3 C VDD VDD pmos_rvt L=2e-08 nfin=1
cc1 N3 A 0.01f
.ends
"""


@pytest.fixture(scope="module")
def stages():
    return extract(STAGES, "STAGES")


@pytest.fixture(scope="module")
def shipped():
    return read(Kit().liberty).library


# INPUTS THAT REACH A PIN

def test_an_inverter_input_reaches_nothing(stages):
    assert reached_inputs(stages, "A") == []
    assert reached_inputs(stages, "C") == []


def test_a_gate_input_reaches_its_partner_through_the_driving_stage(stages):
    assert reached_inputs(stages, "B") == ["A"]


def test_a_coupling_capacitor_is_no_path(stages):
    assert reached_inputs(extract(STAGES.replace("cc1 N3 A", "cc1 N3 Y"), "STAGES"), "C") == []


def test_an_input_on_the_channel_path_is_reached(stages):
    text = STAGES.replace("M6 N3 C VSS VSS", "M6 N3 C N1 VSS")
    assert reached_inputs(extract(text, "STAGES"), "C") == ["A"]


def test_an_unknown_pin_fails(stages):
    with pytest.raises(NetlistError, match="D is not a port of STAGES"):
        reached_inputs(stages, "D")


def test_kit_cells_reach_as_their_stages_do():
    text = Kit().netlist.read_text()
    assert reached_inputs(extract(text, "SDFHx1_ASAP7_75t_R"), "CLK") == []
    assert reached_inputs(extract(text, "SDFHx1_ASAP7_75t_R"), "D") == ["CLK", "SE", "SI"]
    assert reached_inputs(extract(text, "ICGx2_ASAP7_75t_R"), "ENA") == ["SE"]


# TWINS

def test_scan_flop_clock_keeps_one_state_of_each_behaviour(shipped):
    cell = "SDFHx1_ASAP7_75t_R"
    plan = plan_cell(shipped, cell, extract(Kit().netlist.read_text(), cell))
    assert len(plan.enumerated("CLK")) == 24 and len(plan.states["CLK"]) == 6
    assert [len(plan.states[pin]) for pin in ("D", "SE", "SI")] == [16, 16, 16]
    for pruned, kept in plan.twins["CLK"]:
        assert pruned.stored == kept.stored and pruned.predicted == kept.predicted
        assert pruned.first_edge == kept.first_edge and pruned.key != kept.key


def test_unpruned_plan_keeps_every_state(shipped):
    plan = plan_cell(shipped, "SDFHx1_ASAP7_75t_R")
    assert len(plan.states["CLK"]) == 24 and plan.twins == {}


def nominal(c=1.0, delay=50.0):
    return {"edges": [{"edge": "rise", "c": c, "c1": c, "c2": c,
                       "outputs": {"QN": {"behaviour": "rise", "delay": delay, "transition": 20.0}}},
                      {"edge": "fall", "c": c, "c1": c, "c2": c, "outputs": {"QN": {"behaviour": "held"}}}]}


@pytest.mark.parametrize("twin, kept, inside", [
    (nominal(c=1.0049), nominal(), True), (nominal(c=1.0051), nominal(), False),
    (nominal(c=0.9951), nominal(), True), (nominal(c=0.9949), nominal(), False),
    (nominal(delay=10.099), nominal(delay=10.0), True), (nominal(delay=10.101), nominal(delay=10.0), False),
    (nominal(delay=50.249), nominal(delay=50.0), True), (nominal(delay=50.251), nominal(delay=50.0), False),
])
def test_twin_allowance_just_inside_and_past(twin, kept, inside):
    assert (twin_ratio(twin, kept) <= 1.0) == inside


@pytest.mark.parametrize("order", [1, -1])
def test_twin_ratio_is_the_worst_figure_in_either_order(order):
    twin = nominal()
    figures = [("c1", 1.002), ("c2", 1.008)][::order]
    for figure, value in figures:
        twin["edges"][1][figure] = value
    assert twin_ratio(twin, nominal()) == pytest.approx(1.6)


def test_twin_without_two_edges_fails():
    twin = nominal()
    twin["edges"].pop()
    with pytest.raises(CharacteriseError, match="two edges"):
        twin_ratio(twin, nominal())


def test_twin_that_differs_at_the_nominal_point_is_kept(shipped, tmp_path):
    cell = "SDFHx1_ASAP7_75t_R"
    plan = plan_cell(shipped, cell, extract(Kit().netlist.read_text(), cell))
    context = Context(kit=Kit(), build=tmp_path, conditions=measure.Conditions.from_library(shipped),
                      netlists={}, jobs=1)
    run = CellRun(context, plan)
    slew, load = plan.nominal
    (first, first_kept), (second, second_kept) = plan.twins["CLK"][:2]
    for state, result in ((first, nominal(c=1.0051)), (first_kept, nominal()), (second, nominal(c=1.0049)),
                          (second_kept, nominal())):
        run.results.points.setdefault(state.key, {})[(slew, load)] = result
    plan.twins = {pin: (twins[:2] if pin == "CLK" else []) for pin, twins in plan.twins.items()}
    run.confirm()
    assert first in plan.states["CLK"] and second not in plan.states["CLK"]
    assert plan.twins["CLK"] == [(second, second_kept)]
    assert [entry["pruned"] for entry in run.confirmed] == [False, True]


# A PRUNED STATE AND ITS TWIN IN NGSPICE

def test_pruned_clock_state_draws_the_charge_of_its_twin(shipped, tmp_path):
    kit = Kit()
    cell = "SDFHx1_ASAP7_75t_R"
    path, prepared = write_cell(kit, cell, tmp_path / "netlist")
    plan = plan_cell(shipped, cell, prepared)
    context = Context(kit=kit, build=tmp_path, conditions=measure.Conditions.from_library(shipped),
                      netlists={cell: (path, prepared)}, jobs=1)
    pruned, kept = next((p, k) for p, k in plan.twins["CLK"] if p.side["SE"] != k.side["SE"])
    slew, load = plan.nominal
    point = spice.Point(slew, load, (characterise.NOMINAL_GAP_PS, characterise.NOMINAL_GAP_PS))
    runs = [spice.run(characterise._session(context, plan, state, [point]), tmp_path)[0] for state in (pruned, kept)]
    for a, b in zip(*(run["edges"] for run in runs)):
        for figure in ("c", "c1", "c2"):
            assert a[figure] == pytest.approx(b[figure], rel=0.005), (a["edge"], figure)
    assert twin_ratio(*runs) <= 1.0


def test_pruned_scan_flop_plans_a_quarter_of_the_grid(shipped):
    cell = "SDFHx1_ASAP7_75t_R"
    plan = plan_cell(shipped, cell, extract(Kit().netlist.read_text(), cell))
    assert characterise.planned_counts(plan) == {"nominal": 72, "grid": 212, "held": 16, "one_d": 48,
                                                 "refinement": 448}
    assert characterise.planned_counts(plan_cell(shipped, cell))["grid"] == 848
