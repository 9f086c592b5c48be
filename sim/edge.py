"""Flatness edge of ohmic_pair."""

import argparse
import csv
import math
import re
import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sim" / "benches"))
from probias import ProbiasError, theory  # noqa: E402
from probias.kit import corner_lines, find_corner, load_corners  # noqa: E402
from probias.spice import CARD, GROUPS, deck_parameters, in_group, net_name, spice_number  # noqa: E402
import linrange  # noqa: E402

EdgeError = ProbiasError
FIGURES = ("tail_ratio", "gm0_over_max_ohmic", "v5_ratio", "v5_ohmic_mv")
STEP = 0.02
CAP = 1.8
FLOOR = 0.5
COLD = -40
COLD_CM = (0.15, 0.4)
WARM = ("tt_27_1v8", "tt_85_1v8", "ss_85_1v8", "ff_85_1v8")
WARM_CM = 0.4
WIDTH = re.compile(r"(?<!\S)(w\s*=\s*)(\S+)", re.I)


# Sink width

def card_spans(lines):
    """Return the line numbers of each card, a '+' line joined to the card above it."""
    spans = []
    for number, line in enumerate(lines):
        if line.startswith("+"):
            if not spans:
                raise EdgeError("continuation line before any card")
            spans[-1].append(number)
        else:
            spans.append([number])
    return spans


def is_sink(card):
    match = CARD.match(card)
    if not match:
        return False
    drain, gate, source = (net_name(net) for net in match.group(2, 3, 4))
    return in_group({"kind": match.group(7).lower(), "gate": gate, "drain": drain, "source": source}, "sink")


def width_fields(line, continued):
    # search a continuation line after its '+', so that '+w=2' reads like '+ w=2'
    offset = 1 if continued else 0
    return [(offset + match.start(2), offset + match.end(2), match.group(2))
            for match in WIDTH.finditer(line[offset:])]


def scale_sink(text, factor):
    """Return the netlist with the W of every sink device times factor, and the count of those devices."""
    if not (math.isfinite(factor) and factor > 0):
        raise EdgeError(f"the width factor must be positive and finite, not {factor}")
    lines = text.splitlines(keepends=True)
    scaled = 0
    for span in card_spans(lines):
        card = " ".join([lines[span[0]].strip()] + [lines[number][1:].strip() for number in span[1:]])
        if not is_sink(card):
            continue
        fields = [(number, *field) for number in span for field in width_fields(lines[number], number != span[0])]
        if len(fields) != 1:
            raise EdgeError(f"sink card with {len(fields)} W fields, not one: {card!r}")
        number, start, end, value = fields[0]
        try:
            width = float(value)
        except ValueError:
            raise EdgeError(f"no readable W on the sink card {card!r}") from None
        if not (math.isfinite(width) and width > 0):
            raise EdgeError(f"no positive W on the sink card {card!r}")
        line = lines[number]
        lines[number] = line[:start] + f"{width * factor:.10g}" + line[end:]
        scaled += 1
    if not scaled:
        kind, gate, drain, source = GROUPS["sink"]
        raise EdgeError(f"no sink device ({kind}fet, gate {gate}, between {drain} and {source}) in the netlist")
    return "".join(lines), scaled


# Steps

def check_figures(values):
    """Return the study's figures of one bench run, each present and a finite number."""
    if not isinstance(values, dict):
        raise EdgeError(f"the bench returned {type(values).__name__}, not figures")
    checked = {}
    for name in FIGURES:
        if name not in values:
            raise EdgeError(f"the bench gave no {name}")
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EdgeError(f"{name} is not a finite number: {value!r}")
        checked[name] = float(value)
    if checked["tail_ratio"] <= 0:
        raise EdgeError(f"tail_ratio is not positive: {checked['tail_ratio']}")
    if not 0 < checked["gm0_over_max_ohmic"] <= 1:
        raise EdgeError(f"gm0_over_max_ohmic is outside 0 to 1: {checked['gm0_over_max_ohmic']}")
    return checked


def holds(values):
    return values["gm0_over_max_ohmic"] >= theory.LEVEL


def factors(start, step, end):
    """Return start, start ± step, ... up to end, rounded so that the folder names repeat."""
    if not (step > 0 and math.isfinite(step)):
        raise EdgeError(f"the step must be positive and finite, not {step}")
    sense = 1 if end >= start else -1
    count = math.floor(abs(end - start) / step + 1e-9)
    return [round(start + sense * number * step, 9) for number in range(count + 1)]


def crossing(held, failed):
    """Return the tail ratio at which G_m(0)/G_m,max crosses the line between a step that holds and one that fails."""
    low, high = held["tail_ratio"], failed["tail_ratio"]
    if high <= low:
        raise EdgeError(f"the tail ratio does not rise with the sink's width: {low:.4f} holds, {high:.4f} fails")
    above, below = held["gm0_over_max_ohmic"], failed["gm0_over_max_ohmic"]
    return low + (above - theory.LEVEL) * (high - low) / (above - below)


