#!/usr/bin/env python3
"""Driver stimulus for the lane: PRBS7 and the PWL pattern that bench/sources.sp's tx_driver plays."""
import argparse
import sys

UI = 50e-12
EDGE_2080 = 15e-12
# We hold zero through the operating point and the first LEAD_UI, because the AC coupling stores
# whatever the driver holds there.
LEAD_UI = 4
PREAMBLE_UI = 16
# The balanced preamble ends in 11, so the six zeros that open PRBS7 from seed 0x7F stay six.
PREAMBLE_UNIT = (0, 0, 1, 1)
PRBS7_SEED = 0x7F


def prbs7(n, seed=PRBS7_SEED):
    """n bits of PRBS7, x^7 + x^6 + 1 (Fibonacci LFSR, period 127).

    Each step the new bit, bit6 xor bit5, is shifted in at the bottom and output. seed is the 7-bit
    start state and must be nonzero. A bad n or seed raises ValueError.
    """
    n = int(n)
    if n < 0:
        raise ValueError("prbs7: n must be >= 0")
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("prbs7: the seed must be nonzero")
    bits = []
    for _ in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def preamble(n_ui, unit=PREAMBLE_UNIT):
    """DC-balanced preamble: the unit pattern repeated to n_ui bits (n_ui a multiple of its length)."""
    if n_ui % len(unit) or sum(unit) * 2 != len(unit):
        raise ValueError("preamble: n_ui must be a multiple of a balanced unit")
    return [unit[i % len(unit)] for i in range(n_ui)]


def ramp_time(edge_2080):
    """0-100 % time of a linear edge whose 20-80 % time is edge_2080."""
    return edge_2080 / 0.6


def pwl_points(levels, ui=UI, edge_2080=EDGE_2080, t_start=0.0):
    """(time, value) corners of a PWL that is 0 before t_start, then plays levels[k] over
    [t_start + k*ui, t_start + (k+1)*ui) with linear edges centred on the boundaries, and holds the
    last level."""
    tr = ramp_time(edge_2080)
    if not 0 < tr < ui:
        raise ValueError("pwl_points: the 0-100 % edge must be shorter than a UI")
    pts = [(0.0, 0.0)]
    old = 0.0
    for k, lev in enumerate(levels):
        lev = float(lev)
        if lev != old:
            tb = t_start + k * ui
            if tb - tr / 2 <= pts[-1][0]:
                raise ValueError("pwl_points: no room for the first edge after t = 0")
            pts.append((tb - tr / 2, old))
            pts.append((tb + tr / 2, lev))
            old = lev
    return pts


def pwl_text(points, per_line=6):
    """PWL arguments as SPICE text with continuation lines; times in ps."""
    words = ["%.7gp %.6g" % (t * 1e12, v) for t, v in points]
    lines = []
    for i in range(0, len(words), per_line):
        lines.append("+ " + " ".join(words[i:i + per_line]))
    return "\n".join(lines)


def write_stimulus(path, prbs_bits, preamble_ui=PREAMBLE_UI, ui=UI, edge_2080=EDGE_2080,
                   lead_ui=LEAD_UI, seed=PRBS7_SEED, bits_path=None):
    """Write the tx_pattern include to path and the PRBS7 bits sent to bits_path (default path + '.bits').

    sym is the normalised symbol: +1 for a one, -1 for a zero, 0 at rest. Returns dict(bits, t_first,
    preamble, ui, lead_ui, path, bits_path), t_first being the first PRBS bit's start at the driver in s.
    """
    if lead_ui < 1:
        raise ValueError("write_stimulus: lead_ui must be >= 1 (zero through the operating point)")
    bits = prbs7(prbs_bits, seed)
    pre = preamble(preamble_ui)
    symbols = [0] * lead_ui + [1 if b else -1 for b in pre] + [1 if b else -1 for b in bits]
    pts = pwl_points(symbols, ui, edge_2080, t_start=0.0)
    t_first = (lead_ui + preamble_ui) * ui

    # pattern include
    head = ("* tx_pattern: written by sim/stimulus.py (regenerate with "
            "python3 -m sim.stimulus --bits %d --out FILE)\n"
            "* symbol 0 for %d UI, preamble %s x%d, then PRBS7 x^7+x^6+1 seed 0x%02X, %d bits; "
            "UI %g ps, edges %g ps 20-80 %%; first PRBS bit at %.6g ps\n"
            % (prbs_bits, lead_ui, "".join(map(str, PREAMBLE_UNIT)),
               preamble_ui // len(PREAMBLE_UNIT), seed, prbs_bits, ui * 1e12, edge_2080 * 1e12,
               t_first * 1e12))
    text = (head + ".subckt tx_pattern sym gnd\nVsym sym gnd pwl(\n" + pwl_text(pts)
            + "\n+ )\n.ends tx_pattern\n")
    with open(path, "w") as fh:
        fh.write(text)

    # bits file
    if bits_path is None:
        bits_path = path + ".bits"
    with open(bits_path, "w") as fh:
        fh.write("# PRBS7 x^7+x^6+1 seed 0x%02X; t_first_s = %.9e; ui_s = %.9e\n"
                 % (seed, t_first, ui))
        fh.write("".join(map(str, bits)) + "\n")
    return dict(bits=bits, t_first=t_first, preamble=pre, ui=ui, lead_ui=lead_ui,
                path=path, bits_path=bits_path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--bits", type=int, required=True, help="number of PRBS7 bits")
    ap.add_argument("--out", required=True, help="SPICE include to write (defines tx_pattern)")
    ap.add_argument("--preamble-ui", type=int, default=PREAMBLE_UI)
    ap.add_argument("--seed", type=lambda s: int(s, 0), default=PRBS7_SEED)
    args = ap.parse_args(argv)
    r = write_stimulus(args.out, args.bits, preamble_ui=args.preamble_ui, seed=args.seed)
    print("t_first_ps = %.6g" % (r["t_first"] * 1e12))
    print("prbs_bits = %d" % len(r["bits"]))
    print("bits_file = %s" % r["bits_path"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
