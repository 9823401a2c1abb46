#!/usr/bin/env python3
"""The logic bench: rx_logic in Verilator trains slice models and checks PRBS, or trains one slice file."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT))
from model import slice_file  # noqa: E402

HARNESS = ROOT / "build/logic/Vlogic_bench"
TT_SLICE = ROOT / "tests/cases/logic/slice_tt.txt"
SHORT_LINE_SLICE = ROOT / "tests/cases/logic/slice_ff_half.txt"
SEED = 1
ERR_INDEX = 12
FLAGS = ("trim_d", "trim_e", "tap", "thr")
# harness exit codes
BAD_FILE = 2
MISBEHAVED = 3
# PRBS7 bits after --slice training
SLICE_PRBS7_BITS = 65536
# trained code tolerances
TRIM_TOLERANCE = 1
LMS_TOLERANCE = 2
NEAR_REACH_TOLERANCE = 2
# We take the widest latch band the offset bench measured (40 latches a corner, 51.5 mV at tt and ss),
# rounded up.
LARGEST_BAND_MV = 52.0
# replica voltage at the target
RCAL_REFERENCE_MV = 100.0
TERM_SCALES = (0.85, 1.0, 1.15)
H1_SEEDS = range(SEED, SEED + 8)
# TERM with both overrides on, rterm 5 and gain 0 (the short line trains gain 1)
TERM_OVERRIDE = 0x215


class LogicError(RuntimeError):
    pass


# slice files

def read_slice(path):
    """A slice file through the model's reader, with the logic's own rule on err_index."""
    try:
        slice_ = slice_file.read(path)
    except slice_file.SliceFileError as error:
        raise LogicError(f"slice file {error}") from None
    if slice_["err_index"] != ERR_INDEX:
        raise LogicError(f"slice file {path}: err_index {slice_['err_index']}: the logic pairs err with word bit "
                         f"{ERR_INDEX}")
    return slice_


def write_slice(slice_, path, notes):
    try:
        slice_file.write(path, slice_, [notes] if isinstance(notes, str) else notes)
    except slice_file.SliceFileError as error:
        raise LogicError(f"slice file {path}: {error}") from None


def cursor(slice_, ctle, k, gain=0):
    return slice_[slice_file.CURSORS[gain]][ctle][k - slice_["cursor_first"]]


def tap_share(slice_):
    """The tap's share at the decision: the mean of its shares after a toggle and after a repeat, which
    PRBS takes about equally often."""
    return (slice_["tap_fraction_toggle"] + slice_["tap_fraction_repeat"]) / 2


def ideal_codes(slice_, ctle, trim_e=None, gain=0):
    """The codes that cancel the slice file's offsets, match h1 with the tap and put the error latch's
    threshold at h0, at the gain step given. The threshold is taken with the trim_e code given (the one
    trained), or the ideal."""
    def best(table, target):
        return min(range(-31, 32), key=lambda code: abs(table[code + 31] - target))
    codes = {"trim_d": best(slice_["trim_d_mv"], -slice_["offset_d_mv"]),
             "trim_e": best(slice_["trim_e_mv"], -slice_["offset_e_mv"])}
    trim_e = codes["trim_e"] if trim_e is None else trim_e
    codes["tap"] = best([tap_share(slice_) * v for v in slice_["tap_mv"]], cursor(slice_, ctle, 1, gain))
    tia = slice_["tia_offset_gain1_mv" if gain else "tia_offset_mv"]
    threshold = slice_["offset_e_mv"] + tia + slice_["trim_e_mv"][trim_e + 31]
    codes["thr"] = best(slice_["thr_mv"], cursor(slice_, ctle, 0, gain) - threshold)
    return codes


def term_outcomes(rcal_mv, offset_mv, noise_mv):
    """The codes the termination search can end on with the file's comparator: the rounded mean of the two
    chop passes' codes. A decision whose margin is within 3 sigma of the comparator's noise can go either
    way, so each such step is followed both ways."""
    def passes(chop, code, bit):
        if not bit:
            return {code}
        margin = (-rcal_mv[code | bit] if chop else rcal_mv[code | bit]) + offset_mv
        raws = {True, False} if abs(margin) < 3 * noise_mv else {margin > 0}
        return set().union(*(passes(chop, code | bit if raw != bool(chop) else code, bit >> 1) for raw in raws))
    return {(first + second + 1) // 2 for first in passes(0, 0, 8) for second in passes(1, 0, 8)}


def term_target(rcal_mv):
    """The largest code whose impedance lies above the target, or 0 when none does."""
    above = [code for code in range(slice_file.RTERM_CODES) if rcal_mv[code] > 0]
    return max(above, default=0)


# harness

def parse_figures(text):
    """'name = value' lines: numbers as int or float, other values as text; a name twice is an error."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise LogicError(f"figure {name} printed twice")
        if re.fullmatch(r"[-+]?\d+", value):
            value = int(value)
        else:
            try:
                value = float(value)
            except ValueError:
                pass
        figures[name] = value
    return figures


