"""Block runs at the corner that the model and the lane take their parameters from."""
import re
import time

import numpy as np

from sim import decks
from sim import flipflop
from sim import measure
from sim import operating_point
from sim import spice
from sim import stimulus
from sim.corner import ROOT
from sim.decks import CLOCK, DATA_Q, ERROR_Q, LATCH_IN, UI
from sim.spice import SimulationError

CODES = range(16)
AC_POINTS, AC_STEP = 512, 100e6
NOISE_POINTS, NOISE_STEP = 400, 250e6


def timed(name, call, *args, **keywords):
    """Run one block run and print its time."""
    began = time.time()
    result = call(*args, **keywords)
    print(f"# {name}: {time.time() - began:.1f} s")
    return result


# ---- front end ----

def front_end_circuit(setup, rterm, gain, length=1.0, pattern=None):
    """Channel, pads, TIA and CTLE with two flip-flops as their load, the driver's symbol as the AC source
    unless a pattern file is given.

    rterm and gain are the TIA's termination code and gain step; length is the line's, a fraction of the
    project's backplane."""
    if pattern is None:
        pattern = setup.folder / "ac_pattern.sp"
        pattern.write_text(".subckt tx_pattern sym gnd\nVsym sym gnd dc 0 ac 1\n.ends tx_pattern\n")
    lines = [
        f".include {ROOT}/bench/backplane.sp", f".include {ROOT}/bench/sources.sp", f".include {pattern}",
        "Xdrv tp tn 0 tx_driver", "Xpadt tp tn 0 pad_esd", f"Xline tp tn inp inn 0 backplane length={length:g}",
        "Xpadr inp inn 0 pad_esd",
        "Vdd vdd 0 {vdd}", "Iref vdd iref 50u", "xbias iref vbn vdd 0 rx_bias",
        "xtia inp inn tiap tian rterm3 rterm2 rterm1 rterm0 gain vbn vdd 0 rx_tia",
        "xctle tiap tian dp dn cal ctle3 ctle2 ctle1 ctle0 vbn vdd 0 rx_ctle", "Vcal cal 0 0",
        "Vckp ckp 0 {vdd-0.3}", "Vckn ckn 0 {vdd}", f"Vgain gain 0 {setup.vdd if gain else 0}",
    ]
    lines += [f"Vrterm{bit} rterm{bit} 0 {setup.vdd if (rterm >> bit) & 1 else 0}" for bit in range(4)]
    for instance in ("d", "e"):
        lines.append(f"xff{instance} dp dn ckp ckn q{instance}p q{instance}n q{instance}p q{instance}n "
                     + " ".join(f"open{instance}{k}" for k in range(6)) + " vbn vdd 0 rx_dfe_ff")
    lines += [f"Vctle{bit} ctle{bit} 0 0" for bit in range(4)]
    return lines


def ctle_bits(setup, code):
    return [f"alter Vctle{bit} = {setup.vdd if (code >> bit) & 1 else 0}" for bit in range(4)]


def front_end(setup, rterm, gain, length=1.0):
    """The small-signal pulse at the latch input at every CTLE code, {code: (time, pulse)}.

    The front end in AC at every code; the pulse is the inverse FFT of the response times the spectrum
    of one UI of the driver's symbol, centred on t = 0."""
    name = f"front_end_{length:g}_{gain}"
    lines = front_end_circuit(setup, rterm, gain, length) + [".control"]
    for code in CODES:
        lines += ctle_bits(setup, code)
        lines += [f"ac lin {AC_POINTS} {AC_STEP:g} {AC_POINTS * AC_STEP:g}", "let re = real(v(dp)-v(dn))",
                  "let im = imag(v(dp)-v(dn))", f"wrdata {name}_{code}.txt re im"]
    lines += [".endc"]
    spice.run(setup, name, "\n".join(lines), shunt=operating_point.SHUNT)
    pulses = {}
    for code in CODES:
        wave = measure.read_wrdata(setup.folder / f"{name}_{code}.txt", ["re", "im"])
        pulses[code] = measure.pulse_from_ac(wave["time"], wave["re"] + 1j * wave["im"], UI,
                                             stimulus.ramp_time(stimulus.EDGE_2080))
    return pulses


PULSE_LEAD_UI = 4
PULSE_RECORD_UI = 96


