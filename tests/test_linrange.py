"""Linear-range bench: V_5%, V_L, drift and the deck."""

import math
import sys
import tomllib
from pathlib import Path

import pytest

import op

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "linrange"
sys.path.insert(0, str(ROOT / "sim" / "benches"))
import linrange  # noqa: E402
import rail  # noqa: E402

CURVES = tomllib.loads((CASES / "curves.toml").read_text())
V5_TANH = 2 * math.atanh(math.sqrt(0.05))


# Synthetic curves

def tanh_gm(a, x):
    return a / 2 / math.cosh(a * x / 2) ** 2


def ohmic_gm(a, beta, x):
    u = a * x / 2
    return a / 2 * (beta * math.cosh(u) + 1) / (beta + math.cosh(u)) ** 2


def ohmic_beta(a, ratio):
    """Return beta at which the ohmic closed form has G_m(0)/G_m,max = ratio."""
    grid = [k * 1e-4 for k in range(0, 4001)]
    low, high = 2.0, 6.0
    for _ in range(60):
        beta = (low + high) / 2
        top = max(ohmic_gm(a, beta, x) for x in grid)
        if ohmic_gm(a, beta, 0) / top > ratio:
            low = beta
        else:
            high = beta
    return (low + high) / 2


def notch_depth(spec):
    """Return the dip that takes G_m to `floor` of its peak near x0."""
    a, x0, sigma = spec["a"], spec["x0"], spec["sigma"]
    grid = [x0 + sigma * k / 100 for k in range(-300, 301)]
    target = spec["floor"] * tanh_gm(a, 0)
    low, high = 0.0, tanh_gm(a, 0)
    for _ in range(60):
        depth = (low + high) / 2
        bottom = min(tanh_gm(a, x) - depth * math.exp(-((x - x0) / sigma) ** 2 / 2) for x in grid)
        if bottom > target:
            low = depth
        else:
            high = depth
    return (low + high) / 2


def curve(spec):
    """Return the output current as a function of the input difference."""
    a = spec["a"]
    if spec["kind"] == "tanh":
        shift = spec.get("shift", 0.0)
        return lambda x: math.tanh(a * (x - shift) / 2)
    if spec["kind"] == "ohmic":
        beta = spec["beta"] if "beta" in spec else ohmic_beta(a, spec["gm0_over_max"])
        return lambda x: math.sinh(a * x / 2) / (beta + math.cosh(a * x / 2))
    if spec["kind"] == "notch":
        depth, x0, sigma = notch_depth(spec), spec["x0"], spec["sigma"]
        return lambda x: (math.tanh(a * x / 2)
                          - depth * sigma * math.sqrt(math.pi / 2) * math.erf((x - x0) / (sigma * math.sqrt(2))))
    raise ValueError(spec["kind"])


def sweep_grid(spec, low, high):
    """Return the input points from low to high, in even steps or with one wide step."""
    step = spec["step"]
    if "wide_step" not in spec:
        points = round((high - low) / step)
        return [low + k * (high - low) / points for k in range(points + 1)]
    wide, after = spec["wide_step"], spec["wide_after"]
    steps = round((high - low - wide) / step)
    return [low + k * step for k in range(after + 1)] + [low + wide + k * step for k in range(after, steps + 1)]


def render(name, folder):
    """Write a curve of curves.toml as a wrdata file; return its path."""
    spec = CURVES[name]
    span, offset = spec.get("span", 0.4), spec.get("offset", 0.0)
    low, high = spec.get("low", -span) + offset, spec.get("high", span) + offset
    grid = sweep_grid(spec, low, high)
    points = len(grid) - 1
    current = curve(spec)
    spread = spec.get("replica_spread", 0.0)
    output_offset, vtop_slope = spec.get("output_offset", 0.0), spec.get("vtop_slope", 0.0)
    vtop = spec.get("vtop", 1.0)
    lines = [" ".join(linrange.COLUMNS)]
    for k, x in enumerate(grid):
        replica = 1.5e-7 * (1 + spread * k / points)
        output = 1e-7 * current(x) + output_offset
        lines.append(f"{x:.12e} {output:.12e} {vtop + vtop_slope * x:.12e} {replica:.12e}")
    path = Path(folder) / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def measured(name, folder):
    return linrange.measure(linrange.read_sweep(render(name, folder)))


# V_5% against closed forms

