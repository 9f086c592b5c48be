"""Operating point of ohmic_pair over the corners."""

import argparse
from datetime import date
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from probias import ProbiasError, spice  # noqa: E402
from probias.kit import corner_lines, find_corner, load_corners  # noqa: E402
from probias.spice import (deck_parameters, replica_ratio_by_name, run_ngspice, sink_ratio_by_name,  # noqa: E402
                           spice_number)

OpError = ProbiasError
DECK = ROOT / "sim" / "ohmic_pair_op.spice"
NAMES = ("vtop", "vs", "vb", "nd", "ng", "vref", "i_tail", "i_replica", "i_bsat", "i_driver", "i_startup",
         "i_supply")
BRANCH_CURRENTS = ("i_tail", "i_replica", "i_bsat", "i_driver", "i_supply")
RATIO_TARGET = 4.0
RATIO_WINDOW = 0.05
GRID = re.compile(r"^\s*foreach\s+vcm_mv\s+(.+)$", re.M)
STARTS = re.compile(r"^\s*\w+_vcm\d+")
LINE = re.compile(r"^(\w+)_vcm(\d+) = (\S+)$")


# Deck conditions

def deck_text(path=DECK):
    """Return a deck, by default the operating-point deck, with its includes from the project written in place."""
    return spice.deck_text(path)


def deck_conditions(text):
    """Return the reference current, the design common mode and the common-mode grid of the deck."""
    grids = GRID.findall(text)
    if len(grids) != 1:
        raise OpError("the deck needs exactly one 'foreach vcm_mv' grid")
    try:
        grid = [int(word) for word in grids[0].split()]
    except ValueError:
        raise OpError(f"the common-mode grid is not in whole mV: {grids[0]!r}") from None
    if not grid or grid != sorted(set(grid)):
        raise OpError(f"the common-mode grid does not rise: {grids[0]!r}")
    parameters = deck_parameters(text)
    missing = [name for name in ("vcm", "iref_value") if name not in parameters]
    if missing:
        raise OpError(f"the deck sets no {', '.join(missing)}")
    design_mv = round(1000 * spice_number(parameters["vcm"]))
    if design_mv not in grid:
        raise OpError(f"the design common mode {design_mv} mV is not a grid point")
    return {"iref": spice_number(parameters["iref_value"]), "design_mv": design_mv, "grid": grid}


def parse_output(text, grid):
    """Return {vcm_mv: {name: value}} from the deck's echo lines, one point for each grid point."""
    points = {}
    for line in text.splitlines():
        if not STARTS.match(line):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise OpError(f"unparsed line: {line.strip()!r}")
        name, vcm_mv, value = match.group(1), int(match.group(2)), match.group(3)
        if name not in NAMES:
            raise OpError(f"unknown figure {name!r}")
        if vcm_mv not in grid:
            raise OpError(f"vcm {vcm_mv} mV is not a grid point of the deck")
        try:
            number = float(value)
        except ValueError:
            raise OpError(f"not a number: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise OpError(f"not finite: {line.strip()!r}")
        point = points.setdefault(vcm_mv, {})
        if name in point:
            raise OpError(f"{name} printed twice at vcm {vcm_mv} mV")
        point[name] = number
    if not points:
        raise OpError("no operating point in the output")
    absent = [str(vcm_mv) for vcm_mv in grid if vcm_mv not in points]
    if absent:
        raise OpError(f"no operating point at vcm {', '.join(absent)} mV")
    for vcm_mv, point in points.items():
        missing = [name for name in NAMES if name not in point]
        if missing:
            raise OpError(f"missing at vcm {vcm_mv} mV: {', '.join(missing)}")
    return points


# Figures

def derive(point, k):
    """Add I_t, I_b,sat/I_t, the tail's share and the tail V_SD."""
    result = dict(point)
    dead = [name for name in BRANCH_CURRENTS if point[name] <= 0]
    if dead:
        raise OpError(f"branch current not positive: {', '.join(dead)}")

    # an off start-up device may read zero, never a reversed current
    if point["i_startup"] < 0:
        raise OpError("start-up current is negative")
    result["i_t"] = k * point["i_replica"]
    result["ratio"] = point["i_bsat"] / result["i_t"]
    result["tail_over_it"] = point["i_tail"] / result["i_t"]
    result["vsd_tail"] = point["vtop"] - point["vs"]
    if result["vsd_tail"] <= 0:
        raise OpError("the tail's V_SD is not positive")
    return result


def in_window(ratio):
    return abs(ratio / RATIO_TARGET - 1.0) <= RATIO_WINDOW


def lowest_common_mode(ratios):
    """Lowest vcm (mV) from which every higher grid point holds the ratio window."""
    floor = None
    for vcm_mv in sorted(ratios, reverse=True):
        if not in_window(ratios[vcm_mv]):
            break
        floor = vcm_mv
    return floor


# Runs

def corner_header(corner, netlist):
    return "\n".join([f"* ohmic_pair operating point at {corner['name']}", *corner_lines(corner),
                      f".include {netlist}", ""])


def run_corner(corner, netlist, out_dir, text=None):
    """Return the parsed operating points of one corner, every grid point of the deck present."""
    run_dir = out_dir / corner["name"]
    run_dir.mkdir(parents=True, exist_ok=True)
    text = text or deck_text()
    grid = deck_conditions(text)["grid"]
    (run_dir / "deck.spice").write_text(corner_header(corner, netlist) + text.split("\n", 1)[1])
    return parse_output(run_ngspice(run_dir, "deck.spice", "run.log", corner["name"]), grid)


def evaluate(corners, netlist, out_dir, jobs):
    k = replica_ratio_by_name(Path(netlist).read_text())
    text = deck_text()
    conditions = deck_conditions(text)
    design_mv = conditions["design_mv"]
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner["name"]: pool.submit(run_corner, corner, netlist, out_dir, text) for corner in corners}
        for name, future in futures.items():
            points = future.result()
            results[name] = {vcm: derive(point, k) for vcm, point in points.items()}
            design = results[name][design_mv]
            print(f"op: {name} vtop {design['vtop']:.3f} V  ratio {design['ratio']:.2f}", flush=True)
    return k, results, conditions


