import os
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dqslice import spice  # noqa: E402

BUSY = """#!{python}
import sys, time
seconds = float(open(sys.argv[2]).read().split()[1])
while time.process_time() < seconds:
    pass
print("busy", seconds)
sys.exit(1 if seconds < 0.01 else 0)
"""


@pytest.fixture
def busy_ngspice(tmp_path, monkeypatch):
    """An ngspice that spins for the CPU seconds that its deck names."""
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(BUSY.format(python=sys.executable))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path / "slots")
    monkeypatch.setenv("DQSLICE_SPICE_SLOTS", "4")
    return tmp_path


def run_at_once(folder, seconds):
    found = {}

    def one(index, value):
        run_folder = folder / f"run{index}"
        run_folder.mkdir()
        deck = run_folder / "deck.sp"
        deck.write_text(f"busy {value}\n")
        found[index] = spice.run_with_cpu(deck, run_folder)

    threads = [threading.Thread(target=one, args=item) for item in enumerate(seconds)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return [found[index] for index in range(len(seconds))]


@pytest.mark.parametrize("seconds", [(0.4, 1.6), (1.6, 0.4)])
def test_overlapping_runs_each_get_their_own_cpu(busy_ngspice, seconds):
    results = run_at_once(busy_ngspice, seconds)
    for (text, cpu), expected in zip(results, seconds):
        assert f"busy {expected}" in text
        # the interpreter's start-up adds a little to each
        assert expected <= cpu < expected + 0.3


def test_run_returns_the_log_alone(busy_ngspice):
    deck = busy_ngspice / "deck.sp"
    deck.write_text("busy 0.05\n")
    assert spice.run(deck, busy_ngspice).startswith("busy 0.05")


def test_failing_run_raises(busy_ngspice):
    deck = busy_ngspice / "deck.sp"
    deck.write_text("busy 0\n")
    with pytest.raises(spice.SimulationError):
        spice.run_with_cpu(deck, busy_ngspice)


def test_simulated_time_takes_the_last_whole_value(tmp_path):
    log = tmp_path / "lane.log"
    assert spice.simulated_time(log) is None
    log.write_text("Circuit: * lane\n")
    assert spice.simulated_time(log) is None
    log.write_text(" Reference value :  1.20000e-09\r Reference value :  3.45000e-08\r Reference value :  3.5")
    assert spice.simulated_time(log) == pytest.approx(3.45e-8)


def test_process_cpu_counts_this_process_and_a_waited_child():
    import subprocess
    before = spice.process_cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nwhile time.process_time() < 0.3:\n    pass"], check=True)
    child = spice.process_cpu_seconds() - before
    assert 0.3 <= child < 0.8
    start = spice.process_cpu_seconds()
    while spice.process_cpu_seconds() - start < 0.2:
        pass
    assert spice.process_cpu_seconds() - start >= 0.2
