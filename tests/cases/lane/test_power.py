#!/usr/bin/env python3
"""Known answers for the lane's supply meters and its power by block."""
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from sim import lane_power  # noqa: E402

CELLS = """\
.subckt rx_bias iref vbn vdd vss params: sigvt=25m
.ends rx_bias
.subckt rx_tia inp inn outp outn vbn vdd vss sigvt=25m
.ends rx_tia
.subckt rx_idac b1 b0 ioutp ioutn vbn vdd vss params: sigvt=25m unit=1 lower=1
.ends rx_idac
.subckt rx_clkdiv ck rstn ck5 vdd vss params: sigvt=25m
.ends rx_clkdiv
"""

SLICE = """\
* a made-up slice
.subckt rx_slice inp inn iref code1 code0 ck rstn ck5 vdd vss
* bias
xbias iref vbn vdd vss rx_bias
xtia inp inn tiap tian vbn vdd vss rx_tia
xdac_one code1 code0 tiap tian vbn vdd vss rx_idac unit=5 lower=7
xdac_two code1 code0 tian tiap vbn vdd vss rx_idac unit=1 lower=3
xdiv ck rstn ck5 vdd vss rx_clkdiv
Cw1 vbn vss {0.15f*wire_load}
.ends rx_slice
"""


def raises(call, *args):
    try:
        call(*args)
    except lane_power.PowerError:
        return
    raise AssertionError(f"{call.__name__} accepted a bad input")


def test_ports():
    ports = lane_power.subcircuit_ports(CELLS)
    assert ports["rx_bias"] == ["iref", "vbn", "vdd", "vss"]
    assert ports["rx_tia"] == ["inp", "inn", "outp", "outn", "vbn", "vdd", "vss"]
    assert ports["rx_idac"] == ["b1", "b0", "ioutp", "ioutn", "vbn", "vdd", "vss"]


def test_every_instance_rewired():
    ports = lane_power.subcircuit_ports(CELLS)
    text, meters = lane_power.metered_slice(SLICE, ports)
    assert meters == {"xbias": "rx_bias", "xtia": "rx_tia", "xdac_one": "rx_idac", "xdac_two": "rx_idac",
                      "xdiv": "rx_clkdiv"}
    lines = text.splitlines()
    assert "xbias iref vbn vdd_xbias vss rx_bias" in lines
    assert "xdac_two code1 code0 tian tiap vbn vdd_xdac_two vss rx_idac unit=1 lower=3" in lines
    assert "xdiv ck rstn ck5 vdd_xdiv vss rx_clkdiv" in lines
    for instance in meters:
        assert f"vsupply_{instance} vdd vdd_{instance} 0" in lines, instance
    # the meters sit inside the subcircuit, and every other line is unchanged
    assert lines.index(".ends rx_slice") > lines.index("vsupply_xdiv vdd vdd_xdiv 0")
    assert "Cw1 vbn vss {0.15f*wire_load}" in lines and "* bias" in lines
    assert len(lines) == len(SLICE.splitlines()) + 1 + len(meters)
    assert lane_power.meter_vector("xtia") == "i(v.xslice.vsupply_xtia)"


def test_unmatched_instances_fail():
    ports = lane_power.subcircuit_ports(CELLS)
    # a supply pin on another net, an unknown subcircuit, a pin missing, no subcircuit at all
    for bad in ("xtia inp inn tiap tian vbn vddx vss rx_tia", "xtia inp inn tiap tian vbn vdd vss rx_tia2",
                "xtia inp inn tiap tian vdd vss rx_tia"):
        raises(lane_power.metered_slice, SLICE.replace("xtia inp inn tiap tian vbn vdd vss rx_tia", bad), ports)
    raises(lane_power.metered_slice, SLICE.replace("rx_slice", "rx_other"), ports)
    raises(lane_power.metered_slice, SLICE.replace("xdiv ck rstn", "+ xdiv ck rstn"), ports)
    # a net of the new name already in the slice
    raises(lane_power.metered_slice, SLICE.replace("Cw1 vbn", "Cw1 vdd_xtia"), ports)


def test_changed_lines_fail():
    ports = lane_power.subcircuit_ports(CELLS)
    text, meters = lane_power.metered_slice(SLICE, ports)
    lane_power.check_metered(SLICE, text, ports, meters)
    changed = [
        text.replace("Cw1 vbn vss {0.15f*wire_load}", "Cw1 vbn vss {0.3f*wire_load}"),
        text.replace("xbias iref vbn vdd_xbias vss", "xbias iref vbn vdd vss"),
        text.replace("xbias iref vbn vdd_xbias vss", "xbias iref vbn2 vdd_xbias vss"),
        text.replace("xtia inp inn tiap tian vbn vdd_xtia", "xtia inp inn tiap tian vbn vdd_xbias"),
        text.replace("vsupply_xdiv vdd vdd_xdiv 0\n", ""),
        text.replace("vsupply_xdiv vdd vdd_xdiv 0", "vsupply_xdiv vdd vdd_xdiv 0.1"),
        text.replace("* a made-up slice\n", ""),
        text.replace(".ends rx_slice", "R1 vdd vss 1k\n.ends rx_slice"),
    ]
    for bad in changed:
        assert bad != text
        raises(lane_power.check_metered, SLICE, bad, ports, meters)


def test_groups():
    meters = {"xbias": "rx_bias", "xdac_one": "rx_idac", "xdac_two": "rx_idac", "xtia": "rx_tia"}
    powers = {"xbias": 1e-4, "xdac_one": 2e-4, "xdac_two": 3e-4, "xtia": 4e-3}
    groups = lane_power.group_powers(powers, meters)
    assert list(groups) == ["bias", "tia", "dacs"]
    assert abs(groups["dacs"] - 5e-4) < 1e-12 and abs(groups["tia"] - 4e-3) < 1e-12
    raises(lane_power.group_powers, {"xbias": 1e-4}, meters)
    raises(lane_power.groups_of, {"xfoo": "rx_foo"})


def test_sum():
    groups = {"bias": 1e-3, "tia": 4e-3, "dacs": 5e-3}
    # 10 mW against 10 mW, and within 0.5 % on either side
    lane_power.check_sum(groups, 10e-3)
    lane_power.check_sum(groups, 10.049e-3)
    lane_power.check_sum(groups, 9.951e-3)
    # 1 % apart either way, a block left out, twice the total, no total
    for total in (10.1e-3, 9.9e-3, 20e-3, 5e-3, 0.0, -10e-3):
        raises(lane_power.check_sum, groups, total)
    raises(lane_power.check_sum, {"bias": 1e-3, "tia": 4e-3}, 10e-3)


if __name__ == "__main__":
    for name, test in list(globals().items()):
        if name.startswith("test_"):
            test()
    print("test_power: all passed")
