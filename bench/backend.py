#!/usr/bin/env python3
"""Back end bench, from the DFE flip-flops to rxd, err and the word register."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sim import blocks, decks, measure, netlist, operating_point, replay, stimulus  # noqa: E402
from sim.corner import ROOT, Setup  # noqa: E402
from sim.decks import UI  # noqa: E402
from sim.spice import SimulationError  # noqa: E402

WORDS = 3

# threshold sweep, (code, amplitude) a step
# We drive the sweep at 0.45 of the swing, because at full swing the latch input settles at 175-293 mV
# at CTLE code 0 over the corners and their crossings, past the threshold DAC's full scale (170-222 mV).
# At 0.45 it settles at 91-161 mV at the locked corners, with sweep codes on both sides. At 0 C it
# settles at 127-208 mV (make crossed), too near full scale for any bit to fall clearly below the
# threshold, so we sweep the three highest codes again at 0.25 of the swing.
SWEEP = ((3, 0.45), (8, 0.45), (14, 0.45), (20, 0.45), (26, 0.45), (31, 0.45), (20, 0.25), (26, 0.25), (31, 0.25))
SWEEP_CODES = tuple(code for code, _ in SWEEP)
SWEEP_HOLD_UI = 10
# Mostly ones, since a zero decides nothing about the threshold. Each code sees three levels, the first
# after a zero, the second and settled.
SWEEP_UNIT = (1, 1, 0, 1, 1, 1, 0, 1, 1, 1)
# A code's DAC settles within 0.1 ns and its bits switch in 20 ps. The latch takes the threshold in
# the half UI before its edge.
SWEEP_SETTLE = 0.15e-9
CODE_EDGE = 20e-12
# We read the latch input at the clock's crossing, so each bit's guard band adds how far the input moves
# across the aperture. The trims stay at zero here and the error latch keeps its untrimmed offset (about
# 20 mV on seed 1), so the band is 15 mV for the readout and 25 mV for the offset.
GUARD_MV = 40
# At zero clock delay the latch input crossed zero 7-12 ps after the sampling edges (tt), so we move
# the clock 10 ps earlier to put the aperture's centre mid-eye.
CLOCK_DELAY = -10e-12
# A latch's q is read half a UI after its edge, where it had regenerated to 150 mV or more at ss in
# hand runs of this bench, with the loads once and doubled. Less than this is no decision.
Q_CLEAR_MV = 50


def tspc_flops(instance):
    """Data and clock nets of each TSPC flop of one block of rx_slice, and its capture edge.

    A flop is the devices N<name>1, N<name>2, ...: the first has the data on its gate, the second
    the clock. A PMOS clock device makes the master transparent while the clock is low, so the flop
    captures on the rising edge; an NMOS one, on the falling edge."""
    devices = {name: (drain, gate, source, kind) for block, name, drain, gate, source, kind, _ in netlist.devices()
               if block == instance}
    flops = []
    for name, (drain, gate, _, _) in devices.items():
        clock = devices.get(name[:-1] + "2")
        if not name.endswith("1") or clock is None or not drain.endswith("_m") or clock[2] != drain:
            continue
        flops.append((f"{instance}.{name[1:-1]}", gate, clock[1], clock[3].startswith("pmos")))
    if not flops:
        raise SimulationError(f"found no TSPC flop in {instance}")
    return flops


def sweep_amplitude(k):
    """The driver's amplitude for bit k of the sweep: that of its step, the last step's after the sweep."""
    return SWEEP[min(k // SWEEP_HOLD_UI, len(SWEEP) - 1)][1]


def sweep_pattern(path, prbs_bits, sweep_bits):
    """The driver pattern: the preamble and prbs_bits of PRBS7 at full swing, then sweep_bits of SWEEP_UNIT
    repeated, each at its step's amplitude. Returns the bits sent, the preamble and the first PRBS bit's time."""
    bits = stimulus.prbs7(prbs_bits) + [SWEEP_UNIT[k % len(SWEEP_UNIT)] for k in range(sweep_bits)]
    preamble = stimulus.preamble(decks.PREAMBLE_UI)
    symbols = ([0] * stimulus.LEAD_UI + [1 if b else -1 for b in preamble]
               + [1 if b else -1 for b in bits[:prbs_bits]]
               + [(1 if b else -1) * sweep_amplitude(k) for k, b in enumerate(bits[prbs_bits:])])
    points = stimulus.pwl_points(symbols, UI)
    Path(path).write_text(".subckt tx_pattern sym gnd\nVsym sym gnd pwl(\n" + stimulus.pwl_text(points)
                          + "\n+ )\n.ends tx_pattern\n")
    return {"bits": bits, "preamble": preamble, "t_first": (stimulus.LEAD_UI + decks.PREAMBLE_UI) * UI}


def code_sources(name, width, start, codes, hold, vdd):
    """PWL sources for the bits of a code bus: 0 until start, then each code for hold seconds, the last held."""
    lines = []
    for bit in range(width):
        points = [(0.0, 0.0)]
        level = 0.0
        for index, code in enumerate(codes):
            new = vdd if (code >> bit) & 1 else 0.0
            if new != level:
                at = start + index * hold
                points += [(at - CODE_EDGE / 2, level), (at + CODE_EDGE / 2, new)]
                level = new
        text = " ".join(f"{t:.5e} {v:.4g}" for t, v in points)
        lines.append(f"V{name}{bit} {name}{bit} 0 pwl({text})")
    return "\n".join(lines)


def code_at(edges, start, codes, hold, settle):
    """The code in force at each edge, or -1 where none is settled (before the sweep, within settle of a
    change, or after it)."""
    edges = np.asarray(edges, dtype=float)
    index = np.floor((edges - start) / hold).astype(int)
    inside = (edges >= start) & (index < len(codes)) & (edges - start - index * hold >= settle)
    return np.where(inside, np.asarray(codes)[np.clip(index, 0, len(codes) - 1)], -1)


def follows(inputs_mv, decisions, guard_mv):
    """Share of decisions equal to the input's sign, over the inputs beyond guard_mv of zero."""
    inputs_mv, decisions = np.asarray(inputs_mv, dtype=float), np.asarray(decisions, dtype=int)
    if inputs_mv.shape != decisions.shape:
        raise measure.MeasureError("one decision is needed for each input")
    clear = np.abs(inputs_mv) > guard_mv
    if not np.any(clear):
        raise measure.MeasureError("no input lies beyond the guard band")
    return float(np.mean(decisions[clear] == (inputs_mv[clear] > 0)))


