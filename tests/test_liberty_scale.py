from pathlib import Path

import pytest

from recap.kit import Kit
from recap.liberty import LibertyError, Table, differences, numbers, parse, read, resolve, scale, show
from recap.liberty.command import main
from recap.liberty.scale import convert_text, normalise

TOOLKIT = Path(__file__).parent / "cases" / "liberty" / "toolkit.lib"
RISE = "cell(buf_a)/pin(Y)/timing(related_pin=A)/cell_rise"
POWER = "cell(buf_a)/pin(Y)/internal_power(related_pin=A)/rise_power"
RECEIVER = "cell(buf_a)/pin(A)/receiver_capacitance/receiver_capacitance1_rise"
SETUP = "cell(latch_a)/pin(D)/timing(related_pin=G)/rise_constraint"


@pytest.fixture(scope="module")
def toolkit():
    return read(TOOLKIT)


def lines(document, path):
    return show(document, path).splitlines()


# HAND FIGURES

def test_picofarads_convert_capacitance_load_and_energy(toolkit):
    scaled = scale(toolkit, capacitance="pf")
    assert show(scaled, "capacitive_load_unit") == "capacitive_load_unit (1, pf)"
    assert show(scaled, "cell(buf_a)/pin(A)/capacitance") == "capacitance : 0.0008125"
    assert show(scaled, "cell(buf_a)/pin(A)/rise_capacitance_range") == "rise_capacitance_range (0.0006875, 0.0008)"
    assert show(scaled, "cell(buf_a)/pin(Y)/max_capacitance") == "max_capacitance : 0.016"
    assert lines(scaled, RECEIVER) == ["index_1: 10 40 160", "values:", "0.00071 0.00074 0.00079"]
    assert lines(scaled, RISE) == ["index_1: 10 40", "index_2: 0.001 0.004 0.016", "values:",
                                   "11.5 14.25 25.5", "15.75 18.5 30.125"]
    # internal energy is capacitance times voltage squared, so it follows the capacitance unit
    assert lines(scaled, POWER)[-2:] == ["0.00025 0.000375 0.000875", "0.0003125 0.0004375 0.0009375"]
    assert show(scaled, "lu_table_template(delay_2x3)/index_2") == 'index_2 ("0.001, 0.004, 0.016")'
    assert show(scaled, "cell(buf_a)/leakage_power()/value") == "value : 12.5"


def test_nanoseconds_convert_delay_slew_and_constraint(toolkit):
    scaled = scale(toolkit, time="ns")
    assert show(scaled, "time_unit") == 'time_unit : "1ns"'
    assert show(scaled, "default_max_transition") == "default_max_transition : 0.32"
    assert show(scaled, "cell(buf_a)/pin(A)/max_transition") == "max_transition : 0.16"
    assert lines(scaled, RISE) == ["index_1: 0.01 0.04", "index_2: 1 4 16", "values:",
                                   "0.0115 0.01425 0.0255", "0.01575 0.0185 0.030125"]
    assert lines(scaled, SETUP) == ["index_1: 0.01 0.04", "index_2: 0.01 0.04", "values:",
                                    "0.0085 0.00925", "0.01275 0.0135"]
    assert lines(scaled, POWER)[:2] == ["index_1: 0.01 0.04", "index_2: 1 4 16"]
    assert lines(scaled, POWER)[-1] == "0.3125 0.4375 0.9375"
    assert lines(scaled, RECEIVER) == ["index_1: 0.01 0.04 0.16", "values:", "0.71 0.74 0.79"]
    assert show(scaled, "cell(buf_a)/pin(A)/capacitance") == "capacitance : 0.8125"


# ROUND TRIPS

def test_there_and_back_gives_the_original(toolkit):
    there = scale(toolkit, capacitance="pf", time="ns")
    assert differences(scale(there, capacitance="ff", time="ps"), toolkit) == []
    back = scale(toolkit, capacitance="nf", time="fs")
    assert differences(scale(back, capacitance="1ff", time="1ps"), toolkit) == []


def test_scaled_copy_differs_until_normalised(toolkit):
    there = scale(toolkit, capacitance="pf", time="ns")
    assert differences(toolkit, there) != []
    assert differences(toolkit, normalise(there, toolkit)) == []
    assert differences(there, normalise(toolkit, there)) == []


