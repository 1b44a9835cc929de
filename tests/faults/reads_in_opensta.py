import os
import re
import subprocess
import sys

from recap.liberty.command import main as liberty


def main(path):
    if liberty(["check", path]) != 0:
        sys.exit(f"{path} does not survive a round trip")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "sta/report_cells.tcl"],
                            capture_output=True, text=True, env={**os.environ, "RECAP_LIB": path}, check=False)
    output = result.stdout + result.stderr
    messages = re.findall(r"^(?:Warning|Error)\b.*$", output, re.M)
    if result.returncode != 0 or messages or "Cell " not in output:
        sys.exit(f"OpenSTA did not read {path} cleanly (exit {result.returncode}): {messages[:5]}")
    print(f"{path} parses and reads in OpenSTA with no warning")


if __name__ == "__main__":
    main(sys.argv[1])
