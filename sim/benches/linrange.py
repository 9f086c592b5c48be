"""Linear-range bench of ohmic_pair in both tail modes."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from probias import ProbiasError as BenchError  # noqa: E402
from probias.kit import LIMITS, spec_limit  # noqa: E402
from probias.curves import transconductance, v5, zero_index  # noqa: E402
from probias.spice import (PARAM_CARD, command_main, current_vectors, deck_parameters, find_group,  # noqa: E402
                           join_continuations, param_assignments, read_devices, replica_ratio_by_group,
                           run_ngspice)

DECK = ROOT / "build" / "benches" / "linrange.spice"
SCHEMATIC_REPLICA = "@m.xdut.xmr.msky130_fd_pr__pfet_01v8[id]"
MODES = ("ohmic", "saturated")
COLUMNS = ("v-sweep", "i_out", "vtop", "i_replica")
MIN_POINTS = 21
SPAN = 0.4
FIGURES = ("v5_ratio", "v5_ohmic_mv", "v5_saturated_mv", "vl_ohmic_mv", "vl_saturated_mv", "vl_ratio", "ibsat_na",
           "gm0_ohmic_ns", "gm0_saturated_ns", "gm0_over_max_ohmic", "gm0_over_max_saturated",
           "vtop_ohmic", "vtop_saturated", "replica_drift_pct", "it_na", "tail_ratio", "v5_holds")


# Sweep files

def read_sweep(path):
    """Return {column: [values]} from a wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no sweep file {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise BenchError(f"{path.name}: header is not {' '.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise BenchError(f"{path.name}: line {number} has {len(fields)} fields")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path.name}: line {number} is not finite")
        rows.append(row)
    if len(rows) < MIN_POINTS:
        raise BenchError(f"{path.name}: {len(rows)} points, fewer than {MIN_POINTS}")
    sweep = {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}
    x = sweep["v-sweep"]
    if any(b <= a for a, b in zip(x, x[1:])):
        raise BenchError(f"{path.name}: the sweep does not rise")

    # check both ends against +/-SPAN within half the widest step
    half_step = max(b - a for a, b in zip(x, x[1:])) / 2 * (1 + 1e-6)
    for end, target in ((x[0], -SPAN), (x[-1], SPAN)):
        if abs(end - target) > half_step:
            raise BenchError(f"{path.name}: the sweep ends at {end:.4g} V, not at {target:+g} V")
    return sweep


# Measurements

def half_swing(current):
    """Return half the output swing between the sweep's ends."""
    return (current[-1] - current[0]) / 2


def drift(values):
    """Return (largest - least) / mean of a positive quantity."""
    mean = sum(values) / len(values)
    if min(values) <= 0:
        raise BenchError("the replica current is not positive over the sweep")
    return (max(values) - min(values)) / mean


def measure(sweep):
    """Return the figures of one tail mode."""
    x, current = sweep["v-sweep"], sweep["i_out"]
    gm = transconductance(x, current)
    start = zero_index(x)
    if gm[start] <= 0:
        raise BenchError("G_m(0) is not positive")
    linear_range = v5(x, gm)
    return {
        "v5": linear_range,
        "half_swing": half_swing(current),
        "gm0": gm[start],
        "gm0_over_max": gm[start] / max(gm),
        "vtop": sweep["vtop"][start],
        "replica": sweep["i_replica"][start],
        "drift": drift(sweep["i_replica"]),
    }


def figures(ohmic, saturated, k):
    """Return the printed figures from the two modes' measurements.

    I_b,sat is half the output swing of the saturated mode, whose tail saturates
    over the whole sweep; V_L of each mode is I_b,sat / G_m(0). I_t is k times
    the replica current of the saturated run at zero input.
    """
    if saturated["v5"] <= 0:
        raise BenchError("V_5% of the saturated mode is zero")
    ibsat = saturated["half_swing"]
    if ibsat <= 0:
        raise BenchError("the saturated mode's output swing is not positive")
    if not k > 0:
        raise BenchError(f"the pair over replica size ratio is {k}, not positive")
    tail = k * saturated["replica"]
    vl_ohmic, vl_saturated = ibsat / ohmic["gm0"], ibsat / saturated["gm0"]
    return {
        "v5_ratio": ohmic["v5"] / saturated["v5"],
        "v5_ohmic_mv": 1e3 * ohmic["v5"],
        "v5_saturated_mv": 1e3 * saturated["v5"],
        "vl_ohmic_mv": 1e3 * vl_ohmic,
        "vl_saturated_mv": 1e3 * vl_saturated,
        "vl_ratio": vl_ohmic / vl_saturated,
        "ibsat_na": 1e9 * ibsat,
        "gm0_ohmic_ns": 1e9 * ohmic["gm0"],
        "gm0_saturated_ns": 1e9 * saturated["gm0"],
        "gm0_over_max_ohmic": ohmic["gm0_over_max"],
        "gm0_over_max_saturated": saturated["gm0_over_max"],
        "vtop_ohmic": ohmic["vtop"],
        "vtop_saturated": saturated["vtop"],
        "replica_drift_pct": 100 * max(ohmic["drift"], saturated["drift"]),
        "it_na": 1e9 * tail,
        "tail_ratio": ibsat / tail,
    }


def v5_holds(ratio, least):
    """Return 1.0 when the V_5% ratio meets the specification's least value, else 0.0."""
    if not (math.isfinite(ratio) and math.isfinite(least)):
        raise BenchError(f"cannot compare a V_5% ratio of {ratio} with {least}")
    return 1.0 if ratio >= least else 0.0


# Deck

def header_parameters(header_text):
    return set(deck_parameters("\n".join(join_continuations(header_text))))


def replica_lines(line, tokens):
    """Return the line with the schematic's replica current replaced by the netlist's devices."""
    stripped = line.strip().lower()
    if stripped.startswith("save "):
        return line.replace(SCHEMATIC_REPLICA, " ".join(tokens)), "save"
    if re.match(r"^let\s+i_replica\s*=", stripped):
        return line.replace(SCHEMATIC_REPLICA, " + ".join(tokens)), "let"
    raise BenchError(f"the replica current stands in an unexpected line: {line.strip()!r}")


def build_deck(header, netlist, devices, deck_text):
    """Return the bench deck: header, netlist and the converted testbench with the netlist's replica."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the converted deck has no title line")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise BenchError("the converted deck has no .end")
    tokens = current_vectors(find_group(devices, "replica"))
    supplied = header_parameters(Path(header).read_text())
    body, kinds = [], []
    for number, line in enumerate(lines[1:], start=2):
        if line.startswith("+") and PARAM_CARD.match(lines[number - 2].strip()):
            raise BenchError(f"line {number} continues a .param card")

        # keep a default only where the header does not set the parameter
        if PARAM_CARD.match(line.strip()):
            kept = [f"{name}={value}" for name, value in param_assignments(line) if name not in supplied]
            if kept:
                body.append(".param " + " ".join(kept))
            continue
        if SCHEMATIC_REPLICA in line:
            line, kind = replica_lines(line, tokens)
            kinds.append(kind)
        body.append(line)
    if "save" not in kinds or "let" not in kinds:
        raise BenchError("the converted deck neither saves nor sums the replica current")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run(header, netlist, folder, deck_path=DECK, limits=LIMITS):
    folder = Path(folder)
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise BenchError(f"{deck_path} is not built; run make all")
    devices = read_devices(Path(netlist).read_text())
    for mode in MODES:
        (folder / f"linrange_{mode}.txt").unlink(missing_ok=True)
    (folder / "linrange.spice").write_text(build_deck(header, netlist, devices, deck_path.read_text()))
    run_ngspice(folder, "linrange.spice", "linrange.log", "linrange")
    ohmic, saturated = (measure(read_sweep(folder / f"linrange_{mode}.txt")) for mode in MODES)
    values = figures(ohmic, saturated, replica_ratio_by_group(devices))

    # 0/1 figure of the yield row, against the specification's own v5_ratio bound
    values["v5_holds"] = v5_holds(values["v5_ratio"], spec_limit("v5_ratio", "min", limits))
    return values


def main():
    required = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    return command_main("linrange", required, FIGURES, lambda env: run(
        env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]))


if __name__ == "__main__":
    sys.exit(main())