def need(figures, *names):
    missing = [name for name in names if not isinstance(figures.get(name), (int, float))]
    if missing:
        raise LogicError("the harness printed no " + ", ".join(missing))
    return [figures[name] for name in names]


def build():
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "build/logic/Vlogic_bench"], capture_output=True, text=True)
    if done.returncode != 0 or not HARNESS.exists():
        raise LogicError("building the harness failed:\n" + done.stdout[-2000:] + done.stderr[-2000:])


def run_harness(*args):
    """Runs the harness; returns (exit code, figures, error text). A crash is an error of the bench."""
    done = subprocess.run([str(HARNESS), *map(str, args)], capture_output=True, text=True)
    if done.returncode not in (0, BAD_FILE, MISBEHAVED):
        raise LogicError(f"the harness ended with code {done.returncode}: {done.stderr[-1000:]}")
    return done.returncode, parse_figures(done.stdout), done.stderr.strip()


def train(slice_path, *args, seed=SEED):
    """A run on a slice file that must be good; a logic that misbehaves is the case's failure."""
    code, figures, error = run_harness("--slice", slice_path, "--seed", seed, *args)
    if code == BAD_FILE:
        raise LogicError(error)
    return figures, ([error] if code else [])


# cases

def check_codes(figures, slice_, ctle, prefix="", gain=0):
    problems = []
    trained = dict(zip(FLAGS, need(figures, *(f"{prefix}{name}_code" for name in FLAGS))))
    ideal = ideal_codes(slice_, ctle, trim_e=trained["trim_e"], gain=gain)
    for name in FLAGS:
        tolerance = TRIM_TOLERANCE if name.startswith("trim") else LMS_TOLERANCE
        if abs(trained[name] - ideal[name]) > tolerance:
            problems.append(f"{prefix}{name} code {trained[name]}, the slice asks for {ideal[name]} +-{tolerance}")
    return problems


def no_flags(figures, prefix=""):
    raised = [name for name in FLAGS if need(figures, f"{prefix}flag_{name}")[0]]
    problems = [f"{prefix}time-out flag {name} raised" for name in raised]
    if need(figures, f"{prefix}flag_rterm")[0]:
        problems.append(f"{prefix}termination flag raised")
    return problems


def check_gain(figures, wanted, prefix=""):
    gain = need(figures, f"{prefix}gain_code")[0]
    return [] if gain == wanted else [f"{prefix}gain step {gain}, not {wanted}"]


def check_term(figures, slice_, prefix=""):
    """The termination code against the search's answers with the file's comparator."""
    expected = term_outcomes(slice_["rcal_mv"], slice_["rcal_offset_mv"], slice_["rcal_noise_mv"])
    code = need(figures, f"{prefix}rterm_code")[0]
    if code not in expected:
        return [f"{prefix}rterm code {code}, the search on the file's comparator gives "
                f"{' or '.join(map(str, sorted(expected)))}"]
    return []


