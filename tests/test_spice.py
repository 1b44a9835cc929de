import copy
import json
import math
import re
import subprocess
from pathlib import Path

import pytest
from branch import branch_figures

from recap import characterise, measure, netlist, spice
from recap.characterise import plan_cell
from recap.kit import Kit
from recap.liberty import LibertyError, read
from recap.measure import Conditions, MeasureError
from recap.spice import Point, Session, SpiceError

CASES = Path(__file__).parent / "cases" / "characterise"
VDD = 0.7
DECK = Path("/made/up/runs/w1/CAP1F_A_000000000000.sp")


@pytest.fixture(scope="module")
def shipped():
    return read(Kit().liberty).library


def made_up_session(points, predicted=None, cell="CAP1F", netlist_file="cap1f.sp", osdi=None):
    return Session(
        cell=cell, netlist=CASES / netlist_file, ports=("VSS", "VDD", "A", "Y"),
        models=CASES / "models.pm", osdi=osdi or CASES / "models.pm", pin="A", inputs=("A",),
        outputs=("Y",), sequence=[{"A": 0}], first_edge="rise",
        predicted=predicted or [{"Y": "held"}, {"Y": "held"}], points=points,
        conditions=Conditions(vdd=VDD), state_key="A:rise::")


def printed_values(session, count=500, y=(0.0, 0.0, 0.0, 0.0)):
    values = {}
    for index, _ in enumerate(session.points):
        values[f"p{index}_points"] = float(count)
        for number, sign in ((1, 1.0), (2, -1.0)):
            prefix = f"p{index}e{number}"
            values[f"{prefix}_q"] = sign * 0.7e-15
            values[f"{prefix}_qa"] = sign * 0.35e-15
            values[f"{prefix}_qb"] = sign * 0.35e-15
            values[f"{prefix}_y_before"] = y[2 * number - 2]
            values[f"{prefix}_y_after"] = y[2 * number - 1]
            _, first, second, _ = spice.edge_times(session, session.points[index])
            end = (first if number == 1 else second) + session.conditions.ramp(session.points[index].slew)
            values.update({f"{prefix}_peak": 5e-5, f"{prefix}_last": 1e-9, f"{prefix}_q3": sign * 0.07e-15,
                           f"{prefix}_quiet": (end + 30.0) * 1e-12, f"{prefix}_half": (end + 4.0) * 1e-12})
    return values


# NGSPICE OUTPUT

CLEAN = """No. of Data Rows : 293
p0e1_q              =  6.98250e-16 from=  2.08000e-10 to=  2.14250e-10
p0e1_y_before       =  0.000000e+00
p0_points = 2.930000e+02
ngspice-45 done
"""


def test_clean_output_is_parsed():
    values = spice.parse_output(CLEAN, "", DECK)
    assert values == {"p0e1_q": 6.9825e-16, "p0e1_y_before": 0.0, "p0_points": 293.0}


@pytest.mark.parametrize("stdout, stderr", [
    (CLEAN, "Error: measure  p0e1_t50  :  out of interval\n"),
    (CLEAN + "doAnalyses: TRAN:  Timestep too small; time = 2.1e-10, timestep = 1.25e-22: trouble with node \"a\"\n", ""),
    (CLEAN.replace("ngspice-45 done", "tran simulation(s) aborted"), ""),
])
def test_failure_lines_raise_naming_the_deck(stdout, stderr):
    with pytest.raises(SpiceError) as raised:
        spice.parse_output(stdout, stderr, DECK)
    assert str(DECK) in str(raised.value)


# COLLECTING A POINT

def test_collect_gives_hand_figures():
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))])
    [record] = spice.collect(session, printed_values(session), DECK)
    assert record["points"] == 500
    assert [edge["edge"] for edge in record["edges"]] == ["rise", "fall"]
    for edge in record["edges"]:
        assert edge["c"] == pytest.approx(1.0, rel=1e-12)
        assert edge["c1"] == pytest.approx(1.0, rel=1e-12)
        assert edge["c2"] == pytest.approx(1.0, rel=1e-12)
        assert edge["c3"] == pytest.approx(0.1, rel=1e-12)
        assert edge["quiet"] == pytest.approx(30.0, abs=1e-9)
        assert edge["half"] == pytest.approx(4.0, abs=1e-9)
        assert edge["outputs"] == {"Y": {"behaviour": "held"}}


