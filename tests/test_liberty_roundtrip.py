import os
from pathlib import Path

import pytest

from recap.liberty import Comment, Group, LibertyError, differences, parse, read, write, write_file

SHIPPED = "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
CELL = "ICGx2_ASAP7_75t_R"

CLOCK_PIN_ORDER = [
    "driver_waveform_fall", "driver_waveform_rise", "clock", "clock_gate_clock_pin",
    "direction", "input_signal_level", "related_ground_pin", "related_power_pin",
    "max_transition", "capacitance", "rise_capacitance", "rise_capacitance_range",
    "fall_capacitance", "fall_capacitance_range", "input_voltage",
]


@pytest.fixture(scope="module")
def shipped():
    return read(Path(os.environ["FLOW_HOME"]) / SHIPPED)


@pytest.fixture(scope="module")
def rewritten(shipped):
    return parse(write(shipped), "rewritten")


def test_round_trip_is_equal(shipped, rewritten):
    assert differences(shipped, rewritten) == []
    assert rewritten == shipped


def test_licence_comment_survives(rewritten):
    assert rewritten.leading[0].text.startswith("/*\nBSD 3-Clause License")
    assert isinstance(rewritten.library.items[0], Comment)
    assert "Liberate" in rewritten.library.items[0].text


def test_attribute_order_is_kept(shipped, rewritten):
    for document in (shipped, rewritten):
        pin = document.library.group("cell", CELL).group("pin", "CLK")
        names = [item.name for item in pin.items if not isinstance(item, Group)]
        assert names == CLOCK_PIN_ORDER


def test_changed_number_names_its_path(shipped, rewritten):
    pin = rewritten.library.group("cell", CELL).group("pin", "CLK")
    assert pin.number("capacitance") == 2.18867
    pin.set("capacitance", "2.2")
    try:
        assert differences(shipped, rewritten) == [
            f"library/cell({CELL})/pin(CLK): capacitance 2.18867 != 2.2"]
    finally:
        pin.set("capacitance", "2.18867")


def test_shipped_statement_without_semicolon(shipped):
    assert shipped.library.group("cell", "ICGx2p67DC_ASAP7_75t_R").number("area") == 0.69984


def test_write_file_replaces_atomically(tmp_path):
    document = parse("library (x) {\n  area : 1;\n}\n")
    target = tmp_path / "out.lib"
    target.write_text("old\n")
    write_file(document, target)
    assert parse(target.read_text()) == document
    assert sorted(path.name for path in tmp_path.iterdir()) == ["out.lib"]


def test_failed_write_leaves_no_file(tmp_path, monkeypatch):
    document = parse("library (x) {\n  area : 1;\n}\n")

    def refuse(source, destination):
        raise OSError("disk full")

    monkeypatch.setattr(os, "replace", refuse)
    with pytest.raises(OSError):
        write_file(document, tmp_path / "out.lib")
    assert list(tmp_path.iterdir()) == []


def test_unwritable_item_leaves_no_file(tmp_path):
    document = parse("library (x) {\n  area : 1;\n}\n")
    document.library.items.append(object())
    with pytest.raises(TypeError):
        write_file(document, tmp_path / "out.lib")
    assert list(tmp_path.iterdir()) == []


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        read(tmp_path / "absent.lib")
