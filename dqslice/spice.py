"""Running ngspice in batch and reading what it wrote."""
import fcntl
import os
import re
import resource
import subprocess
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .measure import MeasureError

FATAL = re.compile(r"^(error|fatal)\b|simulation\(s\) aborted|could not find a valid modelname"
                   r"|unknown subckt|timestep too small|singular matrix", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def process_cpu_seconds():
    """CPU seconds of this process and of every child it has waited for.

    A bench takes its cpu_s as the difference of this around its whole command.
    """
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


SPICEINIT = """* written by dqslice/spice.py
set skywaterpdk
set num_threads=1
"""


GIGABYTE = 1 << 30
RUN_MEMORY = 2.5 * GIGABYTE   # a whole lane at one corner
SLOT_FOLDER = Path(os.environ.get("DQSLICE_SLOT_FOLDER", "/tmp/dqslice-spice-slots"))


def slot_count():
    """Simulations allowed at once on this machine, by memory and cores."""
    if "DQSLICE_SPICE_SLOTS" in os.environ:
        return max(1, int(os.environ["DQSLICE_SPICE_SLOTS"]))
    with open("/proc/meminfo") as handle:
        total = int(handle.readline().split()[1]) * 1024
    return max(1, min(os.cpu_count() or 1, int(total // RUN_MEMORY)))


@contextmanager
def slot():
    """Hold one of the machine's simulation slots.

    Signoff starts every bench and corner at once, and a lane holds about 2.2 GB,
    so runs beyond the machine's memory wait here for a free slot.
    """
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    count = slot_count()
    while True:
        for index in range(count):
            handle = open(SLOT_FOLDER / f"slot{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(2)


def run(deck, folder, log_name=None):
    """Run one deck with one thread; return the log text."""
    return run_with_cpu(deck, folder, log_name)[0]


def run_with_cpu(deck, folder, log_name=None):
    """Run one deck with one thread; return the log text and the CPU seconds of that ngspice alone.

    The CPU comes from os.wait4 on the child, so runs overlapping in other threads are not
    counted with it, as they would be in a difference of RUSAGE_CHILDREN. The kit keeps its
    binned models inside each device subcircuit, and ngspice's expansion time and memory grow
    faster than the device count. The skywaterpdk switch in the run folder's .spiceinit
    halves both.
    """
    deck = Path(deck)
    folder = Path(folder).resolve()
    (folder / ".spiceinit").write_text(SPICEINIT)
    log = folder / (log_name or deck.with_suffix(".log").name)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with slot(), open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck.resolve())], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, env=environment)
        status, cpu = wait_with_cpu(process)
    text = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"ngspice exited with {status} on {deck.name}; see {log}")
    found = FATAL.search(text)
    if found:
        raise SimulationError(f"ngspice reported '{found.group(0)}' on {deck.name}; see {log}")
    return text, cpu


def wait_with_cpu(process):
    """Exit status and user plus system CPU seconds of one child process, reaped by os.wait4."""
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        process.wait()
        raise
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


REFERENCE_VALUE = re.compile(r"Reference value\s*:\s*([-+]?\d\.\d+e[-+]\d+)")


def simulated_time(log, tail=4096):
    """The last time point that a running transient reported in its log, or None before the first.

    ngspice writes its reference value to stderr about four times a CPU second.
    """
    try:
        with open(log, "rb") as handle:
            handle.seek(0, os.SEEK_END)
            handle.seek(max(0, handle.tell() - tail))
            text = handle.read().decode(errors="replace")
    except FileNotFoundError:
        return None
    found = REFERENCE_VALUE.findall(text)
    return float(found[-1]) if found else None


def read_wrdata(path, names):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path.name} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path.name} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path.name} has {data.shape[0]} rows of {data.shape[1]} columns "
                           f"for {len(header)} names")
    if header[0].lower() == "time":
        # ngspice repeats a time point at some breakpoints; keep the later value
        keep = np.append(np.diff(data[:, 0]) > 0, True)
        data = data[keep]
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path.name} lacks {', '.join(missing)}")
    return {name: columns[name.lower()] for name in names}


def measures(text, names):
    """Values of .meas or print lines 'name = number' in a log."""
    found = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not hits:
            raise MeasureError(f"the log holds no value for {name}")
        found[name] = float(hits[-1])
    return found


def write_nodeset(raw, path, per_line=6):
    """A .nodeset of every circuit node of an ASCII operating-point raw file.

    Device-internal nodes (named with '#') and branch currents are left out.
    Returns the path written.
    """
    raw = Path(raw)
    if not raw.exists():
        raise MeasureError(f"{raw.name} was not written")
    lines = raw.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{raw.name} is not an ASCII raw file") from None
    names = [line.split()[1] for line in lines[names_at:names_at + count]]
    fields = [line.split() for line in lines[values_at:] if line.strip()]
    if len(fields) != count or len(fields[0]) != 2 or any(len(field) != 1 for field in fields[1:]):
        raise MeasureError(f"{raw.name} holds {len(fields)} values of one point for {count} names")
    try:
        values = [float(field[-1]) for field in fields]
    except ValueError as error:
        raise MeasureError(f"{raw.name} holds a value that is not a number: {error}") from None
    settings = [f"{name}={value:.6g}" for name, value in zip(names, values)
                if name.startswith("v(") and "#" not in name]
    if not settings:
        raise MeasureError(f"{raw.name} holds no node voltage")
    text = ["* written by dqslice/spice.py from " + raw.name]
    for first in range(0, len(settings), per_line):
        text.append(".nodeset " + " ".join(settings[first:first + per_line]))
    Path(path).write_text("\n".join(text) + "\n")
    return Path(path)
