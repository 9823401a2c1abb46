#!/usr/bin/env python3
"""Known answers for the flip-flop bench's measurements (sim/flipflop.py) on synthetic waveforms."""
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from sim import flipflop  # noqa: E402

PS = 1e-12


def raises(call, *args, **kwargs):
    try:
        call(*args, **kwargs)
    except flipflop.MeasureError:
        return
    raise AssertionError(f"{call.__name__} accepted a bad input")


def clock(t, first=10 * PS, edge=6 * PS):
    """A differential clock of 0.6 V with linear edges, rising crossings at first + k * 50 ps."""
    phase = np.mod(t - first + edge / 2, 50 * PS)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - 25 * PS) / edge, 0, 1)
    return 0.6 * (rise - fall) - 0.3


# ---- DC thresholds ----

def test_dc_threshold():
    level = np.arange(-0.0625, 1.0, 0.0625) * 0.3
    for zero in (0.1234, 0.0311, 0.2507):
        master = np.tanh((level - zero) / 0.15) * 0.4
        assert abs(flipflop.dc_threshold(level, master) - zero) < 0.3e-3, zero
        # a falling transfer gives the same zero
        assert abs(flipflop.dc_threshold(level, -master) - zero) < 0.3e-3
    raises(flipflop.dc_threshold, level, np.ones_like(level))
    raises(flipflop.dc_threshold, level, np.sin(level * 60))
    raises(flipflop.dc_threshold, level, np.full_like(level, np.nan))
    raises(flipflop.dc_threshold, level[:1], level[:1])


# ---- bisection ----

def bisect(threshold, low, high, steps=8):
    levels, decisions = [], []
    for _ in range(steps):
        middle = (low + high) / 2
        levels.append(middle)
        decisions.append(middle > threshold)
        if middle > threshold:
            high = middle
        else:
            low = middle
    return levels, decisions


def test_bisected():
    levels, decisions = bisect(0.0123, -0.03, 0.02)
    found, width = flipflop.bisected(levels, decisions)
    assert abs(found - 0.0123) <= width / 2 + 1e-12 and width < 0.2e-3, (found, width)
    # an unresolved decision is left out, the rest still bracket the threshold
    decisions[-1] = None
    found, width = flipflop.bisected(levels, decisions)
    assert abs(found - 0.0123) <= width / 2 + 1e-12
    # a threshold outside the bracket never flips
    raises(flipflop.bisected, *bisect(0.05, -0.03, 0.01))
    raises(flipflop.bisected, *bisect(-0.05, -0.03, 0.01))
    # 1 below a 0 is garbled
    raises(flipflop.bisected, [0.0, 0.01, 0.005], [True, False, False])
    # too few steps to narrow the bracket
    raises(flipflop.bisected, *bisect(0.0123, -0.05, 0.45, steps=3))


# ---- tap settling ----

def step_trace(t, start, tau, final=0.2, ring=0.0):
    """The tap's share: -final before start, then an exponential to +final, with optional ringing."""
    x = np.clip(t - start, 0, None)
    share = final - 2 * final * np.exp(-x / tau) + ring * final * np.exp(-x / (3 * tau)) * np.sin(x / tau)
    return np.where(t < start, -final, share)


def test_settle_time():
    t = np.arange(0, 60, 0.25) * PS
    for tau in (3 * PS, 6 * PS):
        for final in (0.2, -0.15):
            share = step_trace(t, 25 * PS, tau, final)
            found = flipflop.settle_time(t, share, 0.0, 55 * PS)
            reached = 1 - 2 * np.exp(-30 * PS / tau)
            expected = 25 * PS - tau * np.log((1 - 0.9 * reached) / 2)
            assert abs(found - expected) < 0.1 * PS, (tau, final, found, expected)
    # the last rise through 90 % counts: ringing back below it moves the answer later
    ringing = step_trace(t, 25 * PS, 3 * PS, 0.2, ring=0.6)
    ratio = ringing / np.interp(55 * PS, t, ringing)
    last = t[np.nonzero(ratio < 0.9)[0][-1]]
    assert flipflop.settle_time(t, ringing, 0.0, 55 * PS) >= last
    assert flipflop.settle_time(t, ringing, 0.0, 55 * PS) > 25 * PS + 3 * PS * np.log(20) + 1 * PS
    # no rise through 90 % in the window: the share was there already
    raises(flipflop.settle_time, t, np.full_like(t, 0.2), 0.0, 55 * PS)
    # no share at the sampling crossing
    raises(flipflop.settle_time, t, np.zeros_like(t), 0.0, 55 * PS)
    # the sampling crossing lies past the trace
    raises(flipflop.settle_time, t, step_trace(t, 25 * PS, 3 * PS), 0.0, 80 * PS)