def find_edge(measure, start=1.0, step=STEP, cap=CAP, floor=FLOOR):
    """Step the sink's width from start until G_m(0)/G_m,max crosses the line; return the point's figures.

    measure(f) returns the checked figures at width factor f. The walk goes up from
    start while the steps hold and down from start while they fail.
    """
    if not floor < start <= cap:
        raise EdgeError(f"the first factor {start} is not above {floor} and at most {cap}")
    steps = {}

    def run(factor):
        if factor not in steps:
            steps[factor] = measure(factor)
        return steps[factor]

    design = run(1.0)
    first = run(start)
    held = failed = None

    # step up while the steps hold, or down until one holds
    if holds(first):
        held = first
        for factor in factors(start, step, cap)[1:]:
            if not holds(run(factor)):
                failed = steps[factor]
                break
            held = steps[factor]
    else:
        failed = first
        for factor in factors(start, step, floor)[1:]:
            if holds(run(factor)):
                held = steps[factor]
                break
            failed = steps[factor]
        if held is None:
            raise EdgeError(f"no step holds G_m(0)/G_m,max of {theory.LEVEL} down to f = {floor}")

    result = {"design_ratio": design["tail_ratio"], "design_gm0_over_max": design["gm0_over_max_ohmic"],
              "design_v5_ratio": design["v5_ratio"], "design_v5_ohmic_mv": design["v5_ohmic_mv"],
              "held": held["tail_ratio"], "failed": None, "edge": None, "margin_pct": None,
              "steps": dict(sorted(steps.items()))}
    if failed is not None:
        result["failed"] = failed["tail_ratio"]
        result["edge"] = crossing(held, failed)
        result["margin_pct"] = 100 * (result["edge"] / result["design_ratio"] - 1)
    return result


def least_margin(results):
    """Return the key of the least margin among the points with an edge, or None when no point has one."""
    found = [(result["margin_pct"], key) for key, result in results.items() if result["edge"] is not None]
    return min(found)[1] if found else None


# Runs

def header_text(corner, vcm, iref):
    lines = [f"* ohmic_pair flatness edge at {corner['name']}, vcm {vcm:g} V", *corner_lines(corner),
             f".param vcm={vcm:g}"]
    if iref is not None:
        lines.append(f".param iref={iref:g}")
    return "\n".join(lines) + "\n"


def point_name(corner, vcm):
    return f"{corner['name']}_vcm{round(1000 * vcm)}"


def run_point(corner, vcm, netlist_text, out_dir, iref=None, bench=None, stop=None, **walk):
    """Return the edge of one corner and common mode, each step run in its own folder."""
    bench = bench or linrange.run
    name = point_name(corner, vcm)
    header = header_text(corner, vcm, iref)

    # give the bench absolute paths, because its deck includes them from the step's folder
    out_dir = Path(out_dir).resolve()

    def measure(factor):
        if stop is not None and stop.is_set():
            raise EdgeError(f"{name}: stopped after a failure elsewhere")
        folder = out_dir / name / f"f{factor:.3f}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header)
        (folder / "netlist.spice").write_text(scale_sink(netlist_text, factor)[0])
        try:
            values = check_figures(bench(folder / "header.spice", folder / "netlist.spice", folder))
        except (EdgeError, OSError, ValueError, ZeroDivisionError) as error:
            raise EdgeError(f"{name} at f = {factor:.3f}: {error}") from None
        verdict = "holds" if holds(values) else "fails"
        print(f"edge: {name} f {factor:.3f} ratio {values['tail_ratio']:.3f} "
              f"G_m(0)/G_m,max {values['gm0_over_max_ohmic']:.4f} {verdict}", flush=True)
        return values

    return find_edge(measure, **walk)


def study_points(corners):
    """Return (corner, vcm) of every -40 C corner at both common modes, then the warm corners at 0.4 V."""
    cold = [corner for corner in corners if float(corner["temp"]) == COLD]
    if not cold:
        raise EdgeError(f"the specification has no {COLD} C corner")
    points = [(corner, vcm) for corner in cold for vcm in COLD_CM]
    points += [(find_corner(name, corners), WARM_CM) for name in WARM]
    return points


def evaluate(points, netlist_text, out_dir, jobs, iref=None, bench=None, **walk):
    """Return {point name: result} in the order of the points; the first failure stops the study."""
    names = [point_name(corner, vcm) for corner, vcm in points]
    if len(set(names)) != len(names):
        twice = sorted(name for name in set(names) if names.count(name) > 1)
        raise EdgeError(f"a point is listed twice: {', '.join(twice)}")
    stop = threading.Event()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {point_name(corner, vcm): pool.submit(run_point, corner, vcm, netlist_text, out_dir, iref, bench,
                                                        stop, **walk)
                   for corner, vcm in points}
        done, _ = wait(futures.values(), return_when=FIRST_EXCEPTION)
        failures = [future for future in done if future.exception() is not None]
        if failures:
            stop.set()
            for future in futures.values():
                future.cancel()
            raise failures[0].exception()
    results = {}
    for (corner, vcm), (name, future) in zip(points, futures.items()):
        results[name] = dict(future.result(), corner=corner["name"], temp=float(corner["temp"]), vcm=vcm)
    return results


# Report