def clean_check(figures, name, bits):
    lock, counted, errors, channel, lost = need(figures, f"{name}_lock", f"{name}_bits", f"{name}_errors",
                                                f"{name}_channel_errors", f"{name}_lock_lost")
    problems = []
    if not lock or lost:
        problems.append(f"{name}: no lock, or lock lost")
    if counted < bits:
        problems.append(f"{name}: {counted} bits checked, not {bits}")
    if errors or channel:
        problems.append(f"{name}: {errors} errors counted, {channel} decisions wrong")
    return problems


def case_tt(folder, slice_path):
    """The tt slice trains with no flag, then PRBS7 and 10^7 bits of PRBS31 check with no error."""
    slice_ = read_slice(slice_path)
    figures, problems = train(slice_path, "--trace", folder / "trace_tt.csv", "--prbs7-bits", 1_000_000,
                              "--prbs31-bits", 10_000_000)
    if problems:
        return problems, figures
    problems += no_flags(figures) + check_codes(figures, slice_, slice_["mission_ctle"]) + check_gain(figures, 0)
    problems += check_term(figures, slice_)
    problems += clean_check(figures, "prbs7", 1_000_000) + clean_check(figures, "prbs31", 10_000_000)
    return problems, figures


def offset_beyond_trim(folder, slice_path):
    slice_ = read_slice(slice_path)
    slice_["offset_d_mv"] = -(slice_["trim_d_mv"][-1] + 20.0)
    slice_["memory_d_mv"] = slice_["memory_e_mv"] = LARGEST_BAND_MV
    path = folder / "slice_offset_beyond_trim.txt"
    write_slice(slice_, path, f"{slice_path} with offset_d_mv {slice_['offset_d_mv']:.1f}, past the trim's reach, "
                              f"and bands of {LARGEST_BAND_MV:g} mV")
    return path


def band_near_reach(folder, slice_path):
    """Both latches with the largest band measured, each offset so that its far edge lies between the
    trim's codes 28 and 29 from zero: the data latch's lower edge (where it leaves a zero, at half
    the band below its threshold) on the negative side, the error latch's upper edge on the positive."""
    slice_ = read_slice(slice_path)
    half = LARGEST_BAND_MV / 2
    trim_d, trim_e = slice_["trim_d_mv"], slice_["trim_e_mv"]
    slice_["offset_d_mv"] = -half - (trim_d[31 - 29] + trim_d[31 - 28]) / 2
    slice_["offset_e_mv"] = half - (trim_e[31 + 28] + trim_e[31 + 29]) / 2
    slice_["memory_d_mv"] = slice_["memory_e_mv"] = LARGEST_BAND_MV
    path = folder / "slice_band_near_reach.txt"
    write_slice(slice_, path, f"{slice_path} with bands of {LARGEST_BAND_MV:g} mV, offset_d_mv "
                              f"{slice_['offset_d_mv']:.1f} and offset_e_mv {slice_['offset_e_mv']:.1f}")
    return path


def silent_far_end(folder, slice_path):
    """The TIA's offset ten times the noise: a silent input leaves the data latch at zero."""
    slice_ = read_slice(slice_path)
    slice_["tia_offset_mv"] = 10 * slice_["noise_mv"]
    path = folder / "slice_silent_far_end.txt"
    write_slice(slice_, path, f"{slice_path} with tia_offset_mv {slice_['tia_offset_mv']:.1f}")
    return path


def h0_beyond_threshold(folder, slice_path):
    """Every cursor scaled so that h0 is 1.25 x the threshold's full scale at both gain steps."""
    slice_ = read_slice(slice_path)
    ctle = slice_["mission_ctle"]
    scales = []
    for gain, key in enumerate(slice_file.CURSORS):
        scales.append(1.25 * slice_["thr_mv"][-1] / cursor(slice_, ctle, 0, gain))
        for code in range(slice_file.CODES):
            slice_[key][code] = [v * scales[-1] for v in slice_[key][code]]
    path = folder / "slice_h0_beyond_threshold.txt"
    write_slice(slice_, path, f"{slice_path} with every cursor x{scales[0]:.3f} and every gain-1 cursor "
                              f"x{scales[1]:.3f}, h0 at 1.25 x the threshold's full scale at both gain steps")
    return path


