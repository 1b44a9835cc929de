import pytest

from recap.liberty import LibertyError, Table, parse

# Corners 1, 7, 6 and 20 all differ, and 1 + 5 - 3 - 2 is not zero, so the
# table is not a plane and a wrong weight in the bilinear sum shows.
TABLE = """library (x) {
  cell_rise (t) {
    index_1 ("1, 2, 4");
    index_2 ("10, 20, 40");
    values ( \\
      "1, 3, 7", \\
      "2, 5, 11", \\
      "6, 8, 20" \\
    );
  }
  rise_power (p) {
    index_1 ("1, 2, 4");
    values ("3, 5, 11");
  }
  fall_power (p) {
    values ("3, 5, 11");
  }
  lu_table_template (p) {
    index_1 ("1, 2, 4");
  }
  rise_constraint (scalar) {
    values ("0.5");
  }
}
"""


def group(name, text=TABLE):
    return parse(text).library.group(name)


@pytest.fixture
def table():
    return Table.from_group(group("cell_rise"))


def test_grid_points(table):
    assert table.lookup(1, 10) == 1
    assert table.lookup(4, 10) == 6
    assert table.lookup(1, 40) == 7
    assert table.lookup(4, 40) == 20


def test_off_grid_in_axis_1(table):
    # x 1.5 is halfway from 1 to 2 at y 20, so (3 + 5) / 2
    assert table.lookup(1.5, 20) == pytest.approx(4)


def test_off_grid_in_axis_2(table):
    # y 15 is halfway from 10 to 20 at x 2, so (2 + 5) / 2
    assert table.lookup(2, 15) == pytest.approx(3.5)


def test_off_grid_in_both(table):
    # t = 0.25 along 1..2, u = 0.5 along 10..20
    # 0.75 * 0.5 * 1 + 0.25 * 0.5 * 2 + 0.75 * 0.5 * 3 + 0.25 * 0.5 * 5
    # = 0.375 + 0.25 + 1.125 + 0.625
    assert table.lookup(1.25, 15) == pytest.approx(2.375)


def test_last_interval_of_each_axis(table):
    # t = 0.75 along 2..4, u = 0.25 along 20..40
    # 0.25 * 0.75 * 5 + 0.75 * 0.75 * 8 + 0.25 * 0.25 * 11 + 0.75 * 0.25 * 20
    # = 0.9375 + 4.5 + 0.6875 + 3.75
    assert table.lookup(3.5, 25) == pytest.approx(9.875)


def test_extrapolation_past_last_point_in_axis_1(table):
    # t = (5 - 2) / 2 = 1.5 at y 40, so -0.5 * 11 + 1.5 * 20
    assert table.lookup(5, 40) == pytest.approx(24.5)


def test_extrapolation_past_last_point_in_both(table):
    # t = (6 - 2) / 2 = 2, u = (60 - 20) / 20 = 2
    # (1 - 2)(1 - 2) * 5 + 2(1 - 2) * 8 + (1 - 2) * 2 * 11 + 2 * 2 * 20
    # = 5 - 16 - 22 + 80
    assert table.lookup(6, 60) == pytest.approx(47)


def test_extrapolation_before_first_point(table):
    # t = (0.5 - 1) / 1 = -0.5 at y 10, so 1.5 * 1 - 0.5 * 2
    assert table.lookup(0.5, 10) == pytest.approx(0.5)


def test_two_dimensional_table_needs_both_values(table):
    with pytest.raises(ValueError):
        table.lookup(1.5)


def test_one_dimensional_table():
    table = Table.from_group(group("rise_power"))
    assert table.index_2 is None
    # 3 + 0.5 * 2, 5 + 0.5 * 6, 5 + 2 * 6, 3 - 1 * 2
    assert table.lookup(1.5) == pytest.approx(4)
    assert table.lookup(3) == pytest.approx(8)
    assert table.lookup(6) == pytest.approx(17)
    assert table.lookup(0) == pytest.approx(1)


def test_index_from_template():
    library = parse(TABLE).library
    table = Table.from_group(library.group("fall_power"), library.group("lu_table_template"))
    assert table.index_1 == [1, 2, 4]
    assert table.lookup(3) == pytest.approx(8)


def test_scalar_table():
    assert Table.from_group(group("rise_constraint")).lookup(123) == 0.5


def test_missing_index_fails():
    with pytest.raises(LibertyError, match="3 values do not fit its indices, which need 1"):
        Table.from_group(group("fall_power"))


def test_short_row_fails():
    with pytest.raises(LibertyError, match="3 rows of 3/2/3 values do not fit its indices, which need 3 rows of 3"):
        Table.from_group(group("cell_rise", TABLE.replace('"2, 5, 11"', '"2, 5"')))


def test_decreasing_index_fails():
    with pytest.raises(LibertyError, match="index_2 is not strictly increasing"):
        Table.from_group(group("cell_rise", TABLE.replace('"10, 20, 40"', '"10, 40, 20"')))


def test_garbled_number_fails():
    with pytest.raises(LibertyError, match=r"cell_rise\(t\): values row 3: 2O is not a number"):
        Table.from_group(group("cell_rise", TABLE.replace('"6, 8, 20"', '"6, 8, 2O"')))
