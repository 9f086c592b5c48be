"""Rail bench and its bias ratio."""

import sys
from pathlib import Path

import pytest

import op
from probias import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rail"

# reference current of the bias frame
IREF = op.deck_conditions(op.deck_text())["iref"]
sys.path.insert(0, str(ROOT / "sim" / "benches"))
import rail  # noqa: E402


def devices(case):
    return rail.read_devices((CASES / case).read_text())


def output(case):
    return (CASES / case).read_text()


# device groups found by their connections

def test_groups_take_either_drain_order():
    found = devices("flat_cell.spice")
    assert sorted(d["name"] for d in rail.find_group(found, "replica")) == ["x2", "x3"]
    assert sorted(d["name"] for d in rail.find_group(found, "sink")) == ["x0", "x1"]
    assert len(rail.find_group(found, "pair")) == 4
    assert [d["name"] for d in rail.find_group(found, "reference")] == ["x12"]


def test_sink_ratio_from_unit_counts():
    assert spice.sink_ratio_by_group(devices("flat_cell.spice")) == pytest.approx(2.0)


def test_dummies_and_other_mirrors_are_left_out():
    names = {d["name"] for group in spice.GROUPS for d in rail.find_group(devices("flat_cell.spice"), group)}
    assert not names & {"x8", "x9", "x10", "x11", "x13", "x14", "x15"}


def test_replica_ratio_from_unit_counts():
    assert spice.replica_ratio_by_group(devices("flat_cell.spice")) == pytest.approx(2.0)


def test_replica_ratio_from_multipliers():
    text = ("XM1 outp inp vs vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1\n+ mult=16 m=16\n"
            "XMR nd vcm vtop vtop sky130_fd_pr__pfet_01v8 L=4 W=20 nf=1 mult=4 m=4\n")
    assert spice.replica_ratio_by_group(rail.read_devices(text)) == pytest.approx(8.0)


def test_split_nets_count_as_their_net():
    assert len(rail.find_group(devices("split_nets.spice"), "replica")) == 2


@pytest.mark.parametrize("case, group", [("no_replica.spice", "replica"), ("no_sink.spice", "sink"),
                                         ("no_reference.spice", "reference")])
def test_missing_group_fails(case, group):
    with pytest.raises(rail.BenchError, match=f"no {group} device"):
        rail.control_lines(devices(case))


def test_device_without_width_fails():
    with pytest.raises(rail.BenchError, match="no usable W"):
        devices("no_width.spice")


def test_continuation_before_any_card_fails():
    with pytest.raises(rail.BenchError, match="continuation"):
        rail.read_devices("+ w=2\n")


def test_current_sums_name_every_unit():
    lines = rail.control_lines(devices("flat_cell.spice"))
    sink = next(line for line in lines if line.startswith("let i_bsat ="))
    assert sink.count("[id]") == 2 and "@m.xdut.x1.msky130_fd_pr__nfet_01v8[id]" in sink
    assert "let i_t_na = 2 * i_replica_na" in lines
    assert "let ibsat_design = 2 * @iref[dc]" in lines


# figures from the ngspice output

def test_parse_good_output():
    values = rail.parse_figures(output("good_output.txt"))
    assert values["ibsat_over_it"] == pytest.approx(4.07729)
    assert set(values) == set(rail.FIGURES)


@pytest.mark.parametrize("case, message", [
    ("cut_ratio.txt", "ibsat_over_it is not a number"),
    ("missing_it.txt", "missing figures: i_t_na"),
    ("garbled_sink.txt", "not a number"),
    ("negative_replica.txt", "not positive"),
    ("negative_sink.txt", "not positive"),
])
def test_parse_bad_output_fails(case, message):
    with pytest.raises(rail.BenchError, match=message):
        rail.parse_figures(output(case))


@pytest.mark.parametrize("good, zero", [("i_replica_na = 148.778", "i_replica_na = 0"),
                                        ("i_bsat_na = 606.612", "i_bsat_na = 0")])
def test_parse_zero_current_fails(good, zero):
    print(f"rail: {zero}", flush=True)
    with pytest.raises(rail.BenchError, match="not positive"):
        rail.parse_figures(output("good_output.txt").replace(good, zero))


def test_parse_nan_fails():
    with pytest.raises(rail.BenchError, match="not finite"):
        rail.parse_figures(output("good_output.txt").replace("vtop = 1.07343", "vtop = nan"))


def test_parse_duplicate_fails():
    with pytest.raises(rail.BenchError, match="twice"):
        rail.parse_figures(output("good_output.txt") + "vtop = 1.1\n")


def test_frame_without_control_fails(tmp_path):
    with pytest.raises(rail.BenchError, match="frame"):
        rail.build_deck("header.spice", CASES / "flat_cell.spice", 0.3, "* frame\nxdut a b ohmic_pair\n.end\n")


FRAME_TEXT = "* frame\nxdut a b ohmic_pair\n.control\nop\n.endc\n.end\n"


