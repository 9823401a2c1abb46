#!/usr/bin/env python3
"""Known answers for the back-end bench's threshold sweep."""
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parents[3]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]
import backend  # noqa: E402
from sim import measure  # noqa: E402


def raises(call, *args):
    try:
        call(*args)
    except measure.MeasureError:
        return
    raise AssertionError(f"{call.__name__} accepted a bad input")


def test_code_at():
    # codes 5 and 9 from 1 ns, 0.5 ns each, settled 0.1 ns after each change
    edges = [0.9e-9, 1.05e-9, 1.2e-9, 1.55e-9, 1.7e-9, 2.05e-9]
    assert list(backend.code_at(edges, 1e-9, (5, 9), 0.5e-9, 0.1e-9)) == [-1, -1, 5, -1, 9, -1]
    # the order of the codes is kept
    assert list(backend.code_at(edges, 1e-9, (9, 5), 0.5e-9, 0.1e-9)) == [-1, -1, 9, -1, 5, -1]


def test_code_sources():
    text = backend.code_sources("thr", 3, 1e-9, (5, 2), 0.5e-9, 0.7)
    lines = text.splitlines()
    assert [line.split()[0] for line in lines] == ["Vthr0", "Vthr1", "Vthr2"]
    # bit 0: high for code 5, low for code 2; bit 1 only for code 2; bit 2 only for code 5
    assert "9.90000e-10 0 1.01000e-09 0.7 1.49000e-09 0.7 1.51000e-09 0" in lines[0]
    assert "1.49000e-09 0 1.51000e-09 0.7" in lines[1] and "9.90000e-10" not in lines[1]
    assert "1.51000e-09 0" in lines[2]


def test_follows():
    inputs = [100, -100, 50, -50, 5]
    assert backend.follows(inputs, [1, 0, 1, 0, 0], 15) == 1.0
    # a swapped sign reads as disagreement, the input inside the guard band is not counted
    assert backend.follows(inputs, [0, 1, 0, 1, 1], 15) == 0.0
    assert backend.follows(inputs, [1, 0, 0, 0, 1], 15) == 0.75
    raises(backend.follows, inputs, [1, 0], 15)
    raises(backend.follows, [5, -5], [1, 0], 15)


def test_settled_level():
    inputs = [250, 200, 150, 150, -150, 250, 150, 150, 152]
    decisions = [1, 1, 1, 1, 0, 1, 1, 1, 1]
    # runs of three ones close at 150, 150, 150 and 152
    assert backend.settled_level(inputs, decisions) == 150.0
    assert backend.settled_level(inputs[::-1], decisions[::-1]) == 225.0
    raises(backend.settled_level, [100, 100, -100], [1, 1, 0])
    raises(backend.settled_level, inputs, decisions[:-1])


def test_threshold_check():
    inputs = np.array([200, 200, 100, 100, -100, 130, 300])
    thresholds = np.array([150, 150, 150, 150, 150, 150, 0])
    # a latch that follows its threshold: no mismatch; 130 lies inside the 40 mV guard band
    right = [1, 1, 0, 0, 0, 1, 1]
    assert backend.threshold_check(inputs, thresholds, right, 40) == (0, 6, 3, 2)
    # a latch that ignores its threshold calls the two 100 mV bits ones
    ignores = (inputs > 0).astype(int)
    assert backend.threshold_check(inputs, thresholds, ignores, 40) == (2, 6, 3, 2)
    # a swapped polarity fails every bit compared
    assert backend.threshold_check(inputs, thresholds, 1 - np.array(right), 40)[0] == 6
    raises(backend.threshold_check, inputs, thresholds[:-1], right, 40)
    raises(backend.threshold_check, np.array([np.nan] * 7), thresholds, right, 40)


def test_aperture_swing():
    # a ramp of 10 mV/ps falling after 100 ps, flat before; aperture centre -5 ps, 6 ps wide
    t = np.linspace(0, 200e-12, 2001)
    v = np.where(t < 100e-12, 0.2, 0.2 - 10.0 * (t - 100e-12) / 1e-12 * 1e-3)
    swing = backend.aperture_swing(t, v, [50e-12, 108e-12], -5e-12, 6e-12)
    assert np.allclose(swing, [0.0, 0.060], atol=1e-9), swing
    # a later aperture sees the whole ramp: the sign of the centre matters
    assert np.allclose(backend.aperture_swing(t, v, [100e-12], 5e-12, 6e-12), [0.060], atol=1e-9)
    assert np.allclose(backend.aperture_swing(t, v, [100e-12], -5e-12, 6e-12), [0.0], atol=1e-9)
    raises(backend.aperture_swing, t, v, [50e-12], -5e-12, 0.0)
    raises(backend.aperture_swing, t, v, [199e-12], 5e-12, 6e-12)


