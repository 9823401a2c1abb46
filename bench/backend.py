#!/usr/bin/env python3
"""Back end from the DFE flip-flops to rxd, err and the word register: capture timing at every stage and the err pairing."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import headroom  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402

ROOT = lane.ROOT
UI = lane.UI
WORDS = 3


def tspc_flops(instance):
    """Data and clock nets of each TSPC flop of one block of rx_slice, and its capture edge.

    A flop is the devices N<name>1, N<name>2, ...: the first has the data on its gate, the second
    the clock. A PMOS clock device makes the master transparent while the clock is low, so the flop
    captures on the rising edge; an NMOS one, on the falling edge."""
    devices = {name: (drain, gate, source, kind) for block, name, drain, gate, source, kind, _ in headroom.devices()
               if block == instance}
    flops = []
    for name, (drain, gate, _, _) in devices.items():
        clock = devices.get(name[:-1] + "2")
        if not name.endswith("1") or clock is None or not drain.endswith("_m") or clock[2] != drain:
            continue
        flops.append((f"{instance}.{name[1:-1]}", gate, clock[1], clock[3].startswith("pmos")))
    if not flops:
        raise lane.LaneError(f"found no TSPC flop in {instance}")
    return flops


def main(argv=None):
    sys.stdout.reconfigure(line_buffering=True)  # a run stopped by its time-out still shows how far it got
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    setup = lane.Setup(args.corner, "backend")

    # the pads driven straight by the driver, no backplane; tap and threshold at zero
    pattern = setup.folder / "backend_pattern.sp"
    bits = WORDS * 32 + 32
    sent = stimulus.write_stimulus(str(pattern), bits, preamble_ui=lane.PREAMBLE_UI, ui=UI)
    codes = {"ctle": 0, "tap": 0, "thr": 0, "trimd": 0, "trime": 0}
    flops = tspc_flops("xdes_ev") + tspc_flops("xdes_od") + tspc_flops("xret")
    cml = [("demux_even", "xslice.qdp", "xslice.qdn", False), ("demux_odd", "xslice.qdp", "xslice.qdn", True),
           ("error_demux_even", "xslice.qep", "xslice.qen", False)]
    nets = sorted({net for _, data, clock, _ in flops for net in (data, clock)})
    stop = sent["t_first"] + (bits + 40) * UI
    def circuit(rest):
        """The driver straight on the pads; at rest (the operating point) its pattern stays at zero."""
        return "\n".join([
            f".include {ROOT}/rx/rx_slice.sp", f".include {ROOT}/bench/sources.sp",
            f".include {lane.rest_pattern(setup) if rest else pattern}",
            "Xdrv inp inn 0 tx_driver", "Xpadr inp inn 0 pad_esd", lane.slice_line(),
            lane.sources(setup, codes),
        ])
    lane.front_point(setup, codes, lambda: circuit(True))
    lane.transient(setup, "backend", circuit(False), stop, [
        "wrdata backend_cml.txt v(xslice.qdp,xslice.qdn) v(xslice.qep,xslice.qen) v(xslice.ck10p,xslice.ck10n)",
        "wrdata backend_tspc.txt " + " ".join(f"v({net})" for net in nets),
        f"wrdata lane_digital.txt v(ck625) v(err) {' '.join(f'v(rxd{bit})' for bit in range(16))}",
    ])
    analog = measure.read_wrdata(setup.folder / "backend_cml.txt", ["data", "error", "clock"])
    tspc = measure.read_wrdata(setup.folder / "backend_tspc.txt", nets)
    digital = measure.read_wrdata(setup.folder / "lane_digital.txt", ["ck625", "err"] + [f"rxd{bit}" for bit in range(16)])

    # words against the pattern, and err against word bit ERR_INDEX
    words = lane.replay(setup, lane.events(setup, digital))
    stream = np.concatenate([np.array(sent["preamble"]), np.array(sent["bits"])])
    got = np.array([[(value >> k) & 1 for k in range(32)] for _, value, _ in words])
    offset, errors, compared = measure.word_alignment(got, stream, len(sent["preamble"]), least=WORDS * 32 - 32)
    paired = [(value >> lane.ERR_INDEX) & 1 == flag for index, (_, value, flag) in enumerate(words)
              if offset + 32 * index >= len(sent["preamble"]) and offset + 32 * index + 32 <= len(stream)]

    # capture windows: CML demux masters on the 10 GHz clock, every TSPC flop, and the word register
    start = lane.RESET_RELEASE + 2e-9
    report = {}
    t = analog["time"]
    for name, key, rising in (("demux_even", "data", False), ("demux_odd", "data", True), ("error_demux_even", "error", False)):
        data = measure.transitions(t, analog[key], 0)
        edges = measure.crossings(t, analog["clock"], 0, rising)
        report[name] = measure.capture_window(data[data > start], edges[edges > start])
    level = setup.vdd / 2
    for flop, data, clock, rising in flops:
        d = tspc[data]
        transitions = measure.transitions(tspc["time"], d, level)
        edges = measure.crossings(tspc["time"], tspc[clock], level, rising)
        found = measure.capture_window(transitions[transitions > start], edges[edges > start])
        if found:
            report[flop] = found
    ck = digital["ck625"]
    for bit in range(16):
        d = digital[f"rxd{bit}"]
        transitions = measure.transitions(digital["time"], d, level)
        edges = measure.transitions(digital["time"], ck, level)
        found = measure.capture_window(transitions[transitions > start], edges[edges > start])
        if found:
            report[f"word_rxd{bit}"] = found

    worst_setup = min(report.items(), key=lambda item: item[1][0])
    worst_hold = min(report.items(), key=lambda item: item[1][1])
    for name, (setup_s, hold_s) in report.items():
        print(f"# {name}: set-up {setup_s * 1e12:.1f} ps, hold {hold_s * 1e12:.1f} ps")
    print(f"# worst set-up at {worst_setup[0]}, worst hold at {worst_hold[0]}")
    print(f"backend_errors = {errors}\nbackend_bits = {compared}\nerr_mismatches = {paired.count(False)}\n"
          f"err_words = {len(paired)}\ncaptures = {len(report)}\n"
          f"setup_min_ps = {worst_setup[1][0] * 1e12:.2f}\nhold_min_ps = {worst_hold[1][1] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (lane.LaneError, measure.MeasureError) as error:
        print(f"backend failed: {error}", file=sys.stderr)
        sys.exit(1)
