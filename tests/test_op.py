"""Operating-point runner and its figures."""

import math
import os
import re
from pathlib import Path

import pytest

import op

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "op"
NETLIST = ROOT / "build" / "netlist" / "ohmic_pair.spice"
BOLTZMANN_OVER_CHARGE = 8.617333e-5


def read_case(name):
    return (CASES / name).read_text()


# parser

def test_parse_good_output():
    points = op.parse_output(read_case("good.txt"))
    assert sorted(points) == [300, 400]
    assert points[300]["vtop"] == pytest.approx(1.07286)
    assert points[300]["i_tail"] == pytest.approx(2.14745e-07)


@pytest.mark.parametrize("case", ["missing_replica.txt", "garbled_number.txt", "cut_line.txt"])
def test_parse_bad_output_fails(case):
    with pytest.raises(op.OpError):
        op.parse_output(read_case(case))


def test_parse_empty_output_fails():
    with pytest.raises(op.OpError):
        op.parse_output("Doing analysis at TEMP = 27\n")


def test_parse_duplicate_fails():
    text = read_case("good.txt") + "vtop_vcm300 = 1.1\n"
    with pytest.raises(op.OpError):
        op.parse_output(text)


def test_parse_without_startup_current_fails():
    text = "\n".join(line for line in read_case("good.txt").splitlines() if not line.startswith("i_startup"))
    with pytest.raises(op.OpError, match="i_startup"):
        op.parse_output(text)


def test_parse_nan_fails():
    text = read_case("good.txt").replace("vs_vcm400 = ", "vs_vcm400 = nan #")
    with pytest.raises(op.OpError):
        op.parse_output(text)


# replica ratio from the netlist

def test_replica_ratio_from_widths():
    text = ("XM1 outp inp vs vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m=16\n"
            "XMR nd vcm vtop vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m=2\n")
    assert op.replica_ratio(text) == pytest.approx(8.0)


def test_replica_ratio_counts_length():
    text = ("XM1 outp inp vs vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m=16\n"
            "XMR nd vcm vtop vtop sky130_fd_pr__pfet_01v8 L=4 W=20 nf=1 m=4\n")
    assert op.replica_ratio(text) == pytest.approx(8.0)


def test_replica_ratio_reads_continuation_lines():
    text = (CASES / "continued.spice").read_text()
    assert op.replica_ratio(text) == pytest.approx(8.0)


def test_continuation_before_any_card_fails():
    with pytest.raises(op.OpError):
        op.device_widths("+ m=16\n")


def test_replica_ratio_without_replica_fails():
    with pytest.raises(op.OpError):
        op.replica_ratio("XM1 outp inp vs vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m=16\n")


def test_replica_ratio_without_width_fails():
    text = ("XM1 outp inp vs vtop sky130_fd_pr__pfet_01v8 L=2 nf=1 m=16\n"
            "XMR nd vcm vtop vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m=2\n")
    with pytest.raises(op.OpError):
        op.replica_ratio(text)


# ratio window and lowest common mode

def test_window_edges():
    assert op.in_window(3.81) and op.in_window(4.19)
    assert not op.in_window(3.79) and not op.in_window(4.21)


def test_floor_all_inside():
    assert op.lowest_common_mode({100: 3.9, 200: 4.0, 300: 4.1}) == 100


def test_floor_just_past_low_edge():
    assert op.lowest_common_mode({100: 3.79, 200: 3.81, 300: 4.0}) == 200


def test_floor_just_past_high_edge():
    assert op.lowest_common_mode({100: 4.0, 200: 4.21, 300: 4.0}) == 300


def test_floor_takes_the_highest_miss_in_both_orders():
    assert op.lowest_common_mode({100: 3.5, 200: 4.0, 300: 3.7, 400: 4.0}) == 400
    assert op.lowest_common_mode({100: 3.7, 200: 4.0, 300: 3.5, 400: 4.0}) == 400


def test_floor_none_when_top_misses():
    assert op.lowest_common_mode({100: 4.0, 200: 4.0, 300: 4.3}) is None


def test_derive_rejects_dead_bias():
    point = dict.fromkeys(op.NAMES, 1.0)
    point["i_replica"] = 0.0
    with pytest.raises(op.OpError):
        op.derive(point, 8)


# runner failures

def test_unknown_corner_fails(tmp_path):
    assert op.main(["--netlist", str(NETLIST), "--corners", "nokit_27_1v8", "--out", str(tmp_path)]) == 1


def test_missing_netlist_fails(tmp_path):
    assert op.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert op.main(["--netlist", str(NETLIST), "--corners", "tt_27_1v8", "--out", str(tmp_path)]) == 1


def test_broken_netlist_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(NETLIST.read_text().replace("XMNB", "XMNB_missing_model", 1)
                      .replace("sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 m=33", "no_such_model L=8 W=2", 1))
    assert op.main(["--netlist", str(broken), "--corners", "tt_27_1v8", "--out", str(tmp_path / "run")]) == 1


# hand checks against one simulation at tt