def front_end_pulse(setup, code, rterm, gain, length=1.0):
    """The pulse at the latch input at the lane's swing: a transient at one CTLE code of one UI of the
    driver's symbol at +1 from rest, with the lane's edges, as (time, pulse) on a grid of 0.25 ps, the bit
    centred on t = 0."""
    name = f"front_end_pulse_{length:g}_{gain}"
    symbols = [0] * PULSE_LEAD_UI + [1] + [0] * (PULSE_RECORD_UI - PULSE_LEAD_UI - 1)
    points = stimulus.pwl_points(symbols, UI, stimulus.EDGE_2080)
    pattern = setup.folder / f"{name}_pattern.sp"
    pattern.write_text(".subckt tx_pattern sym gnd\nVsym sym gnd pwl(\n" + stimulus.pwl_text(points)
                       + "\n+ )\n.ends tx_pattern\n")
    lines = front_end_circuit(setup, rterm, gain, length, pattern) + [
        ".control", *ctle_bits(setup, code), f"tran 0.5p {PULSE_RECORD_UI * UI:.4e} 0 1p",
        f"wrdata {name}.txt v(dp,dn)", ".endc"]
    spice.run(setup, name, "\n".join(lines), shunt=operating_point.SHUNT)
    wave = measure.read_wrdata(setup.folder / f"{name}.txt", ["latch"])
    time = np.arange(-(PULSE_LEAD_UI + 0.5) * UI, wave["time"][-1] - (PULSE_LEAD_UI + 0.5) * UI, 0.25e-12)
    return time, np.interp(time + (PULSE_LEAD_UI + 0.5) * UI, wave["time"], wave["latch"])


def front_end_noise(setup, code, rterm, gain, length=1.0):
    """The noise density at the latch input (V/sqrt(Hz)) at one CTLE code, from .noise, as (frequency, density).

    The driver's pattern source is the noise input: ngspice wants one with an AC value. The solver is
    ngspice's default, since KLU breaks .noise."""
    name = f"front_end_noise_{length:g}_{gain}"
    lines = front_end_circuit(setup, rterm, gain, length) + [
        ".control", *ctle_bits(setup, code),
        f"noise v(dp,dn) v.xdrv.xpattern.vsym lin {NOISE_POINTS} {NOISE_STEP:g} {NOISE_POINTS * NOISE_STEP:g}",
        "setplot noise1", f"wrdata {name}.txt onoise_spectrum", ".endc"]
    spice.run(setup, name, "\n".join(lines), shunt=operating_point.SHUNT)
    density = measure.read_wrdata(setup.folder / f"{name}.txt", ["onoise"])
    if len(density["time"]) != NOISE_POINTS or not np.all(np.isfinite(density["onoise"])):
        raise SimulationError(f"the noise run at CTLE code {code} gave no whole spectrum")
    return density["time"], density["onoise"]


# ---- termination replica ----

# The comparator's clock first rises at RCAL_EDGE; rcal_hi holds that decision by RCAL_READ at every
# corner (0.69 ns after the edge at ss), and the latch's outputs have split by then. Each probe is one
# decision from the operating point at its current, and a decision still open at RCAL_READ is read
# again just before the next edge.
RCAL_EDGE, RCAL_READ, RCAL_LATE = 0.03e-9, 0.8e-9, 1.6e-9
RCAL_VOLTAGE = "v(xrcal.rinp)-v(xrcal.rinn)-v(xrcal.refp)+v(xrcal.refn)"
RCAL_SPLIT = "abs(v(xrcal.op)-v(xrcal.on))"
RCAL_STEPS = 8
RCAL_CURRENT = 50e-6
# input-referred rms noise of the comparator: kT/C of its 40 fF sampling capacitors, an estimate
RCAL_NOISE_MV = 0.3


