from pathlib import Path

import pytest

from recap import stage
from recap.bench import stage as decks
from recap.bench.common import load_library
from recap.liberty import read
from recap.stage import StageError

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "liberty" / "recap_asap7_seq_R_TT.lib"
FLOP = "DFFHQNx2_ASAP7_75t_R"


@pytest.fixture(scope="module")
def written():
    return load_library(LIBRARY)


# CASES AND COUNTS

def test_cases_and_transient_count_of_the_library(written):
    cases = decks.stage_cases(written, decks.library_kit(written))
    assert [case.name for case in cases] == [
        "INVx1 Y to ICGx2 CLK", "INVx1 Y to DFFHQNx2 CLK", "INVx1 Y to DFFLQNx1 CLK", "INVx1 Y to DHLx1 CLK",
        "INVx1 Y to SDFHx1 CLK", "INVx1 Y to DFFASRHQNx1 CLK", "ICGx2 GCLK to 4 DFFHQNx2 CLK"]
    # 42 points, each with its pins and at most four rounds of the load models
    assert decks.ROUND_LIMIT == 4
    assert stage.transient_count(cases) == 210


def test_transient_count_of_the_rounds_as_run(written):
    cases = decks.stage_cases(written, decks.library_kit(written))[:2]
    rounds = {number: 2 if number % 3 else 1 for number in range(12)}
    assert stage.transient_count(cases, rounds=rounds) == 12 + 20
    assert stage.transient_count(cases, rounds=rounds) <= stage.transient_count(cases)
    del rounds[5]
    with pytest.raises(StageError, match="name 11 points, its cases and slews 12"):
        stage.transient_count(cases, rounds=rounds)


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
    assert pin.complex("fall_capacitance_range") == ["0.6708", "0.93886"]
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