# ---- aperture ----

def test_aperture():
    times = np.array([-15, -12, -9, -7, -5, -3, -1, 2, 5, 9]) * PS
    for centre, sigma in ((-3 * PS, 2.5 * PS), (-1 * PS, 3.5 * PS)):
        shifts = 12e-3 * np.exp(-0.5 * ((times - centre) / sigma) ** 2)
        found, width = flipflop.aperture(times, shifts)
        assert abs(found - centre) < 0.3 * PS, found
        assert abs(width - 2.3548 * sigma) < 0.4 * PS, width
        # the order the points come in does not matter
        assert np.allclose(flipflop.aperture(times[::-1], shifts[::-1]), (found, width))
    # a window cut off at the last pulse time has no right half-height point
    cut = 12e-3 * np.exp(-0.5 * ((times - 8 * PS) / (3 * PS)) ** 2)
    raises(flipflop.aperture, times, cut)
    raises(flipflop.aperture, times, np.zeros_like(times))
    raises(flipflop.aperture, times[:3], cut[:3])


# ---- gain and readout ----

def test_gain_and_readout():
    levels = np.array([0.0, 0.01, -0.005, 0.004, 0.0015, 0.003, 0.0025])
    readouts = 1.7 * (levels - 0.002)
    assert abs(flipflop.gain_slope(levels, readouts, 0.002) - 1.7) < 1e-9
    assert abs(flipflop.readout_at(levels, readouts, 0.0022) - 1.7 * 0.0002) < 1e-9
    raises(flipflop.gain_slope, levels[:2], readouts[:2], 0.002)
    raises(flipflop.readout_at, levels, readouts, 0.5)


# ---- one bisection run ----

def test_step_readings():
    t = np.arange(0, 94.25, 0.25) * PS
    ck = clock(t, 10 * PS)
    # q from -0.28 V to +0.28 V, through zero 21 ps after the test edge, with a 2 ps pulse at +1 ps
    q = np.where(t < 76 * PS, -0.28, np.clip(-0.28 + (t - 76 * PS) * 0.056e12, -0.28, 0.28))
    drive = 0.004 + 0.06 * ((t > 60 * PS) & (t < 62 * PS))
    wave = {"time": t, "input0": drive, "q0": q, "master0": q, "clock0": ck}
    found = flipflop.step_readings(wave, 0)
    assert abs(found["level"] - 0.004) < 1e-12 and found["decision"] is True
    assert abs(found["edge"] - 60 * PS) < 0.3 * PS, found["edge"]
    assert abs(found["pulse"] - 1 * PS) < 0.2 * PS, found["pulse"]
    # q reaches 0.9 of 0.28 V at 85.5 ps, just after the falling crossing: not a full swing in time
    assert found["full"] is False
    early = wave | {"q0": np.where(t < 66 * PS, -0.28, np.clip(-0.28 + (t - 66 * PS) * 0.056e12, -0.28, 0.28))}
    assert flipflop.step_readings(early, 0)["full"] is True
    # no state held before the edge
    raises(flipflop.step_readings, wave | {"q0": np.zeros_like(t)}, 0)


# ---- 20 GHz decisions ----

# the probes' launching edges in the synthetic waveforms: on BITS, q toggles at 2, 4 and 9 and repeats
# at 7, 11 (after a 0) and 13
LAUNCHES = (0, 2, 4, 7, 9, 11, 13)


