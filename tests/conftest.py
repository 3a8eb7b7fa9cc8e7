import os

import pytest


@pytest.fixture
def silent_ngspice(tmp_path):
    """Environment of a signoff bench run whose ngspice exits cleanly and writes nothing."""
    fake = tmp_path / "bin"
    fake.mkdir()
    ngspice = fake / "ngspice"
    ngspice.write_text("#!/bin/sh\nexit 0\n")
    ngspice.chmod(0o755)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("")
    return dict(os.environ, PATH=f"{fake}:{os.environ['PATH']}", SIGNOFF_CORNER="tt",
                SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                DQSLICE_SLOT_FOLDER=str(tmp_path / "slots"))


def pytest_configure(config):
    config.addinivalue_line("markers", "simulation: runs ngspice on the kit (a minute or two of CPU)")
