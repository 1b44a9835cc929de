import re

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s")


def measure_values(lines, names):
    # ngspice prints each measure as "name = value" followed by its trigger and target times
    wanted = {name.lower() for name in names}
    found = {}
    for line in lines:
        match = MEASURE.match(line + " ")
        if match and match.group(1).lower() in wanted:
            name = match.group(1).lower()
            if name in found:
                raise ValueError(f"measure {name} printed twice")
            found[name] = float(match.group(2))
    return found