def main_wave(bits, delay=11 * PS, stuck=False, flip=None, share_sign=1.0, toggle=0.2, repeat=0.2,
              launches=LAUNCHES):
    """Synthetic stage-3 waveforms: clock edges at 50 + 50k ps, q following each bit after `delay`; the
    probes' share reaches `toggle` (V) at the crossing after a launch where q toggles, `repeat` where it
    repeats."""
    t = np.arange(0, 50 * (len(bits) + 1) + 40, 0.5) * PS
    edges = (50 + 50 * np.arange(len(bits))) * PS
    wave = {"time": t, "clock_a": clock(t, 50 * PS), "clock_b": clock(t, 50 * PS)}
    decided = list(bits)
    if flip is not None:
        decided[flip] ^= 1
    level = np.zeros_like(t)
    pattern = np.zeros_like(t)
    probe = np.zeros_like(t)
    for k, edge in enumerate(edges):
        level[t >= edge + delay] = 0.3 if decided[k] else -0.3
        pattern[t >= edge - 30 * PS] = 1 if bits[k] else -1
        probe[t >= edge - 30 * PS] = 0.3 if k in launches else 0.0
    q = np.full_like(t, 0.3) if stuck else np.convolve(level, np.ones(5) / 5, mode="same")
    wave |= {"pattern": pattern, "score": ((t > 120 * PS) & (t < edges[-1] + 20 * PS)).astype(float), "segment": np.zeros_like(t),
             "din": pattern * 0.06, "probe": probe, "q_data": q, "q_error": q,
             "m_data": q, "m_error": q, "i_data": np.full_like(t, -1.2e-3), "i_error": np.full_like(t, -1.6e-3)}
    # probes: both regenerate to +0.3 after a set bit; the share rises from 25 ps after each edge
    up = np.full_like(t, 0.3)
    down = np.full_like(t, 0.3)
    for k, edge in enumerate(edges):
        if k not in launches:
            continue
        sign = -share_sign if decided[k] else share_sign
        size = toggle if k == 0 or decided[k] != decided[k - 1] else repeat
        window = (t >= edge + 25 * PS) & (t < edge + 75 * PS)
        x = t[window] - edge - 25 * PS
        share = sign * size * (1 - np.exp(-x / (3 * PS)))
        up[window] = share / 2
        down[window] = -share / 2
    wave |= {"m_up": up, "m_down": down}
    return wave


BITS = [1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1]


def test_data_figures():
    wave = main_wave(BITS)
    bits = flipflop.data_decisions(wave)
    figures = flipflop.data_figures(wave, bits)
    assert figures["data_errors"] == 0 and figures["data_bits"] == len(BITS) - 2, figures
    # q crosses zero half way through the 5-point smoothing after its step
    assert abs(figures["clk_to_q_ps"] - 11.0) < 1.0, figures["clk_to_q_ps"]
    assert abs(flipflop.data_figures(main_wave(BITS, delay=20 * PS), bits)["clk_to_q_ps"] - 20.0) < 1.0
    assert abs(figures["idd_data_ma"] - 1.2) < 1e-6 and abs(figures["idd_error_ma"] - 1.6) < 1e-6
    # one wrong decision is counted
    wrong = main_wave(BITS, flip=6)
    assert flipflop.data_figures(wrong, flipflop.data_decisions(wrong))["data_errors"] == 1
    # a stuck flip-flop has no clock-to-q
    stuck = main_wave(BITS, stuck=True)
    raises(flipflop.data_figures, stuck, flipflop.data_decisions(stuck))
    # no clock crossing at all
    flat = main_wave(BITS) | {"clock_a": np.full_like(wave["time"], 0.3)}
    raises(flipflop.data_decisions, flat)


