"""The slice file: what the logic's slice model reads, written from the model.

    x_n = sum over k of h_k(ctle, gain) s_(n-k)        (s = +-1; 0 while cal = 1)
    f_n = tap_fraction_toggle if p_n != p_(n-1) else tap_fraction_repeat
    T_d = offset_d + (cal ? 0 : tia_offset) + trim_d_mv[trim_d] + f_n tap_mv[tap] p_n - (cal ? memory_d_mv/2 : 0) p_n
    T_e = offset_e + (cal ? 0 : tia_offset) + trim_e_mv[trim_e] + thr_mv[thr] + f_n tap_mv[tap] p_n
          - (cal ? memory_e_mv/2 : 0) q_n
    d_n = (x_n + v > T_d), e_n = (x_n + v > T_e), v ~ N(0, noise_mv)
    rcal_hi = (chop ? -rcal_mv[rterm] : rcal_mv[rterm]) + rcal_offset_mv + w > 0, w ~ N(0, rcal_noise_mv)
with p_n the data latch's previous decision and q_n the error latch's own (+-1): with its input shorted
each latch holds its last decision over a band of memory_mv about its threshold. With gain = 1 the
cursors, tia_offset and noise are the _gain1 keys' values.
"""
import math
from pathlib import Path

VERSION = ("anolat_slice", "3")
CODES = 16
RTERM_CODES = 16
CURVES = ("tap_mv", "thr_mv", "trim_d_mv", "trim_e_mv")
CURSORS = ("cursors_mv", "cursors_gain1_mv")
NUMBERS = ("ui_ps", "phase_ps", "tap_fraction_toggle", "tap_fraction_repeat", "noise_mv", "noise_gain1_mv",
           "offset_d_mv", "offset_e_mv", "tia_offset_mv", "tia_offset_gain1_mv", "memory_d_mv", "memory_e_mv",
           "rcal_offset_mv", "rcal_noise_mv")
NOT_NEGATIVE = ("noise_mv", "noise_gain1_mv", "memory_d_mv", "memory_e_mv", "rcal_noise_mv")
INTEGERS = ("err_index", "mission_ctle", "cursor_first")
LAST_CURSOR = 8


class SliceFileError(ValueError):
    pass


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise SliceFileError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SliceFileError(f"not a finite number: {text!r}")
    return value


def integer(text):
    try:
        return int(text)
    except ValueError:
        raise SliceFileError(f"not an integer: {text!r}") from None


def check_value(key, value):
    """The range of one number of the format."""
    if key == "mission_ctle" and not 0 <= value < CODES:
        raise SliceFileError(f"mission_ctle {value} lies outside 0..15")
    if key in ("ui_ps", "tap_fraction_toggle", "tap_fraction_repeat") and value <= 0:
        raise SliceFileError(f"{key} must be positive")
    if key in NOT_NEGATIVE and value < 0:
        raise SliceFileError(f"{key} must not be negative")


def check(slice_):
    """Every rule of the format, on the values of one slice; returns the slice."""
    for key in ("corner", *NUMBERS, *INTEGERS, *CURSORS, *CURVES, "rcal_mv"):
        if key not in slice_:
            raise SliceFileError(f"no {key}")
    if not slice_["corner"] or len(slice_["corner"].split()) != 1:
        raise SliceFileError("the corner must be one word")
    for key in NUMBERS + INTEGERS:
        check_value(key, slice_[key])
    for key in CURSORS:
        if sorted(slice_[key]) != list(range(CODES)):
            raise SliceFileError(f"{key} needs one line for each CTLE code 0..15")
    counts = {len(values) for key in CURSORS for values in slice_[key].values()}
    if len(counts) != 1:
        raise SliceFileError("every cursors_mv and cursors_gain1_mv line must hold the same count of cursors")
    if slice_["cursor_first"] > 0 or slice_["cursor_first"] + counts.pop() - 1 < LAST_CURSOR:
        raise SliceFileError(f"the cursors must run from cursor_first <= 0 to at least h_{LAST_CURSOR}")
    for key in CURVES:
        if len(slice_[key]) != 63:
            raise SliceFileError(f"{key} needs 63 values, for the codes -31..+31")
    if len(slice_["rcal_mv"]) != RTERM_CODES:
        raise SliceFileError(f"rcal_mv needs {RTERM_CODES} values, for the rterm codes 0..15")
    cursor_values = [v for key in CURSORS for values in slice_[key].values() for v in values]
    for value in [slice_[key] for key in NUMBERS] + cursor_values + [v for key in CURVES for v in slice_[key]] \
            + list(slice_["rcal_mv"]):
        if not math.isfinite(value):
            raise SliceFileError("every value must be a finite number")
    return slice_


