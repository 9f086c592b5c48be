"""Rail bench of ohmic_pair with the bias ratio."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from probias import ProbiasError as BenchError  # noqa: E402
from probias.spice import (command_main, current_sum, deck_text, find_group, read_devices,  # noqa: E402
                           read_figures, replica_ratio_by_group, run_ngspice, sink_ratio_by_group)

FRAME = ROOT / "sim" / "benches" / "rail.spice"
FIGURES = ("mr_vsd_mv", "tail_share", "vtop", "i_replica_na", "i_bsat_na", "i_t_na", "ibsat_over_it")


def control_lines(devices):
    k = replica_ratio_by_group(devices)
    return [
        f"let ibsat_design = {sink_ratio_by_group(devices):.9g} * @iref[dc]",
        "let tail_share = (i(voutp) + i(voutn)) / ibsat_design",
        'echo "tail_share = $&tail_share"',
        f"let i_replica = {current_sum(find_group(devices, 'replica'))}",
        f"let i_bsat = {current_sum(find_group(devices, 'sink'))}",
        "let i_replica_na = 1e9 * i_replica",
        "let i_bsat_na = 1e9 * i_bsat",
        f"let i_t_na = {k:.9g} * i_replica_na",
        "let ibsat_over_it = i_bsat_na / i_t_na",
        'echo "i_replica_na = $&i_replica_na"',
        'echo "i_bsat_na = $&i_bsat_na"',
        'echo "i_t_na = $&i_t_na"',
        'echo "ibsat_over_it = $&ibsat_over_it"',
    ]


def build_deck(header, netlist, vcm, frame_text):
    """Return the rail deck with the device-current lines before its .endc."""
    devices = read_devices(Path(netlist).read_text())
    lines = [line.rstrip() for line in frame_text.splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if not lines or not lines[0].startswith("*") or ".endc" not in lines or lines[-1].lower() != ".end":
        raise BenchError("the rail frame needs a title line, a .endc and a closing .end")
    at = lines.index(".endc")
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    deck += lines[1:at] + control_lines(devices) + lines[at:-1]
    deck += [f".param vcm={vcm}", ".end", ""]
    return "\n".join(deck)


def parse_figures(text):
    values = read_figures(text, FIGURES)
    if values["i_replica_na"] <= 0 or values["i_bsat_na"] <= 0:
        raise BenchError("replica or tail bias current is not positive")
    return values


def run(header, netlist, vcm, folder):
    folder = Path(folder)
    deck = folder / "rail_ratio.spice"
    deck.write_text(build_deck(header, netlist, vcm, deck_text(FRAME)))
    return parse_figures(run_ngspice(folder, deck.name, "rail_ratio.log"))


def main():
    required = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VCM")
    return command_main("rail", required, FIGURES, lambda env: run(
        env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VCM"]), env["SIGNOFF_DIR"]))


if __name__ == "__main__":
    sys.exit(main())