def term_scaled(folder, slice_path, scale):
    """The replica's impedance, and so its voltage, scaled with R; the reference stays."""
    slice_ = read_slice(slice_path)
    slice_["rcal_mv"] = [scale * (RCAL_REFERENCE_MV + v) - RCAL_REFERENCE_MV for v in slice_["rcal_mv"]]
    path = folder / f"slice_term_r{scale:g}.txt"
    write_slice(slice_, path, f"{slice_path} with the replica's voltage scaled x{scale:g} about a reference of "
                              f"{RCAL_REFERENCE_MV:g} mV")
    return path


def h1_between_codes(folder, slice_path):
    """h1 at the mission code placed midway between the tap's shifts at the ideal tap code k and at k + 1
    (shares averaged), so that either code leaves exactly half a step; returns the path and k."""
    slice_ = read_slice(slice_path)
    ctle = slice_["mission_ctle"]
    low = ideal_codes(slice_, ctle)["tap"]
    share = tap_share(slice_)
    h1 = share * (slice_["tap_mv"][low + 31] + slice_["tap_mv"][low + 32]) / 2
    slice_["cursors_mv"][ctle][1 - slice_["cursor_first"]] = h1
    path = folder / "slice_h1_between_codes.txt"
    write_slice(slice_, path, f"{slice_path} with h1 at CTLE code {ctle} moved to {h1:.3f} mV, midway between tap "
                              f"codes {low} and {low + 1}")
    return path, low


def case_band_near_reach(folder, slice_path):
    """Bands of the largest width measured with each far edge two codes inside the trim's reach: both
    searches end within two codes of the centre, with no flag."""
    path = band_near_reach(folder, slice_path)
    slice_ = read_slice(path)
    figures, problems = train(path, "--prbs7-bits", 32768)
    if problems:
        return problems, figures
    ideal = ideal_codes(slice_, slice_["mission_ctle"])
    for latch in ("trim_d", "trim_e"):
        flag, code = need(figures, f"flag_{latch}", f"{latch}_code")
        if flag:
            problems.append(f"{latch}'s time-out flag raised")
        if abs(code - ideal[latch]) > NEAR_REACH_TOLERANCE:
            problems.append(f"{latch} code {code}, the centre is {ideal[latch]} +-{NEAR_REACH_TOLERANCE}")
    return problems, figures


def case_silent_after_cal(folder, slice_path):
    """The far end falls silent as cal ends and the data latch decides zero: adapt's updates are empty,
    count to the LMS limit, and both LMS flags are set on the way to mission."""
    figures, problems = train(silent_far_end(folder, slice_path), "--silent-after-cal")
    if problems:
        return problems, figures
    for name in ("tap", "thr"):
        if not need(figures, f"flag_{name}")[0]:
            problems.append(f"the {name} loop's flag not raised")
    for name in ("trim_d", "trim_e"):
        if need(figures, f"flag_{name}")[0]:
            problems.append(f"{name}'s time-out flag raised, with the signal still there during cal")
    return problems, figures


def case_offset_beyond_trim(folder, slice_path):
    """An offset past the trim's reach, with the largest band measured: the latch does not flip with its
    trim at the far end, so the search stops there with trim_d's time-out flag, and mission is reached."""
    figures, problems = train(offset_beyond_trim(folder, slice_path), "--prbs7-bits", 32768)
    if problems:
        return problems, figures
    flag, code = need(figures, "flag_trim_d", "trim_d_code")
    if not flag:
        problems.append("trim_d's time-out flag not raised")
    if code != 31:
        problems.append(f"trim_d code {code}, not at its end stop 31")
    return problems, figures


def case_h0_beyond_threshold(folder, slice_path):
    """h0 beyond the threshold DAC's reach at both gain steps: the sequencer takes the gain step, adapts
    again and raises the threshold loop's flag."""
    figures, problems = train(h0_beyond_threshold(folder, slice_path), "--prbs7-bits", 32768)
    if problems:
        return problems, figures
    if not need(figures, "flag_thr")[0]:
        problems.append("the threshold loop's flag not raised")
    return problems + check_gain(figures, 1), figures