def settled_level(inputs_mv, decisions, run=3):
    """h0: the median input where the decision and the run-1 before it are all ones."""
    inputs_mv, decisions = np.asarray(inputs_mv, dtype=float), np.asarray(decisions, dtype=int)
    if inputs_mv.shape != decisions.shape or len(decisions) < run:
        raise measure.MeasureError("one decision is needed for each input, and a run of them")
    ones = np.ones(len(decisions) - run + 1, dtype=bool)
    for k in range(run):
        ones &= decisions[k:len(decisions) - run + 1 + k] == 1
    if not np.any(ones):
        raise measure.MeasureError(f"no run of {run} ones to read the settled level from")
    return float(np.median(inputs_mv[run - 1:][ones]))


def aperture_swing(time, value, edges, center, width, points=5):
    """How far value moves across the aperture at each edge: its range over center +- width/2 from the edge."""
    if not width > 0:
        raise measure.MeasureError(f"an aperture of {width} s has no width")
    offsets = center + width * np.linspace(-0.5, 0.5, points)
    samples = np.stack([measure.sample(time, value, np.asarray(edges) + offset) for offset in offsets])
    return samples.max(axis=0) - samples.min(axis=0)


def threshold_check(inputs_mv, thresholds_mv, errors, guard_mv):
    """Error decisions against the sign of input less threshold, beyond guard_mv (one a bit, or one for all).

    Returns (mismatches, bits compared, bits above the threshold, bits with a positive input below it)."""
    inputs_mv = np.asarray(inputs_mv, dtype=float)
    thresholds_mv, errors = np.asarray(thresholds_mv, dtype=float), np.asarray(errors, dtype=int)
    guard_mv = np.broadcast_to(np.asarray(guard_mv, dtype=float), inputs_mv.shape)
    if not (inputs_mv.shape == thresholds_mv.shape == errors.shape) or not np.all(np.isfinite(inputs_mv)):
        raise measure.MeasureError("the threshold check needs one finite input, threshold and decision a bit")
    above = inputs_mv > thresholds_mv + guard_mv
    below = inputs_mv < thresholds_mv - guard_mv
    compared = above | below
    mismatches = int(np.count_nonzero(compared & (errors != above)))
    return mismatches, int(np.count_nonzero(compared)), int(np.count_nonzero(above)), \
        int(np.count_nonzero(below & (inputs_mv > guard_mv)))


