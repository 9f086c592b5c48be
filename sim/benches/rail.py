"""Rail bench of ohmic_pair with the bias ratio."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "sim"))
from op import OpError as BenchError, command_main, deck_text, join_continuations, run_ngspice  # noqa: E402

FRAME = ROOT / "sim" / "benches" / "rail.spice"
FIGURES = ("mr_vsd_mv", "tail_share", "vtop", "i_replica_na", "i_bsat_na", "i_t_na", "ibsat_over_it")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CARD = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__([np])fet_01v8)\b(.*)$", re.I)

# device groups: kind, gate net, expected drain, expected source
GROUPS = {
    "replica": ("p", "vcm", "nd", "vtop"),
    "sink": ("n", "iref", "vb", "vss"),
    "pair": ("p", "inp", "outp", "vs"),
    "reference": ("n", "iref", "iref", "vss"),
}


def net_name(net):
    # with rc extraction the other pieces of a net are NET__1, NET__2, ...
    return net.lower().split("__")[0]


def read_devices(text):
    """Return the MOS devices of a flat cell netlist."""
    devices = []
    for card in (line.strip() for line in join_continuations(text)):
        match = CARD.match(card)
        if not match:
            continue
        fields = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([^\s]+)", match.group(8))}
        try:
            width = float(fields["w"])
            length = float(fields["l"])
            count = float(fields.get("m", 1))
        except (KeyError, ValueError):
            raise BenchError(f"no usable W, L or m on {card!r}") from None
        if width <= 0 or length <= 0 or count <= 0:
            raise BenchError(f"non-positive size on {card!r}")
        drain, gate, source, bulk = (net_name(net) for net in match.group(2, 3, 4, 5))
        devices.append({"name": match.group(1).lower(), "kind": match.group(7).lower(), "drain": drain,
                        "gate": gate, "source": source, "bulk": bulk, "squares": width / length * count})
    return devices


def find_group(devices, group):
    """Return the devices of one group, with drain and source in either order."""
    kind, gate, drain, source = GROUPS[group]
    found = [device for device in devices if device["kind"] == kind and device["gate"] == gate
             and {device["drain"], device["source"]} == {drain, source}]
    if not found:
        raise BenchError(f"no {group} device ({kind}fet, gate {gate}, between {drain} and {source})")
    return found


def squares(devices, group):
    return sum(device["squares"] for device in find_group(devices, group))


def replica_ratio(devices):
    """Return k, the W/L of one input device over that of the replica."""
    return squares(devices, "pair") / squares(devices, "replica")


def current_vectors(found):
    """Return the ngspice drain-current vectors of the devices."""
    # BSIM4 gives id in the sense of conduction, whichever end the card lists first
    return [f"@m.xdut.{device['name']}.msky130_fd_pr__{device['kind']}fet_01v8[id]" for device in found]


def current_sum(found):
    return " + ".join(current_vectors(found))


def sink_ratio(devices):
    """Return the design I_b,sat over iref, the W/L of the sink over that of the reference diode."""
    return squares(devices, "sink") / squares(devices, "reference")


def control_lines(devices):
    k = replica_ratio(devices)
    return [
        f"let ibsat_design = {sink_ratio(devices):.9g} * @iref[dc]",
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
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            raise BenchError(f"not a number: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"not finite: {line.strip()!r}")
        if match.group(1) in values:
            raise BenchError(f"{match.group(1)} printed twice")
        values[match.group(1)] = number
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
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
