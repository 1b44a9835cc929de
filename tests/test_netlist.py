import re

import pytest

from recap.kit import Kit
from recap.netlist import NetlistError, extract, write_cell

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
    assert lines[0].lower().startswith(".subckt") and lines[-1].lower().startswith(".ends")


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
