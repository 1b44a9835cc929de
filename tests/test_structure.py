from pathlib import Path

import pytest

from recap.characterise import DELAY_TYPES
from recap.cli import LIBRARY_CELLS
from recap.kit import Kit
from recap.liberty import differences, read, unquote

COMMITTED = Path(__file__).parent.parent / "liberty" / "recap_asap7_seq_R_TT.lib"
STRUCTURE_GROUPS = ("ff", "latch", "statetable")
PIN_ATTRIBUTES = ("direction", "function", "state_function", "clock", "clock_gate_clock_pin",
                  "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin", "internal_node")
CELL_ATTRIBUTES = ("clock_gating_integrated_cell",)
DELAY_TYPES = set(DELAY_TYPES)
CONSTRAINT_TYPES = {"setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising",
                    "recovery_falling", "removal_rising", "removal_falling", "min_pulse_width",
                    "non_seq_setup_rising", "non_seq_hold_rising"}


@pytest.fixture(scope="module")
def libraries():
    return read(COMMITTED).library, read(Kit().liberty).library


def cells(library):
    return {unquote(cell.args[0]): cell for cell in library.groups("cell")}


def pins(cell):
    return {unquote(pin.args[0]): pin for pin in cell.groups("pin")}


def test_written_cells_keep_the_shipped_structure(libraries):
    written, shipped = libraries
    assert set(cells(written)) == {Kit().cell(name) for name in LIBRARY_CELLS}
    for name, cell in cells(written).items():
        original = cells(shipped)[name]
        for attribute in CELL_ATTRIBUTES:
            assert cell.attribute(attribute) == original.attribute(attribute), (name, attribute)
        for group in STRUCTURE_GROUPS:
            ours, theirs = cell.groups(group), original.groups(group)
            assert len(ours) == len(theirs), (name, group)
            for a, b in zip(ours, theirs):
                assert differences(a, b) == [], (name, group)
        assert set(pins(cell)) == set(pins(original)), name
        for pin_name, pin in pins(cell).items():
            for attribute in PIN_ATTRIBUTES:
                assert pin.attribute(attribute) == pins(original)[pin_name].attribute(attribute), \
                    (name, pin_name, attribute)


def timing_keys(cell, types):
    keys = set()
    for pin_name, pin in pins(cell).items():
        for timing in pin.groups("timing"):
            timing_type = unquote(timing.attribute("timing_type") or "combinational")
            if timing_type in types:
                keys.add((pin_name, unquote(timing.attribute("related_pin") or ""), timing_type,
                          unquote(timing.attribute("timing_sense") or ""), unquote(timing.attribute("when") or "")))
    return keys


def test_delay_groups_are_the_shipped_ones_and_constraints_wait_on_the_pending_list(libraries):
    written, shipped = libraries
    for name, cell in cells(written).items():
        original = cells(shipped)[name]
        assert timing_keys(cell, DELAY_TYPES) == timing_keys(original, DELAY_TYPES), name
        every = {key[2] for key in timing_keys(cell, DELAY_TYPES | CONSTRAINT_TYPES)}
        assert every <= DELAY_TYPES, name
        assert timing_keys(original, CONSTRAINT_TYPES), name
    pending = (Path(__file__).parent.parent / "signoff" / "pending").read_text()
    assert "arcs:constraints" in pending


@pytest.mark.parametrize("cell, edges", [
    ("ICGx2_ASAP7_75t_R", {"combinational_fall": {"fall"}, "combinational": {"rise", "fall"}}),
    ("DFFHQNx2_ASAP7_75t_R", {"rising_edge": {"rise"}}),
])
def test_every_timing_group_carries_the_tables_of_its_switching_edges(libraries, cell, edges):
    written, _ = libraries
    for pin in pins(cells(written)[cell]).values():
        for timing in pin.groups("timing"):
            tables = {group.name for group in timing.groups() if group.name.startswith("receiver_capacitance")}
            expected = edges[unquote(timing.attribute("timing_type") or "combinational")]
            assert tables == {f"receiver_capacitance{window}_{edge}" for window in "12" for edge in expected}


def test_every_input_has_its_capacitance_figures(libraries):
    written, _ = libraries
    for name, cell in cells(written).items():
        for pin_name, pin in pins(cell).items():
            if pin.attribute("direction") != "input":
                continue
            for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
                assert pin.attribute(attribute) is not None, (name, pin_name, attribute)
            for edge in ("rise", "fall"):
                low, high = (float(v) for v in pin.complex(f"{edge}_capacitance_range"))
                assert low <= high == float(pin.attribute(f"{edge}_capacitance")), (name, pin_name, edge)
            receiver = pin.group("receiver_capacitance")
            assert {table.name for table in receiver.groups()} == {
                f"receiver_capacitance{window}_{edge}" for window in "12" for edge in ("rise", "fall")}
