"""Operating point of ohmic_pair over the corners."""

import argparse
from datetime import date
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ohmic_amp.limits.toml"
DECK = ROOT / "sim" / "ohmic_pair_op.spice"
NAMES = ("vtop", "vs", "vb", "nd", "ng", "vref", "i_tail", "i_replica", "i_bsat", "i_driver", "i_startup",
         "i_supply")
BRANCH_CURRENTS = ("i_tail", "i_replica", "i_bsat", "i_driver", "i_supply")
RATIO_TARGET = 4.0
RATIO_WINDOW = 0.05
TIMEOUT_S = 300
PASSIVES = {None: "nom", "high": "high", "low": "low"}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.I)
PARAM_CARD = re.compile(r"^\.param\b", re.I)
ASSIGNMENT = re.compile(r"\s*(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\"[^\"]*\"|[^\s'{\"]+)")
GRID = re.compile(r"^\s*foreach\s+vcm_mv\s+(.+)$", re.M)
STARTS = re.compile(r"^\s*\w+_vcm\d+")
LINE = re.compile(r"^(\w+)_vcm(\d+) = (\S+)$")
DEVICE = re.compile(r"^X(\w+)\s+(\S+\s+){4}(sky130_fd_pr__[np]fet_01v8)\s+(.*)$", re.I)


class OpError(Exception):
    pass


def load_corners(path=LIMITS):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise OpError(f"no corners in {path}")
    return corners


def find_corner(name, corners=None):
    """Return the [[corner]] entry of one name, or fail on a name the table lacks."""
    for corner in corners if corners is not None else load_corners():
        if corner["name"] == name:
            return corner
    raise OpError(f"unknown corner: {name}")


# Deck conditions

def spice_number(text):
    """Return the value of a SPICE number such as 75n, 1.5 or 2meg."""
    match = NUMBER.match(text.strip())
    if not match:
        raise OpError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def expand_root(text):
    """Return deck text with $ROOT, as signoff writes it, replaced by the project's folder."""
    return text.replace("$ROOT", str(ROOT))


def deck_text(path=DECK):
    """Return a deck with its includes from the project written in place."""
    lines = []
    for line in expand_root(Path(path).read_text()).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).is_relative_to(ROOT):
            lines += deck_text(words[1]).splitlines()[1:]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def param_assignments(card):
    """Return the (name, value) pairs of one .param card."""
    rest = PARAM_CARD.sub("", card.strip(), count=1)
    pairs, position = [], 0
    while rest[position:].strip():
        match = ASSIGNMENT.match(rest, position)
        if not match:
            raise OpError(f"unreadable .param card: {card.strip()!r}")
        pairs.append((match.group(1).lower(), match.group(2)))
        position = match.end()
    if not pairs:
        raise OpError(f"empty .param card: {card.strip()!r}")
    return pairs


def deck_parameters(text):
    """Return {name: value} of the .param lines, the last of each name winning as in ngspice."""
    values = {}
    for line in text.splitlines():
        if PARAM_CARD.match(line.strip()):
            values.update(param_assignments(line))
    return values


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


# Netlist devices

def join_continuations(netlist_text):
    """Return the netlist's lines with each '+' continuation joined to its card."""
    cards = []
    for line in netlist_text.splitlines():
        if line.startswith("+"):
            if not cards:
                raise OpError("continuation line before any card")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def device_widths(netlist_text):
    """Return {instance: (total width, length)} of the MOS devices."""
    devices = {}
    for line in join_continuations(netlist_text):
        match = DEVICE.match(line.strip())
        if not match:
            continue
        fields = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", match.group(4)))
        try:
            width = float(fields["W"]) * float(fields.get("m", 1))
            length = float(fields["L"])
        except (KeyError, ValueError):
            raise OpError(f"no W, L or m on {line.strip()!r}") from None
        devices[match.group(1).upper()] = (width, length)
    return devices


def size_ratio(netlist_text, numerator, denominator):
    """Return the W/L of one device over that of another."""
    devices = device_widths(netlist_text)
    try:
        top, bottom = devices[numerator], devices[denominator]
    except KeyError as missing:
        raise OpError(f"device {missing} not in the netlist") from None
    return (top[0] / top[1]) / (bottom[0] / bottom[1])


def replica_ratio(netlist_text):
    """Return k, the pair device's W/L over the replica's."""
    return size_ratio(netlist_text, "M1", "MR")


def sink_ratio(netlist_text):
    """Return the design I_b,sat over iref, the W/L of MNB over that of the reference diode MN0."""
    return size_ratio(netlist_text, "MNB", "MN0")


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

def corner_lines(corner, environ=os.environ):
    """Return the model, temperature and supply lines of one [[corner]], passives included."""
    kit = Path(environ.get("PDK_ROOT", "/opt/pdk")) / environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not (kit / "sky130.lib.spice").is_file():
        raise OpError(f"model library not found: {kit / 'sky130.lib.spice'}")
    process = corner["process"]
    try:
        res, cap = PASSIVES[corner.get("res")], PASSIVES[corner.get("cap")]
    except KeyError:
        raise OpError(f"corner {corner['name']}: res and cap must be high, low or left out") from None
    if (res == "nom") != (cap == "nom"):
        raise OpError(f"corner {corner['name']}: the kit skews res and cap only together")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", *(f"continuous/{name}.spice" for name in MODEL_FILES),
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    absent = [name for name in files if not (kit / name).is_file()]
    if absent:
        raise OpError(f"corner {corner['name']}: not in the kit: {', '.join(absent)}")
    switches = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")
    return [*(f".param {switch}" for switch in switches), *(f".include {kit / name}" for name in files),
            f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]


def corner_header(corner, netlist):
    return "\n".join([f"* ohmic_pair operating point at {corner['name']}", *corner_lines(corner),
                      f".include {netlist}", ""])


def run_ngspice(folder, deck, log, label=""):
    """Run one batch deck in its folder with one thread; return its standard output."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise OpError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise OpError(f"{label}ngspice timed out after {TIMEOUT_S} s") from None
    output = proc.stdout + proc.stderr
    (folder / log).write_text(output)
    if proc.returncode != 0 or re.search(r"^\s*(error|fatal)", output, re.I | re.M):
        raise OpError(f"{label}ngspice failed, see {folder / log}")
    return proc.stdout


def command_main(label, required, names, run):
    """Run a signoff bench command: check its environment, print its figures or an error."""
    try:
        missing = [name for name in required if not os.environ.get(name)]
        if missing:
            raise OpError(f"not set: {', '.join(missing)}")
        values = run(os.environ)
    except (OpError, OSError, ValueError) as error:
        print(f"{label}: error: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {values[name]:.6g}")
    return 0


def run_corner(corner, netlist, out_dir, text=None):
    """Return the parsed operating points of one corner, every grid point of the deck present."""
    run_dir = out_dir / corner["name"]
    run_dir.mkdir(parents=True, exist_ok=True)
    text = text or deck_text()
    grid = deck_conditions(text)["grid"]
    (run_dir / "deck.spice").write_text(corner_header(corner, netlist) + text.split("\n", 1)[1])
    return parse_output(run_ngspice(run_dir, "deck.spice", "run.log", f"{corner['name']}: "), grid)


def evaluate(corners, netlist, out_dir, jobs):
    k = replica_ratio(Path(netlist).read_text())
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
                                  sink_ratio(netlist.read_text()))
            for name, floor in floors.items():
                print(f"op: {name} lowest common mode {floor} mV", flush=True)
    except OpError as error:
        print(f"op: error: {error}", file=sys.stderr)
        return 1
    print(f"op: {len(results)} corners written to {out_dir / 'op.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
