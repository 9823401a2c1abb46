"""The mismatch bench's slices: a data and an error flip-flop each, with the slice's DACs, clock buffer and bias."""
import re

import numpy as np

from sim.corner import ROOT
from sim.decks import UI
from sim.measure import MeasureError

# a parked data q, as it drives its error latch's fb, is its mean and this many harmonics of the clock:
# on two latches parked at tt they left 1-1.5 mV rms of a ripple of 51-123 mV peak to peak
HARMONICS = 4

BENCH_PARTS = """
* the lane's 20 GHz clock as its fundamental alone, 1.053 times the trapezoid's 0.3 V a side, behind
* 50 ohm: 10.2 ps 20-80 % edges, and no corners at which the time step starts again from 0.1 of itself
.subckt clock_sine ckp ckn gnd params: vcm=0.55 vppd=0.6
Vp sp gnd sin({vcm} {1.053*vppd/2} 20g 0 0 -90)
Vn sn gnd sin({vcm} {-1.053*vppd/2} 20g 0 0 -90)
Rp sp ckp 50
Rn sn ckn 50
.ends clock_sine
* the divider's clock gates, 80 fins a side, as on the flip-flop bench
.subckt divider_load ckp ckn
Nloadp 0 ckp 0 0 nmos_lvt l=20n nfin=80
Nloadn 0 ckn 0 0 nmos_lvt l=20n nfin=80
.ends divider_load
* the demultiplexer's input pair on each q, as on the flip-flop bench
.subckt demux_input inp inn vbn vdd
Nip drn inp tail 0 nmos_lvt l=20n nfin=16
Nin drp inn tail 0 nmos_lvt l=20n nfin=16
Ntl tail vbn 0 0 nmos_lvt l=20n nfin=20
Rp vdd drp 3k
Rn vdd drn 3k
.ends demux_input
* the error flip-flop's fb gates on a data q, each side's as one device
* Drain and source sit on mid, the summing nodes' middle, about where the fb pairs' drains and sources
* are (0.41-0.73 V and 0.42-0.59 V at tt). No mismatch, since a dummy load's is immaterial.
.subckt fb_load fbp fbn mid params: fins=1 wire=0
Nfbp mid fbp mid 0 nmos_lvt l=20n nfin={fins}
Nfbn mid fbn mid 0 nmos_lvt l=20n nfin={fins}
Cfbp fbp 0 {wire}
Cfbn fbn 0 {wire}
.ends fb_load
* rx_idac at code 0 as a load: its bleeds and its sign switches, and its five steering switches as one
* device, off. The units dump to vdd at code 0 and carry nothing to the outputs, and the full cell's
* 38 devices were half again the bench's run time.
.subckt dac_off ioutp ioutn vbn vdd vss params: sigvt=34m bleed=1 sign=1 steer=1
Nbpl bleedp vbn vss vss nmos_lvt l=20n nfin={bleed} delvtrand={agauss(0,sigvt/sqrt(bleed),1)}
Nbpu ioutp vbn bleedp vss nmos_lvt l=20n nfin={bleed} delvtrand={agauss(0,sigvt/sqrt(bleed),1)}
Nbnl bleedn vbn vss vss nmos_lvt l=20n nfin={bleed} delvtrand={agauss(0,sigvt/sqrt(bleed),1)}
Nbnu ioutn vbn bleedn vss nmos_lvt l=20n nfin={bleed} delvtrand={agauss(0,sigvt/sqrt(bleed),1)}
Nsp ioutp vdd bus vss nmos_lvt l=20n nfin={sign} delvtrand={agauss(0,sigvt/sqrt(sign),1)}
Nsn ioutn vss bus vss nmos_lvt l=20n nfin={sign} delvtrand={agauss(0,sigvt/sqrt(sign),1)}
Nso bus vss vdd vss nmos_lvt l=20n nfin={steer} delvtrand={agauss(0,sigvt/sqrt(steer),1)}
Cwp ioutp vss {0.15f*wire_load}
Cwn ioutn vss {0.15f*wire_load}
Cwb vbn vss {0.15f*wire_load}
Cws bus vss {0.15f*wire_load}
.ends dac_off
"""


# ---- numbers read from the cells ----

def transistors(text):
    """A cell's transistors by name: drain, gate, source, bulk, model, length and fins as written."""
    return {match[1]: match.groups()[1:]
            for match in re.finditer(r"(?m)^(N\w+) (\S+) (\S+) (\S+) (\S+) (\S+) l=(\S+) nfin=(\S+)", text)}


def fb_gates(text):
    """The fins that rx_dfe_ff puts on each of its fb nets, alike on both, and the wire load of fbp."""
    fins = {"fbp": 0, "fbn": 0}
    for name, (_, gate, _, _, model, length, count) in transistors(text).items():
        if gate not in fins:
            continue
        if (model, length) != ("nmos_lvt", "20n") or not count.isdigit():
            raise MeasureError(f"rx_dfe_ff's {name} on {gate} is not an nmos_lvt of 20n and whole fins")
        fins[gate] += int(count)
    if not fins["fbp"] or fins["fbp"] != fins["fbn"]:
        raise MeasureError(f"rx_dfe_ff's fb nets carry unequal gates: {fins['fbp']} and {fins['fbn']} fins")
    wire = re.search(r"(?m)^Cw\d+ fbp vss (\S+)", text)
    if not wire:
        raise MeasureError("rx_dfe_ff has no wire load on fbp")
    return fins["fbp"], wire[1]


