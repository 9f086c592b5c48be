"""Netlist and layout rules of the build."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = "build/netlist/ohmic_pair.spice"
LAYOUT = "build/layout/ohmic_pair.gds"
BENCH = "build/benches/linrange.spice"
KIT_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
XSCHEM_RC = f"{KIT_ROOT}/nokit/libs.tech/xschem/xschemrc"
MAGIC_RC = f"{KIT_ROOT}/nokit/libs.tech/magic/nokit.magicrc"


def copy_project(folder):
    """Copy what the rules read, so that their rm -f never touches build/."""
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copytree(ROOT / "xschem", folder / "xschem")
    shutil.copytree(ROOT / "layout", folder / "layout")
    (folder / "sim").mkdir()
    shutil.copy(ROOT / "sim" / "cace_deck.py", folder / "sim")
    return folder


def make(folder, target, environment, *variables):
    if shutil.which("make") is None:
        pytest.fail("make not found")
    assert folder.resolve() != ROOT
    return subprocess.run(["make", "-C", str(folder), *variables, target], env=environment,
                          capture_output=True, text=True, timeout=600)


def bare_environment(**extra):
    environment = {name: value for name, value in os.environ.items() if name not in ("PDK", "PDK_ROOT")}
    return dict(environment, **extra)


# unknown kit

@pytest.mark.parametrize("target, message", [
    (NETLIST, f"xschem: no rc file {XSCHEM_RC} for PDK=nokit"),
    (BENCH, f"xschem: no rc file {XSCHEM_RC} for PDK=nokit"),
    (LAYOUT, f"magic: no rc file {MAGIC_RC} for PDK=nokit"),
])
def test_unknown_kit_fails(tmp_path, target, message):
    print(f"build: {target} with PDK=nokit", flush=True)
    folder = copy_project(tmp_path)
    result = make(folder, target, dict(os.environ, PDK="nokit"))
    assert result.returncode != 0
    assert message in result.stdout, result.stdout + result.stderr
    assert not (folder / target).exists()


@pytest.mark.parametrize("target, message", [
    (NETLIST, f"xschem: no rc file {XSCHEM_RC}"),
    (LAYOUT, f"magic: no rc file {MAGIC_RC}"),
])
def test_unknown_kit_fails_on_a_built_target(tmp_path, target, message):
    print(f"build: {target} up to date, with PDK=nokit", flush=True)
    folder = copy_project(tmp_path)
    built = folder / target
    built.parent.mkdir(parents=True)
    built.write_text("built\n")
    result = make(folder, target, dict(os.environ, PDK="nokit"))
    assert result.returncode != 0
    assert message in result.stdout, result.stdout + result.stderr


# default kit

def test_default_kit_goes_to_the_tools(tmp_path):
    print("build: rc files of the default kit", flush=True)
    folder = copy_project(tmp_path)
    environment = bare_environment()
    result = make(folder, NETLIST, environment, "-n")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "--rcfile /opt/pdk/sky130A/libs.tech/xschem/xschemrc" in result.stdout
    result = make(folder, LAYOUT, environment, "-n")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "-rcfile /opt/pdk/sky130A/libs.tech/magic/sky130A.magicrc" in result.stdout


def test_default_kit_is_exported(tmp_path):
    print("build: kit variables in the environment of magic", flush=True)
    folder = copy_project(tmp_path)
    tool = folder / "magic_stand_in"
    tool.write_text('#!/bin/sh\necho "kit: PDK_ROOT=$PDK_ROOT PDK=$PDK"\n')
    tool.chmod(0o755)
    result = make(folder, LAYOUT, bare_environment(MAGIC=str(tool)))
    # the stand-in writes no GDS, so the rule fails after printing its output
    assert result.returncode != 0
    assert "kit: PDK_ROOT=/opt/pdk PDK=sky130A" in result.stdout, result.stdout + result.stderr


# RC rail rows

@pytest.mark.parametrize("status", [0, 1])
def test_rc_keeps_the_log_and_the_status_of_its_run(tmp_path, status):
    print(f"build: make rc with a stand-in signoff that exits {status}", flush=True)
    folder = tmp_path / "project"
    folder.mkdir()
    copy_project(folder)
    tools = tmp_path / "bin"
    tools.mkdir()
    tool = tools / "signoff"
    tool.write_text(f'#!/bin/sh\necho "stand-in: $*"\nexit {status}\n')
    tool.chmod(0o755)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}")

    # a fresh copy has no build folder, and -o all keeps make from drawing the cell
    result = make(folder, "rc", environment, "-o", "all")
    assert (result.returncode == 0) == (status == 0), result.stdout + result.stderr
    log = (folder / "build" / "signoff" / "rc.out").read_text()
    assert "stand-in: sim signoff/ohmic_amp.toml rail -D extraction=rc" in log
