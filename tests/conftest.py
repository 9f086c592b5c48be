"""Test set-up."""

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