@pytest.mark.parametrize("share, fails", [(0.01, True), (0.0099, False)])
def test_tail_past_its_gap_raises(share, fails):
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))])
    values = printed_values(session)
    values["p0e2_last"] = share * values["p0e2_peak"]
    if fails:
        with pytest.raises(MeasureError, match="edge 2: the pin current was still 1% of its peak"):
            spice.collect(session, values, DECK)
    else:
        spice.collect(session, values, DECK)


def test_pin_without_current_raises():
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))])
    values = printed_values(session)
    values["p0e1_peak"] = 0.0
    with pytest.raises(MeasureError, match="edge 1: the pin drew no current"):
        spice.collect(session, values, DECK)


def test_gap_holds_the_longer_of_output_settling_and_tail():
    record = {"edges": [{"quiet": 40.0, "outputs": {"Y": {"settle": 25.0}}},
                        {"quiet": 12.0, "outputs": {"Y": {"settle": 25.0}}}]}
    assert characterise._settle(record) == [40.0, 25.0]
    record["edges"][0]["outputs"]["Y"]["settle"] = 41.0
    assert characterise._settle(record) == [41.0, 25.0]


@pytest.mark.parametrize("name", ["p0_points", "p0e1_q", "p0e2_qa", "p0e2_qb", "p0e1_y_before", "p0e2_y_after",
                                  "p0e1_peak", "p0e2_last", "p0e1_quiet", "p0e2_q3", "p0e1_half"])
def test_missing_measure_raises(name):
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))])
    values = printed_values(session)
    del values[name]
    with pytest.raises(MeasureError) as raised:
        spice.collect(session, values, DECK)
    assert str(DECK) in str(raised.value)


def test_missing_measure_of_second_point_raises():
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0)), Point(20.0, 1.0, (100.0, 100.0))])
    values = printed_values(session)
    del values["p1e2_q"]
    with pytest.raises(MeasureError, match="p1e2_q"):
        spice.collect(session, values, DECK)


def test_point_just_past_limit_raises():
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))])
    with pytest.raises(MeasureError, match=f"over the limit of {spice.POINT_LIMIT}"):
        spice.collect(session, printed_values(session, count=spice.POINT_LIMIT + 1), DECK)


def test_point_at_limit_passes():
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))])
    [record] = spice.collect(session, printed_values(session, count=spice.POINT_LIMIT), DECK)
    assert record["points"] == spice.POINT_LIMIT


def test_own_point_limit_is_used():
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))])
    session.point_limit = 300
    with pytest.raises(MeasureError, match="301 time points"):
        spice.collect(session, printed_values(session, count=301), DECK)


def test_switched_output_where_held_predicted_raises():
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))])
    values = printed_values(session, y=(0.0, 0.7, 0.7, 0.7))
    with pytest.raises(MeasureError, match="Y was rise, the cell's function predicts held"):
        spice.collect(session, values, DECK)


def test_held_output_where_switch_predicted_raises():
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))],
                              predicted=[{"Y": "rise"}, {"Y": "fall"}])
    values = printed_values(session, y=(0.0, 0.0, 0.0, 0.0))
    with pytest.raises(MeasureError, match="Y was held, the cell's function predicts rise"):
        spice.collect(session, values, DECK)


@pytest.mark.parametrize("y", [(0.0, 0.35, 0.0, 0.0), (0.0, 0.0701, 0.0, 0.0), (0.0, 0.0, 0.0701, 0.0),
                               (0.6299, 0.6299, 0.0, 0.0)])
def test_output_not_settled_raises(y):
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))])
    with pytest.raises(MeasureError, match="Y had not settled"):
        spice.collect(session, printed_values(session, y=y), DECK)