def write(path, slice_, comments=()):
    """Write a slice (a dict of the format's keys; cursors_mv and cursors_gain1_mv are {code: [h_k in mV]},
    rcal_mv a list for rterm codes 0..15) with comment lines first."""
    check(slice_)
    lines = [f"# {line}" for line in comments] + [" ".join(VERSION), f"corner {slice_['corner']}"]
    lines += [f"{key} {slice_[key]:.6g}" for key in ("ui_ps",)]
    lines += [f"err_index {slice_['err_index']}", f"mission_ctle {slice_['mission_ctle']}",
              f"phase_ps {slice_['phase_ps']:.3f}", f"cursor_first {slice_['cursor_first']}"]
    for key in CURSORS:
        lines += [f"{key} {code} " + " ".join(f"{value:.4f}" for value in slice_[key][code]) for code in range(CODES)]
    lines += [f"{key} {slice_[key]:.5g}" for key in NUMBERS[2:]]
    lines += [f"{key} " + " ".join(f"{value:.4f}" for value in slice_[key]) for key in CURVES]
    lines += ["rcal_mv " + " ".join(f"{value:.4f}" for value in slice_["rcal_mv"])]
    Path(path).write_text("\n".join(lines) + "\n")


def read_line(slice_, key, values, first_count):
    """One key's line into the slice being read; first_count holds the count of the first cursor line."""
    if key in CURSORS:
        if len(values) < 2:
            raise SliceFileError(f"{key} needs a code and its cursors")
        code = integer(values[0])
        if not 0 <= code < CODES:
            raise SliceFileError(f"{key}: code {code} lies outside 0..15")
        if code in slice_[key]:
            raise SliceFileError(f"a second {key} line for code {code}")
        first_count.setdefault("cursors", len(values) - 1)
        if len(values) - 1 != first_count["cursors"]:
            raise SliceFileError(f"{key}: {len(values) - 1} cursors where the first cursor line has "
                                 f"{first_count['cursors']}")
        slice_[key][code] = [number(value) for value in values[1:]]
    elif key in slice_:
        raise SliceFileError(f"a second {key} line")
    elif key in CURVES or key == "rcal_mv":
        size = 63 if key in CURVES else RTERM_CODES
        if len(values) != size:
            raise SliceFileError(f"{key}: {len(values)} values, not {size}")
        slice_[key] = [number(value) for value in values]
    elif key in NUMBERS + INTEGERS + ("corner",):
        if len(values) != 1:
            raise SliceFileError(f"{key} takes one value")
        slice_[key] = values[0] if key == "corner" else integer(values[0]) if key in INTEGERS else number(values[0])
        if key != "corner":
            check_value(key, slice_[key])
    else:
        raise SliceFileError(f"unknown key {key}")


def read(path):
    """Read a slice file; anything outside the format raises SliceFileError."""
    path = Path(path)
    if not path.is_file():
        raise SliceFileError(f"no slice file {path}")
    slice_ = {key: {} for key in CURSORS}
    first_count = {}
    version = None
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number_}"
        if version is None:
            version = tuple(words)
            if version != VERSION:
                raise SliceFileError(f"{where}: the first line must be '{' '.join(VERSION)}'")
            continue
        try:
            read_line(slice_, words[0], words[1:], first_count)
        except SliceFileError as error:
            raise SliceFileError(f"{where}: {error}") from None
    if version is None:
        raise SliceFileError(f"{path} holds no slice")
    try:
        return check(slice_)
    except SliceFileError as error:
        raise SliceFileError(f"{path}: end of file: {error}") from None
