"""Design probes and their runner."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import op

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "probes"

# reference current of the bias frame
IREF = op.deck_conditions(op.deck_text())["iref"]
sys.path.insert(0, str(ROOT / "sim" / "probes"))
import run as probes  # noqa: E402

STEP_AMPS = 50e-9
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


def run_probe(probe, corner, netlist, out_dir, environ=None):
    return subprocess.run([sys.executable, str(ROOT / "sim" / "probes" / "run.py"), probe, corner, str(netlist),
                           "--out", str(out_dir)], capture_output=True, text=True, timeout=600,
                          env=environ or os.environ)


def printed(stdout):
    return {match.group(1): float(match.group(2)) for match in map(FIGURE.match, map(str.strip, stdout.splitlines()))
            if match}


def run_case(name, folder):
    """Run a deck from tests/cases/probes in a probe's folder, with $ROOT written out."""
    (folder / name).write_text(op.deck_text(CASES / name))
    return printed(op.run_ngspice(folder, name, name.replace(".spice", ".log")))


# figures read from a probe's output

def test_expected_figures_are_read():
    values = probes.figures("rail_step", (CASES / "good_step.txt").read_text())
    assert values == {"peak_excursion_mv": 1.92, "undershoot_ratio": 0.029, "settle_mv": 0.0003}


@pytest.mark.parametrize("case, message", [
    ("empty_value.txt", "undershoot_ratio is not a number"),
    ("missing_figure.txt", "missing figures: settle_mv"),
    ("garbled_figure.txt", "undershoot_ratio is not a number"),
])
def test_bad_figures_fail(case, message):
    with pytest.raises(op.OpError, match=message):
        probes.figures("rail_step", (CASES / case).read_text())


def test_non_finite_figure_fails():
    text = (CASES / "good_step.txt").read_text().replace("= 0.029", "= nan")
    with pytest.raises(op.OpError, match="not finite"):
        probes.figures("rail_step", text)


def test_figure_printed_twice_fails():
    text = (CASES / "good_step.txt").read_text() + "settle_mv = 0.1\n"
    with pytest.raises(op.OpError, match="printed twice"):
        probes.figures("rail_step", text)


def test_every_probe_deck_exists():
    for probe in probes.PROBES:
        assert (ROOT / "sim" / "probes" / f"{probe}.spice").is_file(), probe


# broken runs

@pytest.mark.parametrize("corner", ["nokit_27_1v8", "tt_27", "tt_27_1v8_x"])
def test_unknown_corner_fails(tmp_path, simulation_netlist, corner):
    result = run_probe("rail_step", corner, simulation_netlist, tmp_path)
    assert result.returncode != 0
    assert f"unknown corner: {corner}" in result.stderr


def test_unknown_probe_fails(tmp_path, simulation_netlist):
    result = run_probe("no_such_probe", "tt_27_1v8", simulation_netlist, tmp_path)
    assert result.returncode != 0 and "unknown probe" in result.stderr


def test_netlist_without_the_cell_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text("* no subcircuit here\n")
    result = run_probe("rail_step", "tt_27_1v8", broken, tmp_path / "out")
    assert result.returncode != 0 and "ngspice failed" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run_probe("rail_step", "tt_27_1v8", tmp_path / "none.spice", tmp_path)
    assert result.returncode != 0 and "netlist not found" in result.stderr


def test_wrong_kit_fails(tmp_path, simulation_netlist):
    result = run_probe("rail_step", "tt_27_1v8", simulation_netlist, tmp_path, dict(os.environ, PDK="nokit"))
    assert result.returncode != 0 and "model library not found" in result.stderr


# rail step at tt: the waveform and a second simulation

def probe_run(factory, probe, corner, netlist):
    """Run one probe in a folder of its own; return its figures and that folder."""
    out_dir = factory.mktemp(probe)
    print(f"probes: {probe} at {corner}", flush=True)
    result = run_probe(probe, corner, netlist, out_dir)
    assert result.returncode == 0, result.stdout + result.stderr
    return printed(result.stdout), out_dir / probe / corner


@pytest.fixture(scope="module")
def step_run(tmp_path_factory, simulation_netlist):
    return probe_run(tmp_path_factory, "rail_step", "tt_27_1v8", simulation_netlist)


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


def test_peak_lies_under_the_impedance_peak(step_run):
    # a critically damped band-pass rail, Z = R (2s/w0) / (1 + s/w0)^2, answers a current step I with a
    # peak of 2/e I R at t = 1/w0, while max|Z| = R; the probe's small undershoot says the rail is near that
    values, folder = step_run
    print("probes: rail impedance at tt_27_1v8", flush=True)
    impedance = run_case("rail_impedance.spice", folder)["impedance_max"]
    hand_mv = 2 / math.e * 1000 * STEP_AMPS * impedance
    print(f"probes: largest impedance {impedance / 1e3:.1f} kOhm, peak {values['peak_excursion_mv']:.3f} mV, "
          f"hand {hand_mv:.3f} mV", flush=True)
    assert values["peak_excursion_mv"] == pytest.approx(hand_mv, rel=0.3)


# plain follower at ff 85 C 1.8 V: the quoted figures and a second simulation

@pytest.fixture(scope="module")
def follower_run(tmp_path_factory, simulation_netlist):
    return probe_run(tmp_path_factory, "plain_fvf", "ff_85_1v8", simulation_netlist)


def test_follower_keeps_the_figures_in_the_guide(follower_run):
    # doc/ohmic_pair.md quotes 2.7 mV and 0.93
    values, _ = follower_run
    assert values["mr_vsd_mv"] == pytest.approx(2.7, abs=0.5)
    assert values["tail_share"] == pytest.approx(0.93, abs=0.01)


def test_follower_figures_match_lone_devices(follower_run):
    # MR at the printed vtop and V_SD must carry what the mirror unit sinks from ng, and MT at the
    # printed vtop, vb and vs must carry tail_share of 33/4 iref
    values, folder = follower_run
    deck = (CASES / "lone_follower.spice").read_text().replace(
        ".param vtop=1 vb=0.3 vs=1 vsd_mr=0.1 vcm=0.25 iref_value=75n",
        f".param vtop={values['vtop']} vb={values['vb']} vs={values['vs']} "
        f"vsd_mr={values['mr_vsd_mv'] / 1000} vcm=0.25 iref_value={IREF}")
    (folder / "lone_follower.spice").write_text(deck)
    print("probes: lone MR, MT and mirror unit at the follower's voltages", flush=True)
    lone = printed(op.run_ngspice(folder, "lone_follower.spice", "lone_follower.log"))
    print(f"probes: replica {lone['i_replica'] * 1e9:.3f} nA, sink {lone['i_sink'] * 1e9:.3f} nA, "
          f"tail {lone['i_tail'] / (33 / 4 * IREF):.4f} of I_b,sat", flush=True)
    assert lone["i_replica"] == pytest.approx(lone["i_sink"], rel=0.02)
    assert lone["i_tail"] / (33 / 4 * IREF) == pytest.approx(values["tail_share"], rel=0.02)