def test_output_just_inside_rails_is_held():
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))])
    [record] = spice.collect(session, printed_values(session, y=(0.0699, 0.0699, 0.0, 0.0)), DECK)
    assert record["edges"][0]["outputs"]["Y"] == {"behaviour": "held"}


SLEW_CROSSINGS = {"p0e1_y_slew_start": 226.0e-12, "p0e1_y_slew_end": 234.0e-12,
                  "p0e2_y_slew_start": 341.75e-12, "p0e2_y_slew_end": 352.75e-12}


def test_switching_output_delay_from_ramp_crossing():
    # the edge starts after one sequence step of 208 ps at 1 fF, its 12.5 ps ramp crosses 50% at 214.25 ps
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))], predicted=[{"Y": "rise"}, {"Y": "fall"}])
    values = printed_values(session, y=(0.0, 0.7, 0.7, 0.0))
    values.update({"p0e1_y_t50": 230.25e-12, "p0e1_y_t90": 234.25e-12,
                   "p0e2_y_t50": 346.75e-12, "p0e2_y_t90": 352.75e-12})
    values.update(SLEW_CROSSINGS)
    [record] = spice.collect(session, values, DECK)
    first, second = (edge["outputs"]["Y"] for edge in record["edges"])
    assert first["behaviour"] == "rise" and second["behaviour"] == "fall"
    assert first["delay"] == pytest.approx(16.0, abs=1e-9)
    assert first["settle"] == pytest.approx(20.0, abs=1e-9)
    assert first["transition"] == pytest.approx(8.0, abs=1e-9)
    assert second["delay"] == pytest.approx(20.0, abs=1e-9)
    assert second["settle"] == pytest.approx(26.0, abs=1e-9)
    assert second["transition"] == pytest.approx(11.0, abs=1e-9)


def test_transition_is_divided_by_the_derate():
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))], predicted=[{"Y": "rise"}, {"Y": "fall"}])
    session.conditions = Conditions(vdd=VDD, slew_derate=0.5)
    values = printed_values(session, y=(0.0, 0.7, 0.7, 0.0))
    values.update({"p0e1_y_t50": 230.25e-12, "p0e1_y_t90": 234.25e-12,
                   "p0e2_y_t50": 346.75e-12, "p0e2_y_t90": 352.75e-12})
    values.update(SLEW_CROSSINGS)
    [record] = spice.collect(session, values, DECK)
    assert [edge["outputs"]["Y"]["transition"] for edge in record["edges"]] == pytest.approx([16.0, 22.0])


@pytest.mark.parametrize("name", sorted(SLEW_CROSSINGS))
def test_switching_output_without_slew_crossing_raises(name):
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))], predicted=[{"Y": "rise"}, {"Y": "fall"}])
    values = printed_values(session, y=(0.0, 0.7, 0.7, 0.0))
    values.update({"p0e1_y_t50": 230.25e-12, "p0e1_y_t90": 234.25e-12,
                   "p0e2_y_t50": 346.75e-12, "p0e2_y_t90": 352.75e-12})
    values.update(SLEW_CROSSINGS)
    del values[name]
    with pytest.raises(MeasureError, match=f"{name} is missing") as raised:
        spice.collect(session, values, DECK)
    assert str(DECK) in str(raised.value)


def test_switching_output_without_crossing_measure_raises():
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))], predicted=[{"Y": "rise"}, {"Y": "fall"}])
    values = printed_values(session, y=(0.0, 0.7, 0.7, 0.0))
    values.update({"p0e1_y_t50": 230.25e-12, "p0e1_y_t90": 234.25e-12, "p0e2_y_t50": 346.75e-12})
    values.update(SLEW_CROSSINGS)
    with pytest.raises(MeasureError, match="p0e2_y_t90"):
        spice.collect(session, values, DECK)


# CONDITIONS AND CHARGE WINDOWS

def test_ramp_for_ten_ninety_thresholds():
    conditions = Conditions(vdd=VDD)
    assert conditions.ramp(10.0) == pytest.approx(12.5, rel=1e-12)
    assert conditions.ramp(80.0) == pytest.approx(100.0, rel=1e-12)


