"""Design probe runner."""

import argparse
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from probias import ProbiasError  # noqa: E402
from probias.kit import corner_lines, find_corner  # noqa: E402
from probias.spice import deck_text, read_figures, run_ngspice  # noqa: E402

PROBES = {
    "plain_fvf": ("vtop", "vb", "vs", "mr_vsd_mv", "tail_share"),
    "rail_step": ("peak_excursion_mv", "undershoot_ratio", "settle_mv"),
    "startup_ramps": ("settle_us_fast_ramp", "settle_us_slow_ramp", "settle_us_slowest_ramp"),
}


def figures(probe, text):
    return read_figures(text, PROBES[probe])


def run(probe, corner_name, netlist, out_dir):
    """Run one probe at one corner in its own folder; return its figures."""
    if probe not in PROBES:
        raise ProbiasError(f"unknown probe {probe!r}; the probes are {', '.join(PROBES)}")
    corner = find_corner(corner_name)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ProbiasError(f"netlist not found: {netlist}")

    # write the corner lines beside a copy of the netlist
    folder = Path(out_dir) / probe / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, folder / "ohmic_pair.spice")
    (folder / "corner.spice").write_text("\n".join(corner_lines(corner)) + "\n")
    (folder / f"{probe}.spice").write_text(deck_text(ROOT / "sim" / "probes" / f"{probe}.spice"))

    # run and read the figures
    output = run_ngspice(folder, f"{probe}.spice", f"{probe}.out", f"{probe} at {corner_name}")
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
    except (ProbiasError, OSError) as error:
        print(f"probe: error: {error}", file=sys.stderr)
        return 1
    for name in PROBES[args.probe]:
        print(f"  {name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
