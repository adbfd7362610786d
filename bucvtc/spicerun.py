# ============================================================================
# spicerun.py    parallel one-thread ngspice runs in their own folders
# ============================================================================

import fcntl
import os
import pathlib
import re
import resource
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

# A deck whose control block runs its own analysis is run without -b,
# because batch mode would run that analysis a second time.
OWN_RUN = re.compile(r"^\s*run\s*$", re.I | re.M)

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|could not find", re.I | re.M)


# A failed measure prints an error line but leaves the run sound. The bench
# that reads the measure finds it missing and fails there.
FAILED_MEASURE = re.compile(r"^\s*error:\s+measure\s", re.I)


CPU_FILE = "cpu_seconds"


class SimulationError(RuntimeError):
    pass


def workers(runs):
    """One ngspice a core, never more than the runs."""
    count = int(os.environ.get("BUCVTC_WORKERS", "0")) or len(os.sched_getaffinity(0))
    return max(1, min(count, runs))


def slot_folder():
    place = pathlib.Path(os.environ.get("TMPDIR", "/tmp"), f"bucvtc-slots-{os.getuid()}")
    place.mkdir(parents=True, exist_ok=True)
    return place


def claim_slot(index, pause=0.2):
    """Locks a free machine-wide ngspice slot and returns its open file.

    Each run holds about 0.7 GB of SKY130 models, so benches that run side by
    side share one set of slots rather than each taking every core. A run takes
    whichever slot is free, starting its look at its own index, so two benches
    never queue on the same slot while another stands idle.
    """
    count = workers(1 << 16)
    place = slot_folder()
    while True:
        for step in range(count):
            handle = open(place / f"slot{(index + step) % count}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle
        time.sleep(pause)


def run_one(folder, deck_text, index=0):
    with claim_slot(index):
        return _run(folder, deck_text)


def _run(folder, deck_text):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError(f"ngspice is not on PATH, so {folder} was not simulated")
    command = [program, deck.name] if OWN_RUN.search(deck_text) else [program, "-b", deck.name]

    # The child is reaped with wait4 for its own processor time, so its output
    # goes to files rather than pipes that would need reading while it runs.
    output, errors = folder / "ngspice.out", folder / "ngspice.err"
    with open(output, "w") as out, open(errors, "w") as err:
        child = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err, stdin=subprocess.DEVNULL,
                                 env=os.environ | {"OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    (folder / CPU_FILE).write_text(f"{usage.ru_utime + usage.ru_stime:.3f}\n")
    log = output.read_text(errors="replace") + errors.read_text(errors="replace")
    output.unlink()
    errors.unlink()
    (folder / "run.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    if child.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {child.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {reason}")
    return log


def run_all(jobs, progress=None):
    """jobs: (folder, deck text) pairs. Returns the logs in order; any failure raises.

    progress, if given, is called as progress(finished, total, folder, seconds)
    each time a run ends.
    """
    jobs = list(jobs)
    began = time.monotonic()
    with ThreadPoolExecutor(workers(len(jobs))) as pool:
        futures = {pool.submit(run_one, folder, text, index): folder for index, (folder, text) in enumerate(jobs)}
        for finished, future in enumerate(as_completed(futures), start=1):
            if future.cancelled():
                continue
            if future.exception() is not None:
                for waiting in futures:
                    waiting.cancel()
            elif progress is not None:
                progress(finished, len(jobs), futures[future], time.monotonic() - began)
    for future in futures:
        if not future.cancelled() and future.exception() is not None:
            raise future.exception()
    return [future.result() for future in futures]


def run_cpu_seconds(folder):
    """Processor time of the ngspice run in a folder, as its run recorded it."""
    path = pathlib.Path(folder) / CPU_FILE
    try:
        return float(path.read_text())
    except (OSError, ValueError) as error:
        raise SimulationError(f"no processor time recorded in {folder}: {error}") from None


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
