"""Cursors of the pulse at the latch input, as the latch's aperture sees it.

The aperture is taken as a Gaussian window of unit area: its centre and its full width at half maximum
are those that the flip-flop bench measures on the decision. Unit area keeps a DC input at its own value,
so every cursor is in volts at the latch input (the tracking gain stays with the transistor readout).
"""
import numpy as np

FWHM_PER_SIGMA = 2.0 * np.sqrt(2.0 * np.log(2.0))


class CursorError(ValueError):
    pass


def aperture(step, width):
    """a(u) on a grid of `step` seconds, for |u| up to five sigma: a Gaussian of unit area, FWHM `width`."""
    if not (np.isfinite(width) and width > 0 and step > 0):
        raise CursorError(f"an aperture needs a positive width, not {width}")
    sigma = width / FWHM_PER_SIGMA
    half = int(np.ceil(5 * sigma / step))
    u = np.arange(-half, half + 1) * step
    window = np.exp(-0.5 * (u / sigma) ** 2)
    return u, window / window.sum()


def settled(time, pulse, ui):
    """The pulse less its level before it arrives (the median from 12 to 4 UI ahead of its peak).

    An inverse FFT whose DC point is only an estimate adds a constant over the whole record; a causal
    pulse is zero before it arrives, so that constant is the level found there."""
    time, pulse = np.asarray(time, dtype=float), np.asarray(pulse, dtype=float)
    peak = time[int(np.argmax(pulse))]
    before = (time > peak - 12 * ui) & (time < peak - 4 * ui)
    if np.count_nonzero(before) < 8:
        raise CursorError("the pulse's record starts too close to its peak to find its level before it")
    return pulse - np.median(pulse[before])


def sampled(time, pulse, width):
    """y(t) = sum over u of p(t + u) a(u): the pulse as a latch samples it with its aperture centred at t."""
    time, pulse = np.asarray(time, dtype=float), np.asarray(pulse, dtype=float)
    if time.ndim != 1 or time.shape != pulse.shape or len(time) < 8 or not np.all(np.isfinite(pulse)):
        raise CursorError("a pulse needs matching time and value arrays of finite numbers")
    step = np.diff(time)
    if not np.allclose(step, step[0], rtol=1e-6) or step[0] <= 0:
        raise CursorError("a pulse must lie on a uniform, rising time grid")
    _, window = aperture(step[0], width)
    if len(window) >= len(pulse):
        raise CursorError("the aperture is wider than the pulse's record")
    return np.convolve(pulse, window, mode="same")


def at(time, y, tau, ui, first, last):
    """h_k = y(tau + k UI) for k = first..last, as {k: value}."""
    k = np.arange(first, last + 1)
    instants = tau + k * ui
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise CursorError("a cursor falls outside the pulse's record")
    return dict(zip(k.tolist(), np.interp(instants, time, y).tolist()))


def signal(symbols, h):
    """x_n = sum over k of h_k s_(n-k) for the symbols s (+1, -1, or 0 at rest); s is 0 before the
    sequence. Returns x and a mask of the n whose every s_(n-k) lies inside the sequence or before it."""
    symbols = np.asarray(symbols, dtype=float)
    if symbols.ndim != 1 or not np.all(np.isin(symbols, (-1, 0, 1))):
        raise CursorError("symbols must be +1, -1 or 0")
    first, last = min(h), max(h)
    x = np.zeros(len(symbols))
    for k, value in h.items():
        shifted = np.zeros(len(symbols))
        if k >= 0:
            shifted[k:] = symbols[:len(symbols) - k] if k else symbols
        else:
            shifted[:k] = symbols[-k:]
        x += value * shifted
    known = np.arange(len(symbols)) - first < len(symbols)
    known &= symbols != 0
    return x, known


