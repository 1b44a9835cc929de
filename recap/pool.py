import ctypes
import os
import signal
from concurrent.futures import ProcessPoolExecutor

PR_SET_PDEATHSIG = 1


def end_with_parent(parent):
    # A worker whose build dies by SIGKILL is reparented and sleeps on; the kernel ends it instead.
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")

    # the build may have died before the signal was armed
    if os.getppid() != parent:
        os._exit(1)


def worker_pool(jobs):
    return ProcessPoolExecutor(max_workers=jobs, initializer=end_with_parent, initargs=(os.getpid(),))
