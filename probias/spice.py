"""Batch ngspice runs."""

import os
import re
import subprocess

from probias import ProbiasError

TIMEOUT_S = 300


def run(folder, deck, label):
    """Run one batch deck in its own folder with one thread; return the log text."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environ = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environ,
                                 capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ProbiasError(f"{label}: ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise ProbiasError(f"{label}: ngspice timed out after {TIMEOUT_S} s") from None
    log = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(log)
    if process.returncode != 0 or re.search(r"^\s*(error|fatal)", log, re.I | re.M):
        raise ProbiasError(f"{label}: ngspice failed, see {folder / 'ngspice.log'}")
    return log
