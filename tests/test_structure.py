from pathlib import Path

import pytest

from recap.kit import Kit
from recap.liberty import differences, read, unquote

COMMITTED = Path(__file__).parent.parent / "liberty" / "recap_asap7_seq_R_TT.lib"
STRUCTURE_GROUPS = ("ff", "latch", "statetable")
PIN_ATTRIBUTES = ("direction", "function", "state_function", "clock", "clock_gate_clock_pin",
                  "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin", "internal_node")
CELL_ATTRIBUTES = ("clock_gating_integrated_cell",)


@pytest.fixture(scope="module")
def libraries():
    return read(COMMITTED).library, read(Kit().liberty).library


def cells(library):
    return {unquote(cell.args[0]): cell for cell in library.groups("cell")}


def pins(cell):
    return {unquote(pin.args[0]): pin for pin in cell.groups("pin")}


def test_written_cells_keep_the_shipped_structure(libraries):
    written, shipped = libraries
    assert set(cells(written)) == {"ICGx2_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R"}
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


def test_timing_groups_wait_on_the_pending_list(libraries):
    # Every shipped timing group is left out until the timing-groups issue; signoff/pending names it.
    written, _ = libraries
    for cell in cells(written).values():
        for pin in pins(cell).values():
            assert pin.groups("timing") == []
    pending = (Path(__file__).parent.parent / "signoff" / "pending").read_text()
    assert "arcs:timing_groups" in pending and "arcs:constraints" in pending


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
