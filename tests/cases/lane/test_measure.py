#!/usr/bin/env python3
"""Known answers for the lane's waveform measurements."""
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from sim import measure  # noqa: E402


def raises(call, *args):
    try:
        call(*args)
    except measure.MeasureError:
        return
    raise AssertionError(f"{call.__name__} accepted a bad input")


def test_crossings():
    t = np.linspace(0.1e-9, 0.9e-9, 801)
    v = np.sin(2 * np.pi * 2e9 * t)
    rising = measure.crossings(t, v, 0.0, True)
    falling = measure.crossings(t, v, 0.0, False)
    assert np.allclose(rising, [0.5e-9], atol=1e-13), rising
    assert np.allclose(falling, [0.25e-9, 0.75e-9], atol=1e-13), falling
    assert np.allclose(measure.transitions(t, v, 0.0), [0.25e-9, 0.5e-9, 0.75e-9], atol=1e-13)
    assert np.allclose(measure.crossings(t, v, 0.5, True), [np.arcsin(0.5) / (2 * np.pi * 2e9) + 0.5e-9], atol=1e-13)


def test_capture_window():
    # set-up 20 and 25, hold 15 and 20: the least of each, whichever order the edges come in
    assert measure.capture_window([10, 45, 90], [30, 70]) == (20, 15)
    assert measure.capture_window([90, 10, 45], [70, 30]) == (20, 15)
    assert measure.capture_window([10, 55, 90], [30, 70]) == (15, 20)
    assert measure.capture_window([], [30]) is None
    assert measure.capture_window([10], []) is None


def test_sample():
    t = np.array([0.0, 1.0, 2.0])
    assert np.allclose(measure.sample(t, np.array([0.0, 2.0, 0.0]), [0.5, 1.5]), [1.0, 1.0])
    raises(measure.sample, t, t, [2.5])


def test_word_alignment():
    rng = np.random.default_rng(7)
    stream = rng.integers(0, 2, 400)
    words = np.array([stream[40 + 32 * k: 72 + 32 * k] for k in range(8)])
    assert measure.word_alignment(words, stream, 32) == (40, 0, 256)
    # one bit wrong is counted, the offset holds
    words[3, 5] ^= 1
    assert measure.word_alignment(words, stream, 32) == (40, 1, 256)
    # words before the data (reset, preamble) are skipped, not compared
    early = np.vstack([np.zeros((2, 32), dtype=int), words])
    assert measure.word_alignment(early, stream, 32) == (40 - 64, 1, 256)
    # too few bits in the stream must fail
    raises(measure.word_alignment, words[:2], stream, 32)
    raises(measure.word_alignment, np.zeros((0, 32)), stream, 0)


def test_margin():
    # the worst is taken on the side of the bit, in either order
    assert measure.margin([30.0, -20.0], [1, 0]) == (20.0, 1)
    assert measure.margin([-20.0, 30.0], [0, 1]) == (20.0, 0)
    # a wrong decision gives a negative margin
    assert measure.margin([30.0, 5.0], [1, 0]) == (-5.0, 1)
    raises(measure.margin, [1.0], [1, 0])


def test_agreement():
    # each worst on its own bits: the model's 50 (bit 1), the transistors' 40 (bit 0): 25 %
    assert measure.agreement([60.0, 50.0, 70.0], [40.0, 45.0, 80.0]) == (50.0, 40.0, 25.0)
    # in the other order the same; a model below the transistors counts the same distance
    assert measure.agreement([70.0, 50.0, 60.0], [80.0, 45.0, 40.0]) == (50.0, 40.0, 25.0)
    assert measure.agreement([30.0, 50.0], [40.0, 45.0]) == (30.0, 40.0, 25.0)
    assert measure.agreement([80.0], [40.0])[2] == 100.0
    # no bits, unequal counts, a missing margin, and a transistor margin at or below zero
    raises(measure.agreement, [], [])
    raises(measure.agreement, [50.0, 60.0], [40.0])
    raises(measure.agreement, [50.0, float("nan")], [40.0, 45.0])
    raises(measure.agreement, [50.0, 60.0], [40.0, -1.0])


def test_mean_power():
    t = np.linspace(0, 1e-9, 11)
    i = np.where(t < 0.5e-9, 1e-3, 3e-3)
    power = measure.mean_power(t, i, 0.7, 0.0, 1e-9)
    assert abs(power - 0.7 * 2e-3) < 0.7 * 0.11e-3, power
    assert abs(measure.mean_power(t, i, 0.7, 0.6e-9, 0.9e-9) - 2.1e-3) < 1e-9
    raises(measure.mean_power, t, i, 0.7, 0.0, 2e-9)


def test_pulse_from_ac():
    ui, ramp = 50e-12, 25e-12
    f = np.arange(1, 513) * 100e6
    delay = np.exp(-2j * np.pi * f * 1e-9)
    flat = measure.pulse_from_ac(f, delay, ui, ramp)
    assert abs(flat[1].max() - 1.0) < 0.03, flat[1].max()
    # twice the response gives twice the pulse; a delay moves the peak by exactly that delay
    double = measure.pulse_from_ac(f, 2 * delay, ui, ramp)
    assert abs(double[1].max() - 2 * flat[1].max()) < 1e-9
    late = measure.pulse_from_ac(f, delay ** 2, ui, ramp)
    middle = [np.mean(t[p > 0.5]) for t, p in (flat, late)]
    assert abs(middle[1] - middle[0] - 1e-9) < 1e-12, middle
    # the pulse is one UI wide at half height
    t, p = flat
    above = t[p > 0.5]
    assert abs((above.max() - above.min()) - ui) < 3e-12, above.max() - above.min()
    raises(measure.pulse_from_ac, f[::2] * 1.3, np.ones(len(f[::2])), ui, ramp)


def test_cursors():
    t = np.arange(0, 1e-9, 1e-12)
    p = np.exp(-((t - 300e-12) / 40e-12) ** 2)
    found = measure.cursors(t, p, 50e-12, before=1, after=1)
    assert abs(found[0] - 1.0) < 1e-9 and abs(found[1] - found[-1]) < 1e-9
    assert abs(found[1] - np.exp(-(50 / 40) ** 2)) < 1e-3


def test_read_wrdata():
    folder = Path(tempfile.mkdtemp())
    good = folder / "good.txt"
    good.write_text("0 1 0 2\n1e-12 3 1e-12 4\n")
    wave = measure.read_wrdata(good, ["a", "b"])
    assert list(wave["b"]) == [2.0, 4.0]
    garbled = folder / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-12 x 1e-12 4\n")
    raises(measure.read_wrdata, garbled, ["a", "b"])
    raises(measure.read_wrdata, good, ["a", "b", "c"])
    raises(measure.read_wrdata, folder / "missing.txt", ["a"])


if __name__ == "__main__":
    for name, test in list(globals().items()):
        if name.startswith("test_"):
            test()
    print("measure tests passed")
