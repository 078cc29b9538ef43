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


def quiet_corner(found):
    """Corner of the quiet line's low-pass and the node that it feeds."""
    nodes, model, parameters = found["XRquiet"]
    cap_nodes, cap_model, cap_parameters = found["XCquiet"]
    if model != "rppd" or cap_model != "cap_cmim":
        raise ValueError("the quiet filter is not rppd and cap_cmim")
    gate = nodes[1]
    if gate not in cap_nodes:
        raise ValueError("the quiet capacitor is not on the filtered node")
    corner = 1 / (2 * math.pi * rppd_resistance(parameters) * cmim_capacitance(cap_parameters))
    return gate, corner


# KNOWN ANSWERS

def test_rppd_and_cmim_sizes():
    assert rppd_resistance({"w": "0.5u", "l": "20u"}) == pytest.approx(10.4e3)
    assert rppd_resistance({"w": "0.5u", "l": "20u", "b": "1"}) == pytest.approx(20.8e3)
    assert cmim_capacitance({"w": "10u", "l": "20u"}) == pytest.approx(0.3e-12)


def test_garbled_lines_fail():
    with pytest.raises(ValueError):
        devices("XRbad ; nothing here")
    with pytest.raises(ValueError):
        devices("* a comment alone")
    with pytest.raises(ValueError):
        microns("20")
    with pytest.raises(KeyError):
        quiet_corner(devices("XRother a b gnd rppd w=0.5u l=20u"))


def test_capacitor_elsewhere_fails():
    text = "XRquiet quiet quiet_gate gnd rppd w=0.5u l=38.6u b=1\nXCquiet quiet gnd cap_cmim w=63u l=63u\n"
    with pytest.raises(ValueError):
        quiet_corner(devices(text))


# THE BLOCK

def test_vco_mirror_and_vbias_sinks_sit_behind_the_filter():
    found = devices(BLOCK.read_text())
    gate, corner = quiet_corner(found)
    assert 0.4e6 < corner < 1.0e6
    assert found["XMdrop"][0][1] == gate
    assert found["XMquiet_sink"][0][1] == gate
    mirror = found["XMquiet_sink"][0][0]
    assert found["XMquiet_mirror"][0][:2] == [mirror, mirror]
    output = found["XMout1"][0]
    assert output[0] == "ibias_vco" and output[1] == mirror


def test_other_outputs_stay_on_the_core_gate():
    found = devices(BLOCK.read_text())
    for name in ("XMout2", "XMout3", "XMrefsrc", "XMquiet_feed"):
        assert found[name][0][1] == "pg"
