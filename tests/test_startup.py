"""Power-up bench and its settling figure."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import op
from probias import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "sim" / "benches" / "startup.spice"
CASES = ROOT / "tests" / "cases" / "startup"

# reference current of the bias frame
IREF = op.deck_conditions(op.deck_text())["iref"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_bench(cell, folder, extra=(), corner="tt_27_1v8"):
    """Run the bench on one cell netlist, as signoff lays out a deck."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    lines = op.deck_text(BENCH).splitlines()
    control = lines.index(".endc")
    deck = [lines[0], *op.corner_lines(op.find_corner(corner)), f".include {cell}",
            *lines[1:control], *extra, *lines[control:]]
    (folder / "startup.spice").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "startup.spice"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return result, values


def settle(case, tmp_path):
    print(f"startup: stand-in cell {case}", flush=True)
    result, values = run_bench(CASES / f"{case}.spice", tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    return values


# settling figure on stand-in cells whose tail current is a known waveform

def test_settle_time_of_a_step(tmp_path):
    values = settle("settles_120us", tmp_path)
    assert values["settle_us"] == pytest.approx(120.25, abs=0.5)
    assert values["tail_op_na"] == pytest.approx(200)


def test_settle_just_inside_the_row(tmp_path):
    assert settle("settles_199us", tmp_path)["settle_us"] == pytest.approx(199.25, abs=0.5)


def test_settle_just_past_the_row(tmp_path):
    assert settle("settles_201us", tmp_path)["settle_us"] == pytest.approx(201.25, abs=0.5)


def test_last_excursion_sets_the_time(tmp_path):
    assert settle("leaves_and_returns", tmp_path)["settle_us"] == pytest.approx(140.25, abs=0.5)


def test_current_that_never_settles_reads_the_whole_run(tmp_path):
    values = settle("never_settles", tmp_path)
    assert values["settle_us"] == pytest.approx(990, abs=0.5)
    assert values["tail_end_na"] == pytest.approx(150)


@pytest.mark.parametrize("case, expected", [
    ("ends_4pct_over", 40.25), ("ends_4pct_under", 40.25), ("ends_6pct_over", 990), ("ends_6pct_under", 990),
])
def test_band_of_five_percent(tmp_path, case, expected):
    # a current that ends 6 % off never enters the band, one 4 % off enters it at the step
    assert settle(case, tmp_path)["settle_us"] == pytest.approx(expected, abs=0.5)


def test_settling_within_the_ramp_reads_zero(tmp_path):
    assert settle("settled_in_ramp", tmp_path)["settle_us"] == 0


# broken inputs

def test_dead_operating_point_prints_no_figure(tmp_path):
    result, values = run_bench(CASES / "dead.spice", tmp_path)
    assert "no tail current at the operating point" in result.stdout
    assert "settle_us" not in values


def test_missing_cell_fails(tmp_path):
    result, values = run_bench(CASES / "no_cell.spice", tmp_path)
    assert "settle_us" not in values
    assert re.search(r"error", result.stdout + result.stderr, re.I)


# hand check: once the loop runs, vtop slews at I_PL / C_M through the Miller capacitor;
# ff 85 C 1.8 V has the longest slew, about 0.35 V

def test_rail_slews_at_the_fold_current_over_the_miller_capacitor(tmp_path, simulation_netlist):
    text = simulation_netlist.read_text()
    width = {name: size[0] for name, size in spice.device_widths(text).items()}
    fold_current = IREF * width["MNP"] / width["MN0"] * width["MPL"] / width["MPD"]
    plate = re.search(r"^XCM ng vtop sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)", text, re.M)
    # 2 fF per square micrometre, plus the kit's 0.15 um growth of each side
    capacitance = 2e-15 * (float(plate.group(1)) + 0.15) * (float(plate.group(2)) + 0.15)
    print("startup: schematic at ff 85 C 1.8 V with the vtop waveform", flush=True)
    result, values = run_bench(simulation_netlist, tmp_path, ["linearize v(xdut.vtop)", "wrdata vtop.txt v(xdut.vtop)"],
                               corner="ff_85_1v8")
    assert result.returncode == 0 and "settle_us" in values, result.stdout[-2000:]
    data = np.loadtxt(tmp_path / "vtop.txt")
    time, vtop = data[:, 0], data[:, 1]
    final = vtop[-1]
    after = time > 20e-6
    upper = time[after][np.argmax(vtop[after] < final + 0.25)]
    lower = time[after][np.argmax(vtop[after] < final + 0.10)]
    slope = 0.15 / (lower - upper)
    print(f"startup: vtop slews at {slope * 1e-3:.2f} mV/us, I_PL/C_M is {fold_current / capacitance * 1e-3:.2f}",
          flush=True)
    assert slope == pytest.approx(fold_current / capacitance, rel=0.2)
    assert values["settle_us"] < 200