def termination_circuit(setup):
    """rx_rcal beside rx_bias, with the bench's calibration current and the logic's clock and code bits."""
    lines = [
        # the comparator's transients ring under the trapezoidal rule
        ".option method=gear",
        # the replica ahead of the bias, as in rx_slice, so its devices draw the slice's mismatch
        "xrcal ircal rterm3 rterm2 rterm1 rterm0 ck en chop rcal_hi vbn vdd 0 rx_rcal",
        "Vdd vdd 0 {vdd}", "Iref vdd iref 50u", f"Ircal vdd ircal {RCAL_CURRENT:g}", "xbias iref vbn vdd 0 rx_bias",
        f"Vck cksrc 0 pulse(0 {setup.vdd:g} {RCAL_EDGE:.4g} 20p 20p 780p 1.6n)",
        "Rck cksrc ck 100", "Ven en 0 {vdd}", "Vchop chop 0 0", "Chi rcal_hi 0 0.5f",
        "Cwck ck 0 {0.15f*wire_load}", "Cwiref iref 0 {0.15f*wire_load}", "Cwvbn vbn 0 {0.15f*wire_load}",
        "Cwircal ircal 0 {0.15f*wire_load}", "Cwchop chop 0 {0.15f*wire_load}", "Cwen en 0 {0.15f*wire_load}",
        "Cwhi rcal_hi 0 {0.15f*wire_load}",
    ]
    lines += [f"Vrterm{bit} rterm{bit} 0 0" for bit in range(4)]
    lines += [f"Cwrterm{bit} rterm{bit} 0 {{0.15f*wire_load}}" for bit in range(4)]
    return "\n".join(lines)


def search_code(rcal_mv, offset_mv):
    """The logic's termination search on the replica's voltages less the reference (mV, codes 0..15) and the
    comparator's offset: successive approximation with the comparator's inputs one way, then the other,
    and the rounded mean of the two codes."""
    def approximate(high):
        code = 0
        for bit in (8, 4, 2, 1):
            if high(code | bit):
                code |= bit
        return code
    first = approximate(lambda code: rcal_mv[code] + offset_mv > 0)
    second = approximate(lambda code: rcal_mv[code] - offset_mv > 0)
    return (first + second + 1) // 2