@pytest.fixture(scope="module")
def typical(tmp_path_factory, simulation_netlist):
    corner = next(c for c in op.load_corners() if c["name"] == "tt_27_1v8")
    out_dir = tmp_path_factory.mktemp("op")
    points = op.run_corner(corner, simulation_netlist, out_dir)
    text = simulation_netlist.read_text()
    return op.derive(points[op.DESIGN_VCM_MV], op.replica_ratio(text)), op.device_widths(text), corner


def test_replica_current_is_the_folded_difference(typical):
    # the fold sinks MNF's units of iref/4 and MPL returns MNP's unit through MC
    point, devices, _ = typical
    unit = devices["MN0"][0] / 4
    fold = devices["MNF"][0] / unit - devices["MNP"][0] / unit * devices["MPL"][0] / devices["MPD"][0]
    assert point["i_replica"] == pytest.approx(75e-9 / 4 * fold, rel=0.05)


def test_bias_sink_is_the_mirror_ratio(typical):
    point, devices, _ = typical
    units = devices["MNB"][0] / devices["MN0"][0] * 4
    assert point["i_bsat"] == pytest.approx(75e-9 / 4 * units, rel=0.05)


def test_tail_matches_the_ohmic_tail_equation(typical):
    # 2 I_t y = I_b,sat (1 - y), y = exp(-V_SD/U_T), so I_tail = I_b,sat (1 - y)
    point, _, corner = typical
    thermal = BOLTZMANN_OVER_CHARGE * (corner["temp"] + 273.15)
    y = point["i_bsat"] / (2 * point["i_t"] + point["i_bsat"])
    assert point["i_tail"] == pytest.approx(point["i_bsat"] * (1 - y), rel=0.15)
    assert point["vsd_tail"] == pytest.approx(-thermal * math.log(y), rel=0.25)


def test_rail_sits_one_source_gate_drop_above_vcm(typical):
    point, _, _ = typical
    assert 0.5 < point["vtop"] - 0.3 < 1.0
    assert point["vtop"] - point["nd"] > 0.1


def test_tail_gate_sits_below_vcm_by_the_size_ratio(typical):
    # vb - vcm = (U_T/kappa) ln(S_D I_R / (S_R I_b,sat)), with kappa between 0.4 and 0.9
    point, devices, corner = typical
    thermal = BOLTZMANN_OVER_CHARGE * (corner["temp"] + 273.15)
    ratio_d = devices["MD"][0] / devices["MD"][1]
    ratio_r = devices["MR"][0] / devices["MR"][1]
    drop = thermal * math.log(ratio_d * point["i_replica"] / (ratio_r * point["i_bsat"]))
    offset = point["vb"] - 0.3
    assert drop / 0.4 <= offset <= drop / 0.9


# second simulation: the start-up current from a lone device at the cell's node voltages

def test_startup_current_matches_a_lone_device(simulation_netlist, tmp_path):
    corner = next(c for c in op.load_corners() if c["name"] == "ff_85_1v8")
    print("op: start-up current at ff_85_1v8 from the runner", flush=True)
    reported = op.run_corner(corner, simulation_netlist, tmp_path)[op.DESIGN_VCM_MV]["i_startup"]

    # read vbp and vbn of the cell at the design common mode
    header = op.corner_header(corner, simulation_netlist)
    body = op.DECK.read_text().split("\n", 1)[1].split(".control")[0]
    probe = tmp_path / "nodes"
    probe.mkdir()
    (probe / "deck.spice").write_text(header + body + ".control\noption numdgt=8\nop\n"
                                      "echo \"vbp = $&v(xdut.vbp)\"\necho \"vbn = $&v(xdut.vbn)\"\n.endc\n.end\n")
    print("op: node voltages of vbp and vbn", flush=True)
    stdout = op.run_ngspice(probe, "deck.spice", "run.log")
    nodes = dict(re.findall(r"^(vbp|vbn) = (\S+)$", stdout, re.M))
    assert set(nodes) == {"vbp", "vbn"}, stdout[-2000:]

    # bias one device of MS's size at those voltages
    width, length = op.device_widths(simulation_netlist.read_text())["MS"]
    lone = tmp_path / "lone"
    lone.mkdir()
    (lone / "deck.spice").write_text(header.replace(f".include {simulation_netlist}", "") +
                                     f"xms vdd g s 0 sky130_fd_pr__nfet_01v8 W={width} L={length}\n"
                                     f"vdd vdd 0 {corner['vdd']}\nvg g 0 {nodes['vbp']}\nvs s 0 {nodes['vbn']}\n"
                                     ".control\nop\necho \"i_lone = $&@m.xms.msky130_fd_pr__nfet_01v8[id]\"\n.endc\n.end\n")
    print("op: lone start-up device", flush=True)
    stdout = op.run_ngspice(lone, "deck.spice", "run.log")
    found = re.search(r"^i_lone = (\S+)$", stdout, re.M)
    assert found, stdout[-2000:]
    print(f"op: runner {reported:.4g} A, lone device {float(found.group(1)):.4g} A", flush=True)
    assert reported > 1e-13
    assert reported == pytest.approx(float(found.group(1)), rel=0.02)