def test_tap_traces():
    wave = main_wave(BITS)
    events = flipflop.tap_traces(wave, flipflop.data_decisions(wave))
    toggles = [e for e in events if e["toggled"]]
    repeats = [e for e in events if not e["toggled"]]
    # the first edge follows the operating point and is left out
    assert len(toggles) == 3 and len(repeats) == 3, events
    assert [e["rising"] for e in toggles] == [False, True, True] and [e["rising"] for e in repeats] == [True, False, True]
    for event in toggles:
        assert abs(event["settle"] - (25 * PS + 3 * PS * np.log(10))) < 0.3 * PS, event
    assert all(e["settle"] is None for e in repeats)
    # a tap that lowers the threshold after a 1 is a sign error
    reversed_sign = main_wave(BITS, share_sign=-1.0)
    raises(flipflop.tap_traces, reversed_sign, flipflop.data_decisions(reversed_sign))
    # a q that never toggles at a set bit gives no launching edge
    stuck = main_wave([1] * len(BITS))
    raises(flipflop.tap_traces, stuck, flipflop.data_decisions(stuck))
    # no launch where q repeats a 0, and no launch where q repeats at all
    for launches in ((0, 2, 4, 7, 9, 13), (0, 2, 4, 9)):
        short = main_wave(BITS, launches=launches)
        raises(flipflop.tap_traces, short, flipflop.data_decisions(short))


def test_tap_fraction():
    # D of 0.2 V after a toggle and 0.24 V after a repeat, over twice a gain of 1.5 and a static shift of 80 mV
    for toggle, repeat in ((0.2, 0.24), (0.24, 0.2)):
        wave = main_wave(BITS, toggle=toggle, repeat=repeat)
        events = flipflop.tap_traces(wave, flipflop.data_decisions(wave))
        found = (flipflop.tap_fraction(events, True, 1.5, 0.08), flipflop.tap_fraction(events, False, 1.5, 0.08))
        expected = (toggle / 3.0 / 0.08, repeat / 3.0 / 0.08)
        assert np.allclose(found, expected, rtol=2e-3), (found, expected)
    raises(flipflop.tap_fraction, [e for e in events if e["toggled"]], False, 1.5, 0.08)
    raises(flipflop.tap_fraction, events, True, 0.0, 0.08)
    raises(flipflop.tap_fraction, events, True, 1.5, -0.08)


# ---- DAC curves ----

def test_curves():
    codes = np.arange(32)
    dc = {"tap": 0.2 * codes / 31, "thr": 0.25 * codes / 31 + 1e-4 * codes ** 2 / 31, "trim": 0.05 * codes / 31}
    shifts = {"tap": 0.1, "thr_up": 0.25 + 0.0031, "thr_down": -0.2, "trim_up": 0.048, "trim_down": -0.046}
    found = flipflop.curves(dc, shifts)
    assert all(len(found[name]) == 63 for name in ("tap_mv", "thr_mv", "trim_mv"))
    assert abs(found["tap_mv"][62] - 100) < 1e-9 and abs(found["tap_mv"][0] + 100) < 1e-9
    assert abs(found["thr_mv"][62] - 253.1) < 1e-9 and abs(found["thr_mv"][0] + 200) < 1e-9
    assert abs(found["trim_mv"][31]) < 1e-12 and abs(found["trim_mv"][31 + 16] - 48 * 16 / 31) < 1e-9
    # a DAC whose threshold falls with its code
    raises(flipflop.curves, dc | {"trim": -dc["trim"]}, shifts)


def test_decision_shifts():
    def found(zero, tap, thr_up, thr_down, trim_up, trim_down):
        thresholds = [0.0] * flipflop.FLIP_FLOPS
        for index, value in ((flipflop.ZERO, zero), (flipflop.TAP_UP, tap), (flipflop.THRESHOLD_UP, thr_up),
                             (flipflop.THRESHOLD_DOWN, thr_down), (flipflop.TRIM_UP, trim_up),
                             (flipflop.TRIM_DOWN, trim_down)):
            thresholds[index] = value
        return [{"threshold": value} for value in thresholds]
    shifts = flipflop.decision_shifts(found(0.001, 0.15, 0.2, -0.2, 0.05, -0.05))
    assert abs(shifts["tap"] - 0.149) < 1e-12 and abs(shifts["trim_down"] + 0.051) < 1e-12
    assert abs(shifts["thr_up"] - 0.199) < 1e-12 and abs(shifts["thr_down"] + 0.201) < 1e-12
    # swapped trim signs, and a tap that lowers the threshold after a 1
    raises(flipflop.decision_shifts, found(0.001, 0.15, 0.2, -0.2, -0.05, 0.05))
    raises(flipflop.decision_shifts, found(0.001, -0.15, 0.2, -0.2, 0.05, -0.05))