@pytest.mark.parametrize("old, new", [("capacitive_load_unit (1, ff)", "capacitive_load_unit (1, pf)"),
                                      ('time_unit : "1ps"', 'time_unit : "1ns"')])
def test_relabel_without_conversion_is_found(old, new):
    relabelled = parse(TOOLKIT.read_text().replace(old, new))
    original = read(TOOLKIT)
    found = differences(original, normalise(relabelled, original))
    assert found and all("!=" in line for line in found)


def test_multiplier_in_unit_is_kept(toolkit):
    scaled = scale(toolkit, capacitance="10ff")
    assert show(scaled, "capacitive_load_unit") == "capacitive_load_unit (10, ff)"
    assert show(scaled, "cell(buf_a)/pin(A)/capacitance") == "capacitance : 0.08125"


# TEXT

@pytest.mark.parametrize("text, factor, converted", [
    ('"1, 2.5, 40"', "0.001", '"0.001, 0.0025, 0.04"'),
    ("1.5e-3", "1000", "1.5"),
    ('"0, -2"', "0.001", '"0, -0.002"'),
    ("0.1", "0.000000001", "1e-10"),
    ("3", "1", "3"),
])
def test_number_text_converts_exactly(text, factor, converted):
    from decimal import Decimal
    assert convert_text(text, Decimal(factor), "here") == converted


def test_text_that_is_not_numbers_fails():
    from decimal import Decimal
    with pytest.raises(LibertyError, match='here: "1, x" is not a list of numbers'):
        convert_text('"1, x"', Decimal("0.001"), "here")


# UNKNOWN UNITS AND TABLES

@pytest.mark.parametrize("options, words", [
    ({"capacitance": "xf"}, "capacitance unit 'xf' is not known"),
    ({"time": "ms"}, "time unit 'ms' is not known"),
])
def test_unknown_target_unit_fails(toolkit, options, words):
    with pytest.raises(LibertyError, match=words):
        scale(toolkit, **options)


@pytest.mark.parametrize("old, new, words", [
    ("capacitive_load_unit (1, ff)", "capacitive_load_unit (1, af)", "capacitance unit '1af' is not known"),
    ('time_unit : "1ps"', 'time_unit : "1ks"', "time unit '1ks' is not known"),
    ("variable_2 : total_output_net_capacitance;", "variable_2 : rc_product;",
     "unit of table variable rc_product"),
    ("receiver_capacitance1_rise (receiver_3)", "receiver_capacitance_x (receiver_3)",
     "unit of table receiver_capacitance_x"),
    ("cell_fall (delay_2x3)", "cell_fall (delay_9x9)", "template delay_9x9 is not in the library"),
])
def test_unknown_library_content_fails(old, new, words):
    changed = parse(TOOLKIT.read_text().replace(old, new, 1))
    with pytest.raises(LibertyError, match=words):
        scale(changed, capacitance="pf", time="ns")


def test_scale_command_needs_a_unit(tmp_path, capsys):
    assert main(["scale", str(TOOLKIT), str(tmp_path / "out.lib")]) == 2
    assert "needs --capacitance, --time or both" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_diff_normalise_command(tmp_path, capsys):
    scaled = tmp_path / "scaled.lib"
    assert main(["scale", str(TOOLKIT), str(scaled), "--capacitance", "pf", "--time", "ns"]) == 0
    assert main(["diff", "--normalise", str(TOOLKIT), str(scaled)]) == 0
    assert main(["diff", str(TOOLKIT), str(scaled)]) == 1
    assert "capacitive_load_unit" in capsys.readouterr().out


# HAND FIGURES ON THE SHIPPED LIBRARY

FLOP = "cell(DFFHQNx2_ASAP7_75t_R)"
CLK_TO_QN = f"{FLOP}/pin(QN)/timing(related_pin=CLK,timing_type=rising_edge)"
WAVEFORM = "normalized_driver_waveform(driver_waveform_name=PreDriver20.5:rise)"
RECEIVER_TABLE = """library (receiver) {
  receiver_capacitance () {
    receiver_capacitance1_rise (scalar) {
      values ("0.4625");
    }
  }
}
"""

