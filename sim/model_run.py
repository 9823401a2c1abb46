"""The model's half of a run: block runs, the model, its slice file and the logic trained on it."""
import copy
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim import blocks
from sim import flipflop
from sim import spice
from sim.corner import ROOT
from sim.decks import ERR_INDEX, UI
from model import budget, cursors, estimate, slice_file
from sim.spice import SimulationError

FIRST, LAST = -1, 60
RJ = 0.5e-12
BER_LEVEL = -12.0
LOGIC_FIGURES = ("ctle_code", "tap_code", "thr_code", "trim_d_code", "trim_e_code", "rterm_code", "gain_code",
                 "flag_rterm", "timeouts", "mission_lock", "words_to_mission")
GAINS = (0, 1)
# the project's line at these fractions of its length, about 8 and 12 dB at 10 GHz
SHORT_LINES = {"half": 0.5, "three_quarter": 0.75}
# The model keeps the small-signal cursors while the pulse at the lane's swing gives h0 and h1 within this
# share of h0 of theirs. At tt that is 2.5 mV, which moves the worst bit's margin by less than a fifth of
# model_agreement's 20 %.
LARGE_SIGNAL_BOUND = 0.02


@dataclass
class Line:
    """One line through the front end: its pulses and cursors at each gain, the CTLE code and phase chosen
    on it, and the noise at the latch input at that code."""
    name: str
    length: float
    sampled: dict
    choice: budget.Choice
    tables: dict
    noises: dict
    gain: int