def slave_resistance(text):
    """The value of the slave's load resistor in rx_dfe_ff, as the cell writes it."""
    match = re.search(r"(?m)^Rsp vdd qp (\S+)", text)
    if not match:
        raise MeasureError("rx_dfe_ff has no slave load Rsp vdd qp")
    return match[1]


def dac_parameters(text):
    """Each DAC instance's parameters in rx_slice, by the instance's name: unit and lower fins."""
    found = {}
    for name in ("xdac_tapd", "xdac_tape", "xdac_thr", "xdac_trimd", "xdac_trime"):
        match = re.search(rf"(?m)^{name} .* rx_idac((?:\s+\w+=\S+)+)\s*$", text)
        if not match:
            raise MeasureError(f"rx_slice has no rx_idac instance {name}")
        found[name] = " ".join(match[1].split())
    return found


def dac_off_sizes(text, parameters):
    """The fins of rx_idac's bleed, sign switch and steering switches (summed), at an instance's
    parameters ("unit=5 lower=8"), as dac_off's parameters."""
    values = {name: float(value) for name, value in (item.split("=") for item in parameters.split())}
    devices = transistors(text)

    def fins(name):
        if name not in devices:
            raise MeasureError(f"rx_idac has no device {name}")
        count = devices[name][6].strip("{}")
        try:
            return eval(count, {"__builtins__": {}}, values)
        except (NameError, SyntaxError) as error:
            raise MeasureError(f"rx_idac's {name} has fins {count!r}, which its parameters do not give") from None

    if fins("Nsp") != fins("Nsn") or fins("Nbpl") != fins("Nbnl"):
        raise MeasureError("rx_idac's two sides differ in their sign switches or bleeds")
    steer = sum(fins(f"Nso{bit}") for bit in range(5))
    return f"bleed={fins('Nbpl'):g} sign={fins('Nsp'):g} steer={steer:g}"


DAC = dac_parameters((ROOT / "rx/rx_slice.sp").read_text())
DAC_OFF = {name: dac_off_sizes((ROOT / "rx/rx_idac.sp").read_text(), DAC[name])
           for name in ("xdac_tapd", "xdac_tape", "xdac_thr")}
SLAVE_R = slave_resistance((ROOT / "rx/rx_dfe_ff.sp").read_text())
FB_FINS, FB_WIRE = fb_gates((ROOT / "rx/rx_dfe_ff.sp").read_text())


# ---- the slices ----

def unit_lines(k):
    """One slice's pair of latches: bias, clock buffer, data and error flip-flops and their DACs.

    As in rx_slice, the data flip-flop's fb is its own q and its threshold inputs share its trim nets.
    The error flip-flop's fb is driven, behind the slave's load resistor, with the waveform of the data
    flip-flop's q parked (held_sources, Latches.hold), as the sequencer has it while the error latch is
    trimmed, and the data flip-flop's q drives a load of the error flip-flop's fb gates instead; so both
    latches run their programmes at once, each seeing what it sees in the slice while it is trimmed.
    Against the error latch's fb wired to a parked data latch, its edges agree within 1 mV (failure
    notes, Offset); the data latch's activity reaches the error latch through the shared clock buffer
    and bias as well, but six error latches came out the same with it parked. The trim DACs are rx_idac with
    the slice's parameters, their bits from the deck's sources; the tap and threshold DACs sit at code 0,
    each as dac_off at the sizes of the slice's instance. Each latch has an input of its own, behind 100 ohm
    a side, so that each can be probed at its own level."""
    lines = [
        f"Iref{k} vddb iref{k} 50u",
        f"xbias{k} iref{k} vbn{k} vdd 0 rx_bias",
        f"xsource{k} cks{k}p cks{k}n 0 clock_sine vcm={{vdd-0.15}}",
        f"xbuffer{k} cks{k}p cks{k}n ck{k}p ck{k}n vbn{k} vdd 0 rx_clkbuf",
        f"xdivider{k} ck{k}p ck{k}n divider_load",
        f"xthr{k} thr{k}p thr{k}n vbn{k} vdd 0 dac_off {DAC_OFF['xdac_thr']}",
        *held_sources(k),
        f"Rfh{k}p fh{k}p fe{k}p {SLAVE_R}", f"Rfh{k}n fh{k}n fe{k}n {SLAVE_R}",
        f"xfbload{k} qd{k}p qd{k}n mid fb_load fins={FB_FINS} wire={FB_WIRE}",
    ]
    for kind in "de":
        bits = " ".join(f"b{kind}{k}_{bit}" for bit in range(5, -1, -1))
        lines += [f"Vb{kind}{k}_{bit} b{kind}{k}_{bit} 0 0" for bit in range(6)]
        lines += [f"xtrim{kind}{k} {bits} trim{kind}{k}p trim{kind}{k}n vbn{k} vdd 0 rx_idac {DAC['xdac_trim' + kind]}",
                  f"xtap{kind}{k} tap{kind}{k}p tap{kind}{k}n vbn{k} vdd 0 dac_off {DAC_OFF['xdac_tap' + kind]}",
                  f"Vp{kind}{k} sp{kind}{k} 0 {{vcm}}", f"Vn{kind}{k} sn{kind}{k} 0 {{vcm}}",
                  f"Rp{kind}{k} sp{kind}{k} d{kind}{k}p 100", f"Rn{kind}{k} sn{kind}{k} d{kind}{k}n 100",
                  f"xload{kind}{k} q{kind}{k}p q{kind}{k}n vbn{k} vdd demux_input"]
    lines += [
        f"xffd{k} dd{k}p dd{k}n ck{k}p ck{k}n qd{k}p qd{k}n qd{k}p qd{k}n tapd{k}p tapd{k}n trimd{k}p trimd{k}n "
        f"trimd{k}p trimd{k}n vbn{k} vdd 0 rx_dfe_ff",
        f"xffe{k} de{k}p de{k}n ck{k}p ck{k}n qe{k}p qe{k}n fe{k}p fe{k}n tape{k}p tape{k}n thr{k}p thr{k}n "
        f"trime{k}p trime{k}n vbn{k} vdd 0 rx_dfe_ff",
    ]
    return lines


