"""Waveform measurements shared by the lane and its tests."""
import re
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time, value pairs per vector) as arrays keyed by name."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise MeasureError(f"{path} is missing or empty")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            if number == 1:
                continue
            raise MeasureError(f"{path}:{number}: not numbers: {line[:60]!r}") from None
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or len(data) < 2:
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of data, found shape {data.shape}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    return {"time": time} | {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, value, level=0.0, rising=True):
    """Times where value crosses level in the given direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def transitions(time, value, level=0.0):
    """Times of every crossing of level, either way, in order."""
    return np.sort(np.concatenate([crossings(time, value, level, True), crossings(time, value, level, False)]))


def capture_window(data_times, edges):
    """Least set-up and hold over the clock edges, from the data's crossings either side of each edge.

    An edge with no crossing on one side gives no figure for that side; no edge or no crossing gives None."""
    data_times, edges = np.sort(np.asarray(data_times, dtype=float)), np.asarray(edges, dtype=float)
    if len(edges) == 0 or len(data_times) == 0:
        return None
    setups, holds = [], []
    for edge in edges:
        before, after = data_times[data_times <= edge], data_times[data_times > edge]
        if len(before):
            setups.append(edge - before[-1])
        if len(after):
            holds.append(after[0] - edge)
    return (min(setups) if setups else np.inf, min(holds) if holds else np.inf)


def sample(time, value, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(at, time, value)


def align(received, sent):
    """Offset of received in the sent sequence with fewest mismatches, and the mismatch count.

    received[k] is compared with sent[offset + k]; every offset that keeps the whole received
    run inside sent is tried.
    """
    received, sent = np.asarray(received, dtype=int), np.asarray(sent, dtype=int)
    if len(received) == 0 or len(received) > len(sent):
        raise MeasureError(f"cannot align {len(received)} received bits in {len(sent)} sent")
    best = None
    for offset in range(len(sent) - len(received) + 1):
        errors = int(np.count_nonzero(received != sent[offset:offset + len(received)]))
        if best is None or errors < best[1]:
            best = (offset, errors)
    return best


def word_alignment(words, stream, first, least=128):
    """Where the received words sit in the stream sent: the offset of word 0's bit 0, with errors and bits compared.

    Only words that lie wholly in stream[first:] are compared; the offset with fewest errors among
    those that compare at least `least` bits wins.
    """
    words, stream = np.asarray(words, dtype=int), np.asarray(stream, dtype=int)
    if words.ndim != 2 or words.shape[0] == 0:
        raise MeasureError("no words to align")
    width = words.shape[1]
    best = None
    for offset in range(-width * len(words), len(stream)):
        starts = offset + width * np.arange(len(words))
        whole = (starts >= first) & (starts + width <= len(stream))
        if np.count_nonzero(whole) * width < least:
            continue
        errors = sum(int(np.count_nonzero(words[k] != stream[starts[k]:starts[k] + width])) for k in np.nonzero(whole)[0])
        if best is None or errors < best[1]:
            best = (offset, errors, int(np.count_nonzero(whole)) * width)
    if best is None:
        raise MeasureError(f"fewer than {least} bits of whole words fall in the stream")
    return best


def pulse_from_ac(frequency, response, ui, ramp, points=16384):
    """Pulse response to one UI of a symbol with linear edges of `ramp` (0-100 %), from an AC response on a uniform grid.

    The grid must start at one step above DC; DC takes the first point's value."""
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response, dtype=complex)
    step = frequency[0]
    if len(frequency) < 8 or not np.allclose(np.diff(frequency), step, rtol=1e-6):
        raise MeasureError("the AC response is not on a uniform grid starting one step above DC")
    spectrum = np.concatenate([[response[0].real], response])
    f = np.arange(len(spectrum)) * step
    shape = ui * np.sinc(f * ui) * np.sinc(f * ramp)
    dt = 1.0 / (step * points)
    pulse = np.fft.irfft(spectrum * shape, n=points) / dt
    return np.arange(points) * dt, pulse


def cursors(time, pulse, ui, before=1, after=4):
    """Samples of a pulse at its peak and at whole UIs either side, keyed by cursor number."""
    peak = time[int(np.argmax(pulse))]
    return {k: float(np.interp(peak + k * ui, time, pulse)) for k in range(-before, after + 1)}


def margin(master_mv, bits):
    """Worst signed margin: the master's differential, referred to the latch input, on the side of the bit sent."""
    master_mv, bits = np.asarray(master_mv, dtype=float), np.asarray(bits, dtype=int)
    if len(master_mv) != len(bits) or len(bits) == 0:
        raise MeasureError("margin needs one master sample for each bit")
    signed = np.where(bits == 1, master_mv, -master_mv)
    return float(signed.min()), int(signed.argmin())


def agreement(model_mv, transistor_mv):
    """The model against the transistors on the same bits: the worst margin of each, and
    |model - transistors| / transistors in %, each worst taken over the bits on its own."""
    model_mv, transistor_mv = np.asarray(model_mv, dtype=float), np.asarray(transistor_mv, dtype=float)
    if model_mv.ndim != 1 or model_mv.shape != transistor_mv.shape or len(model_mv) == 0:
        raise MeasureError("the agreement needs one model and one transistor margin for each bit")
    if not (np.all(np.isfinite(model_mv)) and np.all(np.isfinite(transistor_mv))):
        raise MeasureError("a margin is not a finite number")
    model_worst, transistor_worst = float(model_mv.min()), float(transistor_mv.min())
    if transistor_worst <= 0:
        raise MeasureError(f"the transistors' margin is {transistor_worst:.2f} mV: no agreement can be taken against it")
    return model_worst, transistor_worst, abs(model_worst - transistor_worst) / transistor_worst * 100


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn over [start, stop] from a supply of vdd volts; current flows out of the source's + node."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the power window lies outside the run")
    keep = (time >= start) & (time <= stop)
    t = np.concatenate([[start], time[keep], [stop]])
    i = np.interp(t, time, current)
    return float(vdd * np.trapezoid(i, t) / (stop - start))