def test_ramp_follows_derate_and_thresholds():
    conditions = Conditions(vdd=VDD, slew_lower_rise_pct=20.0, slew_upper_rise_pct=80.0,
                            slew_lower_fall_pct=20.0, slew_upper_fall_pct=80.0, slew_derate=0.5)
    assert conditions.ramp(30.0) == pytest.approx(25.0, rel=1e-12)


@pytest.mark.parametrize("changed", [{"slew_upper_fall_pct": 80.0}, {"slew_lower_rise_pct": 20.0}])
def test_rise_fall_threshold_mismatch_raises(changed):
    with pytest.raises(MeasureError, match="slew thresholds differ"):
        Conditions(vdd=VDD, **changed).ramp(10.0)


def test_crossing_fraction_of_each_edge():
    conditions = Conditions(vdd=VDD, input_rise_pct=40.0, input_fall_pct=30.0)
    assert conditions.crossing_fraction("rise") == pytest.approx(0.4, rel=1e-12)
    assert conditions.crossing_fraction("fall") == pytest.approx(0.7, rel=1e-12)
    swapped = Conditions(vdd=VDD, input_rise_pct=30.0, input_fall_pct=40.0)
    assert swapped.crossing_fraction("rise") == pytest.approx(0.3, rel=1e-12)
    assert swapped.crossing_fraction("fall") == pytest.approx(0.6, rel=1e-12)


def test_charge_windows_split_at_crossing():
    conditions = Conditions(vdd=VDD, input_rise_pct=40.0, input_fall_pct=30.0)
    rise = measure.charge_measures("p0e1", "rise", 100.0, 50.0, conditions)
    fall = measure.charge_measures("p0e2", "fall", 300.0, 50.0, conditions)
    assert rise[1].endswith("from=100p to=120p") and rise[2].endswith("from=120p to=150p")
    assert fall[1].endswith("from=300p to=335p") and fall[2].endswith("from=335p to=350p")


def test_capacitance_signs():
    # 1 fF charged to 0.4 of 0.7 V at the rise crossing, discharged to 0.3 of it at the fall crossing
    conditions = Conditions(vdd=VDD, input_rise_pct=40.0, input_fall_pct=30.0)
    rise = measure.capacitances("rise", {"q": 0.7e-15, "qa": 0.28e-15, "qb": 0.42e-15}, conditions)
    fall = measure.capacitances("fall", {"q": -0.7e-15, "qa": -0.49e-15, "qb": -0.21e-15}, conditions)
    for figures in (rise, fall):
        assert figures == pytest.approx({"c": 1.0, "c1": 1.0, "c2": 1.0}, rel=1e-12)


def test_charge_of_wrong_sign_gives_negative_capacitance():
    conditions = Conditions(vdd=VDD)
    figures = measure.capacitances("fall", {"q": 0.7e-15, "qa": 0.35e-15, "qb": 0.35e-15}, conditions)
    assert figures == pytest.approx({"c": -1.0, "c1": -1.0, "c2": -1.0}, rel=1e-12)


def test_conditions_from_shipped_header(shipped):
    conditions = Conditions.from_library(shipped)
    assert conditions.vdd == 0.7
    assert conditions.ramp(10.0) == pytest.approx(12.5, rel=1e-12)
    assert conditions.crossing_fraction("fall") == pytest.approx(0.5, rel=1e-12)


def test_conditions_from_header_without_derate_fails(shipped):
    library = copy.deepcopy(shipped)
    assert library.remove("slew_derate_from_library") == 1
    with pytest.raises((MeasureError, LibertyError), match="slew_derate_from_library"):
        Conditions.from_library(library)


# REAL NGSPICE RUNS ON MADE-UP CELLS

def run_made_up(cell, netlist_file, build):
    session = made_up_session([Point(5.0, 1.0, (100.0, 100.0)), Point(80.0, 1.0, (100.0, 100.0))],
                              cell=cell, netlist_file=netlist_file, osdi=Kit().osdi)
    return session, spice.run(session, build)


