#!/usr/bin/env python3
"""The lane: the model's half, then the whole transistor slice on PRBS7 at the trained codes."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import budget, cursors, slice_file  # noqa: E402
from sim import blocks, lane_latency, lane_power, measure, model_run, operating_point, stimulus  # noqa: E402
from sim.corner import ROOT, Setup  # noqa: E402
from sim.decks import (CLOCK, DATA_Q, ERR_INDEX, ERROR_Q, LATCH_IN, MASTER, PREAMBLE_UI, RESET_RELEASE, UI, front,  # noqa: E402
                       quiet_front, signed, sources)
from sim.operating_point import SHUNT, front_point, transient  # noqa: E402
from sim.replay import events, read_decisions, replay, through_aperture  # noqa: E402
from sim.spice import SimulationError as LaneError  # noqa: E402

# Bits of the error latch whose input lies closer to its threshold than this are not compared with err: the
# latch input is read from its waveform through the model's aperture, which is good to a few mV.
ERR_GUARD_MV = 15.0
# stop once the last whole word has been loaded: flight about 22 UI and latency about 21 UI
STOP_AFTER_UI = 48
# the last bit of a word leaves on rxd15, q7 of the odd deserialiser, so it takes the demux's odd path:
# these nets carry it from the flip-flop's q to rxd15, with the clocks each stage captures on
STAGE_NETS = {
    "demux_clock": "v(xslice.ck10p,xslice.ck10n)",
    "demux": "v(xslice.odp,xslice.odn)",
    "converter": "v(xslice.od)",
    "capture_clock": "v(xslice.ck10)",
    "capture": "v(xslice.xdes_od.bit)",
    "ck5": "v(xslice.ck5)",
    "ck5_stage": "v(xslice.xdes_od.w5_1)",
    "ck2p5": "v(xslice.ck2p5)",
    "ck2p5_stage": "v(xslice.xdes_od.w2p5_3)",
    "ck1g25": "v(xslice.ck1g25)",
}
# the shifts from the bits' centres at the pad tried for the centre of the latch input's eye
FRONT_SHIFTS = np.arange(-50e-12, 150e-12, 1e-12)


# ---- the lane ----

def metered(setup, circuit):
    """The lane's circuit on a copy of rx_slice whose instances each draw vdd through a 0 V source, with the
    instances by name; the copy's supply nets start at vdd's operating point, as every other node does."""
    original = (ROOT / "rx/rx_slice.sp").read_text()
    ports = lane_power.subcircuit_ports(setup.netlist.read_text())
    text, meters = lane_power.metered_slice(original, ports)
    lane_power.groups_of(meters)
    path = setup.folder / "rx_slice_metered.sp"
    path.write_text(text)
    include = f".include {ROOT}/rx/rx_slice.sp"
    if circuit.count(include) != 1:
        raise LaneError("the lane's circuit does not include rx/rx_slice.sp once")
    vdd = re.search(r"v\(vdd\)=([-+0-9.eE]+)", setup.start.get("op_front", ""))
    if not vdd:
        raise LaneError("the operating point gives no voltage for vdd")
    start = operating_point.node_lines(".ic", {f"xslice.{lane_power.supply_net(instance)}": float(vdd[1])
                                               for instance in meters})
    return circuit.replace(include, f".include {path}") + "\n" + start, meters


def lane(setup, codes, delay, prbs_bits):
    pattern = setup.folder / "lane_pattern.sp"
    sent = stimulus.write_stimulus(str(pattern), prbs_bits, preamble_ui=PREAMBLE_UI, ui=UI)
    # flight about 22 UI and latency about 20 UI, so the last whole word is loaded well before the end
    stop = sent["t_first"] + (prbs_bits + STOP_AFTER_UI) * UI
    rxd = " ".join(f"v(rxd{bit})" for bit in range(16))
    circuit, meters = metered(setup, front(setup, pattern))
    transient(setup, "lane", "\n".join([circuit, sources(setup, codes, delay=delay)]), stop, [
        f"wrdata lane_analog.txt v(inp,inn) v({LATCH_IN[0]},{LATCH_IN[1]}) v({MASTER[0]},{MASTER[1]}) "
        f"v({CLOCK[0]},{CLOCK[1]}) i(vslice) v({DATA_Q[0]},{DATA_Q[1]}) v({ERROR_Q[0]},{ERROR_Q[1]})",
        f"wrdata lane_digital.txt v(ck625) v(err) {rxd}",
        "wrdata lane_stages.txt " + " ".join(STAGE_NETS.values()),
        "wrdata lane_supplies.txt " + " ".join(lane_power.meter_vector(instance) for instance in meters),
    ])
    analog = measure.read_wrdata(setup.folder / "lane_analog.txt",
                                 ["pad", "latch", "master", "clock", "supply", "data_q", "error_q"])
    digital = measure.read_wrdata(setup.folder / "lane_digital.txt", ["ck625", "err"] + [f"rxd{bit}" for bit in range(16)])
    stages = measure.read_wrdata(setup.folder / "lane_stages.txt", list(STAGE_NETS))
    supplies = measure.read_wrdata(setup.folder / "lane_supplies.txt", list(meters))
    return sent, analog, digital, stages, supplies, meters


def main(argv=None):
    sys.stdout.reconfigure(line_buffering=True)  # a run stopped by its time-out still shows how far it got
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a hand run (signoff sets its own)")
    parser.add_argument("--bits", type=int, default=160, help="PRBS7 bits sent: five words")
    parser.add_argument("--eye", help="write an eye diagram PNG here")
    args = parser.parse_args(argv)
    setup = Setup(args.corner)
    print(f"lane at {setup.corner}, vdd {setup.vdd} V, in {setup.folder}")

    # the model's half: its codes and phase, and the codes the logic reached on its slice
    half = model_run.run(setup)
    model_run.report(half.choice_figures())
    trained = half.figures(half.codes)
    model_run.report([line for line in trained if line[0].endswith("_code")])
    model_run.report([line for line in trained if not line[0].endswith("_code")], "model_")
    model_run.report([(name, value, "d") for name, value in sorted(half.flags.items())]
                      + [("timeouts", int(half.logic["timeouts"]), "d"), ("gain_code", half.codes["gain"], "d")])
    codes = {"ctle": half.choice.code, "tap": signed(half.codes["tap"]), "thr": signed(half.codes["thr"]),
             "trimd": signed(half.codes["trim_d"]), "trime": signed(half.codes["trim_e"]),
             "rterm": half.codes["rterm"], "gain": half.codes["gain"], "chop": 0, "rcal_en": 0}

    # the master's readout of moving inputs at the trained tap code
    moving = blocks.timed(f"flip-flop deck's stage 4 at tap code {half.codes['tap']}", blocks.moving_readout, setup,
                          half.codes["tap"], half.flip, half.common_mode)

    # the whole slice with PRBS7, from an operating point searched once
    blocks.timed("operating point of the lane", front_point, setup, codes, lambda: quiet_front(setup, codes),
                 shunts=operating_point.QUICK_SHUNTS, continuations=operating_point.QUICK_CONTINUATIONS)
    sent, analog, digital, stages, supplies, meters = blocks.timed("lane transient", lane, setup, codes, half.delay,
                                                                   args.bits)
    words = replay(setup, events(setup, digital))
    report(setup, sent, analog, words, half, moving, args.eye, (digital, stages), (supplies, meters))
    return 0


def report(setup, sent, analog, words, half, moving, eye, path, supplies):
    t = analog["time"]
    bits = np.array(sent["bits"])
    stream = np.concatenate([np.array(sent["preamble"]), bits])
    first = len(sent["preamble"])
    start = sent["t_first"] - first * UI
    gain = half.flip["track_gain"]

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
    offset, errors, compared = measure.word_alignment(got, stream, first)
    whole = [index for index in range(len(words)) if first <= offset + 32 * index <= len(stream) - 32]
    latency = [(words[index][0] - (start + (offset + 32 * index + 31.5) * UI + flight)) / UI for index in whole]

    # margin: the master's differential at the start of regeneration, over the tracking gain
    edges = measure.crossings(t, analog["clock"])
    edges = edges[(edges > sent["t_first"] + flight + 3 * UI) & (edges < t[-1] - UI)]
    master_mv = measure.sample(t, analog["master"], edges) * 1e3 / gain
    decided = (master_mv > 0).astype(int)
    shift, _ = measure.align(decided[:len(bits) - 40], bits)
    usable = min(len(decided), len(bits) - shift)
    worst, _ = measure.margin(master_mv[:usable], bits[shift:shift + usable])

    # the model on the same bits and phase: each decision's margin from the cursors, the data latch's
    # trimmed offset and the TIA's offset at the codes the logic reached, the latch input taken as the
    # master reads it after the move from the bit before (the flip-flop deck's stage 4 at the trained tap
    # code, which carries the tap's share and the latch's memory), since the transistors' margin is read
    # there; the latch's sensitivity is left out, as that readout leaves it out
    offset_d, offset_e = half.offsets(half.codes)
    tap_shifts = half.tap_shifts(half.codes)
    symbols = 2.0 * stream - 1
    threshold_d = offset_d + half.tia_offset
    margins, index = cursors.moving_margins(symbols, half.h, threshold_d, moving)
    held, _ = cursors.bit_margins(symbols, half.h, threshold_d, tap_shifts, half.readout)
    linear, _ = cursors.bit_margins(symbols, half.h, threshold_d, tap_shifts)
    # (the last bit decided has no model margin: its precursor was never sent)
    by_bit = dict(zip(index.tolist(), margins.tolist()))
    both = [j for j in range(usable) if first + shift + j in by_bit]
    if len(both) < usable - 1:
        raise LaneError(f"the model has margins for {len(both)} of the {usable} bits the transistors decided")
    signed = np.where(bits[shift:shift + usable] == 1, master_mv[:usable], -master_mv[:usable])
    model_each = np.array([by_bit[first + shift + j] for j in both])
    transistor_each = signed[both]
    model_worst, transistor_worst, model_error = measure.agreement(model_each, transistor_each)
    linear_worst = min(dict(zip(index.tolist(), linear.tolist()))[first + shift + j] for j in both)
    held_worst = min(dict(zip(index.tolist(), held.tolist()))[first + shift + j] for j in both)
    # the same on the bits whose previous decision toggled, and on those where it repeated the one before
    toggled = cursors.toggled(symbols)[[first + shift + j for j in both]]
    sets = {kind: measure.agreement(model_each[chosen], transistor_each[chosen])
            for kind, chosen in (("toggle", toggled), ("repeat", ~toggled))}

    # the error latch against its threshold: each decision, and each err of the words, against the
    # sign of the latch input, corrected by the tap, less the threshold
    centre, width = half.flip["aperture_center_ps"] * 1e-12, half.flip["aperture_width_ps"] * 1e-12
    latch_mv = through_aperture(t, analog["latch"], edges[:usable] + centre, width) * 1e3
    latch_before_mv = through_aperture(t, analog["latch"], edges[:usable] + centre - UI, width) * 1e3
    decisions = 2.0 * np.concatenate([stream[first + shift - 2:first + shift], decided[:usable]]) - 1
    previous = decisions[1:-1]
    threshold = (offset_e + half.tia_offset + budget.shift(half.curves["thr_mv"], half.codes["thr"])
                 + cursors.tap_shift_each(decisions, tap_shifts)[2:] * previous)
    expected = (latch_mv > threshold).astype(int)
    clear = np.abs(latch_mv - threshold) > ERR_GUARD_MV
    error_latch = read_decisions(t, analog["error_q"], edges[:usable])
    latch_mismatches = int(np.count_nonzero(clear & (error_latch != expected)))
    word_checks = [(expected[n - first - shift], flag) for index, (_, _, flag) in enumerate(words) if index in whole
                   for n in [offset + 32 * index + ERR_INDEX] if 0 <= n - first - shift < usable and clear[n - first - shift]]
    word_mismatches = sum(int(want != flag) for want, flag in word_checks)

    latch = (latch_mv, latch_before_mv, master_mv[:usable])
    split = worst_bit(latch, both, transistor_each, symbols, first + shift, half, moving, threshold_d, offset_d,
                      tap_shifts[1])
    remainder = readout_remainder(latch, symbols[first + shift:first + shift + usable], moving, offset_d)

    window = (t >= sent["t_first"] + flight) & (t <= sent["t_first"] + flight + len(bits) * UI)
    power = measure.mean_power(t, -analog["supply"], setup.vdd, t[window][0], t[window][-1])
    groups = block_powers(setup, supplies, power, t[window][0], t[window][-1])

    # the last bit of the word with the worst latency, stage by stage from the pad to the word register
    worst_word = whole[int(np.argmax(latency))]
    last_bit = offset + 32 * worst_word + 31
    pattern = (stream[inside], centres[inside] + flight, FRONT_SHIFTS)
    stages, changed = trace_bit(setup, path, analog, pattern, edges, decided, last_bit - first - shift,
                                start + (last_bit + 0.5) * UI + flight, words[worst_word][0])
    lane_latency.check_sum(stages, max(latency) * UI, UI)
    print(f"prbs7_errors = {errors}\nprbs7_bits = {compared}\nmargin_mv = {worst:.2f}\n"
          f"model_margin_same_bits_mv = {model_worst:.2f}\nmodel_margin_held_same_bits_mv = {held_worst:.2f}\n"
          f"model_margin_linear_same_bits_mv = {linear_worst:.2f}\n"
          f"transistor_margin_same_bits_mv = {transistor_worst:.2f}\n"
          f"model_error_pct = {model_error:.2f}")
    for (kind, (model, transistor, pct)), chosen in zip(sets.items(), (toggled, ~toggled)):
        print(f"model_error_{kind}_pct = {pct:.2f}\nmodel_margin_{kind}_mv = {model:.2f}\n"
              f"transistor_margin_{kind}_mv = {transistor:.2f}\n{kind}_bits = {np.count_nonzero(chosen)}")
    for name, value in split + remainder:
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"err_threshold_mismatches = {latch_mismatches + word_mismatches}\n"
          f"err_threshold_decisions = {int(np.count_nonzero(clear))}\nerr_threshold_words = {len(word_checks)}\n"
          f"error_latch_ones = {int(np.count_nonzero(error_latch[clear]))}\n"
          f"latency_ui = {max(latency):.2f}\nenergy_pj_per_bit = {power / 20e9 * 1e12:.4f}\n"
          f"power_mw = {power * 1e3:.3f}\npad_mean_preamble_mv = {pad_mean * 1e3:.2f}\n"
          f"flight_ps = {flight * 1e12:.1f}\nbits_simulated = {len(stream)}\nmargin_bits = {usable}\n"
          f"op_shunt_mohm = {SHUNT / 1e6:g}")
    for group, watts in groups.items():
        print(f"power_{group}_mw = {watts * 1e3:.3f}\nenergy_{group}_pj_per_bit = {watts / 20e9 * 1e12:.4f}")
    print(f"power_blocks_mw = {sum(groups.values()) * 1e3:.3f}")
    for stage, seconds in stages.items():
        print(f"latency_{stage}_ui = {seconds / UI:.2f}")
    print(f"latency_stages_ui = {sum(stages.values()) / UI:.2f}\nlatency_nodes_changed = {changed}\n"
          f"latency_nodes = {len(lane_latency.STAGES) - 3}")
    if eye:
        plot_eye(analog, edges, master_mv[:usable], bits[shift:shift + usable], eye, setup)


def worst_bit(latch, both, transistor_each, symbols, start, half, moving, threshold, offset, tap_share):
    """The transistors' worst bit term by term, each in the bit's direction: the model's cursor sum, its
    moving readout less the tap's share, the tap's share (after a repeat, as the readout carries it) and
    the offset, which add up to the model's margin; the transistors' latch input through the aperture, the
    moving readout of that input less the data latch's offset (the TIA's offset is in the input), and the
    master over the tracking gain. worst_bit_front_end_mv is what the cursors leave out of the latch input
    as the master reads it, and worst_bit_remainder_mv what the readout leaves out of the master's reading
    of the transistors' own input. latch holds, at each bit decided, the latch input through the aperture,
    the same a UI earlier, and the master over the tracking gain (mV)."""
    j = both[int(np.argmin(transistor_each))]
    n = start + j
    sign, before = symbols[n], symbols[n - 1]
    x, _ = cursors.signal(symbols, half.h)
    read = float(cursors.read_moving(x[n], x[n - 1], before, moving))
    latch_input, latch_before, master = (values[j] for values in latch)
    latch_read = float(cursors.read_moving(latch_input, latch_before, before, moving)) - offset
    model = sign * (read - threshold)
    return [
        ("worst_bit_index", j), ("worst_bit_after_same", int(sign == before)),
        ("worst_bit_cursor_sum_mv", float(sign * x[n])), ("worst_bit_previous_cursor_sum_mv", float(sign * x[n - 1])),
        ("worst_bit_readout_mv", float(sign * (read + before * tap_share))),
        ("worst_bit_tap_mv", float(-sign * before * tap_share)), ("worst_bit_offset_mv", float(-sign * threshold)),
        ("worst_bit_model_mv", float(model)),
        ("worst_bit_latch_input_mv", float(sign * latch_input)), ("worst_bit_latch_readout_mv", float(sign * latch_read)),
        ("worst_bit_master_mv", float(sign * master)),
        ("worst_bit_front_end_mv", float(model - sign * latch_read)),
        ("worst_bit_remainder_mv", float(sign * (master - latch_read))),
    ]


def readout_remainder(latch, symbols, moving, offset):
    """Over the bits decided, the master over the tracking gain less the moving readout of the transistors'
    own latch input and the offset, in each bit's direction: the mean after a decision of the same sign and
    after one of the other."""
    latch_input, before, master_mv = latch
    previous = np.concatenate([[0.0], symbols[:-1]])
    remainder = symbols * (master_mv - cursors.read_moving(latch_input, before, previous, moving) + offset)
    same = symbols * previous > 0
    return [("readout_remainder_same_mv", float(np.mean(remainder[1:][same[1:]]))),
            ("readout_remainder_other_mv", float(np.mean(remainder[1:][~same[1:]])))]


def block_powers(setup, supplies, total, begin, end):
    """Each group of blocks' mean power over the window of the slice's, which they must add up to."""
    currents, meters = supplies
    powers = {instance: measure.mean_power(currents["time"], currents[instance], setup.vdd, begin, end)
              for instance in meters}
    groups = lane_power.group_powers(powers, meters)
    lane_power.check_sum(groups, total)
    return groups


def trace_bit(setup, path, analog, pattern, edges, decided, index, pad_centre, load):
    """The stages of one bit, decided at edges[index], from its centre at the pad to the word register's load;
    the front end's delay is that from the bits' centres at the pad to the centre of the latch input's eye.

    Each node's time is that of its own crossing where the bit changes it, and where it does not (the bit
    equals the one before it there), its clock edge plus the node's median delay after that clock."""
    digital, stages = path
    if not 0 <= index < len(edges):
        raise LaneError(f"the traced bit's decision {index} lies outside the {len(edges)} sampling crossings")
    t, level = stages["time"], setup.vdd / 2
    wave = lambda name, time, value, at=0.0: lane_latency.Wave(name, time, value, at)
    crossings = lambda name, rising, at=0.0: measure.crossings(t, stages[name], at, rising)
    waves = {
        "latch": wave("latch input", analog["time"], analog["latch"]),
        "q": wave("flip-flop q", analog["time"], analog["data_q"]),
        "demux": wave("demux odd output", t, stages["demux"]),
        "converter": wave("od", t, stages["converter"], level),
        "capture": wave("odd deserialiser's capture", t, stages["capture"], level),
        "ck5_stage": wave("w5_1", t, stages["ck5_stage"], level),
        "ck2p5_stage": wave("w2p5_3", t, stages["ck2p5_stage"], level),
        "rxd": wave("rxd15", digital["time"], digital["rxd15"], level),
    }
    # the demux's odd latch holds on the 10 GHz clock's rising edge; the deserialiser captures on the
    # falling edge of ck10 and each later stage on the rising edge of its clock
    clocks = {
        "sample": lane_latency.Clock("the sampling clock", edges),
        "demux": lane_latency.Clock("the 10 GHz CML clock", crossings("demux_clock", True)),
        "capture": lane_latency.Clock("ck10", crossings("capture_clock", False, level)),
        "ck5": lane_latency.Clock("ck5", crossings("ck5", True, level)),
        "ck2p5": lane_latency.Clock("ck2p5", crossings("ck2p5", True, level)),
        "ck1g25": lane_latency.Clock("ck1g25", crossings("ck1g25", True, level)),
    }
    return lane_latency.trace(waves, clocks, int(decided[index]), pad_centre, float(edges[index]), load,
                              RESET_RELEASE + 2e-9, pattern)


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
    except (LaneError, measure.MeasureError, cursors.CursorError, budget.BudgetError, slice_file.SliceFileError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
