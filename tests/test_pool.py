import os
import signal
import subprocess
import sys
import time
from pathlib import Path

POLLS = 400
POLL_SECONDS = 0.05
JOBS = 2

# Answers the version query and then stands for a long transient
STUB = """#!/bin/sh
if [ "$1" = "-v" ]; then
  echo "** ngspice-45 : Circuit level simulation program"
  exit 0
fi
exec sleep 60
"""


def parent_of(pid):
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    return int(stat[stat.rindex(")") + 2:].split()[1])


def running(pid):
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return stat[stat.rindex(")") + 2] != "Z"


def children(pid):
    return [int(entry.name) for entry in Path("/proc").iterdir()
            if entry.name.isdigit() and parent_of(int(entry.name)) == pid]


def busy_workers(build):
    # the pool's workers and the process of the merge proof, each running ngspice
    workers = children(build)
    if len(workers) == JOBS + 1 and all(children(worker) for worker in workers):
        return workers
    return None


def test_workers_end_when_the_build_is_killed(tmp_path):
    stub = tmp_path / "bin" / "ngspice"
    stub.parent.mkdir()
    stub.write_text(STUB)
    stub.chmod(0o755)
    environment = {**os.environ, "PATH": f"{stub.parent}:{os.environ['PATH']}"}
    build = subprocess.Popen(
        [sys.executable, "-m", "recap", "lib", "ICGx2", "-j", str(JOBS), "--build", str(tmp_path / "build")],
        env=environment, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, start_new_session=True)
    try:
        for _ in range(POLLS):
            workers = busy_workers(build.pid)
            if workers or build.poll() is not None:
                break
            time.sleep(POLL_SECONDS)
        assert workers, "the build never had its workers running ngspice"

        build.send_signal(signal.SIGKILL)
        build.wait()
        for _ in range(POLLS):
            left = [worker for worker in workers if running(worker)]
            if not left:
                break
            time.sleep(POLL_SECONDS)
        assert not left, f"workers {left} outlived the killed build"
    finally:
        try:
            os.killpg(build.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        build.wait()
