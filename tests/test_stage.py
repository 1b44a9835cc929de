import subprocess
from pathlib import Path
from string import Template

import numpy
import pytest

from recap import characterise, stage
from recap.bench.common import load_library
from recap.kit import Kit
from recap.liberty import Table, read
from recap.spice import ngspice_environment
from recap.stage import Case, Load, Side, StageError

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "liberty" / "recap_asap7_seq_R_TT.lib"
HAND_DECK = ROOT / "tests" / "cases" / "stage" / "inverter_dffhqnx2_clk_rise.sp"
FLOP = "DFFHQNx2_ASAP7_75t_R"
INVERTER = "INVx1_ASAP7_75t_R"
RISE_STATE = "CLK:rise:D=0:IQN=0,IQNN=1"
HAND_TOLERANCE_PS = 0.01


@pytest.fixture(scope="module")
def written():
    return load_library(LIBRARY)


@pytest.fixture(scope="module")
def states():
    plan = characterise.plan_cell(read(Kit().liberty).library, FLOP)
    return {state.key: state.to_dict() for state in plan.states["CLK"]}


@pytest.fixture(scope="module")
def setup(written, tmp_path_factory):
    case = Case(stage.INVERTER, INVERTER, FLOP, "CLK", 1)
    return stage.prepare(written, Kit(), [case], tmp_path_factory.mktemp("cells"))


def side(state, edge="rise", index=0, c1=None, c2=None):
    return Side(edge, state, index, "test", 0.47, 0.34, 0.47, c1, c2)


def session(setup, state_side, loads, slew, values, name, count=1):
    case = Case(stage.INVERTER, INVERTER, FLOP, "CLK", count)
    return stage.session_for(setup, case, state_side, loads, slew, values, name)


# CASES AND COUNTS

def test_cases_and_transient_count_of_the_library(written):
    cases = stage.study_cases(written, stage.library_kit(written))
    assert [case.name for case in cases] == [
        "INVx1 Y to ICGx2 CLK", "INVx1 Y to DFFHQNx2 CLK", "INVx1 Y to DFFLQNx1 CLK", "INVx1 Y to DHLx1 CLK",
        "INVx1 Y to SDFHx1 CLK", "INVx1 Y to DFFASRHQNx1 CLK", "ICGx2 GCLK to 4 DFFHQNx2 CLK"]
    assert stage.transient_count(cases) == 84


def test_library_of_an_unknown_kit_fails(written, tmp_path):
    text = LIBRARY.read_text().replace("library (recap_asap7_seq_R_TT)", "library (other_R_TT)", 1)
    assert text != LIBRARY.read_text()
    path = tmp_path / "other.lib"
    path.write_text(text)
    with pytest.raises(StageError, match="does not name a kit"):
        stage.library_kit(load_library(path))


def test_study_without_sidecars_fails_before_any_run(tmp_path):
    with pytest.raises(StageError, match="cannot read the sidecar"):
        stage.stage_study(LIBRARY, tmp_path / "absent", tmp_path / "study", 1)
    assert not (tmp_path / "study" / "runs").exists()


def test_empty_studies_write_no_csv(tmp_path):
    with pytest.raises(StageError, match="no row"):
        stage.write_stage_csv([], tmp_path / "stage.csv")
    with pytest.raises(StageError, match="no row"):
        stage.write_calculator_csv([], tmp_path / "calculators.csv")
    assert list(tmp_path.iterdir()) == []


# TABLE LOOKUP

def corner_table():
    # Corners 1, 2, 4 and 7 all differ, and the middle row and column are off the plane through them
    return Table([10.0, 20.0, 40.0], [1.0, 3.0, 7.0], [[1.0, 1.5, 2.0], [2.5, 3.5, 4.5], [4.0, 5.0, 7.0]])


def bilinear(x0, x1, y0, y1, v00, v01, v10, v11, x, y):
    t, u = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return (1 - t) * (1 - u) * v00 + (1 - t) * u * v01 + t * (1 - u) * v10 + t * u * v11