def case_term_search(folder, slice_path):
    """The replica at R x 0.85, 1 and 1.15: the search ends on a code that the file's comparator can give,
    and within one code of the largest code whose impedance is above the target, since the offset moves
    each pass by up to a code and the mean of the two is rounded half up."""
    problems, figures = [], {}
    for scale in TERM_SCALES:
        path = term_scaled(folder, slice_path, scale)
        slice_ = read_slice(path)
        figures, failed = train(path)
        if not failed:
            target = term_target(slice_["rcal_mv"])
            code = need(figures, "rterm_code")[0]
            failed = check_term(figures, slice_) + no_flags(figures)
            if abs(code - target) > 1:
                failed.append(f"rterm code {code}, more than one code from {target}")
            figures[f"rterm_code_r{scale:g}"] = code
        problems += [f"R x{scale:g}: {problem}" for problem in failed]
    return problems, figures


def case_rcal_stuck(folder, slice_path):
    """A comparator stuck high ends the search at 15, one stuck low at 0, each with the termination's
    flag; the sequencer goes on to mission."""
    problems = []
    for level, end in (("high", 15), ("low", 0)):
        figures, failed = train(slice_path, "--prbs7-bits", 32768, "--rcal-stuck", level)
        if not failed:
            code, flag = need(figures, "rterm_code", "flag_rterm")
            if code != end or not flag:
                failed.append(f"rterm code {code} and flag {flag}, not {end} and 1")
        problems += [f"stuck {level}: {problem}" for problem in failed]
    return problems, {}


def case_gain_step(folder, slice_path):
    """The 0.5-length line at ff needs the gain step: mission with gain = 1, no flag, and the codes of the
    gain-1 cursors. Then TERM's overrides put their values on the pins, and clearing them gives the
    trained values back."""
    slice_ = read_slice(SHORT_LINE_SLICE)
    figures, problems = train(SHORT_LINE_SLICE, "--prbs7-bits", 65536, "--term-override", TERM_OVERRIDE)
    if problems:
        return problems, figures
    problems += no_flags(figures) + check_gain(figures, 1) + check_codes(figures, slice_, slice_["mission_ctle"], gain=1)
    problems += clean_check(figures, "prbs7", 65536)
    rterm, gain, read_back, released = need(figures, "override_rterm_code", "override_gain_code", "override_read",
                                            "override_released")
    if (rterm, gain, read_back) != (5, 0, TERM_OVERRIDE) or not released:
        problems.append(f"TERM override: pins {rterm} and {gain}, read {read_back:#x}, released {released}")
    return problems, figures


def case_h1_between_codes(folder, slice_path):
    """h1 midway between two tap codes: on every seed the tap freezes on one of them, with a residual of
    at most half a step, since the freeze takes the rounded mean of the last codes."""
    path, low = h1_between_codes(folder, slice_path)
    slice_ = read_slice(path)
    problems = []
    for seed in H1_SEEDS:
        figures, failed = train(path, "--prbs7-bits", 32768, seed=seed)
        if not failed:
            tap = need(figures, "tap_code")[0]
            failed = no_flags(figures) + clean_check(figures, "prbs7", 32768)
            if tap not in (low, low + 1):
                h1 = cursor(slice_, slice_["mission_ctle"], 1)
                residual = h1 - tap_share(slice_) * slice_["tap_mv"][tap + 31]
                failed.append(f"tap code {tap}, residual {residual:.2f} mV, not code {low} or {low + 1}")
        problems += [f"seed {seed}: {problem}" for problem in failed]
    return problems, {}


def case_ctle_rewrite(folder, slice_path):
    """A CTLE code written in mission re-runs cal, and the codes retrain to the new code's cursors."""
    slice_ = read_slice(slice_path)
    mission = slice_["mission_ctle"]
    other = mission + 3 if mission + 3 < slice_file.CODES else mission - 3
    figures, problems = train(slice_path, "--prbs7-bits", 65536, "--retrain", other)
    if problems:
        return problems, figures
    cal, ctle = need(figures, "retrain_cal_seen", "retrain_ctle_code")
    if not cal:
        problems.append("cal was not raised again after the CTLE write")
    if ctle != other:
        problems.append(f"CTLE code {ctle} after the write of {other}")
    problems += no_flags(figures, "retrain_") + check_codes(figures, slice_, other, "retrain_")
    problems += clean_check(figures, "prbs7", 65536) + clean_check(figures, "retrain_prbs7", 65536)
    return problems, figures