def read_through(x, previous, readout):
    """x as the master reads it: the reading at each held level (readout["level"], mV) after a decision
    of the same sign (readout["same"]) or of the other sign (readout["other"]), interpolated; beyond the
    levels measured the reading stays at the last one."""
    levels = np.asarray(readout["level"], dtype=float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise CursorError("a readout table needs rising levels")
    tables = [np.asarray(readout[key], dtype=float) for key in ("same", "other")]
    if any(table.shape != levels.shape or not np.all(np.isfinite(table)) for table in tables):
        raise CursorError("a readout table needs a finite reading at every level, after either sign")
    x, previous = np.asarray(x, dtype=float), np.asarray(previous, dtype=float)
    same = np.sign(x) * previous > 0
    return np.where(same, np.interp(x, levels, tables[0]), np.interp(x, levels, tables[1]))


def read_moving(x, previous_level, previous_decision, table):
    """x as the master reads it when the input has just moved to x from previous_level, after
    previous_decision (+1 or -1), all in mV. table holds rows (sim/flipflop.moving_table) taken after a
    decision of the present level's sign ("same") and of the other sign ("other"): each row, one magnitude
    of the previous level, gives the reading at its present levels. The reading is interpolated along the
    rows at x and then between them at the previous level's magnitude; beyond the levels and rows measured
    it stays at the last one. A negative x reads as minus the reading of -x after the opposite decision."""
    for kind in ("same", "other"):
        rows = table[kind]
        if len(rows["previous"]) < 1 or np.any(np.diff(rows["previous"]) <= 0):
            raise CursorError(f"a moving readout needs rows of rising previous levels after the {kind} sign")
        for level, reading in zip(rows["level"], rows["reading"]):
            level, reading = np.asarray(level, dtype=float), np.asarray(reading, dtype=float)
            if len(level) < 2 or np.any(np.diff(level) <= 0) or level.shape != reading.shape:
                raise CursorError("each row of a moving readout needs rising levels, with a reading at each")
    x = np.asarray(x, dtype=float)
    previous_level = np.broadcast_to(np.asarray(previous_level, dtype=float), x.shape)
    previous_decision = np.broadcast_to(np.asarray(previous_decision, dtype=float), x.shape)
    sign = np.where(x < 0, -1.0, 1.0)
    read = np.empty(x.shape)
    for n in np.ndindex(x.shape):
        rows = table["same" if previous_decision[n] * sign[n] > 0 else "other"]
        along = [np.interp(x[n] * sign[n], level, reading) for level, reading in zip(rows["level"], rows["reading"])]
        read[n] = sign[n] * np.interp(abs(previous_level[n]), rows["previous"], along)
    return read


def moving_margins(symbols, h, threshold, table):
    """Each decision's margin s_n (r_n - threshold), where r_n is x_n as the master reads it after moving from
    x_(n-1) with the decision s_(n-1) (read_moving), the previous decisions taken as right. The table is
    taken with the tap at its code, so r_n carries the tap's share and the latch's memory. Returns the
    margins of the bits whose cursors all fall inside the sequence, and their indices."""
    symbols = np.asarray(symbols, dtype=float)
    x, known = signal(symbols, h)
    before = np.concatenate([[0.0], x[:-1]])
    previous = np.concatenate([[0.0], symbols[:-1]])
    known &= previous != 0
    margins = symbols * (read_moving(x, before, previous, table) - threshold)
    index = np.nonzero(known)[0]
    return margins[index], index


def toggled(symbols):
    """For each decision n, whether the tap's decision s_(n-1) differs from the one before it, s_(n-2).
    Symbols before the sequence are 0 (at rest), by the same rule; where s_(n-1) is 0 there is no tap."""
    symbols = np.asarray(symbols, dtype=float)
    before = np.concatenate([[0.0], symbols[:-1]])
    earlier = np.concatenate([[0.0, 0.0], symbols[:-2]])[:len(symbols)]
    return before != earlier


def tap_shift_each(symbols, tap_shifts):
    """The tap's share at each decision: tap_shifts = (after a toggle, after a repeat) of the previous
    decision, each in mV (its fraction times tap_mv at its code)."""
    if len(tap_shifts) != 2 or not np.all(np.isfinite(np.asarray(tap_shifts, dtype=float))):
        raise CursorError("the tap needs a finite share after a toggle and after a repeat")
    return np.where(toggled(symbols), float(tap_shifts[0]), float(tap_shifts[1]))


def bit_margins(symbols, h, threshold, tap_shifts, readout=None):
    """Each decision's margin s_n (x_n - T_n), with T_n = threshold + t_n s_(n-1): the data latch with the
    tap's share t_n (tap_shifts[0] where s_(n-1) differs from s_(n-2), tap_shifts[1] where it repeats it)
    and the previous decisions taken as right. With a readout table, x_n is taken as the master reads it
    (read_through), which is what a margin read from the master at the crossing sees, and which carries
    the latch's memory of its last decision. Returns the margins of the bits whose cursors all fall
    inside the sequence, and their indices."""
    if 0 not in h or 1 not in h:
        raise CursorError("the margin needs h0 and h1")
    symbols = np.asarray(symbols, dtype=float)
    x, known = signal(symbols, h)
    previous = np.concatenate([[0.0], symbols[:-1]])
    if readout is not None:
        x = read_through(x, previous, readout)
    margins = symbols * (x - threshold - tap_shift_each(symbols, tap_shifts) * previous)
    index = np.nonzero(known)[0]
    return margins[index], index
