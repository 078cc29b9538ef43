import math
import re
from pathlib import Path

import pytest

BLOCK = Path(__file__).resolve().parents[1] / "blocks" / "bias.sp"

RPPD_SHEET = 260.0       # Ohm per square
CMIM_DENSITY = 1.5e-15   # F per um2


def devices(text):
    """Instance name to (nodes, model, parameters) for every X line of a subcircuit text."""
    found = {}
    for line in text.splitlines():
        fields = line.split(";")[0].split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        words = [field for field in fields[1:] if "=" not in field]
        if len(words) < 2:
            raise ValueError(f"unreadable device line: {line!r}")
        found[fields[0]] = (words[:-1], words[-1], parameters)
    if not found:
        raise ValueError("no devices in the text")
    return found


def microns(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    if match is None:
        raise ValueError(f"not a length in um: {value!r}")
    return float(match.group(1))


def rppd_resistance(parameters):
    squares = (int(parameters.get("b", "0")) + 1) * microns(parameters["l"]) / microns(parameters["w"])
    return squares * RPPD_SHEET


def cmim_capacitance(parameters):
    return microns(parameters["w"]) * microns(parameters["l"]) * CMIM_DENSITY


def filter_corner(found, resistor, capacitor):
    """Corner of an rppd and cap_cmim low-pass, and the node that it filters."""
    nodes, model, parameters = found[resistor]
    cap_nodes, cap_model, cap_parameters = found[capacitor]
    if model != "rppd" or cap_model != "cap_cmim":
        raise ValueError(f"{resistor} and {capacitor} are not rppd and cap_cmim")
    node = nodes[1]
    if node not in cap_nodes[:2]:
        raise ValueError(f"{capacitor} is not on the filtered node {node}")
    corner = 1 / (2 * math.pi * rppd_resistance(parameters) * cmim_capacitance(cap_parameters))
    return node, corner


def bypass(found, resistor):
    """The MOS device across a resistor, drain and source in either order, and its gate."""
    ends = set(found[resistor][0][:2])
    across = [(name, nodes[1]) for name, (nodes, model, _) in found.items()
              if "mos" in model and {nodes[0], nodes[2]} == ends]
    if len(across) != 1:
        raise ValueError(f"{len(across)} devices across {resistor}")
    return across[0]


def trip_time(found):
    """RC time at which the timer node reaches half of its supply."""
    resistance = rppd_resistance(found["XRtime"][2])
    return resistance * cmim_capacitance(found["XCtime"][2]) * math.log(2)


FILTERS = [("XRquiet", "XCquiet"), ("XRhold", "XChold"), ("XRref_filter", "XCref")]


# KNOWN ANSWERS

def test_rppd_and_cmim_sizes():
    assert rppd_resistance({"w": "0.5u", "l": "20u"}) == pytest.approx(10.4e3)
    assert rppd_resistance({"w": "0.5u", "l": "20u", "b": "1"}) == pytest.approx(20.8e3)
    assert cmim_capacitance({"w": "10u", "l": "20u"}) * 1e15 == pytest.approx(300.0)


def test_filter_corner_and_bypass():
    text = ("XRf in out gnd rppd w=0.5u l=50u b=1\nXCf out gnd cap_cmim w=40u l=50u\n"
            "XMf out fast in gnd sg13_lv_nmos w=2u l=0.13u\n")
    found = devices(text)
    node, corner = filter_corner(found, "XRf", "XCf")
    assert node == "out"
    assert corner == pytest.approx(1 / (2 * math.pi * 52e3 * 3e-12))
    assert bypass(found, "XRf") == ("XMf", "fast")
    swapped = devices(text.replace("XMf out fast in", "XMf in fast out"))
    assert bypass(swapped, "XRf") == ("XMf", "fast")


def test_trip_time():
    found = devices("XRtime a time gnd rppd w=0.5u l=20u b=9\nXCtime time gnd cap_cmim w=20u l=20u\n")
    assert trip_time(found) * 1e9 == pytest.approx(104e3 * 0.6e-12 * math.log(2) * 1e9)


def test_garbled_lines_fail():
    with pytest.raises(ValueError):
        devices("XRbad ; nothing here")
    with pytest.raises(ValueError):
        devices("* a comment alone")
    with pytest.raises(ValueError):
        microns("20")
    with pytest.raises(KeyError):
        filter_corner(devices("XRother a b gnd rppd w=0.5u l=20u"), "XRquiet", "XCquiet")


def test_capacitor_elsewhere_fails():
    text = "XRquiet quiet quiet_gate gnd rppd w=0.5u l=38.6u b=1\nXCquiet quiet gnd cap_cmim w=63u l=63u\n"
    with pytest.raises(ValueError):
        filter_corner(devices(text), "XRquiet", "XCquiet")


def test_missing_bypass_fails():
    found = devices("XRf in out gnd rppd w=0.5u l=50u\nXMf out fast other gnd sg13_lv_nmos w=2u l=0.13u\n")
    with pytest.raises(ValueError):
        bypass(found, "XRf")


# THE BLOCK

def test_filters_sit_under_the_core_flicker_and_are_bypassed_by_the_timer():
    found = devices(BLOCK.read_text())
    for resistor, capacitor in FILTERS:
        node, corner = filter_corner(found, resistor, capacitor)
        assert corner < 50e3, resistor
        device, gate = bypass(found, resistor)
        assert gate in ("settle", "run"), device
    assert 0.5e-6 < trip_time(found) < 2.0e-6


def test_vco_lines_sit_behind_the_filters():
    found = devices(BLOCK.read_text())
    quiet, _ = filter_corner(found, "XRquiet", "XCquiet")
    hold, _ = filter_corner(found, "XRhold", "XChold")
    reference, _ = filter_corner(found, "XRref_filter", "XCref")
    assert found["XMdrop"][0][1] == quiet
    assert found["XMquiet_sink"][0][1] == quiet
    assert found["XMerrtail"][0][1] == quiet
    assert found["XMerrref"][0][1] == reference
    mirror = found["XMquiet_sink"][0][0]
    assert found["XMquiet_mirror"][0][:2] == [mirror, mirror]
    assert found["XRhold"][0][0] == mirror
    output = found["XMout1"][0]
    assert output[0] == "ibias_vco" and output[1] == hold


def test_other_outputs_stay_on_the_core_gate():
    found = devices(BLOCK.read_text())
    for name in ("XMout2", "XMout3", "XMrefsrc", "XMquiet_feed"):
        assert found[name][0][1] == "pg"