def case_injected_errors(folder, slice_path):
    """Errors injected into PRBS31 at known places are counted exactly, each once."""
    injected = 100
    figures, problems = train(slice_path, "--prbs31-bits", 2_000_000, "--inject", injected)
    if problems:
        return problems, figures
    lock, errors, channel, lost, placed = need(figures, "prbs31_lock", "prbs31_errors", "prbs31_channel_errors",
                                               "prbs31_lock_lost", "prbs31_injected_errors")
    if placed != injected:
        problems.append(f"{placed} errors placed, not {injected}")
    if not lock or lost:
        problems.append("no lock, or lock lost")
    if errors != placed or channel:
        problems.append(f"{errors} errors counted for {placed} injected, and {channel} decisions off the bits sent")
    return problems, figures


def case_lock_regained(folder, slice_path):
    """A burst of 8 inverted words drops lock; the checker finds the pattern again and counts no more."""
    figures, problems = train(slice_path, "--prbs7-bits", 32768, "--burst")
    if problems:
        return problems, figures
    lost, relock, counted, after = need(figures, "burst_lock_lost", "burst_relock", "burst_errors_counted",
                                        "burst_errors_after_relock")
    if not lost:
        problems.append("lock held through 256 bit errors")
    if not relock:
        problems.append("lock not found again")
    if counted <= 16 or after:
        problems.append(f"{counted} errors counted in the burst, {after} after lock came back")
    return problems, figures


def case_generator(folder, slice_path):
    """The transmitter's PRBS7 and PRBS31 against a bit-serial form of x^7+x^6+1 and x^31+x^28+1."""
    bits = 200_064
    code, figures, error = run_harness("--generator-check", bits)
    if code:
        return [error], figures
    problems = []
    # PRBS7 has a run of six zeros in every period, PRBS31 none longer than 30
    for name, longest in (("prbs7", range(6, 7)), ("prbs31", range(20, 31))):
        mismatches, ones, zeros = need(figures, f"generator_{name}_mismatches", f"generator_{name}_ones",
                                       f"generator_{name}_longest_zeros")
        if mismatches:
            problems.append(f"{name}: {mismatches} bits off the reference")
        if abs(ones / bits - 0.5) > 0.01 or zeros not in longest:
            problems.append(f"{name}: {ones} ones in {bits} bits, longest run of zeros {zeros}")
    if need(figures, "generator_prbs7_period")[0] != 127:
        problems.append(f"PRBS7 period {figures['generator_prbs7_period']}, not 127")
    return problems, figures


def case_seeds(folder, slice_path):
    """The tt slice, the offset past the trim and h0 past the threshold (with the gain step taken), each with
    twenty other seeds."""
    slice_ = read_slice(slice_path)
    beyond_trim = offset_beyond_trim(folder, slice_path)
    beyond_threshold = h0_beyond_threshold(folder, slice_path)
    problems = []
    for seed in range(SEED + 1, SEED + 21):
        figures, failed = train(slice_path, "--prbs7-bits", 32768, seed=seed)
        if not failed:
            failed = no_flags(figures) + check_codes(figures, slice_, slice_["mission_ctle"])
            failed += clean_check(figures, "prbs7", 32768)
        for path, flag, gain in ((beyond_trim, "flag_trim_d", 0), (beyond_threshold, "flag_thr", 1)):
            figures, trouble = train(path, "--prbs7-bits", 32768, seed=seed)
            if not trouble:
                trouble = [] if need(figures, flag)[0] else [f"{flag} not raised"]
                trouble += check_gain(figures, gain)
            failed += [f"{path.name}: {problem}" for problem in trouble]
        problems += [f"seed {seed}: {problem}" for problem in failed]
    return problems, {}


