import re

NOTES = ("Warning:", "Note:")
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


def command_failed(error_in_stdout, stderr_lines):
    # ngspice 45 prints notes such as "Note: Starting dynamic gmin stepping" on stderr, which PySpice 1.5 takes
    # for an error of the command. A command fails here only on a line that is neither a note nor a warning.
    return bool(error_in_stdout) or any(not line.startswith(NOTES) for line in stderr_lines)