@pytest.mark.parametrize("slew, load, expected", [
    (15.0, 1.0, 1.75),
    (10.0, 2.0, 1.25),
    (15.0, 2.0, bilinear(10, 20, 1, 3, 1.0, 1.5, 2.5, 3.5, 15, 2)),
    (30.0, 5.0, bilinear(20, 40, 3, 7, 3.5, 4.5, 5.0, 7.0, 30, 5)),
    (50.0, 9.0, bilinear(20, 40, 3, 7, 3.5, 4.5, 5.0, 7.0, 50, 9)),
])
def test_two_piece_lookup_off_the_grid(slew, load, expected):
    table = corner_table()
    doubled = Table(table.index_1, table.index_2, [[2 * value for value in row] for row in table.values])
    c1, c2 = side({}, c1=table, c2=doubled).two_piece(slew, load)
    assert c1 == pytest.approx(expected, rel=1e-12) and c2 == pytest.approx(2 * expected, rel=1e-12)


def test_two_piece_lookup_converts_the_file_units():
    # A table in pF over ns is looked up at the slew and load given in ps and fF and returns fF
    table = corner_table()
    scaled = Table([x / 1000 for x in table.index_1], [y / 1000 for y in table.index_2],
                   [[value / 1000 for value in row] for row in table.values])
    pico = Side("rise", {}, 0, "test", 0.47, 0.34, 0.47, scaled, scaled, farad=1000.0, second=1000.0)
    assert pico.two_piece(30.0, 5.0)[0] == pytest.approx(side({}, c1=table, c2=table).two_piece(30.0, 5.0)[0])


def test_pin_level_lookup_in_the_last_interval_and_past_it():
    table = Table([10.0, 20.0, 40.0], None, [[0.30, 0.32, 0.40]])
    pin = side({}, c1=table, c2=table)
    assert pin.two_piece(30.0, 99.0)[0] == pytest.approx(0.36)
    assert pin.two_piece(50.0, 99.0)[0] == pytest.approx(0.44)


# RECEIVER SIDES

def sidecar(states):
    rise = {"state": states[RISE_STATE], "index": 0}
    held = {"state": states["CLK:rise:D=0:IQN=1,IQNN=0"], "index": 1}
    return {"cell": FLOP, "pins": {"CLK": {"figures": [], "receiver": {"rise": rise, "fall": held}}},
            "timing": [{"related_pin": "CLK", "output": "QN", "timing_type": "rising_edge", "timing_sense": "non_unate",
                        "when": None, "tables": {
                            "receiver_capacitance1_rise": {"figure": "c1", "edge": "rise", "states": [rise]},
                            "receiver_capacitance2_rise": {"figure": "c2", "edge": "rise", "states": [rise]}}}]}


def test_rise_follows_the_timing_group_and_fall_the_pin_tables(written, states):
    data = sidecar(states)
    rise = stage.receiver_side(written, data, FLOP, "CLK", "rise", "test")
    fall = stage.receiver_side(written, data, FLOP, "CLK", "fall", "test")
    assert rise.tables == "CLK to QN rising_edge" and rise.state["key"] == RISE_STATE and rise.index == 0
    assert fall.tables == "CLK pin-level" and fall.index == 1
    # 40 ps and 5.76 fF are grid points of the written timing group, 40 ps of the pin-level tables
    assert rise.two_piece(40.0, 5.76) == (pytest.approx(0.34016), pytest.approx(0.56275))
    assert fall.two_piece(40.0, 5.76)[0] == pytest.approx(0.34244)
    assert (rise.capacitance, rise.low, rise.high) == (0.47061, 0.33853, 0.47061)
    assert (fall.low, fall.high) == (0.33539, 0.46943)


def test_a_table_without_its_partner_fails(written, states):
    data = sidecar(states)
    del data["timing"][0]["tables"]["receiver_capacitance2_rise"]
    with pytest.raises(StageError, match="no receiver_capacitance2_rise"):
        stage.receiver_side(written, data, FLOP, "CLK", "rise", "test")


def test_a_state_whose_edge_is_the_other_one_fails(setup, states):
    with pytest.raises(StageError, match="is a rise edge, not fall"):
        stage.check_side(setup.receivers[FLOP], side(states[RISE_STATE], "fall", 0), "test")


def test_missing_and_foreign_sidecars_fail(tmp_path):
    with pytest.raises(StageError, match="cannot read the sidecar"):
        stage.read_sidecar(tmp_path / "absent.json", FLOP)
    path = tmp_path / "other.json"
    path.write_text('{"cell": "ICGx2_ASAP7_75t_R", "pins": {}, "timing": []}')
    with pytest.raises(StageError, match="not the sidecar of"):
        stage.read_sidecar(path, FLOP)


