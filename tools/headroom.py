#!/usr/bin/env python3
"""Operating point of the whole slice at a corner: Vds and Vgs of every conducting transistor, as a Markdown table."""
import argparse
import re
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim.corner import Setup  # noqa: E402
from sim.netlist import devices  # noqa: E402
from sim.operating_point import slice_point  # noqa: E402
from sim.spice import SimulationError  # noqa: E402

LEAST_VDS = 0.1
CMOS = {"xclkdiv", "xdes_ev", "xdes_od", "xret"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--temp", type=float, help="override the corner's temperature")
    parser.add_argument("--res-scale", type=float, help="override the corner's res_scale")
    args = parser.parse_args(argv)
    setup = Setup(args.corner, "headroom")

    # header overrides
    if args.temp is not None or args.res_scale is not None:
        text = setup.header.read_text()
        if args.temp is not None:
            text = re.sub(r"(?m)^\.temp .*$", f".temp {args.temp:g}", text)
        if args.res_scale is not None:
            text = re.sub(r"res_scale=[0-9.]+", f"res_scale={args.res_scale:g}", text)
        setup.header.write_text(text)

    # operating point
    codes = {"ctle": 10, "tap": 8, "thr": 20, "trimd": 0, "trime": 0, "rterm": 8, "gain": 0, "chop": 0, "rcal_en": 0}
    every = devices()
    volts = slice_point(setup, codes)
    volts["0"] = 0.0
    nets = sorted({net for _, _, *terminals, _, _ in every for net in terminals})
    if missing := [net for net in nets if net.lower() not in volts]:
        raise SimulationError(f"the operating point printed no voltage for {missing[0]}")

    # table
    header = re.search(r"(?m)^\.temp (.*)$", setup.header.read_text())[1]
    scale = re.search(r"res_scale=([0-9.]+)", setup.header.read_text())[1]
    print(f"Headroom at {setup.corner}, {setup.vdd} V, {header} C, R x{scale}: tap 8, threshold 20, CTLE 10, "
          f"clock source at rest (ckp low), pads open. Written by tools/headroom.py.\n")
    print("| block | device | kind | fins | Vds (V) | Vgs (V) | note |\n|---|---|---|---|---|---|---|")
    tails, flags = [], 0
    # A vbn device under another vbn device is the lower half of a stacked mirror, so we count the
    # pair as one tail.
    stacked = {source for _, _, _, gate, source, _, _ in every if gate == "xslice.vbn" and source != "0"}
    for instance, name, drain, gate, source, kind, fins in every:
        if instance in CMOS:
            continue
        sign = -1 if kind.startswith("pmos") else 1
        vd, vg, vs = (volts[node.lower()] for node in (drain, gate, source))
        if sign * (vd - vs) < 0:
            vd, vs = vs, vd
        vds, vgs = sign * (vd - vs), sign * (vg - vs)
        note = ""
        if gate == "xslice.vbn" and drain in stacked:
            note = "lower half of a stacked mirror"
        elif gate == "xslice.vbn":
            whole = vd if source in stacked else vds
            tails.append(whole)
            note = ("stacked tail, " if source in stacked else "tail, ") + f"{whole:.3f} V to ground"
            if whole < LEAST_VDS:
                note += ", below 0.1 V"
                flags += 1
        elif vgs > 0.2 and vds < LEAST_VDS:
            note = "on below 0.1 V: a switch in triode, or a stack short of headroom"
        print(f"| {instance} | {name} | {kind} | {fins} | {vds:.3f} | {vgs:.3f} | {note} |")
    print(f"\nThe CMOS blocks ({', '.join(sorted(CMOS))}) are left out: their devices sit at the rails.\n")
    print(f"tail_vds_min = {min(tails):.3f}\ntails_below_0v1 = {flags}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as error:
        print(f"headroom failed: {error}", file=sys.stderr)
        sys.exit(1)
