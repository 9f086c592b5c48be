"""Device tables from ngspice sweeps."""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from probias import ProbiasError
from probias.fit import BOLTZMANN_OVER_CHARGE
from probias.spice import run_ngspice

SIGN = {"n": 1, "p": -1}
CURRENT_FLOOR = 1e-18


# Sweep decks

def unit_card(kind, width, length, drain="d", gate="g", source="s"):
    """Return the card of one single-finger unit with the bulk at ground and the kit's diffusion sizes."""
    diffusion = 0.29
    sizes = (f"W={width:g} L={length:g} nf=1 ad={width * diffusion:g} as={width * diffusion:g} "
             f"pd={2 * (width + diffusion):g} ps={2 * (width + diffusion):g} m=1")
    return f"XM {drain} {gate} {source} 0 sky130_fd_pr__{kind}fet_01v8 {sizes}"


def steps(low, high, step):
    """Return the points of an ngspice sweep from low to high."""
    count = int(round((high - low) / step)) + 1
    if count < 4:
        raise ProbiasError(f"a table from {low:g} V to {high:g} V has fewer than four points")
    return low + step * np.arange(count)


def sweep_deck(title, header, card, sources, sweep, name, sign, terminal):
    return "\n".join([
        f"* {title}",
        f".include {header}",
        *sources,
        card,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        sweep,
        # channel current, positive for both kinds, at the source or the drain
        f"let id = {'-' if sign < 0 else ''}i(vs)" if terminal == "source" else f"let id = {'-' if sign > 0 else ''}i(vd)",
        f"wrdata {name}.txt id",
        ".endc",
        ".end",
        "",
    ])