# Path, item, position, the unit it follows, the shipped figure in fF and ps, and the same by hand in pF and ns
CLASSES = {
    "delay value": (f"{CLK_TO_QN}/cell_rise", "values", (0, 0), "time", 54.122, 0.054122),
    "slew index": (f"{CLK_TO_QN}/cell_rise", "index_1", (0, 6), "time", 320, 0.32),
    "load index": (f"{CLK_TO_QN}/cell_rise", "index_2", (0, 6), "capacitance", 92.16, 0.09216),
    "template load index": ("lu_table_template(delay_template_7x7)", "index_2", (0, 0), "capacitance", 0.72, 0.00072),
    "constraint value": (f"{FLOP}/pin(D)/timing(related_pin=CLK,timing_type=hold_rising)/rise_constraint",
                         "values", (0, 0), "time", -0.721738, -0.000721738),
    "pin capacitance": (f"{FLOP}/pin(CLK)", "capacitance", (0, 0), "capacitance", 0.474859, 0.000474859),
    "range end": (f"{FLOP}/pin(CLK)", "rise_capacitance_range", (0, 0), "capacitance", 0.355278, 0.000355278),
    "max_capacitance": (f"{FLOP}/pin(QN)", "max_capacitance", (0, 0), "capacitance", 92.16, 0.09216),
    "receiver_capacitance value": (f"{FLOP}/pin(CLK)/receiver_capacitance/receiver_capacitance1_rise", "values",
                                   (0, 0), "capacitance", 0.4625, 0.0004625),
    "internal_power energy": (f"{FLOP}/pin(QN)/internal_power(related_pin=CLK,related_pg_pin=VDD)/rise_power",
                              "values", (0, 0), "capacitance", 0.579509, 0.000579509),
    "max_transition": (f"{FLOP}/pin(CLK)", "max_transition", (0, 0), "time", 320, 0.32),
    "default_max_transition": ("", "default_max_transition", (0, 0), "time", 320, 0.32),
    "driver waveform time": (WAVEFORM, "values", (6, 16), "time", 426, 0.426),
    "driver waveform slew": (WAVEFORM, "index_1", (0, 6), "time", 320, 0.32),
    "normalized voltage": (WAVEFORM, "index_2", (0, 16), None, 1, 1),
    "leakage": (f"{FLOP}/leakage_power(when=(CLK * D * !QN),related_pg_pin=VDD)", "value", (0, 0), None,
                241.224, 241.224),
}
# pF and ns scale by the same factor, so each unit is also changed alone to tell a time from a capacitance
UNITS = {"pf and ns": ("pf", "ns"), "pf": ("pf", None), "ns": (None, "ns")}


@pytest.fixture(scope="module")
def shipped_copies():
    shipped = read(Kit().liberty)
    # The shipped library has no receiver table, so the test adds one to a pin
    receiver = parse(RECEIVER_TABLE).library.groups()[0]
    shipped.library.group("cell", "DFFHQNx2_ASAP7_75t_R").group("pin", "CLK").items.append(receiver)
    return {name: scale(shipped, capacitance, time) for name, (capacitance, time) in UNITS.items()}


def figure(document, path, name, position):
    group = resolve(document, path).item if path else document.library
    text = group.attribute(name)
    values = [text] if text is not None else group.complex(name)
    row, column = position
    return numbers(values[row])[column]


@pytest.mark.parametrize("units", UNITS)
@pytest.mark.parametrize("kind", CLASSES)
def test_shipped_library_in_other_units_gives_the_hand_figure(shipped_copies, kind, units):
    path, name, position, unit, shipped, converted = CLASSES[kind]
    capacitance, time = UNITS[units]
    changed = {"capacitance": capacitance, "time": time}.get(unit) is not None
    assert figure(shipped_copies[units], path, name, position) == (converted if changed else shipped)


def test_driver_waveform_reads_the_hand_time_at_its_last_point(shipped_copies):
    document = shipped_copies["pf and ns"]
    template = document.library.group("lu_table_template", "waveform_template_name")
    table = Table.from_group(resolve(document, WAVEFORM).item, template)
    assert table.lookup(0.32, 1) == pytest.approx(0.426, abs=1e-12)
