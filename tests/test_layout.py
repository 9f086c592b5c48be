"""Layout helper library and the pair's generator."""

import itertools
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HELPERS = ROOT / "layout" / "helpers.tcl"
LAYOUT = "build/layout/ohmic_pair.gds"
BASE_ROLES = {"centre": ("XMN0", 4), "fill": ("XMNB", 33), "bottom": ("XMNF", 9), "edge": ("XMNP", 1)}


def tcl(script, helpers=HELPERS):
    """Run a Tcl script after the helper library; return (ok, output)."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh not found")
    # tclsh reading stdin goes on after an error and exits 0, so end the run on one
    source = f"if {{[catch {{\nsource {{{helpers}}}\n{script}\n}} message]}} {{puts stderr $message; exit 1}}\n"
    result = subprocess.run(["tclsh"], input=source, capture_output=True, text=True, timeout=60)
    return result.returncode == 0, result.stdout + result.stderr


def tcl_error(script):
    wrapped = f"if {{[catch {{{script}}} message]}} {{puts \"error: $message\"}} else {{puts ok}}"
    ok, output = tcl(wrapped)
    assert ok, output
    return output.strip()


def roles_text(roles):
    return " ".join(f"{role} {{{name} {units}}}" for role, (name, units) in roles.items())


def plan(roles, per_row=6, helpers=HELPERS):
    """Return the mirror plan as a list of (left, pairs, right)."""
    ok, output = tcl(f"foreach row [mirror_plan {{{roles_text(roles)}}} {per_row}] {{\n"
                     "    puts \"[dict get $row left]|[dict get $row pairs]|[dict get $row right]\"\n}", helpers)
    assert ok, output
    rows = []
    for line in output.splitlines():
        left, pairs, right = line.split("|")
        rows.append((left, pairs.split(), right))
    return rows


def units_in(rows):
    counts = {}
    for left, pairs, right in rows:
        for name in pairs:
            counts[name] = counts.get(name, 0) + 2
        for name in (left, right):
            if name:
                counts[name] = counts.get(name, 0) + 1
    return counts


# device table

@pytest.mark.parametrize("row, message", [
    ("{XA pfet 2 1 1 d g s}", "device table: a row needs 9 fields, not 8: XA pfet 2 1 1 d g s"),
    ("{XA resistor 2 1 1 d g s b}", "XA: type must be pfet, nfet or mim, not resistor"),
    ("{XA pfet -2 1 1 d g s b}", "XA: W and L must be positive numbers, not -2 and 1"),
    ("{XA pfet 2 wide 1 d g s b}", "XA: W and L must be positive numbers, not 2 and wide"),
    ("{XA pfet 2 0 1 d g s b}", "XA: W and L must be positive numbers, not 2 and 0"),
    ("{XA nfet 8 -1 1 d g s b}", "XA: W and L must be positive numbers, not 8 and -1"),
    ("{XA nfet 2 1 0 d g s b}", "XA: units must be a whole number of at least 1, not 0"),
    ("{XA nfet 2 1 2.5 d g s b}", "XA: units must be a whole number of at least 1, not 2.5"),
    ("{XA nfet 2 1 1 d g s b} {XA nfet 2 1 1 d g s b}", "XA: in the device table twice"),
])
def test_bad_device_table_fails(row, message):
    print(f"layout: device table {row}", flush=True)
    assert tcl_error(f"load_device_table {{{row}}}") == f"error: {message}"


def test_unknown_device_fails():
    print("layout: dev_get of a name not in the table", flush=True)
    assert tcl_error("load_device_table {{XA nfet 2 1 1 d g s b}}; dev_get XB units") == \
        "error: XB: not in the device table"


# side-by-side rows

def row(entries, x_start, gap):
    ok, output = tcl(f"set p [row_plan {{{entries}}} {x_start} {gap}]\n"
                     "puts [dict get $p names]\nputs [dict get $p xs]\nputs [dict get $p end]")
    assert ok, output
    names, xs, end = output.splitlines()
    return names.split(), [float(x) for x in xs.split()], float(end)


def test_row_plan_places_every_unit_side_by_side():
    print("layout: row plan of a dummy, XMPL at 2, XMPD and a dummy", flush=True)
    names, xs, end = row("{DUMMY 1 8.88} {XMPL 2 8.88} {XMPD 1 8.88} {DUMMY 1 8.88}", -10, 0.3)
    assert names == ["DUMMY", "XMPL", "XMPL", "XMPD", "DUMMY"]
    assert xs == pytest.approx([-10 + 8.88 * k for k in range(5)])
    assert end == pytest.approx(-10 + 5 * 8.88 - 0.3)


def test_row_plan_steps_by_each_unit_width():
    print("layout: row plan of units of unequal widths, in both orders", flush=True)
    for entries, expected in (("{XMS 1 5.98} {XMC 2 2.98}", [0, 5.98, 8.96]),
                              ("{XMC 2 2.98} {XMS 1 5.98}", [0, 2.98, 5.96])):
        names, xs, end = row(entries, 0, 1.4)
        assert xs == pytest.approx(expected)
        assert end == pytest.approx(11.94 - 1.4)


@pytest.mark.parametrize("entries, message", [
    ("{XMC 0 2.98}", "XMC: units must be a whole number of at least 1, not 0"),
    ("{XMC 1.5 2.98}", "XMC: units must be a whole number of at least 1, not 1.5"),
    ("", "row plan: no units"),
])
def test_row_plan_refuses_bad_counts(entries, message):
    print(f"layout: row plan of {entries!r}", flush=True)
    assert tcl_error(f"row_plan {{{entries}}} 0 1.4") == f"error: {message}"


def test_unit_counts_name_each_device():
    print("layout: unit counts of a table", flush=True)
    assert tcl_error("load_device_table {{XA nfet 2 1 3 d g s b} {XB pfet 2 1 1 d g s b}}; "
                     "error [unit_counts {XB XA}]") == "error: XB 1, XA 3"


# core pattern

def core(counts):
    text = " ".join(f"{name} {units}" for name, units in counts.items())
    ok, output = tcl(f"lassign [core_pattern {{{text}}} {{XM1 XM2}}] row0 row1\nputs $row0\nputs $row1")
    assert ok, output
    return [line.split() for line in output.splitlines()]


def test_core_pattern_of_the_pair_is_unchanged():
    print("layout: core pattern of the drawn table", flush=True)
    row0, row1 = core({"XMT": 32, "XMD": 32, "XM1": 16, "XM2": 16, "XMR": 16})
    half = "XMT XMD XM1 XM2 XMR XMT XMD XMT XMD XM1 XM2 XMR XMT XMD XMT XMD XM1 XM2 XMR XMT XMD " \
           "XMT XMD XM1 XM2 XMR XMT XMD".split()
    assert row0 == ["DUMMY", *half, *reversed(half), "DUMMY"]
    assert row1 == [{"XM1": "XM2", "XM2": "XM1"}.get(name, name) for name in row0]


@pytest.mark.parametrize("counts", [
    {"XMT": 40, "XMD": 32, "XM1": 16, "XM2": 16, "XMR": 16},
    {"XMT": 4, "XMD": 4, "XM1": 4, "XM2": 4, "XMR": 4},
    {"XMT": 48, "XMD": 12, "XM1": 24, "XM2": 24, "XMR": 8},
])
def test_core_pattern_places_every_unit(counts):
    print(f"layout: core pattern of {counts}", flush=True)
    row0, row1 = core(counts)
    for name, units in counts.items():
        assert (row0 + row1).count(name) == units
        assert row0.count(name) == row1.count(name)
    assert row0 == row0[::-1]


@pytest.mark.parametrize("counts, message", [
    ("XMT 32 XMD 32 XM1 12 XM2 16 XMR 16", "XM1 and XM2: the core pattern needs equal unit counts, not 12 and 16"),
    ("XMT 32 XMD 32 XM1 16 XM2 12 XMR 16", "XM1 and XM2: the core pattern needs equal unit counts, not 16 and 12"),
    ("XMT 30 XMD 32 XM1 16 XM2 16 XMR 16", "XMT: core unit count must be a multiple of 4, not 30"),
    ("XMT 32 XMD 32 XM1 18 XM2 18 XMR 16", "XM1: core unit count must be a multiple of 4, not 18"),
    ("XMT 0 XMD 32 XM1 16 XM2 16 XMR 16", "XMT: units must be a whole number of at least 1, not 0"),
    ("XMT 32 XMD x XM1 16 XM2 16 XMR 16", "XMD: units must be a whole number of at least 1, not x"),
    ("XMT 32 XMD 32 XM1 16 XMR 16", "core pattern: the pair device XM2 has no count"),
])
def test_core_pattern_refuses_what_it_cannot_place(counts, message):
    print(f"layout: core pattern of {counts}", flush=True)
    assert tcl_error(f"core_pattern {{{counts}}} {{XM1 XM2}}") == f"error: {message}"


# mirror plan

def test_mirror_plan_of_the_pair_is_unchanged():
    print("layout: mirror plan of the drawn table", flush=True)
    assert plan(BASE_ROLES) == [
        ("XMNB", ["XMNB"] * 6, ""),
        ("", ["XMNB", "XMNB", "XMN0", "XMNB", "XMNB", "XMNB"], ""),
        ("", ["XMNB", "XMNB", "XMNB", "XMN0", "XMNB", "XMNB"], ""),
        ("XMNP", ["XMNF"] * 4, "XMNF"),
    ]


@pytest.mark.parametrize("role, units", [
    ("fill", 16), ("fill", 41), ("centre", 5), ("centre", 8), ("bottom", 1), ("bottom", 15), ("edge", 3),
])
def test_mirror_plan_draws_the_changed_tables(role, units):
    roles = dict(BASE_ROLES, **{role: (BASE_ROLES[role][0], units)})
    print(f"layout: mirror plan with {roles[role][0]} at {units}", flush=True)
    rows = plan(roles)
    assert units_in(rows) == {name: count for name, count in roles.values()}
    assert rows[-1][0] == "XMNP"
    for left, pairs, right in rows:
        assert len(pairs) <= 6
        assert not ({"XMN0", "XMNF"} <= set(pairs) | {left, right}), "iref and nd on one track height"


def test_mirror_plan_places_every_unit_over_a_grid():
    print("layout: mirror plan over 7 x 7 x 8 x 4 unit counts", flush=True)
    grid = list(itertools.product((1, 2, 3, 4, 5, 8, 13), (1, 2, 3, 9, 10, 15, 26), (1, 2, 3, 16, 33, 41, 60, 97),
                                  (1, 2, 3, 11)))
    script = ["foreach {n0 nf nb np} {" + " ".join(" ".join(map(str, point)) for point in grid) + "} {",
              "    set rows [mirror_plan [dict create centre [list XMN0 $n0] fill [list XMNB $nb] \\",
              "            bottom [list XMNF $nf] edge [list XMNP $np]] 6]",
              "    puts \"point $n0 $nf $nb $np\"",
              "    foreach row $rows {puts \"[dict get $row left]|[dict get $row pairs]|[dict get $row right]\"}",
              "}"]
    ok, output = tcl("\n".join(script))
    assert ok, output
    points = output.split("point ")[1:]
    assert len(points) == len(grid)
    for text, (n0, nf, nb, np) in zip(points, grid):
        lines = text.splitlines()
        assert lines[0] == f"{n0} {nf} {nb} {np}"
        rows = [(left, pairs.split(), right) for left, pairs, right in (line.split("|") for line in lines[1:])]
        assert units_in(rows) == {"XMN0": n0, "XMNF": nf, "XMNB": nb, "XMNP": np}, lines[0]
        assert all(len(pairs) <= 6 for _, pairs, _ in rows), lines[0]
        assert all("XMNP" not in pairs and "XMNP" not in (left, right) for left, pairs, right in rows[:-1])


@pytest.mark.parametrize("roles, message", [
    ("centre {XMN0 4} fill {XMNB 33} bottom {XMNF 9} edge {XMNP 13}", "XMNP: 13 units do not fit the last mirror row"),
    ("centre {XMN0 0} fill {XMNB 33} bottom {XMNF 9} edge {XMNP 1}",
     "XMN0: units must be a whole number of at least 1, not 0"),
    ("centre {XMN0 4} fill {XMNB 3x} bottom {XMNF 9} edge {XMNP 1}",
     "XMNB: units must be a whole number of at least 1, not 3x"),
    ("centre {XMN0 4} fill {XMNB 33} edge {XMNP 1}", "mirror plan: no bottom device"),
])
def test_mirror_plan_refuses_what_it_cannot_place(roles, message):
    print(f"layout: mirror plan of {roles}", flush=True)
    assert tcl_error(f"mirror_plan {{{roles}}} 6") == f"error: {message}"


def test_twelve_edge_units_fill_the_last_row():
    print("layout: mirror plan with XMNP at 12", flush=True)
    rows = plan(dict(BASE_ROLES, edge=("XMNP", 12)))
    assert rows[-1] == ("", ["XMNP"] * 6, "XMNF")
    assert units_in(rows)["XMNF"] == 9


# Each planner case against the slips it must catch; the row-count case of
# XMNF 2 and XMNP 11 fills one bottom row exactly, so rounding down leaves it alone
def check_mirror_rows(helpers, bottom, edge, rows):
    roles = dict(BASE_ROLES, bottom=("XMNF", bottom), edge=("XMNP", edge))
    result = plan(roles, helpers=helpers)
    assert len(result) == rows
    assert units_in(result) == {name: count for name, count in roles.values()}


def check_one_bottom_unit(helpers):
    result = plan(dict(BASE_ROLES, bottom=("XMNF", 1)), helpers=helpers)
    assert result[-1] == ("XMNP", ["XMNB", "XMNB"], "XMNF")
    assert len(result) == 4


MIRROR_CASES = {
    "XMNF 2, XMNP 11 in 4 rows": lambda helpers: check_mirror_rows(helpers, 2, 11, 4),
    "XMNF 4, XMNP 11 in 5 rows": lambda helpers: check_mirror_rows(helpers, 4, 11, 5),
    "XMNF 1 with two XMNB pairs in the last row": check_one_bottom_unit,
}
MIRROR_SLIPS = {
    "bottom rows rounded down": ("max(1, ($bottom_total + $per_row - 1) / $per_row)",
                                 "max(1, $bottom_total / $per_row)"),
    "top-up below 1 pair": ("[lindex $bottom_size $r] < 2 &&", "[lindex $bottom_size $r] < 1 &&"),
    "top-up below 3 pairs": ("[lindex $bottom_size $r] < 2 &&", "[lindex $bottom_size $r] < 3 &&"),
}


def slipped_helpers(folder, old, new):
    text = HELPERS.read_text()
    assert text.count(old) == 1, old
    path = folder / "helpers.tcl"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("case", MIRROR_CASES)
def test_mirror_plan_cases(case):
    print(f"layout: mirror plan, {case}", flush=True)
    MIRROR_CASES[case](HELPERS)


@pytest.mark.parametrize("case, slip", [
    ("XMNF 4, XMNP 11 in 5 rows", "bottom rows rounded down"),
    ("XMNF 1 with two XMNB pairs in the last row", "top-up below 1 pair"),
    ("XMNF 1 with two XMNB pairs in the last row", "top-up below 3 pairs"),
])
def test_mirror_plan_cases_catch_slips(tmp_path, case, slip):
    print(f"layout: mirror plan, {case}, on a planner with its {slip}", flush=True)
    helpers = slipped_helpers(tmp_path, *MIRROR_SLIPS[slip])
    with pytest.raises(AssertionError):
        MIRROR_CASES[case](helpers)


# generator, end to end in Magic

def copy_layout(folder, changes):
    """Copy the layout scripts with table fields changed: {name: {column: value}}."""
    shutil.copytree(ROOT / "layout", folder / "layout")
    script = folder / "layout" / "ohmic_pair.tcl"
    text = script.read_text()
    columns = ("name", "type", "w", "l", "units", "drain", "gate", "source", "bulk")
    for name, fields in changes.items():
        match = re.search(r"^    \{(%s\s[^}]*)\}$" % re.escape(name), text, re.M)
        assert match, name
        row = match.group(1).split()
        for column, value in fields.items():
            row[columns.index(column)] = str(value)
        text = text[:match.start(1)] + " ".join(row) + text[match.end(1):]
    script.write_text(text)
    (folder / "Makefile").write_text("include layout/layout.mk\n")
    return folder


def draw(folder):
    if shutil.which("make") is None:
        pytest.fail("make not found")
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
                       PDK=os.environ.get("PDK", "sky130A"))
    return subprocess.run(["make", "-C", str(folder), LAYOUT], env=environment, capture_output=True,
                          text=True, timeout=300)


MIRROR = ("XMN0", "XMNP", "XMNF", "XMNB")


@pytest.mark.parametrize("changes, message", [
    ({"XM1": {"units": 12}, "XM2": {"units": 16}}, "XM1 and XM2: the core pattern needs equal unit counts"),
    ({"XMT": {"units": 30}}, "XMT: core unit count must be a multiple of 4, not 30"),
    ({"XMT": {"w": 10}}, "core devices must share one unit size"),
    ({**{name: {"l": 0.8} for name in ("XM1", "XM2", "XMT", "XMD", "XMR")},
      **{name: {"l": 1} for name in ("XMPL", "XMPD", "XMPB")}}, "core gate length too short"),
    ({"XMR": {"drain": "nz"}}, "XMR: no core track for its drain net nz"),
    ({"XMNF": {"l": 4}}, "mirror devices must share one unit size"),
    ({name: {"l": 11.1} for name in MIRROR}, "mirror row 0: 171.73 um does not fit between the taps"),
    ({**{name: {"l": 1} for name in MIRROR}, "XMNB": {"l": 1, "units": 1}, "XMN0": {"l": 1, "units": 2}},
     "mirror row 0: the gate bus reaches no iref trunk"),
    ({"XMNF": {"drain": "nz"}}, "mirror row 3: no track for the drain net nz"),
    ({"XMNP": {"units": 11}}, "mirror row 4: nd track overlaps another"),
    ({"XMNB": {"units": 0}}, "XMNB: units must be a whole number of at least 1, not 0"),
])
def test_generator_refuses_a_table_it_cannot_draw(tmp_path, changes, message):
    print(f"layout: draw with {changes}", flush=True)
    folder = copy_layout(tmp_path, changes)
    result = draw(folder)
    assert result.returncode != 0
    assert message in result.stdout, result.stdout + result.stderr
    assert not (folder / LAYOUT).exists()


@pytest.mark.parametrize("changes, rows", [
    ({"XMNB": {"units": 16}}, 3),
    ({"XMNB": {"units": 41}}, 5),
    ({"XMN0": {"units": 8}}, 5),
    ({"XMN0": {"units": 5}}, 4),
    ({name: {"l": 11} for name in MIRROR}, 4),
])
def test_generator_draws_changed_mirror_counts(tmp_path, changes, rows):
    print(f"layout: draw with {changes}", flush=True)
    folder = copy_layout(tmp_path, changes)
    result = draw(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / LAYOUT).stat().st_size > 0
    assert len(re.findall(r"^  mirror row \d+:", result.stdout, re.M)) == rows


# rows drawn unit by unit, read back from the GDS

GATE_READER = """
import json
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
top.flatten(True)


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def box(shape):
    b = shape.bbox()
    return [round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top)]


