#!/usr/bin/env python3
"""The lane: block runs at the corner, first-cut codes and phase, then the whole transistor slice with PRBS7."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import stimulus  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 50e-12
PREAMBLE_UI = 16
ERR_INDEX = 12
RESET_RELEASE = 0.3e-9
MAX_STEP = "2p"
# TSPC nodes float at DC, so the slice's operating point needs a path to ground on every node. ngspice's
# rshunt puts one there; it is a simulator option, not a circuit element, and only the operating-point
# runs carry it. 10 Mohm leaks 70 nA a node at 0.7 V, far more than the kit's devices.
SHUNT = 1e7
# Searched at 10 Mohm from nothing, the slice's operating point takes source stepping (20 s to a minute)
# and at ff with some codes fails. From 10 kohm, where every dynamic node is held firmly, it converges in
# seconds, so the search follows the shunt up to 10 Mohm, each step seeded with the last; between 50 and
# 100 kohm a bistable node folds over, which that step passes by source stepping.
SHUNTS = (1e4, 2e4, 5e4, 1e5, 1e6, SHUNT)
# A step that fails is run again with gmin stepping off; if the whole continuation fails, the search
# at 10 Mohm alone is tried with these in turn (a later option overrides an earlier one).
CONTINUATIONS = ("", "gminsteps=0", "rshunt=1e8")
# The transients start from an operating point (.ic of every node, uic) with no shunt, so a dynamic
# node keeps its charge as the kit's devices let it; the search is done once for each set of codes.

# probes inside rx_slice
LATCH_IN = ("xslice.dp", "xslice.dn")
MASTER = ("xslice.xdfe_d.sump", "xslice.xdfe_d.sumn")
CLOCK = ("xslice.ck20p", "xslice.ck20n")
DATA_Q = ("xslice.qdp", "xslice.qdn")
ERROR_Q = ("xslice.qep", "xslice.qen")


class LaneError(RuntimeError):
    pass


# ---- corner, header and netlist ----

class Setup:
    """Where the run's files are, and the corner: from signoff's environment, or built here for a hand run."""

    def __init__(self, corner, bench="lane"):
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / bench / corner).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if "SIGNOFF_HEADER" in os.environ:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.wire_load = float(os.environ.get("SIGNOFF_WIRE_LOAD", "1"))
            self.environment = dict(os.environ)
        else:
            self.corner = corner
            self._hand_run(corner)
        self.start = {}
        self.pads = (0.0, 0.0)

    def _hand_run(self, name):
        limits = tomllib.loads((ROOT / "signoff/anolat.limits.toml").read_text())
        corner = next((c for c in limits["corner"] if c["name"] == name), None)
        if corner is None:
            raise LaneError(f"no corner {name} in signoff/anolat.limits.toml")
        pdk = Path(os.environ["PDK_ROOT"]) / "asap7/models"
        self.vdd = corner["vdd"]
        self.wire_load = corner["params"].get("wire_load", 1.0)
        params = " ".join(f"{key}={value}" for key, value in corner["params"].items())
        self.header = self.folder / "header.spice"
        self.header.write_text(f"* {name}, hand run\n.include {pdk}/ngspice/7nm_{corner['process'].upper()}.pm\n"
                               f".option seed=1\n.temp {corner['temp']}\n.param vdd={self.vdd}\n.param {params}\n")
        config = tomllib.loads((ROOT / "signoff/anolat.toml").read_text())
        cells = config["library"]["cells"]
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text("".join((ROOT / f"rx/{cell}.sp").read_text() for cell in cells))
        init = self.folder / "init"
        init.mkdir(exist_ok=True)
        (init / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                         f"osdi {pdk}/osdi/bsimcmg.osdi\n")
        self.environment = dict(os.environ) | {"SPICE_USERINIT_DIR": str(init)}


def ngspice(setup, name, body, shunt=None, continuations=CONTINUATIONS):
    """Run one deck in the run folder; any error in the log fails the lane.

    With a shunt, the deck searches an operating point, and is run again with the next continuation
    setting while that fails."""
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    for options in continuations if shunt else (None,):
        option = f".option rshunt={shunt:g} {options}".rstrip() if shunt else "* no shunt"
        deck.write_text(f"* anolat lane: {name}\n.include {setup.header}\n.include {setup.netlist}\n"
                        f"{option}\n{body}\n.end\n")
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, stdout=out, stderr=subprocess.STDOUT,
                                  env=setup.environment)
        text = log.read_text(errors="replace")
        if "operating point could not be simulated" not in text:
            break
        print(f"# {name}: no operating point with {option[1:]}")
    bad = re.search(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation interrupted.*|.*aborted.*)$", text)
    if done.returncode != 0 or bad or "Doing analysis" not in text:
        raise LaneError(f"ngspice {name} failed: {bad[0].strip() if bad else 'exit ' + str(done.returncode)}; see {log}")
    return text


def operating_point(setup, circuit, name, seed=None, shunt=SHUNT, continuations=CONTINUATIONS):
    """The operating point of a circuit (every line but the analysis), with the clock at rest and the
    pattern at zero. seed, node voltages by name, goes in as .nodeset.

    Returns every node's voltage by lower-case name, and keeps them as the .ic that the circuit's
    transients start from, under the operating point's name."""
    lines = [circuit, node_lines(".nodeset", seed or {}), ".control", "op", "print all", ".endc"]
    text = ngspice(setup, name, "\n".join(lines), shunt, continuations)
    volts = {node.lower(): float(value) for node, value in re.findall(r"(?m)^([\w.#]+) = ([-+0-9.eE]+)$", text)}
    if len([node for node in nodes(volts) if node.startswith("xslice.")]) < 100:
        raise LaneError(f"the operating point printed {len(nodes(volts))} nodes, too few for the slice")
    setup.start[name] = node_lines(".ic", nodes(volts))
    return volts