# NGSPICE OUTPUT

def output_session(setup, states, steps_limit=100):
    loads = (Load("pins", "pins"), Load("capacitance", "plain"))
    found = session(setup, side(states[RISE_STATE]), loads, 40.0, {"capacitance": (0.47, 0.47)}, "parse")
    found.step_limit = steps_limit
    return found


def values(found, **changes):
    first, last = stage.fine_window(found)
    result = {"s_steps": 100.0, "s_o0_0_before": 0.0, "s_o0_0_after": 0.7}
    for load in ("pins", "capacitance"):
        result.update({f"s_{load}_delay": 16e-12, f"s_{load}_slew": 18e-12, f"s_{load}_begin": (first + 5) * 1e-12,
                       f"s_{load}_end": (last - 5) * 1e-12})
    result.update(changes)
    return result


def test_collect_gives_delay_and_slew_in_ps(setup, states):
    found = output_session(setup, states)
    record = stage.collect(found, values(found), "deck")
    assert record["loads"]["pins"] == {"delay": pytest.approx(16.0), "slew": pytest.approx(18.0)}


def test_one_step_past_the_limit_fails(setup, states):
    found = output_session(setup, states)
    stage.collect(found, values(found, s_steps=100.0), "deck")
    with pytest.raises(StageError, match="101 time points, over the limit of 100"):
        stage.collect(found, values(found, s_steps=101.0), "deck")


def test_an_edge_outside_the_fine_steps_fails(setup, states):
    found = output_session(setup, states)
    first, last = stage.fine_window(found)
    with pytest.raises(StageError, match="outside the fine steps"):
        stage.collect(found, values(found, s_pins_end=(last + 0.01) * 1e-12), "deck")
    with pytest.raises(StageError, match="outside the fine steps"):
        stage.collect(found, values(found, s_capacitance_begin=(first - 0.01) * 1e-12), "deck")


def test_receiver_off_its_state_fails(setup, states):
    found = output_session(setup, states)
    with pytest.raises(StageError, match="was held, state .* predicts rise"):
        stage.collect(found, values(found, s_o0_0_after=0.0), "deck")
    with pytest.raises(StageError, match="starts at 1"):
        stage.collect(found, values(found, s_o0_0_before=0.7), "deck")
    with pytest.raises(StageError, match="not within 10% of a rail"):
        stage.collect(found, values(found, s_o0_0_after=0.5), "deck")


def test_garbled_missing_and_repeated_measures_fail(setup, states):
    found = output_session(setup, states)
    names = stage.measure_names(found)
    good = "\n".join(f"{name} = 1.5e-11" for name in names)
    assert len(stage.parse_output(good, names, "deck")) == len(names)
    with pytest.raises(StageError, match="unparsed measure line"):
        stage.parse_output(good + "\ns_pins_delay = nan", names, "deck")
    with pytest.raises(StageError, match="s_pins_slew is missing"):
        stage.parse_output(good.replace("s_pins_slew = 1.5e-11", ""), names, "deck")
    with pytest.raises(StageError, match="printed twice"):
        stage.parse_output(good + "\ns_steps = 5", names, "deck")
    with pytest.raises(StageError, match="ngspice failed"):
        stage.parse_output(good + "\nError: measure s_pins_delay failed", names, "deck")


def test_missing_ngspice_fails(setup, states, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StageError, match="ngspice is not on PATH"):
        stage.run_session(output_session(setup, states), tmp_path / "run")


# THE COPY LOAD IN NGSPICE

COPY_LOADS = (Load("small", "plain"), Load("large", "plain"), Load("equal", "two_piece"), Load("split", "two_piece"))
COPY_VALUES = {"small": (0.9, 0.9), "large": (2.4, 2.4), "equal": (0.9, 0.9), "split": (0.9, 2.4)}