def test_tanh_against_the_closed_form(tmp_path):
    print("linrange: tanh, a = 20 /V, 1 mV grid")
    assert measured("tanh_fine", tmp_path)["v5"] == pytest.approx(V5_TANH / 20, rel=1e-3)


def test_coarse_grid_is_interpolated(tmp_path):
    exact = V5_TANH / 20
    got = measured("tanh_coarse", tmp_path)["v5"]
    assert got == pytest.approx(exact, rel=0.01)
    # the grid point past the crossing alone would miss by more than 1 %
    assert abs(math.ceil(exact / 0.004) * 0.004 - exact) / exact > 0.01


def test_design_ratio_against_the_closed_form(tmp_path):
    ohmic, saturated = measured("ohmic_design", tmp_path), measured("tanh_fine", tmp_path)
    figures = linrange.figures(ohmic, saturated, 1.0)
    # beta = 2: V_5% = 1.235 * 2/a, against 0.2275 * 2/a for the saturated tail
    assert figures["v5_ohmic_mv"] == pytest.approx(1e3 * 1.235 * 2 / 20, rel=3e-3)
    assert figures["v5_saturated_mv"] == pytest.approx(1e3 * 0.2275 * 2 / 20, rel=3e-3)
    assert figures["v5_ratio"] == pytest.approx(1.235 / 0.2275, rel=5e-3)


@pytest.mark.parametrize("name", ["shift_positive", "shift_negative"])
def test_lesser_side_wins_in_both_orders(tmp_path, name):
    # crossings at shift +/- V_5%(tanh): the nearer one is 5 mV closer to zero
    assert measured(name, tmp_path)["v5"] == pytest.approx(V5_TANH / 20 - 0.005, rel=2e-3)


@pytest.mark.parametrize("side", ["positive", "negative"])
def test_dip_just_past_the_line_sets_v5(tmp_path, side):
    past = measured(f"notch_{side}_past", tmp_path)["v5"]
    short = measured(f"notch_{side}_short", tmp_path)["v5"]
    assert 0.030 < past < 0.040
    # a dip that stays above the line leaves the tanh crossing
    assert short == pytest.approx(V5_TANH / 5, rel=2e-3)


def test_peak_off_zero_gives_zero(tmp_path):
    ohmic = measured("over_linearized", tmp_path)
    assert ohmic["v5"] == 0.0
    assert linrange.figures(ohmic, measured("tanh_fine", tmp_path), 1.0)["v5_ratio"] == 0.0


@pytest.mark.parametrize("ratio, zero", [(0.949, True), (0.951, False)])
def test_peak_just_past_the_line_at_zero(tmp_path, ratio, zero):
    CURVES["edge"] = {"kind": "ohmic", "a": 20.0, "gm0_over_max": ratio, "step": 0.001}
    ohmic = measured("edge", tmp_path)
    assert ohmic["gm0_over_max"] == pytest.approx(ratio, abs=2e-4)
    assert (ohmic["v5"] == 0.0) is zero


# V_L, I_b,sat and drift

def test_linear_range_hand_check(tmp_path):
    figures = linrange.figures(measured("ohmic_design", tmp_path), measured("tanh_fine", tmp_path), 1.0)
    # I_b,sat = tanh(4) of 100 nA; V_L = 2/a saturated, 6/a ohmic at beta = 2
    assert figures["ibsat_na"] == pytest.approx(100 * math.tanh(4), rel=1e-6)
    assert figures["vl_saturated_mv"] == pytest.approx(1e3 * 2 / 20, rel=2e-3)
    assert figures["vl_ohmic_mv"] == pytest.approx(1e3 * 6 / 20, rel=2e-3)
    assert figures["vl_ratio"] == pytest.approx(3.0, rel=1e-3)


def test_replica_drift(tmp_path):
    assert measured("drifting_replica", tmp_path)["drift"] == pytest.approx(0.03 / 1.015, rel=1e-6)
    assert measured("tanh_fine", tmp_path)["drift"] == 0.0


def test_output_offset_and_moving_rail(tmp_path):
    # half the swing between the ends cancels the offset; vtop is read at zero input
    values = measured("offset_and_moving_rail", tmp_path)
    assert values["half_swing"] == pytest.approx(1e-7 * math.tanh(4), rel=1e-9)
    assert values["vtop"] == pytest.approx(1.0, abs=1e-9)
    assert values["gm0"] == pytest.approx(measured("tanh_fine", tmp_path)["gm0"], rel=1e-9)