def nodes(volts):
    """The node voltages of an operating point's printout, without the branch currents."""
    return {node: value for node, value in volts.items() if "#" not in node}


def node_lines(directive, voltages):
    """.nodeset or .ic lines setting each node's voltage, eight nodes a line."""
    items = sorted(voltages.items())
    return "\n".join(f"{directive} " + " ".join(f"v({node})={value:.6g}" for node, value in items[k:k + 8])
                     for k in range(0, len(items), 8))


def slice_point(setup, codes, cal=0):
    """The node voltages of the slice's operating point with its pads open, by continuation in the shunt
    (SHUNTS)."""
    circuit = pads_open(setup, codes, cal=cal)
    name = "op_cal" if cal else "op_open"
    seed = None
    try:
        for shunt in SHUNTS:
            seed = nodes(operating_point(setup, circuit, name, seed, shunt, CONTINUATIONS[:2]))
    except LaneError as error:
        print(f"# {name}: the continuation in the shunt stopped ({error}); searching at {SHUNT:g} alone")
        seed = nodes(operating_point(setup, circuit, name))
    return seed


def front_point(setup, codes, build):
    """The operating point of a circuit with a driver (and a backplane) on the pads, from the slice's own.

    The AC coupling and the line's shunt branches carry no DC current, so every node between the coupling
    capacitors and the slice sits at its pad's voltage. Seeded with every node of the slice's operating
    point and so, the whole is found in about a second, where a search from the slice's inner nodes alone
    took a minute or more, and at ff failed. build() makes the circuit once the pads' voltages are known
    (the T line's state for a start with uic)."""
    seed = slice_point(setup, codes)
    setup.pads = (seed["inp"], seed["inn"])
    circuit = build()
    if re.search(r"(?m)^X\w+ tp tn ", circuit):
        seed |= {"tp": seed["inp"], "tn": seed["inn"]}
    return operating_point(setup, circuit, "op_front", seed)


def transient(setup, name, circuit, stop, control, start="op_front"):
    """A transient of the circuit from an operating point found before (uic), then the control lines.

    The codes may differ from those of the operating point: a DAC settles within 0.1 ns
    (doc/failures.md), long before anything is counted."""
    if start not in setup.start:
        raise LaneError(f"{name}: no operating point {start} to start from")
    body = "\n".join([circuit, setup.start[start], f".tran 1p {stop:.4e} 0 {MAX_STEP} uic", ".control", "run",
                      *control, ".endc"])
    return ngspice(setup, name, body)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


# ---- decks ----

def sources(setup, codes, cal=0, delay=0.0):
    """Supplies, reference, clock, reset and the static code bits around one rx_slice."""
    lines = [
        "Vslice vdd 0 {vdd}",
        "Vbench vddb 0 {vdd}",
        "Iref vddb iref 50u",
        f"Xclk ckp ckn 0 clock_source delay={delay:.4e} vcm={{vdd-0.15}}",
        f"Vrstn rstn 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 20e-12:.3e} {{vdd}})",
        f"Vcal cal 0 {{{'vdd' if cal else 0}}}",
    ]
    for bus, width in (("ctle", 4), ("tap", 6), ("thr", 6), ("trimd", 6), ("trime", 6)):
        for bit in range(width):
            level = "vdd" if (codes[bus] >> bit) & 1 else "0"
            lines.append(f"V{bus}{bit} {bus}{bit} 0 {{{level}}}")
    return "\n".join(lines)