def decision_answers(q_mv, clear_mv):
    """A latch's decision read from its q: 1 at or above clear_mv, 0 at or below -clear_mv, -1 between."""
    q_mv = np.asarray(q_mv, dtype=float)
    if not np.all(np.isfinite(q_mv)) or not clear_mv > 0:
        raise measure.MeasureError("the decisions need a finite q at every edge and a level above zero")
    return np.where(q_mv >= clear_mv, 1, np.where(q_mv <= -clear_mv, 0, -1))


def err_pairing(word_bits, flags, positions, first, thr_zero_end, shift, known):
    """err against its known value on every word: (mismatches, words compared, of them in the sweep, and each
    word's answer, None where it is not known).

    Word k's err pairs with the bit at stream position positions[k], its bit ERR_INDEX (word_bits[k]).
    Where that bit was sent while thr was zero (first <= position < thr_zero_end), err must equal the
    word's bit; from there on, the error latch's own decision at the bit's sampling edge,
    known[position - shift] (1 or 0; -1 where q had not regenerated). A word whose bit lies before
    first or past the edges is not compared."""
    word_bits, flags, positions = (np.asarray(a, dtype=int) for a in (word_bits, flags, positions))
    known = np.asarray(known, dtype=int)
    if not (word_bits.shape == flags.shape == positions.shape) or not np.all(np.isin(known, (-1, 0, 1))):
        raise measure.MeasureError("err pairing needs one bit, flag and position a word, and answers of 1, 0 or -1")
    mismatches = compared = swept = 0
    answers = []
    for bit, flag, position in zip(word_bits, flags, positions):
        answers.append(None)
        if position < first:
            continue
        if position < thr_zero_end:
            answer = bit
        elif 0 <= position - shift < len(known) and known[position - shift] >= 0:
            answer = known[position - shift]
            swept += 1
        else:
            continue
        answers[-1] = int(answer)
        compared += 1
        mismatches += int(flag != answer)
    return mismatches, compared, swept, answers