def case_missing_file(folder, slice_path):
    """A slice file that is not there ends the harness with an error."""
    code, figures, error = run_harness("--slice", folder / "no_such_slice.txt")
    if code != BAD_FILE or "cannot open" not in error:
        return [f"a missing file gave exit code {code}: {error or 'no message'}"], figures
    return [], figures


def garbles(text):
    """Broken copies of a good slice file, each with the line the harness must name."""
    # line numbers of the keys
    lines = text.splitlines()
    index = {line.split()[0]: n for n, line in enumerate(lines, 1) if line.split() and not line.startswith("#")}
    header = index["anolat_slice"]
    noise = index["noise_mv"]
    tap = index["tap_mv"]
    rcal = index["rcal_mv"]
    rcal_noise = index["rcal_noise_mv"]
    first_cursor = next(n for n, line in enumerate(lines, 1) if line.startswith("cursors_mv"))
    gain1_cursor = next(n for n, line in enumerate(lines, 1) if line.startswith("cursors_gain1_mv 3 "))

    def replaced(number, line):
        return "\n".join(lines[:number - 1] + [line] + lines[number:]) + "\n"

    def dropped(number):
        return "\n".join(lines[:number - 1] + lines[number:]) + "\n"

    tap_values = lines[tap - 1].split()
    cursor_values = lines[first_cursor].split()
    gain1_values = lines[gain1_cursor - 1].split()
    end = len(lines)

    # broken copies
    return [
        ("wrong version", replaced(header, "anolat_slice 2"), header),
        ("not a number", replaced(noise, "noise_mv 1.5mV"), noise),
        ("62 tap values", replaced(tap, " ".join(tap_values[:-1])), tap),
        ("unknown key", replaced(noise, "noise_rms_mv 1.5"), noise),
        ("key twice", replaced(noise, lines[tap - 1]), max(noise, tap)),
        ("cursor count", replaced(first_cursor + 1, " ".join(cursor_values[:-1])), first_cursor + 1),
        ("missing key", dropped(tap), end),
        ("cut short", "\n".join(lines[:first_cursor + 3]) + "\n", first_cursor + 4),
        ("no header", "\n".join(line for line in lines if not line.startswith("anolat_slice")) + "\n", header),
        ("15 rcal values", replaced(rcal, " ".join(lines[rcal - 1].split()[:-1])), rcal),
        ("gain-1 cursor count", replaced(gain1_cursor, " ".join(gain1_values[:-1])), gain1_cursor),
        ("no gain-1 line for a code", dropped(gain1_cursor), end),
        ("negative comparator noise", replaced(rcal_noise, "rcal_noise_mv -0.3"), rcal_noise),
    ]


def case_garbled_file(folder, slice_path):
    """Garbled slice files end the harness with an error that names the line."""
    problems = []
    for name, text, line in garbles(Path(slice_path).read_text()):
        path = folder / f"garbled_{name.replace(' ', '_')}.txt"
        path.write_text(text)
        code, _, error = run_harness("--slice", path)
        if code != BAD_FILE or f"line {line}:" not in error:
            problems.append(f"{name}: exit code {code}, '{error}' (line {line} expected)")
    return problems, {}


# run order
CASES = [
    ("tt_trains_and_checks", case_tt),
    ("offset_beyond_trim", case_offset_beyond_trim),
    ("band_near_reach", case_band_near_reach),
    ("silent_after_cal", case_silent_after_cal),
    ("h0_beyond_threshold", case_h0_beyond_threshold),
    ("ctle_rewrite_retrains", case_ctle_rewrite),
    ("injected_errors_counted", case_injected_errors),
    ("missing_slice_file", case_missing_file),
    ("garbled_slice_file", case_garbled_file),
    ("generator_reference", case_generator),
    ("lock_lost_and_regained", case_lock_regained),
    ("twenty_seeds", case_seeds),
    ("term_search", case_term_search),
    ("rcal_stuck", case_rcal_stuck),
    ("gain_step_short_line", case_gain_step),
    ("h1_between_tap_codes", case_h1_between_codes),
]


