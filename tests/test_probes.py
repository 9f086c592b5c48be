# Rail step probe tests

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "netlist" / "ohmic_pair.spice"
CASES = ROOT / "tests" / "cases" / "probes"
STEP_AMPS = 50e-9
FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


def run_probe(probe, corner, netlist, cwd):
    return subprocess.run(["sh", str(ROOT / "sim" / "probes" / "run.sh"), probe, corner, str(netlist)],
                          cwd=cwd, capture_output=True, text=True, timeout=600)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


@pytest.fixture(scope="module")
def step_run(tmp_path_factory, simulation_netlist):
    work = tmp_path_factory.mktemp("probe")
    (work / "sim").symlink_to(ROOT / "sim")
    print("probes: rail step at tt_27_1v8", flush=True)
    result = run_probe("rail_step", "tt_27_1v8", simulation_netlist, work)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout), work / "build" / "probes" / "rail_step" / "tt_27_1v8"


# measurement against the waveform

def test_peak_and_undershoot_match_the_waveform(step_run):
    values, folder = step_run
    data = np.loadtxt(folder / "rail_step_vtop.txt")
    time, vtop = data[:, 0], data[:, 1]
    before = np.interp(9.9e-6, time, vtop)
    end = np.interp(29.9e-6, time, vtop)
    peak = vtop[(time >= 10e-6) & (time <= 30e-6)].max()
    dip = vtop[(time >= 11e-6) & (time <= 30e-6)].min()
    assert peak > before
    assert values["peak_excursion_mv"] == pytest.approx(1000 * (peak - end), rel=0.02)
    assert values["undershoot_ratio"] == pytest.approx((end - dip) / (peak - end), abs=0.005)
    assert values["settle_mv"] == pytest.approx(1000 * (end - before), abs=0.01)


# second simulation: the step peak lies under the impedance peak

def test_peak_lies_under_the_impedance_peak(step_run):
    # a damped band-pass rail gives a step peak between half and all of I_step·max|Z|
    values, folder = step_run
    shutil.copy(CASES / "rail_impedance.spice", folder)
    print("probes: rail impedance at tt_27_1v8", flush=True)
    result = subprocess.run(["ngspice", "-b", "rail_impedance.spice"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    bound_mv = 1000 * STEP_AMPS * figures(result.stdout)["impedance_max"]
    assert 0.5 * bound_mv <= values["peak_excursion_mv"] <= bound_mv


# broken inputs

def test_unknown_corner_fails(tmp_path):
    (tmp_path / "sim").symlink_to(ROOT / "sim")
    assert run_probe("rail_step", "nokit_27_1v8", NETLIST, tmp_path).returncode != 0


def test_netlist_without_the_cell_fails(tmp_path):
    (tmp_path / "sim").symlink_to(ROOT / "sim")
    broken = tmp_path / "broken.spice"
    broken.write_text("* no subcircuit here\n")
    assert run_probe("rail_step", "tt_27_1v8", broken, tmp_path).returncode != 0


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "sim").symlink_to(ROOT / "sim")
    assert run_probe("rail_step", "tt_27_1v8", tmp_path / "none.spice", tmp_path).returncode != 0
