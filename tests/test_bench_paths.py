import tomllib
from pathlib import Path

import pytest

from recap.bench import paths
from recap.bench.common import BenchError
from recap.liberty import Table, read

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "liberty" / "recap_asap7_seq_R_TT.lib"
PICOFARAD = ROOT / "liberty" / "recap_asap7_seq_R_TT_pf.lib"
GATE_AND_FLOP = ROOT / "tests" / "cases" / "paths" / "gate_and_flop.v"


def row(endpoint, edge, sta, spice):
    return {"library": "a.lib", "endpoint": endpoint, "edge": edge, "cycle": 4, "sta_ps": sta, "ngspice_ps": spice,
            "err_pct": 100 * abs(sta - spice) / spice}


def spec_bound():
    data = tomllib.loads((ROOT / "signoff" / "recap.limits.toml").read_text())
    [bound] = [spec["max"] for spec in data["spec"]
               if spec["figure"] == "paths.worst_err_pct" and not spec.get("stretch")]
    return bound


# FIGURES

def test_worst_picks_the_greatest_in_either_order():
    small, large = row("a/D", "rise", 101.0, 100.0), row("b/D", "fall", 95.0, 100.0)
    assert paths.worst([small, large]) is large and paths.worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError, match="no path"):
        paths.worst([])


def test_error_just_past_the_bound_fails_the_row():
    bound = spec_bound()
    assert row("a/D", "rise", 100.0 + bound + 0.01, 100.0)["err_pct"] > bound
    assert row("a/D", "rise", 100.0 + bound - 0.01, 100.0)["err_pct"] < bound


def test_path_missing_in_sta_fails_naming_it():
    spice = [{"endpoint": "b/D", "edge": "rise", "cycle": 4, "ngspice_ps": 80.0}]
    with pytest.raises(BenchError, match="path to b/D has no OpenSTA arrival"):
        paths.compare({"a/D": {"rise": (1.0, 2.0), "fall": (1.0, 2.0)}}, spice, "a.lib")


def test_path_missing_in_ngspice_fails_naming_it():
    sta = {"a/D": {"rise": (79.0, 80.0), "fall": (81.0, 82.0)}}
    spice = [{"endpoint": "a/D", "edge": "rise", "cycle": 4, "ngspice_ps": 80.0}]
    with pytest.raises(BenchError, match="path to a/D has no ngspice arrival for fall"):
        paths.compare(sta, spice, "a.lib")


def test_comparison_takes_the_max_arrival_of_the_edge():
    sta = {"a/D": {"rise": (70.0, 80.0), "fall": (90.0, 100.0)}}
    spice = [{"endpoint": "a/D", "edge": "rise", "cycle": 4, "ngspice_ps": 78.0},
             {"endpoint": "a/D", "edge": "fall", "cycle": 5, "ngspice_ps": 104.0}]
    rows = paths.compare(sta, spice, "a.lib")
    assert [(r["edge"], r["sta_ps"]) for r in rows] == [("rise", 80.0), ("fall", 100.0)]
    assert rows[1]["err_pct"] == pytest.approx(100 * 4 / 104)


# TOOL OUTPUT

ANNOTATED = "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"


def test_sta_output_is_parsed():
    output = ANNOTATED + "arrival a/D\n(clock ^) r 72.8923:75.3166 f 76.7430:79.1843\n"
    assert paths.parse_sta(output, ["a/D"], "a.lib") == {"a/D": {"rise": (72.8923, 75.3166),
                                                                "fall": (76.743, 79.1843)}}


@pytest.mark.parametrize("output, words", [
    (ANNOTATED + "arrival a/D\n(clock ^) r 72.8923 f 76.7430:79.1843\n", "unparsed OpenSTA arrival of a/D"),
    (ANNOTATED + "arrival a/D\n", "unparsed OpenSTA arrival of a/D"),
    (ANNOTATED, "no arrival at \\['a/D'\\]"),
    ("Found 0 unannotated drivers.\nFound 2 partially unannotated drivers.\n", "every net in the SPEF"),
    ("Warning 1656: x.spef line 63, pin _3_ not found.\n" + ANNOTATED, "OpenSTA warned"),
])
def test_bad_sta_output_fails(output, words):
    with pytest.raises(BenchError, match=words):
        paths.parse_sta(output, ["a/D"], "a.lib")


def test_spice_output_is_parsed():
    assert paths.parse_spice("c4_0_rise = 1.2e-09\n", "d.sp") == {"c4_0_rise": 1.2e-09}


