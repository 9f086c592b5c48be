"""Kit models and specification corners."""

import os
import tomllib
from pathlib import Path

from probias import ProbiasError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ohmic_amp.limits.toml"
CORNER_KEYS = ("name", "process", "temp", "vdd")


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


def load_corners(path=LIMITS):
    """Return the specification's corners, each with a name, process, temperature and supply."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ProbiasError(f"cannot read the corners of {path}: {error}") from None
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