def test_tail_ratio_takes_the_saturated_replica_at_zero(tmp_path):
    print("linrange: I_b,sat/I_t from the saturated run's replica at zero input")
    steady, drifting = measured("tanh_fine", tmp_path), measured("drifting_replica", tmp_path)
    # the drifting replica reads 1.5 * 1.015 = 1.5225 (x 100 nA) at zero, the steady one 1.5
    values = linrange.figures(steady, drifting, 2.0)
    assert values["it_na"] == pytest.approx(2 * 152.25, rel=1e-9)
    assert values["tail_ratio"] == pytest.approx(100 * math.tanh(4) / (2 * 152.25), rel=1e-9)
    values = linrange.figures(drifting, steady, 2.0)
    assert values["it_na"] == pytest.approx(2 * 150, rel=1e-9)
    assert values["tail_ratio"] == pytest.approx(100 * math.tanh(4) / 300, rel=1e-9)


def test_each_mode_keeps_its_own_rail(tmp_path):
    print("linrange: vtop of each mode from its own sweep, 1.0 V and 1.1 V at zero input")
    steady, raised = measured("tanh_fine", tmp_path), measured("raised_rail", tmp_path)
    values = linrange.figures(steady, raised, 1.0)
    assert values["vtop_ohmic"] == pytest.approx(1.0, abs=1e-9)
    assert values["vtop_saturated"] == pytest.approx(1.1, abs=1e-9)
    values = linrange.figures(raised, steady, 1.0)
    assert values["vtop_ohmic"] == pytest.approx(1.1, abs=1e-9)
    assert values["vtop_saturated"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("k", [0.0, -1.0, float("nan")])
def test_bad_size_ratio_fails(tmp_path, k):
    steady = measured("tanh_fine", tmp_path)
    with pytest.raises(linrange.BenchError, match="size ratio"):
        linrange.figures(steady, steady, k)


def test_drift_takes_the_greater_mode_in_both_orders(tmp_path):
    steady, drifting = measured("tanh_fine", tmp_path), measured("drifting_replica", tmp_path)
    expected = 100 * 0.03 / 1.015
    assert linrange.figures(steady, drifting, 1.0)["replica_drift_pct"] == pytest.approx(expected)
    assert linrange.figures(drifting, steady, 1.0)["replica_drift_pct"] == pytest.approx(expected)


# Missing or garbled input

def garble(tmp_path, change):
    lines = render("tanh_fine", tmp_path).read_text().splitlines()
    change(lines)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def set_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    lines[row] = " ".join(fields)


@pytest.mark.parametrize("change, message", [
    (lambda lines: set_field(lines, 12, 2, "1.0e+OO"), "not numeric"),
    (lambda lines: set_field(lines, 30, 1, "nan"), "not finite"),
    (lambda lines: lines.__setitem__(40, " ".join(lines[40].split()[:3])), "has 3 fields"),
    (lambda lines: lines.__setitem__(slice(1, None), lines[:0:-1]), "does not rise"),
    (lambda lines: lines.__delitem__(slice(15, None)), "fewer than"),
    (lambda lines: [set_field(lines, row, 3, "0") for row in range(1, len(lines))], "replica current is not positive"),
])
def test_garbled_sweep_fails(tmp_path, change, message):
    with pytest.raises(linrange.BenchError, match=message):
        linrange.measure(linrange.read_sweep(garble(tmp_path, change)))


@pytest.mark.parametrize("name", ["top_short_inside", "bottom_short_inside"])
def test_sweep_end_within_half_a_step(tmp_path, name):
    print(f"linrange: span of {name}")
    assert len(linrange.read_sweep(render(name, tmp_path))["v-sweep"]) > 700


@pytest.mark.parametrize("name, end", [
    ("wide_step_top_short", 0.3985), ("wide_step_late_top_short", 0.3985), ("wide_step_bottom_short", -0.3985)])
def test_end_slack_follows_the_widest_step(tmp_path, name, end):
    # 1 mV steps and one of 4 mV: an end 1.5 mV short is inside half the widest step, not half the least
    print(f"linrange: span of {name}")
    x = linrange.read_sweep(render(name, tmp_path))["v-sweep"]
    steps = [b - a for a, b in zip(x, x[1:])]
    assert max(steps) == pytest.approx(0.004) and min(steps) == pytest.approx(0.001)
    assert min(abs(x[0] - end), abs(x[-1] - end)) < 1e-9


@pytest.mark.parametrize("name, message", [
    ("top_short_past", r"not at \+0.4 V"),
    ("bottom_short_past", "not at -0.4 V"),
    ("one_sided", r"not at \+0.4 V"),
    ("narrow_sweep", "not at -0.4 V"),
    ("wide_step_top_past", r"not at \+0.4 V"),
])
def test_sweep_short_of_the_span_fails(tmp_path, name, message):
    with pytest.raises(linrange.BenchError, match=message):
        linrange.read_sweep(render(name, tmp_path))


def test_sweep_of_the_least_points_fails_on_its_span(tmp_path):
    print("linrange: 21 points that stop 40 mV short of -0.4 V")
    path = render("min_points_bottom_short", tmp_path)
    assert len(path.read_text().splitlines()) == 1 + linrange.MIN_POINTS
    with pytest.raises(linrange.BenchError, match="ends at -0.36 V, not at -0.4 V"):
        linrange.read_sweep(path)


def test_sweep_of_the_least_points_reads(tmp_path):
    assert len(linrange.read_sweep(render("min_points_full", tmp_path))["v-sweep"]) == linrange.MIN_POINTS


def test_sweep_one_point_short_fails(tmp_path):
    with pytest.raises(linrange.BenchError, match="20 points, fewer than 21"):
        linrange.read_sweep(render("below_min_points", tmp_path))


@pytest.mark.parametrize("case, message", [
    ("absent.txt", "no sweep file"),
    ("header_only.txt", "fewer than"),
    ("wrong_header.txt", "header is not"),
])
def test_bad_sweep_file_fails(case, message):
    with pytest.raises(linrange.BenchError, match=message):
        linrange.read_sweep(CASES / case)


@pytest.mark.parametrize("name, message", [
    ("linear_to_the_ends", "to the end of the sweep"),
    ("no_zero_point", "no point at 0 V"),
])
def test_unmeasurable_curve_fails(tmp_path, name, message):
    with pytest.raises(linrange.BenchError, match=message):
        measured(name, tmp_path)


def test_saturated_mode_without_v5_fails(tmp_path):
    over = measured("over_linearized", tmp_path)
    with pytest.raises(linrange.BenchError, match="saturated mode is zero"):
        linrange.figures(measured("tanh_fine", tmp_path), over, 1.0)


def test_unset_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert linrange.main() == 1
    assert "not set" in capsys.readouterr().err


def test_empty_environment_fails(tmp_path, monkeypatch, capsys):
    print("linrange: SIGNOFF_NETLIST set to an empty string")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", "")
    assert linrange.main() == 1
    assert "not set: SIGNOFF_NETLIST" in capsys.readouterr().err


# Deck

DECK_TEXT = "\n".join([
    "* linrange: test deck",
    ".param iref=75n",
    ".param vcm=0.15",
    ".control",
    f"save all {linrange.SCHEMATIC_REPLICA}",
    f"let i_replica = {linrange.SCHEMATIC_REPLICA}",
    ".endc",
    ".end",
])


def deck_for(header, cell, text):
    """Build the bench deck on a cell netlist of tests/cases/rail."""
    netlist = ROOT / "tests" / "cases" / "rail" / cell
    return linrange.build_deck(header, netlist, rail.read_devices(netlist.read_text()), text)


def test_deck_sums_the_extracted_replica(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.param vcm=0.4\n")
    deck = deck_for(header, "flat_cell.spice", DECK_TEXT)
    lines = deck.splitlines()
    assert "save all @m.xdut.x2.msky130_fd_pr__pfet_01v8[id] @m.xdut.x3.msky130_fd_pr__pfet_01v8[id]" in lines
    assert "let i_replica = @m.xdut.x2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.x3.msky130_fd_pr__pfet_01v8[id]" in lines
    # the header's vcm replaces the deck's default, the other default stays
    assert ".param vcm=0.15" not in lines and ".param iref=75n" in lines


@pytest.mark.parametrize("case", ["two_names_header", "continued_header"])
def test_every_name_of_a_header_card_replaces_the_default(case):
    print(f"linrange: deck under {case}")
    deck = deck_for(CASES / f"{case}.spice", "flat_cell.spice", DECK_TEXT)
    lines = deck.splitlines()
    assert ".param vcm=0.15" not in lines and ".param iref=75n" in lines


def test_deck_card_keeps_the_names_the_header_leaves():
    text = DECK_TEXT.replace(".param iref=75n\n.param vcm=0.15", ".param iref=75n vcm=0.15 vdrain={vdd/2}")
    deck = deck_for(CASES / "two_names_header.spice", "flat_cell.spice", text)
    assert ".param iref=75n vdrain={vdd/2}" in deck.splitlines()


def test_garbled_header_card_fails():
    with pytest.raises(linrange.BenchError, match="unreadable .param card"):
        deck_for(CASES / "garbled_header.spice", "flat_cell.spice", DECK_TEXT)


@pytest.mark.parametrize("text, message", [
    (DECK_TEXT.replace(".param vcm=0.15", ".param vcm=0.15\n+ vdrain=0"), "continues a .param card"),
    (DECK_TEXT.replace(".param vcm=0.15", ".param"), "empty .param card"),
    (DECK_TEXT.replace(f"let i_replica = {linrange.SCHEMATIC_REPLICA}", "let i_replica = 0"), "neither saves nor sums"),
    (DECK_TEXT.replace("let i_replica", "let i_other"), "unexpected line"),
    (DECK_TEXT.replace("* linrange: test deck", "linrange"), "no title line"),
    (DECK_TEXT.replace(".end", ""), "no .end"),
])
def test_bad_deck_fails(tmp_path, text, message):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(linrange.BenchError, match=message):
        deck_for(header, "flat_cell.spice", text)


# ngspice runs that leave no new sweep

def stand_in_run(tmp_path, script, stand_in_ngspice):
    folder = tmp_path / "run"
    folder.mkdir()
    header, deck = tmp_path / "header.spice", tmp_path / "linrange.spice"
    header.write_text(".param vdd=1.8\n")
    deck.write_text(DECK_TEXT + "\n")
    for mode in linrange.MODES:
        render("tanh_fine", tmp_path).rename(folder / f"linrange_{mode}.txt")
    stand_in_ngspice(script)
    return linrange.run(header, ROOT / "tests" / "cases" / "rail" / "flat_cell.spice", folder, deck)


def test_old_sweep_files_are_not_read(tmp_path, stand_in_ngspice):
    print("linrange: stand-in ngspice that writes no sweep, beside the last run's files")
    with pytest.raises(linrange.BenchError, match="no sweep file linrange_ohmic.txt"):
        stand_in_run(tmp_path, "exit 0\n", stand_in_ngspice)


def test_ngspice_error_with_exit_zero_fails(tmp_path, stand_in_ngspice):
    with pytest.raises(linrange.BenchError, match="ngspice failed"):
        stand_in_run(tmp_path, "echo 'Error: no such vector i_out'\nexit 0\n", stand_in_ngspice)


def test_ngspice_exit_code_alone_fails(tmp_path, stand_in_ngspice):
    print("linrange: stand-in ngspice that writes both sweeps, prints no error and exits 1")
    source = tmp_path / "source"
    source.mkdir()
    sweep = render("tanh_fine", source)
    script = "".join(f"cp {sweep} linrange_{mode}.txt\n" for mode in linrange.MODES) + "echo 'Note: stand-in'\nexit 1\n"
    with pytest.raises(linrange.BenchError, match="ngspice failed"):
        stand_in_run(tmp_path, script, stand_in_ngspice)


def test_cell_without_replica_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(linrange.BenchError, match="no replica device"):
        deck_for(header, "no_replica.spice", DECK_TEXT)


# Second simulation: G_m(0) of the sweep against ngspice's small-signal analysis

AC_DECK = """* ohmic_pair small-signal G_m at dVin = 0, both tail modes
.include {header}
.include {netlist}
.param vcm=0.15 iref={iref}
xdut vdd vss inp inn vcm outp outn iref ohmic_pair
vvdd vdd 0 {{vdd}}
vvss vss 0 0
iref vdd iref {{iref}}
vcm vcm 0 {{vcm}}
vshift cmi vcm 0
vd vd 0 0 ac 1
einp inp cmi vd 0 0.5
einn inn cmi vd 0 -0.5
voutp outp 0 0
voutn outn 0 0
.control
ac lin 1 1 1
let gm = real(i(voutn) - i(voutp))
echo "gm_ohmic_s = $&gm"
alter vshift dc=-0.15
ac lin 1 1 1
let gm = real(i(voutn) - i(voutp))
echo "gm_saturated_s = $&gm"
.endc
.end
"""


@pytest.fixture(scope="module")
def tt_runs(tmp_path_factory, simulation_netlist):
    """The bench and the small-signal deck at tt on the schematic netlist."""
    if not linrange.DECK.is_file():
        pytest.fail(f"{linrange.DECK} is not built; run make all")
    folder = tmp_path_factory.mktemp("linrange_tt")
    header = folder / "header.spice"
    header.write_text("\n".join(op.corner_lines(op.find_corner("tt_27_1v8"))) + "\n")
    print("linrange: sweep and small-signal G_m at tt")
    values = linrange.run(header, simulation_netlist, folder)
    # the converted deck's own reference current
    iref = op.deck_parameters(linrange.DECK.read_text())["iref"]
    (folder / "ac.spice").write_text(AC_DECK.format(header=header, netlist=simulation_netlist, iref=iref))
    output = op.run_ngspice(folder, "ac.spice", "ac.log")
    return values, output


@pytest.fixture(scope="module")
def rail_run(tmp_path_factory, simulation_netlist):
    """The rail bench at tt and the linrange bench's own common mode, 0.15 V."""
    folder = tmp_path_factory.mktemp("rail_tt")
    header = folder / "header.spice"
    header.write_text("\n".join(op.corner_lines(op.find_corner("tt_27_1v8"))) + "\n")
    print("linrange: rail bench at tt, V_CM 0.15 V")
    return rail.run(header, simulation_netlist, 0.15, folder)


@pytest.mark.parametrize("mode", ["ohmic", "saturated"])
def test_gm0_against_small_signal(tt_runs, mode):
    values, output = tt_runs
    gm = 1e9 * float(output.split(f"gm_{mode}_s = ")[1].split()[0])
    print(f"linrange: G_m(0) of the {mode} mode {values[f'gm0_{mode}_ns']:.1f} nS from the sweep, {gm:.1f} nS from ac")
    assert values[f"gm0_{mode}_ns"] == pytest.approx(gm, rel=0.005)


def test_both_modes_share_the_rail(tt_runs):
    # the saturated mode lowers the inputs, not vcm, so vtop stays (DR11)
    values, _ = tt_runs
    assert values["vtop_saturated"] == pytest.approx(values["vtop_ohmic"], abs=2e-3)


# Second simulation: I_t and I_b,sat against the rail bench's device currents

def test_tail_current_agrees_with_the_rail_bench(tt_runs, rail_run):
    values, _ = tt_runs
    assert values["it_na"] == pytest.approx(rail_run["i_t_na"], rel=2e-3)


def test_tail_ratio_against_the_sink_ratio(tt_runs, rail_run):
    values, _ = tt_runs
    print(f"linrange: tail ratio {values['tail_ratio']:.4f}, sink ratio {rail_run['ibsat_over_it']:.4f}")
    assert values["ibsat_na"] == pytest.approx(rail_run["i_bsat_na"], rel=0.05)
    assert values["tail_ratio"] == pytest.approx(rail_run["ibsat_over_it"], rel=0.05)
    assert values["tail_ratio"] < rail_run["ibsat_over_it"]


SWITCHED_DECK = """* ohmic_pair switched fully to inn at the saturated sweep's +0.4 V end
.include {header}
.include {netlist}
xdut vdd vss inp inn vcm outp outn iref ohmic_pair
vvdd vdd 0 {{vdd}}
vvss vss 0 0
iref vdd iref {iref}
vcm vcm 0 0.15
vinp inp 0 0.2
vinn inn 0 -0.2
voutp outp 0 0
voutn outn 0 0
.control
op
let mt_vsd = v(xdut.vtop) - v(xdut.vs)
let md_vsd = v(xdut.vtop) - v(xdut.vb)
let mt_over_md = @m.xdut.xmt.msky130_fd_pr__pfet_01v8[id] / @m.xdut.xmd.msky130_fd_pr__pfet_01v8[id]
echo "mt_vsd = $&mt_vsd"
echo "md_vsd = $&md_vsd"
echo "mt_over_md = $&mt_over_md"
.endc
.end
"""


def test_tail_ratio_falls_short_by_mt_against_md(tmp_path, tt_runs, rail_run, simulation_netlist):
    # with the pair switched, MT keeps a few hundred mV of V_SD and MD a whole V_SG, and the two
    # ratios differ by MT's current over MD's
    values, _ = tt_runs
    header = tmp_path / "header.spice"
    header.write_text("\n".join(op.corner_lines(op.find_corner("tt_27_1v8"))) + "\n")
    iref = op.deck_parameters(linrange.DECK.read_text())["iref"]
    (tmp_path / "switched.spice").write_text(SWITCHED_DECK.format(header=header, netlist=simulation_netlist, iref=iref))
    print("linrange: MT and MD with the pair switched at tt")
    output = op.run_ngspice(tmp_path, "switched.spice", "switched.log")
    figure = {name: float(output.split(f"{name} = ")[1].split()[0]) for name in ("mt_vsd", "md_vsd", "mt_over_md")}
    print(f"linrange: V_SD of MT {figure['mt_vsd']:.3f} V, of MD {figure['md_vsd']:.3f} V, "
          f"I(MT)/I(MD) {figure['mt_over_md']:.4f}")
    assert figure["mt_vsd"] < figure["md_vsd"] - 0.3
    assert values["tail_ratio"] / rail_run["ibsat_over_it"] == pytest.approx(figure["mt_over_md"], abs=0.003)


# Yield figure

@pytest.mark.parametrize("ratio, expected", [(3.0, 1.0), (3.0001, 1.0), (2.9999, 0.0), (0.0, 0.0), (5.8, 1.0)])
def test_v5_holds_at_and_around_the_bound(ratio, expected):
    assert linrange.v5_holds(ratio, 3.0) == expected


@pytest.mark.parametrize("ratio, least", [(math.nan, 3.0), (3.0, math.nan), (math.inf, 3.0)])
def test_v5_holds_refuses_a_non_finite_value(ratio, least):
    with pytest.raises(linrange.BenchError, match="cannot compare"):
        linrange.v5_holds(ratio, least)


def test_yield_bound_is_the_specification_row():
    assert linrange.spec_limit("v5_ratio", "min") == 3.0
    assert linrange.spec_limit("v5_ratio", "min", CASES / "limits_good.toml") == 3.0


def test_each_bound_of_a_row_reads_its_own_value():
    both = CASES / "limits_both_bounds.toml"
    assert (linrange.spec_limit("v5_ratio", "min", both), linrange.spec_limit("v5_ratio", "max", both)) == (3.0, 8.0)
    assert linrange.spec_limit("v5_ratio", "max", CASES / "limits_no_min.toml") == 3.0


@pytest.mark.parametrize("case, message", [
    ("limits_garbled.toml", "cannot read"),
    ("limits_spec_number.toml", "not a list of rows"),
    ("limits_absent.toml", "cannot read"),
    ("limits_no_row.toml", "0 rows named v5_ratio"),
    ("limits_two_rows.toml", "2 rows named v5_ratio"),
    ("limits_no_min.toml", "no numeric min"),
    ("limits_text_min.toml", "no numeric min"),
    ("limits_nan_min.toml", "no numeric min"),
    ("limits_bool_min.toml", "no numeric min"),
])
def test_bad_limits_fail(case, message):
    print(f"linrange: yield bound from {case}")
    with pytest.raises(linrange.BenchError, match=message):
        linrange.spec_limit("v5_ratio", "min", CASES / case)


def test_run_with_unreadable_limits_fails(tmp_path, stand_in_ngspice):
    # the sweeps measure, and the run still fails on the bound
    folder = tmp_path / "run"
    folder.mkdir()
    header, deck = tmp_path / "header.spice", tmp_path / "linrange.spice"
    header.write_text(".param vdd=1.8\n")
    deck.write_text(DECK_TEXT + "\n")
    source = tmp_path / "source"
    source.mkdir()
    script = "".join(f"cp {render(name, source)} linrange_{mode}.txt\n"
                     for name, mode in zip(("ohmic_design", "tanh_fine"), linrange.MODES))
    stand_in_ngspice(script + "exit 0\n")
    netlist = ROOT / "tests" / "cases" / "rail" / "flat_cell.spice"
    values = linrange.run(header, netlist, folder, deck, CASES / "limits_good.toml")
    assert values["v5_holds"] == 1.0 and values["v5_ratio"] > 3
    with pytest.raises(linrange.BenchError, match="cannot read"):
        linrange.run(header, netlist, folder, deck, CASES / "limits_garbled.toml")