@dataclass
class Half:
    """What the model's half leaves for the printout and the lane."""
    line: Line
    delay: float
    flip: dict
    curves: dict
    readout: dict
    found: dict
    termination: dict
    slice_path: object
    model_codes: dict
    large_signal: dict = None
    common_mode: float = None
    codes: dict = None
    logic: dict = None
    flags: dict = None
    short: dict = None

    @property
    def choice(self):
        return self.line.choice

    @property
    def gain(self):
        """The front end's gain step that the logic ended on (0 before it trains)."""
        return self.codes.get("gain", 0) if self.codes else 0

    @property
    def table(self):
        return self.line.tables[self.gain]

    @property
    def sampled(self):
        return self.line.sampled[self.gain]

    @property
    def noise(self):
        return self.line.noises[self.gain]

    @property
    def tia_offset(self):
        return self.found["tia_offset_mv" if self.gain == 0 else "tia_offset_gain1_mv"]

    @property
    def h(self):
        """The cursors at the mission code and the model's phase, in mV."""
        return self.table[self.choice.code]

    def offsets(self, codes):
        """Each latch's threshold with its trim at the code given, in mV (cal = 0 adds the TIA's offset)."""
        return (self.found["offset_d_mv"] + budget.shift(self.curves["trim_mv"], codes["trim_d"]),
                self.found["offset_e_mv"] + budget.shift(self.curves["trim_mv"], codes["trim_e"]))

    @property
    def fractions(self):
        """The tap's share at the decision after a toggle and after a repeat of the previous decision."""
        return self.flip["tap_fraction_toggle"], self.flip["tap_fraction_repeat"]

    def tap_shifts(self, codes):
        """The tap's threshold shift at the decision, after a previous 1, in mV: after a toggle and after a
        repeat."""
        tap = budget.shift(self.curves["tap_mv"], codes["tap"])
        return tuple(fraction * tap for fraction in self.fractions)

    def bathtub(self, codes):
        """The estimated log10 error rate over the sampling phase, 0.75 UI either side of the model's, at the
        codes given: (instants, rates, the model's instant)."""
        offset_d, _ = self.offsets(codes)
        time, y = self.sampled[self.choice.code]
        tau = self.choice.tau
        taus = tau + np.arange(-0.75 * UI, 0.75 * UI + 1e-15, 0.25e-12)
        rates = estimate.log10_ber(time, y, taus, UI, FIRST, LAST, self.tap_shifts(codes),
                                   offset_d + self.tia_offset, self.flip["sensitivity_mv"], self.noise, RJ)
        return taus, rates, tau

    def figures(self, codes):
        """The budget term by term, the margin, the codes and the estimates, as (name, value, format)."""
        offset_d, offset_e = self.offsets(codes)
        terms = budget.budget(self.h, self.fractions, self.curves["tap_mv"], codes["tap"], offset_d, offset_e,
                              self.tia_offset, self.flip["sensitivity_mv"])
        taus, rates, tau = self.bathtub(codes)
        time, y = self.sampled[self.choice.code]
        threshold = offset_d + self.tia_offset
        at_phase = estimate.log10_ber(time, y, [tau], UI, FIRST, LAST, self.tap_shifts(codes), threshold,
                                      self.flip["sensitivity_mv"], self.noise, RJ)[0]
        opening = estimate.eye_width(taus, rates, tau, BER_LEVEL)
        return [
            ("h0_mv", terms.h0_mv, ".2f"), ("isi_mv", terms.isi_mv, ".2f"),
            ("h1_residual_mv", terms.h1_residual_mv, ".2f"),
            ("h1_residual_toggle_mv", terms.h1_residual_toggle_mv, ".2f"),
            ("h1_residual_repeat_mv", terms.h1_residual_repeat_mv, ".2f"),
            ("offset_d_trimmed_mv", terms.offset_d_trimmed_mv, ".2f"),
            ("offset_e_trimmed_mv", terms.offset_e_trimmed_mv, ".2f"), ("tia_offset_mv", terms.tia_offset_mv, ".2f"),
            ("sensitivity_mv", terms.sensitivity_mv, ".2f"), ("margin_mv", terms.margin_mv, ".2f"),
            ("tap_code", codes["tap"], "d"), ("thr_code", codes["thr"], "d"), ("trim_d_code", codes["trim_d"], "d"),
            ("trim_e_code", codes["trim_e"], "d"),
            ("noise_mv", self.noise, ".3f"), ("rj_ps", RJ * 1e12, ".2f"),
            ("ber_log10_estimate", at_phase, ".1f"), ("eye_width_ui", opening / UI, ".3f"),
        ]

    def choice_figures(self):
        """The choices and the block runs' figures that the model rests on."""
        h0_largest = max(h[0] for h in self.line.tables[0].values())
        h1_largest = max(abs(h[1]) for h in self.line.tables[0].values())
        found, flip, curves = self.found, self.flip, self.curves
        lines = [
            ("ctle_code", self.choice.code, "d"), ("clock_delay_ps", self.delay * 1e12, ".2f"),
            ("clock_path_ps", found["clock_path_ps"], ".2f"), ("aperture_center_ps", flip["aperture_center_ps"], ".2f"),
            ("aperture_width_ps", flip["aperture_width_ps"], ".2f"),
            ("tap_fraction_toggle", flip["tap_fraction_toggle"], ".4f"),
            ("tap_fraction_repeat", flip["tap_fraction_repeat"], ".4f"),
            ("offset_d_mv", found["offset_d_mv"], ".2f"), ("offset_e_mv", found["offset_e_mv"], ".2f"),
            ("memory_d_mv", found["memory_d_mv"], ".2f"), ("memory_e_mv", found["memory_e_mv"], ".2f"),
            ("trim_end_stops", int(found["end_d"]) + int(found["end_e"]), "d"),
            ("rterm_code", self.termination["code"], "d"), ("rcal_offset_mv", self.termination["offset_mv"], ".2f"),
            ("tia_offset_gain1_mv", found["tia_offset_gain1_mv"], ".2f"),
            ("thr_reach_ratio", budget.shift(curves["thr_mv"], 31) / h0_largest, ".3f"),
            ("tap_reach_ratio", min(self.fractions) * budget.shift(curves["tap_mv"], 31) / h1_largest, ".3f"),
        ]
        if self.common_mode is not None:
            lines.append(("latch_common_mode_mv", self.common_mode * 1e3, ".1f"))
        if self.large_signal is not None:
            large = self.large_signal
            lines += [(f"pulse_{kind}_signal_h{k}_mv", large[kind][k], ".2f")
                      for kind in ("small", "large") for k in (0, 1)]
            lines += [("pulse_large_signal_h0_pct", large["h0_pct"], ".2f"),
                      ("pulse_large_signal_h1_pct", large["h1_pct"], ".2f"),
                      ("pulse_large_signal_taken", int(large["taken"]), "d")]
        return lines