def read_grid(path, inner, outer, sign):
    """Return currents as an array [outer, inner] from a nested sweep, checking the inner scale block by block."""
    path = Path(path)
    if not path.is_file():
        raise ProbiasError(f"no table file {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["v-sweep", "id"]:
        raise ProbiasError(f"{path.name}: header is not v-sweep id")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise ProbiasError(f"{path.name}: a line is not numeric") from None
    if data.ndim != 2 or data.shape != (len(inner) * len(outer), 2):
        raise ProbiasError(f"{path.name}: {len(lines) - 1} lines, not {len(inner)} by {len(outer)} points")
    scale = sign * data[:, 0].reshape(len(outer), len(inner))
    if np.max(np.abs(scale - inner[None, :])) > 1e-6:
        raise ProbiasError(f"{path.name}: the inner sweep does not follow the table's grid")
    current = data[:, 1].reshape(len(outer), len(inner))
    if not np.all(np.isfinite(current)):
        raise ProbiasError(f"{path.name}: a current is not finite")
    return current


def trim(gates, current, name):
    """Return the gates and currents from the lowest gate above which every current exceeds CURRENT_FLOOR."""
    low = np.flatnonzero(np.any(current <= CURRENT_FLOOR, axis=0))
    first = int(low[-1]) + 1 if low.size else 0
    if len(gates) - first < 4:
        raise ProbiasError(f"table {name}: fewer than four gate voltages carry more than {CURRENT_FLOOR:g} A")
    return gates[first:], current[:, first:]


# Tables

def look_up(table, gate, other, name):
    """Return the gate, the other voltage and the table's values, all in one broadcast shape."""
    gate, other = np.broadcast_arrays(np.asarray(gate, float), np.asarray(other, float))
    try:
        values = table(np.column_stack([other.ravel(), gate.ravel()]))
    except ValueError:
        raise ProbiasError(f"a bias lies outside the table: gate {gate.min():.4g} V to {gate.max():.4g} V, "
                           f"{name} {other.min():.4g} V to {other.max():.4g} V") from None
    return gate, other, values.reshape(gate.shape)


class DrainTable:
    """I_D of one unit with its source at the bulk, over gate and drain voltage magnitudes.

    The table holds ln(I_D / (1 - e^(-V_D/U_T))), which stays smooth down to the
    smallest drain voltage, and interpolates it with cubic splines.
    """

    def __init__(self, gates, drains, current, ut):
        self.ut = ut
        self.gates, self.drains = gates, drains
        smooth = np.log(current / (1 - np.exp(-drains / ut))[:, None])
        self.table = RegularGridInterpolator((drains, gates), smooth, method="cubic")

    def __call__(self, gate, drain):
        gate, drain, values = look_up(self.table, gate, drain, "drain")
        return np.exp(values) * (1 - np.exp(-drain / self.ut))

    def gate_for(self, current, drain=None):
        """Return the gate voltage at which the unit carries a current; drain None is a diode."""
        low, high = float(self.gates[0]), float(self.gates[-1])
        if drain is not None:
            drain = float(drain)

        def gap(gate):
            return math.log(float(self(gate, gate if drain is None else drain)) / current)
        top = high if drain is not None else min(high, float(self.drains[-1]))
        bottom = max(low, float(self.drains[0])) if drain is None else low
        if not current > 0 or gap(bottom) > 0 or gap(top) < 0:
            raise ProbiasError(f"no gate voltage in the table carries {current:.4g} A")
        return bisect(gap, bottom, top)


class SourceTable:
    """I_D of one unit with its drain at a fixed voltage, over gate and source voltage magnitudes from the bulk.

    The current is read at the drain, so the lifted source's junction leakage,
    which is far below the pair's currents, is left out.
    """

    def __init__(self, gates, sources, current):
        self.gates, self.sources = gates, sources
        self.table = RegularGridInterpolator((sources, gates), np.log(current), method="cubic")

    def __call__(self, gate, source):
        return np.exp(look_up(self.table, gate, source, "source")[2])


def bisect(function, low, high, tolerance=1e-9):
    """Return the root of a rising function between low and high."""
    for _ in range(200):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
        if high - low < tolerance:
            return (low + high) / 2
    raise ProbiasError("the bisection did not converge")


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (float(temp_c) + 273.15)


def sweep_line(sign, gates, outer_name, outer):
    return (f"dc vg {sign * gates[0]:.9g} {sign * gates[-1]:.9g} {sign * (gates[1] - gates[0]):.9g} "
            f"{outer_name} {sign * outer[0]:.9g} {sign * outer[-1]:.9g} {sign * (outer[1] - outer[0]):.9g}")


def drain_table(folder, header, kind, width, length, temp_c, name, gates, drains):
    """Sweep one unit over gate and drain grids (low, high, step) with its source at the bulk; return its DrainTable."""
    sign = SIGN[kind]
    gates, drains = steps(*gates), steps(*drains)
    if drains[0] <= 0:
        raise ProbiasError(f"table {name}: the drain grid must start above 0 V")
    deck = sweep_deck(f"probias table {name}: {kind}fet_01v8 W={width:g} L={length:g}, source at the bulk",
                      header, unit_card(kind, width, length), ["vg g 0 0", "vd d 0 0", "vs s 0 0"],
                      sweep_line(sign, gates, "vd", drains), name, sign, "source")
    gates, current = trim(gates, run_table(folder, name, deck, gates, drains, sign), name)
    return DrainTable(gates, drains, current, thermal_voltage(temp_c))


def source_table(folder, header, kind, width, length, drain, name, gates, sources):
    """Sweep one unit over gate and source-lift grids (low, high, step) with its drain fixed; return its SourceTable."""
    sign = SIGN[kind]
    gates, sources = steps(*gates), steps(*sources)
    deck = sweep_deck(f"probias table {name}: {kind}fet_01v8 W={width:g} L={length:g}, drain at {drain:.6g} V",
                      header, unit_card(kind, width, length), ["vg g 0 0", f"vd d 0 {sign * drain:.9g}", "vs s 0 0"],
                      sweep_line(sign, gates, "vs", sources), name, sign, "drain")
    gates, current = trim(gates, run_table(folder, name, deck, gates, sources, sign), name)
    return SourceTable(gates, sources, current)


def run_table(folder, name, deck, inner, outer, sign):
    folder = Path(folder)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    (folder / f"{name}.spice").write_text(deck)
    run_ngspice(folder, f"{name}.spice", f"{name}.log", f"table {name}")
    return read_grid(folder / f"{name}.txt", inner, outer, sign)