def main(argv=None):
    sys.stdout.reconfigure(line_buffering=True)  # so a run stopped by its time-out shows how far it got
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    setup = Setup(args.corner, "backend")

    # threshold curve and aperture
    flip, curves = blocks.flip_flop(setup)
    thr_mv = np.asarray(curves["thr_mv"])

    # pattern, codes and probes
    pattern = setup.folder / "backend_pattern.sp"
    bits = WORDS * 32 + 32
    sweep_ui = len(SWEEP_CODES) * SWEEP_HOLD_UI
    sent = sweep_pattern(pattern, bits, sweep_ui)
    sweep_start = sent["t_first"] + bits * UI
    codes = {"ctle": 0, "tap": 0, "thr": 0, "trimd": 0, "trime": 0, "rterm": 8, "gain": 0, "chop": 0, "rcal_en": 0}
    flops = tspc_flops("xdes_ev") + tspc_flops("xdes_od") + tspc_flops("xret")
    cml = [("demux_even", "xslice.qdp", "xslice.qdn", False), ("demux_odd", "xslice.qdp", "xslice.qdn", True),
           ("error_demux_even", "xslice.qep", "xslice.qen", False)]
    nets = sorted({net for _, data, clock, _ in flops for net in (data, clock)})
    stop = sweep_start + (sweep_ui + 1) * UI
    def circuit(rest):
        """The driver straight on the pads; at rest (the operating point) its pattern stays at zero and the
        threshold code at zero."""
        supplies = decks.sources(setup, codes, delay=CLOCK_DELAY)
        if not rest:
            supplies = "\n".join(line for line in supplies.splitlines() if not line.startswith("Vthr"))
            supplies += "\n" + code_sources("thr", 6, sweep_start, SWEEP_CODES, SWEEP_HOLD_UI * UI, setup.vdd)
        return "\n".join([
            f".include {ROOT}/rx/rx_slice.sp", f".include {ROOT}/bench/sources.sp",
            f".include {decks.rest_pattern(setup) if rest else pattern}",
            "Xdrv inp inn 0 tx_driver", "Xpadr inp inn 0 pad_esd", decks.slice_line(), supplies,
        ])
    # We start the ladder at 3 kohm, because with every code at zero the search from 10 kohm at ff falls
    # into ngspice's transient operating point for minutes. From 3 kohm it took 10-14 s at tt, ss, ss_rlow
    # and ff (one hand run of slice_point each).
    blocks.timed("operating point of the back end", operating_point.front_point, setup, codes, lambda: circuit(True),
                 shunts=operating_point.FIRM_SHUNTS, continuations=operating_point.QUICK_CONTINUATIONS)
    operating_point.transient(setup, "backend", circuit(False), stop, [
        "wrdata backend_cml.txt v(xslice.qdp,xslice.qdn) v(xslice.qep,xslice.qen) v(xslice.ck10p,xslice.ck10n) "
        f"v({decks.LATCH_IN[0]},{decks.LATCH_IN[1]}) v({decks.CLOCK[0]},{decks.CLOCK[1]})",
        "wrdata backend_tspc.txt " + " ".join(f"v({net})" for net in nets),
        f"wrdata lane_digital.txt v(ck625) v(err) {' '.join(f'v(rxd{bit})' for bit in range(16))}",
    ])
    analog = measure.read_wrdata(setup.folder / "backend_cml.txt", ["data", "error", "clock", "latch", "sample_clock"])
    tspc = measure.read_wrdata(setup.folder / "backend_tspc.txt", nets)
    digital = measure.read_wrdata(setup.folder / "lane_digital.txt", ["ck625", "err"] + [f"rxd{bit}" for bit in range(16)])

    # words against the pattern
    words = replay.replay(setup, replay.events(setup, digital))
    stream = np.concatenate([np.array(sent["preamble"]), np.array(sent["bits"])])
    got = np.array([[(value >> k) & 1 for k in range(32)] for _, value, _ in words])
    offset, errors, compared_bits = measure.word_alignment(got, stream, len(sent["preamble"]), least=WORDS * 32 - 32)

    # error sampler against its threshold
    t = analog["time"]
    sampling = measure.crossings(t, analog["sample_clock"])
    sampling = sampling[(sampling > sent["t_first"]) & (sampling < t[-1] - UI)]
    inputs_mv = measure.sample(t, analog["latch"], sampling) * 1e3
    decided = (measure.sample(t, analog["data"], sampling + UI / 2) > 0).astype(int)
    error_q = measure.sample(t, analog["error"], sampling + UI / 2)
    flagged = (error_q > 0).astype(int)
    agreement = follows(inputs_mv, decided, GUARD_MV)
    if agreement < 0.95:
        raise measure.MeasureError(f"the data decisions half a UI after the edges follow the input's sign on only "
                                   f"{agreement:.0%} of the bits, so the edges are not where the latches decide")
    full = sampling < sweep_start - UI
    lower = sweep_start + [amplitude for _, amplitude in SWEEP].index(SWEEP[-1][1]) * SWEEP_HOLD_UI * UI
    reduced = (sampling > sweep_start + 3 * UI) & (sampling < lower)
    least = sampling > lower + 3 * UI
    h0_full_mv = settled_level(inputs_mv[full], decided[full])
    h0_sweep_mv = settled_level(inputs_mv[reduced], decided[reduced])
    h0_sweep_low_mv = settled_level(inputs_mv[least], decided[least])
    code = code_at(sampling, sweep_start, SWEEP_CODES, SWEEP_HOLD_UI * UI, SWEEP_SETTLE)
    swept = code >= 0
    moves_mv = aperture_swing(t, analog["latch"], sampling[swept], flip["aperture_center_ps"] * 1e-12,
                              flip["aperture_width_ps"] * 1e-12) * 1e3
    mismatches, compared, above, below = threshold_check(inputs_mv[swept], thr_mv[code[swept] + 31],
                                                         flagged[swept], GUARD_MV + moves_mv)

    # err on every word
    # A bit sent 3 UI or more before the sweep, while thr is zero, pairs with itself. In the sweep we pair
    # err with the error latch's own decision, not with the input, because at ss both sweep words' bits
    # lay inside the threshold check's guard band or too soon after a code change.
    shift, slips = measure.align(decided[full], stream)
    if slips:
        raise measure.MeasureError(f"the data decisions at full swing differ from the bits sent on {slips} bits "
                                   "wherever they are lined up, so no sampling edge can be named for a word's bit")
    positions = offset + 32 * np.arange(len(words)) + decks.ERR_INDEX
    err_mismatches, err_words, err_words_swept, answers = err_pairing(
        [(value >> decks.ERR_INDEX) & 1 for _, value, _ in words], [flag for _, _, flag in words], positions,
        len(sent["preamble"]), len(sent["preamble"]) + bits - 2, shift, decision_answers(error_q * 1e3, Q_CLEAR_MV))

    # capture windows
    start = decks.RESET_RELEASE + 2e-9
    report = {}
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

    # report
    worst_setup = min(report.items(), key=lambda item: item[1][0])
    worst_hold = min(report.items(), key=lambda item: item[1][1])
    for name, (setup_s, hold_s) in report.items():
        print(f"# {name}: set-up {setup_s * 1e12:.1f} ps, hold {hold_s * 1e12:.1f} ps")
    print(f"# worst set-up at {worst_setup[0]}, worst hold at {worst_hold[0]}")
    print("# err against its answer, word by word (bit position, err, answer; - not known): " + ", ".join(
        f"{position} {flag} {'-' if answer is None else answer}" for position, (_, _, flag), answer in zip(positions, words, answers)))
    print(f"# threshold sweep: codes {', '.join(f'{code} at {amplitude:g}' for code, amplitude in SWEEP)} of the swing, "
          f"{SWEEP_HOLD_UI} UI each, "
          f"the flip-flop bench's threshold curve; guard band {GUARD_MV} mV plus the input's move across the aperture")
    print(f"backend_errors = {errors}\nbackend_bits = {compared_bits}\nerr_mismatches = {err_mismatches}\n"
          f"err_words = {err_words}\nerr_words_swept = {err_words_swept}\nerr_words_loaded = {len(words)}\n"
          f"captures = {len(report)}\n"
          f"setup_min_ps = {worst_setup[1][0] * 1e12:.2f}\nhold_min_ps = {worst_hold[1][1] * 1e12:.2f}\n"
          f"err_threshold_mismatches = {mismatches}\nerr_threshold_bits = {compared}\n"
          f"err_threshold_above = {above}\nerr_threshold_below = {below}\n"
          f"err_threshold_sides = {min(above, below)}\nh0_sweep_mv = {h0_sweep_mv:.1f}\n"
          f"h0_sweep_low_mv = {h0_sweep_low_mv:.1f}\nh0_full_mv = {h0_full_mv:.1f}\n"
          f"thr_fs_mv = {thr_mv[-1]:.1f}\ndata_follow_pct = {agreement * 100:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError) as error:
        print(f"backend failed: {error}", file=sys.stderr)
        sys.exit(1)
