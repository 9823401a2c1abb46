"""The model's half of a run: block runs at the corner, the peak-distortion model, its slice file, and the
logic trained on it. Bench `model` prints it; the lane runs it first and takes its codes and phase."""
import os
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

import blocks
import flipflop
import spice
from corner import ROOT
from decks import ERR_INDEX, UI
from model import budget, cursors, estimate, slice_file
from spice import SimulationError

FIRST, LAST = -1, 60
RJ = 0.5e-12
BER_LEVEL = -12.0
LOGIC_FIGURES = ("ctle_code", "tap_code", "thr_code", "trim_d_code", "trim_e_code", "timeouts", "mission_errors",
                 "mission_bits", "words_to_mission")


@dataclass
class Half:
    """What the model's half leaves for the printout and the lane."""
    choice: budget.Choice
    delay: float
    table: dict
    sampled: dict
    flip: dict
    curves: dict
    readout: dict
    found: dict
    noise: float
    slice_path: object
    model_codes: dict
    codes: dict = None
    logic: dict = None
    flags: dict = None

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
                                   offset_d + self.found["tia_offset_mv"], self.flip["sensitivity_mv"], self.noise, RJ)
        return taus, rates, tau

    def figures(self, codes):
        """The budget term by term, the margin, the codes and the estimates, as (name, value, format)."""
        offset_d, offset_e = self.offsets(codes)
        terms = budget.budget(self.h, self.fractions, self.curves["tap_mv"], codes["tap"], offset_d, offset_e,
                              self.found["tia_offset_mv"], self.flip["sensitivity_mv"])
        taus, rates, tau = self.bathtub(codes)
        time, y = self.sampled[self.choice.code]
        threshold = offset_d + self.found["tia_offset_mv"]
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
        h0_largest = max(h[0] for h in self.table.values())
        h1_largest = max(abs(h[1]) for h in self.table.values())
        found, flip, curves = self.found, self.flip, self.curves
        return [
            ("ctle_code", self.choice.code, "d"), ("clock_delay_ps", self.delay * 1e12, ".2f"),
            ("clock_path_ps", found["clock_path_ps"], ".2f"), ("aperture_center_ps", flip["aperture_center_ps"], ".2f"),
            ("aperture_width_ps", flip["aperture_width_ps"], ".2f"),
            ("tap_fraction_toggle", flip["tap_fraction_toggle"], ".4f"),
            ("tap_fraction_repeat", flip["tap_fraction_repeat"], ".4f"),
            ("offset_d_mv", found["offset_d_mv"], ".2f"), ("offset_e_mv", found["offset_e_mv"], ".2f"),
            ("memory_d_mv", found["memory_d_mv"], ".2f"), ("memory_e_mv", found["memory_e_mv"], ".2f"),
            ("trim_end_stops", int(found["end_d"]) + int(found["end_e"]), "d"),
            ("thr_reach_ratio", budget.shift(curves["thr_mv"], 31) / h0_largest, ".3f"),
            ("tap_reach_ratio", min(self.fractions) * budget.shift(curves["tap_mv"], 31) / h1_largest, ".3f"),
        ]


def report(lines, prefix=""):
    for name, value, form in lines:
        print(f"{prefix}{name} = {value:{form}}")


def wrap(delay):
    """A delay folded into [-UI/2, UI/2): the bench clock repeats every UI."""
    return (delay + UI / 2) % UI - UI / 2


def clock_delay(tau, aperture_center, clock_path):
    """The bench clock's delay that puts the aperture centre at tau after the centre of a bit at the driver.

    A bit at the driver is centred (k + 1/2) UI after a whole UI (bench/stimulus.py), and the clock
    source's rising crossing falls at delay + k UI (bench/sources.sp); the flip-flops see it clock_path
    later and sample aperture_center after that (negative: before the crossing)."""
    return wrap(tau + UI / 2 - aperture_center - clock_path)