def staircase_wave(read):
    """A staircase at 20 GHz as the deck drives it, each flip-flop's master at read(level, before) x 1.5."""
    levels = []
    for magnitude in (0.3, 0.025, 0.05, 0.1, 0.15, 0.2, 0.25):
        levels += [magnitude, magnitude, -magnitude, -magnitude]
    t = np.arange(0, 1450e-12, 0.5e-12)
    edges = 50e-12 + 50e-12 * np.arange(len(levels))
    clock = np.sin(2 * np.pi * (t - 50e-12) / 50e-12)
    index = np.clip(np.searchsorted(edges, t - 20e-12), 0, len(levels) - 1)
    stair = np.array(levels)[index]
    before = np.concatenate([[0.0], levels[:-1]])[index]
    up = np.array([1.5 * read(1e3 * a, 1e3 * b) / 1e3 for a, b in zip(stair, before)])
    down = np.array([1.5 * read(-1e3 * a, -1e3 * b) / 1e3 for a, b in zip(stair, before)])
    return {"time": t, "stair": stair, "clock": clock, "master_up": up, "master_down": down}


def test_readout_table():
    # a reading of 0.8 of the level after the other sign, and 0.9 after the same, over a gain of 1.5
    read = lambda level, before: level * (0.9 if level * before > 0 else 0.8)
    table = flipflop.readout_table(flipflop.compression_readings(staircase_wave(read), 1.5))
    assert list(table["level"]) == [-250, -200, -150, -100, -50, -25, 25, 50, 100, 150, 200, 250]
    assert np.allclose(table["same"], 0.9 * table["level"]) and np.allclose(table["other"], 0.8 * table["level"])
    # a gain taken twice too large halves every reading
    half = flipflop.readout_table(flipflop.compression_readings(staircase_wave(read), 3.0))
    assert np.allclose(half["same"], table["same"] / 2)
    # a reading that falls as the level rises, a flat clock and a short run must raise
    raises(flipflop.readout_table, flipflop.compression_readings(staircase_wave(lambda a, b: -a), 1.5))
    wave = staircase_wave(read)
    raises(flipflop.compression_readings, wave | {"clock": np.ones_like(wave["clock"])}, 1.5)
    raises(flipflop.compression_readings, {key: value[:400] for key, value in wave.items()}, 1.5)
    # enough edges, but the 200 and 250 mV levels never held
    raises(flipflop.readout_table, flipflop.compression_readings({key: value[:2200] for key, value in wave.items()}, 1.5))


def moving_wave(read, rows=(0.2, 0.1, -0.1, -0.2), flip=None):
    """Stage 4 as the deck lays it out, each flip-flop's master at 1.5 read(level, previous level) (mV) through
    each bit; the levels change 25 ps after each rising crossing, clear of the aperture. flip names a
    flip-flop whose master decides against its held level."""
    t = np.arange(0, 950, 0.25) * PS
    edges = 10 * PS + 50 * PS * np.arange(19)
    index = np.clip(np.searchsorted(edges + 25 * PS, t), 0, 18)
    wave = {"time": t, "clock0": clock(t), "clock1": clock(t)}
    for i, previous in enumerate(rows):
        levels = [previous]
        for present in (0.025, 0.05, 0.1, 0.15, 0.2, 0.25):
            levels += [previous, previous, present]
        levels = np.array(levels)
        before = np.concatenate([[levels[0]], levels[:-1]])
        wave[f"level{i}"] = levels[index]
        master = np.array([1.5 * read(1e3 * a, 1e3 * b) / 1e3 for a, b in zip(levels, before)])
        if i == flip:
            master = np.where(levels == previous, -master, master)
        wave[f"master{i}"] = master[index]
    return wave