def bench(folder):
    print(f"logic bench in {folder}, harness {HARNESS.relative_to(ROOT)}, slice {TT_SLICE.relative_to(ROOT)}, seed {SEED}")
    failures = 0
    for name, case in CASES:
        problems, figures = case(folder, TT_SLICE)
        failures += bool(problems)
        print(f"case {name}: {'FAILED: ' + '; '.join(problems) if problems else 'ok'}")
        if name == "tt_trains_and_checks":
            for key in ("words_to_mission", "tap_code", "thr_code", "trim_d_code", "trim_e_code", "rterm_code",
                        "prbs31_bits"):
                if key in figures:
                    print(f"tt_{key} = {figures[key]}")
    print(f"failures = {failures}\ncases = {len(CASES)}")


def one_slice(path, seed, trace):
    """Trains one slice file from reset and checks PRBS7 briefly; the model's bench reads these figures."""
    args = ["--slice", path, "--seed", seed, "--prbs7-bits", SLICE_PRBS7_BITS]
    if trace:
        args += ["--trace", trace]
    code, figures, error = run_harness(*args)
    if code:
        raise LogicError(error)
    names = [f"{name}_code" for name in ("ctle",) + FLAGS + ("rterm", "gain")]
    names += [f"flag_{name}" for name in FLAGS + ("rterm",)]
    names += ["timeouts", "words_to_mission"]
    values = dict(zip(names, need(figures, *names)))
    print(f"seed = {seed}")
    for name in names:
        print(f"{name} = {values[name]}")
    # A slice too weak to lock still prints its codes and flags. We leave its mission errors out, and
    # mission_lock = 0 says so.
    locked = need(figures, "prbs7_lock")[0]
    print(f"mission_lock = {int(bool(locked))}")
    if locked:
        errors, bits = need(figures, "prbs7_errors", "prbs7_bits")
        print(f"mission_errors = {errors}\nmission_bits = {bits}")


def read_trace(path):
    lines = Path(path).read_text().splitlines()
    match = re.fullmatch(r"# slice (\S+) seed (\d+)", lines[0]) if lines else None
    if not match or len(lines) < 3 or lines[1] != "word,state,cal,ctle,tap,thr,trim_d,trim_e,flags":
        raise LogicError(f"{path} is not a training trace")
    columns = lines[1].split(",")
    try:
        rows = [[int(v) for v in line.split(",")] for line in lines[2:]]
    except ValueError:
        raise LogicError(f"{path}: a field that is not an integer") from None
    if any(len(row) != len(columns) for row in rows):
        raise LogicError(f"{path}: a row with the wrong number of fields")
    return match.group(1), int(match.group(2)), {name: [row[i] for row in rows] for i, name in enumerate(columns)}


def plot(trace, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    slice_path, seed, data = read_trace(trace)
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for name in ("tap", "thr", "trim_d", "trim_e"):
        axis.step(data["word"], data[name], where="post", label=name, linewidth=1)
    states = axis.twinx()
    states.step(data["word"], data["state"], where="post", color="0.6", linewidth=0.8, linestyle="--")
    states.set_yticks(range(9), ["idle", "load", "cal d", "cal e", "settle", "adapt", "freeze", "mission", "rterm"],
                      fontsize=6)
    states.set_ylim(-0.5, 8.5)
    axis.set_xlabel("word (625 MHz)", fontsize=7)
    axis.set_ylabel("code", fontsize=7)
    states.set_ylabel("state (dashed)", fontsize=7)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, loc="upper left", ncol=4)
    axis.set_title(f"training from reset: {slice_path}, seed {seed}", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slice", help="train this slice file alone and print its codes and flags")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--trace", help="with --slice: write the codes and state against the word count here")
    parser.add_argument("--plot", nargs=2, metavar=("CSV", "PNG"), help="plot a training trace")
    args = parser.parse_args(argv)
    try:
        if args.plot:
            plot(*args.plot)
            return 0
        build()
        if args.slice:
            one_slice(args.slice, args.seed, args.trace)
            return 0
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic/run").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        bench(folder)
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
