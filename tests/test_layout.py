"""Layout helper library and the pair's generator."""

import itertools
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


def tcl(script):
    """Run a Tcl script after the helper library; return (ok, output)."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh not found")
    source = f"source {{{HELPERS}}}\n{script}\n"
    result = subprocess.run(["tclsh"], input=source, capture_output=True, text=True, timeout=60)
    return result.returncode == 0, result.stdout + result.stderr


def tcl_error(script):
    wrapped = f"if {{[catch {{{script}}} message]}} {{puts \"error: $message\"}} else {{puts ok}}"
    ok, output = tcl(wrapped)
    assert ok, output
    return output.strip()


def roles_text(roles):
    return " ".join(f"{role} {{{name} {units}}}" for role, (name, units) in roles.items())


def plan(roles, per_row=6):
    """Return the mirror plan as a list of (left, pairs, right)."""
    ok, output = tcl(f"foreach row [mirror_plan {{{roles_text(roles)}}} {per_row}] {{\n"
                     "    puts \"[dict get $row left]|[dict get $row pairs]|[dict get $row right]\"\n}")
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
    ({name: {"l": 0.8} for name in ("XM1", "XM2", "XMT", "XMD", "XMR")}, "core gate length too short"),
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
