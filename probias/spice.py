"""SPICE decks, netlists and batch runs."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from probias import ProbiasError

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT_S = 300
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
            "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*$", re.I)
PARAM_CARD = re.compile(r"^\.param\b", re.I)
ASSIGNMENT = re.compile(r"\s*(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\"[^\"]*\"|[^\s'{\"]+)")
FIGURE = re.compile(r"^(\w+) =(.*)$")
DEVICE = re.compile(r"^X(\w+)\s+(\S+\s+){4}(sky130_fd_pr__[np]fet_01v8)\s+(.*)$", re.I)
CARD = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__([np])fet_01v8)\b(.*)$", re.I)

# device groups: kind, gate net, expected drain, expected source
GROUPS = {
    "replica": ("p", "vcm", "nd", "vtop"),
    "sink": ("n", "iref", "vb", "vss"),
    "pair": ("p", "inp", "outp", "vs"),
    "reference": ("n", "iref", "iref", "vss"),
}

# the rest of the pair's devices, which the prediction sizes from the schematic
CELL_GROUPS = {
    **GROUPS,
    "pair_n": ("p", "inn", "outn", "vs"),
    "tail": ("p", "vb", "vs", "vtop"),
    "diode": ("p", "vb", "vb", "vtop"),
    "fold_sink": ("n", "iref", "nd", "vss"),
    "feed": ("n", "iref", "np", "vss"),
    "mirror_diode": ("p", "vbp", "vbp", "vdd"),
    "fold_source": ("p", "vbp", "ng", "vdd"),
    "fold_bias": ("p", "vbp", "vbn", "vdd"),
    "fold_diode": ("n", "nx", "nx", "vss"),
}


# Numbers and cards

def spice_number(text):
    """Return the value of a .param number such as 75n, 1.5, 2meg or 3pF, as ngspice's .param reader takes it."""
    # Read mil as milli, because ngspice-45's .param reader does; only its device cards take 1mil as 25.4e-6.
    match = NUMBER.match(text.strip())
    if not match:
        raise ProbiasError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def join_continuations(netlist_text):
    """Return the netlist's lines with each '+' continuation joined to its card."""
    cards = []
    for line in netlist_text.splitlines():
        if line.startswith("+"):
            if not cards:
                raise ProbiasError("continuation line before any card")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def param_assignments(card):
    """Return the (name, value) pairs of one .param card."""
    rest = PARAM_CARD.sub("", card.strip(), count=1)
    pairs, position = [], 0
    while rest[position:].strip():
        match = ASSIGNMENT.match(rest, position)
        if not match:
            raise ProbiasError(f"unreadable .param card: {card.strip()!r}")
        pairs.append((match.group(1).lower(), match.group(2)))
        position = match.end()
    if not pairs:
        raise ProbiasError(f"empty .param card: {card.strip()!r}")
    return pairs


def deck_parameters(text):
    """Return {name: value} of the .param lines, the last of each name winning as in ngspice."""
    values = {}
    for line in text.splitlines():
        if PARAM_CARD.match(line.strip()):
            values.update(param_assignments(line))
    return values


# Decks

def expand_root(text):
    """Return deck text with $ROOT, as signoff writes it, replaced by the project's folder."""
    return text.replace("$ROOT", str(ROOT))


def deck_text(path):
    """Return a deck with its includes from the project written in place."""
    lines = []
    for line in expand_root(Path(path).read_text()).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).is_relative_to(ROOT):
            lines += deck_text(words[1]).splitlines()[1:]
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


# Devices by instance name

def check_sizes(sizes, card):
    """Fail unless every size of a device card is a positive, finite number."""
    if not all(math.isfinite(size) and size > 0 for size in sizes):
        raise ProbiasError(f"non-positive size on {card!r}")


def device_widths(netlist_text):
    """Return {instance: (total width, length)} of the MOS devices."""
    devices = {}
    for line in join_continuations(netlist_text):
        match = DEVICE.match(line.strip())
        if not match:
            continue
        fields = dict(re.findall(r"(\w+)\s*=\s*([^\s]+)", match.group(4)))
        try:
            sizes = [float(fields["W"]), float(fields.get("m", 1)), float(fields["L"])]
        except (KeyError, ValueError):
            raise ProbiasError(f"no W, L or m on {line.strip()!r}") from None
        check_sizes(sizes, line.strip())
        devices[match.group(1).upper()] = (sizes[0] * sizes[1], sizes[2])
    return devices