def bench_iref(deck_path=linrange.DECK):
    """Return the reference current that the bench deck sets by default."""
    if not Path(deck_path).is_file():
        raise EdgeError(f"{deck_path} is not built; run make benches")
    parameters = deck_parameters(Path(deck_path).read_text())
    if "iref" not in parameters:
        raise EdgeError(f"{deck_path} sets no iref")
    return spice_number(parameters["iref"])


def signed(value):
    return f"{value:+.1f}".replace("-", "\u2212")


def celsius(temp):
    return f"{temp:g} °C".replace("-", "\u2212")


def summary(results):
    """Return the lines that give the least margin of the -40 C points and the points without an edge."""
    cold = {name: result for name, result in results.items() if result["temp"] == COLD}
    lines = []
    least = least_margin(cold)
    if least is None:
        lines.append(f"No {celsius(COLD)} point has an edge, none up to its last step.")
    else:
        point = cold[least]
        lines.append(f"The least margin at {celsius(COLD)} is {signed(point['margin_pct'])} % at {point['corner']}, "
                     f"V_CM {point['vcm']:g} V (edge {point['edge']:.3f} against a design ratio of "
                     f"{point['design_ratio']:.3f}).")
    for name, result in results.items():
        if result["edge"] is None:
            lines.append(f"{result['corner']} at V_CM {result['vcm']:g} V holds at every step, "
                         f"none up to {result['held']:.3f}.")
    return lines


def table_row(result):
    if result["edge"] is None:
        failed = edge = margin = f"none up to {result['held']:.3f}"
    else:
        failed, edge = f"{result['failed']:.3f}", f"{result['edge']:.3f}"
        margin = signed(result["margin_pct"])
    return (f"| {result['corner']} | {result['vcm']:g} | {result['design_ratio']:.3f} "
            f"| {result['design_gm0_over_max']:.4f} | {result['design_v5_ohmic_mv']:.1f} "
            f"| {result['design_v5_ratio']:.2f} | {result['held']:.3f} | {failed} | {edge} | {margin} |")


def write_steps(results, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "vcm", "factor", *FIGURES])
        for result in results.values():
            for factor, values in result["steps"].items():
                writer.writerow([result["corner"], f"{result['vcm']:g}", f"{factor:.3f}",
                                 *(f"{values[name]:.6g}" for name in FIGURES)])


def write_report(results, path, netlist, iref, step, cap):
    lines = [
        "<!-- generated by sim/edge.py; do not edit -->",
        "# ohmic_pair flatness edge",
        "",
        f"Made by `make edge` (sim/edge.py) on {date.today().isoformat()}, on the netlist {netlist}, "
        f"iref = {iref * 1e9:g} nA.",
        f"Each point scales the width of every unit of MNB by a factor f, in steps of {step:g} up to f = {cap:g}, "
        "and runs the linrange bench (sim/benches/linrange.py) at each step.",
        f"A step holds while G_m(0)/G_m,max of the ohmic mode is at least {theory.LEVEL:g}.",
        f"The edge is the tail ratio I_b,sat/I_t at which that figure crosses {theory.LEVEL:g}, interpolated "
        "linearly between the last step that holds and the first that fails.",
        "The design ratio is the tail ratio at f = 1, and the margin is the edge over the design ratio, less 1.",
        f"In weak inversion the closed form puts the edge at {theory.flatness_edge():.2f}.",
        "",
        *summary(results),
        "",
        "| Corner | V_CM (V) | Design ratio | G_m(0)/G_m,max at f = 1 | V_5% ohmic at f = 1 (mV) "
        "| V_5% ratio at f = 1 | Last ratio that holds | First ratio that fails | Edge | Margin (%) |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *(table_row(result) for result in results.values()),
        "",
    ]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/extracted/ohmic_pair.spice")
    parser.add_argument("--out", default="build/edge")
    parser.add_argument("--report", default="")
    parser.add_argument("--iref", default="", help="reference current, such as 37.5n; the bench's own by default")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        netlist = Path(args.netlist).resolve()
        if not netlist.is_file():
            raise EdgeError(f"netlist not found: {args.netlist}")
        if args.jobs < 1:
            raise EdgeError(f"--jobs must be at least 1, not {args.jobs}")
        iref = spice_number(args.iref) if args.iref else None
        if iref is not None and not (math.isfinite(iref) and iref > 0):
            raise EdgeError(f"--iref must be positive, not {args.iref}")
        reported_iref = iref if iref is not None else bench_iref()
        points = study_points(load_corners())
        print(f"edge: {len(points)} points on {args.netlist}, iref {reported_iref * 1e9:g} nA, "
              f"{args.jobs} workers", flush=True)
        out_dir = Path(args.out).resolve()
        results = evaluate(points, netlist.read_text(), out_dir, args.jobs, iref)
        write_steps(results, out_dir / "steps.csv")
        for line in summary(results):
            print(f"edge: {line}", flush=True)
        if args.report:
            write_report(results, args.report, args.netlist, reported_iref, STEP, CAP)
            print(f"edge: report written to {args.report}", flush=True)
    except (EdgeError, OSError) as error:
        print(f"edge: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