@pytest.fixture(scope="module")
def copies(setup, states, tmp_path_factory):
    found = {}
    for edge, index in (("rise", 0), ("fall", 1)):
        run = session(setup, side(states[RISE_STATE], edge, index), COPY_LOADS, 40.0, COPY_VALUES, f"copy_{edge}")
        found[edge] = stage.run_session(run, tmp_path_factory.mktemp(edge))[0]["loads"]
    return found


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_copy_with_equal_pieces_is_a_plain_capacitor(copies, edge):
    equal, small = copies[edge]["equal"], copies[edge]["small"]
    assert abs(equal["delay"] - small["delay"]) < 0.001 and abs(equal["slew"] - small["slew"]) < 0.001


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_second_piece_acts_after_the_threshold_alone(copies, edge):
    small, large, split = copies[edge]["small"], copies[edge]["large"], copies[edge]["split"]
    assert large["delay"] > small["delay"] + 1.0
    assert small["slew"] + 0.5 < split["slew"] < large["slew"] - 0.5


def test_split_delay_is_that_of_the_first_piece_on_a_rising_edge(copies):
    # Up to the delay threshold the split load is C1 alone, so its delay is a plain C1's
    assert abs(copies["rise"]["split"]["delay"] - copies["rise"]["small"]["delay"]) < 0.001


def test_known_miss_split_delay_on_a_falling_edge(copies):
    # Listed miss. The same holds on a falling edge, to 0.001 ps, but the split load comes out 0.014 ps late
    # there, since its crossing is interpolated over the kink where the current steps from C1 to C2.
    assert abs(copies["fall"]["split"]["delay"] - copies["fall"]["small"]["delay"]) >= 0.001


# HAND-WRITTEN DECK

def crossing(time, volts, level, after, rising):
    for k in numpy.nonzero(time > after)[0]:
        a, b = volts[k - 1], volts[k]
        if (a < level <= b) if rising else (a > level >= b):
            return time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a)
    raise AssertionError(f"no crossing of {level} V after {after}")


def test_stage_delay_matches_a_hand_written_deck(setup, states, tmp_path):
    # The study's INVx1 to DFFHQNx2 CLK stage, CLK rising at 40 ps, against a deck with its own sequence and a
    # 0.1 ps step everywhere, measured here from the written waveform
    kit = Kit()
    (tmp_path / ".spiceinit").write_text(f"osdi {kit.osdi}\n")
    deck = Template(HAND_DECK.read_text()).substitute(models=kit.models, netlist=setup.netlist, output="hand.txt")
    (tmp_path / "hand.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True,
                            check=False, env=ngspice_environment())
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    columns = numpy.loadtxt(tmp_path / "hand.txt")
    time, drive, clock, output = columns[:, 0], columns[:, 1], columns[:, 3], columns[:, 5]
    assert output[time < 1000e-12][-1] < 0.07 and output[-1] > 0.63
    start = crossing(time, drive, 0.35, 1000e-12, False)
    hand_delay = (crossing(time, clock, 0.35, 1000e-12, True) - start) * 1e12
    hand_slew = (crossing(time, clock, 0.63, 1000e-12, True) - crossing(time, clock, 0.07, 1000e-12, True)) * 1e12

    loads = (Load("pins", "pins"),)
    record, _ = stage.run_session(session(setup, side(states[RISE_STATE]), loads, 40.0, {}, "study"), tmp_path / "s")
    assert abs(record["loads"]["pins"]["delay"] - hand_delay) < HAND_TOLERANCE_PS
    assert abs(record["loads"]["pins"]["slew"] - hand_slew) < HAND_TOLERANCE_PS
    assert 10.0 < hand_delay < 25.0 and 10.0 < hand_slew < 25.0


# CALCULATOR STUDY

def receiver_groups(group, parent="library"):
    found = []
    for child in group.groups():
        if child.name.startswith("receiver_capacitance"):
            found.append((parent, child.name))
        found += receiver_groups(child, child.name)
    return found


def test_strip_tables_leaves_the_pin_tables_or_nothing():
    document = read(LIBRARY)
    before = receiver_groups(document.library)
    removed = stage.strip_tables(document, True)
    left = receiver_groups(document.library)
    assert removed == sum(parent == "timing" for parent, _ in before) > 0
    assert left and all(parent in ("pin", "receiver_capacitance") for parent, _ in left)
    assert stage.strip_tables(document, False) == sum(parent == "pin" for parent, _ in left) > 0
    assert receiver_groups(document.library) == []
    assert stage.strip_tables(document, False) == 0


