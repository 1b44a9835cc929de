import re
from pathlib import Path

import pytest

from recap.kit import Kit
from recap.netlist import NetlistError, extract, spice_number, write_cell

CELL = "ICGx2_ASAP7_75t_R"

MADE_UP = """* made-up extracted netlist
.subckt PM_CAP1F%A vss 1 2
c1 1 vss 0.01f $X=0.1 $Y=0.2
r1 1 2 5.0
.ends

.subckt CAP1F VSS VDD A Y
*
M0 Y N_A_2 VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071
+ $Y=0.027
x_PM_CAP1F%A vss A N_A_2 PM_CAP1F%A
.ends
"""


@pytest.fixture(scope="module")
def kit_text():
    return Kit().netlist.read_text()


@pytest.fixture(scope="module")
def icg(kit_text):
    return extract(kit_text, CELL)


def subckt_names(text):
    return {line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")}


# REAL KIT CELL

def test_ports_in_kit_order(icg):
    assert icg.ports == ("VSS", "VDD", "ENA", "SE", "CLK", "GCLK")
    assert icg.cell == CELL


def test_devices_start_with_n(icg):
    assert icg.devices
    assert all(name.startswith("NM") for name in icg.devices)
    for line in icg.text.splitlines():
        assert line[:1] not in ("M", "m"), line


def test_device_count_matches_kit(icg, kit_text):
    body = kit_text.split(f".subckt {CELL} ", 1)[1].split(".ends", 1)[0]
    kit_devices = [line.split()[0] for line in body.splitlines() if re.match(r"M\d+\s", line)]
    assert sorted(icg.devices) == sorted("N" + name for name in kit_devices)


def test_no_width_and_no_annotations(icg):
    assert not re.search(r"\s[Ww]=", icg.text)
    assert "$" not in icg.text
    assert not any(line.startswith("+") for line in icg.text.splitlines())


def test_every_instantiated_parasitic_subckt_is_present(icg):
    defined = subckt_names(icg.text)
    used = {line.split()[-1] for line in icg.text.splitlines() if line[:1] in ("x", "X")}
    assert any(name.startswith(f"PM_{CELL}%") for name in used)
    assert used <= defined
    assert all(name == CELL or name.startswith(f"PM_{CELL}%") for name in defined)


def test_every_subckt_is_closed(icg):
    lines = icg.text.splitlines()
    opened = sum(1 for line in lines if line.lower().startswith(".subckt"))
    closed = sum(1 for line in lines if line.lower().startswith(".ends"))
    assert opened == closed
    assert lines[0].startswith("*") and lines[1].lower().startswith(".subckt")
    assert lines[-1].lower().startswith(".ends")


def test_write_cell_leaves_only_the_prepared_file(tmp_path):
    path, prepared = write_cell(Kit(), CELL, tmp_path / "netlist")
    assert path.read_text() == prepared.text
    assert sorted(p.name for p in path.parent.iterdir()) == [f"{CELL}.sp"]


# MADE-UP NETLIST

def test_made_up_cell_is_prepared():
    prepared = extract(MADE_UP, "CAP1F")
    assert prepared.ports == ("VSS", "VDD", "A", "Y")
    assert prepared.devices == ("NM0",)
    assert "NM0 Y N_A_2 VSS VSS nmos_rvt L=2e-08 nfin=2" in prepared.text.splitlines()
    assert "c1 1 vss 0.01f" in prepared.text.splitlines()


def test_absent_cell_fails():
    with pytest.raises(NetlistError, match="CAP2F"):
        extract(MADE_UP, "CAP2F")


def test_absent_cell_in_kit_fails(kit_text):
    with pytest.raises(NetlistError, match="DFFHQNx9_ASAP7_75t_R"):
        extract(kit_text, "DFFHQNx9_ASAP7_75t_R")


def test_subckt_without_ends_fails():
    text = MADE_UP.rstrip()
    assert text.endswith(".ends")
    with pytest.raises(NetlistError, match="CAP1F has no .ends"):
        extract(text[:-len(".ends")], "CAP1F")


def test_subckt_without_ends_before_next_subckt_fails():
    text = MADE_UP.replace("PM_CAP1F%A\n.ends\n", "PM_CAP1F%A\n") + ".subckt OTHER VSS A\nR1 A VSS 1k\n.ends\n"
    with pytest.raises(NetlistError, match="CAP1F has no .ends"):
        extract(text, "CAP1F")


def test_undefined_parasitic_subckt_fails():
    text = MADE_UP.replace(".subckt PM_CAP1F%A vss 1 2", ".subckt PM_CAP1F%B vss 1 2")
    with pytest.raises(NetlistError, match="PM_CAP1F%A"):
        extract(text, "CAP1F")


# MILLI-OHM MERGE

SHORTED = (Path(__file__).parent / "cases" / "netlist" / "two_stage.sp").read_text()


def lines_of(text):
    return text.splitlines()


def test_resistors_under_a_milliohm_are_merged_and_counted():
    prepared = extract(SHORTED, "TWO")
    assert prepared.merged == 3
    assert lines_of(prepared.text)[0] == "* TWO: 3 resistors under 0.001 ohm merged"
    body = lines_of(prepared.text)
    assert ".subckt PM_TWO%A vss 1 3" in body
    assert "c2 3 vss 0.02f" in body
    assert "r3 3 1 0.001" in body
    assert not any(line.startswith(("r1 ", "r2 ", "r9 ")) for line in body)


def test_joined_ports_join_the_nets_of_the_instance():
    body = lines_of(extract(SHORTED, "TWO").text)
    assert "x_PM_TWO%A vss A N_3 PM_TWO%A" in body
    assert "NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2" in body
    assert "c9 N_3 VSS 0.03f" in body


def test_full_netlist_keeps_every_resistor():
    prepared = extract(SHORTED, "TWO", merge=False)
    assert prepared.merged == 0
    assert lines_of(prepared.text)[0] == "* TWO: 0 resistors under 0.001 ohm merged"
    assert "r1 2 1 10u" in lines_of(prepared.text)


def test_a_pin_keeps_its_name():
    text = SHORTED.replace("r9 N_3 N_5 1e-05", "r9 N_5 Y 1e-05")
    body = lines_of(extract(text, "TWO").text)
    assert "c9 Y VSS 0.03f" in body


def test_two_pins_joined_fail():
    text = SHORTED.replace("r9 N_3 N_5 1e-05", "r9 A Y 1e-05")
    with pytest.raises(NetlistError, match="joins the pins A, Y"):
        extract(text, "TWO")


def test_garbled_resistance_fails():
    with pytest.raises(NetlistError, match="'1x0' is not a SPICE number"):
        extract(SHORTED.replace("r3 4 1 0.001", "r3 4 1 1x0"), "TWO")


def test_unknown_element_fails():
    with pytest.raises(NetlistError, match="element K1"):
        extract(SHORTED.replace("c2 3 vss 0.02f", "K1 L1 L2 0.5"), "TWO")


@pytest.mark.parametrize("text, value", [("10u", 1e-5), ("1m", 1e-3), ("2.5MEG", 2.5e6), ("1e-05", 1e-5),
                                         ("3k", 3e3), ("0.62963", 0.62963)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_every_library_cell_merges_its_micro_ohm_resistors(kit_text):
    for cell in ("ICGx2_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R"):
        full = extract(kit_text, cell, merge=False)
        merged = extract(kit_text, cell)
        assert merged.merged == 3
        assert len(lines_of(full.text)) - len(lines_of(merged.text)) == 3
        assert merged.devices == full.devices and merged.ports == full.ports
