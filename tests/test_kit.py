import pytest

from recap.kit import Kit, KitError, lef_area

CELLS_LEF = """VERSION 5.8 ;
MACRO CAP1F
  CLASS CORE ;
  SIZE 0.216 BY 0.27 ;
END CAP1F
MACRO NOSIZE
  CLASS CORE ;
  SYMMETRY X Y ;
END NOSIZE
END LIBRARY
"""


def made_up_kit(root, monkeypatch, lef=CELLS_LEF):
    monkeypatch.setenv("PDK_ROOT", str(root / "pdk"))
    monkeypatch.setenv("FLOW_HOME", str(root / "flow"))
    kit = Kit()
    contents = {
        "netlist": ".subckt CAP1F VSS VDD A Y\nC1 A VSS 1f\n.ends\n",
        "models": "* no models\n",
        "osdi": "",
        "liberty": "library (cells) {\n  cell (CAP1F) {\n  }\n}\n",
        "lef": lef,
    }
    for role, path in kit.files().items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(contents[role])
    return kit


# KIT FILES

@pytest.mark.parametrize("role", ["netlist", "models", "osdi", "liberty", "lef"])
def test_missing_kit_file_is_named(tmp_path, monkeypatch, role):
    kit = made_up_kit(tmp_path, monkeypatch)
    missing = kit.files()[role]
    missing.unlink()
    with pytest.raises(KitError, match=role) as raised:
        kit.check_files()
    assert str(missing) in str(raised.value)


def test_empty_kit_folder_fails_on_first_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(KitError) as raised:
        Kit().confirm_cells(["ICGx2_ASAP7_75t_R"])
    assert str(Kit().netlist) in str(raised.value)


def test_unset_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit().netlist


def test_made_up_kit_confirms_its_cell(tmp_path, monkeypatch):
    made_up_kit(tmp_path, monkeypatch).confirm_cells(["CAP1F"])


# CELL NAMES

@pytest.mark.parametrize("cell", ["ICGx2_ASAP7_75t_Q", "DFFHQNx9_ASAP7_75t_R"])
def test_misspelled_cell_names_cell_and_netlist(cell):
    kit = Kit()
    with pytest.raises(KitError) as raised:
        kit.confirm_cells(["ICGx2_ASAP7_75t_R", cell])
    message = str(raised.value)
    assert cell in message
    assert "netlist" in message and str(kit.netlist) in message


def test_cell_missing_from_liberty_names_liberty():
    kit = Kit()
    with pytest.raises(KitError) as raised:
        kit.confirm_cells(["INVx1_ASAP7_75t_R"])
    message = str(raised.value)
    assert "INVx1_ASAP7_75t_R" in message and str(kit.liberty) in message


def test_cell_missing_from_lef_names_lef(tmp_path, monkeypatch):
    kit = made_up_kit(tmp_path, monkeypatch, lef="VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(KitError) as raised:
        kit.confirm_cells(["CAP1F"])
    message = str(raised.value)
    assert "CAP1F" in message and str(kit.lef) in message


def test_real_cells_are_confirmed():
    Kit().confirm_cells(["ICGx2_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R"])


@pytest.mark.parametrize("name", ["ICGx2", "ICGx2_ASAP7_75t_R"])
def test_short_and_full_names_give_the_same_cell(name):
    assert Kit().cell(name) == "ICGx2_ASAP7_75t_R"


def test_full_name_follows_the_selected_flavour():
    assert Kit(flavour="L").cell("ICGx2_ASAP7_75t_L") == "ICGx2_ASAP7_75t_L"
    assert Kit(flavour="L").cell("ICGx2") == "ICGx2_ASAP7_75t_L"


def test_full_name_of_another_flavour_fails():
    with pytest.raises(KitError) as raised:
        Kit().cell("ICGx2_ASAP7_75t_SL")
    message = str(raised.value)
    assert "ICGx2_ASAP7_75t_SL is of flavour SL" in message and "flavour R is selected" in message


def test_full_name_of_unknown_flavour_fails():
    with pytest.raises(KitError, match="unknown flavour 'Q'"):
        Kit().cell("ICGx2_ASAP7_75t_Q")


# KIT, FLAVOUR AND CORNER

def test_wrong_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Kit(name="nokit")


@pytest.mark.parametrize("field, value", [("flavour", "Q"), ("corner", "XX")])
def test_wrong_flavour_or_corner_fails(field, value):
    with pytest.raises(KitError, match=value):
        Kit(**{field: value})


# AREA

def test_lef_area_multiplies_size():
    assert lef_area(CELLS_LEF, "CAP1F") == pytest.approx(0.216 * 0.27, rel=1e-12)


def test_lef_area_of_real_cell():
    assert lef_area(Kit().lef.read_text(), "ICGx2_ASAP7_75t_R") == pytest.approx(1.026 * 0.27, rel=1e-12)


def test_macro_without_size_fails():
    with pytest.raises(KitError, match="NOSIZE has no SIZE"):
        lef_area(CELLS_LEF, "NOSIZE")


def test_absent_macro_fails():
    with pytest.raises(KitError, match="CAP2F has no MACRO"):
        lef_area(CELLS_LEF, "CAP2F")


def test_garbled_size_fails():
    garbled = CELLS_LEF.replace("SIZE 0.216 BY 0.27 ;", "SIZE 0.216 0.27 ;")
    with pytest.raises(KitError, match="no SIZE"):
        lef_area(garbled, "CAP1F")