def test_moving_table():
    # a reading of 0.8 of the level plus a tenth of the level before, over a gain of 1.5
    read = lambda level, before: 0.8 * level + 0.1 * before
    readings = flipflop.moving_readings(moving_wave(read), 1.5, -3 * PS, 6 * PS)
    assert len(readings) == 24
    table = flipflop.moving_table(readings)
    levels = [25, 50, 100, 150, 200, 250]
    for kind, sign in (("same", 1), ("other", -1)):
        assert table[kind]["previous"] == [100.0, 200.0]
        for previous, level, reading in zip(table[kind]["previous"], table[kind]["level"], table[kind]["reading"]):
            assert np.allclose(level, levels) and np.allclose(reading, 0.8 * level + 0.1 * sign * previous)
    # previous levels a few mV apart share a row, at their mean
    spread = flipflop.moving_table([(p + (3.0 if k % 2 else -1.0), x, r) for k, (p, x, r) in enumerate(readings)])
    assert len(spread["same"]["previous"]) == 2 and abs(spread["same"]["previous"][0] - 101.0) < 1e-9
    # a negative present level is the mirror of a positive one
    mirrored = flipflop.moving_table([(-p, -x, -r) for p, x, r in readings])
    assert np.allclose(mirrored["other"]["reading"][1], table["other"]["reading"][1])
    # a tenth of the level before is 10 mV for every 100 mV of it, on both kinds of row
    assert abs(flipflop.previous_effect(table) - 10.0) < 1e-9
    # against a held table of 0.8 of the level, with a tap's share of 5 mV taken out
    held = {"level": np.concatenate([-np.array(levels[::-1]), levels]).astype(float)}
    held["same"] = held["other"] = 0.8 * held["level"]
    shifts = flipflop.moving_shifts(readings, held, 5.0)
    assert all(abs(shift - (0.1 * previous + 5.0 * np.sign(previous))) < 1e-9 for previous, _, shift in shifts)
    # a held level decided as the other sign, a reading that falls with the level and a short run must raise
    raises(flipflop.moving_readings, moving_wave(read, flip=2), 1.5, -3 * PS, 6 * PS)
    raises(flipflop.moving_table, [(previous, level, -reading) for previous, level, reading in readings])
    wave = moving_wave(read)
    raises(flipflop.moving_readings, {key: value[:3000] for key, value in wave.items()}, 1.5, -3 * PS, 6 * PS)
    # rows after only one sign
    raises(flipflop.moving_table, [r for r in readings if r[0] > 0])


def test_bisection_steps():
    def write_steps(folder, runs, count):
        t = np.arange(0, 94.25, 0.25) * PS
        columns = flipflop.FLIP_FLOPS * 3 + flipflop.GROUPS
        for step in range(runs):
            data = np.column_stack([np.column_stack([t, np.full_like(t, 1e-3 * step + k)]) for k in range(columns)])
            np.savetxt(Path(folder) / f"bisect{step}.txt", data)
        (Path(folder) / "bisect_runs.txt").write_text(count)
    with tempfile.TemporaryDirectory() as folder:
        write_steps(folder, 9, "9\n")
        steps = flipflop.bisection_steps(folder)
        assert len(steps) == 9 and abs(steps[8]["input0"][0] - 8e-3) < 1e-12 and steps[3]["clock7"][0] == 3e-3 + 55
        # the count rules, not the files left from a longer run
        (Path(folder) / "bisect_runs.txt").write_text("8\n")
        assert len(flipflop.bisection_steps(folder)) == 8
        # fewer runs than the deck always makes, a garbled count, a missing count and a missing run
        (Path(folder) / "bisect_runs.txt").write_text("6\n")
        raises(flipflop.bisection_steps, folder)
        (Path(folder) / "bisect_runs.txt").write_text("seven\n")
        raises(flipflop.bisection_steps, folder)
        (Path(folder) / "bisect_runs.txt").unlink()
        raises(flipflop.bisection_steps, folder)
        (Path(folder) / "bisect_runs.txt").write_text("10\n")
        raises(flipflop.bisection_steps, folder)


def test_missing_run():
    with tempfile.TemporaryDirectory() as folder:
        raises(flipflop.measure, folder)
        raises(flipflop.dac_curves, folder)


if __name__ == "__main__":
    for name, test in list(globals().items()):
        if name.startswith("test_"):
            test()
    print("flip-flop measurements: all known answers hold")