def report(lines, prefix=""):
    for name, value, form in lines:
        print(f"{prefix}{name} = {value:{form}}")


def wrap(delay):
    """A delay folded into [-UI/2, UI/2): the bench clock repeats every UI."""
    return (delay + UI / 2) % UI - UI / 2


def clock_delay(tau, aperture_center, clock_path):
    """The bench clock's delay that puts the aperture centre at tau after the centre of a bit at the driver.

    A bit at the driver is centred (k + 1/2) UI after a whole UI (sim/stimulus.py), and the clock
    source's rising crossing falls at delay + k UI (bench/sources.sp); the flip-flops see it clock_path
    later and sample aperture_center after that (negative: before the crossing)."""
    return wrap(tau + UI / 2 - aperture_center - clock_path)


def train(setup, path, seed=1):
    """The logic bench training the slice file from reset: its figures and its flags."""
    name = Path(path).stem
    environment = dict(os.environ) | {"SIGNOFF_DIR": str(setup.folder / f"logic_{name}")}
    (setup.folder / f"logic_{name}").mkdir(exist_ok=True)
    done = subprocess.run([sys.executable, str(ROOT / "bench/logic.py"), "--slice", str(path), "--seed", str(seed)],
                          cwd=ROOT, capture_output=True, text=True, env=environment)
    log = setup.folder / f"logic_{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"the logic bench failed (exit {done.returncode}); see {log}")
    values = spice.figures(done.stdout)
    if missing := [name for name in LOGIC_FIGURES if name not in values]:
        raise SimulationError(f"the logic bench printed no {', '.join(missing)}")
    flags = {name: int(value) for name, value in values.items() if name.startswith("flag_")}
    return values, flags


def line_model(setup, name, length, rterm, flip, curves):
    """The front end on one line at both gains, the CTLE code and phase chosen on it, and its noise.

    The code and phase are those of the largest margin at full gain. Where that leaves h0 beyond the
    threshold's reach, the logic will step the gain down, so they are chosen on the stepped-down gain."""
    width = flip["aperture_width_ps"] * 1e-12
    fractions = flip["tap_fraction_toggle"], flip["tap_fraction_repeat"]
    sampled = {}
    for gain in GAINS:
        pulses = blocks.timed(f"front end in AC at 16 CTLE codes, {name} line, gain {gain}", blocks.front_end, setup,
                              rterm, gain, length)
        sampled[gain] = {code: (t, cursors.sampled(t, cursors.settled(t, p, UI), width) * 1e3)
                         for code, (t, p) in pulses.items()}
    choice = budget.choose(sampled[0], UI, FIRST, LAST, fractions, curves["tap_mv"], curves["thr_mv"],
                           flip["sensitivity_mv"], reach=False)
    mission_gain = 0
    if not choice.threshold_reached:
        choice = budget.choose(sampled[1], UI, FIRST, LAST, fractions, curves["tap_mv"], curves["thr_mv"],
                               flip["sensitivity_mv"])
        mission_gain = 1
    tables = {gain: {code: cursors.at(t, y, choice.tau, UI, FIRST, LAST) for code, (t, y) in sampled[gain].items()}
              for gain in GAINS}
    noises = {}
    for gain in GAINS:
        spectrum = blocks.timed(f"front end in .noise at the mission code, {name} line, gain {gain}",
                                blocks.front_end_noise, setup, choice.code, rterm, gain, length)
        noises[gain] = estimate.noise_rms(*spectrum, width) * 1e3
    return Line(name=name, length=length, sampled=sampled, choice=choice, tables=tables, noises=noises,
                gain=mission_gain)


def large_signal(setup, line, rterm, flip):
    """The pulse at the lane's swing at the mission code and gain against the small-signal one, at the model's
    phase, and whether the model takes its cursors: where h0 or h1 differ by more than LARGE_SIGNAL_BOUND of
    h0."""
    code = line.choice.code
    time, pulse = blocks.timed(f"front end in a transient at the lane's swing, CTLE code {code}, gain {line.gain}",
                               blocks.front_end_pulse, setup, code, rterm, line.gain, line.length)
    y = cursors.sampled(time, cursors.settled(time, pulse, UI), flip["aperture_width_ps"] * 1e-12) * 1e3
    large = cursors.at(time, y, line.choice.tau, UI, FIRST, LAST)
    small = line.tables[line.gain][code]
    taken = max(abs(large[k] - small[k]) for k in (0, 1)) > LARGE_SIGNAL_BOUND * small[0]
    return {"small": small, "large": large, "taken": taken, "h0_pct": (large[0] / small[0] - 1) * 100,
            "h1_pct": (large[1] / small[1] - 1) * 100}


