import os
import re
import subprocess
from pathlib import Path

SCRIPTS = Path(__file__).resolve().parent.parent / "sta"
MESSAGE = re.compile(r"^(?:Warning|Error)\b.*$", re.M)


# The exit code of sta and all that it printed, for a test that expects it to fail
def attempt(script, **variables):
    environment = {**os.environ, **{f"RECAP_{name.upper()}": str(value) for name, value in variables.items()}}
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPTS / script)],
                            capture_output=True, text=True, env=environment, timeout=600, check=False)
    return result.returncode, result.stdout + result.stderr


def run(script, **variables):
    code, output = attempt(script, **variables)
    if code != 0 or re.search(r"^Error\b", output, re.M):
        raise AssertionError(f"sta {script} exited {code}:\n{output[-3000:]}")
    return output


def messages(output, path):
    return [line.replace(str(path), "LIBRARY") for line in MESSAGE.findall(output)]


def report(output):
    # report_lib_cell names the file it read, which differs between copies by design
    return [line for line in output.splitlines() if not line.startswith("File ") and not MESSAGE.match(line)]