def train(setup, path, seed=1):
    """The logic bench training the slice file from reset: its figures and its time-out flags."""
    environment = dict(os.environ) | {"SIGNOFF_DIR": str(setup.folder / "logic")}
    (setup.folder / "logic").mkdir(exist_ok=True)
    done = subprocess.run([sys.executable, str(ROOT / "bench/logic.py"), "--slice", str(path), "--seed", str(seed)],
                          cwd=ROOT, capture_output=True, text=True, env=environment)
    (setup.folder / "logic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"the logic bench failed (exit {done.returncode}); see {setup.folder / 'logic.log'}")
    values = spice.figures(done.stdout)
    if missing := [name for name in LOGIC_FIGURES if name not in values]:
        raise SimulationError(f"the logic bench printed no {', '.join(missing)}")
    flags = {name: int(value) for name, value in values.items() if name.startswith("flag_")}
    return values, flags


def run(setup, slice_copy=None, comments=(), trained=True):
    """Block runs, the model's choice of CTLE code and phase, the slice file, and (trained) the logic's codes."""
    # block runs
    flip, curves = blocks.timed("flip-flop deck (bench/dfe_ff.sp)", blocks.flip_flop, setup)
    readout = flipflop.readout_curve(setup.folder)
    pulses = blocks.timed("front end in AC at 16 CTLE codes", blocks.front_end, setup)
    width = flip["aperture_width_ps"] * 1e-12
    centre = flip["aperture_center_ps"] * 1e-12
    fractions = flip["tap_fraction_toggle"], flip["tap_fraction_repeat"]
    sensitivity = flip["sensitivity_mv"]
    sampled = {code: (t, cursors.sampled(t, cursors.settled(t, p, UI), width) * 1e3) for code, (t, p) in pulses.items()}

    # CTLE code and phase
    choice = budget.choose(sampled, UI, FIRST, LAST, fractions, curves["tap_mv"], curves["thr_mv"], sensitivity)
    table = {code: cursors.at(t, y, choice.tau, UI, FIRST, LAST) for code, (t, y) in sampled.items()}
    for code, h in table.items():
        print(f"# code {code}: h-1 {h[-1]:.1f}, h0 {h[0]:.1f}, h1 {h[1]:.1f}, h2 {h[2]:.1f}, "
              f"sum |h2..h{LAST}| {sum(abs(h[k]) for k in range(2, LAST + 1)):.1f} mV at the model's phase")
    if not choice.threshold_reached:
        print("# no code and phase leaves h0 within the threshold DAC's reach")

    # offsets, TIA offset and clock path on the slice at the mission code
    rest = {"ctle": choice.code, "tap": 0, "thr": 0, "trimd": 0, "trime": 0}
    found = blocks.timed("slice at cal = 1: operating point, sweep of cal, trim searches",
                         blocks.slice_offsets, setup, rest, curves["trim_mv"])
    for latch in ("d", "e"):
        for state in (1, 0):
            steps = ", ".join(f"{code:+d} -> {answer}" for name, held, code, answer in found["probes"]
                              if name == latch and held == state)
            print(f"# trim search, {latch} latch held at {state}: {steps}")
    delay = clock_delay(choice.tau, centre, found["clock_path_ps"] * 1e-12)
    spectrum = blocks.timed("front end in .noise at the mission code", blocks.front_end_noise, setup, choice.code)
    noise = estimate.noise_rms(*spectrum, width) * 1e3

    # the slice file
    path = setup.folder / "slice.txt"
    content = {"corner": setup.corner, "ui_ps": UI * 1e12, "err_index": ERR_INDEX, "mission_ctle": choice.code,
               "phase_ps": delay * 1e12, "cursor_first": FIRST,
               "cursors_mv": {code: [h[k] for k in range(FIRST, LAST + 1)] for code, h in table.items()},
               "tap_fraction_toggle": fractions[0], "tap_fraction_repeat": fractions[1], "noise_mv": noise,
               "offset_d_mv": found["offset_d_mv"], "offset_e_mv": found["offset_e_mv"],
               "tia_offset_mv": found["tia_offset_mv"], "memory_d_mv": found["memory_d_mv"],
               "memory_e_mv": found["memory_e_mv"],
               "tap_mv": list(curves["tap_mv"]), "thr_mv": list(curves["thr_mv"]),
               "trim_d_mv": list(curves["trim_mv"]), "trim_e_mv": list(curves["trim_mv"])}
    comments = list(comments) or [f"written by bench/model.py at {setup.corner}" + (" (hand run)" if setup.hand_run else "")]
    slice_file.write(path, content, comments)
    if slice_copy:
        slice_file.write(slice_copy, content, comments)
    print(f"# slice file {path}")
    model_codes = {"tap": choice.tap_code, "thr": choice.thr_code, "trim_d": found["trim_d"], "trim_e": found["trim_e"]}
    half = Half(choice=choice, delay=delay, table=table, sampled=sampled, flip=flip, curves=curves, readout=readout,
                found=found,
                noise=noise, slice_path=path, model_codes=model_codes)
    if not trained:
        return half

    # the logic on the model's slice
    values, flags = blocks.timed("logic bench on the slice file", train, setup, path)
    if int(values["ctle_code"]) != choice.code:
        raise SimulationError(f"the logic trained CTLE code {values['ctle_code']:g}, not the mission code {choice.code}")
    half.codes = {"tap": int(values["tap_code"]), "thr": int(values["thr_code"]),
                  "trim_d": int(values["trim_d_code"]), "trim_e": int(values["trim_e_code"])}
    half.logic, half.flags = values, flags
    return half