def offsets_at(setup, code, rterm, trim_mv):
    """Both latches' offsets and the TIA's at both gains, on the slice at cal = 1 with the CTLE at code."""
    rest = {"ctle": code, "tap": 0, "thr": 0, "trimd": 0, "trime": 0, "rterm": rterm, "gain": 0, "chop": 0, "rcal_en": 0}
    found = blocks.timed("slice at cal = 1: operating point, sweeps of cal, trim searches",
                         blocks.slice_offsets, setup, rest, trim_mv)
    for latch in ("d", "e"):
        for state in (1, 0):
            steps = ", ".join(f"{probe:+d} -> {answer}" for name, held, probe, answer in found["probes"]
                              if name == latch and held == state)
            print(f"# trim search, {latch} latch held at {state}: {steps}")
    return found


def slice_content(setup, line, delay, flip, curves, found, termination):
    """The slice file's values for one line."""
    cursors_of = lambda gain: {code: [h[k] for k in range(FIRST, LAST + 1)] for code, h in line.tables[gain].items()}
    return {"corner": setup.corner, "ui_ps": UI * 1e12, "err_index": ERR_INDEX, "mission_ctle": line.choice.code,
            "phase_ps": delay * 1e12, "cursor_first": FIRST, "cursors_mv": cursors_of(0),
            "cursors_gain1_mv": cursors_of(1),
            "tap_fraction_toggle": flip["tap_fraction_toggle"], "tap_fraction_repeat": flip["tap_fraction_repeat"],
            "noise_mv": line.noises[0], "noise_gain1_mv": line.noises[1],
            "offset_d_mv": found["offset_d_mv"], "offset_e_mv": found["offset_e_mv"],
            "tia_offset_mv": found["tia_offset_mv"], "tia_offset_gain1_mv": found["tia_offset_gain1_mv"],
            "memory_d_mv": found["memory_d_mv"], "memory_e_mv": found["memory_e_mv"],
            "rcal_mv": list(termination["rcal_mv"]), "rcal_offset_mv": termination["offset_mv"],
            "rcal_noise_mv": termination["noise_mv"],
            "tap_mv": list(curves["tap_mv"]), "thr_mv": list(curves["thr_mv"]),
            "trim_d_mv": list(curves["trim_mv"]), "trim_e_mv": list(curves["trim_mv"])}


def trained_codes(half, values, flags):
    """The logic's codes on a half, checked against what the model expects of the logic."""
    if int(values["ctle_code"]) != half.choice.code:
        raise SimulationError(f"the logic trained CTLE code {values['ctle_code']:g}, not the mission code "
                              f"{half.choice.code}")
    # The slice model's comparator has its noise, so a replica voltage within it of a step's flip may end
    # the search one code away; more than that is no noise.
    if abs(int(values["rterm_code"]) - half.termination["code"]) > 1:
        raise SimulationError(f"the logic's termination search ended on code {values['rterm_code']:g}, where the "
                              f"replica's voltages put it at {half.termination['code']}")
    half.codes = {"tap": int(values["tap_code"]), "thr": int(values["thr_code"]), "trim_d": int(values["trim_d_code"]),
                  "trim_e": int(values["trim_e_code"]), "rterm": int(values["rterm_code"]),
                  "gain": int(values["gain_code"])}
    half.logic, half.flags = values, flags
    return half


def line_setup(setup, name):
    """A copy of the run's setup whose runs go to a folder of their own, with no operating point yet."""
    other = copy.copy(setup)
    other.folder = setup.folder / name
    other.folder.mkdir(exist_ok=True)
    other.start, other.points = {}, {}
    return other


