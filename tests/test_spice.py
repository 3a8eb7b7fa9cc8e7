import os
import sys
import threading

import pytest

from dqslice import spice

BURNER = """#!{python}
import sys, time
seconds = float(open(sys.argv[-1]).read().split()[-1])
start = time.process_time()
while time.process_time() - start < seconds:
    pass
print("done")
sys.exit({status})
"""


@pytest.fixture
def burner(tmp_path, monkeypatch):
    """An ngspice stand-in that burns the CPU seconds written at the end of its deck."""
    folder = tmp_path / "bin"
    folder.mkdir()

    def make(status=0):
        program = folder / "ngspice"
        program.write_text(BURNER.format(python=sys.executable, status=status))
        program.chmod(0o755)

    make()
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("DQSLICE_SLOT_FOLDER", str(tmp_path / "slots"))
    monkeypatch.setenv("DQSLICE_SPICE_SLOTS", "4")
    return make


def deck(tmp_path, name, seconds):
    path = tmp_path / f"{name}.sp"
    path.write_text(f"* burn\n{seconds}\n")
    return path


@pytest.mark.parametrize("seconds", [(0.15, 0.5), (0.5, 0.15)])
def test_each_overlapping_run_counts_its_own_cpu(burner, tmp_path, seconds):
    found = {}

    def one(name, amount):
        found[name] = spice.run_with_cpu(deck(tmp_path, name, amount), tmp_path)

    threads = [threading.Thread(target=one, args=(f"run{index}", amount)) for index, amount in enumerate(seconds)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    for index, amount in enumerate(seconds):
        log, cpu = found[f"run{index}"]
        assert "done" in log
        assert cpu == pytest.approx(amount, abs=0.1)


def test_a_failed_run_raises(burner, tmp_path):
    burner(status=1)
    with pytest.raises(spice.SimulationError):
        spice.run_with_cpu(deck(tmp_path, "bad", 0.0), tmp_path)