def test_ideal_capacitor_gives_one_femtofarad(tmp_path):
    _, points = run_made_up("CAP1F", "cap1f.sp", tmp_path)
    assert [point["slew"] for point in points] == [5.0, 80.0]
    for point in points:
        assert [edge["edge"] for edge in point["edges"]] == ["rise", "fall"]
        for edge in point["edges"]:
            for figure in ("c", "c1", "c2"):
                assert edge[figure] == pytest.approx(1.0, rel=0.005), (point["slew"], figure, edge)
            assert abs(edge["c3"]) < 0.001 and edge["half"] < edge["quiet"] < 0.1
            assert edge["outputs"] == {"Y": {"behaviour": "held"}}


def test_branch_tail_against_its_closed_form(tmp_path):
    session = made_up_session([Point(5.0, 1.0, (200.0, 200.0)), Point(40.0, 1.0, (200.0, 200.0))],
                              cell="BRANCH", netlist_file="branch.sp", osdi=Kit().osdi)
    for point in spice.run(session, tmp_path):
        for edge in point["edges"]:
            # The tail is read between time points up to 5 ps apart, so its times hold to a tenth of a
            # picosecond or so and its charge to about 1%.
            place = (point["slew"], edge["edge"])
            hand = branch_figures(point["slew"], edge["quiet"])
            assert edge["c1"] == pytest.approx(hand["c1"], rel=0.005), place
            assert edge["c2"] == pytest.approx(hand["c2"], rel=0.005), place
            assert edge["c3"] == pytest.approx(hand["c3"], rel=0.015), place
            assert edge["half"] == pytest.approx(hand["half"], abs=0.2), place
            assert edge["quiet"] == pytest.approx(hand["quiet"], abs=1.0), place


def test_gap_grows_for_a_tail_that_outlasts_it(tmp_path, capsys):
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0)), Point(80.0, 1.0, (100.0, 100.0))],
                              cell="SLOWBRANCH", netlist_file="branch.sp", osdi=Kit().osdi)
    points = spice.run(session, tmp_path)
    for point in points:
        # the edge back starts while 1% of the first edge's tail still flows, so only the first is by hand
        edge = point["edges"][0]
        hand = branch_figures(point["slew"], edge["quiet"], resistance=400e3)
        assert edge["quiet"] == pytest.approx(hand["quiet"], rel=0.02), point["slew"]
        assert edge["c3"] == pytest.approx(hand["c3"], rel=0.015), point["slew"]
        assert all(edge["quiet"] > 100.0 for edge in point["edges"])
    printed = capsys.readouterr().err
    assert "SLOWBRANCH A:rise::: the gaps of the point at 10 ps and 1 fF grown 4 and 2 times for its tail" in printed

    # a later build takes the grown points from the cache under the session's own deck
    assert spice.run_timed(session, tmp_path) == (points, None)


def test_gap_grown_past_its_count_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "GAP_GROWTHS", 1)
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))], cell="SLOWBRANCH", netlist_file="branch.sp",
                              osdi=Kit().osdi)
    with pytest.raises(measure.TailError, match="tail of edge 1 at 10 ps and 1 fF outlasts its gap grown 2 times"):
        spice.run(session, tmp_path)
    assert not list(tmp_path.glob("cache/*"))


FOLLOWS = [{"Y": "rise"}, {"Y": "fall"}]


def run_follower(cell, build):
    session = made_up_session([Point(10.0, 1.0, (200.0, 200.0)), Point(80.0, 1.0, (200.0, 200.0))],
                              predicted=FOLLOWS, cell=cell, netlist_file="delays.sp", osdi=Kit().osdi)
    return spice.run(session, build)


def low_pass(t, ramp, tau):
    # Share of the swing after a ramp of the given length through a first-order low-pass
    if t <= ramp:
        return (t - tau * (1.0 - math.exp(-t / tau))) / ramp
    return 1.0 - tau / ramp * (math.exp(-(t - ramp) / tau) - math.exp(-t / tau))


def crossing(share, ramp, tau):
    low, high = 0.0, ramp + 30.0 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if low_pass(middle, ramp, tau) < share else (low, middle)
    return (low + high) / 2


