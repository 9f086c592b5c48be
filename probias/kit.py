"""Kit models and specification corners."""

import math
import os
import tomllib
from pathlib import Path

from probias import ProbiasError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ohmic_amp.limits.toml"
CORNER_KEYS = ("name", "process", "temp", "vdd")
PASSIVES = {None: "nom", "high": "high", "low": "low"}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


def model_library(environ=os.environ):
    """Return the kit's combined model library, which must exist."""
    root = environ.get("PDK_ROOT")
    kit = environ.get("PDK")
    if not root or not kit:
        raise ProbiasError("PDK_ROOT and PDK must be set")
    library = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise ProbiasError(f"kit {kit}: model library not found: {library}")
    return library


def read_table(path, key, what):
    """Return the entries under one key of the specification's TOML file."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle).get(key, [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ProbiasError(f"cannot read the {what} of {path}: {error}") from None


def load_corners(path=LIMITS):
    """Return the specification's corners, each with a name, process, temperature and supply."""
    corners = read_table(path, "corner", "corners")
    if not corners:
        raise ProbiasError(f"no corners in {path}")
    names = set()
    for corner in corners:
        missing = [key for key in CORNER_KEYS if key not in corner]
        if missing:
            raise ProbiasError(f"corner {corner.get('name', '?')}: missing {', '.join(missing)}")
        try:
            temp, vdd = float(corner["temp"]), float(corner["vdd"])
        except (TypeError, ValueError):
            raise ProbiasError(f"corner {corner['name']}: temperature and supply must be numbers") from None
        if not (-60 <= temp <= 150 and 0 < vdd <= 2.0):
            raise ProbiasError(f"corner {corner['name']}: {temp:g} C or {vdd:g} V is outside the kit's range")
        if corner["name"] in names:
            raise ProbiasError(f"corner {corner['name']} listed twice")
        names.add(corner["name"])
    return corners


def spec_limit(row, key, path=LIMITS):
    """Return one bound ("min" or "max") of a [[spec]] row of the specification."""
    rows = read_table(path, "spec", "rows")
    if not isinstance(rows, list):
        raise ProbiasError(f"the spec entries of {path} are not a list of rows")
    found = [entry for entry in rows if isinstance(entry, dict) and entry.get("name") == row]
    if len(found) != 1:
        raise ProbiasError(f"{path} has {len(found)} rows named {row}, not one")
    value = found[0].get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ProbiasError(f"row {row} of {path} has no numeric {key}")
    return float(value)


def find_corner(name, corners=None):
    """Return the [[corner]] entry of one name, or fail on a name the table lacks."""
    for corner in corners if corners is not None else load_corners():
        if corner["name"] == name:
            return corner
    raise ProbiasError(f"unknown corner: {name}")


def corner_lines(corner, environ=os.environ):
    """Return the model, temperature and supply lines of one [[corner]], passives included."""
    kit = model_library(environ).parent
    process = corner["process"]
    try:
        res, cap = PASSIVES[corner.get("res")], PASSIVES[corner.get("cap")]
    except KeyError:
        raise ProbiasError(f"corner {corner['name']}: res and cap must be high, low or left out") from None
    if (res == "nom") != (cap == "nom"):
        raise ProbiasError(f"corner {corner['name']}: the kit skews res and cap only together")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", *(f"continuous/{name}.spice" for name in MODEL_FILES),
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    absent = [name for name in files if not (kit / name).is_file()]
    if absent:
        raise ProbiasError(f"corner {corner['name']}: not in the kit: {', '.join(absent)}")
    switches = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")
    return [*(f".param {switch}" for switch in switches), *(f".include {kit / name}" for name in files),
            f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