@pytest.mark.parametrize("output, words", [
    ("c4_0_rise = nothing\n", "unparsed measure line"),
    ("c4_0_rise = 1e-9\nError: measure c4_1_fall out of interval\n", "ngspice failed on d.sp"),
])
def test_bad_spice_output_fails(output, words):
    with pytest.raises(BenchError, match=words):
        paths.parse_spice(output, "d.sp")


# NETLIST

def test_mapped_netlist_is_parsed():
    netlist = paths.parse_netlist(GATE_AND_FLOP.read_text(), "gate_and_flop", GATE_AND_FLOP)
    assert netlist.inputs == ["clock", "enable", "data"] and netlist.outputs == ["out"]
    assert [(i.cell, i.name) for i in netlist.instances] == [("ICGx2_ASAP7_75t_R", "gate"),
                                                              ("DFFHQNx2_ASAP7_75t_R", "flop")]
    assert netlist.nets() == ["clock", "enable", "data", "out", "gated"]


@pytest.mark.parametrize("old, new, words", [
    ("  wire gated;", "  wire gated;\n  assign out = data;", "joins two nets"),
    (".D(data),", ".D(data) .X(y),", "unparsed connections of flop"),
    ("module gate_and_flop", "module other", "no module gate_and_flop"),
])
def test_garbled_netlist_fails(old, new, words):
    text = GATE_AND_FLOP.read_text().replace(old, new)
    with pytest.raises(BenchError, match=words):
        paths.parse_netlist(text, "gate_and_flop", "garbled.v")


def test_mapping_with_a_foreign_cell_or_no_clock_gate_fails():
    directions = paths.pin_directions(LIBRARY)
    netlist = paths.parse_netlist(GATE_AND_FLOP.read_text(), "gate_and_flop", GATE_AND_FLOP)
    paths.check_mapping(netlist, directions, "mapped.v")
    netlist.instances[1].cell = "$_DFF_P_"
    with pytest.raises(BenchError, match="not in the written library"):
        paths.check_mapping(netlist, directions, "mapped.v")
    netlist.instances = netlist.instances[1:]
    netlist.instances[0].cell = "DFFHQNx2_ASAP7_75t_R"
    with pytest.raises(BenchError, match="no clock gate"):
        paths.check_mapping(netlist, directions, "mapped.v")


# TOOLS ON THE COMMITTED LIBRARY

def test_yosys_reads_the_library_and_its_copy(tmp_path):
    paths.yosys_reads([LIBRARY, PICOFARAD], tmp_path)


def test_yosys_refuses_a_garbled_library(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARY.read_text().replace("cell (ICGx2_ASAP7_75t_R) {", "cell (ICGx2_ASAP7_75t_R) {{", 1))
    with pytest.raises(BenchError):
        paths.yosys_reads([garbled], tmp_path)


def table(document, cell, output, related, name):
    group = document.library.group("cell", cell).group("pin", output)
    [timing] = [t for t in group.groups("timing")
                if t.attribute("related_pin").strip('"') == related and t.groups(name)]
    return Table.from_group(timing.group(name))


def test_arrival_is_the_sum_of_two_table_lookups(tmp_path):
    # By hand: the gate's rise delay at the port's slew and its load, then the flop's delay at the gate's
    # output slew and its own load, each load being the wire plus the pins on the net
    document = read(LIBRARY)
    gate, flop = "ICGx2_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R"
    clock_pin = document.library.group("cell", flop).group("pin", "CLK")
    gated_load = paths.WIRE_FF + float(clock_pin.attribute("rise_capacitance"))
    out_load = paths.WIRE_FF + paths.OUTPUT_LOAD_FF
    slew = paths.INPUT_TRANSITION_PS
    gate_delay = table(document, gate, "GCLK", "CLK", "cell_rise").lookup(slew, gated_load)
    gate_slew = table(document, gate, "GCLK", "CLK", "rise_transition").lookup(slew, gated_load)
    expected = {edge: gate_delay + table(document, flop, "QN", "CLK", f"cell_{edge}").lookup(gate_slew, out_load)
                for edge in ("rise", "fall")}

    netlist = paths.parse_netlist(GATE_AND_FLOP.read_text(), "gate_and_flop", GATE_AND_FLOP)
    directions = paths.pin_directions(LIBRARY)
    sdc, spef, sdf = tmp_path / "t.sdc", tmp_path / "t.spef", tmp_path / "t.sdf"
    paths.write_sdc(sdc)
    paths.write_spef(netlist, directions, spef)
    arrivals = paths.sta_arrivals(LIBRARY, GATE_AND_FLOP, "gate_and_flop", sdc, spef, ["out"], sdf, tmp_path, "t")
    for edge in ("rise", "fall"):
        assert arrivals["out"][edge][1] == pytest.approx(expected[edge], abs=0.01), edge