def short_line(setup, name, length, termination, flip, curves, readout, centre):
    """The model and the logic's training on the project's line at `length` of its own."""
    short = line_model(setup, name, length, termination["code"], flip, curves)
    short_found = offsets_at(setup, short.choice.code, termination["code"], curves["trim_mv"])
    short_delay = clock_delay(short.choice.tau, centre, short_found["clock_path_ps"] * 1e-12)
    short_path = setup.folder / f"slice_{name}.txt"
    slice_file.write(short_path, slice_content(setup, short, short_delay, flip, curves, short_found, termination),
                     [f"written by bench/slice_model.py at {setup.corner} on the line at {length:g} of its length"
                      + (" (hand run)" if setup.hand_run else "")])
    other = Half(line=short, delay=short_delay, flip=flip, curves=curves, readout=readout, found=short_found,
                 termination=termination, slice_path=short_path, model_codes={})
    return trained_codes(other, *blocks.timed(f"logic bench on the {name} line's slice", train, setup, short_path))


def run(setup, slice_copy=None, comments=(), trained=True, short_lines=False):
    """Block runs, the model's choice of CTLE code and phase, the slice file, and (trained) the logic's codes;
    with short_lines, the same on the project's line at 0.5 and 0.75 of its length."""
    # block runs
    flip, curves = blocks.timed("flip-flop deck (bench/dfe_ff.sp)", blocks.flip_flop, setup)
    readout = flipflop.readout_curve(setup.folder)
    termination = blocks.timed("termination replica: its voltage at every code, the comparator's flips",
                               blocks.termination, setup)
    print("# termination replica less the reference at codes 0..15 (mV): "
          + " ".join(f"{value:.1f}" for value in termination["rcal_mv"]))
    line = line_model(setup, "main", 1.0, termination["code"], flip, curves)
    for code, h in line.tables[0].items():
        print(f"# code {code}: h-1 {h[-1]:.1f}, h0 {h[0]:.1f}, h1 {h[1]:.1f}, h2 {h[2]:.1f}, "
              f"sum |h2..h{LAST}| {sum(abs(h[k]) for k in range(2, LAST + 1)):.1f} mV at the model's phase")
    if not line.choice.threshold_reached:
        print("# no code and phase leaves h0 within the threshold DAC's reach")
    large = large_signal(setup, line, termination["code"], flip)

    # offsets, TIA offset and clock path on the slice at the mission code
    found = offsets_at(setup, line.choice.code, termination["code"], curves["trim_mv"])
    point = setup.points["op_cal"]
    common_mode = (point["xslice.dp"] + point["xslice.dn"]) / 2
    centre = flip["aperture_center_ps"] * 1e-12
    delay = clock_delay(line.choice.tau, centre, found["clock_path_ps"] * 1e-12)

    # the slice file
    path = setup.folder / "slice.txt"
    content = slice_content(setup, line, delay, flip, curves, found, termination)
    comments = list(comments) or [f"written by bench/slice_model.py at {setup.corner}" + (" (hand run)" if setup.hand_run else "")]
    slice_file.write(path, content, comments)
    if slice_copy:
        slice_file.write(slice_copy, content, comments)
    print(f"# slice file {path}")

    # The slice file keeps the small-signal cursors at every code and gain: the transient covers one of
    # them, and a set that mixed the two would describe no one front end. The model's own margin takes the
    # large-signal cursors where they differ.
    if large["taken"]:
        line.tables[line.gain][line.choice.code] = large["large"]
    model_codes = {"tap": line.choice.tap_code, "thr": line.choice.thr_code, "trim_d": found["trim_d"],
                   "trim_e": found["trim_e"]}
    half = Half(line=line, delay=delay, flip=flip, curves=curves, readout=readout, found=found,
                termination=termination, slice_path=path, model_codes=model_codes, large_signal=large,
                common_mode=common_mode)
    if not trained:
        return half

    # the logic on the model's slice
    trained_codes(half, *blocks.timed("logic bench on the slice file", train, setup, path))
    if not short_lines:
        return half

    # the short lines, each with its own CTLE code, phase and offsets, at once in folders of their own
    with ThreadPoolExecutor(max_workers=len(SHORT_LINES)) as pool:
        running = {name: pool.submit(short_line, line_setup(setup, name), name, length, termination, flip, curves,
                                     readout, centre)
                   for name, length in SHORT_LINES.items()}
        half.short = {name: future.result() for name, future in running.items()}
    return half