def test_guard_per_bit():
    inputs = np.array([200, 100])
    thresholds = np.array([150, 150])
    # with 40 mV both bits are compared; a bit whose input moved 20 mV across the aperture drops out
    assert backend.threshold_check(inputs, thresholds, [1, 0], 40) == (0, 2, 1, 1)
    assert backend.threshold_check(inputs, thresholds, [1, 0], 40 + np.array([20, 0])) == (0, 1, 0, 1)
    assert backend.threshold_check(inputs, thresholds, [1, 0], 40 + np.array([0, 20])) == (0, 1, 1, 0)


def test_sweep_pattern():
    path = Path(tempfile.mkdtemp()) / "pattern.sp"
    hold = backend.SWEEP_HOLD_UI
    steps = len(backend.SWEEP)
    sent = backend.sweep_pattern(path, 8, steps * hold + 4)
    assert len(sent["bits"]) == 8 + steps * hold + 4 and sent["t_first"] == 20 * backend.UI
    assert sent["bits"][:8] == backend.stimulus.prbs7(8) and tuple(sent["bits"][8:12]) == backend.SWEEP_UNIT[:4]
    text = path.read_text()
    assert text.startswith(".subckt tx_pattern sym gnd") and text.rstrip().endswith(".ends tx_pattern")
    words = text[text.index("pwl(") + 4:text.rindex(")")].replace("+", " ").split()
    times = np.array([float(word.rstrip("p")) * 1e-12 for word in words[0::2]])
    values = np.array([float(word) for word in words[1::2]])

    def level(bit):
        return np.interp(sent["t_first"] + (bit + 0.5) * backend.UI, times, values)

    # full swing for the first 8 bits, then each step's amplitude for its hold, the last one's after
    # the sweep; each bit with its sign; zero through the lead
    amplitudes = [1.0] * 8 + [amplitude for _, amplitude in backend.SWEEP for _ in range(hold)]
    amplitudes += [backend.SWEEP[-1][1]] * 4
    assert [level(bit) for bit in range(len(sent["bits"]))] == [
        amplitudes[bit] * (1 if sent["bits"][bit] else -1) for bit in range(len(sent["bits"]))]
    assert np.interp(0.1e-9, times, values) == 0.0



def test_decision_answers():
    # q in mV half a UI after each edge; 50 mV marks a decision
    assert list(backend.decision_answers([200, -180, 30, -30, 50, -50], 50)) == [1, 0, -1, -1, 1, 0]
    raises(backend.decision_answers, [200, np.nan], 50)
    raises(backend.decision_answers, [200, -200], 0)


def test_err_pairing():
    # five words; err pairs with positions 18, 50, 82, 114, 146; thr = 0 below position 100
    bits = [0, 1, 1, 0, 1]
    positions = [18, 50, 82, 114, 146]
    # the error latch's decisions by edge, the edge of position p being p - 16
    known = np.full(140, -1)
    known[98], known[130] = 1, 0
    right = [0, 1, 1, 1, 0]
    assert backend.err_pairing(bits, right, positions, 16, 100, 16, known) == (0, 5, 2, [0, 1, 1, 1, 0])
    # err one word late: each word carries the previous word's answer
    late = [0, 0, 1, 1, 1]
    assert backend.err_pairing(bits, late, positions, 16, 100, 16, known)[:3] == (2, 5, 2)
    # the same in the other order of the edges' decisions
    known[98], known[130] = 0, 1
    assert backend.err_pairing(bits, right, positions, 16, 100, 16, known)[:3] == (2, 5, 2)
    # a word whose bit lies before the pattern, past the edges or on an edge with no decision is skipped
    known[98] = -1
    assert backend.err_pairing(bits, right, [10, 50, 82, 114, 400], 16, 100, 16, known) == (0, 2, 0, [None, 1, 1, None, None])
    # the data path's word bit rules while thr = 0, whatever the latch did
    assert backend.err_pairing([1], [1], [60], 16, 100, 16, np.zeros(140, dtype=int))[:3] == (0, 1, 0)
    raises(backend.err_pairing, bits, right[:-1], positions, 16, 100, 16, known)
    raises(backend.err_pairing, bits, right, positions, 16, 100, 16, np.full(140, 2))

if __name__ == "__main__":
    for name, test in list(globals().items()):
        if name.startswith("test_"):
            test()
    print("backend tests passed")
