# ============================================================================
# spicerun.py    parallel one-thread ngspice runs in their own folders
# ============================================================================

import fcntl
import os
import pathlib
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def workers(runs):
    """One ngspice a core, never more than the runs."""
    count = int(os.environ.get("BUCVTC_WORKERS", "0")) or len(os.sched_getaffinity(0))
    return max(1, min(count, runs))


def slot(index):
    """A machine-wide ngspice slot. Each run holds about 0.7 GB of SKY130 models, so benches
    that run side by side share one set of slots rather than each taking every core."""
    place = pathlib.Path(os.environ.get("TMPDIR", "/tmp"), f"bucvtc-slots-{os.getuid()}")
    place.mkdir(parents=True, exist_ok=True)
    return open(place / f"slot{index % workers(1 << 16)}", "w")


def run_one(folder, deck_text, index=0):
    with slot(index) as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        return _run(folder, deck_text)


def _run(folder, deck_text):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=os.environ | {"OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {reason}")
    return log


def run_all(jobs):
    """jobs: (folder, deck text) pairs. Returns the logs in order; any failure raises."""
    jobs = list(jobs)
    with ThreadPoolExecutor(workers(len(jobs))) as pool:
        futures = [pool.submit(run_one, folder, text, index) for index, (folder, text) in enumerate(jobs)]
    return [future.result() for future in futures]


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
