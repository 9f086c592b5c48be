"""Design probe runner."""

import argparse
import math
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "sim"))
from op import OpError, corner_lines, deck_text, find_corner, run_ngspice  # noqa: E402

PROBES = {
    "plain_fvf": ("vtop", "vb", "vs", "mr_vsd_mv", "tail_share"),
    "rail_step": ("peak_excursion_mv", "undershoot_ratio", "settle_mv"),
    "startup_ramps": ("settle_us_fast_ramp", "settle_us_slow_ramp", "settle_us_slowest_ramp"),
}
FIGURE = re.compile(r"^([a-z_]+) =(.*)$")


def figures(probe, text):
    """Return {name: value} of the probe's expected figures, each printed once as a finite number."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in PROBES[probe]:
            continue
        name, value = match.groups()
        if name in values:
            raise OpError(f"{name} printed twice")
        try:
            values[name] = float(value.strip())
        except ValueError:
            raise OpError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(values[name]):
            raise OpError(f"{name} is not finite: {value!r}")
    missing = [name for name in PROBES[probe] if name not in values]
    if missing:
        raise OpError(f"{probe} printed no {', '.join(missing)}")
    return values


def run(probe, corner_name, netlist, out_dir):
    """Run one probe at one corner in its own folder; return its figures."""
    if probe not in PROBES:
        raise OpError(f"unknown probe {probe!r}; the probes are {', '.join(PROBES)}")
    corner = find_corner(corner_name)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise OpError(f"netlist not found: {netlist}")

    # write the corner lines beside a copy of the netlist
    folder = Path(out_dir) / probe / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, folder / "ohmic_pair.spice")
    (folder / "corner.spice").write_text("\n".join(corner_lines(corner)) + "\n")
    (folder / f"{probe}.spice").write_text(deck_text(ROOT / "sim" / "probes" / f"{probe}.spice"))

    # run and read the figures
    output = run_ngspice(folder, f"{probe}.spice", f"{probe}.out", f"{probe} at {corner_name}: ")
    return figures(probe, output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("probe")
    parser.add_argument("corner")
    parser.add_argument("netlist")
    parser.add_argument("--out", default="build/probes")
    args = parser.parse_args(argv)
    print(f"probe: {args.probe} at {args.corner}", flush=True)
    try:
        values = run(args.probe, args.corner, args.netlist, args.out)
    except (OpError, OSError) as error:
        print(f"probe: error: {error}", file=sys.stderr)
        return 1
    for name in PROBES[args.probe]:
        print(f"  {name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