def circuit(units):
    """The units, and the vectors that the bench reads: the first unit's clock, every q and master."""
    first = units[0]
    lines = [BENCH_PARTS, ".param vcm={vdd-0.15}", "Vdd vdd 0 {vdd}", "Vddb vddb 0 {vdd}", "Vmid mid 0 {vcm}"]
    for k in units:
        lines += unit_lines(k)
    saved = [f"v(ck{first}p)", f"v(ck{first}n)"]
    saved += [f"v(q{kind}{k}{side})" for k in units for kind in "de" for side in "pn"]
    saved += [f"v(xff{kind}{k}.sum{side})" for k in units for kind in "de" for side in "pn"]
    lines += [".save " + " ".join(saved[i:i + 8]) for i in range(0, len(saved), 8)]
    return "\n".join(lines)


# ---- the held fb ----

def held_sources(k):
    """The sources that stand for unit k's parked data q on each side: a sine at each harmonic of the
    clock, in series, the first carrying the mean; set by Latches.hold, at vdd and vdd - 0.3 V until then."""
    lines = []
    for side, start in (("p", "{vdd}"), ("n", "{vdd-0.3}")):
        nets = [f"fh{k}{side}"] + [f"fh{k}{side}_{order}" for order in range(2, HARMONICS + 1)] + ["0"]
        lines += [f"Vh{order}_{k}{side} {nets[order - 1]} {nets[order]} sin({start if order == 1 else 0} 0 "
                  f"{order * 20}g 0 0 0)" for order in range(1, HARMONICS + 1)]
    return lines


def fourier(time, value, span=UI, count=HARMONICS):
    """A waveform over its last `span`: its mean and the complex amplitudes c of its first `count`
    harmonics of 1/span, so that value ~ mean + sum of Re(c e^(2 pi i h t / span)) at absolute time t."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if len(time) < 2 or time[-1] - time[0] < span or not np.all(np.isfinite(value)):
        raise MeasureError(f"a waveform of {len(time)} points over {(time[-1] - time[0]) * 1e12:.1f} ps has no "
                           f"whole last {span * 1e12:.0f} ps")
    grid = np.linspace(time[-1] - span, time[-1], 801)
    sampled = np.interp(grid, time, value)
    turns = 2 * np.pi * grid / span
    mean = float(np.trapezoid(sampled, grid) / span)
    return mean, [complex(2 / span * np.trapezoid(sampled * np.exp(-1j * order * turns), grid))
                  for order in range(1, count + 1)]


def sine_terms(mean, harmonics, span=UI):
    """ngspice sin() parameters (offset, amplitude, frequency, delay, damping, phase in degrees) of the
    series sources that give mean + harmonics (fourier)."""
    return [(mean if order == 1 else 0.0, abs(c), order / span, 0.0, 0.0, float(np.degrees(np.angle(c))) + 90)
            for order, c in enumerate(harmonics, 1)]


def q_wave(time, qp, qn, state, swing):
    """Both sides of a q over the last cycle, each (mean, harmonics) by side, for a latch in `state`:
    the means must lie `swing` apart, p above n in state one."""
    found = {"p": fourier(time, qp), "n": fourier(time, qn)}
    if not (found["p"][0] - found["n"][0]) * (1 if state else -1) > swing:
        raise MeasureError(f"a q in state {state} lies at {found['p'][0]:.3f} V on p and {found['n'][0]:.3f} V on n "
                           f"on average")
    return found