def slice_line():
    bus = lambda name, width: " ".join(f"{name}{bit}" for bit in range(width - 1, -1, -1))
    return (f"Xslice inp inn ckp ckn iref rstn cal {bus('ctle', 4)} {bus('tap', 6)} {bus('thr', 6)} {bus('trimd', 6)} "
            f"{bus('trime', 6)} {bus('rxd', 16)} err ck625 vdd 0 rx_slice")


def front(setup, pattern):
    """Driver, backplane with each side's DC voltage (for a start from .ic), pads and slice."""
    vp, vn = setup.pads
    return "\n".join([
        f".include {ROOT}/rx/rx_slice.sp",
        f".include {ROOT}/bench/backplane.sp",
        f".include {ROOT}/bench/sources.sp",
        f".include {pattern}",
        "Xdrv tp tn 0 tx_driver",
        "Xpadt tp tn 0 pad_esd",
        f"Xline tp tn inp inn 0 backplane vp={vp:.6g} vn={vn:.6g}",
        "Xpadr inp inn 0 pad_esd",
        slice_line(),
    ])


def pads_open(setup, codes, cal=0, delay=0.0):
    """The slice alone, its pads held by 1 Mohm: the circuit of the trim search and the headroom table."""
    return "\n".join([f".include {ROOT}/rx/rx_slice.sp", f".include {ROOT}/bench/sources.sp",
                      "Rinp inp 0 1meg", "Rinn inn 0 1meg", slice_line(), sources(setup, codes, cal=cal, delay=delay)])


def quiet_front(setup, codes):
    """Driver, backplane and slice with the pattern at rest: the operating point of every pattern deck,
    each of whose patterns is zero until after 4 UI."""
    return "\n".join([front(setup, rest_pattern(setup)), sources(setup, codes)])


def rest_pattern(setup):
    """A driver pattern that stays at zero."""
    pattern = setup.folder / "rest_pattern.sp"
    pattern.write_text(".subckt tx_pattern sym gnd\nVsym sym gnd 0\n.ends tx_pattern\n")
    return pattern


def signed(code):
    """Sign-magnitude code of the DACs: bit 5 is the sign."""
    return (32 if code < 0 else 0) | min(abs(code), 31)


# ---- block runs ----

def ctle_code(setup, tap_fs_mv):
    """The boost code whose small-signal pulse at the latch input leaves the widest margin with the tap.

    Channel, pads, TIA, CTLE and two flip-flops as its load, in AC at every code; the pulse is the
    inverse FFT of the response times the spectrum of one UI of the driver's symbol."""
    pattern = setup.folder / "ac_pattern.sp"
    pattern.write_text(".subckt tx_pattern sym gnd\nVsym sym gnd dc 0 ac 1\n.ends tx_pattern\n")
    count, step = 512, 100e6
    lines = [
        f".include {ROOT}/bench/backplane.sp", f".include {ROOT}/bench/sources.sp", f".include {pattern}",
        "Xdrv tp tn 0 tx_driver", "Xpadt tp tn 0 pad_esd", "Xline tp tn inp inn 0 backplane", "Xpadr inp inn 0 pad_esd",
        "Vdd vdd 0 {vdd}", "Iref vdd iref 50u", "xbias iref vbn vdd 0 rx_bias",
        "xtia inp inn tiap tian vbn vdd 0 rx_tia",
        "xctle tiap tian dp dn cal ctle3 ctle2 ctle1 ctle0 vbn vdd 0 rx_ctle", "Vcal cal 0 0",
        "Vckp ckp 0 {vdd-0.3}", "Vckn ckn 0 {vdd}",
    ]
    for instance in ("d", "e"):
        lines.append(f"xff{instance} dp dn ckp ckn q{instance}p q{instance}n q{instance}p q{instance}n "
                     + " ".join(f"open{instance}{k}" for k in range(6)) + " vbn vdd 0 rx_dfe_ff")
    lines += [f"Vctle{bit} ctle{bit} 0 0" for bit in range(4)]
    lines += [".control"]
    for code in range(16):
        lines += [f"alter Vctle{bit} = {setup.vdd if (code >> bit) & 1 else 0}" for bit in range(4)]
        lines += [f"ac lin {count} {step:g} {count * step:g}", "let re = real(v(dp)-v(dn))", "let im = imag(v(dp)-v(dn))",
                  f"wrdata ac{code}.txt re im"]
    lines += [".endc"]
    ngspice(setup, "ctle_ac", "\n".join(lines), shunt=SHUNT)
    best = None
    for code in range(16):
        wave = measure.read_wrdata(setup.folder / f"ac{code}.txt", ["re", "im"])
        t, p = measure.pulse_from_ac(wave["time"], wave["re"] + 1j * wave["im"], UI, stimulus.ramp_time(stimulus.EDGE_2080))
        cursors = measure.cursors(t, p, UI, before=2, after=8)
        h0, h1 = cursors[0], cursors[1]
        rest = sum(abs(value) for key, value in cursors.items() if key not in (0, 1))
        merit = h0 * 1e3 - abs(h1 * 1e3 - min(max(h1 * 1e3, 0), tap_fs_mv)) - rest * 1e3
        print(f"# code {code}: h0 {h0 * 1e3:.1f} mV, h1 {h1 * 1e3:.1f} mV, other cursors {rest * 1e3:.1f} mV, margin {merit:.1f} mV")
        if best is None or merit > best[1]:
            best = (code, merit)
    return best[0]