def expected(slew, tau):
    ramp = slew / 0.8
    return crossing(0.5, ramp, tau) - ramp / 2, crossing(0.9, ramp, tau) - crossing(0.1, ramp, tau)


def test_known_delay_and_slope_are_measured(tmp_path):
    for point in run_follower("RC20", tmp_path):
        delay, transition = expected(point["slew"], 20.0)
        for edge in point["edges"]:
            output = edge["outputs"]["Y"]
            assert output["delay"] == pytest.approx(delay, rel=0.005), (point["slew"], edge["edge"])
            assert output["transition"] == pytest.approx(transition, rel=0.005), (point["slew"], edge["edge"])


def test_unequal_rise_and_fall_delays_keep_their_edges(tmp_path):
    for point in run_follower("SKEWED", tmp_path):
        rise, fall = (edge["outputs"]["Y"] for edge in point["edges"])
        for output, tau in ((rise, 30.0), (fall, 10.0)):
            delay, transition = expected(point["slew"], tau)
            assert output["delay"] == pytest.approx(delay, rel=0.005), (point["slew"], tau)
            assert output["transition"] == pytest.approx(transition, rel=0.005), (point["slew"], tau)


def test_output_that_never_crosses_fails_naming_the_deck(tmp_path):
    session = made_up_session([Point(10.0, 1.0, (100.0, 100.0))], predicted=FOLLOWS, osdi=Kit().osdi)
    with pytest.raises((SpiceError, MeasureError)) as raised:
        spice.run(session, tmp_path)
    assert "CAP1F_A_" in str(raised.value) and ".sp" in str(raised.value)
    assert not list(tmp_path.glob("cache/*"))


def test_slowest_slew_keeps_every_window_inside_the_transient(tmp_path):
    # An output that settled before its ramp ended gets only the margin as its gap, so the transient must
    # still run past the end of each ramp
    slowest = 320.0
    gap = characterise._gaps([0.0, 0.0], 1.0, 1.0)
    session = made_up_session([Point(slowest, 1.0, gap)], osdi=Kit().osdi)
    ramp, first, second, stop = spice.edge_times(session, session.points[0])
    assert second >= first + ramp + characterise.SETTLE_MARGIN_PS
    assert stop >= second + ramp + characterise.SETTLE_MARGIN_PS

    text = spice.deck_text(session)
    [tran] = re.findall(r"^tran \S+ (\S+)p", text, re.M)
    ends = [float(end) for end in re.findall(r"integ i\(VSENSE\) from=\S+p to=([-+.\w]+)p", text)]
    assert len(ends) == 6 and max(ends) < float(tran)
    tails = [float(end) for end in re.findall(r"_(?:quiet|half) when .* to=(\S+)p$", text, re.M)]
    assert len(tails) == 4 and max(tails) <= float(tran)

    [point] = spice.run(session, tmp_path)
    for edge in point["edges"]:
        for figure in ("c", "c1", "c2"):
            assert edge[figure] == pytest.approx(1.0, rel=0.005), (edge["edge"], figure)


def test_successful_run_is_cached(tmp_path, monkeypatch):
    session, points = run_made_up("CAP1F", "cap1f.sp", tmp_path)
    cached = list((tmp_path / "cache").iterdir())
    assert len(cached) == 1 and cached[0].suffix == ".json"
    assert cached[0].stem == spice.cache_key(session, spice.deck_text(session))

    def no_ngspice(*arguments, **options):
        raise AssertionError("a cached deck ran ngspice again")

    monkeypatch.setattr(spice.subprocess, "run", no_ngspice)
    assert spice.run(session, tmp_path) == points


def wrong_shape(text):
    points = json.loads(text)
    points[1]["edges"].reverse()
    return json.dumps(points)


@pytest.mark.parametrize("damage", [
    lambda text: text[:200],
    lambda text: "not a cache entry\n",
    wrong_shape,
], ids=["cut short", "not JSON", "wrong shape"])
def test_damaged_cache_entry_is_named_and_run_again(tmp_path, capsys, damage):
    session, points = run_made_up("CAP1F", "cap1f.sp", tmp_path)
    [cached] = (tmp_path / "cache").iterdir()
    cached.write_text(damage(cached.read_text()))
    capsys.readouterr()

    assert spice.run(session, tmp_path) == points
    warning = capsys.readouterr().err
    assert f"cache entry {cached} is damaged" in warning and "run that follows replaces it" in warning
    assert json.loads(cached.read_text()) == points