def size_ratio(netlist_text, numerator, denominator):
    """Return the W/L of one device over that of another."""
    devices = device_widths(netlist_text)
    try:
        top, bottom = devices[numerator], devices[denominator]
    except KeyError as missing:
        raise ProbiasError(f"device {missing} not in the netlist") from None
    return (top[0] / top[1]) / (bottom[0] / bottom[1])


def replica_ratio_by_name(netlist_text):
    """Return k, the W/L of the pair device M1 over that of the replica MR."""
    return size_ratio(netlist_text, "M1", "MR")


def sink_ratio_by_name(netlist_text):
    """Return the design I_b,sat over iref, the W/L of MNB over that of the reference diode MN0."""
    return size_ratio(netlist_text, "MNB", "MN0")


# Devices by connection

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
            raise ProbiasError(f"no usable W, L or m on {card!r}") from None
        check_sizes((width, length, count), card)
        drain, gate, source, bulk = (net_name(net) for net in match.group(2, 3, 4, 5))
        devices.append({"name": match.group(1).lower(), "kind": match.group(7).lower(), "drain": drain,
                        "gate": gate, "source": source, "bulk": bulk, "squares": width / length * count,
                        "width": width, "length": length, "count": count, "fingers": fields.get("nf", "1")})
    return devices


def in_group(device, group, groups=GROUPS):
    """Return whether a device of read_devices belongs to a group, with drain and source in either order."""
    kind, gate, drain, source = groups[group]
    return device["kind"] == kind and device["gate"] == gate and {device["drain"], device["source"]} == {drain, source}


def find_group(devices, group, groups=GROUPS):
    """Return the devices of one group, with drain and source in either order."""
    kind, gate, drain, source = groups[group]
    found = [device for device in devices if in_group(device, group, groups)]
    if not found:
        raise ProbiasError(f"no {group} device ({kind}fet, gate {gate}, between {drain} and {source})")
    return found


def squares(devices, group):
    return sum(device["squares"] for device in find_group(devices, group))


def replica_ratio_by_group(devices):
    """Return k, the W/L of one input device over that of the replica, summed over their units."""
    return squares(devices, "pair") / squares(devices, "replica")


def sink_ratio_by_group(devices):
    """Return the design I_b,sat over iref, the W/L of the sink over that of the reference diode."""
    return squares(devices, "sink") / squares(devices, "reference")


def current_vectors(found):
    """Return the ngspice drain-current vectors of the devices."""
    # BSIM4 gives id in the sense of conduction, whichever end the card lists first
    return [f"@m.xdut.{device['name']}.msky130_fd_pr__{device['kind']}fet_01v8[id]" for device in found]


def current_sum(found):
    return " + ".join(current_vectors(found))


# Runs

def run_ngspice(folder, deck, log="ngspice.log", label=""):
    """Run one batch deck in its folder with one thread; return its standard output."""
    folder = Path(folder)
    prefix = f"{label}: " if label else ""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environ = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environ,
                                 capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ProbiasError(f"{prefix}ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise ProbiasError(f"{prefix}ngspice timed out after {TIMEOUT_S} s") from None
    output = process.stdout + process.stderr
    (folder / log).write_text(output)

    # ngspice exits 0 after some failed analyses, so its log is read too
    if process.returncode != 0 or re.search(r"^\s*(error|fatal)", output, re.I | re.M):
        raise ProbiasError(f"{prefix}ngspice failed, see {folder / log}")
    return process.stdout


def read_figures(text, names):
    """Return {name: value} of the expected `name = number` lines, each printed once as a finite number."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in values:
            raise ProbiasError(f"{name} printed twice")
        try:
            values[name] = float(value.strip())
        except ValueError:
            raise ProbiasError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(values[name]):
            raise ProbiasError(f"{name} is not finite: {value!r}")
    missing = [name for name in names if name not in values]
    if missing:
        raise ProbiasError(f"missing figures: {', '.join(missing)}")
    return values


def command_main(label, required, names, run):
    """Run a signoff bench command: check its environment, print its figures or an error."""
    try:
        missing = [name for name in required if not os.environ.get(name)]
        if missing:
            raise ProbiasError(f"not set: {', '.join(missing)}")
        values = run(os.environ)
    except (ProbiasError, OSError, ValueError) as error:
        print(f"{label}: error: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {values[name]:.6g}")
    return 0