def test_frame_takes_the_device_lines_before_its_endc():
    deck = rail.build_deck("header.spice", CASES / "flat_cell.spice", 0.3, FRAME_TEXT + "\n\n").splitlines()
    assert deck[:3] == ["* frame", ".include header.spice", f".include {CASES / 'flat_cell.spice'}"]
    assert deck.index("let i_bsat_na = 1e9 * i_bsat") < deck.index(".endc")
    assert deck[-3:] == [".endc", ".param vcm=0.3", ".end"]


@pytest.mark.parametrize("frame", [
    "* frame\nxdut a b ohmic_pair\n.control\nop\n.endc\n",
    "* frame\nxdut a b ohmic_pair\n.control\nop\n.endc\n* the end\n",
    "xdut a b ohmic_pair\n.control\nop\n.endc\n.end\n",
])
def test_frame_without_its_closing_lines_fails(frame):
    print(f"rail: frame ending {frame.splitlines()[-1]!r}", flush=True)
    with pytest.raises(rail.BenchError, match="frame"):
        rail.build_deck("header.spice", CASES / "flat_cell.spice", 0.3, frame)


def test_command_without_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VCM", raising=False)
    assert rail.main() == 1


def test_command_with_empty_common_mode_fails(tmp_path, monkeypatch, capsys):
    print("rail: SIGNOFF_VCM set to an empty string", flush=True)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCM", "")
    assert rail.main() == 1
    assert "not set: SIGNOFF_VCM" in capsys.readouterr().err


def test_ngspice_exit_code_alone_fails(tmp_path, stand_in_ngspice):
    print("rail: stand-in ngspice that prints every figure, no error line, and exits 1", flush=True)
    stand_in_ngspice(f"cat {CASES / 'good_output.txt'}\nexit 1\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(rail.BenchError, match="ngspice failed"):
        rail.run(header, CASES / "flat_cell.spice", 0.3, tmp_path)


# hand checks on the schematic at tt 27 C 1.8 V, V_CM 0.4 V

VCM = 0.4


@pytest.fixture(scope="module")
def typical(tmp_path_factory, simulation_netlist):
    folder = tmp_path_factory.mktemp("rail")
    header = folder / "header.spice"
    header.write_text("\n".join(op.corner_lines(op.find_corner("tt_27_1v8"))) + "\n")
    print(f"rail: schematic at tt_27_1v8, vcm {VCM} V", flush=True)
    return rail.run(header, simulation_netlist, VCM, folder), spice.device_widths(simulation_netlist.read_text())


def test_ratio_follows_the_unit_counts(typical):
    # I_b,sat / (k I_R) with I_R = I_F - I_PL, all in units of iref/4 from the mirror widths
    values, width = typical
    unit = width["MN0"][0] / 4
    fold = width["MNF"][0] / unit - width["MNP"][0] / unit * width["MPL"][0] / width["MPD"][0]
    k = (width["M1"][0] / width["M1"][1]) / (width["MR"][0] / width["MR"][1])
    hand = (width["MNB"][0] / unit) / (k * fold)
    print(f"rail: ratio {values['ibsat_over_it']:.3f}, from the unit counts {hand:.3f}", flush=True)
    assert values["ibsat_over_it"] == pytest.approx(hand, rel=0.04)
    assert values["i_replica_na"] == pytest.approx(1e9 * IREF / 4 * fold, rel=0.04)


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory, simulation_netlist):
    # second method: op.py reads the currents by device name at the same grid point
    folder = tmp_path_factory.mktemp("op")
    print(f"rail: operating-point runner at tt_27_1v8, vcm {VCM} V", flush=True)
    points = op.run_corner(op.find_corner("tt_27_1v8"), simulation_netlist, folder)
    return op.derive(points[round(1000 * VCM)], spice.replica_ratio_by_name(simulation_netlist.read_text()))


def test_ratio_agrees_with_the_operating_point_runner(typical, operating_point):
    values, _ = typical
    assert values["ibsat_over_it"] == pytest.approx(operating_point["ratio"], rel=1e-3)


def test_rail_figures_agree_with_the_operating_point_runner(typical, operating_point):
    # vtop at the bench's own common mode, MR's V_SD from vtop and nd, and the tail over MNB's units of iref
    values, width = typical
    point = operating_point
    design_ibsat = width["MNB"][0] / width["MN0"][0] * IREF
    print(f"rail: vtop {values['vtop']:.5f} V against {point['vtop']:.5f} V, "
          f"tail share {values['tail_share']:.4f} against {point['i_tail'] / design_ibsat:.4f}", flush=True)
    assert values["vtop"] == pytest.approx(point["vtop"], abs=1e-4)
    assert values["vtop"] - VCM > 0.7
    assert values["mr_vsd_mv"] == pytest.approx(1000 * (point["vtop"] - point["nd"]), abs=0.1)
    assert values["tail_share"] == pytest.approx(point["i_tail"] / design_ibsat, rel=1e-3)