def termination(setup):
    """The termination replica's voltage less the comparator's reference at every rterm code (mV), and the
    comparator's flips at the code nearest the target, one with chop at each level.

    chop swaps the comparator's inputs and reverses the current through the replica, whose voltage then
    differs by its own offset; the search's two passes cancel that too, so the replica's voltage is taken
    as the mean of the two. Each flip is found by bisection on the bench's calibration current, which moves
    the replica's voltage in proportion and nothing else, and is read as that mean voltage at the current
    of the flip. With chop low the comparator turns high where the replica less the reference is minus its
    offset, and with chop high it turns low where it is plus the offset. Returns rcal_mv (16 values, what
    the comparator decides on, its own offset aside), offset_mv, the flips, noise_mv and code, the search's
    result."""
    session = spice.Session(setup, "termination", termination_circuit(setup))

    def set_code(code):
        session.send(*[f"alter vrterm{bit} = {setup.vdd if (code >> bit) & 1 else 0}" for bit in range(4)])

    def levels():
        """The replica's voltage and the reference at the operating point, mV."""
        text = session.send("op", "let replica = 1e3*(v(xrcal.rinp)-v(xrcal.rinn))",
                            "let reference = 1e3*(v(xrcal.refp)-v(xrcal.refn))", "print replica reference")
        values = [re.search(rf"(?m)^{name} = ([-+0-9.eE]+)", text) for name in ("replica", "reference")]
        if not all(values):
            raise SimulationError("the replica's operating point printed no voltage")
        return [float(value[1]) for value in values]

    table = {}
    for chop in (0, 1):
        session.send(f"alter vchop = {setup.vdd if chop else 0}")
        for code in range(16):
            set_code(code)
            table[chop, code] = levels()
    replica = [(table[0, code][0] + table[1, code][0]) / 2 for code in range(16)]
    reference = float(np.mean([table[key][1] for key in table]))
    raw = [value - reference for value in replica]
    if any(later >= earlier for earlier, later in zip(raw, raw[1:])):
        raise SimulationError("the replica's voltage does not fall with every step of the termination code: "
                              + " ".join(f"{value:.1f}" for value in raw))
    code = int(np.argmin(np.abs(raw)))
    set_code(code)

    def decide(current):
        text = session.send(f"alter ircal = {current:.6e}", f"tran 2p {RCAL_READ + 20e-12:.4e} 0 3p",
                            f"meas tran decision find v(rcal_hi) at={RCAL_READ:.4e}",
                            f"let split = {RCAL_SPLIT}", f"meas tran spread find split at={RCAL_READ:.4e}")
        spread = re.search(r"(?m)^spread\s*=\s*([-+0-9.eE]+)", text)
        decision = re.search(r"(?m)^decision\s*=\s*([-+0-9.eE]+)", text)
        if spread and decision and (float(spread[1]) < setup.vdd / 2
                                    or 0.2 * setup.vdd < float(decision[1]) < 0.8 * setup.vdd):
            # a slow decision: the latch may split late in its phase and the SR latch settle later still,
            # so the split is taken over the whole phase and rcal_hi just before the next edge
            text = session.send(f"tran 2p {RCAL_LATE + 20e-12:.4e} 0 3p",
                                f"meas tran decision find v(rcal_hi) at={RCAL_LATE:.4e}",
                                f"let split = {RCAL_SPLIT}", f"meas tran spread max split from={RCAL_EDGE:.4e} "
                                f"to={RCAL_READ + 30e-12:.4e}")
            spread = re.search(r"(?m)^spread\s*=\s*([-+0-9.eE]+)", text)
            decision = re.search(r"(?m)^decision\s*=\s*([-+0-9.eE]+)", text)
        if not decision or not spread:
            raise SimulationError(f"the comparator's probe at {current:.4g} A printed no decision")
        if float(spread[1]) < setup.vdd / 2:
            # no split in the whole phase: the replica sits on the comparator's flip, within its noise
            return None
        value = float(decision[1])
        if 0.2 * setup.vdd < value < 0.8 * setup.vdd:
            raise SimulationError(f"rcal_hi at {value:.3f} V is no logic level")
        return value > setup.vdd / 2

    flips = []
    for chop in (0, 1):
        session.send(f"alter vchop = {setup.vdd if chop else 0}")
        low, high = 0.85 * RCAL_CURRENT, 1.15 * RCAL_CURRENT
        state_low, state_high = decide(low), decide(high)
        if state_low is None or state_high is None or state_low == state_high:
            raise SimulationError(f"with chop = {chop} the comparator did not flip between {low:.3g} and {high:.3g} A")
        for _ in range(RCAL_STEPS):
            middle = (low + high) / 2
            state = decide(middle)
            if state is None:
                low = high = middle
                break
            if state == state_low:
                low = middle
            else:
                high = middle
        flips.append(replica[code] * (low + high) / 2 / RCAL_CURRENT - reference)
    session.close()
    offset = (flips[1] - flips[0]) / 2
    shift = (flips[0] + flips[1]) / 2
    rcal_mv = [value - shift for value in raw]
    return {"rcal_mv": rcal_mv, "offset_mv": offset, "flips_mv": flips, "noise_mv": RCAL_NOISE_MV,
            "code": search_code(rcal_mv, offset)}


# ---- flip-flop ----

def flip_flop(setup):
    """The flip-flop bench at this corner: its figures, and the DACs' threshold shift against code.

    The deck writes its waveforms into the run folder and sim/flipflop.py measures them. Returns
    (figures, curves): curves has tap_mv, thr_mv and trim_mv, 63 values each for the signed codes
    -31..+31, in mV of threshold shift at the latch input, positive raising the threshold (tap: after
    a previous 1)."""
    deck = (ROOT / "bench/dfe_ff.sp").read_text()
    spice.run(setup, "dfe_ff", deck.split("\n", 1)[1].replace(".end\n", "\n"))
    return flipflop.measure(setup.folder), flipflop.dac_curves(setup.folder)


def moving_readout(setup, tap_code, flip, common_mode):
    """The flip-flop deck's stage 4 alone, its tap DAC at tap_code and its inputs about common_mode (V): the
    master's readout of moving inputs, as flipflop.moving_table gives it. flip holds the deck's figures (the
    tracking gain and the aperture)."""
    deck = (ROOT / "bench/dfe_ff.sp").read_text()
    netlist, control = deck.split("\n", 1)[1].split("\n.control\n")
    stage = control[control.index("* ---- stage 4 ----"):control.index(".endc")]
    name = f"moving_tap{tap_code}"
    control = "\n".join([".control", "set noaskquit", f"alterparam tapcode={tap_code}",
                          f"alterparam vcm={common_mode:.6g}",
                          stage.replace("moving.txt", f"{name}.txt").replace("moving_tap.txt", f"{name}_code.txt"),
                          ".endc"])
    spice.run(setup, f"dfe_ff_{name}", f"{netlist}\n{control}")
    return flipflop.moving_curve(setup.folder, flip, f"{name}.txt")