def flip_flop(setup):
    """The flip-flop bench at this corner: tracking gain, aperture and the DACs' mV per code.

    The deck writes its waveforms into the run folder, and bench/flipflop.py measures them."""
    import flipflop
    deck = (ROOT / "bench/dfe_ff.sp").read_text()
    ngspice(setup, "dfe_ff", deck.split("\n", 1)[1].replace(".end\n", "\n"))
    return flipflop.measure(setup.folder)


def pulse(setup, codes, delay):
    """An isolated one-UI pulse through channel and front end, with the clock running: the cursors at the latch input."""
    pattern = setup.folder / "pulse_pattern.sp"
    levels = [0] * 4 + [1] + [0] * 40
    points = stimulus.pwl_points(levels, UI)
    pattern.write_text(".subckt tx_pattern sym gnd\nVsym sym gnd pwl(\n" + stimulus.pwl_text(points) + "\n+ )\n.ends tx_pattern\n")
    transient(setup, "pulse", "\n".join([front(setup, pattern), sources(setup, codes, delay=delay)]), 1.8e-9,
              [f"wrdata pulse.txt v({LATCH_IN[0]},{LATCH_IN[1]}) v({CLOCK[0]},{CLOCK[1]})"])
    wave = measure.read_wrdata(setup.folder / "pulse.txt", ["latch", "clock"])
    t, v = wave["time"], wave["latch"]
    base = np.median(v[(t > 0.5e-9) & (t < 1.0e-9)])
    response = v - base
    peak = int(np.argmax(response))
    return t, response, t[peak], wave


def trim_search(setup, codes, delay):
    """Successive approximation of both latches' trim codes on the slice with cal = 1 (R5).

    Each step runs the slice with the input shorted and counts each latch's decisions; the signed
    trim code moves toward the side where the latch decides half ones. Returns signed codes and
    whether each hit an end stop."""
    low, high = {"d": -31, "e": -31}, {"d": 31, "e": 31}
    # every step starts from the operating point at cal = 1 and trim 0
    slice_point(setup, codes, cal=1)
    ends = {}

    def ones(trim):
        run_codes = codes | {"trimd": signed(trim["d"]), "trime": signed(trim["e"])}
        transient(setup, "trim", pads_open(setup, run_codes, cal=1, delay=delay), 0.45e-9,
                  [f"wrdata trim.txt v({DATA_Q[0]},{DATA_Q[1]}) v({ERROR_Q[0]},{ERROR_Q[1]}) v({CLOCK[0]},{CLOCK[1]})"],
                  start="op_cal")
        wave = measure.read_wrdata(setup.folder / "trim.txt", ["d", "e", "clock"])
        edges = measure.crossings(wave["time"], wave["clock"])
        edges = edges[edges > 0.25e-9][:-1]
        at = edges + 0.5 * UI
        return {latch: float(np.mean(measure.sample(wave["time"], wave[latch], at) > 0)) for latch in ("d", "e")}

    top = ones(high)
    bottom = ones(low)
    for latch in ("d", "e"):
        ends[latch] = top[latch] == bottom[latch]
    rising = {latch: top[latch] >= bottom[latch] for latch in ("d", "e")}
    for _ in range(6):
        middle = {latch: (low[latch] + high[latch]) // 2 for latch in ("d", "e")}
        fraction = ones(middle)
        for latch in ("d", "e"):
            if (fraction[latch] > 0.5) == rising[latch]:
                high[latch] = middle[latch]
            else:
                low[latch] = middle[latch]
    return {latch: (low[latch] + high[latch] + 1) // 2 for latch in ("d", "e")}, ends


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

    flip = flip_flop(setup)
    gain = flip["track_gain"]
    codes = {"ctle": ctle_code(setup, flip["tap_fs_mv"]), "tap": 0, "thr": 0, "trimd": 0, "trime": 0}

    front_point(setup, codes, lambda: quiet_front(setup, codes))

    # phase: put the latch's aperture centre on the pulse's peak
    t, response, t_peak, wave = pulse(setup, codes, 0.0)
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
    trims, ends = trim_search(setup, codes | {"tap": 0, "thr": 0}, delay)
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