def damaged(points, change):
    copied = copy.deepcopy(points)
    change(copied)
    return copied


@pytest.mark.parametrize("change, reason", [
    (lambda p: p.pop(), "2 points"),
    (lambda p: p[0].update(slew=6.0), "slew 6.0"),
    (lambda p: p[1].update(load=2.0), "load 2.0"),
    (lambda p: p[0].pop("points"), "no points"),
    (lambda p: p[0].update(points=40001), "over the limit"),
    (lambda p: p[0]["edges"].pop(), "two edges"),
    (lambda p: p[0]["edges"][0].update(c1="1.0"), "c1 is '1.0'"),
    (lambda p: p[0]["edges"][1].update(c=float("nan")), "c is nan"),
    (lambda p: p[1]["edges"][0].pop("half"), "edge 1 has no half"),
    (lambda p: p[1]["edges"][1].update(c3=None), "c3 is None"),
    (lambda p: p[0]["edges"][1]["outputs"].clear(), "outputs Y"),
    (lambda p: p[0]["edges"][0]["outputs"]["Y"].update(behaviour="rise"), "predicts held"),
])
def test_cache_entry_of_wrong_shape_is_refused(change, reason):
    session = made_up_session([Point(5.0, 1.0, (100.0, 100.0)), Point(80.0, 1.0, (100.0, 100.0))])
    edge = {"c": 1.0, "c1": 1.0, "c2": 1.0, "c3": 0.1, "half": 4.0, "quiet": 30.0,
            "outputs": {"Y": {"behaviour": "held"}}}
    points = [{"slew": point.slew, "load": point.load, "points": 300,
               "edges": [{"edge": "rise", **copy.deepcopy(edge)}, {"edge": "fall", **copy.deepcopy(edge)}]}
              for point in session.points]
    spice.check_cached(session, points)
    with pytest.raises(ValueError, match=re.escape(reason)):
        spice.check_cached(session, damaged(points, change))


def test_edge_dependent_capacitance_keeps_its_edges(tmp_path):
    _, points = run_made_up("ASYMMETRIC", "asymmetric.sp", tmp_path)
    for point in points:
        rise, fall = point["edges"]
        assert rise["edge"] == "rise" and fall["edge"] == "fall"
        for figure in ("c", "c1", "c2"):
            assert rise[figure] == pytest.approx(1.0, rel=0.005), (point["slew"], figure, rise)
            assert fall[figure] == pytest.approx(1.6, rel=0.005), (point["slew"], figure, fall)


def test_failed_run_raises_and_is_not_cached(tmp_path):
    with pytest.raises(SpiceError, match="BROKEN_A_"):
        run_made_up("BROKEN", "unknown_model.sp", tmp_path)
    assert not list(tmp_path.glob("cache/*"))
    logs = list(tmp_path.glob("runs/*/BROKEN_A_*.log"))
    assert len(logs) == 1 and "nosuchmodel" in logs[0].read_text()


# MEMORY OF A LONG SESSION

ICG = "ICGx2_ASAP7_75t_R"
PEAK = re.compile(r"Maximum resident set size \(kbytes\): (\d+)")


def icg_session(shipped, folder, points):
    kit = Kit()
    plan = plan_cell(shipped, ICG)
    state = next(s for s in plan.states["CLK"] if s.predicted[0]["GCLK"] == "rise")
    path, prepared = netlist.write_cell(kit, ICG, folder / "netlist")
    return Session(
        cell=ICG, netlist=path, ports=prepared.ports, models=kit.models, osdi=kit.osdi, pin="CLK",
        inputs=tuple(plan.inputs), outputs=tuple(plan.outputs), sequence=list(state.sequence),
        first_edge=state.first_edge, predicted=list(state.predicted), points=points,
        conditions=Conditions.from_library(shipped), state_key=state.key)


