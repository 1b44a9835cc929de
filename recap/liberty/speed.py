import os
import re
import shutil
import subprocess
import tempfile
import time
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from recap.liberty.errors import LibertyError
from recap.liberty.parse import decompress, read
from recap.liberty.write import encode, write

STA_TIMEOUT_S = 600.0
STA_LINE = re.compile(r"read_liberty (\d+) us")
STA_WARNING = re.compile(r"Warning \d+: \S.*")


@dataclass
class Speed:
    ours: float
    liberty_parser: float
    opensta: float
    liberty_parser_ratio: float
    opensta_ratio: float
    opensta_warnings: list[str]


def best(times):
    if not times:
        raise LibertyError("no times to pick the best from")
    if min(times) <= 0:
        raise LibertyError(f"a parse took no measurable time: {min(times)} s")
    return min(times)


# OPENSTA

# OpenSTA reads on past a warning, so a warning is kept for the report and any other line fails
def sta_seconds(output):
    found, warnings = [], []
    for line in output.splitlines():
        if not line.strip():
            continue
        if STA_WARNING.fullmatch(line.strip()):
            warnings.append(line.strip())
            continue
        match = STA_LINE.fullmatch(line.strip())
        if match is None:
            raise LibertyError(f"unparsed line of sta output: {line.strip()}")
        found.append(int(match.group(1)))
    if len(found) != 1:
        raise LibertyError(f"sta printed {len(found)} read_liberty times, expected one")
    if found[0] <= 0:
        raise LibertyError(f"sta timed read_liberty at {found[0]} us")
    return found[0] / 1e6, warnings


def opensta_seconds(sta, path, timeout=STA_TIMEOUT_S):
    environment = dict(os.environ, RECAP_LIBERTY=str(path))
    with resources.as_file(resources.files("recap.liberty").joinpath("read_time.tcl")) as script:
        try:
            result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                                    env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                                    text=True, timeout=timeout, check=False)
        except subprocess.TimeoutExpired:
            raise LibertyError(f"sta did not read {path} within {timeout:g} s") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        errors = [line.strip() for line in output.splitlines() if line.strip()]
        reason = f": {errors[0]}" if errors else ""
        raise LibertyError(f"sta exited {result.returncode} on {path}{reason}")
    return sta_seconds(output)


# MEASUREMENT

# liberty-parser does not follow include_file and OpenSTA opens the file from its working
# folder, so a file that includes another is timed as one file, written by our writer
def _plain(path, document, folder):
    plain = folder / path.name.removesuffix(".gz")
    if document.includes:
        plain.write_bytes(encode(write(document)))
        return plain
    if path.suffix != ".gz":
        return path
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LibertyError(f"cannot read: {error}", str(path)) from None
    plain.write_bytes(decompress(data, path))
    return plain


def _their_seconds(parse_liberty, path):
    start = time.perf_counter()
    try:
        parse_liberty(path.read_text(errors="surrogateescape"))
    except Exception as error:
        raise LibertyError(f"liberty-parser failed: {error}", str(path)) from error
    return time.perf_counter() - start


def _our_seconds(path):
    start = time.perf_counter()
    read(path)
    return time.perf_counter() - start


# Each round times the three readers one after the other, so that a change in the load of
# the machine falls on all of them. A compressed file is first written out plain for all three.
def measure(path, repeats=3):
    path = Path(path)

    # tools and input
    if repeats < 1:
        raise LibertyError(f"repeats must be at least 1, not {repeats}")
    sta = shutil.which("sta")
    if sta is None:
        raise LibertyError("sta is not on PATH")
    try:
        from liberty.parser import parse_liberty
    except ImportError as error:
        raise LibertyError(f"liberty-parser is not installed: {error}") from None
    if not path.is_file():
        raise LibertyError("no such file", str(path))
    document = read(path)

    # rounds
    ours, theirs, opensta = [], [], []
    with tempfile.TemporaryDirectory(prefix="recap-speed-") as folder:
        plain = _plain(path, document, Path(folder))
        for _ in range(repeats):
            ours.append(_our_seconds(plain))
            theirs.append(_their_seconds(parse_liberty, plain))
            seconds, warnings = opensta_seconds(sta, plain)
            opensta.append(seconds)

    # the warnings of the last round, naming the file given rather than its plain copy
    warnings = [warning.replace(str(plain), str(path)) for warning in warnings]
    ours, theirs, opensta = best(ours), best(theirs), best(opensta)
    return Speed(ours, theirs, opensta, theirs / ours, opensta / ours, warnings)
