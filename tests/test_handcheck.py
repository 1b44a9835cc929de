import re
import subprocess
from pathlib import Path
from string import Template

import numpy
import pytest

from recap import characterise, measure, spice
from recap.kit import Kit
from recap.liberty import read
from recap.netlist import write_cell

DECK = Path(__file__).parent / "cases" / "handcheck" / "icgx2_clk_rise.sp"
CELL = "ICGx2_ASAP7_75t_R"
STATE = "CLK:rise:ENA=1,SE=0:IQ=1"
SLEW, LOAD = 40.0, 5.76
START, RAMP, VDD = 400e-12, 50e-12, 0.7


def charge(time, current, start, end):
    inside = (time > start) & (time < end)
    points = numpy.concatenate(([start], time[inside], [end]))
    values = numpy.interp(points, time, current)
    return numpy.trapezoid(values, points)


def hand_run(folder, deck, cell):
    kit = Kit()
    netlist, _ = write_cell(kit, cell, folder)
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi}\n")
    (folder / "hand.sp").write_text(Template(deck.read_text()).substitute(models=kit.models, netlist=netlist,
                                                                         output="hand.txt"))
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True, check=False,
                            env=spice.ngspice_environment(), timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    columns = numpy.loadtxt(folder / "hand.txt")
    time, current, output = columns[:, 0], columns[:, 1], columns[:, 3]
    assert output[time < START].max() < 0.07 and output[-1] < 0.07
    assert output[numpy.searchsorted(time, 900e-12)] > 0.63
    crossing = START + RAMP / 2
    return {"c1": charge(time, current, START, crossing) / (VDD / 2) / 1e-15,
            "c2": charge(time, current, crossing, START + RAMP) / (VDD / 2) / 1e-15}


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    return hand_run(tmp_path_factory.mktemp("hand"), DECK, CELL)


def session(folder, state_key, slew, load, cell=CELL):
    kit = Kit()
    library = read(kit.liberty).library
    plan = characterise.plan_cell(library, cell)
    pin = state_key.split(":")[0]
    state = next(state for state in plan.states[pin] if state.key == state_key)
    path, prepared = write_cell(kit, cell, folder / "netlist")
    return spice.Session(
        cell=cell, netlist=path, ports=prepared.ports, models=kit.models, osdi=kit.osdi, pin=pin,
        inputs=tuple(plan.inputs), outputs=tuple(plan.outputs), sequence=list(state.sequence),
        first_edge=state.first_edge, predicted=list(state.predicted),
        points=[spice.Point(slew, load, (300.0, 300.0))], conditions=measure.Conditions.from_library(library),
        state_key=state.key)


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("characterised")
    return spice.run(session(folder, STATE, SLEW, LOAD), folder)[0]["edges"][0]


def test_receiver_point_matches_a_hand_written_deck(hand, characterised):
    # The CLK to GCLK group's rise tables at 40 ps and 5.76 fF hold this state's figures when it is the greatest
    assert characterised["edge"] == "rise"
    assert characterised["outputs"]["GCLK"]["behaviour"] == "rise"
    for figure in ("c1", "c2"):
        assert characterised[figure] == pytest.approx(hand[figure], rel=0.01), figure
    assert abs(hand["c1"] - hand["c2"]) > 0.05 * hand["c2"]


# The latch's D to Q group and the SETN preset group with when CLK * !RESETN hold these states' figures at
# 40 ps and 5.76 fF, a grid point
@pytest.mark.parametrize("deck, cell, state, output", [
    ("dhlx1_d_rise.sp", "DHLx1_ASAP7_75t_R", "D:rise:CLK=1:IQ=0,IQN=1", "Q"),
    ("dffasrhqnx1_setn_rise.sp", "DFFASRHQNx1_ASAP7_75t_R",
     "SETN:rise:CLK=1,D=0,RESETN=0:IQN=0,IQNN=0:IQN.by=both,IQN.moved=0,IQN.master=1", "QN"),
])
def test_new_kind_of_receiver_point_matches_a_hand_written_deck(tmp_path, deck, cell, state, output):
    hand = hand_run(tmp_path, DECK.parent / deck, cell)
    measured = spice.run(session(tmp_path, state, SLEW, LOAD, cell), tmp_path)[0]["edges"][0]
    assert measured["edge"] == "rise" and measured["outputs"][output]["behaviour"] == "rise"
    for figure in ("c1", "c2"):
        assert measured[figure] == pytest.approx(hand[figure], rel=0.005), figure


def test_fast_output_slew_matches_a_fine_step_run(tmp_path):
    # The same deck with its largest step cut from 5 ps to 0.05 ps is the reference for the output's slew
    fast = session(tmp_path, "CLK:fall:ENA=0,SE=0:IQ=1", 30.0, 1.44)
    text = spice.deck_text(fast)
    fine = re.sub(r"^(tran \S+ \S+ 0 )\S+( uic)$", r"\g<1>0.05p\2", text, flags=re.M)
    assert fine != text
    folder = tmp_path / "fine"
    folder.mkdir()
    (folder / ".spiceinit").write_text(f"osdi {fast.osdi}\n")
    (folder / "fine.sp").write_text(fine)
    result = subprocess.run(["ngspice", "-b", "fine.sp"], cwd=folder, capture_output=True, text=True,
                            check=False, env=spice.ngspice_environment(), timeout=600)
    assert result.returncode == 0
    reference = spice.collect(fast, spice.parse_output(result.stdout, result.stderr, "fine.sp"), "fine.sp")
    measured = spice.run(fast, tmp_path)
    for figure in ("delay", "transition"):
        expected = reference[0]["edges"][0]["outputs"]["GCLK"][figure]
        assert measured[0]["edges"][0]["outputs"]["GCLK"][figure] == pytest.approx(expected, rel=0.02), figure