# ---- offsets, TIA offset and clock path on the slice ----

class EdgeSearch:
    """The code at which a latch held in a state leaves it, by bisection over the signed codes.

    m = sign * code runs the same way as the threshold. A latch held at one stays there below its edge
    and leaves above it; held at zero, the other way round. The edge lies between low and high once
    they are adjacent; an end of -32 or +32 was never probed and means the edge lies beyond the trim's
    reach. Six probes settle it, from any start."""

    def __init__(self, state):
        self.state = state
        self.low, self.high = -32, 32

    def probe(self):
        return (self.low + self.high) // 2

    def record(self, m, decision):
        stays = decision == self.state
        if stays == (self.state == 1):
            self.low = m
        else:
            self.high = m

    def done(self):
        return self.high - self.low <= 1


PROBES = 12
LATE = 5e-12


def slice_offsets(setup, codes, trim_mv):
    """Both latches' thresholds with cal = 1 on the rx_slice netlist itself, the TIA's offset, and the
    clock path's delay.

    One operating point, at cal = 1 by the quick continuation, serves both cal states: a DC sweep of
    cal down to 0 from it gives the latch input's DC differential at cal = 0 in two seconds, where a
    second search took 13-55 s.

    The latches remember their last decision: held at one, a latch keeps deciding one up to a higher
    trim code than the one at which a latch held at zero starts deciding one. So each latch's two edges
    are found, and its threshold is their middle. Each probe sets the trim to its far end for one clock
    edge, which puts the latch in the state to be held, then to the code probed for the next edge,
    whose decision is the probe's answer. The two searches take turns, six probes each, in one transient
    that is stopped LATE after a clock crossing at the flip-flops while the next code is chosen; the
    DAC then has most of a UI before the next crossing, and a code set after a crossing no longer moves
    that crossing's decision (the trim is dumped while the master regenerates).

    trim_mv: the trim curve, 63 values for the signed codes -31..+31. Returns a dict of offset_d_mv and
    offset_e_mv (each latch's threshold with every code at zero: minus the trim at the middle of its
    edges), memory_d_mv and memory_e_mv (the trim between the edges), trim_d and trim_e (the codes
    nearest each threshold), end_d and end_e (an edge beyond the trim's reach), tia_offset_mv and
    tia_offset_gain1_mv (the threshold shift that cal = 0 adds at each gain: minus the change of the latch
    input's DC differential),
    clock_path_ps, and probes."""
    trim_mv = np.asarray(trim_mv, dtype=float)
    if trim_mv.shape != (63,) or not np.all(np.isfinite(trim_mv)):
        raise SimulationError("the trim curve needs 63 finite values")
    began = time.time()
    rest = codes | {"trimd": 0, "trime": 0}
    sweep = [f"dc vcal {setup.vdd} 0 {-setup.vdd / 14:.6g}", f"let latch = v({LATCH_IN[0]})-v({LATCH_IN[1]})", "print latch"]
    sweep += [f"alter vgain = {setup.vdd}"] + sweep
    operating_point.slice_point(setup, rest, cal=1, shunts=operating_point.FIRM_SHUNTS,
                                continuations=operating_point.QUICK_CONTINUATIONS, control=sweep)
    rows = re.findall(r"(?m)^\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", setup.after_op)
    tables = [rows[:15], rows[15:]]
    if len(rows) != 30 or any(abs(float(table[0][0]) - setup.vdd) > 1e-6 or abs(float(table[-1][0])) > 1e-6
                              for table in tables):
        raise SimulationError("the sweeps of cal printed no whole table of the latch input at each gain")
    tia_offset_mv, tia_offset_gain1_mv = (-(float(table[-1][1]) - float(table[0][1])) * 1e3 for table in tables)

    print(f"# operating point at cal = 1 and the sweep of cal: {time.time() - began:.1f} s")
    began = time.time()
    sign = 1 if trim_mv[-1] > trim_mv[0] else -1
    searches = {latch: (EdgeSearch(1), EdgeSearch(0)) for latch in ("d", "e")}
    session = spice.Session(setup, "trim_session", "\n".join([decks.pads_open(setup, rest, cal=1), setup.start["op_cal"]]))
    probes = []

    def run_to(until):
        session.send("delete all", f"stop when time > {until:.5e}", "resume" if started else
                     f"tran 1p 4e-9 0 {operating_point.MAX_STEP} uic")
        session.send(f"wrdata trim_session.txt v({DATA_Q[0]},{DATA_Q[1]}) v({ERROR_Q[0]},{ERROR_Q[1]}) "
                     f"v({CLOCK[0]},{CLOCK[1]})")
        return measure.read_wrdata(setup.folder / "trim_session.txt", ["d", "e", "clock"])

    def set_codes(m):
        session.send(*[line for latch in ("d", "e")
                       for line in decks.alter_code(setup, f"trim{latch}", decks.signed(sign * m[latch]))])

    def decision(wave, crossing, latch):
        return int(measure.sample(wave["time"], wave[latch], [crossing + 0.5 * UI])[0] > 0)

    # the clock path, from the first crossing at the flip-flops
    started = False
    wave = run_to(70e-12)
    started = True
    while len(measure.crossings(wave["time"], wave["clock"])) == 0:
        wave = run_to(wave["time"][-1] + UI)
    path = measure.crossings(wave["time"], wave["clock"])[0] - UI

    def read(wave, probe):
        held, counted, side, m = probe
        crossings = measure.crossings(wave["time"], wave["clock"])
        for latch in ("d", "e"):
            at = [crossings[np.argmin(np.abs(crossings - key * UI - path))] for key in (held, counted)]
            state = searches[latch][side].state
            answer = decision(wave, at[1], latch)
            if decision(wave, at[0], latch) != state:
                # not even the trim's far end puts the latch in this state: its edge lies beyond the reach
                answer = 1 - state
            searches[latch][side].record(m[latch], answer)
            probes.append((latch, state, sign * m[latch], answer))

    # probe i holds the latch at edge held and counts the next; the codes change LATE after a crossing
    held = int(np.floor((wave["time"][-1] - path - LATE) / UI)) + 2
    pending = None
    for index in range(PROBES):
        side = index % 2
        run_to((held - 1) * UI + path + LATE)
        set_codes({latch: -31 if searches[latch][side].state == 1 else 31 for latch in ("d", "e")})
        wave = run_to(held * UI + path + LATE)
        path = measure.crossings(wave["time"], wave["clock"])[-1] - held * UI
        if pending:
            read(wave, pending)
        m = {latch: searches[latch][side].probe() for latch in ("d", "e")}
        set_codes(m)
        pending = (held, held + 1, side, m)
        held += 2
    wave = run_to((held - 1) * UI + path + 0.6 * UI)
    read(wave, pending)
    session.close()
    print(f"# trim searches, one transient of {wave['time'][-1] * 1e9:.2f} ns: {time.time() - began:.1f} s")

    edges_at_source = np.arange(1, held) * UI
    crossings = measure.crossings(wave["time"], wave["clock"])
    if len(crossings) < len(edges_at_source) or np.ptp(crossings[2:len(edges_at_source)] - edges_at_source[2:]) > 2e-12:
        raise SimulationError("the clock at the flip-flops does not follow the source edge for edge")
    found = {"clock_path_ps": float(np.mean(crossings[2:len(edges_at_source)] - edges_at_source[2:])) * 1e12,
             "tia_offset_mv": tia_offset_mv, "tia_offset_gain1_mv": tia_offset_gain1_mv, "probes": probes}
    for latch in ("d", "e"):
        edges, beyond = [], False
        for search in searches[latch]:
            if not search.done():
                raise SimulationError(f"the {latch} latch's trim search did not settle")
            inside = [m for m in (search.low, search.high) if abs(m) < 32]
            beyond |= len(inside) < 2
            edges.append(float(np.mean([trim_mv[sign * m + 31] for m in inside])))
        offset = -float(np.mean(edges))
        found |= {f"offset_{latch}_mv": offset, f"memory_{latch}_mv": abs(edges[0] - edges[1]),
                  f"trim_{latch}": int(np.argmin(np.abs(offset + trim_mv))) - 31, f"end_{latch}": beyond}
    return found