def start_measured(session, folder):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(f"osdi {session.osdi}\n")
    (folder / "deck.sp").write_text(spice.deck_text(session))
    return subprocess.Popen(["/usr/bin/time", "-v", "-o", "usage.txt", "ngspice", "-b", "deck.sp"],
                            cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finish_measured(session, folder, process):
    stdout, stderr = process.communicate(timeout=120)
    assert process.returncode == 0, stderr[-2000:]
    records = spice.collect(session, spice.parse_output(stdout, stderr, folder / "deck.sp"), folder / "deck.sp")
    peak = PEAK.search((folder / "usage.txt").read_text())
    assert peak, "no peak resident size in the usage report"
    return records, int(peak.group(1)) * 1024


def test_twenty_points_in_one_session_bound_memory(tmp_path, shipped):
    points = [Point(slew, load, (300.0, 300.0)) for slew in (5.0, 10.0, 15.0, 20.0)
              for load in (0.72, 1.26, 1.8, 2.34, 2.88)]
    short = icg_session(shipped, tmp_path, points[:2])
    long = icg_session(shipped, tmp_path, points)
    started = [(session, tmp_path / name, start_measured(session, tmp_path / name))
               for session, name in ((short, "short"), (long, "long"))]
    (short_records, short_peak), (long_records, long_peak) = [finish_measured(*item) for item in started]
    assert len(short_records) == 2 and len(long_records) == 20
    assert [(r["slew"], r["load"]) for r in long_records] == [(p.slew, p.load) for p in points]
    assert long_records[:2] == short_records
    assert long_peak < short_peak + 100 * 1024 * 1024


def test_deck_runs_at_the_header_temperature(tmp_path):
    from recap.kit import Kit
    from recap.liberty import read

    conditions = measure.Conditions.from_library(read(Kit().liberty).library)
    assert (conditions.vdd, conditions.temperature) == (0.7, 25.0)
    session, _ = run_made_up("CAP1F", "cap1f.sp", tmp_path)
    session.conditions = conditions
    assert ".temp 25\n" in spice.deck_text(session)


# QUIET TIME BEFORE THE EDGE

ASYNC = "DFFASRHQNx1_ASAP7_75t_R"
QUIET_STATE = "RESETN:fall:CLK=0,D=0,SETN=1:IQN=0,IQNN=1:IQN.by=clear,IQN.moved=0,IQN.master=1"


def test_quiet_time_before_the_edge_leaves_the_figures_within_the_allowance(tmp_path, shipped, monkeypatch):
    # A settled cell gives the same figures however long it sat quiet before the edge. Before the ramps gained
    # their breakpoint past the end, this state's QN transition at the nominal point moved 0.18 ps, three times
    # the merge proof's 0.05 ps, when each step of its initialising sequence waited 100 ps longer.
    kit = Kit()
    path, prepared = netlist.write_cell(kit, ASYNC, tmp_path / "netlist")
    plan = plan_cell(shipped, ASYNC, prepared)
    state = next(s for s in plan.states["RESETN"] if s.key == QUIET_STATE)
    slew, load = plan.nominal
    session = Session(
        cell=ASYNC, netlist=path, ports=prepared.ports, models=kit.models, osdi=kit.osdi, pin="RESETN",
        inputs=tuple(plan.inputs), outputs=tuple(plan.outputs), sequence=list(state.sequence),
        first_edge=state.first_edge, predicted=list(state.predicted),
        points=[Point(slew, load, (characterise.NOMINAL_GAP_PS,) * 2)],
        conditions=Conditions.from_library(shipped), state_key=state.key)
    built = spice.run(session, tmp_path / "built")[0]
    monkeypatch.setattr(spice, "INIT_SPACING_PS", spice.INIT_SPACING_PS + 100.0)
    longer = spice.run(session, tmp_path / "longer")[0]
    moves = characterise.differences(built, longer, QUIET_STATE, (("built", "as built"), ("longer", "longer")))
    worst, text = max(moves)
    assert "QN transition" in text
    assert worst <= 1.0, f"{text}, {worst:.2f} of the allowance"
