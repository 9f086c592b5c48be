"""SPICE numbers and device cards."""

import re
import shutil
from pathlib import Path

import pytest

from probias import ProbiasError, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spice"
PARAM = re.compile(r"^\.param\s+(\w+)=(\S+)$", re.I)


# Scale factors

@pytest.mark.parametrize("text, value", [
    ("1t", 1e12), ("1T", 1e12), ("1g", 1e9), ("1G", 1e9), ("1meg", 1e6), ("1MEG", 1e6), ("1Meg", 1e6),
    ("1k", 1e3), ("1K", 1e3), ("1m", 1e-3), ("1M", 1e-3),
    ("1u", 1e-6), ("1U", 1e-6), ("1n", 1e-9), ("1N", 1e-9), ("1p", 1e-12), ("1P", 1e-12),
    ("1f", 1e-15), ("1F", 1e-15), ("1a", 1e-18), ("1A", 1e-18),
])
def test_each_scale_factor(text, value):
    assert spice.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, value", [
    ("3pF", 3e-12), ("2F", 2e-15), ("4mV", 4e-3), ("5megohm", 5e6), ("3ms", 3e-3),
    ("7x", 7.0), ("1.5e-3k", 1.5), ("1e3meg", 1e9), ("10uA", 10e-6), ("1e", 1.0),
])
def test_unit_letters_and_exponents(text, value):
    assert spice.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, value", [
    ("1mega", 1e6), ("1MEGA", 1e6), ("1mil", 1e-3), ("1MIL", 1e-3), ("2mils", 2e-3), ("1milli", 1e-3),
    ("1mi", 1e-3), ("1me", 1e-3), ("1mg", 1e-3),
])
def test_meg_wins_over_m_and_mil_reads_as_m(text, value):
    assert spice.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, value", [
    ("75n", 75e-9), ("1.5", 1.5), ("-3.2e-3", -3.2e-3), ("+.5k", 500.0), ("5.", 5.0), (" 0.3 ", 0.3),
])
def test_plain_numbers(text, value):
    assert spice.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", " ", "k5", "1.2.3", "--1", "1k5", "meg", "e3", ".", "1 k", "1e3.5", "0x10"])
def test_text_that_is_not_a_number_fails(text):
    with pytest.raises(ProbiasError, match="not a number"):
        spice.spice_number(text)


# Against ngspice

def test_scale_factors_against_ngspice(tmp_path):
    print("spice: each .param scale factor of tests/cases/spice/suffixes.spice against ngspice", flush=True)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found")
    deck = CASES / "suffixes.spice"
    written = {}
    for line in deck.read_text().splitlines():
        match = PARAM.match(line.strip())
        if match:
            written[match.group(1)] = match.group(2)
    assert len(written) > 30

    # run one thread in a folder of its own
    shutil.copy(deck, tmp_path / deck.name)
    printed = spice.read_figures(spice.run_ngspice(tmp_path, deck.name, "suffixes.log", "spice"), list(written))
    wrong = {name: (text, spice.spice_number(text), printed[name]) for name, text in written.items()
             if spice.spice_number(text) != pytest.approx(printed[name], rel=1e-9, abs=0)}
    assert not wrong, f"read, ngspice: {wrong}"


# Device cards by connection

CARD = "X1 nd vcm vtop vtop sky130_fd_pr__pfet_01v8 w=20 l=2 m={count}\n"


def test_positive_multiplier_reads():
    assert spice.read_devices(CARD.format(count=4))[0]["squares"] == pytest.approx(40.0)


@pytest.mark.parametrize("card", [
    CARD.format(count=0), CARD.format(count=-1), CARD.format(count="-0.5"),
    CARD.format(count=1).replace("w=20", "w=0"), CARD.format(count=1).replace("l=2", "l=-2"),
])
def test_non_positive_size_fails(card):
    print(f"spice: {card.strip()}", flush=True)
    with pytest.raises(ProbiasError, match="non-positive size"):
        spice.read_devices(card)


def test_multiplier_that_is_not_a_number_fails():
    with pytest.raises(ProbiasError, match="non-positive size"):
        spice.read_devices(CARD.format(count="nan"))


@pytest.mark.parametrize("card", [
    CARD.format(count="inf"), CARD.format(count=1).replace("w=20", "w=inf"),
    CARD.format(count=1).replace("l=2", "l=inf"),
])
def test_infinite_size_fails(card):
    print(f"spice: {card.strip()}", flush=True)
    with pytest.raises(ProbiasError, match="non-positive size"):
        spice.read_devices(card)


# Device cards by instance name

BY_NAME = ("XM1 outp inp vs vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m=16\n"
           "XMR nd vcm vtop vtop sky130_fd_pr__pfet_01v8 L=2 W=20 nf=1 m={count}\n")


@pytest.mark.parametrize("count", [0, -1, "nan"])
def test_non_positive_size_by_name_fails(count):
    with pytest.raises(ProbiasError, match="non-positive"):
        spice.replica_ratio_by_name(BY_NAME.format(count=count))


@pytest.mark.parametrize("field, value", [
    ("W", "0"), ("W", "-20"), ("W", "inf"), ("L", "0"), ("L", "-2"), ("L", "nan"), ("L", "inf"),
])
def test_bad_width_or_length_by_name_fails(field, value):
    card = BY_NAME.format(count=8).replace({"W": "W=20", "L": "L=2"}[field], f"{field}={value}")
    print(f"spice: XM1 and XMR with {field}={value}", flush=True)
    with pytest.raises(ProbiasError, match="non-positive size"):
        spice.device_widths(card)
