"""Test set-up."""

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "ohmic_pair.spice"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sim"))


@pytest.fixture(scope="session")
def simulation_netlist():
    """The schematic netlist, with ngspice on the path to run it."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is not built; run make netlist")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    return NETLIST


@pytest.fixture
def stand_in_ngspice(tmp_path, monkeypatch):
    """Return a function that puts a stand-in ngspice, running a shell script, first on the path."""
    def put(script):
        folder = tmp_path / "stand_in_bin"
        folder.mkdir(exist_ok=True)
        tool = folder / "ngspice"
        tool.write_text("#!/bin/sh\n" + script)
        tool.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return put