def write_csv(results, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fields = ["corner", "vcm_mv", *NAMES, "i_t", "ratio", "tail_over_it", "vsd_tail"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        for corner, points in results.items():
            for vcm_mv in sorted(points):
                point = points[vcm_mv]
                writer.writerow([corner, vcm_mv, *(f"{point[name]:.6g}" for name in fields[2:])])


def write_report(k, results, path, netlist, conditions, sink):
    floors = {name: lowest_common_mode({vcm: p["ratio"] for vcm, p in points.items()})
              for name, points in results.items()}
    grid, design_mv = conditions["grid"], conditions["design_mv"]
    steps = sorted({b - a for a, b in zip(grid, grid[1:])})
    spacing = f"in {steps[0]} mV steps" if len(steps) == 1 else f"at {', '.join(map(str, grid))} mV"
    lines = [
        "<!-- generated by sim/op.py; do not edit -->",
        "# ohmic_pair operating points",
        "",
        f"Made by `make op` (sim/op.py) on {date.today().isoformat()}, on the schematic netlist {netlist}, "
        f"iref = {conditions['iref'] * 1e9:g} nA,",
        f"inputs and vcm at {design_mv} mV, drains held at 0 V. k = {k:g}. The supply current leaves out iref.",
        f"MNB's shortfall is I_b,sat against {sink:g} times iref, the ratio of MNB's W/L to MN0's.",
        f"The lowest common mode is the lowest grid point ({grid[0]} mV to {grid[-1]} mV {spacing})",
        f"from which I_b,sat/I_t stays within {RATIO_WINDOW:.0%} of {RATIO_TARGET:g} up to {grid[-1]} mV.",
        "",
        "| Corner | vtop (V) | vs (V) | vb (V) | nd (V) | ng (V) | vref (V) | I_replica (nA) | I_t (nA) "
        "| I_b,sat (nA) | I_tail (nA) | I_supply (nA) | I_b,sat/I_t | I_tail/I_t | V_SD(MT) (mV) | I_start-up (pA) "
        "| MNB shortfall (%) | lowest V_CM (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, points in results.items():
        p = points[design_mv]
        floor = floors[name]
        lines.append(
            f"| {name} | {p['vtop']:.3f} | {p['vs']:.3f} | {p['vb']:.3f} | {p['nd']:.3f} | {p['ng']:.3f} "
            f"| {p['vref']:.3f} | {p['i_replica'] * 1e9:.2f} | {p['i_t'] * 1e9:.1f} | {p['i_bsat'] * 1e9:.1f} "
            f"| {p['i_tail'] * 1e9:.1f} | {p['i_supply'] * 1e9:.1f} | {p['ratio']:.3f} | {p['tail_over_it']:.3f} "
            f"| {p['vsd_tail'] * 1e3:.1f} | {p['i_startup'] * 1e12:.3g} "
            f"| {100 * (1 - p['i_bsat'] / (sink * conditions['iref'])):.2f} | {'none' if floor is None else floor} |")
    lines.append("")
    path.write_text("\n".join(lines))
    return floors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/netlist/ohmic_pair.spice")
    parser.add_argument("--corners", default="all", help="comma-separated corner names, or all")
    parser.add_argument("--out", default="build/op")
    parser.add_argument("--report", default="")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise OpError(f"netlist not found: {args.netlist}")
        corners = load_corners()
        if args.corners != "all":
            corners = [find_corner(name, corners) for name in args.corners.split(",")]
        out_dir = Path(args.out).resolve()
        k, results, conditions = evaluate(corners, netlist, out_dir, args.jobs)
        write_csv(results, out_dir / "op.csv")
        if args.report:
            floors = write_report(k, results, Path(args.report), args.netlist, conditions,
                                  sink_ratio_by_name(netlist.read_text()))
            for name, floor in floors.items():
                print(f"op: {name} lowest common mode {floor} mV", flush=True)
    except OpError as error:
        print(f"op: error: {error}", file=sys.stderr)
        return 1
    print(f"op: {len(results)} corners written to {out_dir / 'op.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
