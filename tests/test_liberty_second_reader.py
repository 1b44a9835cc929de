from pathlib import Path

from liberty.parser import parse_liberty

from recap.liberty import Attribute, Complex, LibertyError, numbers, read, write_file

CASE = Path(__file__).parent / "cases" / "liberty" / "receiver.lib"


def their_numbers(value):
    found = []
    for element in value if isinstance(value, list) else [value]:
        if isinstance(element, (int, float)):
            found.append(float(element))
        else:
            try:
                found.extend(numbers(str(element)))
            except LibertyError:
                continue
    return found


def our_numbers(item):
    found = []
    for text in item.values if isinstance(item, Complex) else [item.value]:
        try:
            found.extend(numbers(text))
        except LibertyError:
            continue
    return found


def walk(ours, theirs, path, seen):
    assert ours.name == theirs.group_name, path
    attributes = [item for item in ours.items if isinstance(item, (Attribute, Complex))]
    assert [item.name for item in attributes] == [item.name for item in theirs.attributes], path
    for item, other in zip(attributes, theirs.attributes):
        assert our_numbers(item) == their_numbers(other.value), f"{path}: {item.name}"
        seen.append((path, item.name, our_numbers(item)))
    groups = ours.groups()
    assert len(groups) == len(theirs.groups), path
    for group, other in zip(groups, theirs.groups):
        walk(group, other, f"{path}/{group.label()}", seen)


def test_both_readers_agree_on_every_number(tmp_path):
    written = tmp_path / "receiver.lib"
    write_file(read(CASE), written)
    seen = []
    walk(read(written).library, parse_liberty(written.read_text()), "library", seen)

    pin = "library/cell(buf_a)/pin(A)"
    receiver = f"{pin}/receiver_capacitance()/receiver_capacitance1_rise(receiver_template_3)"
    assert (pin, "capacitance", [0.8125]) in seen
    assert (pin, "fall_capacitance", [0.8125]) in seen
    assert (pin, "rise_capacitance_range", [0.6875, 0.8]) in seen
    assert (receiver, "values", [0.71, 0.74, 0.79]) in seen
    assert sum(len(found) for _, _, found in seen) == 40
