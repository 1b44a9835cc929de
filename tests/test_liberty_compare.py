from recap.liberty import differences, parse

TIMING_A = """      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t) {
          values ("1, 2");
        }
      }
"""

TIMING_B = TIMING_A.replace('"A"', '"B"').replace('"1, 2"', '"3, 4"')

LEAKAGE_A = """      leakage_power () {
        when : "A";
        value : 10;
      }
"""

LEAKAGE_B = LEAKAGE_A.replace('"A"', '"!A"').replace("10", "20")


def library(*groups):
    head = "library (x) {\n  cell (a) {\n    pin (Z) {\n      capacitance : 1.5;\n"
    return head + "".join(groups) + "    }\n  }\n}\n"


PIN = library(TIMING_A, TIMING_B, LEAKAGE_A, LEAKAGE_B)


def test_identical_text_is_equal():
    assert differences(parse(PIN), parse(PIN)) == []


def test_timing_order_is_not_significant():
    reordered = library(TIMING_B, TIMING_A, LEAKAGE_A, LEAKAGE_B)
    assert differences(parse(PIN), parse(reordered)) == []


def test_leakage_order_is_not_significant():
    reordered = library(TIMING_A, TIMING_B, LEAKAGE_B, LEAKAGE_A)
    assert differences(parse(PIN), parse(reordered)) == []


def test_changed_table_number_names_its_path():
    changed = parse(PIN.replace('"3, 4"', '"3, 4.5"'))
    path = "library/cell(a)/pin(Z)/timing(related_pin=B, timing_sense=negative_unate)/cell_rise(t)"
    assert differences(parse(PIN), changed) == [f"{path}: values[0][1] 4 != 4.5"]
    assert differences(changed, parse(PIN)) == [f"{path}: values[0][1] 4.5 != 4"]


def test_quoted_number_equals_plain_number():
    assert differences(parse(PIN), parse(PIN.replace("1.5;", '"1.50";'))) == []
    assert differences(parse(PIN.replace("1.5", "1.0")), parse(PIN.replace("1.5", "1"))) == []
    assert differences(parse(PIN.replace("1.5", '"1.0"')), parse(PIN.replace("1.5", "1"))) == []


def test_just_different_number_is_reported():
    assert differences(parse(PIN), parse(PIN.replace("1.5;", "1.5000001;"))) == [
        "library/cell(a)/pin(Z): capacitance 1.5 != 1.5000001"]


def test_quoting_a_word_is_not_significant():
    quoted = PIN.replace("negative_unate", '"negative_unate"').replace("pin (Z)", 'pin ("Z")')
    assert differences(parse(PIN), parse(quoted)) == []


def test_changed_word_is_reported():
    changed = library(TIMING_A, TIMING_B.replace("negative", "positive"), LEAKAGE_A, LEAKAGE_B)
    assert differences(parse(PIN), parse(changed)) == [
        "library/cell(a)/pin(Z): timing(related_pin=B, timing_sense=negative_unate) only in first",
        "library/cell(a)/pin(Z): timing(related_pin=B, timing_sense=positive_unate) only in second",
    ]


def test_missing_attribute_is_reported_both_ways():
    without = parse(PIN.replace("      capacitance : 1.5;\n", ""))
    assert differences(parse(PIN), without) == ["library/cell(a)/pin(Z): capacitance only in first"]
    assert differences(without, parse(PIN)) == ["library/cell(a)/pin(Z): capacitance only in second"]


def test_whitespace_and_comments_are_not_significant():
    spaced = PIN.replace('"1, 2"', '"1,2"').replace("  cell (a) {", "  /* note */\n  cell (a)\n  {")
    assert differences(parse(PIN), parse(spaced)) == []


def test_internal_power_order_is_not_significant():
    power = """      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (p) {
          values ("0.5, 0.7");
        }
      }
"""
    other = power.replace('"A"', '"B"').replace("0.5", "0.6")
    first = parse(library(TIMING_A, power, other))
    assert differences(first, parse(library(TIMING_A, other, power))) == []
    assert differences(first, parse(library(TIMING_A, power, other.replace("0.6", "0.61")))) == [
        "library/cell(a)/pin(Z)/internal_power(related_pin=B, related_pg_pin=VDD)/rise_power(p):"
        " values[0][0] 0.6 != 0.61"]
