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
NAMES = ("vtop", "vs", "vb", "nd", "ng", "i_tail", "i_replica", "i_bsat", "i_driver", "i_startup")
RATIO_TARGET = 4.0
RATIO_WINDOW = 0.05
DESIGN_VCM_MV = 300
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


def parse_output(text):
    """Return {vcm_mv: {name: value}} from the deck's echo lines."""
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
    for vcm_mv, point in points.items():
        missing = [name for name in NAMES if name not in point]
        if missing:
            raise OpError(f"missing at vcm {vcm_mv} mV: {', '.join(missing)}")
    return points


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


def replica_ratio(netlist_text):
    """Return k, the pair device's W/L over the replica's."""
    devices = device_widths(netlist_text)
    try:
        pair, replica = devices["M1"], devices["MR"]
    except KeyError as missing:
        raise OpError(f"device {missing} not in the netlist") from None
    return (pair[0] / pair[1]) / (replica[0] / replica[1])


def derive(point, k):
    """Add I_t, I_b,sat/I_t, the tail's share and the tail V_SD."""
    result = dict(point)
    if point["i_replica"] <= 0 or point["i_bsat"] <= 0:
        raise OpError("replica or tail bias current is not positive")
    result["i_t"] = k * point["i_replica"]
    result["ratio"] = point["i_bsat"] / result["i_t"]
    result["tail_over_it"] = point["i_tail"] / result["i_t"]
    result["vsd_tail"] = point["vtop"] - point["vs"]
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


def corner_header(corner, netlist):
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    lib = lib / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise OpError(f"model library not found: {lib}")
    return "\n".join([
        f"* ohmic_pair operating point at {corner['name']}",
        f".lib {lib} {corner['process']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".include {netlist}",
        "",
    ])


def run_ngspice(folder, deck, log, label=""):
    """Run one batch deck in its folder with one thread; return its standard output."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise OpError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise OpError(f"{label}ngspice timed out") from None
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


def run_corner(corner, netlist, out_dir):
    run_dir = out_dir / corner["name"]
    run_dir.mkdir(parents=True, exist_ok=True)
    body = DECK.read_text().split("\n", 1)[1]
    (run_dir / "deck.spice").write_text(corner_header(corner, netlist) + body)
    return parse_output(run_ngspice(run_dir, "deck.spice", "run.log", f"{corner['name']}: "))


def evaluate(corners, netlist, out_dir, jobs):
    k = replica_ratio(Path(netlist).read_text())
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner["name"]: pool.submit(run_corner, corner, netlist, out_dir) for corner in corners}
        for name, future in futures.items():
            points = future.result()
            results[name] = {vcm: derive(point, k) for vcm, point in points.items()}
            design = results[name].get(DESIGN_VCM_MV)
            if design is None:
                raise OpError(f"{name}: no point at the design common mode")
            print(f"op: {name} vtop {design['vtop']:.3f} V  ratio {design['ratio']:.2f}", flush=True)
    return k, results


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


def write_report(k, results, path, netlist):
    floors = {name: lowest_common_mode({vcm: p["ratio"] for vcm, p in points.items()})
              for name, points in results.items()}
    lines = [
        "<!-- generated by sim/op.py; do not edit -->",
        "# ohmic_pair operating points",
        "",
        f"Made by `make op` (sim/op.py) on {date.today().isoformat()}, on the schematic netlist {netlist}, iref = 75 nA,",
        f"inputs and vcm at {DESIGN_VCM_MV} mV, drains held at 0 V. k = {k:g}.",
        "The lowest common mode is the lowest grid point (100 mV to 400 mV in 50 mV steps)",
        f"from which I_b,sat/I_t stays within {RATIO_WINDOW:.0%} of {RATIO_TARGET:g} up to 400 mV.",
        "",
        "| Corner | vtop (V) | vs (V) | vb (V) | nd (V) | ng (V) | I_replica (nA) | I_t (nA) | I_b,sat (nA) | I_tail (nA) | I_b,sat/I_t | I_tail/I_t | V_SD(MT) (mV) | I_start-up (pA) | lowest V_CM (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, points in results.items():
        p = points[DESIGN_VCM_MV]
        floor = floors[name]
        lines.append(
            f"| {name} | {p['vtop']:.3f} | {p['vs']:.3f} | {p['vb']:.3f} | {p['nd']:.3f} | {p['ng']:.3f} "
            f"| {p['i_replica'] * 1e9:.2f} | {p['i_t'] * 1e9:.1f} | {p['i_bsat'] * 1e9:.1f} | {p['i_tail'] * 1e9:.1f} "
            f"| {p['ratio']:.3f} | {p['tail_over_it']:.3f} | {p['vsd_tail'] * 1e3:.1f} | {p['i_startup'] * 1e12:.3g} "
            f"| {'none' if floor is None else floor} |")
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
            wanted = args.corners.split(",")
            unknown = set(wanted) - {corner["name"] for corner in corners}
            if unknown:
                raise OpError(f"unknown corner: {', '.join(sorted(unknown))}")
            corners = [corner for corner in corners if corner["name"] in wanted]
        out_dir = Path(args.out).resolve()
        k, results = evaluate(corners, netlist, out_dir, args.jobs)
        write_csv(results, out_dir / "op.csv")
        if args.report:
            floors = write_report(k, results, Path(args.report), args.netlist)
            for name, floor in floors.items():
                print(f"op: {name} lowest common mode {floor} mV", flush=True)
    except OpError as error:
        print(f"op: error: {error}", file=sys.stderr)
        return 1
    print(f"op: {len(results)} corners written to {out_dir / 'op.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
