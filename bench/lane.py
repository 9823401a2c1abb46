#!/usr/bin/env python3
"""The lane: block runs at the corner, first-cut codes and phase, then the whole transistor slice with PRBS7."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402
# backend.py and headroom.py reach these through lane
from corner import ROOT, Setup  # noqa: E402,F401
from decks import (CLOCK, ERR_INDEX, LATCH_IN, MASTER, PREAMBLE_UI, RESET_RELEASE, UI, front, quiet_front,  # noqa: E402,F401
                   rest_pattern, signed, slice_line, sources)
from operating_point import SHUNT, front_point, slice_point, transient  # noqa: E402,F401
from spice import SimulationError as LaneError  # noqa: E402


def ctle_code(setup, tap_fs_mv):
    """The boost code whose small-signal pulse at the latch input leaves the widest margin with the tap."""
    pulses = blocks.front_end(setup)
    best = None
    for code, (t, p) in pulses.items():
        cursors = measure.cursors(t, p, UI, before=2, after=8)
        h0, h1 = cursors[0], cursors[1]
        rest = sum(abs(value) for key, value in cursors.items() if key not in (0, 1))
        merit = h0 * 1e3 - abs(h1 * 1e3 - min(max(h1 * 1e3, 0), tap_fs_mv)) - rest * 1e3
        print(f"# code {code}: h0 {h0 * 1e3:.1f} mV, h1 {h1 * 1e3:.1f} mV, other cursors {rest * 1e3:.1f} mV, margin {merit:.1f} mV")
        if best is None or merit > best[1]:
            best = (code, merit)
    return best[0]


# ---- the lane ----

def lane(setup, codes, delay, prbs_bits):
    pattern = setup.folder / "lane_pattern.sp"
    sent = stimulus.write_stimulus(str(pattern), prbs_bits, preamble_ui=PREAMBLE_UI, ui=UI)
    # flight about 22 UI and latency about 20 UI, so the last whole word is loaded well before the end
    stop = sent["t_first"] + (prbs_bits + 60) * UI
    rxd = " ".join(f"v(rxd{bit})" for bit in range(16))
    transient(setup, "lane", "\n".join([front(setup, pattern), sources(setup, codes, delay=delay)]), stop, [
        f"wrdata lane_analog.txt v(inp,inn) v({LATCH_IN[0]},{LATCH_IN[1]}) v({MASTER[0]},{MASTER[1]}) "
        f"v({CLOCK[0]},{CLOCK[1]}) i(vslice)",
        f"wrdata lane_digital.txt v(ck625) v(err) {rxd}",
    ])
    analog = measure.read_wrdata(setup.folder / "lane_analog.txt", ["pad", "latch", "master", "clock", "supply"])
    digital = measure.read_wrdata(setup.folder / "lane_digital.txt", ["ck625", "err"] + [f"rxd{bit}" for bit in range(16)])
    return sent, analog, digital


def events(setup, digital):
    """Edges of ck625, rxd and err at half supply, as the RTL replay reads them."""
    t = digital["time"]
    level = setup.vdd / 2
    changes = []
    for name in ["ck625", "err"] + [f"rxd{bit}" for bit in range(16)]:
        for rising in (True, False):
            for at in measure.crossings(t, digital[name], level, rising):
                changes.append((int(round(at * 1e12)), name, int(rising)))
    changes.sort()
    state = {name: int(digital[name][0] > level) for name in ["ck625", "err"] + [f"rxd{bit}" for bit in range(16)]}
    release = int(round((RESET_RELEASE + 2e-9) * 1e12))
    lines = []
    for at, name, value in changes:
        state[name] = value
        word = sum(state[f"rxd{bit}"] << bit for bit in range(16))
        lines.append(f"{at} {state['ck625']} {word:04x} {state['err']} {int(at >= release)}")
    path = setup.folder / "events.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def replay(setup, path):
    """The final 1:2 and word register in RTL (Verilator) on the captured ck625, rxd and err."""
    build = setup.folder / "verilator"
    binary = build / "Vlane_word_tb"
    if not binary.exists():
        command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-UNUSEDSIGNAL", "-Wno-ZERODLY", "-j", "1",
                   f"-DERR_INDEX={ERR_INDEX}", "--top-module", "lane_word_tb", "-Mdir", str(build),
                   str(ROOT / "rtl/rx_word.sv"), str(ROOT / "tb/lane_word_tb.sv")]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0 or not binary.exists():
            raise LaneError("verilator failed: " + done.stdout[-400:] + done.stderr[-400:])
    done = subprocess.run([str(binary), f"+events={path}"], capture_output=True, text=True)
    if done.returncode != 0:
        raise LaneError("the RTL replay failed: " + done.stdout[-400:] + done.stderr[-400:])
    words = [(int(at) * 1e-12, int(value, 16), int(flag))
             for at, value, flag in re.findall(r"(?m)^word (\d+) ([0-9a-f]{8}) ([01])$", done.stdout)]
    if not words:
        raise LaneError("the RTL replay loaded no word")
    return words


def main(argv=None):
    sys.stdout.reconfigure(line_buffering=True)  # a run stopped by its time-out still shows how far it got
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--bits", type=int, default=160, help="PRBS7 bits sent: five words")
    parser.add_argument("--eye", help="write an eye diagram PNG here")
    args = parser.parse_args(argv)
    setup = Setup(args.corner)
    print(f"lane at {setup.corner}, vdd {setup.vdd} V, in {setup.folder}")

    flip, _ = blocks.flip_flop(setup)
    gain = flip["track_gain"]
    codes = {"ctle": ctle_code(setup, flip["tap_fs_mv"]), "tap": 0, "thr": 0, "trimd": 0, "trime": 0}

    front_point(setup, codes, lambda: quiet_front(setup, codes))

    # phase: put the latch's aperture centre on the pulse's peak
    t, response, t_peak, wave = blocks.pulse(setup, codes, 0.0)
    edges = measure.crossings(wave["time"], wave["clock"])
    edge = edges[np.argmin(np.abs(edges - t_peak))]
    delay = ((t_peak - flip["aperture_center_ps"] * 1e-12 - edge) + UI / 2) % UI - UI / 2
    cursors = measure.sample(t, response, t_peak + UI * np.arange(-1, 4))
    h0, h1 = cursors[1] * 1e3, cursors[2] * 1e3
    tap_code = int(np.clip(round(h1 / (flip["tap_fs_mv"] / 31)), 0, 31))
    thr_code = int(np.clip(round(h0 / (flip["thr_fs_mv"] / 31)), 0, 31))
    codes |= {"tap": tap_code, "thr": thr_code}
    print(f"h0_mv = {h0:.2f}\nh1_mv = {h1:.2f}\nclock_delay_ps = {delay * 1e12:.2f}\n"
          f"tap_code = {tap_code}\nthr_code = {thr_code}\nctle_code = {codes['ctle']}")

    # offsets on the slice itself with cal = 1
    trims, ends = blocks.trim_search(setup, codes | {"tap": 0, "thr": 0}, delay)
    codes |= {"trimd": signed(trims["d"]), "trime": signed(trims["e"])}
    lsb = (flip["trim_pos_mv"] + abs(flip["trim_neg_mv"])) / 62
    print(f"trim_d_code = {trims['d']}\ntrim_e_code = {trims['e']}\n"
          f"offset_d_mv = {trims['d'] * lsb:.2f}\noffset_e_mv = {trims['e'] * lsb:.2f}\n"
          f"trim_end_stops = {int(ends['d']) + int(ends['e'])}")

    # the whole slice with PRBS7
    front_point(setup, codes, lambda: quiet_front(setup, codes))
    sent, analog, digital = lane(setup, codes, delay, args.bits)
    words = replay(setup, events(setup, digital))
    report(setup, sent, analog, words, gain, args.eye)
    return 0


def report(setup, sent, analog, words, gain, eye):
    t = analog["time"]
    bits = np.array(sent["bits"])
    stream = np.concatenate([np.array(sent["preamble"]), bits])
    start = sent["t_first"] - len(sent["preamble"]) * UI

    # pad timing: the flight time that best lines the pad's sign up with the bits sent
    trials = np.arange(0.5e-9, 2.0e-9, 1e-12)
    centres = start + (np.arange(len(stream)) + 0.5) * UI
    inside = centres + trials[-1] < t[-1]
    scores = [np.mean(np.sign(measure.sample(t, analog["pad"], centres[inside] + flight)) == 2 * stream[inside] - 1)
              for flight in trials]
    flight = trials[int(np.argmax(scores))]
    preamble = (t >= start + flight) & (t < sent["t_first"] + flight)
    pad_mean = float(np.mean(analog["pad"][preamble]))

    # words: bit k of a word is the k-th bit in time
    got = np.array([[(value >> k) & 1 for k in range(32)] for _, value, _ in words])
    offset, errors, compared = measure.word_alignment(got, stream, len(sent["preamble"]))
    latency = [(at - (start + (offset + 32 * index + 31.5) * UI + flight)) / UI
               for index, (at, _, _) in enumerate(words)
               if offset + 32 * index >= len(sent["preamble"]) and offset + 32 * index + 32 <= len(stream)]

    # margin: the master's differential at the start of regeneration, over the tracking gain (R8)
    edges = measure.crossings(t, analog["clock"])
    edges = edges[(edges > sent["t_first"] + flight + 3 * UI) & (edges < t[-1] - UI)]
    master_mv = measure.sample(t, analog["master"], edges) * 1e3 / gain
    decided = (master_mv > 0).astype(int)
    shift, _ = measure.align(decided[:len(bits) - 40], bits)
    usable = min(len(decided), len(bits) - shift)
    worst, _ = measure.margin(master_mv[:usable], bits[shift:shift + usable])

    window = (t >= sent["t_first"] + flight) & (t <= sent["t_first"] + flight + len(bits) * UI)
    power = measure.mean_power(t, -analog["supply"], setup.vdd, t[window][0], t[window][-1])
    print(f"prbs7_errors = {errors}\nprbs7_bits = {compared}\nmargin_mv = {worst:.2f}\n"
          f"latency_ui = {max(latency):.2f}\nenergy_pj_per_bit = {power / 20e9 * 1e12:.4f}\n"
          f"power_mw = {power * 1e3:.3f}\npad_mean_preamble_mv = {pad_mean * 1e3:.2f}\n"
          f"flight_ps = {flight * 1e12:.1f}\nbits_simulated = {len(stream)}\nmargin_bits = {usable}\n"
          f"op_shunt_mohm = {SHUNT / 1e6:g}")
    if eye:
        plot_eye(analog, edges, master_mv[:usable], bits[shift:shift + usable], eye, setup)


def plot_eye(analog, edges, master_mv, bits, path, setup):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v = analog["time"], analog["latch"]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for edge in edges[2:-2]:
        keep = (t > edge - UI) & (t < edge + UI)
        axes[0].plot((t[keep] - edge) * 1e12, v[keep] * 1e3, color="tab:blue", alpha=0.15, lw=0.7)
    axes[0].set_xlabel("time from the clock edge at the latch (ps)")
    axes[0].set_ylabel("latch input (mV differential)")
    axes[1].hist([master_mv[bits == 1], -master_mv[bits == 0]], bins=30, label=["ones", "zeros (sign flipped)"])
    axes[1].set_xlabel("master at regeneration / tracking gain (mV)")
    axes[1].legend(fontsize=7)
    figure.suptitle(f"lane at {setup.corner}: {len(bits)} PRBS7 bits, transistors", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, measure.MeasureError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