diff, poly, nwell = region(65, 20), region(66, 20), region(64, 20)
gates = diff & poly
result = {"gates": [], "nwells": [box(p) for p in nwell.each()]}
for kind, selected in (("pfet", gates.interacting(nwell)), ("nfet", gates.not_interacting(nwell))):
    for polygon in selected.each():
        result["gates"].append([kind, *box(polygon)])
print(json.dumps(result))
"""


def read_layout(gds):
    """Return the gates (type, x1, y1, x2, y2 in um) and n-well boxes of a flattened GDS."""
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    if not Path(python).exists():
        pytest.fail(f"KLayout's Python not found at {python}")
    result = subprocess.run([python, "-c", GATE_READER, str(gds)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def gate_counts(layout):
    """Count gates by type and size along x and y; a row device's x size is its L."""
    counts = {}
    for kind, x1, y1, x2, y2 in layout["gates"]:
        key = (kind, round(x2 - x1, 3), round(y2 - y1, 3))
        counts[key] = counts.get(key, 0) + 1
    return counts


@pytest.fixture(scope="module")
def today(tmp_path_factory):
    print("layout: draw today's table", flush=True)
    folder = copy_layout(tmp_path_factory.mktemp("today"), {})
    result = draw(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("changes, key, added", [
    ({"XMPL": {"units": 2}}, ("pfet", 8.0, 2.0), 1),
    ({"XMPB": {"units": 2}}, ("pfet", 8.0, 2.0), 1),
    ({"XMC": {"units": 2}}, ("nfet", 1.0, 8.0), 1),
    ({"XMX": {"units": 2}}, ("nfet", 1.0, 8.0), 1),
    ({"XMC": {"units": 6}}, ("nfet", 1.0, 8.0), 5),
    ({"XMV": {"units": 12}}, ("pfet", 20.0, 0.25), 2),
])
def test_generator_draws_each_unit_of_the_rows(today, tmp_path, changes, key, added):
    print(f"layout: draw with {changes}, gates read from the GDS", flush=True)
    folder = copy_layout(tmp_path, changes)
    result = draw(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    before = gate_counts(read_layout(today / LAYOUT))
    after = gate_counts(read_layout(folder / LAYOUT))
    assert before.get(key, 0) > 0, before
    assert after == {**before, key: before[key] + added}


@pytest.mark.parametrize("changes, message", [
    ({"XMS": {"units": 2}}, "XMS: 2 units, but only the first stage position reaches the vdd tap on m1"),
    ({"XCM": {"units": 2}}, "XCM: 2 units, but the capacitor is drawn as one plate"),
    ({"XMPL": {"units": 3}}, "XMPL 3, XMPD 1, XMPB 1, XMS 1, XMC 1, XMB 1, XMK 1, XMX 1 units: the pFET bias and "
                             "folded stage rows end at 15.99 um, past 13.25 um"),
    ({"XMC": {"units": 7}}, "XMPL 1, XMPD 1, XMPB 1, XMS 1, XMC 7, XMB 1, XMK 1, XMX 1 units: the pFET bias and "
                            "folded stage rows end at 16.11 um, past 13.25 um"),
    ({"XMB": {"units": 40}}, "XMB 40, XMK 1, XMX 1 units: the pFET bias and folded stage rows end at"),
    ({"XMV": {"units": 13}}, "XMV: 13 units, but its n-well reaches down to -41.24 um, less than 0.13 um above "
                             "the stage's p-tap bar at -41.03 um"),
    ({name: {"l": 0.8} for name in ("XM1", "XM2", "XMT", "XMD", "XMR")},
     "the pFET bias and folded stage rows end at 33.03 um, past 7.85 um"),
    ({"XMPL": {"l": 0}}, "XMPL: W and L must be positive numbers, not 2 and 0"),
    ({"XMC": {"l": -1}}, "XMC: W and L must be positive numbers, not 8 and -1"),
    ({"XMPB": {"w": 4}}, "pFET bias devices must share one unit size"),
    ({"XMPB": {"l": 4}}, "pFET bias devices must share one unit size"),
    ({"XMC": {"source": "vdd"}}, "XMC: a vdd terminal must be on the first stage device"),
    ({"XMC": {"gate": "vdd"}}, "XMC: a vdd terminal must be on the first stage device"),
    ({"XMK": {"drain": "vdd"}}, "XMK: a vdd terminal must be on the first stage device"),
    ({"XMC": {"units": 6, "l": 1.03}}, "XMPL 1, XMPD 1, XMPB 1, XMS 1, XMC 6, XMB 1, XMK 1, XMX 1 units: the pFET bias "
                                       "and folded stage rows end at 13.31 um, past 13.25 um"),
    ({"XMV": {"units": 13, "l": 0.23}}, "XMV: 13 units, but its n-well reaches down to -40.98 um, less than 0.13 um "
                                        "above the stage's p-tap bar at -41.03 um"),
])
def test_generator_refuses_before_drawing(tmp_path, changes, message):
    print(f"layout: draw with {changes}", flush=True)
    folder = copy_layout(tmp_path, changes)
    result = draw(folder)
    assert result.returncode != 0
    output = (folder / "build" / "layout" / "ohmic_pair.out").read_text()
    assert message in output, output
    assert "ohmic_pair: creating cell" not in output
    assert not (folder / LAYOUT).exists()


# Each table lies just inside a limit that the case above passes by less than 0.1 um
@pytest.mark.parametrize("changes", [
    {"XMC": {"units": 6, "l": 1.015}},
    {"XMV": {"units": 13, "l": 0.22}},
])
def test_generator_draws_just_inside_the_row_limits(tmp_path, changes):
    print(f"layout: draw with {changes}", flush=True)
    folder = copy_layout(tmp_path, changes)
    result = draw(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / LAYOUT).stat().st_size > 0


def test_generator_refuses_a_device_it_does_not_draw(tmp_path):
    print("layout: draw with a device XMQ that no row holds", flush=True)
    folder = copy_layout(tmp_path, {})
    script = folder / "layout" / "ohmic_pair.tcl"
    text = script.read_text()
    rows = re.findall(r"^ *\{XCM .*\}\n", text, re.M)
    assert len(rows) == 1
    row = rows[0]
    script.write_text(text.replace(row, row + "    {XMQ  nfet 8    1    1  vbn  vbn  nx   vss}\n"))
    result = draw(folder)
    assert result.returncode != 0
    output = (folder / "build" / "layout" / "ohmic_pair.out").read_text()
    assert "XMQ: 1 units in the table, but no part of the layout draws this device" in output, output
    assert "ohmic_pair: creating cell" not in output
    assert not (folder / LAYOUT).exists()


# core and mirror on one centre line

def check_centre_line(folder):
    """Check from the GDS that the core array, its n-well and every mirror row are centred on x = 0."""
    layout = read_layout(folder / LAYOUT)
    grid = 0.005
    core_units = 4
    for name in ("XM1", "XM2", "XMT", "XMD", "XMR"):
        match = re.search(r"^    \{%s\s+pfet\s+\S+\s+\S+\s+(\d+)" % name,
                          (folder / "layout" / "ohmic_pair.tcl").read_text(), re.M)
        assert match, name
        core_units += int(match.group(1))

    # Core gates, 2 um along x and 20 um along y
    core = [gate for gate in layout["gates"] if (round(gate[3] - gate[1], 3), round(gate[4] - gate[2], 3)) == (2, 20)]
    assert len(core) == core_units
    core_x1 = min(gate[1] for gate in core)
    core_x2 = max(gate[3] for gate in core)
    assert abs(core_x1 + core_x2) / 2 <= grid, (core_x1, core_x2)
    columns = sorted({gate[1] for gate in core})
    pitch = min(b - a for a, b in zip(columns, columns[1:]))

    # Core n-well, the one around the origin, hugging the array on both sides
    wells = [well for well in layout["nwells"] if well[0] < 0 < well[2] and well[1] < 0 < well[3]]
    assert len(wells) == 1, layout["nwells"]
    well_x1, _, well_x2, _ = wells[0]
    assert abs(well_x1 + well_x2) / 2 <= grid, (well_x1, well_x2)
    assert 0 < core_x1 - well_x1 < pitch and 0 < well_x2 - core_x2 < pitch, (well_x1, core_x1, core_x2, well_x2)

    # Mirror rows, nFET gates 8 um along x and 2 um along y, grouped by row
    rows = {}
    for kind, x1, y1, x2, y2 in layout["gates"]:
        if kind == "nfet" and (round(x2 - x1, 3), round(y2 - y1, 3)) == (8, 2):
            rows.setdefault(y1, []).append((x1, x2))
    assert len(rows) >= 1
    for y, spans in rows.items():
        centre = (min(x1 for x1, _ in spans) + max(x2 for _, x2 in spans)) / 2
        assert abs(centre) <= grid, (y, centre)
    return len(rows)


def test_core_and_mirror_share_one_centre_line(today):
    print("layout: centre lines of the core and the mirror rows, read from the GDS", flush=True)
    assert check_centre_line(today) == 4


@pytest.mark.parametrize("where, old, new", [
    ("helpers.tcl", "return [expr {-($columns - 1) / 2.0 * $pitch}]", "return [expr {($columns - 1) / 2.0 * $pitch}]"),
    ("helpers.tcl", "return [expr {-($columns - 1) / 2.0 * $pitch}]", "return [expr {-($columns - 1) * $pitch}]"),
    ("helpers.tcl", "set x_first [core_first_x $columns $pitch]", "set x_first [expr {-[core_first_x $columns $pitch]}]"),
    ("helpers.tcl", "set x_first [core_first_x $columns $pitch]", "set x_first [expr {2 * [core_first_x $columns $pitch]}]"),
    ("helpers.tcl", "set x [expr {$x_first + $c * $pitch}]", "set x [expr {$x_first + ($c + 1) * $pitch}]"),
    ("ohmic_pair.tcl", "set x_first [core_first_x $columns $pitch]", "set x_first [expr {-[core_first_x $columns $pitch]}]"),
    ("ohmic_pair.tcl", "set x_first [core_first_x $columns $pitch]", "set x_first [expr {2 * [core_first_x $columns $pitch]}]"),
])
def test_centre_line_check_catches_slips(tmp_path, where, old, new):
    print(f"layout: centre lines with {new!r} in {where}", flush=True)
    folder = copy_layout(tmp_path, {})
    path = folder / "layout" / where
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))
    result = draw(folder)
    with pytest.raises(AssertionError):
        assert result.returncode == 0, result.stdout + result.stderr
        check_centre_line(folder)