def test_capacitance_doubles_on_the_pin_alone():
    document = read(LIBRARY)
    assert stage.scale_capacitance(document, FLOP, "CLK", 2.0) == 5
    pin = document.library.group("cell", FLOP).group("pin", "CLK")
    assert pin.number("capacitance") == pytest.approx(0.94122)
    assert pin.complex("fall_capacitance_range") == ["0.67078", "0.93886"]
    assert document.library.group("cell", FLOP).group("pin", "D").number("capacitance") == pytest.approx(0.54485)


def timed_rows(changes):
    rows = []
    for variant in stage.VARIANTS:
        for edge in ("rise", "fall"):
            delay = 20.0 + changes.get((variant, edge), 0.0)
            rows.append({"calculator": "probe", "library": variant, "input_slew_ps": 40.0, "edge": edge,
                         "delay_ps": delay, "slew_ps": 15.0})
    return rows


@pytest.mark.parametrize("small, large", [(0.1, 0.7), (0.7, 0.1)])
def test_tables_read_takes_the_greatest_change_in_either_order(small, large):
    rows = timed_rows({("no receiver tables", "rise"): small, ("no receiver tables", "fall"): large,
                       ("capacitance doubled", "rise"): 3.0})
    [verdict] = stage.tables_read(rows)
    assert verdict["reads_pin_tables"] and not verdict["reads_timing_tables"]
    assert verdict["largest_table_change_ps"] == pytest.approx(0.7)
    assert verdict["sees_capacitance"] and verdict["capacitance_change_ps"] == pytest.approx(3.0)


def test_tables_read_of_a_missing_variant_fails():
    rows = [row for row in timed_rows({}) if row["library"] != "pin tables only"]
    with pytest.raises(StageError, match="has no run"):
        stage.tables_read(rows)
    with pytest.raises(StageError, match="no calculator"):
        stage.tables_read([])


def sta_output(lines):
    return "\n".join(["Found 3 unannotated drivers.", " clock", " d", " flop0/QN",
                      "Found 0 partially unannotated drivers.", *lines])


def test_sta_lines_parse_and_fall_arrivals_start_at_the_falling_clock_edge():
    found = stage.parse_sta(sta_output(["stage arnoldi 40 rise 26.0399 15.2220",
                                        "stage arnoldi 40 fall 526.8010 12.4418"]), [40.0], ["arnoldi"], "lib")
    assert found[("arnoldi", 40.0, "fall")] == (pytest.approx(26.801), pytest.approx(12.4418))


@pytest.mark.parametrize("lines, message", [
    (["stage arnoldi 40 rise 26.0399 15.2220"], "no arrival for"),
    (["stage arnoldi 40 rise 26.0399", "stage arnoldi 40 fall 526.8 12.4"], "unparsed OpenSTA line"),
    (["stage arnoldi 40 rise 26.0 15.2", "stage arnoldi 40 fall 526.8 12.4", "Warning: lib line 3, odd"], "warned"),
])
def test_sta_output_that_is_short_garbled_or_warned_fails(lines, message):
    with pytest.raises(StageError, match=message):
        stage.parse_sta(sta_output(lines), [40.0], ["arnoldi"], "lib")


def test_unannotated_clock_net_fails():
    output = sta_output([]).replace(" d\n", " gate/GCLK\n")
    with pytest.raises(StageError, match="unannotated"):
        stage.parse_sta(output, [], [], "lib")


def test_calculator_study_runs_every_calculator_and_its_control(tmp_path):
    rows = stage.calculator_study(LIBRARY, tmp_path)
    assert len(rows) == len(stage.CALCULATORS) * len(stage.VARIANTS) * len(stage.SLEWS_PS) * 2
    verdicts = {verdict["calculator"]: verdict for verdict in stage.tables_read(rows)}
    assert set(verdicts) == set(stage.CALCULATORS)
    assert [name for name, verdict in verdicts.items() if not verdict["sees_capacitance"]] == ["unit"]
    stage.write_calculator_csv(rows, tmp_path / "calculators.csv", tmp_path / "verdicts.csv")
    assert len((tmp_path / "verdicts.csv").read_text().splitlines()) == len(stage.CALCULATORS) + 1


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StageError, match="sta is not on PATH"):
        stage.run_sta(LIBRARY, tmp_path, [40.0], ["arnoldi"], "bare")
